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

// One gate column of a diffusion strip. wn/wp = 0: no device on that side.
struct GateCol {
  Coord x;   // centre of the gate
  Coord l;   // gate length
  Coord wn;  // nfet width (0: none)
  Coord wp;  // pfet width (0: none)
  bool split = false;  // nfet and pfet gates on separate poly (transmission gate)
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

  // A gate contact (licon on a poly pad, with NPC) centred at (x, y), on a gate of length l; the
  // gate's poly is extended from y to `neck_from` (a split or single-side gate's end).
  void poly_contact(Coord x, Coord y, Coord l, Coord neck_from);

  // The two gate contacts of a split (transmission-gate) column at x: the nfet's on side `n_side`
  // (-1 left, +1 right) at row().npad_y, the pfet's on the other side at row().ppad_y, each joined to
  // its gate by a poly strip. Returns the x of the n contact and of the p contact.
  std::pair<Coord, Coord> split_contacts(Coord x, Coord l, Coord wn, Coord wp, int n_side);

  // li1 over a lane: n part (from its licons down to the VGND rail when `to_rail`), p part likewise,
  // or the whole lane from n to p.
  void lane_full(const Lane& ln);
  void lane_rail(const Lane& ln);  // n part to VGND, p part to VPWR
  void li(const Rect& r) { cell_.add(Layer::li1, r); }

  // mcon with its met1 pad (li1 below must exist); a via stack mcon + via1 with met1 and met2 pads.
  void mcon(Coord x, Coord y);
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
  Region npc_;
  std::vector<Rect> pdiff_;  // drawn p diffusion, for the implant
};

// Self-checks of widths, spacings and enclosures on a finished cell. A spacing is measured as both
// sign-off decks measure it: edge to edge where two shapes face each other, Euclidean from corner to
// corner. Returns one line per violation, naming the kit rule id; empty when clean.
std::vector<std::string> self_check(const Cell& c);

}  // namespace slf::cells
