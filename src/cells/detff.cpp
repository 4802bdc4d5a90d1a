// detff: the 15-transistor double-edge flip-flop of Tiwari et al. (2010) plus a local clock inverter.
//
//   upper path (falling edge): TG1 (D->A, on while CLK=1), INV1 (A->B), TG2 (B->C, on while CLK=0)
//   lower path (rising edge):  TG3 (D->E, on while CLK=0), INV2 (E->F), TG4 (F->C, on while CLK=1)
//   INV3 (C->Q); NM1 (Q->A, gate CLKB) closes the static loop A-INV1-TG2-INV3-NM1 while CLK=0.
//
// Recipe, on 16 sites (the accounting is in cells/detff/README.md, "Layout"):
//   n strip, one Euler path with no break:
//     E | TG3 | D | TG1 | A | NM1 | Q | INV3 | VGND | INV1 | B | TG2 | C | TG4 | F | INV2 | VGND | CK | CLKB
//   p strip, the same lanes, broken above NM1 (which has no pfet).
// Every distance comes from a rule of the tech table: lanes sit lane_to_gate() from their gates, a gate
// contact one li1 pitch from a lane whose li1 runs past it, a pad a poly space (Euclidean at corners)
// from the poly it must clear. Gate contacts:
//   - TG3's nfet (CLKB) is contacted left of its gate, over lane E, whose n and p parts are joined by
//     a met1 strap at the cell's left edge, so the middle of that lane is free;
//   - TG1's nfet and TG3's pfet (CLK) are one poly net: a run just above the n diffusion crosses lane D
//     and rises to one contact in TG3's column;
//   - TG1's pfet and NM1 (CLKB) are one poly net: a run crosses lane A to one contact above NM1;
//   - INV3's gate (C) branches left across lane Q to a contact above NM1; INV1's contact sits beside
//     the VGND lane between the two inverters;
//   - TG2's nfet and TG4's pfet (CLKB) are one poly net (a run above the n diffusion crosses lane C and
//     rises to one contact); TG2's pfet and TG4's nfet (CLK) each have their own contact;
//   - INV2's contact sits beside the right VGND lane, CK's right of its gate, over lane CLKB, whose
//     parts are joined by a met1 strap at the right edge.
// met1 carries CLK, CLKB, E (lane E to INV2), A (lane A to INV1) and C (lane C to INV3); Q reaches the
// router through an li1 arm over NM1, under the VPWR rail where the p strip breaks and only four of
// those wires pass. Sizes and their reasons: cells/detff/README.md.
#include <algorithm>

#include "cells/library.h"
#include "cells/stdcell.h"

