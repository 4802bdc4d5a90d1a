#!/usr/bin/env python3
"""Sign-off gates on our cells (run with $KLAYOUT_PY: KLayout Python + Magic + netgen + ngspice).

  Cells: --cells, default every cell `slf cell` makes (flow/cells.py list --generated); the row's tap
  and fill cells are the spec's (cells.tap, cells.fill).
  signoff.py drc     [--cells ...] [--cell-dir build/cells] [--run build/signoff/drc]
      per cell: KLayout DRC of the bare cell; Magic full DRC + KLayout DRC of
        wrap_<cell>  = tap | cell | tap (abutted), and
        array_<cell> = 3 rows, 2nd row flipped in y (rails shared), rows ARRAY_ROWS (Cx = flipped in x;
        each row shifted against its neighbours by fill cells so that unlike shapes face each other)
      (Magic full DRC of the bare cell is recorded for information: alone, a cell fails latch-up.)
      -> <run>/<cell>.json
  signoff.py extract [--cells ...] -> build/cells/<cell>/ext/<cell>.{lvs,rc_nom,rc_max,rc_min}.spice
                                      + <run>/<cell>.json (default run build/signoff/extract)
  signoff.py lvs     [--cells ...] [--schematic-dir cells]  extracted vs cells/<cell>/<cell>.spice
                                      -> <run>/<cell>.json (default run build/signoff/lvs)
  signoff.py views   [--cells ...]  LEF-vs-GDS (lefcheck.py) and the Magic view check (magview.py)
                                      -> <run>/<cell>.json (default run build/signoff/views)
  signoff.py xor     [--cells ...]  XOR guard (copy = XOR fraction <= 0.2) against every
                                    sky130_fd_sc_hd cell -> <run>/xor.json
  signoff.py taprow  [--sites N]    (default spec tap_spacing_sites) per logic cell, rows of it at N and
                                    N+1 sites -> <run>/<cell>/taprow_<N>.json, taprow_<N+1>.json and
                                    <run>/taprow_<cell>.json (default build/signoff/taprow)
  signoff.py case    --name NAME [--cases tests/cases/signoff/damage_cases.json]
      make the damaged copy with damage.py, run its gate, compare with the expectation; the cases are
      those of cases.py (every logic cell's per-cell cases, made from its data, and the one-cell cases)
                                      -> <run>/<name>.json (default build/signoff/cases)
  signoff.py baseline [--cases ...]  every (cell, layout, gate) of the cases on the undamaged cells
                                      -> <run>/<cell>_<layout>_<gate>.json (default build/signoff/baseline)
Every verdict JSON has "pass"; tools' exit codes are never used as verdicts.
"""
import argparse
import os
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import cases as x_cases  # noqa: E402
import extract as x_extract  # noqa: E402
import klayout_drc  # noqa: E402
import layouts  # noqa: E402
import lefcheck  # noqa: E402
import lvs as x_lvs  # noqa: E402
import magic_drc  # noqa: E402
import magview  # noqa: E402
import sflib  # noqa: E402
import xor_guard  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(sflib.HERE))
cell_data = x_cases.cell_data  # flow/cells.py
CELLS = cell_data.names(generated=True)


# The abutment array: three mirrored rows, each offset against the next by fill cells, with a copy
# flipped in x, so that every cell meets unlike neighbours across its edges and rails.
ARRAY_ROWS = "T,C,Cx,F,T;T,F,Cx,C,F,F,T;T,F,F,F,C,Cx,T"

def cell_file(cell_dir, cell, ext):
    return os.path.join(cell_dir, cell, cell + ext)


def spec():
    import spec as slf_spec  # flow/spec.py (on sys.path through cases.py)
    return slf_spec.load()


def row_cells():
    """(tap cell, fill cell) of the row template, as the spec names them."""
    s = spec()
    return s["cells"]["tap"], s["cells"]["fill"][0]


