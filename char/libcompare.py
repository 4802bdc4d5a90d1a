#!/usr/bin/env python3
"""Compare a committed Liberty file with a regenerated one.

    python3 char/libcompare.py --ref cells/detff/detff__tt.lib --new build/char/tt/detff__tt.lib \
        --out build/char/tt/libcompare.json

Pass = the same structure (same groups: cells, pins, timing arcs keyed by related_pin + timing_type,
internal_power keyed by related_pin + when, leakage_power keyed by when, the same tables with the same
index axes, the same string attributes) and every figure within 1 % or an absolute floor, whichever is
larger.  Floors: times (ns: delay/transition/constraint tables and time attributes) 0.0005 ns = 0.5 ps;
capacitance 0.00001 pF; internal energy 0.000002 pJ (2 units of the printed resolution: CLK pin-power
entries are -0.02 to -1.4 fJ, so a larger floor would hide a factor of 2); leakage 0.001 nW; anything
else 1e-9.
Verdict JSON with every miss (and the count of figures compared); exit 1 on a miss, 2 on a read error.
"""
from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import libparse  # noqa: E402

REL = 0.01
FLOOR = {"time": 0.0005, "cap": 0.00001, "energy": 0.000002, "leak": 0.001, "other": 1e-9}
TIME_TABLES = {"cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_constraint", "fall_constraint"}
ENERGY_TABLES = {"rise_power", "fall_power"}
TIME_ATTRS = {"max_transition", "default_max_transition"}
CAP_ATTRS = {"capacitance", "rise_capacitance", "fall_capacitance", "max_capacitance"}
LEAK_ATTRS = {"cell_leakage_power", "value"}
IGNORE = set()


def key_of(g: libparse.Group) -> str:
    if g.type == "timing":
        return "timing(%s,%s)" % (g.attr("related_pin"), g.attr("timing_type"))
    if g.type == "internal_power":
        return "internal_power(%s,%s)" % (g.attr("related_pin"), g.attr("when"))
    if g.type == "leakage_power":
        return "leakage_power(%s)" % g.attr("when")
    return "%s(%s)" % (g.type, ",".join(g.args))


def num(s: str):
    try:
        return float(s)
    except (TypeError, ValueError):
        return None


class Cmp:
    def __init__(self):
        self.misses: list[str] = []
        self.n = 0
        self.worst = {"rel": 0.0, "where": ""}

    def fig(self, where: str, kind: str, a: float, b: float):
        self.n += 1
        d = abs(a - b)
        lim = max(REL * abs(a), FLOOR[kind])
        if abs(a) > 0 and d / abs(a) > self.worst["rel"] and d > FLOOR[kind]:
            self.worst = {"rel": d / abs(a), "where": where}
        if d > lim:
            self.misses.append(f"{where}: committed {a:.6g}, regenerated {b:.6g} "
                               f"(diff {d:.3g} > {lim:.3g} = max(1 %, {FLOOR[kind]:g}))")

    def group(self, path: str, ga: libparse.Group, gb: libparse.Group):
        # simple attributes
        aa = {}
        for k, v in ga.attrs:
            aa.setdefault(k, []).append(v)
        bb = {}
        for k, v in gb.attrs:
            bb.setdefault(k, []).append(v)
        for k in sorted(set(aa) | set(bb)):
            if k not in aa or k not in bb:
                self.misses.append(f"{path}: attribute {k} only in {'committed' if k in aa else 'regenerated'}")
                continue
            for va, vb in zip(aa[k], bb[k]):
                na, nb = num(va), num(vb)
                if na is not None and nb is not None:
                    kind = ("time" if k in TIME_ATTRS else "cap" if k in CAP_ATTRS else
                            "leak" if (k in LEAK_ATTRS and ga.type in ("leakage_power", "cell")) else "other")
                    self.fig(f"{path}.{k}", kind, na, nb)
                elif va != vb:
                    self.misses.append(f"{path}.{k}: '{va}' vs '{vb}'")
        # complex attributes (index_*, values, voltage_map, ...)
        ca = {k: v for k, v in ga.complex}
        cb = {k: v for k, v in gb.complex}
        for k in sorted(set(ca) | set(cb)):
            if k not in ca or k not in cb:
                self.misses.append(f"{path}: {k}(...) only in {'committed' if k in ca else 'regenerated'}")
                continue
            if k == "values":
                continue
            fa = [num(x) for x in ca[k]]
            fb = [num(x) for x in cb[k]]
            if k.startswith("index_"):
                xa, xb = libparse.floats(ca[k][0]), libparse.floats(cb[k][0])
                if len(xa) != len(xb) or any(abs(x - y) > 1e-9 for x, y in zip(xa, xb)):
                    self.misses.append(f"{path}.{k}: axes differ {xa} vs {xb}")
            elif fa != fb and ca[k] != cb[k]:
                self.misses.append(f"{path}.{k}: {ca[k]} vs {cb[k]}")
        if "values" in ca and "values" in cb:
            kind = "time" if ga.type in TIME_TABLES else "energy" if ga.type in ENERGY_TABLES else "other"
            ra = [libparse.floats(r) for r in ca["values"]]
            rb = [libparse.floats(r) for r in cb["values"]]
            if [len(r) for r in ra] != [len(r) for r in rb]:
                self.misses.append(f"{path}.values: shape differs")
            else:
                for i, (r1, r2) in enumerate(zip(ra, rb)):
                    for j, (x, y) in enumerate(zip(r1, r2)):
                        self.fig(f"{path}.values[{i}][{j}]", kind, x, y)
        # sub-groups
        sa = {}
        for g in ga.groups:
            sa.setdefault(key_of(g), []).append(g)
        sb = {}
        for g in gb.groups:
            sb.setdefault(key_of(g), []).append(g)
        for k in sorted(set(sa) | set(sb)):
            la, lb = sa.get(k, []), sb.get(k, [])
            if len(la) != len(lb):
                self.misses.append(f"{path}/{k}: {len(la)} committed vs {len(lb)} regenerated")
            for x, y in zip(la, lb):
                self.group(f"{path}/{k}", x, y)


def compare(ref, new) -> dict:
    v = {"ref": str(ref), "new": str(new), "passed": False, "misses": [], "figures": 0,
         "rule": "1 %% or floor %s, same structure" % FLOOR}
    try:
        a, b = libparse.read(ref), libparse.read(new)
    except (OSError, libparse.LibertyError) as e:
        v["misses"].append("error: %s" % e)
        v["error"] = True
        return v
    c = Cmp()
    if a.name != b.name:
        c.misses.append(f"library name {a.name} vs {b.name}")
    c.group("library(%s)" % a.name, a, b)
    v.update({"misses": c.misses, "figures": c.n, "worst": c.worst, "passed": not c.misses})
    return v


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="compare a committed and a regenerated Liberty file")
    ap.add_argument("--ref", required=True)
    ap.add_argument("--new", required=True)
    ap.add_argument("--out", default=None)
    a = ap.parse_args(argv)
    v = compare(a.ref, a.new)
    if a.out:
        Path(a.out).parent.mkdir(parents=True, exist_ok=True)
        Path(a.out).write_text(json.dumps(v, indent=1))
    print("libcompare: %s vs %s -> %s (%d figures, %d misses)" % (
        a.ref, a.new, "PASS" if v["passed"] else "FAIL", v["figures"], len(v["misses"])))
    for m in v["misses"][:20]:
        print("  " + m)
    return 0 if v["passed"] else (2 if v.get("error") else 1)


if __name__ == "__main__":
    sys.exit(main())
