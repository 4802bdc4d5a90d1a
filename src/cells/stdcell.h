// Building blocks for leaf cells on the row template: the frame (rails, wells, implants, markers),
// diffusion strips of gates with their contact lanes, gate contacts, li1/met1/met2 routing and pins.
// A cell generator reads as a recipe: place the strips, contact the gates, wire the lanes, route,
// mark the pins, finish. Units nm; x grows to the right, y up from the VGND edge.
#pragma once

#include <string>
#include <vector>

#include "cell/cell.h"
#include "cells/row.h"

namespace slf::cells {

using cell::Cell;
using geom::Rect;
using geom::Region;
using tech::Layer;

// One gate column of a diffusion strip. wn/wp = 0: no device on that side. The pfet's gate may sit at
// another x than the nfet's (xp), between the same two lanes; the two gates then have separate poly.
struct GateCol {
  Coord x;   // centre of the nfet's gate (and of the pfet's unless xp is set)
  Coord l;   // gate length
  Coord wn;  // nfet width (0: none)
  Coord wp;  // pfet width (0: none)
  bool split = false;  // nfet and pfet gates on separate poly (transmission gate)
  Coord xp = -1;       // centre of the pfet's gate when it differs from x (implies split)
  Coord px() const { return xp < 0 ? x : xp; }
  bool separate() const { return split || (xp >= 0 && xp != x); }
};

// A contact lane after placement: where its licons ended up.
struct Lane {
  Coord x = 0;
  bool has_n = false, has_p = false;
  Coord n_lo = 0, n_hi = 0;  // extent of the n-side licon column
  Coord p_lo = 0, p_hi = 0;  // extent of the p-side licon column
};

class Builder {
 public:
  Builder(const std::string& name, int sites);

  Cell& cell() { return cell_; }

  // A diffusion strip: gates[i] lies between lanes[i] and lanes[i+1] (lane x positions). Draws the
  // n and p diffusion (a wider device stops short of a shared lane whose other device is narrower, so
  // that the lane's contacts and a neighbouring split gate keep their rules), the licons of every
  // lane, and the gate poly. Returns the lanes.
  std::vector<Lane> strip(const std::vector<Coord>& lanes, const std::vector<GateCol>& gates);

  // A gate contact centred at (x, y): licon, its poly pad (licon.8 all round, licon.8a along x, or
  // along y when `tall`) and NPC (licon.15). Returns the pad; joining it to its gates is the caller's
  // poly (poly()).
  Rect pad(Coord x, Coord y, bool tall = false);
  void poly(const Rect& r) { cell_.add(Layer::poly, r); }
  // Crossed poly: one net joining an nfet gate at xn and a pfet gate at xp of another column. The
  // nfet's gate rises from n_end (its end cap) to a run (run_y to run_y + l), which crosses to xr and
  // rises there to `pad`; the pfet's gate comes down from p_end to the pad. Gate length l.
  void cross(Coord xn, Coord n_end, Coord run_y, Coord xr, const Rect& pad, Coord xp, Coord p_end, Coord l);

  // li1 over a lane: n part (from its licons down to the VGND rail when `to_rail`), p part likewise,
  // or the whole lane from n to p.
  void lane_full(const Lane& ln);
  void lane_rail(const Lane& ln);  // n part to VGND, p part to VPWR
  // The n and p parts over the lane's licons only, each joined to nothing (an edge strap or another
  // route joins them). Returns {n part, p part} (an empty rect where the lane has no such side).
  std::pair<Rect, Rect> lane_stubs(const Lane& ln);
  void li(const Rect& r) { cell_.add(Layer::li1, r); }

  // mcon with its met1 pad (li1 below must exist): m1.5's longer enclosure along x (a pad on a
  // horizontal wire), or along y when `along_y`; a via stack mcon + via1 with met1 and met2 pads.
  void mcon(Coord x, Coord y, bool along_y = false);
  void m1(const Rect& r) { cell_.add(Layer::met1, r); }
  void via_stack(Coord x, Coord y);
  void m1_wire(Coord y, Coord xa, Coord xb);
  void m2_wire_h(Coord y, Coord xa, Coord xb);
  void m2_wire_v(Coord x, Coord ya, Coord yb);

  // Pins.
  void pin_li(const std::string& name, cell::Direction d, const Rect& r);

  // Rails, wells, implants, NPC closing, markers, supply pins, then the self-checks. Throws
  // std::runtime_error listing every violated rule.
  Cell finish();

 private:
  Cell cell_;
  std::vector<Rect> npc_;  // one NPC square per gate contact, merged in finish()
  std::vector<Rect> pdiff_;  // drawn p diffusion, for the implant
};

// Placement by rule. The horizontal gap that keeps two shapes s apart when their vertical gap is dy:
// corner to corner (Euclidean, as the decks measure) when dy > 0, edge to edge when their y ranges
// overlap (dy <= 0), none when dy >= s. Positions rounded up or down to the manufacturing grid.
Coord corner_gap(Coord s, Coord dy);
Coord grid_up(Coord v);
Coord grid_down(Coord v);

// Self-checks of widths, spacings and enclosures on a finished cell. A spacing is measured as both
// sign-off decks measure it: edge to edge where two shapes face each other, Euclidean from corner to
// corner. Returns one line per violation, naming the kit rule id; empty when clean.
std::vector<std::string> self_check(const Cell& c);

}  // namespace slf::cells