def drc_one(cell, cell_dir, run):
    d = sflib.mkdir(os.path.join(run, cell))
    gds = cell_file(cell_dir, cell, ".gds")
    tap = cell_file(cell_dir, row_cells()[0], ".gds")
    fill = cell_file(cell_dir, row_cells()[1], ".gds")
    res = {"cell": cell, "gds": gds, "checks": {}}
    t0 = time.time()
    for need in (gds, tap, fill):
        if not os.path.isfile(need):
            res["error"] = "missing %s" % need
            res["pass"] = False
            return res
    wrap = os.path.join(d, "wrap_%s.gds" % cell)
    layouts.main(["wrap", "--cell", gds, "--tap", tap, "--out", wrap, "--top", "wrap_" + cell])
    arr = os.path.join(d, "array_%s.gds" % cell)
    layouts.main(["array", "--cell", gds, "--tap", tap, "--fill", fill, "--out", arr, "--top", "array_" + cell,
                  "--rows", "3", "--row", ARRAY_ROWS])
    res["checks"]["bare.klayout"] = klayout_drc.klayout_drc(gds, cell, os.path.join(d, "bare.klayout.json"))
    info = magic_drc.magic_drc(gds, cell, os.path.join(d, "bare.magic.json"))
    res["bare_magic_info"] = {"total": info.get("total"),
                              "rules": {r["id"]: r["count"] for r in info.get("rules", [])}}
    for name, path in (("wrap", wrap), ("array", arr)):
        top = "%s_%s" % (name, cell)
        res["checks"][name + ".magic"] = magic_drc.magic_drc(path, top, os.path.join(d, name + ".magic.json"))
        res["checks"][name + ".klayout"] = klayout_drc.klayout_drc(path, top, os.path.join(d, name + ".klayout.json"))
    res["pass"] = all(v["pass"] for v in res["checks"].values())
    res["seconds"] = round(time.time() - t0, 2)
    res["summary"] = {k: {"pass": v["pass"], "total": v.get("total"),
                          "rules": {r["id"]: r["count"] for r in v.get("rules", [])}} for k, v in res["checks"].items()}
    return res


def copy_cells(cell_dir, cdir):
    """The views of every cell, copied to cdir/<cell>/ (the damage is then made on the copy)."""
    import shutil
    for c in CELLS:
        sflib.mkdir(os.path.join(cdir, c))
        for e in (".gds", ".lef", ".mag"):
            if os.path.isfile(cell_file(cell_dir, c, e)):
                shutil.copy(cell_file(cell_dir, c, e), cell_file(cdir, c, e))


def run_gate(cell, layout, gate, cdir, schem_dir, d):
    """Run one gate on cell (views in cdir) in layout 'cell' (bare) or 'wrap' (tap|cell|tap), in run
    folder d. The same for a damaged copy and for the undamaged baseline. Returns the gate verdict."""
    gds = cell_file(cdir, cell, ".gds")
    top = cell
    if layout == "wrap":
        top = "wrap_" + cell
        path = os.path.join(d, top + ".gds")
        layouts.main(["wrap", "--cell", gds, "--tap", cell_file(cdir, row_cells()[0], ".gds"), "--out", path,
                      "--top", top])
        gds = path
    elif layout != "cell":
        raise SystemExit("unknown layout %s" % layout)
    if gate == "magic":
        return magic_drc.magic_drc(gds, top, os.path.join(d, "magic.json"))
    if gate == "klayout":
        return klayout_drc.klayout_drc(gds, top, os.path.join(d, "klayout.json"))
    if gate == "lvs":
        ex = x_extract.extract(gds, top, os.path.join(d, "ext"), os.path.join(d, "ext_run"), sim=False)
        r = x_lvs.lvs(os.path.join(d, "ext", top + ".lvs.spice"), os.path.join(schem_dir, cell, cell + ".spice"),
                      top, os.path.join(d, "lvs.json"))
        r["extract_errors"] = ex["errors"]
        return r
    if gate == "lefcheck":
        return lefcheck.check(cell_file(cdir, cell, ".lef"), gds, cell)
    if gate == "magview":
        # the GDS damaged, the .mag not: Magic's view must now differ from the GDS
        return magview.magview(cell_file(cdir, cell, ".mag"), gds, cell, os.path.join(d, "magview.json"))
    raise SystemExit("unknown gate %s" % gate)


GATE_KEYS = ("pass", "total", "errors", "reasons", "error", "complete", "kinds", "property_mismatches")


def run_case(case, cell_dir, schem_dir, run):
    """Damaged copy + its gate. Returns the verdict with 'as_expected'."""
    import subprocess
    d = sflib.mkdir(os.path.join(run, case["name"]))
    cdir = sflib.mkdir(os.path.join(d, "cells"))
    copy_cells(cell_dir, cdir)  # the other cells unchanged
    cell = case["cell"]
    src = cell_file(cell_dir, cell, ".lef" if case["mode"] == "lefmove" else ".gds")
    dst = cell_file(cdir, cell, ".lef" if case["mode"] == "lefmove" else ".gds")
    flag = "--lef" if case["mode"] == "lefmove" else "--gds"
    cmd = [sys.executable, os.path.join(sflib.HERE, "damage.py"), case["mode"], flag, src, "--out", dst] + case["args"]
    p = subprocess.run(cmd, capture_output=True, text=True)
    v = {"case": case, "damage_cmd": cmd, "damage_stdout": p.stdout.strip(), "damage_stderr": p.stderr.strip()}
    if p.returncode != 0 or not os.path.isfile(dst):
        v.update(as_expected=False, error="damage.py failed: %s" % p.stderr.strip()[-500:])
        return v
    r = run_gate(cell, case["layout"], case["gate"], cdir, schem_dir, d)
    v["gate_verdict"] = {k: r.get(k) for k in GATE_KEYS}
    v["rules"] = sorted({x["id"] for x in r.get("rules", [])})
    v["reason_text"] = " | ".join((r.get("reasons") or []) + (r.get("errors") or []))
    v["as_expected"] = sflib.case_outcome(case, r)
    v["pass"] = v["as_expected"]
    return v


