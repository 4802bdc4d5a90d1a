#!/usr/bin/env python3
"""The library's cells as data: cells/<cell>/cell.yaml, one file a cell.

Every gate takes the list of cells and what it needs of each (kind, pins, function, the clock of a
flop) from here, so that a new cell is a generator, a schematic, a Verilog model and one data file.

    python3 flow/cells.py list [--kind K ...] [--generated]  -> cell names, one line, in build order
    python3 flow/cells.py get CELL KEY            -> one value (lists space-separated)

The keys of cell.yaml:
  name, kind (sequential | combinational | physical), generated, inputs, outputs, supplies, max_sites
               (required)
  generated    true when `slf cell NAME` exists (build/bin/slf list names it). Every gate's cell list is
               the generated cells (names(generated=True); Makefile CELLS, mk/*.mk, flow/signoff,
               the tests); a cell with data but no generator yet is in none of them, and
               tests/test_ci_cells.py fails when `slf list` and the generated cells differ.
  function     combinational cells: {output: Liberty expression} (! & | ^ and parentheses)
  clock, edges, next_state   sequential cells
  damage       logic cells (sequential, combinational): what the damaged copies of the sign-off
               cases take from the cell (flow/signoff/cases.py, tests/cases/signoff/damage_cases.json):
                 swap: [P, Q]   two inputs the gates must tell apart: their layout labels and their
                                schematic nets exchanged must fail LVS and simulation (for a
                                combinational cell the function must change when they are exchanged)
                 lef_pin: P     the pin whose LEF shape is moved off its layout shape
                 cut_lane: N    (optional) the N-th li1 lane from the left that runs the cell's height
                                and carries no pin: cut between its n and p sides, LVS must fail
  ties         device-less cells: [[PORT, PORT], ...] ports the cell shorts on purpose (a well tap
               ties VPB to VPWR and VNB to VGND); LVS accepts exactly these shorts
  kit_peer     the sky130_fd_sc_hd cell it is compared with (informative)
"""
from __future__ import annotations

import argparse
import itertools
import re
import sys
from pathlib import Path

import yaml

ROOT = Path(__file__).resolve().parents[1]
CELLS_DIR = ROOT / "cells"
KINDS = ("sequential", "combinational", "physical")
LOGIC = ("sequential", "combinational")
# build order: physical cells last (the row cells every array and block needs), else by name
REQUIRED = {"name": str, "kind": str, "generated": bool, "inputs": list, "outputs": list, "supplies": list,
            "max_sites": int}


class CellDataError(ValueError):
    pass


def _check(d: dict, path: Path) -> dict:
    for k, t in REQUIRED.items():
        if not isinstance(d.get(k), t):
            raise CellDataError(f"{path}: '{k}' missing or not a {t.__name__}")
    if d["name"] != path.parent.name:
        raise CellDataError(f"{path}: name '{d['name']}' is not its folder's name")
    if d["kind"] not in KINDS:
        raise CellDataError(f"{path}: kind '{d['kind']}' is not one of {', '.join(KINDS)}")
    if d["kind"] == "combinational":
        fn = d.get("function")
        if not isinstance(fn, dict) or set(fn) != set(d["outputs"]):
            raise CellDataError(f"{path}: a combinational cell needs a function for each output")
        for o, f in fn.items():
            bad = set(re.findall(r"[A-Za-z_]\w*", f)) - set(d["inputs"])
            if bad:
                raise CellDataError(f"{path}: function of {o} names {sorted(bad)}, not inputs")
    if d["kind"] == "sequential":
        for k in ("clock", "edges", "next_state"):
            if k not in d:
                raise CellDataError(f"{path}: a sequential cell needs '{k}'")
    if d["kind"] in LOGIC:
        _check_damage(d, path)
    elif "damage" in d:
        raise CellDataError(f"{path}: a physical cell has no logic to damage ('damage')")
    for pair in d.get("ties", []):
        if not (isinstance(pair, list) and len(pair) == 2 and set(pair) <= set(d["supplies"])):
            raise CellDataError(f"{path}: 'ties' holds pairs of supply pins, not {pair}")
    return d


