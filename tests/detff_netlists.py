"""Shared by tests/test_sim_detff.py and tests/test_char_detff.py: the detff netlist a corner's gates
run on.  `make check` sets $DETFF_NETLIST_TT / $DETFF_NETLIST_SS to the Magic-extracted RC netlists
(build/cells/detff/ext/detff.rc_{nom,max}.spice, after `make extract`).  An unset variable or a
missing file fails the test; there is no fallback to the schematic (to run on the schematic, name
it: DETFF_NETLIST_TT=cells/detff/detff.spice)."""
from pathlib import Path

from char_common import netlist_of


def netlist_for(corner: str) -> Path:
    """The netlist named by $DETFF_NETLIST_<CORNER>; fails (never falls back) if it is unset or
    names no file."""
    return netlist_of("detff", corner)
