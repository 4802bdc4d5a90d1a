#!/usr/bin/env python3
"""Checks of a placed/routed DEF of the test block: tap spacing per well strip, and that every
component is a cell of our library.

    python3 flow/pnr/check_taps.py --def build/pnr/block.def --tap-lef build/cells/tap/tap.lef \
        --out build/pnr/taps_verdict.txt

A well strip is the nwell or pwell two mirrored rows share (bottom row's outer pwell and the top
row's outer well are one-row strips). Along a strip, with P = spec tap_spacing_um
(spec/slicefabric.yaml explains it): consecutive tap centres at most P apart, the row start and the
row end at most P/2 from the nearest tap centre.
Verdict lines key=value; `verdict=PASS|FAIL` and one `fail=` line per problem; exit 1 on FAIL (the
verdict is written first).
"""
from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import spec as slf_spec  # noqa: E402


def parse_def(text: str) -> dict:
    units = int(re.search(r"UNITS\s+DISTANCE\s+MICRONS\s+(\d+)", text).group(1))
    rows = []
    for m in re.finditer(r"^ROW\s+(\S+)\s+(\S+)\s+(-?\d+)\s+(-?\d+)\s+(\S+)\s+DO\s+(\d+)\s+BY\s+(\d+)"
                         r"\s+STEP\s+(\d+)\s+(\d+)", text, re.M):
        name, site, x, y, orient, nx, ny, sx, sy = m.groups()
        rows.append({"name": name, "site": site, "x": int(x), "y": int(y), "orient": orient,
                     "nx": int(nx), "step": int(sx)})
    comps = []
    sec = re.search(r"^COMPONENTS\s+\d+\s*;(.*?)^END COMPONENTS", text, re.M | re.S)
    if sec:
        for m in re.finditer(r"-\s+(\S+)\s+(\S+)(.*?);", sec.group(1), re.S):
            name, master, rest = m.groups()
            pm = re.search(r"\+\s+(PLACED|FIXED|COVER)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+(\S+)", rest)
            c = {"name": name, "master": master, "placed": bool(pm)}
            if pm:
                c.update(x=int(pm.group(2)), y=int(pm.group(3)), orient=pm.group(4))
            comps.append(c)
    return {"units": units, "rows": rows, "components": comps}


def lef_width(lef_text: str, macro: str) -> float:
    m = re.search(rf"MACRO\s+{re.escape(macro)}\b.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", lef_text, re.S)
    if not m:
        raise ValueError(f"macro {macro} has no SIZE in the LEF")
    return float(m.group(1))


def well_strips(rows: list[dict]) -> list[dict]:
    """Group rows into well strips. N/R0 rows have their nwell on top, FS/MX rows at the bottom."""
    rs = sorted(rows, key=lambda r: r["y"])
    def wells(r):  # (bottom well, top well)
        return ("p", "n") if r["orient"] in ("N", "R0") else ("n", "p")
    strips = []
    if not rs:
        return strips
    strips.append({"well": wells(rs[0])[0], "rows": [rs[0]]})
    for a, b in zip(rs, rs[1:]):
        if wells(a)[1] == wells(b)[0]:
            strips.append({"well": wells(a)[1], "rows": [a, b]})
        else:
            strips.append({"well": wells(a)[1], "rows": [a]})
            strips.append({"well": wells(b)[0], "rows": [b]})
    strips.append({"well": wells(rs[-1])[1], "rows": [rs[-1]]})
    return strips


def tap_reaches(d: dict, tap_master: str, tap_w_um: float, pitch_um: float) -> list[dict]:
    """Every measured span of every well strip, with its limit: row start -> first tap centre
    (P/2), tap centre -> next tap centre (P), last tap centre -> row end (P/2)."""
    u = d["units"]
    taps = [c for c in d["components"] if c["master"] == tap_master and c["placed"]]
    out = []
    for s in well_strips(d["rows"]):
        x0 = min(r["x"] for r in s["rows"]) / u
        x1 = max(r["x"] + r["nx"] * r["step"] for r in s["rows"]) / u
        ys = {r["y"] for r in s["rows"]}
        cs = sorted(c["x"] / u + tap_w_um / 2 for c in taps if c["y"] in ys)
        label = "+".join(r["name"] for r in s["rows"]) + f":{s['well']}well"
        if not cs:
            out.append({"strip": label, "from": x0, "to": x1, "len": x1 - x0, "limit": pitch_um / 2,
                        "what": "no tap"})
            continue
        out.append({"strip": label, "from": x0, "to": cs[0], "len": cs[0] - x0, "limit": pitch_um / 2,
                    "what": "row start"})
        for a, b in zip(cs, cs[1:]):
            out.append({"strip": label, "from": a, "to": b, "len": b - a, "limit": pitch_um, "what": "pitch"})
        out.append({"strip": label, "from": cs[-1], "to": x1, "len": x1 - cs[-1], "limit": pitch_um / 2,
                    "what": "row end"})
    return out


def check(def_path: str, tap_lef: str | None, spec: dict, tap_w_um: float | None = None
          ) -> tuple[list[str], list[str]]:
    d = parse_def(Path(def_path).read_text())
    tap = spec["cells"]["tap"]
    tap_w = tap_w_um if tap_w_um is not None else lef_width(Path(tap_lef).read_text(), tap)
    lines, fails = [], []
    allowed = set(spec["library_cells"])
    foreign = sorted({c["master"] for c in d["components"]} - allowed)
    lines.append(f"masters={','.join(sorted({c['master'] for c in d['components']}))}")
    if foreign:
        fails.append(f"cells from outside our library: {', '.join(foreign)}")
    unplaced = [c["name"] for c in d["components"] if not c["placed"]]
    if unplaced:
        fails.append(f"{len(unplaced)} unplaced components, e.g. {unplaced[0]}")
    ntap = sum(1 for c in d["components"] if c["master"] == tap)
    lines.append(f"taps={ntap}")
    lim = spec["tap_spacing_um"]
    st = tap_reaches(d, tap, tap_w, lim)
    pitches = [x["len"] for x in st if x["what"] == "pitch"]
    ends = [x["len"] for x in st if x["what"] != "pitch"]
    lines.append(f"tap_pitch_max_um={max(pitches, default=0.0):.3f}")
    lines.append(f"tap_end_reach_max_um={max(ends, default=float('inf')):.3f}")
    lines.append(f"tap_spacing_um={lim}")
    for x in st:
        if x["len"] > x["limit"] + 1e-6:
            fails.append(f"tap {x['what']} {x['len']:.3f} um > {x['limit']:.3f} um on {x['strip']} "
                         f"(x {x['from']:.3f} -> {x['to']:.3f})")
    if ntap == 0:
        fails.append("no tap cell in the block")
    return lines, fails


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--def", dest="def_path", required=True)
    ap.add_argument("--tap-lef", required=True)
    ap.add_argument("--spec", default=None)
    ap.add_argument("--out", required=True)
    a = ap.parse_args()
    Path(a.out).unlink(missing_ok=True)
    lines, fails = check(a.def_path, a.tap_lef, slf_spec.load(a.spec))
    verdict = "FAIL" if fails else "PASS"
    text = "\n".join(lines + [f"verdict={verdict}"] + [f"fail={f}" for f in fails]) + "\n"
    Path(a.out).write_text(text)
    sys.stdout.write(text)
    return 1 if fails else 0


if __name__ == "__main__":
    sys.exit(main())
