#!/usr/bin/env python3
"""The library's cells as data: cells/<cell>/cell.yaml, one file a cell.

Every gate takes the list of cells and what it needs of each (kind, pins, function, the clock of a
flop) from here, so that a new cell is a generator, a schematic, a Verilog model and one data file.

    python3 flow/cells.py list [--kind K ...]     -> cell names, one line, in build order
    python3 flow/cells.py get CELL KEY            -> one value (lists space-separated)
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
# build order: physical cells last (the row cells every array and block needs), else by name
REQUIRED = {"name": str, "kind": str, "inputs": list, "outputs": list, "supplies": list, "max_sites": int}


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
    return d


def load(name: str) -> dict:
    p = CELLS_DIR / name / "cell.yaml"
    if not p.is_file():
        raise CellDataError(f"{p}: no such cell data (unknown cell '{name}')")
    return _check(yaml.safe_load(p.read_text()) or {}, p)


def names(kinds=None) -> list[str]:
    out = []
    for p in sorted(CELLS_DIR.glob("*/cell.yaml")):
        d = load(p.parent.name)
        if kinds is None or d["kind"] in kinds:
            out.append(d["name"])
    return sorted(out, key=lambda n: (load(n)["kind"] == "physical", n))


def all_cells() -> dict[str, dict]:
    return {n: load(n) for n in names()}


def evaluate(expr: str, values: dict[str, int]) -> int:
    """Value of a Liberty boolean expression (! & | ^ and parentheses) for 0/1 inputs."""
    py = expr.replace("!", " not ").replace("&", " and ").replace("|", " or ").replace("^", " != ")
    return int(bool(eval(py, {"__builtins__": {}}, dict(values))))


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
    g = sub.add_parser("get")
    g.add_argument("cell")
    g.add_argument("key")
    args = ap.parse_args(argv)
    try:
        if args.cmd == "list":
            print(" ".join(names(args.kind)))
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
