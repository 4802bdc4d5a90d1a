// A region: a set of rectilinear areas on one layer, kept merged by Boost.Polygon.
//
// Units: nm (see geom.h). All Boolean and sizing operations go through
// boost::polygon::polygon_90_set_data, so overlapping input rectangles are merged exactly.
#pragma once

#include <vector>

#include "geom/geom.h"

namespace slf::geom {

class Region {
 public:
  Region();
  ~Region();
  Region(const Region&);
  Region& operator=(const Region&);
  Region(Region&&) noexcept;
  Region& operator=(Region&&) noexcept;

  Region& add(const Rect& r);
  Region& add(const Region& r);

  Region operator|(const Region& o) const;
  Region operator&(const Region& o) const;
  Region operator-(const Region& o) const;

  // Every edge moved outward by d (d < 0 moves inward).
  Region sized(Coord d) const;
  // Left and right edges moved by dx, bottom and top edges by dy (outward when positive).
  Region sized(Coord dx, Coord dy) const;
  // Morphological closing: gaps and notches narrower than 2*d are filled.
  Region closed(Coord d) const { return sized(d).sized(-d); }
  // Morphological opening: parts narrower than 2*d vanish (used by the width self-check).
  Region opened(Coord d) const { return sized(-d).sized(d); }

  bool empty() const;
  long long area() const;
  Rect bbox() const;
  // Non-overlapping rectangles covering the region, in a deterministic order (bottom-up, left-right).
  std::vector<Rect> rects() const;
  // The connected parts (shapes touching along an edge are one part), each as its own region, in a
  // deterministic order (by the lowest, then leftmost, rectangle).
  std::vector<Region> parts() const;

 private:
  struct Impl;
  Impl* impl_;
};

}  // namespace slf::geom
