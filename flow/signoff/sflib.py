"""Shared helpers for the sign-off drivers (plain Python, no KLayout import)."""
import json
import os
import re
import subprocess
import time

HERE = os.path.dirname(os.path.abspath(__file__))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
PDK = os.path.join(PDK_ROOT, "sky130A")
MAGICRC = os.path.join(PDK, "libs.tech/magic/sky130A.magicrc")
KLAYOUT_DECK = os.path.join(PDK, "libs.tech/klayout/drc/sky130A_mr.drc")
NETGEN_SETUP = os.path.join(PDK, "libs.tech/netgen/sky130A_setup.tcl")
SPICE_LIB = os.path.join(PDK, "libs.tech/combined/sky130.lib.spice")
KIT_HD_GDS = os.path.join(PDK, "libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds")
MAGIC = os.environ.get("MAGIC", "magic")
NETGEN = os.environ.get("NETGEN", "netgen")
KLAYOUT = os.environ.get("KLAYOUT", "klayout")
NGSPICE = os.environ.get("NGSPICE", "ngspice")
# at most 2 cores for any tool
THREADS = os.environ.get("SLF_THREADS", "2")


def absp(p):
    return os.path.abspath(p)


def mkdir(p):
    os.makedirs(p, exist_ok=True)
    return p


def run(cmd, log, env=None, cwd=None):
    """Run a command, write its stdout+stderr to log, return (returncode, seconds).
    The return code is recorded but never used as a verdict."""
    e = dict(os.environ)
    e.setdefault("PDK_ROOT", PDK_ROOT)
    e["OMP_NUM_THREADS"] = "1"
    if env:
        e.update(env)
    t0 = time.time()
    with open(log, "w") as fh:
        p = subprocess.run(cmd, stdout=fh, stderr=subprocess.STDOUT, env=e, cwd=cwd,
                           stdin=subprocess.DEVNULL)
    return p.returncode, round(time.time() - t0, 2)


def run_magic(script, log, env=None, cwd=None):
    return run([MAGIC, "-dnull", "-noconsole", "-rcfile", MAGICRC, script], log, env=env, cwd=cwd)


def write_json(path, obj):
    mkdir(os.path.dirname(absp(path)))
    with open(path, "w") as fh:
        json.dump(obj, fh, indent=1, sort_keys=True)
        fh.write("\n")


def rule_id(text):
    """'Diffusion spacing < 0.27 (diff/tap.3)' -> 'diff/tap.3' (last parenthesised token)."""
    m = re.findall(r"\(([^()]*)\)", text)
    return m[-1] if m else text


def gds_layers(gds, top):
    """(layout, layer(l, d) -> merged klayout Region of that layer in top, hierarchy flattened).
    Needs the klayout module (run with $KLAYOUT_PY)."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(gds)
    t = ly.cell(top)

    def layer(l, d):
        i = ly.find_layer(l, d)
        return db.Region(t.begin_shapes_rec(i)).merged() if i is not None else db.Region()
    return ly, layer


def case_outcome(case, r):
    """Whether a gate verdict r is what the damage case expects: 'pass'; or a failure with exactly
    the case's DRC rule ids ('rules', and the DRC run complete without tool errors), exactly its LVS
    failure kinds ('lvs_kinds', lvs.classify), and its reason regex ('reason'). A failing case must
    name at least one of these."""
    if case["expect"] == "pass":
        return bool(r.get("pass"))
    if r.get("pass"):
        return False
    named = [k for k in ("rules", "lvs_kinds", "reason") if k in case]
    if not named:
        return False
    ok = True
    if "rules" in case:
        rules = sorted({x["id"] for x in r.get("rules", [])})
        ok = ok and rules == sorted(case["rules"]) and not r.get("errors") and r.get("complete", True) is not False
    if "lvs_kinds" in case:
        ok = ok and sorted(r.get("kinds") or []) == sorted(case["lvs_kinds"])
    if "reason" in case:
        text = " | ".join((r.get("reasons") or []) + (r.get("errors") or []))
        ok = ok and re.search(case["reason"], text) is not None
    return bool(ok)
