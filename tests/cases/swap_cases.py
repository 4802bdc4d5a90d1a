#!/usr/bin/env python3
"""Write, for every logic cell, its schematic with the two inputs of its data's `damage.swap` exchanged.

    python3 tests/cases/swap_cases.py          (from the repository root, after any schematic change)

tests/cases/<cell>_<a>_<b>_swapped.spice (names in lower case): every device terminal on net A moved
to net B and back, the .subckt line kept, so that a bench or LVS that maps ports by name really
drives B's signal into A's devices: detff_d_clk_swapped.spice (D and CLK), mux4_s0_a0_swapped.spice
(the select S0 and the data input A0, the brief's planted fault fault.mux4pins). The pairs come from
cells/<cell>/cell.yaml; the tests check the committed copies equal what this script makes:
tests/test_sim_cells.py (the simulation must fail them) and tests/test_signoff_extract_lvs.py (LVS
against the true schematic must fail with a pin mismatch).
"""
from __future__ import annotations

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
OUT = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "flow"))
import cells as cell_data  # noqa: E402  (flow/cells.py)


def swap_pair(cell: str) -> tuple[str, str]:
    return tuple(cell_data.load(cell)["damage"]["swap"])


def file_name(cell: str) -> str:
    a, b = swap_pair(cell)
    return f"{cell}_{a.lower()}_{b.lower()}_swapped.spice"


def swap_nets(text: str, a: str, b: str) -> str:
    """Every device terminal (X lines, the four terminals after the name) on net a moved to net b and
    back; the .subckt line is kept."""
    out, n = [], 0
    swap = {a: b, b: a}
    for ln in text.splitlines():
        if ln.startswith("X"):
            toks = ln.split()
            new = [toks[0]] + [swap.get(t, t) for t in toks[1:5]] + toks[5:]
            n += new != toks
            ln = " ".join(new)
        out.append(ln)
    assert n >= 2, f"expected devices on {a} and {b}"
    return "\n".join(out) + "\n"


def cells() -> list[str]:
    """Every logic cell with data (generated or not: the schematic is what is swapped)."""
    return cell_data.names(kinds=list(cell_data.LOGIC))


def make(cell: str) -> str:
    a, b = swap_pair(cell)
    src = ROOT / "cells" / cell / f"{cell}.spice"
    return (f"* DAMAGED COPY of cells/{cell}/{cell}.spice -- the nets {a} and {b} exchanged inside the cell.\n"
            f"* Made by tests/cases/swap_cases.py from cells/{cell}/cell.yaml damage.swap; a case that must FAIL\n"
            f"* (tests/test_sim_*.py, tests/test_signoff_extract_lvs.py).\n"
            + swap_nets(src.read_text(), a, b))


def main() -> int:
    for c in cells():
        (OUT / file_name(c)).write_text(make(c))
        print("wrote", OUT / file_name(c))
    return 0


if __name__ == "__main__":
    sys.exit(main())
