// slicefabric geometry core: points and rectangles.
//
// Units: every coordinate is an integer in database units, 1 DBU = 1 nm. Microns appear only in the
// writers (GDS user units, LEF, Magic's half-lambda grid). Axes: +x to the right, +y up; a cell's origin
// is its lower-left corner. Rectangles are half-open in spirit but stored by their corners
// (x0 < x1, y0 < y1); a rectangle with zero width or height is empty.
#pragma once

#include <algorithm>
#include <cstdint>
#include <string>

namespace slf::geom {

using Coord = int;  // nm; 32 bits cover +-2.1 m

struct Point {
  Coord x = 0;
  Coord y = 0;
  bool operator==(const Point& o) const { return x == o.x && y == o.y; }
};

struct Rect {
  Coord x0 = 0, y0 = 0, x1 = 0, y1 = 0;

  static Rect centred(Coord cx, Coord cy, Coord w, Coord h) {
    return Rect{cx - w / 2, cy - h / 2, cx - w / 2 + w, cy - h / 2 + h};
  }
  Coord width() const { return x1 - x0; }
  Coord height() const { return y1 - y0; }
  bool empty() const { return x1 <= x0 || y1 <= y0; }
  Coord cx() const { return (x0 + x1) / 2; }
  Coord cy() const { return (y0 + y1) / 2; }
  // Grown by d on every side (d < 0 shrinks).
  Rect grown(Coord d) const { return Rect{x0 - d, y0 - d, x1 + d, y1 + d}; }
  Rect grown(Coord dx, Coord dy) const { return Rect{x0 - dx, y0 - dy, x1 + dx, y1 + dy}; }
  Rect moved(Coord dx, Coord dy) const { return Rect{x0 + dx, y0 + dy, x1 + dx, y1 + dy}; }
  bool overlaps(const Rect& o) const { return x0 < o.x1 && o.x0 < x1 && y0 < o.y1 && o.y0 < y1; }
  bool contains(const Rect& o) const { return x0 <= o.x0 && y0 <= o.y0 && o.x1 <= x1 && o.y1 <= y1; }
  Rect hull(const Rect& o) const {
    return Rect{std::min(x0, o.x0), std::min(y0, o.y0), std::max(x1, o.x1), std::max(y1, o.y1)};
  }
  bool operator==(const Rect& o) const { return x0 == o.x0 && y0 == o.y0 && x1 == o.x1 && y1 == o.y1; }
  bool operator<(const Rect& o) const {
    if (y0 != o.y0) return y0 < o.y0;
    if (x0 != o.x0) return x0 < o.x0;
    if (y1 != o.y1) return y1 < o.y1;
    return x1 < o.x1;
  }
  std::string str() const;
};

// Chebyshev (square) distance between two rectangles: 0 when they touch or overlap.
Coord gap(const Rect& a, const Rect& b);

// Squared Euclidean distance between two rectangles (nm^2): 0 when they touch or overlap. Corner to
// corner this is how both sign-off decks measure a spacing rule.
long long dist2(const Rect& a, const Rect& b);

}  // namespace slf::geom
