#!/usr/bin/env python3
"""The damaged-copy cases of the sign-off gates (tests/cases/signoff/damage_cases.json), made from data.

The file holds two lists:
  per_cell  templates every logic cell (kind sequential or combinational) gets: {cell} and, from the
            cell's data (cells/<cell>/cell.yaml `damage`, see flow/cells.py), {swap_a} {swap_b}
            {lef_pin} {cut_lane} are filled into every string of the template; a template with
            "needs": KEY is made only for the cells whose `damage` has KEY.
  cases     limit cases written for one cell (its "cell" must be a generated cell).
A new logic cell therefore gets its cases from its data alone: when its generator lands and its
cell.yaml says `generated: true`, cases() holds them.

    python3 flow/signoff/cases.py list [--all]    case names (--all: also of cells not generated yet)
    python3 flow/signoff/cases.py show NAME       one case as JSON
"""
from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT / "flow"))
import cells as cell_data  # noqa: E402  (flow/cells.py)

CASES_FILE = ROOT / "tests" / "cases" / "signoff" / "damage_cases.json"


def fill(obj, values: dict):
    """obj with every string formatted with values (lists and dicts walked)."""
    if isinstance(obj, str):
        return obj.format(**values)
    if isinstance(obj, list):
        return [fill(x, values) for x in obj]
    if isinstance(obj, dict):
        return {k: fill(v, values) for k, v in obj.items()}
    return obj


def for_cell(cell: str, path: Path = CASES_FILE) -> list[dict]:
    """The per-cell cases of one logic cell, made from its data (generated or not)."""
    d = cell_data.load(cell)
    if d["kind"] not in cell_data.LOGIC:
        raise cell_data.CellDataError(f"{cell} is a {d['kind']} cell: the per-cell damage is for logic cells")
    dm = d["damage"]
    values = {"cell": cell, "swap_a": dm["swap"][0], "swap_b": dm["swap"][1], "lef_pin": dm["lef_pin"],
              "cut_lane": dm.get("cut_lane")}
    out = []
    for t in json.loads(Path(path).read_text())["per_cell"]:
        if t.get("needs") and t["needs"] not in dm:
            continue
        c = fill({k: v for k, v in t.items() if k != "needs"}, values)
        c["per_cell"] = True
        out.append(c)
    return out


def cases(cells=None, path: Path = CASES_FILE, generated_only: bool = True) -> list[dict]:
    """Every case to run: the per-cell cases of every logic cell of `cells` (default: the generated
    cells) and the one-cell cases whose cell is among them. A one-cell case of a cell that is not
    generated is an error (never a case left out in silence); names are unique."""
    gen = cell_data.names(generated=True if generated_only else None)
    cells = gen if cells is None else list(cells)
    out = []
    for c in cells:
        if cell_data.load(c)["kind"] in cell_data.LOGIC:
            out += for_cell(c, path)
    for c in json.loads(Path(path).read_text())["cases"]:
        if c["cell"] not in gen:
            raise cell_data.CellDataError(f"{path}: case {c['name']} is for '{c['cell']}', not a generated cell")
        if c["cell"] in cells:
            out.append(c)
    names = [c["name"] for c in out]
    dup = sorted({n for n in names if names.count(n) > 1})
    if dup:
        raise cell_data.CellDataError(f"{path}: case names given twice: {dup}")
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    sub = ap.add_subparsers(dest="cmd", required=True)
    ls = sub.add_parser("list")
    ls.add_argument("--all", action="store_true", help="also the cases of cells not generated yet")
    sh = sub.add_parser("show")
    sh.add_argument("name")
    a = ap.parse_args(argv)
    every = cases(cell_data.names(), generated_only=False) if getattr(a, "all", False) else cases()
    if a.cmd == "list":
        print("\n".join(c["name"] for c in every))
        return 0
    hit = [c for c in cases(cell_data.names(), generated_only=False) if c["name"] == a.name]
    if not hit:
        print(f"cases: no case {a.name}", file=sys.stderr)
        return 1
    print(json.dumps(hit[0], indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
