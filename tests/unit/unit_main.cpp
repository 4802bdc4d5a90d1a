// Unit tests of the geometry core and writers (run by tests/test_geom.py). Prints "N passed, N failed".
#include <cstdio>
#include <fstream>
#include <sstream>
#include <string>
#include <tuple>
#include <vector>

#include "cells/library.h"
#include "cells/row.h"
#include "cells/stdcell.h"
#include "gds/gds_writer.h"
#include "geom/region.h"

using namespace slf;

static int passed = 0, failed = 0;
#define CHECK(cond)                                                    \
  do {                                                                 \
    if (cond) {                                                        \
      ++passed;                                                        \
    } else {                                                           \
      ++failed;                                                        \
      std::printf("FAIL %s:%d: %s\n", __FILE__, __LINE__, #cond);      \
    }                                                                  \
  } while (0)

namespace {

using geom::Rect;

// Spacing measured corner to corner: two shapes offset diagonally by g on each axis, so that their
// nearest corners lie g * sqrt(2) apart. One case per rule sits just inside (the square-halo measure
// this self-check used before would have flagged it) and one just past, in nm.
struct CornerCase {
  const char* name;
  const char* rule;  // kit rule id the self-check must name when it fails
  int g;             // offset on each axis
};
const CornerCase kCorner[] = {
    {"corner_li_120", "li.3", 120},        // 169.7 < 170: fails
    {"corner_li_125", "li.3", 125},        // 176.8: passes
    {"corner_poly_145", "poly.2", 145},    // 205.1 < 210: fails
    {"corner_poly_150", "poly.2", 150},    // 212.1: passes
    {"corner_nwell_240", "difftap.9", 240},  // n+ diffusion to nwell, 339.4 < 340: fails
    {"corner_nwell_245", "difftap.9", 245},  // 346.5: passes
};

cell::Cell corner_cell(const CornerCase& k) {
  cell::Cell c(k.name, 4000, 4000);
  const std::string rule = k.rule;
  if (rule == "li.3" || rule == "poly.2") {
    const tech::Layer l = rule == "li.3" ? tech::Layer::li1 : tech::Layer::poly;
    c.add(l, Rect{1000, 1000, 1300, 1300});
    c.add(l, Rect{1300 + k.g, 1300 + k.g, 1600 + k.g, 1600 + k.g});
  } else {  // an n+ diffusion (with its implant) below and left of an nwell square
    c.add(tech::Layer::diff, Rect{1000, 1000, 1300, 1300});
    c.add(tech::Layer::nsdm, Rect{875, 875, 1425, 1425});
    c.add(tech::Layer::nwell, Rect{1300 + k.g, 1300 + k.g, 2200 + k.g, 2200 + k.g});
  }
  return c;
}

// slf_unit --corner-cases DIR: writes DIR/<case>.gds and prints "<case> <rule> <violations>" per case
// for tests/test_selfcheck_corners.py, which runs both decks on the same files.
int corner_cases(const std::string& dir) {
  for (const CornerCase& k : kCorner) {
    cell::Cell c = corner_cell(k);
    std::ofstream f(dir + "/" + k.name + ".gds", std::ios::binary);
    gds::write(f, k.name, {&c});
    if (!f) {
      std::fprintf(stderr, "cannot write %s/%s.gds\n", dir.c_str(), k.name);
      return 2;
    }
    int n = 0;
    for (const std::string& v : cells::self_check(c)) n += v.rfind(std::string(k.rule) + " ", 0) == 0;
    std::printf("%s %s %zu %d\n", k.name, k.rule, cells::self_check(c).size(), n);
  }
  return 0;
}

}  // namespace

int main(int argc, char** argv) {
  if (argc == 3 && std::string(argv[1]) == "--corner-cases") return corner_cases(argv[2]);
  using geom::Region;
  // Region merge, Booleans and sizing.
  Region a;
  a.add(Rect{0, 0, 100, 100}).add(Rect{50, 0, 150, 100});
  CHECK(a.area() == 15000);
  CHECK(a.bbox() == (Rect{0, 0, 150, 100}));
  Region b;
  b.add(Rect{100, 0, 200, 100});
  CHECK((a & b).area() == 5000);
  CHECK((a - b).area() == 10000);
  CHECK((a | b).area() == 20000);
  CHECK(a.sized(10).bbox() == (Rect{-10, -10, 160, 110}));
  // closing fills a 20 nm gap with d = 10, not a 22 nm one
  Region g;
  g.add(Rect{0, 0, 100, 100}).add(Rect{120, 0, 220, 100});
  CHECK(g.closed(10).area() == 22000);
  Region g2;
  g2.add(Rect{0, 0, 100, 100}).add(Rect{122, 0, 222, 100});
  CHECK(g2.closed(10).area() == 20000);
  CHECK(geom::gap(Rect{0, 0, 10, 10}, Rect{20, 25, 30, 30}) == 15);
  CHECK(geom::dist2(Rect{0, 0, 10, 10}, Rect{13, 14, 30, 30}) == 25);
  CHECK(geom::dist2(Rect{0, 0, 10, 10}, Rect{5, 5, 30, 30}) == 0);
  CHECK(Region().add(Rect{0, 0, 10, 10}).sized(5, 0).bbox() == (Rect{-5, 0, 15, 10}));
  CHECK(Region().add(Rect{0, 0, 10, 10}).sized(-2, 3).bbox() == (Rect{2, -3, 8, 13}));
  // Placement by rule: the horizontal gap for a spacing at a vertical gap, and the grid.
  CHECK(cells::corner_gap(210, 205) == 46);  // 46^2 + 205^2 >= 210^2 > 45^2 + 205^2
  CHECK(cells::corner_gap(210, 0) == 210 && cells::corner_gap(210, -30) == 210 && cells::corner_gap(210, 210) == 0);
  CHECK(cells::grid_up(1001) == 1005 && cells::grid_up(1005) == 1005 && cells::grid_down(1004) == 1000);
  // Self-check spacing at corners is Euclidean: each case fails exactly when its diagonal is short,
  // and every violation names the case's rule.
  for (const CornerCase& k : kCorner) {
    const std::vector<std::string> v = cells::self_check(corner_cell(k));
    const double d = k.g * 1.4142135623730951;
    const int limit = std::string(k.rule) == "li.3" ? 170 : std::string(k.rule) == "poly.2" ? 210 : 340;
    CHECK(v.empty() == (d >= limit));
    for (const std::string& l : v) CHECK(l.rfind(std::string(k.rule) + " ", 0) == 0);
  }
  // Field poly to diffusion (poly.4) may touch, as a gate's end cap meets its own diffusion, but not
  // come closer than the rule: touching, 70 nm and 75 nm from an n+ diffusion.
  for (const auto& [gap, ok] : std::vector<std::pair<int, bool>>{{0, true}, {70, false}, {75, true}}) {
    cell::Cell c("poly4", 4000, 4000);
    c.add(tech::Layer::diff, Rect{1000, 1000, 1500, 1420});
    c.add(tech::Layer::nsdm, Rect{875, 875, 1625, 1545});
    c.add(tech::Layer::poly, Rect{1500 + gap, 1100, 1650 + gap, 1300});
    const std::vector<std::string> v = cells::self_check(c);
    CHECK(v.empty() == ok);
    for (const std::string& l : v) CHECK(l.rfind("poly.4 ", 0) == 0);
  }
  // Minimum area of a whole shape: li1 (li.6, 0.0561 um2) and met1 (m1.6, 0.083 um2), each one grid
  // step inside and just past its limit; an L of two rectangles counts as one shape.
  for (const auto& [layer, w, h, ok, id] : std::vector<std::tuple<tech::Layer, int, int, bool, std::string>>{
           {tech::Layer::li1, 170, 330, true, "li.6"}, {tech::Layer::li1, 170, 325, false, "li.6"},
           {tech::Layer::met1, 140, 595, true, "m1.6"}, {tech::Layer::met1, 140, 590, false, "m1.6"}}) {
    cell::Cell c("area", 4000, 4000);
    c.add(layer, Rect{1000, 1000, 1000 + w, 1000 + h});
    const std::vector<std::string> v = cells::self_check(c);
    CHECK(v.empty() == ok);
    for (const std::string& l : v) CHECK(l.rfind(id + " ", 0) == 0);
  }
  {
    cell::Cell c("area_l", 4000, 4000);  // 170 x 200 + 200 x 170: 0.068 um2 as one shape
    c.add(tech::Layer::li1, Rect{1000, 1000, 1170, 1200});
    c.add(tech::Layer::li1, Rect{1170, 1000, 1370, 1170});
    CHECK(cells::self_check(c).empty());
  }
  // One-directional enclosure (li.5: li1 0.08 past a licon on two opposite sides; m1.5: met1 0.06 past
  // an mcon likewise): at the limit, and one grid step short on one side.
  for (const auto& [under, over, ext, ok, id] : std::vector<std::tuple<tech::Layer, tech::Layer, int, bool, std::string>>{
           {tech::Layer::licon1, tech::Layer::li1, 80, true, "li.5"}, {tech::Layer::licon1, tech::Layer::li1, 75, false, "li.5"},
           {tech::Layer::mcon, tech::Layer::met1, 60, true, "m1.5"}, {tech::Layer::mcon, tech::Layer::met1, 55, false, "m1.5"}}) {
    cell::Cell c("encl", 4000, 4000);
    c.add(under, Rect{1000, 1000, 1170, 1170});
    const int side = under == tech::Layer::mcon ? 30 : 0;
    c.add(over, Rect{1000 - side, 1000 - 80 - 200, 1170 + side, 1170 + ext});  // long below, ext above
    if (under == tech::Layer::licon1) {  // a licon needs something under it: an n+ diffusion
      c.add(tech::Layer::diff, Rect{900, 900, 1270, 1270});
      c.add(tech::Layer::nsdm, Rect{775, 775, 1395, 1395});
    } else {
      c.add(tech::Layer::li1, Rect{1000, 1000 - 200, 1170, 1370});
    }
    const std::vector<std::string> v = cells::self_check(c);
    bool named = false;
    for (const std::string& l : v) named |= l.rfind(id + " ", 0) == 0;
    CHECK(named == !ok);
  }
  // Facing edges are still measured edge to edge, and a corner-touch between layers counts.
  {
    cell::Cell c("facing", 4000, 4000);
    c.add(tech::Layer::li1, Rect{1000, 1000, 1300, 1300});
    c.add(tech::Layer::li1, Rect{1465, 1200, 1765, 1500});  // 165 apart, y ranges overlap by 100
    const std::vector<std::string> v = cells::self_check(c);
    CHECK(v.size() == 1 && v[0].rfind("li.3 ", 0) == 0);
  }
  // GDS real8: 1e-3 and 1e-9 as the stream format stores them
  CHECK(gds::encode_real8(1.0) == 0x4110000000000000ULL);
  CHECK(gds::encode_real8(1e-3) == 0x3E4189374BC6A7F0ULL);
  CHECK(gds::encode_real8(0.0) == 0);
  // Row template numbers derived from the rules
  const cells::Row& r = cells::row();
  CHECK(r.height == 2380);
  CHECK(r.ndiff_bottom == 235);
  CHECK(r.pdiff_top == 2145);
  CHECK(cells::tap_pitch_sites() == 65);
  // Every cell generates, passes its self-checks, and writes identical bytes twice.
  for (const std::string& n : cells::cell_names()) {
    cell::Cell c1 = cells::generate(n), c2 = cells::generate(n);
    std::ostringstream s1, s2;
    gds::write(s1, n, {&c1});
    gds::write(s2, n, {&c2});
    CHECK(s1.str() == s2.str());
    CHECK(cells::self_check(c1).empty());
    CHECK(c1.width() % r.site == 0);
  }
  // An unknown cell is refused.
  bool threw = false;
  try {
    cells::generate("nosuchcell");
  } catch (const std::invalid_argument&) {
    threw = true;
  }
  CHECK(threw);
  std::printf("%d passed, %d failed\n", passed, failed);
  return failed ? 1 : 0;
}
