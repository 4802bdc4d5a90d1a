// slf: the slicefabric command line.
//
//   slf cell NAME --out DIR [--pdk KIT]   write DIR/NAME.gds, DIR/NAME.mag, DIR/NAME.lef
//   slf site --out DIR [--pdk KIT]        write DIR/slf_site.lef
//   slf spec tap                          print the tap pitch derived from the latch-up rule
//   slf list                              print the cell names
//
// Errors are one line on stderr naming the file or cell and the fault; exit status 2; nothing is
// left half-written (files are written to temporaries and renamed only when all succeeded).
#include <cerrno>
#include <cstdlib>
#include <cstring>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <unistd.h>
#include <vector>

#include "cells/library.h"
#include "cells/row.h"
#include "gds/gds_writer.h"
#include "lef/lef_writer.h"
#include "mag/mag_writer.h"
#include "tech/tech.h"

namespace fs = std::filesystem;

namespace {

const char* kUsage =
    "usage: slf <command> [options]\n"
    "\n"
    "commands:\n"
    "  cell NAME --out DIR [--pdk KIT]  generate a leaf cell: DIR/NAME.gds, DIR/NAME.mag, DIR/NAME.lef\n"
    "  site --out DIR [--pdk KIT]       write the row template's site: DIR/slf_site.lef\n"
    "  spec tap                         print the tap pitch derived from LU.2/LU.3 (YAML)\n"
    "  list                             print the cells the library generates\n"
    "\n"
    "KIT defaults to $PDK, else sky130A; only sky130A is supported.\n";

const char* kCellUsage =
    "usage: slf cell NAME --out DIR [--pdk KIT]\n"
    "Generates leaf cell NAME on the slicefabric row template (2.38 um rows, 0.46 um site) and writes\n"
    "its GDS, Magic .mag and LEF views into DIR (created if missing). Cells: `slf list`.\n";

struct Fail : std::runtime_error {
  using std::runtime_error::runtime_error;
};

std::string kit_from(const std::string& flag) {
  if (!flag.empty()) return flag;
  const char* env = std::getenv("PDK");
  return env && *env ? env : "sky130A";
}

void check_kit(const std::string& kit) {
  if (!slf::tech::kit_supported(kit))
    throw Fail("unknown process kit '" + kit + "' (supported: sky130A)");
}

// Writes every (name, content) into dir atomically: all or nothing.
void write_all(const std::string& dir, const std::vector<std::pair<std::string, std::string>>& files,
               const std::string& context) {
  std::error_code ec;
  fs::create_directories(dir, ec);
  if (ec) throw Fail("cannot create output directory '" + dir + "': " + ec.message() + context);
  std::vector<std::string> temps, done;
  auto cleanup = [&] {
    for (const auto& t : temps) fs::remove(t, ec);
    for (const auto& d : done) fs::remove(d, ec);
  };
  for (const auto& [name, content] : files) {
    std::string path = (fs::path(dir) / name).string();
    std::string tmp = path + ".tmp" + std::to_string(::getpid());
    std::ofstream o(tmp, std::ios::binary);
    if (!o) {
      std::string why = std::strerror(errno);
      cleanup();
      throw Fail("cannot write '" + path + "': " + why + context);
    }
    temps.push_back(tmp);
    o.write(content.data(), static_cast<std::streamsize>(content.size()));
    o.close();
    if (!o) {
      cleanup();
      throw Fail("cannot write '" + path + "': write failed" + context);
    }
  }
  for (std::size_t k = 0; k < files.size(); ++k) {
    std::string path = (fs::path(dir) / files[k].first).string();
    fs::rename(temps[k], path, ec);
    if (ec) {
      cleanup();
      throw Fail("cannot write '" + path + "': " + ec.message() + context);
    }
    done.push_back(path);
  }
}

struct Args {
  std::vector<std::string> pos;
  std::string out, pdk;
  bool help = false;
};

Args parse(int argc, char** argv, int from) {
  Args a;
  for (int i = from; i < argc; ++i) {
    std::string s = argv[i];
    if (s == "-h" || s == "--help") {
      a.help = true;
    } else if (s == "--out" || s == "--pdk") {
      if (i + 1 >= argc) throw Fail("option " + s + " needs a value");
      (s == "--out" ? a.out : a.pdk) = argv[++i];
    } else if (s.rfind("--out=", 0) == 0) {
      a.out = s.substr(6);
    } else if (s.rfind("--pdk=", 0) == 0) {
      a.pdk = s.substr(6);
    } else if (!s.empty() && s[0] == '-') {
      throw Fail("unknown option '" + s + "'");
    } else {
      a.pos.push_back(s);
    }
  }
  return a;
}

std::string known_cells() {
  std::string k;
  for (const auto& n : slf::cells::cell_names()) k += (k.empty() ? "" : ", ") + n;
  return k;
}

int cmd_cell(const Args& a) {
  if (a.help) {
    std::cout << kCellUsage;
    return 0;
  }
  if (a.pos.size() != 1) throw Fail("cell: expected one cell name (known: " + known_cells() + ")");
  if (a.out.empty()) throw Fail("cell: --out DIR is required");
  check_kit(kit_from(a.pdk));
  const std::string& name = a.pos[0];
  bool known = false;
  for (const auto& n : slf::cells::cell_names()) known = known || n == name;
  if (!known) throw Fail("unknown cell '" + name + "' (known: " + known_cells() + ")");
  const std::string ctx = " when writing cell " + name;
  slf::cell::Cell c = slf::cells::generate(name);
  std::ostringstream g, m, l;
  slf::gds::write(g, name, {&c});
  try {
    slf::mag::write(m, c);
  } catch (const std::exception& e) {
    throw Fail(std::string(e.what()) + " when writing " + name + ".mag");
  }
  slf::lef::write_macro(l, c);
  write_all(a.out, {{name + ".gds", g.str()}, {name + ".mag", m.str()}, {name + ".lef", l.str()}}, ctx);
  return 0;
}

int cmd_site(const Args& a) {
  if (a.help) {
    std::cout << "usage: slf site --out DIR [--pdk KIT]\nWrites DIR/slf_site.lef, the 0.46 x 2.38 um site.\n";
    return 0;
  }
  if (a.out.empty()) throw Fail("site: --out DIR is required");
  check_kit(kit_from(a.pdk));
  std::ostringstream l;
  slf::lef::write_site(l, slf::cells::row().site, slf::cells::row().height);
  write_all(a.out, {{"slf_site.lef", l.str()}}, " when writing the site LEF");
  return 0;
}

int cmd_spec(const Args& a) {
  if (a.help || a.pos.size() != 1 || a.pos[0] != "tap") {
    std::cout << "usage: slf spec tap\nPrints the tap pitch derived from the latch-up rule (YAML).\n";
    return a.help ? 0 : 2;
  }
  const auto& R = slf::tech::rules();
  std::cout << "latchup_rule: " << R.latchup.id << "\n"
            << "latchup_um: " << R.latchup.v / 1000.0 << "\n"
            << "tap_spacing_sites: " << slf::cells::tap_pitch_sites() << "\n"
            << "tap_spacing_um: " << slf::cells::tap_pitch_nm() / 1000.0 << "\n";
  return 0;
}

}  // namespace

int main(int argc, char** argv) {
  try {
    if (argc < 2) {
      std::cerr << kUsage;
      return 2;
    }
    std::string cmd = argv[1];
    if (cmd == "-h" || cmd == "--help" || cmd == "help") {
      std::cout << kUsage;
      return 0;
    }
    Args a = parse(argc, argv, 2);
    if (cmd == "cell") return cmd_cell(a);
    if (cmd == "site") return cmd_site(a);
    if (cmd == "spec") return cmd_spec(a);
    if (cmd == "list") {
      for (const auto& n : slf::cells::cell_names()) std::cout << n << "\n";
      return 0;
    }
    throw Fail("unknown command '" + cmd + "' (try slf --help)");
  } catch (const std::exception& e) {
    std::string msg = e.what();
    // one line: fold the context lines of a self-check failure onto it
    for (char& ch : msg)
      if (ch == '\n') ch = ' ';
    std::cerr << "slf: " << msg << "\n";
    return 2;
  }
}