namespace slf::cells {

namespace {

struct Sizing {
  Coord tg_n, tg_p;      // the four transmission gates
  Coord ck_n, ck_p;      // clock inverter
  Coord inv1_n, inv1_p;  // INV1 (A -> B): reads NM1's degraded '1'
  Coord inv2_n, inv2_p;  // INV2 (E -> F)
  Coord inv3_n, inv3_p;  // INV3 (C -> Q): drives the output
  Coord nm1_w, nm1_l;    // NM1: weak keeper switch
};

Sizing sizing() {
  // From the schematic-level study in cells/detff/README.md ("Sizing"); INV2/INV3's pfets are the
  // widest a shared column holds next to a 0.55 um nfet (gate contact between the diffusions). The
  // transmission gates' pfets are at the 0.42 um minimum, so that a contact fits between a TG column's
  // diffusions on either side of the gate (measured in the README).
  Sizing s{};
  s.tg_n = 420;
  s.tg_p = 420;
  s.ck_n = 420;
  s.ck_p = 420;
  s.inv1_n = 550;
  s.inv1_p = 550;
  s.inv2_n = 550;
  s.inv2_p = 765;
  s.inv3_n = 550;
  s.inv3_p = 765;
  s.nm1_w = 420;
  s.nm1_l = 1500;
  return s;
}

}  // namespace

cell::Cell detff() {
  const tech::Rules& R = tech::rules();
  const Row& w = row();
  const Sizing s = sizing();
  const Coord L = R.poly_width.v, hl = L / 2, lc = R.licon_size.v / 2;
  const Coord lg = w.lane_to_gate(L), lip = w.li_pitch(), ps = R.poly_space.v;
  const Coord hx = lc + R.poly_encl_licon_dir.v, hy = lc + R.poly_encl_licon.v;  // pad half sizes
  const Coord cap = R.poly_endcap.v;
  const Coord end_ext = lc + R.diff_encl_licon.v;          // diffusion beyond an end lane
  const Coord edge = end_ext + R.diff_space.v / 2;          // end lane to cell edge
  const Coord sdm = R.sdm_encl_diff.v;

  // Pad rows: below a TG/CK pfet, above a TG/CK nfet, and in a 0.55/0.765 or 0.55/0.55 inverter column.
  const Coord yH = w.pad_below_p(s.tg_p), yL = w.pad_above_n(s.tg_n), yI = w.pad_above_n(s.inv3_n);
  const Coord ntop_tg = w.ndiff_bottom + s.tg_n, ptop_tg = w.pdiff_top - s.tg_p;
  const Coord pbot_inv3 = w.pdiff_top - s.inv3_p, pbot_inv1 = w.pdiff_top - s.inv1_p;
  const Coord ntop_inv = w.ndiff_bottom + s.inv2_n;
  // Poly runs: just above the TG nfets (poly.4), and a second one a poly space higher.
  const Coord run_lo = ntop_tg + R.poly_to_diff.v, run_hi = run_lo + L + ps;
  const Coord wide_ext = hl + R.diff_ext_gate.v;  // a wider device's diffusion beyond its gate centre

  // 1. Place, left to right (x of lanes, gates and contacts).
  const Coord xE = edge;
  const Coord x3n = xE + lg;
  // TG3's nfet contact: left of its gate, NPC half an NPC space inside the cell edge.
  const Coord c3n = std::max(x3n - hl - hx + L, R.npc_space.v / 2 + R.npc_encl_licon.v + lc);
  // X1 (CLK: TG3's pfet and TG1's nfet): contact high in TG3's column, clear of TG3's nfet poly
  // (which reaches the top of its contact pad) by a poly space measured corner to corner.
  const Coord cx1 = grid_up(x3n + hl + corner_gap(ps, (yH - hy) - (yL + hy)) + hx);
  const Coord xr1 = grid_up(x3n + hl + ps + hl);  // the run's rise, a poly space from TG3's nfet poly
  const Coord xD = cx1 + lip;
  const Coord x1 = xD + lg;  // TG1, nfet and pfet
  const Coord xA = x1 + lg;
  const Coord nm1_x0 = xA + lc + R.licon_to_gate.v, nm1_x1 = nm1_x0 + s.nm1_l;
  // Lane Q: licon.11 from NM1, and INV3's wider nfet (from wide_ext left of its gate) a poly.4 space
  // from NM1's end cap.
  const Coord xQ = std::max(nm1_x1 + R.licon_to_gate.v + lc, nm1_x1 + R.poly_to_diff.v + wide_ext - lg);
  const Coord yB = run_hi + L / 2;  // contacts above NM1, on the high run
  const Coord cB = xA + lip;        // CLKB (TG1's pfet and NM1)
  // INV3's contact: above NM1, clear of INV3's pfet diffusion (licon.9 + psd.5a) and its p+ implant
  // (licon.9), which start end_ext left of lane Q.
  const Coord pq = xQ - end_ext;
  const Coord cI3 = grid_down(std::min(pq - corner_gap(R.polylicon_to_pdiff.v, pbot_inv3 - (yB + lc)),
                             pq - sdm - corner_gap(R.polylicon_to_psdm.v, (pbot_inv3 - sdm) - (yB + lc))) - lc);
  const Coord xI3 = xQ + lg;
  // INV1's contact (tall pad): a poly space right of INV3's gate, one li1 pitch left of lane B.
  const Coord hx_tall = hy;
  const Coord c1 = xI3 + hl + ps + hx_tall;
  const Coord y1 = w.pad_above_n(s.inv1_n);
  const Coord xB = c1 + lip;
  const Coord xI1 = xB - lg;
  const Coord xG4 = grid_up((xI3 + xI1) / 2);
  // TG2/TG4 around lane C. TG2's pfet contact sits low enough to clear INV1's wider pfet.
  const Coord c2p = xB + lip;
  const Coord y2p = pbot_inv1 - R.polylicon_to_pdiff.v - lc;
  const Coord xC = c2p + lip;
  const Coord x2n = xC - lg;
  const Coord cx2 = xC + lip;       // X2 (CLKB: TG2's nfet and TG4's pfet), high
  const Coord xr2 = cx2 - hx + hl;  // X2's rise, at the left of its pad
  const Coord c4n = grid_up(std::max(cx2 + 2 * hx + corner_gap(ps, (yH - hy) - (yL + hy)), xr2 + hl + ps + hx));
  // Lane F: one li1 pitch from TG4's contact, and INV2's wider nfet (from wide_ext left of its gate)
  // clear of that contact (licon.14, corner to corner).
  const Coord xF = grid_up(std::max(c4n + lip, c4n + lc + corner_gap(R.polylicon_to_diff.v, (yL - lc) - ntop_inv) + wide_ext - lg));
  const Coord xI2 = xF + lg;
  const Coord ci2 = xF + lip;  // INV2's contact (tall pad)
  const Coord xCK = ci2 + hx_tall + ps + hl;
  const Coord xG8 = grid_up((xI2 + xCK) / 2);
  const Coord xK = xCK + lg;  // lane CLKB
  // CK's contact, high, right of its gate: clear of INV2's pfet diffusion and implant.
  const Coord pI2r = xI2 + wide_ext;
  const Coord cck = grid_up(std::max(pI2r + corner_gap(R.polylicon_to_pdiff.v, (yH - lc) - (w.pdiff_top - s.inv2_p)),
                             pI2r + sdm + corner_gap(R.polylicon_to_psdm.v, (yH - lc) - (w.pdiff_top - s.inv2_p - sdm))) + lc);
  int sites = static_cast<int>((xK + edge + w.site - 1) / w.site);
  Builder b("detff", sites);
  const Coord W = sites * w.site;

  // 2. Devices: one n strip; the p strip has no device over NM1, so it breaks there.
  std::vector<Lane> ln = b.strip({xE, xD, xA, xQ, xG4, xB, xC, xF, xG8, xK},
                                 {GateCol{x3n, L, s.tg_n, s.tg_p, true, cx1},
                                  GateCol{x1, L, s.tg_n, s.tg_p, true},
                                  GateCol{(nm1_x0 + nm1_x1) / 2, s.nm1_l, s.nm1_w, 0},
                                  GateCol{xI3, L, s.inv3_n, s.inv3_p},
                                  GateCol{xI1, L, s.inv1_n, s.inv1_p},
                                  GateCol{x2n, L, s.tg_n, s.tg_p, true, c2p},
                                  GateCol{c4n, L, s.tg_n, s.tg_p, true, cx2},
                                  GateCol{xI2, L, s.inv2_n, s.inv2_p},
                                  GateCol{xCK, L, s.ck_n, s.ck_p}});
  enum { E, D, A, Q, G4, B, C, F, G8, K };

  // 3. Gate contacts and poly nets.
  const Coord pbot_tg = ptop_tg - cap, ntop_cap = ntop_tg + cap;  // ends of the split gates' poly
  // TG3 nfet (CLKB): its gate up to a pad on its left.
  Rect p3n = b.pad(c3n, yL);
  b.poly(Rect{x3n - hl, ntop_cap, x3n + hl, p3n.y1});
  // X1 (CLK): TG1's nfet up to the low run, left across lane D, up to the pad; TG3's pfet down to it.
  b.cross(x1, ntop_cap, run_lo, xr1, b.pad(cx1, yH), cx1, pbot_tg, L);
  // CLKB above NM1: TG1's pfet down to the high run, right across lane A to the pad, NM1 up to it.
  Rect pB = b.pad(cB, yB);
  b.poly(Rect{x1 - hl, run_hi, x1 + hl, pbot_tg});
  b.poly(Rect{x1 - hl, run_hi, pB.x1, run_hi + L});
  b.poly(Rect{cB - hl, w.ndiff_bottom + s.nm1_w + cap, cB + hl, pB.y0});
  // INV3 (C): a branch from its gate left across lane Q to a pad above NM1.
  Rect pI3 = b.pad(cI3, yB);
  b.poly(Rect{pI3.x0, run_hi, xI3 + hl, run_hi + L});
  // INV1 (A): a tall pad on its gate's left.
  Rect pI1 = b.pad(c1, y1, true);
  b.poly(Rect{pI1.x0, pI1.y0, xI1 + hl, pI1.y1});
  // TG2 pfet (CLK): its own pad.
  Rect p2p = b.pad(c2p, y2p);
  b.poly(Rect{c2p - hl, p2p.y1, c2p + hl, pbot_tg});
  // X2 (CLKB): TG2's nfet up to the low run, right across lane C, up to the pad; TG4's pfet down to it.
  b.cross(x2n, ntop_cap, run_lo, xr2, b.pad(cx2, yH), cx2, pbot_tg, L);
  // TG4 nfet (CLK): its own pad above its gate.
  Rect p4n = b.pad(c4n, yL);
  b.poly(Rect{c4n - hl, ntop_cap, c4n + hl, p4n.y0});
  // INV2 (E): a tall pad on its gate's right. CK (CLK): a pad right of its gate.
  Rect pI2 = b.pad(ci2, yI, true);
  b.poly(Rect{xI2 - hl, pI2.y0, pI2.x1, pI2.y1});
  Rect pck = b.pad(cck, yH);
  b.poly(Rect{xCK - hl, pck.y0, pck.x1, pck.y1});

  // 4. met1 wires, bottom to top: the y of each net's horizontal wire. Where a wire carries a contact
  // pad (m1.4 / m1.5 around the mcon) the wires above and below keep m1.2 from the pad.
  const Coord m1w = R.met1_width.v, m1s = R.met1_space.v, hw = m1w / 2;
  const Coord mh = R.mcon_size.v / 2 + R.met1_encl_mcon.v;      // pad half size across the wire
  const Coord ml = R.mcon_size.v / 2 + R.met1_encl_mcon_dir.v;  // pad half size along it
  const Coord rail_top = w.rail_width / 2;
  const Coord y_B = rail_top + m1s + mh;  // CLKB: contacts of TG3's nfet, above NM1, X2, right strap
  const Coord y_E = y_B + mh + m1s + hw;  // E: left strap to INV2
  const Coord y_A = y_E + hw + m1s + mh;  // A: lane A to INV1
  // C: INV3's contact to lane C; its pads stand upright (m1.5 along y), narrow beside CLK's step.
  const Coord y_C = std::max(y_A + hw + m1s + ml, y_A + mh + m1s + hw);
  // CLK right of its step: as high as the VPWR rail allows, so that TG2's pfet contact clears C's
  // upright pad on lane C corner to corner.
  const Coord y_K = w.height - rail_top - m1s - mh;
  const Coord y_Kl = y_A + mh + m1s + hw;  // CLK left of its step, where C has not begun
  const Coord y_Ei = yI - R.li_encl_licon_dir.v;  // E's contact at INV2: low in its li1, clear of CK's
  const Coord y_Kc = yH;                          // CLK's contact at CK
  // Edge straps: lane E on the left, lane CLKB on the right, each from a contact over its n part to
  // one over its p part; the right one sits at the cell edge (half a met1 space inside), so that CK's
  // contact can reach met1 beside it.
  const Coord ys_n = rail_top + m1s + ml, ys_p = w.height - ys_n;
  const Coord xs = W - m1s / 2 - mh;
  const Coord x_m3 = xE + mh + m1s + ml;  // TG3's CLKB contact, beside the left strap
  const Coord x_ck = xs - mh - m1s - mh;  // CK's CLK contact, beside the right strap
  const Coord x_kstep = cI3 - mh - m1s - hw;  // CLK steps up before C's first contact
  // Q's arm: li1 from lane Q over NM1, high where the p strip breaks, to where only four met1 wires
  // pass (CLK is still low): the router's access to Q, one mcon and its met1 pad wide or more.
  const Coord y_qa = ys_p;
  const Coord x_qa0 = xA + lc + R.li_space.v + lc;  // clear of lane A's li1

  // 5. li1: lanes joined n to p on li1, rails, the two edge lanes' parts, and each gate contact's column.
  for (int k : {D, A, Q, B, C, F}) b.lane_full(ln[k]);
  for (int k : {G4, G8}) b.lane_rail(ln[k]);
  b.lane_stubs(ln[E]);
  b.lane_stubs(ln[K]);
  const Coord e = R.li_encl_licon_dir.v;
  auto col = [&](Coord x, Coord y0, Coord y1) { b.li(Rect{x - lc, std::min(y0, y1), x + lc, std::max(y0, y1)}); };
  // TG3 nfet: a horizontal piece over its licon to the column of its met1 contact.
  b.li(Rect{c3n - lc - e, yL - lc, x_m3 + lc, yL + lc});
  col(x_m3, y_B - lc, yL + lc);
  col(cx1, yH - lc - e, std::max(y_Kl + lc, yH + lc + e));  // X1 (CLK)
  col(cB, y_B - lc, yB + lc + e);            // CLKB above NM1
  col(cI3, yB - lc - e, y_C + lc);           // INV3 (C)
  col(c1, y1 - lc - e, std::max(y1 + lc + e, y_A + lc));  // INV1 (A)
  col(c2p, y2p - lc - e, y_K + lc);          // TG2 pfet (CLK)
  col(cx2, y_B - lc, yH + lc + e);           // X2 (CLKB)
  col(c4n, yL - lc - e, y_K + lc);           // TG4 nfet (CLK), also the CLK pin
  col(ci2, yI - lc - e, yI + lc + e);        // INV2 (E)
  b.li(Rect{x_ck - lc, yH - lc, cck + lc + e, yH + lc});  // CK, to its met1 contact
  // Edge lanes' parts out to the straps.
  for (Coord y : {ys_n, ys_p}) b.li(Rect{xK - lc, y - lc, xs + lc, y + lc});
  const Rect q_arm{x_qa0 - lc, y_qa - lc, xQ, y_qa + lc};
  b.li(q_arm);

  // 6. met1. Wires and steps end half a width past their end points, so every joint is a full square.
  auto wire = [&](Coord y, Coord xa, Coord xb) { b.m1(Rect{std::min(xa, xb) - hw, y - hw, std::max(xa, xb) + hw, y + hw}); };
  auto step = [&](Coord x, Coord ya, Coord yb) { b.m1(Rect{x - hw, std::min(ya, yb) - hw, x + hw, std::max(ya, yb) + hw}); };
  for (Coord y : {ys_n, ys_p}) {
    b.mcon(xE, y, true);
    b.mcon(xs, y, true);
  }
  b.m1(Rect{xE - mh, ys_n, xE + mh, ys_p});
  b.m1(Rect{xs - mh, ys_n, xs + mh, ys_p});
  // CLKB
  for (Coord x : {x_m3, cB, cx2}) b.mcon(x, y_B);
  wire(y_B, x_m3, xs);
  // E
  b.mcon(ci2, y_Ei);
  wire(y_E, xE, ci2);
  step(ci2, y_E, y_Ei);
  // A
  b.mcon(xA, y_A);
  b.mcon(c1, y_A);
  wire(y_A, xA, c1);
  // C
  b.mcon(cI3, y_C, true);
  b.mcon(xC, y_C, true);
  wire(y_C, cI3, xC);
  // CLK: X1 low, a step up before C begins, TG2's pfet, TG4's nfet, down to CK's contact.
  b.mcon(cx1, y_Kl);
  for (Coord x : {c2p, c4n}) b.mcon(x, y_K);
  b.mcon(x_ck, y_Kc, true);
  wire(y_Kl, cx1, x_kstep);
  step(x_kstep, y_Kl, y_K);
  wire(y_K, x_kstep, x_ck);
  step(x_ck, y_K, y_Kc);

  // 7. Pins on li1.
  auto lane_rect = [&](const Lane& l) {
    return Rect{l.x - lc, (l.has_n ? l.n_lo : l.p_lo) - e, l.x + lc, (l.has_p ? l.p_hi : l.n_hi) + e};
  };
  b.pin_li("CLK", cell::Direction::input, Rect{c4n - lc, yL - lc - e, c4n + lc, y_K + lc});
  b.pin_li("D", cell::Direction::input, lane_rect(ln[D]));
  b.pin_li("Q", cell::Direction::output, lane_rect(ln[Q]));
  b.pin_li("Q", cell::Direction::output, q_arm);
  b.cell().port_order = {"CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"};
  return b.finish();
}

}  // namespace slf::cells
