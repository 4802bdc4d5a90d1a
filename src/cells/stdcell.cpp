#include "cells/stdcell.h"

#include <algorithm>
#include <tuple>
#include <sstream>
#include <stdexcept>

namespace slf::cells {

namespace {
const tech::Rules& R() { return tech::rules(); }
Coord half(Coord v) { return v / 2; }
}  // namespace

Coord corner_gap(Coord s, Coord dy) {
  if (dy >= s) return 0;
  if (dy <= 0) return s;
  Coord h = 0;
  while (static_cast<long long>(h) * h + static_cast<long long>(dy) * dy < static_cast<long long>(s) * s) ++h;
  return h;
}

Coord grid_up(Coord v) {
  const Coord g = R().mfg_grid.v;
  return (v + g - 1) / g * g;
}

Coord grid_down(Coord v) {
  const Coord g = R().mfg_grid.v;
  return v / g * g;
}

Builder::Builder(const std::string& name, int sites) : cell_(name, sites * row().site, row().height) {}

std::vector<Lane> Builder::strip(const std::vector<Coord>& lanes, const std::vector<GateCol>& gates) {
  if (lanes.size() != gates.size() + 1) throw std::logic_error("strip: lanes must be gates + 1");
  const Row& w = row();
  const Coord lc = half(R().licon_size.v);
  // Diffusion beyond a lane's licon column along the strip: licon.5a; licon.5c's longer enclosure
  // holds across the strip, where every device (>= 0.42 um) leaves (w - licon) / 2 >= 0.06 um.
  const Coord end_ext = lc + R().diff_encl_licon.v;
  std::vector<Lane> out(lanes.size());
  for (std::size_t k = 0; k < lanes.size(); ++k) out[k].x = lanes[k];

  struct Side {
    Coord GateCol::*width;
    bool n;
  };
  for (const Side side : {Side{&GateCol::wn, true}, Side{&GateCol::wp, false}}) {
    std::vector<Rect> rects(gates.size());
    for (std::size_t i = 0; i < gates.size(); ++i) {
      const GateCol& g = gates[i];
      Coord wi = g.*side.width;
      if (wi == 0) continue;
      Coord left = lanes[i] - end_ext, right = lanes[i + 1] + end_ext;
      // A wider device stops R().diff_ext_gate beyond its gate where the lane's other device is narrower.
      const Coord gx = side.n ? g.x : g.px();
      if (i > 0 && gates[i - 1].*side.width > 0 && gates[i - 1].*side.width < wi)
        left = gx - half(g.l) - R().diff_ext_gate.v;
      if (i + 1 < gates.size() && gates[i + 1].*side.width > 0 && gates[i + 1].*side.width < wi)
        right = gx + half(g.l) + R().diff_ext_gate.v;
      Rect r = side.n ? Rect{left, w.ndiff_bottom, right, w.ndiff_bottom + wi}
                      : Rect{left, w.pdiff_top - wi, right, w.pdiff_top};
      rects[i] = r;
      cell_.add(Layer::diff, r);
      if (!side.n) pdiff_.push_back(r);
    }
    // Licons of each lane, within the diffusion that covers the whole licon column.
    for (std::size_t k = 0; k < lanes.size(); ++k) {
      Coord h = 0;
      for (std::size_t i : {k - 1, k}) {
        if (i >= gates.size()) continue;  // k-1 wraps for k == 0
        const Rect& r = rects[i];
        if (r.empty()) continue;
        if (r.x0 <= lanes[k] - end_ext && r.x1 >= lanes[k] + end_ext) h = std::max(h, r.height());
      }
      if (h == 0) continue;
      // licons stay inside the diffusion and keep their li1 clear of the li rails
      const Coord e = R().li_encl_licon_dir.v;
      Coord lo = side.n ? std::max(w.ndiff_bottom + R().diff_encl_licon.v, w.li_edge + e)
                        : w.pdiff_top - h + R().diff_encl_licon.v;
      Coord hi = side.n ? w.ndiff_bottom + h - R().diff_encl_licon.v
                        : std::min(w.pdiff_top - R().diff_encl_licon.v, w.height - w.li_edge - e);
      Coord pitch = R().licon_size.v + R().licon_space.v;
      int n = std::max<int>(1, (hi - lo + R().licon_space.v) / pitch);
      Coord span = n * R().licon_size.v + (n - 1) * R().licon_space.v;
      Coord y0 = lo + (hi - lo - span) / 2;
      y0 -= y0 % R().mfg_grid.v;
      for (int j = 0; j < n; ++j)
        cell_.add(Layer::licon1, Rect{lanes[k] - lc, y0 + j * pitch, lanes[k] + lc, y0 + j * pitch + R().licon_size.v});
      Lane& ln = out[k];
      if (side.n) {
        ln.has_n = true;
        ln.n_lo = y0;
        ln.n_hi = y0 + span;
      } else {
        ln.has_p = true;
        ln.p_lo = y0;
        ln.p_hi = y0 + span;
      }
    }
  }
  // Gate poly with its end caps.
  for (const GateCol& g : gates) {
    Coord x0 = g.x - half(g.l), x1 = g.x + half(g.l);
    Coord nb = w.ndiff_bottom - R().poly_endcap.v, pt = w.pdiff_top + R().poly_endcap.v;
    if (g.wn > 0 && g.wp > 0 && !g.separate()) {
      cell_.add(Layer::poly, Rect{x0, nb, x1, pt});
      continue;
    }
    if (g.wn > 0) cell_.add(Layer::poly, Rect{x0, nb, x1, w.ndiff_bottom + g.wn + R().poly_endcap.v});
    if (g.wp > 0)
      cell_.add(Layer::poly, Rect{g.px() - half(g.l), w.pdiff_top - g.wp - R().poly_endcap.v, g.px() + half(g.l), pt});
  }
  return out;
}

Rect Builder::pad(Coord x, Coord y, bool tall) {
  const Coord lc = half(R().licon_size.v);
  Rect cut{x - lc, y - lc, x + lc, y + lc};
  cell_.add(Layer::licon1, cut);
  const Coord e = R().poly_encl_licon.v, ed = R().poly_encl_licon_dir.v;
  Rect p = tall ? cut.grown(e, ed) : cut.grown(ed, e);
  cell_.add(Layer::poly, p);
  npc_.push_back(cut.grown(R().npc_encl_licon.v));
  return p;
}

void Builder::cross(Coord xn, Coord n_end, Coord run_y, Coord xr, const Rect& pad, Coord xp, Coord p_end, Coord l) {
  const Coord h = half(l);
  poly(Rect{xn - h, n_end, xn + h, run_y + l});
  poly(Rect{std::min(xn, xr) - h, run_y, std::max(xn, xr) + h, run_y + l});
  poly(Rect{xr - h, run_y, xr + h, pad.y0});
  poly(Rect{xp - h, pad.y1, xp + h, p_end});
}

void Builder::lane_full(const Lane& ln) {
  const Coord lc = half(R().licon_size.v), e = R().li_encl_licon_dir.v;
  Coord lo = ln.has_n ? ln.n_lo - e : ln.p_lo - e;
  Coord hi = ln.has_p ? ln.p_hi + e : ln.n_hi + e;
  li(Rect{ln.x - lc, lo, ln.x + lc, hi});
}

void Builder::lane_rail(const Lane& ln) {
  const Coord lc = half(R().li_width.v), e = R().li_encl_licon_dir.v;
  const Coord h = row().height;
  if (ln.has_n) li(Rect{ln.x - lc, 0, ln.x + lc, ln.n_hi + e});
  if (ln.has_p) li(Rect{ln.x - lc, ln.p_lo - e, ln.x + lc, h});
}

std::pair<Rect, Rect> Builder::lane_stubs(const Lane& ln) {
  const Coord lc = half(R().li_width.v), e = R().li_encl_licon_dir.v;
  Rect n, p;
  if (ln.has_n) li(n = Rect{ln.x - lc, ln.n_lo - e, ln.x + lc, ln.n_hi + e});
  if (ln.has_p) li(p = Rect{ln.x - lc, ln.p_lo - e, ln.x + lc, ln.p_hi + e});
  return {n, p};
}

void Builder::mcon(Coord x, Coord y, bool along_y) {
  Coord m = R().mcon_size.v, a = m + 2 * R().met1_encl_mcon_dir.v, b = m + 2 * R().met1_encl_mcon.v;
  cell_.add(Layer::mcon, Rect::centred(x, y, m, m));
  cell_.add(Layer::met1, along_y ? Rect::centred(x, y, b, a) : Rect::centred(x, y, a, b));
}

void Builder::via_stack(Coord x, Coord y) {
  Coord m = R().mcon_size.v, v = R().via1_size.v;
  cell_.add(Layer::mcon, Rect::centred(x, y, m, m));
  cell_.add(Layer::via1, Rect::centred(x, y, v, v));
  // met1 must hold the mcon (30/60) and the via (55/85); met2 the via (55/85, long side vertical).
  Coord m1w = std::max(m + 2 * R().met1_encl_mcon_dir.v, v + 2 * R().met1_encl_via1_dir.v);
  Coord m1h = std::max(m + 2 * R().met1_encl_mcon.v, v + 2 * R().met1_encl_via1.v);
  cell_.add(Layer::met1, Rect::centred(x, y, m1w, m1h));
  cell_.add(Layer::met2, Rect::centred(x, y, v + 2 * R().met2_encl_via1.v, v + 2 * R().met2_encl_via1_dir.v));
}

void Builder::m1_wire(Coord y, Coord xa, Coord xb) {
  Coord hw = half(R().met1_width.v);
  cell_.add(Layer::met1, Rect{std::min(xa, xb), y - hw, std::max(xa, xb), y + hw});
}

void Builder::m2_wire_h(Coord y, Coord xa, Coord xb) {
  Coord hw = half(R().met2_width.v);
  cell_.add(Layer::met2, Rect{std::min(xa, xb) - hw, y - hw, std::max(xa, xb) + hw, y + hw});
}

void Builder::m2_wire_v(Coord x, Coord ya, Coord yb) {
  Coord hw = half(R().met2_width.v);
  cell_.add(Layer::met2, Rect{x - hw, std::min(ya, yb) - hw, x + hw, std::max(ya, yb) + hw});
}

void Builder::pin_li(const std::string& name, cell::Direction d, const Rect& r) {
  cell_.add_pin(name, d, cell::Use::signal, Layer::li1, r);
}

Cell Builder::finish() {
  const Row& w = row();
  const Coord W = cell_.width(), H = cell_.height();
  const Coord hr = half(w.rail_width);
  // Rails and supply pins.
  Rect vgnd{0, -hr, W, hr}, vpwr{0, H - hr, W, H + hr};
  cell_.add(Layer::met1, vgnd);
  cell_.add(Layer::met1, vpwr);
  // li1 rails under the met1 rails, tied by mcons at every site centre: every cell's rail contacts
  // then coincide across abutting and mirrored rows.
  const Coord hl = half(R().li_width.v);
  cell_.add(Layer::li1, Rect{0, -hl, W, hl});
  cell_.add(Layer::li1, Rect{0, H - hl, W, H + hl});
  for (Coord x = w.site / 2; x < W; x += w.site) {
    cell_.add(Layer::mcon, Rect::centred(x, 0, R().mcon_size.v, R().mcon_size.v));
    cell_.add(Layer::mcon, Rect::centred(x, H, R().mcon_size.v, R().mcon_size.v));
  }
  cell_.add_pin("VGND", cell::Direction::inout, cell::Use::ground, Layer::met1, vgnd);
  cell_.add_pin("VPWR", cell::Direction::inout, cell::Use::power, Layer::met1, vpwr);
  // Wells: one nwell band over the pfet half, reaching past the side edges so that a one-site cell
  // alone still meets the nwell width (the neighbours' bands merge with it).
  const Coord nx = std::max<Coord>(0, (R().nwell_width.v - w.site + 1) / 2);
  cell_.add(Layer::nwell, Rect{-nx, w.nwell_bottom, W + nx, H});
  const Coord pc = half(R().licon_size.v);
  Coord cx = W / 2 - (W / 2) % R().mfg_grid.v;
  cell_.add_pin("VPB", cell::Direction::inout, cell::Use::power, Layer::nwell,
                Rect{cx - pc, H - hr - 2 * pc, cx + pc, H - hr});
  cell_.add_pin("VNB", cell::Direction::inout, cell::Use::ground, Layer::pwell,
                Rect{cx - pc, hr, cx + pc, hr + 2 * pc});
  // Implants: an n+ band along the VGND edge, a p+ band along the VPWR edge, and the p+ implant
  // grown around each pfet; a piece that would leave a sliver at the cell edge is run to the edge.
  // Both bands reach past their edge by half an implant space: a tap cell stops its swapped
  // implants that far inside its edges, so across a mirrored row the taps' like implants stay an
  // implant space apart and unlike ones only touch (the kit's scheme).
  const Coord sx = half(R().sdm_space.v);
  if (cell_.layer(Layer::nsdm).empty() && cell_.layer(Layer::psdm).empty()) {
    cell_.add(Layer::nsdm, Rect{0, -sx, W, w.nsdm_top});
    Region p;
    p.add(Rect{0, w.psdm_bottom, W, H + sx});
    for (Rect r : pdiff_) {
      r = r.grown(R().sdm_encl_diff.v);
      if (r.x0 < R().sdm_space.v) r.x0 = 0;
      if (W - r.x1 < R().sdm_space.v) r.x1 = W;
      r.y1 = H + sx;
      p.add(r);
    }
    cell_.set(Layer::psdm, p.closed(half(R().sdm_space.v) - 1) & Region().add(Rect{0, -sx, W, H + sx}));
  }
  // NPC: pieces closer than the NPC space (corner to corner, as the decks measure) become one piece,
  // the box around them, so that no gap or sliver under npc.1 / npc.2 remains.
  {
    std::vector<Rect> g = npc_;
    const long long lim = static_cast<long long>(R().npc_space.v) * R().npc_space.v;
    for (bool merged = true; merged;) {
      merged = false;
      for (std::size_t i = 0; i < g.size() && !merged; ++i)
        for (std::size_t j = i + 1; j < g.size() && !merged; ++j)
          if (geom::dist2(g[i], g[j]) < lim) {
            g[i] = g[i].hull(g[j]);
            g.erase(g.begin() + static_cast<long>(j));
            merged = true;
          }
    }
    Region npc;
    for (const Rect& r : g) npc.add(r);
    cell_.set(Layer::npc, npc);
  }
  cell_.add(Layer::areaid_sc, Rect{0, 0, W, H});
  cell_.add(Layer::prboundary, Rect{0, 0, W, H});
  std::vector<std::string> v = self_check(cell_);
  if (!v.empty()) {
    std::ostringstream s;
    s << v.size() << " self-check violation(s):";
    for (const std::string& l : v) s << "\n  " << l;
    throw std::runtime_error(s.str());
  }
  return cell_;
}

// ---------------------------------------------------------------------------------------------
// Self-checks

namespace {

void report(std::vector<std::string>& out, const tech::Rule& rule, const char* layer, const Region& bad) {
  for (const Rect& r : bad.rects()) {
    std::ostringstream s;
    s << rule.id << " " << rule.what << " (" << rule.v << ") on " << layer << " at " << r.str();
    out.push_back(s.str());
    if (out.size() > 200) return;
  }
}

void width(std::vector<std::string>& out, const Region& g, const tech::Rule& rule, const char* layer) {
  report(out, rule, layer, g - g.opened(rule.v / 2 - 1));
}

// The gap between two disjoint rectangles: between their facing edges over the range they share, or
// between their nearest corners; where it has no width or height (shapes in line), one nm either side.
Rect gap_box(const Rect& p, const Rect& q) {
  Rect box{std::min(p.x1, q.x1), std::min(p.y1, q.y1), std::max(p.x0, q.x0), std::max(p.y0, q.y0)};
  if (p.x0 < q.x1 && q.x0 < p.x1) box = Rect{std::max(p.x0, q.x0), box.y0, std::min(p.x1, q.x1), box.y1};
  if (p.y0 < q.y1 && q.y0 < p.y1) box = Rect{box.x0, std::max(p.y0, q.y0), box.x1, std::min(p.y1, q.y1)};
  if (box.x1 == box.x0) box = box.grown(1, 0);
  if (box.y1 == box.y0) box = box.grown(0, 1);
  return box;
}

// Corner-to-corner pairs of a and b (rectangles of merged regions) closer than rule.v, measured as
// the decks measure it, Euclidean. Pairs whose x or y ranges overlap face each other and are the
// orthogonal checks' business. A pair counts only when the box between the two corners holds no
// shape of `between`: otherwise a nearer edge stands between them and its own pair is checked.
// Within one layer (`same`), touching rectangles are parts of one shape.
Region corners(const Region& a, const Region& b, const Region& between, const tech::Rule& rule, bool same) {
  const std::vector<Rect> ra = a.rects(), rb = same ? ra : b.rects();
  const long long lim = static_cast<long long>(rule.v) * rule.v;
  Region bad;
  for (const Rect& p : ra) {
    for (const Rect& q : rb) {
      if (p.x1 + rule.v <= q.x0 || q.x1 + rule.v <= p.x0) continue;
      if (p.y1 + rule.v <= q.y0 || q.y1 + rule.v <= p.y0) continue;
      const bool x_overlap = p.x0 < q.x1 && q.x0 < p.x1, y_overlap = p.y0 < q.y1 && q.y0 < p.y1;
      if (x_overlap || y_overlap) continue;
      const long long d2 = geom::dist2(p, q);
      if (d2 >= lim || (same && d2 == 0)) continue;
      if (d2 == 0) {  // two layers' shapes meeting at a corner point
        bad.add(Rect{std::max(p.x0, q.x0) - 1, std::max(p.y0, q.y0) - 1, std::max(p.x0, q.x0) + 1,
                     std::max(p.y0, q.y0) + 1});
        continue;
      }
      const Rect box = gap_box(p, q);
      if (!(between & Region().add(box)).empty()) continue;
      bad.add(box);
    }
  }
  return bad;
}

// b must lie at least rule.v from a, or touch it (a rule the decks apply with touching allowed, such
// as field poly to diffusion, where a gate's end cap meets its own diffusion): every pair of
// rectangles at a distance strictly between 0 and rule.v, with nothing of a or b between them.
void apart_or_touching(std::vector<std::string>& out, const Region& a, const Region& b, const tech::Rule& rule,
                       const char* what) {
  const std::vector<Rect> ra = a.rects(), rb = b.rects();
  const long long lim = static_cast<long long>(rule.v) * rule.v;
  const Region both = a | b;
  Region bad;
  for (const Rect& p : ra)
    for (const Rect& q : rb) {
      const long long d2 = geom::dist2(p, q);
      if (d2 == 0 || d2 >= lim) continue;
      const Rect box = gap_box(p, q);
      if (!(both & Region().add(box)).empty()) continue;
      bad.add(box);
    }
  report(out, rule, what, bad);
}

// Spacing within a layer: facing edges (and notches) by closing along one axis at a time, corners
// by Euclidean distance, as Magic and the KLayout deck measure them.
void space(std::vector<std::string>& out, const Region& g, const tech::Rule& rule, const char* layer) {
  const Coord h = rule.v / 2 - 1;
  Region facing = (g.sized(h, 0).sized(-h, 0) - g) | (g.sized(0, h).sized(0, -h) - g);
  report(out, rule, layer, facing | corners(g, g, g, rule, true));
}

// b must lie at least rule.v from a: facing edges along each axis, corners Euclidean.
void apart(std::vector<std::string>& out, const Region& a, const Region& b, const tech::Rule& rule, const char* what) {
  const Coord d = rule.v - 1;
  Region facing = (a.sized(d, 0) & b) | (a.sized(0, d) & b);
  report(out, rule, what, facing | corners(a, b, a | b, rule, false));
}

// Each rectangle of b (cuts: licon, mcon) enclosed by a by rule_all on every side, and by rule_dir
// more on two opposite sides (either pair), as the kit's one-directional enclosure rules read.
void encloses_dir(std::vector<std::string>& out, const Region& a, const Region& b, Coord all, const tech::Rule& rule_dir,
                  const char* what) {
  Region bad;
  for (const Rect& r : b.rects()) {
    const bool x = (Region().add(r.grown(rule_dir.v, all)) - a).empty();
    const bool y = (Region().add(r.grown(all, rule_dir.v)) - a).empty();
    if (!x && !y) bad.add(r);
  }
  report(out, rule_dir, what, bad);
}

// a must enclose b by d
void encloses(std::vector<std::string>& out, const Region& a, const Region& b, const tech::Rule& rule, const char* what) {
  report(out, rule, what, b.sized(rule.v) - a);
}

}  // namespace

std::vector<std::string> self_check(const Cell& c) {
  std::vector<std::string> v;
  const tech::Rules& r = tech::rules();
  const Region& diff = c.layer(Layer::diff);
  const Region& tap = c.layer(Layer::tap);
  const Region& poly = c.layer(Layer::poly);
  const Region& licon = c.layer(Layer::licon1);
  const Region& nsdm = c.layer(Layer::nsdm);
  const Region& psdm = c.layer(Layer::psdm);
  Region active = diff | tap;
  Region polylicon = (licon & poly) - active;
  Region difflicon = licon & diff;
  Region pdiff = diff & psdm, ndiff = diff & nsdm;
  Region gate = diff & poly;

  struct WidthSpace {
    const Region* g;
    const tech::Rule* width;  // nullptr: no width check
    const tech::Rule& space;
    const char* name;
  };
  const WidthSpace table[] = {
      {&active, &r.diff_width, r.diff_space, "diff/tap"},
      {&poly, &r.poly_width, r.poly_space, "poly"},
      {&c.layer(Layer::li1), &r.li_width, r.li_space, "li1"},
      {&c.layer(Layer::met1), &r.met1_width, r.met1_space, "met1"},
      {&c.layer(Layer::met2), &r.met2_width, r.met2_space, "met2"},
      {&licon, nullptr, r.licon_space, "licon1"},
      {&c.layer(Layer::mcon), nullptr, r.mcon_space, "mcon"},
      {&c.layer(Layer::nwell), &r.nwell_width, r.nwell_space, "nwell"},
      {&nsdm, &r.sdm_width, r.sdm_space, "nsdm"},
      {&psdm, &r.sdm_width, r.sdm_space, "psdm"},
      {&c.layer(Layer::npc), &r.npc_width, r.npc_space, "npc"},
  };
  for (const WidthSpace& t : table) {
    if (t.width) width(v, *t.g, *t.width, t.name);
    space(v, *t.g, t.space, t.name);
  }
  report(v, r.sdm_width, "nsdm&psdm overlap", nsdm & psdm);
  // Minimum area of each li1 and met1 shape (li.6, m1.6), the whole connected shape as the decks
  // measure it.
  for (const auto& [layer, rule, name] : {std::tuple{Layer::li1, &r.li_area, "li1"}, std::tuple{Layer::met1, &r.met1_area, "met1"}})
    for (const Region& part : c.layer(layer).parts())
      if (part.area() < rule->v) report(v, *rule, name, Region().add(part.bbox()));
  encloses(v, nsdm | psdm, active, r.sdm_encl_diff, "implant around diff/tap");
  encloses(v, active, licon & active, r.diff_encl_licon, "diff/tap around licon");
  encloses(v, poly, polylicon, r.poly_encl_licon, "poly around licon");
  encloses(v, c.layer(Layer::npc), polylicon, r.npc_encl_licon, "npc around poly licon");
  encloses(v, c.layer(Layer::li1), licon, tech::Rule{"li.5", 0, "li1 over licon"}, "li1 around licon");
  encloses_dir(v, c.layer(Layer::li1), licon, 0, r.li_encl_licon_dir, "li1 around licon, one direction");
  encloses_dir(v, c.layer(Layer::met1), c.layer(Layer::mcon), r.met1_encl_mcon.v, r.met1_encl_mcon_dir,
               "met1 around mcon, one direction");
  encloses_dir(v, poly, polylicon, r.poly_encl_licon.v, r.poly_encl_licon_dir, "poly around licon, one direction");
  encloses_dir(v, active, licon & active, r.diff_encl_licon.v, r.diff_encl_licon_dir, "diff/tap around licon, one direction");
  encloses(v, c.layer(Layer::li1), c.layer(Layer::mcon), tech::Rule{"ct.4", 0, "li1 under mcon"}, "li1 under mcon");
  encloses(v, c.layer(Layer::met1), c.layer(Layer::mcon), r.met1_encl_mcon, "met1 around mcon");
  encloses(v, c.layer(Layer::met1), c.layer(Layer::via1), r.met1_encl_via1, "met1 around via1");
  encloses(v, c.layer(Layer::met2), c.layer(Layer::via1), r.met2_encl_via1, "met2 around via1");
  encloses(v, c.layer(Layer::nwell), pdiff, r.nwell_encl_pdiff, "nwell around pdiff");
  encloses(v, c.layer(Layer::nwell), tap & nsdm, r.nwell_encl_ntap, "nwell around ntap");
  apart(v, ndiff, c.layer(Layer::nwell), r.ndiff_to_nwell, "ndiff to nwell");
  apart(v, tap & psdm, c.layer(Layer::nwell), r.ptap_to_nwell, "ptap to nwell");
  apart(v, polylicon, active, r.polylicon_to_diff, "poly licon to diff");
  apart(v, polylicon, pdiff, r.polylicon_to_pdiff, "poly licon to pdiff");
  apart(v, polylicon, psdm, r.polylicon_to_psdm, "poly licon to psdm");
  apart(v, difflicon, gate, r.licon_to_gate, "diff licon to gate");
  apart_or_touching(v, poly - active, active, r.poly_to_diff, "field poly to diff/tap");
  return v;
}

}  // namespace slf::cells
