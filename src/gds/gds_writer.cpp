#include "gds/gds_writer.h"

#include <cmath>
#include <stdexcept>

namespace slf::gds {

std::uint64_t encode_real8(double v) {
  if (v == 0.0) return 0;
  std::uint64_t sign = 0;
  if (v < 0) {
    sign = 1;
    v = -v;
  }
  int exp = 0;
  while (v >= 1.0) {
    v /= 16.0;
    ++exp;
  }
  while (v < 1.0 / 16.0) {
    v *= 16.0;
    --exp;
  }
  auto mant = static_cast<std::uint64_t>(std::llround(v * std::pow(2.0, 56)));
  if (mant >> 56) {  // rounding overflowed the mantissa
    mant >>= 4;
    ++exp;
  }
  return (sign << 63) | (static_cast<std::uint64_t>(exp + 64) << 56) | mant;
}

namespace {

class Stream {
 public:
  explicit Stream(std::ostream& o) : o_(o) {}

  void record(Record r, const std::vector<std::uint8_t>& data) {
    std::size_t len = data.size() + 4;
    if (len > 0xFFFF) throw std::runtime_error("GDS record too long");
    put16(static_cast<std::uint16_t>(len));
    put16(static_cast<std::uint16_t>(r));
    o_.write(reinterpret_cast<const char*>(data.data()), static_cast<std::streamsize>(data.size()));
    if (!o_) throw std::runtime_error("GDS stream write failed");
  }
  void empty(Record r) { record(r, {}); }
  void i16(Record r, const std::vector<std::int16_t>& v) {
    std::vector<std::uint8_t> d;
    for (std::int16_t x : v) push16(d, static_cast<std::uint16_t>(x));
    record(r, d);
  }
  void i32(Record r, const std::vector<std::int32_t>& v) {
    std::vector<std::uint8_t> d;
    for (std::int32_t x : v) {
      auto u = static_cast<std::uint32_t>(x);
      d.push_back(static_cast<std::uint8_t>(u >> 24));
      d.push_back(static_cast<std::uint8_t>(u >> 16));
      d.push_back(static_cast<std::uint8_t>(u >> 8));
      d.push_back(static_cast<std::uint8_t>(u));
    }
    record(r, d);
  }
  void real8(Record r, const std::vector<double>& v) {
    std::vector<std::uint8_t> d;
    for (double x : v) {
      std::uint64_t u = encode_real8(x);
      for (int s = 56; s >= 0; s -= 8) d.push_back(static_cast<std::uint8_t>(u >> s));
    }
    record(r, d);
  }
  void str(Record r, const std::string& s) {
    std::vector<std::uint8_t> d(s.begin(), s.end());
    if (d.size() % 2) d.push_back(0);
    record(r, d);
  }

 private:
  static void push16(std::vector<std::uint8_t>& d, std::uint16_t x) {
    d.push_back(static_cast<std::uint8_t>(x >> 8));
    d.push_back(static_cast<std::uint8_t>(x));
  }
  void put16(std::uint16_t x) {
    char b[2] = {static_cast<char>(x >> 8), static_cast<char>(x & 0xFF)};
    o_.write(b, 2);
  }
  std::ostream& o_;
};

std::vector<std::int16_t> dates() {
  std::vector<std::int16_t> d;
  for (int k = 0; k < 2; ++k)
    for (std::int16_t t : kFixedTime) d.push_back(t);
  return d;
}

void boundary(Stream& s, int layer, int dtype, const geom::Rect& r) {
  s.empty(Record::BOUNDARY);
  s.i16(Record::LAYER, {static_cast<std::int16_t>(layer)});
  s.i16(Record::DATATYPE, {static_cast<std::int16_t>(dtype)});
  s.i32(Record::XY, {r.x0, r.y0, r.x1, r.y0, r.x1, r.y1, r.x0, r.y1, r.x0, r.y0});
  s.empty(Record::ENDEL);
}

void text(Stream& s, int layer, int ttype, geom::Coord x, geom::Coord y, const std::string& t) {
  s.empty(Record::TEXT);
  s.i16(Record::LAYER, {static_cast<std::int16_t>(layer)});
  s.i16(Record::TEXTTYPE, {static_cast<std::int16_t>(ttype)});
  s.i16(Record::PRESENTATION, {0x0005});  // centre, middle
  s.i32(Record::XY, {x, y});
  s.str(Record::STRING, t);
  s.empty(Record::ENDEL);
}

}  // namespace

void write(std::ostream& out, const std::string& libname, const std::vector<const cell::Cell*>& cells) {
  Stream s(out);
  s.i16(Record::HEADER, {600});
  s.i16(Record::BGNLIB, dates());
  s.str(Record::LIBNAME, libname);
  s.real8(Record::UNITS, {1e-3, 1e-9});
  for (const cell::Cell* c : cells) {
    s.i16(Record::BGNSTR, dates());
    s.str(Record::STRNAME, c->name());
    for (int li = 0; li < tech::kLayerCount; ++li) {
      auto l = static_cast<tech::Layer>(li);
      const tech::LayerInfo& in = tech::info(l);
      if (in.gds_drawing < 0) continue;
      for (const geom::Rect& r : c->layer(l).rects()) boundary(s, in.gds_layer, in.gds_drawing, r);
    }
    for (const cell::Pin& p : c->pins()) {
      const tech::LayerInfo& in = tech::info(p.layer);
      // one label per pin shape, as the Magic view has one flabel per shape
      for (const geom::Rect& r : p.shapes) {
        boundary(s, in.gds_layer, in.gds_pin, r);
        text(s, in.gds_label_layer, in.gds_label, r.cx(), r.cy(), p.name);
      }
    }
    s.empty(Record::ENDSTR);
  }
  s.empty(Record::ENDLIB);
}

}  // namespace slf::gds