def _check_damage(d: dict, path: Path) -> None:
    dm = d.get("damage")
    if not isinstance(dm, dict) or set(dm) - {"swap", "lef_pin", "cut_lane"}:
        raise CellDataError(f"{path}: a logic cell needs 'damage' with swap, lef_pin (and cut_lane)")
    sw = dm.get("swap")
    if not (isinstance(sw, list) and len(sw) == 2 and sw[0] != sw[1] and set(sw) <= set(d["inputs"])):
        raise CellDataError(f"{path}: damage.swap names two different inputs, not {sw}")
    if dm.get("lef_pin") not in d["inputs"] + d["outputs"]:
        raise CellDataError(f"{path}: damage.lef_pin '{dm.get('lef_pin')}' is not a signal pin")
    if "cut_lane" in dm and (not isinstance(dm["cut_lane"], int) or dm["cut_lane"] < 0):
        raise CellDataError(f"{path}: damage.cut_lane is a lane index (0, 1, ...)")
    if d["kind"] == "combinational" and not tells_apart(d, *sw):
        raise CellDataError(f"{path}: the function does not change when {sw[0]} and {sw[1]} are exchanged")


def load(name: str) -> dict:
    p = CELLS_DIR / name / "cell.yaml"
    if not p.is_file():
        raise CellDataError(f"{p}: no such cell data (unknown cell '{name}')")
    return _check(yaml.safe_load(p.read_text()) or {}, p)


def names(kinds=None, generated=None) -> list[str]:
    """Cells with data, physical ones last, else by name; of the given kinds, and (generated=True)
    only those `slf cell` makes or (generated=False) only those it does not make yet."""
    out = []
    for p in sorted(CELLS_DIR.glob("*/cell.yaml")):
        d = load(p.parent.name)
        if (kinds is None or d["kind"] in kinds) and \
                (generated is None or d["generated"] == generated):
            out.append(d)
    return [d["name"] for d in sorted(out, key=lambda d: (d["kind"] == "physical", d["name"]))]


def all_cells() -> dict[str, dict]:
    return {n: load(n) for n in names()}


def evaluate(expr: str, values: dict[str, int]) -> int:
    """Value of a Liberty boolean expression (! & | ^ and parentheses) for 0/1 inputs."""
    py = expr.replace("!", " not ").replace("&", " and ").replace("|", " or ").replace("^", " != ")
    return int(bool(eval(py, {"__builtins__": {}}, dict(values))))


def tells_apart(cell: dict, a: str, b: str) -> bool:
    """Whether exchanging inputs a and b changes a combinational cell's function for some input."""
    for v, out in truth_table(cell):
        w = dict(v, **{a: v[b], b: v[a]})
        if any(evaluate(f, w) != out[o] for o, f in cell["function"].items()):
            return True
    return False


def truth_table(cell: dict):
    """[(inputs dict, outputs dict)] over every input combination of a combinational cell."""
    rows = []
    for bits in itertools.product((0, 1), repeat=len(cell["inputs"])):
        v = dict(zip(cell["inputs"], bits))
        rows.append((v, {o: evaluate(f, v) for o, f in cell["function"].items()}))
    return rows


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    sub = ap.add_subparsers(dest="cmd", required=True)
    a = sub.add_parser("list")
    a.add_argument("--kind", nargs="+", choices=KINDS)
    a.add_argument("--generated", action="store_true", help="only the cells `slf cell` makes")
    g = sub.add_parser("get")
    g.add_argument("cell")
    g.add_argument("key")
    args = ap.parse_args(argv)
    try:
        if args.cmd == "list":
            print(" ".join(names(args.kind, True if args.generated else None)))
        else:
            v = load(args.cell).get(args.key)
            if v is None:
                raise CellDataError(f"cells/{args.cell}/cell.yaml: no key '{args.key}'")
            print(" ".join(map(str, v)) if isinstance(v, list) else v)
    except CellDataError as e:
        print(f"cells: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
