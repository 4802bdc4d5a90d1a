// mux4: the 4:1 multiplexer of the LUT tree, a tree of transmission gates (cells/mux4/mux4.spice).
//
//   first level (S0):  TGa  A0 -> M0 (n S0B, p S0)    TGb  A1 -> M0 (n S0, p S0B)
//                      TGe  A2 -> M1 (n S0B, p S0)    TGf  A3 -> M1 (n S0, p S0B)
//   second level (S1): T1   M0 -> MX (n S1B, p S1)    T2   M1 -> MX (n S1, p S1B)
//   select inverters S0 -> S0B, S1 -> S1B; output MX -> MB -> X.
//
// Recipe, five diffusion strips from left to right (every node of a transmission gate is a lane whose
// li1 joins its n and p diffusion):
//   P  A0 | TGa | M0 | TGb | A1        Q  A3 | TGf | M1 | TGe | A2
//   S  S0B | S0i | VGND | S1i | S1B     T  M0' | T1 | MX | T2 | M1'     O  MB | MXi | VGND | MBi | X
// The two gates of each transmission-gate pair take complementary selects. One select of a pair is a
// single poly net: a straight bar across the middle band, under the pair's middle lane, from the left
// gate's pfet to the right gate's nfet (or the mirror image). The other two gates run on past their end
// caps to poly runs just clear of the diffusion, which leave the pair under its outer lanes into the
// breaks between strips, where:
//   - S0 is one poly net, from the S0 inverter's gate through Q (its bar), the low run across the P/Q
//     break and P (its bar); S1 likewise, from the S1 inverter's gate into T's bar;
//   - S0B reaches TGe from a contact beside lane S0B (its li1 joined to the lane), TGb and TGf from a
//     contact on the high run across the P/Q break, TGa from a contact at the cell's left edge; those
//     two reach lane S0B on met1. S1B likewise: T1 beside lane S1B, T2 from a contact in the T/O break.
// Lanes whose li1 would come within an li1 space of a contact's li1 step aside around it. M0, M1, MX
// and MB run on met1. Every distance comes from a rule of the tech table; the accounting is in
// cells/mux4/README.md.
#include <algorithm>

#include "cells/library.h"
#include "cells/stdcell.h"

