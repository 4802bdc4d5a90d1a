#include "cells/row.h"

#include "tech/tech.h"

namespace slf::cells {

namespace {
const tech::Rules& R() { return tech::rules(); }
}  // namespace

const Row& row() {
  static const Row r = [] {
    Row w{};
    w.track_pitch = 340;
    w.tracks = 7;
    w.height = w.tracks * w.track_pitch;
    w.site = 460;
    w.rail_width = 480;
    w.wn_max = 550;
    w.wp_max = 840;
    w.w_min = R().nfet_min_w_sc.v;
    w.ndiff_bottom = R().poly_space.v / 2 + R().poly_endcap.v;
    w.pdiff_top = w.height - w.ndiff_bottom;
    w.nwell_bottom = w.ndiff_bottom + w.wn_max + R().ndiff_to_nwell.v;
    w.nsdm_top = w.ndiff_bottom + w.wn_max + R().sdm_encl_diff.v;
    w.psdm_bottom = w.pdiff_top - w.w_min - R().sdm_encl_diff.v;
    w.li_edge = R().li_width.v / 2 + R().li_space.v;
    return w;
  }();
  return r;
}

Coord Row::pad_above_n(Coord wn) const {
  return ndiff_bottom + wn + R().polylicon_to_diff.v + R().licon_size.v / 2;
}

Coord Row::pad_below_p(Coord wp) const {
  return pdiff_top - wp - R().polylicon_to_pdiff.v - R().licon_size.v / 2;
}

Coord Row::lane_to_gate(Coord l) const { return R().licon_size.v / 2 + R().licon_to_gate.v + l / 2; }

Coord Row::li_pitch() const { return R().li_width.v + R().li_space.v; }

}  // namespace slf::cells
