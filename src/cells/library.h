// The leaf-cell library: every cell generator by name.
#pragma once

#include <string>
#include <vector>

#include "cell/cell.h"

namespace slf::cells {

// Cell names the library can generate, in build order.
const std::vector<std::string>& cell_names();
// Generates a cell; throws std::invalid_argument for an unknown name and std::runtime_error (with the
// cell's name) when a generator or its self-checks fail.
cell::Cell generate(const std::string& name);

// Largest tap-cell pitch, in sites, that keeps every diffusion of a row within the latch-up distance
// (LU.2/LU.3: 15 um from the centre of a contacted tap, as Magic measures it) of the tap cells'
// contacts: derived from the rule and from where the tap cell's contacts lie.
int tap_pitch_sites();
geom::Coord tap_pitch_nm();

cell::Cell detff();
cell::Cell mux4();
cell::Cell tap();
cell::Cell fill();

}  // namespace slf::cells