def baseline_name(cell, layout, gate):
    return "%s_%s_%s" % (cell, layout, gate)


def run_baseline(cases, cell_dir, schem_dir, run):
    """Every (cell, layout, gate) the cases use, on the undamaged cells: each must pass.
    -> <run>/<cell>_<layout>_<gate>.json"""
    out = {}
    for key in sorted({(c["cell"], c["layout"], c["gate"]) for c in cases}):
        nm = baseline_name(*key)
        d = sflib.mkdir(os.path.join(run, nm))
        cdir = sflib.mkdir(os.path.join(d, "cells"))
        copy_cells(cell_dir, cdir)
        r = run_gate(key[0], key[1], key[2], cdir, schem_dir, d)
        v = {"cell": key[0], "layout": key[1], "gate": key[2], "gate_verdict": {k: r.get(k) for k in GATE_KEYS},
             "rules": sorted({x["id"] for x in r.get("rules", [])}), "pass": bool(r.get("pass"))}
        sflib.write_json(os.path.join(run, nm + ".json"), v)
        out[nm] = v
    return out


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("gate", choices=["drc", "extract", "lvs", "views", "xor", "taprow", "case", "baseline"])
    ap.add_argument("--name", nargs="*")
    ap.add_argument("--cases", default=str(x_cases.CASES_FILE))
    ap.add_argument("--cells", nargs="+", default=CELLS)
    ap.add_argument("--cell-dir", default=os.path.join(ROOT, "build", "cells"))
    ap.add_argument("--schematic-dir", default=os.path.join(ROOT, "cells"))
    ap.add_argument("--run")
    ap.add_argument("--sites", type=int)
    a = ap.parse_args(argv)
    cell_dir = sflib.absp(a.cell_dir)
    run = sflib.mkdir(sflib.absp(a.run or os.path.join(ROOT, "build", "signoff", a.gate)))
    ok = True
    if a.gate == "drc":
        for c in a.cells:
            r = drc_one(c, cell_dir, run)
            sflib.write_json(os.path.join(run, c + ".json"), r)
            ok &= r["pass"]
            print("drc %s: %s %s" % (c, "PASS" if r["pass"] else "FAIL", r.get("error", "")))
            for k, v in r.get("summary", {}).items():
                print("   %-14s %s total=%s %s" % (k, "pass" if v["pass"] else "FAIL", v["total"], v["rules"]))
    elif a.gate == "extract":
        for c in a.cells:
            outdir = os.path.join(cell_dir, c, "ext")
            r = x_extract.extract(cell_file(cell_dir, c, ".gds"), c, outdir, os.path.join(run, c))
            sflib.write_json(os.path.join(run, c + ".json"), r)
            ok &= r["pass"]
            print("extract %s: %s %s" % (c, "PASS" if r["pass"] else "FAIL", "; ".join(r["errors"][:5])))
    elif a.gate == "lvs":
        for c in a.cells:
            lay = os.path.join(cell_dir, c, "ext", c + ".lvs.spice")
            gds = cell_file(cell_dir, c, ".gds")
            if os.path.isfile(gds) and (not os.path.isfile(lay) or os.path.getmtime(lay) < os.path.getmtime(gds)):
                # LVS netlist missing or older than the GDS: extract it (LVS style only)
                x_extract.extract(gds, c, os.path.join(cell_dir, c, "ext"), os.path.join(run, c, "extract"),
                                  sim=False, only=("lvs",))
            sch = os.path.join(a.schematic_dir, c, c + ".spice")
            # the shorts a cell makes on purpose (a well tap ties the wells to the rails): its data's ties
            allow = [tuple(pair) for pair in cell_data.load(c).get("ties", [])]
            r = x_lvs.lvs(lay, sch, c, os.path.join(run, c + ".json"), os.path.join(run, c), allow_shorts=allow)
            ok &= r["pass"]
            print("lvs %s: %s %s" % (c, "PASS" if r["pass"] else "FAIL", "; ".join(r["reasons"][:5])))
    elif a.gate == "views":
        for c in a.cells:
            r = {"cell": c}
            lef, gds, mag = (cell_file(cell_dir, c, e) for e in (".lef", ".gds", ".mag"))
            if os.path.isfile(lef) and os.path.isfile(gds):
                r["lefcheck"] = lefcheck.check(lef, gds, c)
            else:
                r["lefcheck"] = {"pass": False, "errors": ["missing LEF or GDS"]}
            r["magview"] = magview.magview(mag, gds, c, os.path.join(run, c, "magview.json"), os.path.join(run, c))
            r["pass"] = r["lefcheck"]["pass"] and r["magview"]["pass"]
            sflib.write_json(os.path.join(run, c + ".json"), r)
            ok &= r["pass"]
            print("views %s: %s lef: %s | magview: %s" % (c, "PASS" if r["pass"] else "FAIL",
                  "; ".join(r["lefcheck"]["errors"][:4]), "; ".join(r["magview"]["errors"][:4])))
    elif a.gate == "xor":
        r = xor_guard.guard([cell_file(cell_dir, c, ".gds") for c in a.cells], sflib.KIT_HD_GDS,
                            os.path.join(run, "xor.json"))
        ok = r["pass"]
        print("xor guard: %s copies %s %s" % ("PASS" if ok else "FAIL", r["copies"], r["errors"]))
    elif a.gate == "case":
        cases = x_cases.cases(a.cells, a.cases)
        names = a.name or [c["name"] for c in cases]
        for nm in names:
            case = [c for c in cases if c["name"] == nm]
            if not case:
                raise SystemExit("no case %s" % nm)
            r = run_case(case[0], cell_dir, sflib.absp(a.schematic_dir), run)
            sflib.write_json(os.path.join(run, nm + ".json"), r)
            ok &= r["pass"]
            print("case %-40s %s expect=%s rules=%s %s" % (nm, "as expected" if r["pass"] else "NOT AS EXPECTED",
                  case[0]["expect"], r.get("rules"), (r.get("reason_text") or r.get("error") or "")[:200]))
    elif a.gate == "baseline":
        cases = x_cases.cases(a.cells, a.cases)
        for nm, r in run_baseline(cases, cell_dir, sflib.absp(a.schematic_dir), run).items():
            ok &= r["pass"]
            print("baseline %-28s %s %s" % (nm, "PASS" if r["pass"] else "FAIL", r["rules"] or r["gate_verdict"].get("reasons")
                                            or r["gate_verdict"].get("errors") or ""))
    elif a.gate == "taprow":
        n = a.sites if a.sites is not None else int(spec()["tap_spacing_sites"])
        logic = [c for c in a.cells if cell_data.load(c)["kind"] in cell_data.LOGIC]
        if not logic:
            raise SystemExit("taprow: no logic cell among %s" % a.cells)
        for c in logic:
            res = taprow_one(c, n, cell_dir, sflib.mkdir(os.path.join(run, c)))
            sflib.write_json(os.path.join(run, "taprow_%s.json" % c), res)
            ok &= res["pass"]
            past = res["past_limit"]
            print("taprow %s: %s (N=%d %s, N+1 %s)" % (c, "PASS" if res["pass"] else "FAIL", n,
                  "passes" if res["at_limit"]["pass"] else "FAILS", "fails LU" if past["lu"] else "does not fail LU"))
    return 0 if ok else 1


def taprow_one(cell, n, cell_dir, run):
    """Rows of `cell` with taps n sites apart (must pass Magic full DRC) and n + 1 apart (must fail
    with latch-up only)."""
    import json
    import taprow
    tap, fill = row_cells()
    res = {"cell": cell, "sites": n}
    for k, key in ((n, "at_limit"), (n + 1, "past_limit")):
        out = os.path.join(run, "taprow_%d.json" % k)
        sys.argv = ["taprow.py", "--cell", cell_file(cell_dir, cell, ".gds"), "--tap", cell_file(cell_dir, tap, ".gds"),
                    "--fill", cell_file(cell_dir, fill, ".gds"), "--sites", str(k), "--out", out]
        taprow.main()
        res[key] = json.load(open(out))
    past = res["past_limit"]
    res["pass"] = bool(res["at_limit"]["pass"] and not past["pass"] and past["complete"]
                       and past["lu"] and not past["other"])
    return res


if __name__ == "__main__":
    sys.exit(main())
