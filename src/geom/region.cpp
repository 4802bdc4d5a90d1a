#include "geom/region.h"

#include <boost/polygon/polygon.hpp>
#include <sstream>

namespace bp = boost::polygon;

namespace slf::geom {

std::string Rect::str() const {
  std::ostringstream s;
  s << "(" << x0 << "," << y0 << ";" << x1 << "," << y1 << ")";
  return s.str();
}

long long dist2(const Rect& a, const Rect& b) {
  long long dx = std::max<Coord>(0, std::max(a.x0 - b.x1, b.x0 - a.x1));
  long long dy = std::max<Coord>(0, std::max(a.y0 - b.y1, b.y0 - a.y1));
  return dx * dx + dy * dy;
}

Coord gap(const Rect& a, const Rect& b) {
  Coord dx = std::max<Coord>(0, std::max(a.x0 - b.x1, b.x0 - a.x1));
  Coord dy = std::max<Coord>(0, std::max(a.y0 - b.y1, b.y0 - a.y1));
  return std::max(dx, dy);
}

struct Region::Impl {
  bp::polygon_90_set_data<Coord> set;
};

Region::Region() : impl_(new Impl) {}
Region::~Region() { delete impl_; }
Region::Region(const Region& o) : impl_(new Impl(*o.impl_)) {}
Region& Region::operator=(const Region& o) {
  if (this != &o) *impl_ = *o.impl_;
  return *this;
}
Region::Region(Region&& o) noexcept : impl_(o.impl_) { o.impl_ = new Impl; }
Region& Region::operator=(Region&& o) noexcept {
  std::swap(impl_, o.impl_);
  return *this;
}

Region& Region::add(const Rect& r) {
  if (!r.empty()) impl_->set.insert(bp::rectangle_data<Coord>(r.x0, r.y0, r.x1, r.y1));
  return *this;
}

Region& Region::add(const Region& r) {
  impl_->set.insert(r.impl_->set);
  return *this;
}

Region Region::operator|(const Region& o) const {
  using namespace bp::operators;
  Region out;
  out.impl_->set = impl_->set | o.impl_->set;
  return out;
}
Region Region::operator&(const Region& o) const {
  using namespace bp::operators;
  Region out;
  out.impl_->set = impl_->set & o.impl_->set;
  return out;
}
Region Region::operator-(const Region& o) const {
  using namespace bp::operators;
  Region out;
  out.impl_->set = impl_->set - o.impl_->set;
  return out;
}

Region Region::sized(Coord d) const { return sized(d, d); }

Region Region::sized(Coord dx, Coord dy) const {
  Region out(*this);
  out.impl_->set.clean();
  // Grow before shrinking, so that a mixed sign sizes each axis on its own.
  Coord gx = std::max<Coord>(dx, 0), gy = std::max<Coord>(dy, 0);
  if (gx || gy) out.impl_->set.bloat(gx, gx, gy, gy);
  Coord sx = std::max<Coord>(-dx, 0), sy = std::max<Coord>(-dy, 0);
  if (sx || sy) out.impl_->set.shrink(sx, sx, sy, sy);
  out.impl_->set.clean();
  return out;
}

bool Region::empty() const {
  std::vector<bp::rectangle_data<Coord>> v;
  impl_->set.get_rectangles(v);
  return v.empty();
}

long long Region::area() const {
  long long a = 0;
  for (const Rect& r : rects()) a += static_cast<long long>(r.width()) * r.height();
  return a;
}

Rect Region::bbox() const {
  std::vector<Rect> v = rects();
  if (v.empty()) return Rect{};
  Rect b = v.front();
  for (const Rect& r : v) b = b.hull(r);
  return b;
}

namespace {
// The set's pieces of type T (rectangles or polygons), after merging.
template <class T>
std::vector<T> pieces(bp::polygon_90_set_data<Coord> s) {
  s.clean();
  std::vector<T> v;
  s.get(v);
  return v;
}
}  // namespace

std::vector<Rect> Region::rects() const {
  std::vector<Rect> out;
  for (const auto& r : pieces<bp::rectangle_data<Coord>>(impl_->set))
    out.push_back(Rect{bp::xl(r), bp::yl(r), bp::xh(r), bp::yh(r)});
  std::sort(out.begin(), out.end());
  return out;
}

std::vector<Region> Region::parts() const {
  std::vector<Region> out;
  for (const auto& p : pieces<bp::polygon_90_with_holes_data<Coord>>(impl_->set)) {
    Region r;
    r.impl_->set.insert(p);
    out.push_back(std::move(r));
  }
  std::sort(out.begin(), out.end(), [](const Region& a, const Region& b) { return a.rects().front() < b.rects().front(); });
  return out;
}

}  // namespace slf::geom
