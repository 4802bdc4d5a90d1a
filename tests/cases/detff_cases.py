#!/usr/bin/env python3
"""Write the damaged copies of cells/detff/detff.spice used by tests/test_sim_detff.py.

Run from the repository root after any change of the schematic:
    python3 tests/cases/detff_cases.py
The test checks that the committed copies equal what this script makes from the current schematic.

  detff_no_nm1.spice       NM1 (feedback switch Q -> node X) deleted: the clock-low state is no
                           longer static; sim/hold.py must fail it (dc_not_static).
  detff_cut_node.spice     TG2's output disconnected from node C (the upper, falling-edge path
                           is cut): sim/func.py must fail it on falling-edge captures only.
  detff_nm1_short.spice    NM1 at l=0.15 instead of its long channel: at the falling edge NM1 ties
                           the old Q to node X before the new value has passed INV1-TG2-INV3, so
                           falling-edge captures that change Q fail (the sizing trap).
detff_d_clk_swapped.spice (the D and CLK nets exchanged inside the cell) is every logic cell's swapped
copy, made from the cell's data by tests/cases/swap_cases.py.
"""
from __future__ import annotations

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SRC = ROOT / "cells" / "detff" / "detff.spice"
OUT = ROOT / "tests" / "cases"


def _device_lines(text: str) -> list[str]:
    return [ln for ln in text.splitlines() if ln.startswith("XM")]


def no_nm1(text: str) -> str:
    lines = text.splitlines()
    hit = [ln for ln in lines if ln.startswith("XMNM1 ")]
    assert len(hit) == 1, "schematic must have exactly one XMNM1"
    return "\n".join(ln for ln in lines if not ln.startswith("XMNM1 ")) + "\n"


def cut_node(text: str) -> str:
    out, n = [], 0
    for ln in text.splitlines():
        if ln.startswith(("XMTG2N ", "XMTG2P ")):
            toks = ln.split()
            assert toks[1] == "C", ln
            toks[1] = "C_CUT"
            ln, n = " ".join(toks), n + 1
        out.append(ln)
    assert n == 2, "TG2 must have two devices with drain C"
    return "\n".join(out) + "\n"


def nm1_short(text: str) -> str:
    """NM1 at the minimum channel length: the keeper overpowers node X at the falling edge."""
    out, n = [], 0
    for ln in text.splitlines():
        if ln.startswith("XMNM1 "):
            ln, k = re.subn(r"\bl=[0-9.]+", "l=0.15", ln)
            n += k
        out.append(ln)
    assert n == 1
    return "\n".join(out) + "\n"


CASES = {
    "detff_no_nm1.spice": (no_nm1, "NM1 deleted"),
    "detff_cut_node.spice": (cut_node, "TG2 output cut from node C (drains on C_CUT)"),
    "detff_nm1_short.spice": (nm1_short, "NM1 at L=0.15 (past the sizing limit)"),
}


def make(name: str) -> str:
    fn, what = CASES[name]
    body = fn(SRC.read_text())
    return (f"* DAMAGED COPY of cells/detff/detff.spice -- {what}.\n"
            f"* Made by tests/cases/detff_cases.py; a case that must FAIL (tests/test_sim_detff.py).\n"
            + body)


def main() -> int:
    for name in CASES:
        (OUT / name).write_text(make(name))
        print("wrote", OUT / name)
    return 0


if __name__ == "__main__":
    sys.exit(main())
