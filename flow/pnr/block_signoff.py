#!/usr/bin/env python3
"""Physical sign-off of the routed block: GDS merge, Magic full DRC, KLayout sky130A_mr DRC,
Magic extraction and netgen LVS. Run with the KLayout Python ($PYTHON_EXE).

    $PYTHON_EXE flow/pnr/block_signoff.py --dir build/pnr --top shiftreg16 \
        --lef TECH.tlef cells/slf_site.lef <cell LEFs> --gds <cell GDS> --cell-spice <cell .spice>

Reuses flow/signoff/ (magic_drc.py, klayout_drc.py, magic_extract.tcl, lvs.py + netgen_setup.tcl);
their verdicts are read, never the tools' exit codes. Writes <dir>/signoff/*.json and
<dir>/signoff_verdict.json (one entry per gate, with its seconds) and <dir>/runtimes_signoff.txt.
The old verdicts and the merged GDS are removed first; a gate that raises (a truncated cell GDS, a
tool that cannot start) is a failed gate with the error in the verdict, and the gates that need the
merged GDS then fail as not run. The verdict is written in every case; exit 1 if any gate fails.
"""
import argparse
import json
import os
import shutil
import sys
import time
import traceback
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "signoff"))
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))

import klayout_drc  # noqa: E402
import lvs as lvs_mod  # noqa: E402
import magic_drc  # noqa: E402
import merge_gds  # noqa: E402
import sflib  # noqa: E402
import spec as slf_spec  # noqa: E402
import v2spice  # noqa: E402


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--dir", required=True)
    ap.add_argument("--top", required=True)
    ap.add_argument("--lef", nargs="+", required=True)
    ap.add_argument("--gds", nargs="+", required=True)
    ap.add_argument("--cell-spice", nargs="+", required=True)
    ap.add_argument("--allowed", nargs="+", default=slf_spec.load()["library_cells"])
    a = ap.parse_args()
    d = Path(a.dir).resolve()
    so = d / "signoff"
    gds = d / "block.gds"
    # nothing of an earlier run may stand for this one
    for old in (d / "signoff_verdict.json", d / "merge_verdict.txt", gds):
        old.unlink(missing_ok=True)
    shutil.rmtree(so, ignore_errors=True)
    so.mkdir(parents=True)
    verdict = {}
    rt = open(d / "runtimes_signoff.txt", "w")

    def step(name, fn, needs_gds=True):
        t0 = time.time()
        if needs_gds and not gds.exists():
            ok, detail = False, {"error": f"not run: the merge wrote no {gds.name}"}
        else:
            try:
                ok, detail = fn()
            except (Exception, SystemExit) as e:   # a crash or a refusal is a failure of that gate
                ok, detail = False, {"error": f"{type(e).__name__}: {e}",
                                     "traceback": traceback.format_exc().splitlines()[-8:]}
        secs = round(time.time() - t0, 2)
        verdict[name] = {"pass": bool(ok), "seconds": secs, **detail}
        rt.write(f"{name} {secs:.2f}\n")
        rt.flush()
        print(f"SLF: {name} {'PASS' if ok else 'FAIL'} ({secs} s)", flush=True)

    def do_merge():
        try:
            info, fails = merge_gds.merge(d / "block.def", a.top, a.lef, a.gds, gds, a.allowed)
        except (Exception, SystemExit) as e:
            gds.unlink(missing_ok=True)           # never check a half-written merge
            info, fails = [], [f"merge crashed: {type(e).__name__}: {e}"]
        (d / "merge_verdict.txt").write_text("\n".join(info + [f"verdict={'FAIL' if fails else 'PASS'}"]
                                                       + [f"fail={f}" for f in fails]) + "\n")
        return not fails, {"info": info, "fails": fails}

    def do_magic():
        v = magic_drc.magic_drc(str(gds), a.top, str(so / "magic_drc.json"), str(so / "magic_drc"))
        return v["pass"], {"total": v.get("total"), "style": v.get("style"),
                           "rules": [{"id": r["id"], "rule": r["rule"], "count": r["count"],
                                      "boxes_um": r["boxes_um"][:10]} for r in v.get("rules", [])]}

    def do_klayout():
        v = klayout_drc.klayout_drc(str(gds), a.top, str(so / "klayout_drc.json"), str(so / "klayout_drc"))
        return v["pass"], {"total": v.get("total"), "errors": v.get("errors"),
                           "rules": [{"id": r["id"], "count": r["count"], "items": r["items"][:10]}
                                     for r in v.get("rules", [])]}

    def do_extract():
        run = sflib.mkdir(str(so / "extract"))
        out = so / "block.lvs.spice"
        if out.exists():
            out.unlink()
        rc, secs = sflib.run_magic(str(HERE.parent / "signoff" / "magic_extract.tcl"),
                                   os.path.join(run, "magic.log"), cwd=run,
                                   env={"SLF_GDS": str(gds), "SLF_TOP": a.top, "SLF_MODE": "lvs",
                                        "SLF_STYLE": "ngspice()", "SLF_OUT": str(out)})
        ok = out.exists() and f".subckt {a.top}" in out.read_text()
        return ok, {"netlist": str(out), "log": os.path.join(run, "magic.log")}

    def do_lvs():
        cells = [Path(c).read_text() for c in a.cell_spice]
        defined = set()
        for t in cells:
            defined |= set(v2spice.subckts(t))
        # our tap and fill cells hold no devices; when no SPICE of theirs is given, an empty
        # subcircuit stands for them (netgen_setup.tcl ignores them as subcells either way)
        for c in ("tap", "fill"):
            if c not in defined:
                cells.append(f"* {c}: no devices\n.subckt {c} VGND VNB VPB VPWR\n.ends {c}\n")
        sch = so / "block.schematic.spice"
        sch.write_text(v2spice.convert((d / "block_pg.v").read_text(), a.top, cells, set()))
        v = lvs_mod.lvs(str(so / "block.lvs.spice"), str(sch), a.top, str(so / "lvs.json"), str(so / "lvs"))
        return v["pass"], {"reasons": v.get("reasons", [])[:20], "report": v.get("report")}

    step("merge", do_merge, needs_gds=False)
    step("magic_drc", do_magic)
    step("klayout_drc", do_klayout)
    step("extract", do_extract)
    step("lvs", do_lvs)
    rt.close()
    (d / "signoff_verdict.json").write_text(json.dumps(verdict, indent=1, sort_keys=True) + "\n")
    return 0 if all(v["pass"] for v in verdict.values()) else 1


if __name__ == "__main__":
    sys.exit(main())