namespace slf::cells {

cell::Cell mux4() {
  const tech::Rules& R = tech::rules();
  const Row& w = row();
  // Sizes (cells/mux4/README.md, "Circuit and sizing"): every device at the minimum but X's pfet, the
  // widest a column holds (Row::wp_max) with a gate contact below it. The row's minimum, tg, is also
  // the width every pad row and run below is placed for.
  const struct {
    Coord tg = row().w_min;                        // the transmission gates, nfet and pfet
    Coord inv_n = row().w_min, inv_p = row().w_min;  // the select inverters and MXi
    Coord out_n = row().w_min, out_p = row().wp_max;  // MBi, which drives X
  } s;
  const Coord L = R.poly_width.v, hl = L / 2, lc = R.licon_size.v / 2, e = R.li_encl_licon_dir.v;
  const Coord lg = w.lane_to_gate(L), lip = w.li_pitch(), ps = R.poly_space.v, lsp = R.li_space.v;
  const Coord ed = R.poly_encl_licon_dir.v, ea = R.poly_encl_licon.v;
  const Coord cap = R.poly_endcap.v;
  const Coord end_ext = lc + R.diff_encl_licon.v;  // diffusion beyond an end lane
  const Coord n_end = w.ndiff_bottom + s.tg + cap, p_end = w.pdiff_top - s.tg - cap;  // split gates' ends
  // Poly runs just clear of the diffusion (poly.4): low above the nfets, high below the pfets.
  const Coord run_lo = w.ndiff_bottom + s.tg + R.poly_to_diff.v;
  const Coord run_hi = w.pdiff_top - s.tg - R.poly_to_diff.v - L;
  // Pad rows: above an n diffusion, below a p diffusion (0.42 um devices).
  const Coord yL = w.pad_above_n(s.tg), yH = w.pad_below_p(s.tg);
  const Coord edge_poly = ps / 2;  // poly stays half a poly space inside the cell edge

  // 1. Place, left to right.
  // Left edge: TGa's nfet contact (S0B) sits left of lane A0, clear of the edge; lane A0's li1 steps
  // right around it.
  // a tall pad (licon.8a along y), its NPC half an NPC space inside the cell edge (a copy mirrored
  // in x may abut it)
  const Coord x_lp = std::max(edge_poly + lc + ea, R.npc_space.v / 2 + R.npc_encl_licon.v + lc);
  // A0's li1 steps right around the contact's li1 (an li1 space), as far as lane M0's li1 allows.
  const Coord xs_a0 = x_lp + lip;
  const Coord xA0 = xs_a0 + lip - 2 * lg;
  const Coord xTa = xA0 + lg, xM0 = xTa + lg, xTb = xM0 + lg, xA1 = xTb + lg;
  const Coord brk_min = 2 * end_ext + R.diff_space.v;  // the narrowest break between two strips
  const Coord htx = lc + ea, hty = lc + ed;              // a tall pad's half sizes
  const Coord tall_gap = corner_gap(ps, (yH - hty) - (yL + hty));  // a low and a high tall pad, along x
  // P/Q: the narrowest break; its contact sits in the middle and the two lanes' li1 step aside.
  const Coord xA3 = xA1 + brk_min, x_pq = (xA1 + xA3) / 2, jog = lip - (x_pq - xA1);
  const Coord xTf = xA3 + lg, xM1 = xTf + lg, xTe = xM1 + lg, xA2 = xTe + lg;
  // Q/S: TGe's contact (tall, low) an li1 pitch from lane A2, a poly space from the S0 inverter's gate
  // and, corner to corner, from its contact (tall, high).
  const Coord x_qs = xA2 + lip;
  const Coord xS0B = grid_up(x_qs + std::max(htx + ps + hl - lg, htx + tall_gap + htx - lg));
  const Coord xS0i = xS0B + lg, xVs = xS0i + lg, xS1i = xVs + lg, xS1B = xS1i + lg;
  // S/T: T1's contact (tall, low) a poly space from the S1 pin contact (tall, low), an li1 pitch from
  // lane M0'.
  const Coord x_st = grid_up(xS1i + htx + ps + htx);
  const Coord xM0t = std::max(xS1B + brk_min, x_st + lip);
  const Coord xT1 = xM0t + lg, xMX = xT1 + lg, xT2 = xMX + lg, xM1t = xT2 + lg;
  // T/O: T2's contact (high) with lane M1' stepped aside like A1; lane MB's step (below) an li1 space
  // beyond its li1.
  const Coord x_to = xM1t + lip - jog;
  // O: MBi's wide pfet keeps poly.4 from MXi's gate, and the two gate contacts (both below the pfets)
  // keep a poly space.
  const Coord xMB = x_to + lc + lsp + lc + (e + lip - lg), xMXi = xMB + lg;
  // MXi's and MBi's contact li1 (li.5 along x, over the VGND stub between them) keep an li1 space.
  const Coord xMBi = xMXi + std::max({hl + R.poly_to_diff.v + R.diff_ext_gate.v + hl, 2 * (lc + ea) + ps,
                                      2 * (lc + R.li_encl_licon_dir.v) + R.li_space.v});
  const Coord xVo = (xMXi + xMBi) / 2, xX = xMBi + lg;
  // X's li1 steps right around MBi's contact and keeps half an li1 space from the edge.
  const Coord right = std::max(xX + end_ext + R.diff_space.v / 2, xMBi + e + lip + lc + R.li_space.v / 2);
  const int sites = static_cast<int>((right + w.site - 1) / w.site);
  Builder b("mux4", sites);

  // 2. Devices.
  const Coord tg = s.tg;
  auto TG = [&](Coord x) { return GateCol{x, L, tg, tg, true}; };
  auto INV = [&](Coord x, Coord wn, Coord wp) { return GateCol{x, L, wn, wp}; };
  std::vector<Lane> P = b.strip({xA0, xM0, xA1}, {TG(xTa), TG(xTb)});
  std::vector<Lane> Q = b.strip({xA3, xM1, xA2}, {TG(xTf), TG(xTe)});
  std::vector<Lane> S = b.strip({xS0B, xVs, xS1B}, {INV(xS0i, s.inv_n, s.inv_p), INV(xS1i, s.inv_n, s.inv_p)});
  std::vector<Lane> T = b.strip({xM0t, xMX, xM1t}, {TG(xT1), TG(xT2)});
  std::vector<Lane> O = b.strip({xMB, xVo, xX}, {INV(xMXi, s.inv_n, s.inv_p), INV(xMBi, s.out_n, s.out_p)});

  // 3. Poly. Each gate of a transmission-gate pair runs on past its end cap, to the pair's bar or to a
  // run. The bar is a straight poly bar across the middle band, under the pair's middle lane, joining
  // the left gate's pfet to the right gate's nfet (or the mirror image): a poly space above the low
  // runs and below the high ones. The runs leave the pair under its outer lanes, just clear of the
  // diffusion (poly.4), into the breaks.
  auto poly = [&](Coord x0, Coord y0, Coord x1, Coord y1) {
    b.poly(Rect{std::min(x0, x1), std::min(y0, y1), std::max(x0, x1), std::max(y0, y1)});
  };
  const Coord bar = run_lo + L + ps;
  auto n_to = [&](Coord x, Coord y) { poly(x - hl, n_end, x + hl, y); };  // an nfet's gate up to y
  auto p_to = [&](Coord x, Coord y) { poly(x - hl, y, x + hl, p_end); };  // a pfet's gate down to y
  auto pair_bar = [&](Coord x1, Coord x2, bool p_left) {
    poly(x1 - hl, bar, x2 + hl, bar + L);
    if (p_left) {
      p_to(x1, bar);
      n_to(x2, bar + L);
    } else {
      n_to(x1, bar + L);
      p_to(x2, bar);
    }
  };
  pair_bar(xTa, xTb, true);   // S0: TGa's pfet, TGb's nfet
  pair_bar(xTf, xTe, false);  // S0: TGf's nfet, TGe's pfet
  pair_bar(xT1, xT2, true);   // S1: T1's pfet, T2's nfet
  auto run_l = [&](Coord xa, Coord xb) { poly(xa, run_lo, xb, run_lo + L); };
  auto run_h = [&](Coord xa, Coord xb) { poly(xa, run_hi, xb, run_hi + L); };
  run_l(xTb + hl, xTf - hl);  // S0 across the P/Q break
  p_to(xTb, run_hi);
  p_to(xTf, run_hi);
  run_h(xTb + hl, xTf - hl);   // S0B across the P/Q break
  run_h(xTe + hl, xS0i - hl);  // S0 to the S0 inverter
  run_h(xS1i + hl, xT1 - hl);  // S1 from the S1 inverter
  // Contacts (wide pads unless noted) and the runs that reach them.
  Rect pad_l = b.pad(x_lp, yL, true);  // TGa's nfet (S0B), tall
  n_to(xTa, run_lo + L);
  run_l(pad_l.x0, xTa - hl);
  b.pad(x_pq, yH);                     // TGb/TGf pfets (S0B), on the high run
  Rect pad_qs = b.pad(x_qs, yL, true); // TGe's nfet (S0B), tall
  n_to(xTe, run_lo + L);
  run_l(xTe + hl, pad_qs.x1);
  Rect pad_st = b.pad(x_st, yL, true); // T1's nfet (S1B), tall
  n_to(xT1, run_lo + L);
  run_l(pad_st.x0, xT1 - hl);
  Rect pad_to = b.pad(x_to, yH);       // T2's pfet (S1B)
  p_to(xT2, run_hi);
  run_h(xT2 + hl, pad_to.x1);
  b.pad(xS0i, yH, true);  // S0 pin, on the S0 inverter's gate, tall
  b.pad(xS1i, yL, true);  // S1 pin, tall
  b.pad(xMXi, yL, true);  // MX
  b.pad(xMBi, yL, true);  // MB

  // 4. li1: lanes joined n to p, VGND to the rail, each contact's li1 (li.5 along y), and lanes that
  // step aside where a contact's li1 comes within an li1 space. A lane's n part over its licons takes
  // li.5 along x where a contact's li1 is above it (clear of it corner to corner).
  for (const Lane* l : {&P[1], &Q[1], &Q[2], &T[0], &T[1]}) b.lane_full(*l);
  const Coord lw = R.li_width.v;
  auto li = [&](Coord x0, Coord y0, Coord x1, Coord y1) {
    b.li(Rect{std::min(x0, x1), std::min(y0, y1), std::max(x0, x1), std::max(y0, y1)});
  };
  auto col = [&](Coord x, Coord y0, Coord y1) { li(x - lc, y0, x + lc, y1); };
  auto cli = [&](Coord x, Coord y) { col(x, y - lc - e, y + lc + e); };
  // A low contact beside a VGND lane: li.5 along x, so that its li1 clears the lane's stub above.
  auto cli_x = [&](Coord x, Coord y) { li(x - lc - e, y - lc, x + lc + e, y + lc); };
  auto n_part_x = [&](const Lane& a) { li(a.x - lc - e, a.n_lo, a.x + lc + e, a.n_hi); };
  for (const Lane* l : {&S[1], &O[1]}) b.lane_rail(*l);  // VGND, VPWR
  const Coord c_lo = yL + lc + e;  // top of a low contact's li1
  const Coord c_hi = yH - lc - e;  // bottom of a high contact's li1
  // From a contact's li1 edge, how far up (or down) a column dx beside it must wait (li.3 corners).
  auto clear = [&](Coord dx) { return grid_up(corner_gap(lsp, dx)); };
  // A lane whose li1 steps aside to xs below y_turn: its n part joined to a column at xs, which turns
  // back under its p part.
  auto stepped = [&](const Lane& a, Coord xs, Coord y_turn) {
    n_part_x(a);
    li(a.x, a.n_lo, xs, a.n_hi);
    col(xs, a.n_lo, y_turn + lw);
    li(std::min(a.x, xs) - lc, y_turn, std::max(a.x, xs) + lc, y_turn + lw);
    col(a.x, y_turn, a.p_hi + e);
  };
  // Lane A0 steps right around the left contact.
  {
    const Lane& a = P[0];
    n_part_x(a);
    const Coord yp = c_lo + clear((a.x - lc) - (x_lp + lc));
    col(xs_a0, a.n_lo, yp + lw);
    col(a.x, yp, a.p_hi + e);
  }
  cli(x_lp, yL);
  // Lanes that step by dx around a high contact's li1 (li.3 corner to corner with it where they are not
  // stepped).
  auto jogged = [&](const Lane& a, Coord dx) {
    const Coord wait = clear(lip - jog - lc - lc);
    const Coord y0 = c_hi - wait - lw, y1 = yH + lc + e + wait + lw;
    col(a.x, a.n_lo - e, y0 + lw);
    col(a.x + dx, y0, y1);
    col(a.x, y1 - lw, a.p_hi + e);
  };
  jogged(P[2], -jog);  // A1
  jogged(Q[0], jog);   // A3
  jogged(T[2], -jog);  // M1'
  cli(x_pq, yH);  // P/Q: the contact on the high run
  // Lane S0B: its n part up to where the S0 pin's li1 begins, a step left (joined to TGe's contact
  // beside it) up to its p part.
  {
    const Lane& a = S[0];
    const Coord xs = xS0i - lip;
    col(a.x, a.n_lo - e, c_hi - clear((xS0i - lc) - (a.x + lc)));
    col(xs, yL - lc - e, a.p_hi + e);
    li(xs, a.p_lo - e, a.x + lc, a.p_hi + e);
    li(x_qs, yL - lc - e, xs, yL + lc + e);
  }
  cli(x_qs, yL);
  cli(xS0i, yH);
  // Lane S1B steps right around the S1 pin (low), joined to T1's contact beside it.
  {
    const Lane& a = S[2];
    const Coord xs = xS1i + e + lip;
    stepped(a, xs, yL + lc + clear((a.x - lc) - (xS1i + lc + e)));
    li(xs, yL - lc - e, x_st, yL + lc + e);
  }
  cli(x_st, yL);
  cli_x(xS1i, yL);
  cli(x_to, yH);  // T/O: T2's contact
  // O: lanes MB and X step aside around MXi's and MBi's contacts.
  stepped(O[0], xMXi - e - lip, yL + lc + clear((xMXi - lc - e) - (O[0].x + lc)));
  cli_x(xMXi, yL);
  cli_x(xMBi, yL);
  {
    const Lane& a = O[2];
    stepped(a, xMBi + e + lip, yL + lc + clear((a.x - lc) - (xMBi + lc + e)));
  }

  // 5. met1: S0B (left contact, P/Q contact, lane S0B), S1B (lane S1B's contact, T/O contact), M0, M1,
  // MX. Each wire ends half a width past its end points.
  const Coord m1w = R.met1_width.v, m1s = R.met1_space.v, hw = m1w / 2;
  const Coord mh = R.mcon_size.v / 2 + R.met1_encl_mcon.v;
  const Coord rail_top = w.rail_width / 2;
  auto wire = [&](Coord y, Coord xa, Coord xb) { b.m1(Rect{std::min(xa, xb) - hw, y - hw, std::max(xa, xb) + hw, y + hw}); };
  auto step = [&](Coord x, Coord ya, Coord yb) { b.m1(Rect{x - hw, std::min(ya, yb) - hw, x + hw, std::max(ya, yb) + hw}); };
  const Coord y_m1 = rail_top + m1s + mh;            // M1, on the lanes' n parts
  const Coord y_m0 = w.height - rail_top - m1s - mh;  // M0, on the lanes' p parts
  const Coord y_s0b = yL + mh + m1s + hw + 60;         // S0B, between the low contacts and the high ones
  b.mcon(xM1, y_m1);
  b.mcon(xM1t, y_m1);
  wire(y_m1, xM1, xM1t);
  b.mcon(xM0, y_m0);
  b.mcon(xM0t, y_m0);
  wire(y_m0, xM0, xM0t);
  b.mcon(x_lp, yL, true);
  step(x_lp, yL, y_s0b);
  b.mcon(x_pq, yH, true);
  step(x_pq, y_s0b, yH);
  // to lane S0B through TGe's contact beside it, clear of the S0 pin's access
  b.mcon(x_qs, yL, true);
  wire(y_s0b, x_lp, x_qs);
  step(x_qs, y_s0b, yL);
  // S1B: from its contact beside lane S1B to T2's contact.
  b.mcon(x_st, yL, true);
  b.mcon(x_to, yH, true);
  step(x_st, yL, y_s0b);
  wire(y_s0b, x_st, x_to);
  step(x_to, y_s0b, yH);
  // MX: lane MX to MXi's contact.
  const Coord y_mx = y_m1 + mh + m1s + hw;
  b.mcon(xMX, y_mx);
  b.mcon(xMXi, yL, true);
  wire(y_mx, xMX, xMXi);
  step(xMXi, y_mx, yL);
  // MB: lane MB over MX's step to MBi's contact.
  const Coord y_mb = yL + R.mcon_size.v / 2 + R.met1_encl_mcon_dir.v + m1s + mh;  // clear of MX's upright pad
  b.mcon(xMB, y_mb);
  b.mcon(xMBi, yL, true);
  wire(y_mb, xMB, xMBi);
  step(xMBi, y_mb, yL);

  // 6. Pins on li1: every li1 piece of the input lanes and of X, and the select inverters' contacts.
  const std::vector<Rect> li_rects = b.cell().layer(Layer::li1).rects();
  auto pin = [&](const char* name, cell::Direction d, const Rect& probe) {
    for (const Rect& r : li_rects)
      if (r.overlaps(probe)) b.pin_li(name, d, r);
  };
  auto lane_probe = [&](const Lane& l) { return Rect{l.x - 1, l.n_lo, l.x + 1, l.p_hi}; };
  pin("A0", cell::Direction::input, lane_probe(P[0]));
  pin("A0", cell::Direction::input, Rect{xs_a0 - 1, P[0].n_hi, xs_a0 + 1, P[0].n_hi + 1});
  pin("A1", cell::Direction::input, lane_probe(P[2]));
  pin("A3", cell::Direction::input, lane_probe(Q[0]));
  pin("A2", cell::Direction::input, lane_probe(Q[2]));
  pin("S0", cell::Direction::input, Rect::centred(xS0i, yH, 2, 2));
  pin("S1", cell::Direction::input, Rect::centred(xS1i, yL, 2, 2));
  pin("X", cell::Direction::output, lane_probe(O[2]));
  pin("X", cell::Direction::output, Rect{xMBi + e + lip - 1, O[2].n_hi, xMBi + e + lip + 1, O[2].n_hi + 1});
  b.cell().port_order = {"A0", "A1", "A2", "A3", "S0", "S1", "VGND", "VNB", "VPB", "VPWR", "X"};
  return b.finish();
}

}  // namespace slf::cells
