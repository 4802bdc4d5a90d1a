// The row template shared by every leaf cell: a 2.38 um row of 7 tracks of 0.34 um, our own 0.46 um
// site, met1 rails 0.48 um centred on the cell edges (VGND bottom, VPWR top), one nwell edge, implant
// bands and the diffusion edges. Every number is derived from a kit rule (tech::rules()) or is a
// named template choice; units nm.
#pragma once

#include "geom/geom.h"

namespace slf::cells {

using geom::Coord;

struct Row {
  // Template choices.
  Coord track_pitch;  // 340: met1 track pitch of the kit's tech LEF
  int tracks;         // 7
  Coord height;       // tracks * track_pitch = 2380
  Coord site;         // 460
  Coord rail_width;   // 480
  Coord wn_max;       // 550: widest nfet of a shared-gate column
  Coord wp_max;       // 840: widest pfet of a shared-gate column
  Coord w_min;        // 420: narrowest device (nfet_min_w_sc; the pfet model's smallest bin)

  // Derived from the rules.
  Coord ndiff_bottom;  // 235: half the poly spacing + poly end cap, so mirrored rows' gates clear
  Coord pdiff_top;     // height - ndiff_bottom
  Coord nwell_bottom;  // ndiff top (widest nfet) + difftap.9
  Coord nsdm_top;      // ndiff top (widest nfet) + nsd.5a
  Coord psdm_bottom;   // pdiff bottom of the narrowest pfet - psd.5a (wider pfets extend it locally)
  Coord li_edge;       // internal li1 stays this far from the top and bottom edges (li rail + li.3)
  Coord track_y(int k) const { return track_pitch / 2 + k * track_pitch; }  // met1 track k (0 = VGND)

  // Lowest centre of a gate contact above an nfet of width wn (licon.14 to the n diffusion), and
  // highest below a pfet of width wp (licon.9 + psd.5a to the p diffusion).
  Coord pad_above_n(Coord wn) const;
  Coord pad_below_p(Coord wp) const;
  // Contact lane centre to gate centre, for a gate of length l (licon.11 beside the lane's licons).
  Coord lane_to_gate(Coord l) const;
  // Centre-to-centre distance of two li1 columns of minimum width (li.1 + li.3).
  Coord li_pitch() const;
};

const Row& row();

}  // namespace slf::cells
