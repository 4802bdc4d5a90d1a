#!/usr/bin/env python3
"""Our mux4 against the kit's sky130_fd_sc_hd__mux4_1 on one bench (issue 7, brief row bench.compare).

The kit cell is Magic-extracted from the kit's own GDS at run time, the same way our cells are
(flow/signoff/extract.py: R+C, the spec's rc_corners magic_extract_style of each corner: tt RC nom
= ngspice(), ss RC max = ngspice(hrhc)), into the run folder; nothing of it is committed. Both
netlists then run the same deck at each corner of the spec (models, temperature and supply from
spec/slicefabric.yaml through flow/spec.py).

The bench (every device a PDK primitive, L = 0.15 um; "unit inverter" = nfet_01v8 W 0.65 with
pfet_01v8_hvt W 1.0, outputs of dummies and loads open):
  input   every data and select pin is driven by its own two-stage chain of unit inverters on a
          driver supply of its own: a 20 ps (0-100 %) ideal ramp drives unit 1, which drives unit 2
          and three dummy units (fanout 4); unit 2 drives the cell pin and three dummy units (fanout
          4, the pin one of the four). The edge at the pin is thus an FO4 edge: a unit inverter
          with an FO4 input edge, loaded by three units and the pin. A chain of four such stages
          gives the same delays to 0.1 ps (pin slews within 1.1 ps).
  output  X drives 14 unit inverters (FO14, real gates, on a supply of their own). Their input
          charge over a full swing is 28.8 fF x VDD at tt, 28.1 fF x VDD at ss (the issue's
          28.7 fF; the bench reports the charge it measures as `load_cap_fF` on every arc). This
          bench reproduces the issue's kit figures (tt, A0 -> X: 562 / 742 ps, 65.6 fJ) to 1 %;
          a capacitor on X does not (cells/mux4/README.md).
  supply  the cell's VPWR and VPB on one source, VGND and VNB at 0.
Arcs: every input, each edge, with the side inputs that make X follow it: from the cell's function
in cells/<cell>/cell.yaml, the first assignment of the other inputs under which the input's edge
moves X in the sense named, fewest inputs at 1 first, then in binary order. Data inputs are
positive unate: A0 rise -> X rise with every other input 0, A1 with S0 = 1, A2 with S1 = 1, A3
with S0 = S1 = 1. Selects have both senses: S0 rise -> X rise with A1 = 1, S0 rise -> X fall with
A0 = 1 (S1 = 0); S1 rise -> X rise with A2 = 1, S1 rise -> X fall with A0 = 1 (S0 = 0); the other
inputs 0. The two edges of one input and one side assignment are consecutive: rise, then fall.
Figures per arc: delay from the pin at 50 % VDD to X at 50 %; 10-90 % slews of the pin and X;
energy from the cell's supply over the event's slot (PERIOD below; the chain's source edge 0.1 ns
after the slot's start, so that a slot holds its whole event and nothing of the next) with the
slot's leakage (the current of the slot's last 10 % x the slot) removed and reported
apart; the driver supply's energy over the slot (all six chains and their dummies) and the charge
into the cell's pin (as VDD x charge, `input_energy_fJ`, and charge / VDD, `input_cap_fF`), both
apart from the cell's energy; the load's charge / VDD.

usage: kitcompare.py [--corners tt ss] [--netlist-tt P] [--netlist-ss P] [--arcs all|a0]
                     [--out build/kitcompare/mux4] [--kit-netlist-tt P --kit-netlist-ss P]
  --netlist-<corner>: our netlist; default $MUX4_NETLIST_<CORNER>, else the extracted
  build/cells/mux4/ext/mux4.rc_<rc>.spice of the corner's RC (a missing netlist fails; to bench
  the schematic, name it).
  --kit-netlist-<corner>: skip the kit extraction and use this netlist (tests' cases only).
  --arcs a0: the A0 arcs only (the gate); the same deck as `all` cut after them.
writes  OUT/kitcompare.json, OUT/kitcompare.md; exits 1 when the A0 gate fails or a run fails.
Gate (a0_verdict): at every corner run, our A0 -> X rise and fall delays are no longer than the
kit's on the same bench (issue 7: "no slower than the kit's extracted mux4_1").
"""
from __future__ import annotations

import argparse
import bisect
import itertools
import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "sim"))
sys.path.insert(0, str(ROOT / "flow"))
sys.path.insert(0, str(ROOT / "flow" / "signoff"))
import benchlib as bl  # noqa: E402
import cells as slf_cells  # noqa: E402
import spec as slf_spec  # noqa: E402

CELL = "mux4"
KIT_GDS = "libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"        # relative to $PDK_ROOT/<pdk>
KIT_SCHEMATIC = "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
EXTRACT = ROOT / "flow" / "signoff" / "extract.py"
KLAYOUT_PY = os.environ.get("KLAYOUT_PY") or os.environ.get("PYTHON_EXE") or "/opt/eda/bin/python3"

UNIT = (0.65, 1.0)                 # unit inverter: nfet_01v8 W, pfet_01v8_hvt W (um), L 0.15
FANOUT_IN = 4                      # each chain stage drives 4 (the next stage or the pin + 3 dummies)
CHAIN = 2                          # stages from the ideal ramp to the pin (even: pin = source)
FANOUT_OUT = 14                    # unit inverters on X
RAMP = 20e-12                      # ideal ramp at the chain input, 0-100 %
PERIOD = {"tt": 4e-9, "ss": 6e-9}  # one slot an event; the cell settles well inside it
SETTLE = 2e-9                      # before the first slot
EDGE_AT = 0.1e-9                   # the source edge this long after its slot's start
MAX_STEP = 5e-12                   # ngspice .tran maximum step
LEAK_TAIL = 0.10                   # last fraction of a slot that gives its leakage current


class BenchError(RuntimeError):
    pass


# ----------------------------------------------------------------------------- corners, netlists
def corner_data(corner: str) -> dict:
    """Models, temperature, supply and RC of a corner, from the spec."""
    spec = slf_spec.load()
    c = slf_spec.corner(spec, corner)
    lib = slf_spec.pdk_root() / spec["pdk"] / spec["models"]["spice_lib"]
    return {"name": corner, "lib": str(lib), "section": c["models"], "temp": float(c["temp_c"]),
            "vdd": float(c["vdd_v"]), "rc": c["rc"], "style": c["magic_extract_style"],
            "period": PERIOD[corner]}


def default_netlist(corner: str) -> Path:
    """Our extracted netlist of the corner's RC: build/cells/mux4/ext/mux4.rc_<rc>.spice."""
    return ROOT / "build" / "cells" / CELL / "ext" / f"{CELL}.rc_{corner_data(corner)['rc']}.spice"


def netlist_var(corner: str) -> str:
    return f"{CELL.upper()}_NETLIST_{corner.upper()}"


def ours_netlist(corner: str) -> Path:
    """$MUX4_NETLIST_<CORNER> if set, else the extracted netlist (default_netlist)."""
    v = os.environ.get(netlist_var(corner), "")
    return Path(v) if v else default_netlist(corner)


def kit_cell() -> str:
    return slf_cells.load(CELL)["kit_peer"]


def kit_extract(corners: list[str], out: Path) -> dict:
    """Magic-extract the kit's cell from the kit GDS at each corner's RC, with flow/signoff/extract.py
    (run by the Python that has the klayout module, as mk/signoff.mk does). Returns
    {corner: {"netlist", "style", "pass", "errors"}}; the netlists land in out/ext/."""
    import extract as slf_extract  # noqa: E402  (flow/signoff; plain Python at import)
    spec = slf_spec.load()
    top = kit_cell()
    gds = slf_spec.pdk_root() / spec["pdk"] / KIT_GDS
    tags, res = {}, {}
    for c in corners:
        cd = corner_data(c)
        tag = f"rc_{cd['rc']}"
        style = {t: s for (t, _, s) in slf_extract.CORNERS}.get(tag)
        if style != cd["style"]:
            raise BenchError(f"{c}: extract.py writes {tag} with style {style}, the spec says {cd['style']}")
        tags[c] = tag
    verdict = out / "kit_extract.json"
    if verdict.exists():
        verdict.unlink()
    cmd = [KLAYOUT_PY, str(EXTRACT), "--gds", str(gds), "--top", top, "--outdir", str(out / "ext"),
           "--run", str(out / "ext_run"), "--json", str(verdict), "--only", *sorted(set(tags.values()))]
    proc = subprocess.run(cmd, capture_output=True, text=True, env=dict(os.environ, OMP_NUM_THREADS="1"))
    if not verdict.is_file():
        raise BenchError(f"kit extraction wrote no verdict: {proc.stdout[-1500:]} {proc.stderr[-1500:]}")
    v = json.loads(verdict.read_text())
    for c, tag in tags.items():
        n = v["netlists"].get(tag, {})
        res[c] = {"netlist": n.get("path"), "style": n.get("style"), "pass": v["pass"], "errors": v["errors"],
                  "devices": n.get("devices"), "resistors": n.get("resistors"), "capacitors": n.get("capacitors")}
        if not v["pass"]:
            raise BenchError(f"kit extraction failed: {v['errors'][:5]}")
    return res


# ----------------------------------------------------------------------------- arcs and stimulus
def arc_pairs(cell: dict) -> list[dict]:
    """One entry per (input, side assignment): the input rises, then falls. For every input and
    output sense (X rising when the input rises, then X falling) the first side assignment of the
    other inputs under which the input moves X in that sense, in the order: fewest inputs at 1,
    then binary count in cell.yaml's input order; senses the function has no assignment for are
    left out."""
    ins, out = cell["inputs"], cell["outputs"][0]
    fn = cell["function"][out]
    pairs = []
    for i in ins:
        others = [o for o in ins if o != i]
        for sense in (1, 0):
            for bits in sorted(itertools.product((0, 1), repeat=len(others)), key=lambda b: (sum(b), b)):
                side = dict(zip(others, bits))
                lo = slf_cells.evaluate(fn, {**side, i: 0})
                hi = slf_cells.evaluate(fn, {**side, i: 1})
                if lo != hi and hi == sense:
                    pairs.append({"input": i, "side": side, "x_on_rise": sense})
                    break
    return pairs


def arc_name(inp: str, in_rise: bool, x_rise: bool) -> str:
    return f"{inp}{'r' if in_rise else 'f'}_X{'r' if x_rise else 'f'}"


def schedule(cell: dict, mode: str) -> dict:
    """Initial levels and the slots: each slot changes one or more inputs; a measured slot changes
    one input (the arc's). The A0 pair comes first (mode a0 stops after it)."""
    pairs = arc_pairs(cell)
    first = cell["inputs"][0]
    pairs.sort(key=lambda p: p["input"] != first)     # stable: A0 first, the rest in order
    if mode == "a0":
        pairs = [p for p in pairs if p["input"] == first]
    state = {**pairs[0]["side"], pairs[0]["input"]: 0}
    init = dict(state)
    slots = []
    for p in pairs:
        want = {**p["side"], p["input"]: 0}
        change = {k: v for k, v in want.items() if state[k] != v}
        if change:
            slots.append({"set": change, "arc": None})
            state.update(change)
        for lvl in (1, 0):
            x_rise = bool(p["x_on_rise"]) if lvl else not p["x_on_rise"]
            slots.append({"set": {p["input"]: lvl},
                          "arc": {"name": arc_name(p["input"], bool(lvl), x_rise), "input": p["input"],
                                  "input_rise": bool(lvl), "x_rise": x_rise, "side": dict(p["side"])}})
            state[p["input"]] = lvl
    return {"init": init, "slots": slots}


# ----------------------------------------------------------------------------- deck
def unit_inv(name: str, a: str, y: str, vdd: str) -> str:
    wn, wp = UNIT
    return (f"X{name}n {y} {a} 0 0 sky130_fd_pr__nfet_01v8 w={wn} l=0.15\n"
            f"X{name}p {y} {a} {vdd} {vdd} sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15\n")


def subckt_ports(netlist: Path, want: str) -> tuple[str, list[str]]:
    sub, ports = bl.read_subckt(netlist, want)
    if sub.lower() != want.lower():
        raise BenchError(f"{netlist}: no .subckt {want}")
    return sub, ports


def dut_line(netlist: Path, subckt: str, pins: list[str]) -> tuple[str, dict]:
    """Instance of the cell with its ports in the netlist's order, mapped by name (Magic's _uq
    suffixes dropped); unknown ports get a private dangling node."""
    sub, ports = subckt_ports(netlist, subckt)
    conn = {p: f"p_{p.lower()}" for p in pins}
    conn.update({"VGND": "0", "VNB": "0", "VPWR": "vdut", "VPB": "vdut", "X": "x"})
    nodes, extra = [], []
    for p in ports:
        c = re.sub(r"_UQ\d+$", "", p.upper())
        if c in conn:
            nodes.append(conn[c])
        else:
            nodes.append(f"nc_{re.sub(r'[^A-Za-z0-9_]', '_', p)}")
            extra.append(p)
    names = {re.sub(r"_UQ\d+$", "", p.upper()) for p in ports}
    missing = [p for p in conn if p not in names]
    if missing:
        raise BenchError(f"{netlist}: .subckt {sub} lacks pins {missing}")
    return f"XDUT {' '.join(nodes)} {sub}", {"subckt": sub, "ports": ports, "extra_ports": extra}


def build_deck(netlist: Path, subckt: str, cd: dict, sched: dict, pins: list[str]) -> tuple[str, dict]:
    vdd, per = cd["vdd"], cd["period"]
    line, info = dut_line(netlist, subckt, pins)
    d = [f"* kitcompare: {subckt} from {netlist}", f".lib {cd['lib']} {cd['section']}",
         f".include {Path(netlist).resolve()}", f".temp {cd['temp']}", ".option num_threads=1",
         f"Vdut vdut 0 {vdd}", f"Vdrv vdrv 0 {vdd}", f"Vload vload 0 {vdd}", line,
         "Vxs x xl 0"]                                   # senses the load's current
    for j in range(FANOUT_OUT):
        d.append(unit_inv(f"L{j}", "xl", f"nc_l{j}", "vload").rstrip())
    for p in pins:
        q = p.lower()
        changes = [(SETTLE + k * per + EDGE_AT, s["set"][p]) for k, s in enumerate(sched["slots"]) if p in s["set"]]
        d.append(f"Vsrc_{q} s_{q} 0 {bl.digital_pwl(sched['init'][p], changes, vdd, RAMP)}")
        prev = f"s_{q}"
        for k in range(CHAIN):
            out = f"d_{q}" if k == CHAIN - 1 else f"n_{q}_{k}"
            d.append(unit_inv(f"{p}_{k}", prev, out, "vdrv").rstrip())
            for j in range(FANOUT_IN - 1):
                d.append(unit_inv(f"{p}_{k}_d{j}", out, f"nc_{q}_{k}_{j}", "vdrv").rstrip())
            prev = out
        d.append(f"Vps_{q} d_{q} p_{q} 0")              # senses the pin's current
    tstop = SETTLE + len(sched["slots"]) * per
    vecs = ["v(x)"] + [f"v(p_{p.lower()})" for p in pins] + ["i(vdut)", "i(vdrv)", "i(vxs)"] + \
           [f"i(vps_{p.lower()})" for p in pins]
    d += [f".tran 1p {tstop:.6e} 0 {MAX_STEP:.3e}", ".control", "set num_threads=1", "run",
          "write {RAW} " + " ".join(vecs), ".endc", ".end"]
    return "\n".join(d) + "\n", info


# ----------------------------------------------------------------------------- measurement
def integral(t: list[float], y: list[float], t0: float, t1: float) -> float:
    """Trapezoid integral of y over [t0, t1] (y linear between points)."""
    i0 = max(1, bisect.bisect_right(t, t0))
    i1 = bisect.bisect_left(t, t1)
    pts = [(t0, bl.value_at(t, y, t0))] + [(t[k], y[k]) for k in range(i0, i1) if t0 < t[k] < t1] + \
          [(t1, bl.value_at(t, y, t1))]
    return sum((b[0] - a[0]) * (a[1] + b[1]) / 2 for a, b in zip(pts, pts[1:]))


def slew(t, v, vdd, after, rising):
    lo, hi = (0.1 * vdd, 0.9 * vdd) if rising else (0.9 * vdd, 0.1 * vdd)
    a = bl.crossing(t, v, lo, after, rising=rising)
    b = bl.crossing(t, v, hi, a if a is not None else after, rising=rising)
    return None if a is None or b is None else b - a


def measure(raw: dict, cd: dict, sched: dict) -> dict:
    t = raw["time"]
    vdd, per = cd["vdd"], cd["period"]
    x = bl.vec(raw, "x")
    arcs, errors = {}, []
    neg = lambda name: [-v for v in raw[name]]  # noqa: E731  (ngspice: current into the source's + node)
    idut, idrv, iload = neg("i(vdut)"), neg("i(vdrv)"), raw["i(vxs)"]
    for k, s in enumerate(sched["slots"]):
        a = s["arc"]
        if a is None:
            continue
        t0 = SETTLE + k * per
        t1 = t0 + per
        q = a["input"].lower()
        pin = bl.vec(raw, f"p_{q}")
        tin = bl.crossing(t, pin, vdd / 2, t0, rising=a["input_rise"], before=t1)
        tx = bl.crossing(t, x, vdd / 2, tin, rising=a["x_rise"], before=t1) if tin is not None else None
        if tin is None or tx is None:
            errors.append(f"{a['name']}: {'the pin' if tin is None else 'X'} did not cross 50 % within its slot")
            continue
        xend = bl.value_at(t, x, t1 - 1e-12)
        if bl.rail_level(xend, vdd) != int(a["x_rise"]):
            errors.append(f"{a['name']}: X at {xend:.3f} V at the end of its slot, not on its rail")
        tail = t1 - LEAK_TAIL * per
        i_leak = integral(t, idut, tail, t1) / (t1 - tail)
        e_dut = vdd * integral(t, idut, t0, t1)
        e_leak = vdd * i_leak * per
        q_pin = integral(t, raw[f"i(vps_{q})"], t0, t1)
        q_load = integral(t, iload, t0, t1)
        arcs[a["name"]] = {
            "input": a["input"], "input_edge": "rise" if a["input_rise"] else "fall",
            "x_edge": "rise" if a["x_rise"] else "fall", "side": a["side"],
            "delay_ps": round((tx - tin) * 1e12, 2),
            "input_slew_ps": round(slew(t, pin, vdd, t0, a["input_rise"]) * 1e12, 2),
            "x_slew_ps": round((slew(t, x, vdd, tin, a["x_rise"]) or float("nan")) * 1e12, 2),
            "energy_fJ": round((e_dut - e_leak) * 1e15, 3),
            "leak_fJ": round(e_leak * 1e15, 4),
            "driver_energy_fJ": round(vdd * integral(t, idrv, t0, t1) * 1e15, 3),
            "input_energy_fJ": round(vdd * max(q_pin, 0.0) * 1e15, 3),
            "input_cap_fF": round(abs(q_pin) / vdd * 1e15, 3),
            "load_cap_fF": round(abs(q_load) / vdd * 1e15, 3),
        }
    return {"arcs": arcs, "errors": errors}


def run_one(label: str, netlist: Path, subckt: str, corner: str, mode: str, rundir: Path) -> dict:
    """One ngspice run of the bench on one netlist at one corner."""
    cd = corner_data(corner)
    cell = slf_cells.load(CELL)
    sched = schedule(cell, mode)
    res = {"label": label, "netlist": str(netlist), "subckt": subckt, "corner": corner, "mode": mode}
    if not Path(netlist).is_file():
        res.update(ok=False, errors=[f"netlist missing: {netlist}"])
        return res
    deck, info = build_deck(Path(netlist), subckt, cd, sched, cell["inputs"])
    t0 = time.time()
    raw = bl.read_raw(bl.run_ngspice(deck, rundir, f"{label}_{corner}"))
    res["seconds"] = round(time.time() - t0, 1)
    res["port_map"] = info
    m = measure(raw, cd, sched)
    res.update(arcs=m["arcs"], errors=m["errors"], ok=not m["errors"])
    return res


# ----------------------------------------------------------------------------- the gate
GATED = ("A0r_Xr", "A0f_Xf")


def a0_verdict(result: dict) -> dict:
    """Issue 7: our A0 -> X no slower than the kit's on the same bench, rise and fall, at every
    corner of the result. Reasons name corner, arc and both delays."""
    reasons = []
    corners = result.get("corners") or []
    if not corners:
        reasons.append("no corner was run")
    for c in corners:
        r = result.get("results", {}).get(c, {})
        for who in ("ours", "kit"):
            e = r.get(who)
            if e is None:
                reasons.append(f"{c}: no {who} run")
            elif not e.get("ok"):
                reasons.append(f"{c}: {who} run failed: {'; '.join(e.get('errors', []))[:300]}")
        if any(r.get(w) is None or not r[w].get("ok") for w in ("ours", "kit")):
            continue
        for arc in GATED:
            ours = r["ours"]["arcs"].get(arc, {}).get("delay_ps")
            kit = r["kit"]["arcs"].get(arc, {}).get("delay_ps")
            if ours is None or kit is None:
                reasons.append(f"{c} {arc}: no delay for {'ours' if ours is None else 'the kit'}")
            elif ours > kit:
                reasons.append(f"{c} {arc}: ours {ours:.1f} ps slower than the kit's {kit:.1f} ps "
                               f"({ours / kit:.4f} x)")
    return {"pass": not reasons, "reasons": reasons}


# The issue's figures for the kit's extracted mux4_1 on this bench (issue 7), and how close the
# bench must come to them: it is the bench the issue measured only if it reproduces them.
KIT_ISSUE = {"tt": {"A0r_Xr": 562.0, "A0f_Xf": 742.0, "A0_energy_mean": 65.6}}
KIT_ISSUE_TOL = 0.02


def a0_energy_mean(arcs: dict) -> float | None:
    """Energy per output transition of A0 -> X: the mean of the rise and the fall transition."""
    if "A0r_Xr" not in arcs or "A0f_Xf" not in arcs:
        return None
    return (arcs["A0r_Xr"]["energy_fJ"] + arcs["A0f_Xf"]["energy_fJ"]) / 2


def kit_issue_verdict(result: dict) -> dict:
    """The kit's A0 -> X delays and energy on this bench within KIT_ISSUE_TOL of the issue's."""
    reasons = []
    for c, want in KIT_ISSUE.items():
        e = result.get("results", {}).get(c, {}).get("kit")
        if not e or not e.get("ok"):
            reasons.append(f"{c}: no kit run")
            continue
        got = {a: e["arcs"].get(a, {}).get("delay_ps") for a in ("A0r_Xr", "A0f_Xf")}
        got["A0_energy_mean"] = a0_energy_mean(e["arcs"])
        for k, w in want.items():
            g = got.get(k)
            if g is None:
                reasons.append(f"{c} kit {k}: not measured")
            elif abs(g / w - 1) > KIT_ISSUE_TOL:
                reasons.append(f"{c} kit {k}: {g:.1f}, the issue's {w:.1f} ({100 * (g / w - 1):+.1f} %, "
                               f"limit {100 * KIT_ISSUE_TOL:.0f} %)")
    return {"pass": not reasons, "reasons": reasons}


# ----------------------------------------------------------------------------- report
def arc_key(name: str):
    """Report order: the cell's inputs in cell.yaml order; input rise before fall; X rise before fall."""
    inputs = slf_cells.load(CELL)["inputs"]
    inp, rest = name.split("_X")[0][:-1], name.split("_X")[1]
    return (inputs.index(inp) if inp in inputs else len(inputs), name.split("_X")[0][-1] != "r", rest != "r")


def table(result: dict) -> str:
    lines = [f"# {CELL} against the kit's {result['kit_cell']} on one bench",
             "", f"Generated by `sim/kitcompare.py` ({result['mode']} arcs). Bench: see the script's docstring.", ""]
    for c in result["corners"]:
        r = result["results"][c]
        cd = result["corner_data"][c]
        lines += [f"## {c}: {cd['section']} models, {cd['temp']:g} C, {cd['vdd']:.2f} V; kit extracted "
                  f"{cd['style']}; ours `{r['ours']['netlist']}`", "",
                  "| arc | side inputs | kit delay (ps) | ours delay (ps) | ours / kit | kit X slew | ours X slew "
                  "| kit energy (fJ) | ours energy (fJ) | kit pin slew / cap | ours pin slew / cap |",
                  "|---|---|---|---|---|---|---|---|---|---|---|"]
        names = sorted(set(r["kit"].get("arcs", {})) | set(r["ours"].get("arcs", {})), key=arc_key)
        for n in names:
            k, o = r["kit"].get("arcs", {}).get(n), r["ours"].get("arcs", {}).get(n)
            a = k or o
            side = " ".join(f"{s}={v}" for s, v in a["side"].items())
            f = lambda e, key, fmt: (fmt % e[key]) if e else "-"  # noqa: E731
            ratio = f"{o['delay_ps'] / k['delay_ps']:.2f}" if k and o else "-"
            lines.append(f"| {a['input']} {a['input_edge']} -> X {a['x_edge']} | {side} | "
                         f"{f(k, 'delay_ps', '%.0f')} | {f(o, 'delay_ps', '%.0f')} | {ratio} | "
                         f"{f(k, 'x_slew_ps', '%.0f')} | {f(o, 'x_slew_ps', '%.0f')} | "
                         f"{f(k, 'energy_fJ', '%.1f')} | {f(o, 'energy_fJ', '%.1f')} | "
                         f"{f(k, 'input_slew_ps', '%.0f')} ps / {f(k, 'input_cap_fF', '%.2f')} fF | "
                         f"{f(o, 'input_slew_ps', '%.0f')} ps / {f(o, 'input_cap_fF', '%.2f')} fF |")
        lines.append("")
        if "kit_schematic" in r:
            ks = r["kit_schematic"].get("arcs", {})
            lines += [f"The kit's schematic (`{KIT_SCHEMATIC}`, no parasitics; informative) on the same bench:", "",
                      "| arc | kit schematic delay (ps) | kit extracted delay (ps) | ours delay (ps) | kit schematic energy (fJ) |",
                      "|---|---|---|---|---|"]
            for n in sorted(ks, key=arc_key):
                k, o = r["kit"].get("arcs", {}).get(n), r["ours"].get("arcs", {}).get(n)
                lines.append(f"| {ks[n]['input']} {ks[n]['input_edge']} -> X {ks[n]['x_edge']} | {ks[n]['delay_ps']:.0f} | "
                             f"{'%.0f' % k['delay_ps'] if k else '-'} | {'%.0f' % o['delay_ps'] if o else '-'} | "
                             f"{ks[n]['energy_fJ']:.1f} |")
            lines.append("")
        for who in ("kit", "ours"):
            arcs = r[who].get("arcs", {})
            em = a0_energy_mean(arcs)
            if em is not None:
                lines.append(f"- {who}: A0 -> X energy, mean of the rise and fall transitions: {em:.1f} fJ; "
                             f"driver supply {arcs['A0r_Xr']['driver_energy_fJ']:.1f} / "
                             f"{arcs['A0f_Xf']['driver_energy_fJ']:.1f} fJ (A0 rise / fall slot, all chains); "
                             f"load {arcs['A0r_Xr']['load_cap_fF']:.1f} fF (charge / VDD, X rising)")
        lines.append("")
    v = result["a0_gate"]
    lines += [f"A0 -> X gate (ours no slower than the kit): {'PASS' if v['pass'] else 'FAIL'}"]
    lines += [f"- {x}" for x in v["reasons"]]
    k = result.get("kit_issue")
    if k:
        lines += ["", f"Kit against the issue's figures (tt: A0 rise 562 ps, fall 742 ps, 65.6 fJ; within "
                      f"{100 * KIT_ISSUE_TOL:.0f} %): {'PASS' if k['pass'] else 'FAIL'}"]
        lines += [f"- {x}" for x in k["reasons"]]
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--corners", nargs="+", default=slf_spec.ci_corners(slf_spec.load()))
    for c in ("tt", "ss"):
        ap.add_argument(f"--netlist-{c}")
        ap.add_argument(f"--kit-netlist-{c}")
    ap.add_argument("--arcs", choices=["all", "a0"], default="all")
    ap.add_argument("--kit-schematic", action="store_true",
                    help="also run the kit's schematic (libs.ref spice, no parasitics), reported only")
    ap.add_argument("--out", default=str(ROOT / "build" / "kitcompare" / CELL))
    a = ap.parse_args(argv)
    out = Path(a.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    for f in ("kitcompare.json", "kitcompare.md"):
        if (out / f).exists():
            (out / f).unlink()
    started = time.time()
    result = {"cell": CELL, "kit_cell": kit_cell(), "corners": a.corners, "mode": a.arcs,
              "bench": {"unit_inverter": {"nfet_01v8_w": UNIT[0], "pfet_01v8_hvt_w": UNIT[1], "l": 0.15},
                        "chain_stages": CHAIN, "fanout_in": FANOUT_IN, "fanout_out": FANOUT_OUT,
                        "ramp_s": RAMP, "period_s": PERIOD, "settle_s": SETTLE, "edge_at_s": EDGE_AT,
                        "max_step_s": MAX_STEP},
              "corner_data": {c: corner_data(c) for c in a.corners}, "results": {}, "errors": []}
    kits = {c: getattr(a, f"kit_netlist_{c}") for c in a.corners}
    try:
        need = [c for c in a.corners if not kits[c]]
        if need:
            ext = kit_extract(need, out / "kit")
            result["kit_extraction"] = ext
            kits.update({c: ext[c]["netlist"] for c in need})
        for c in a.corners:
            ours = Path(getattr(a, f"netlist_{c}") or ours_netlist(c))
            result["results"][c] = {
                "kit": run_one("kit", Path(kits[c]), kit_cell(), c, a.arcs, out / "runs"),
                "ours": run_one("ours", ours, CELL, c, a.arcs, out / "runs")}
            if a.kit_schematic:
                sch = slf_spec.pdk_root() / slf_spec.load()["pdk"] / KIT_SCHEMATIC
                result["results"][c]["kit_schematic"] = run_one("kit_schematic", sch, kit_cell(), c, a.arcs,
                                                                out / "runs")
    except (BenchError, RuntimeError) as e:
        result["errors"].append(str(e))
    result["a0_gate"] = a0_verdict(result) if not result["errors"] else \
        {"pass": False, "reasons": result["errors"]}
    if not result["errors"] and set(KIT_ISSUE) <= set(a.corners):
        result["kit_issue"] = kit_issue_verdict(result)
    result["seconds"] = round(time.time() - started, 1)
    (out / "kitcompare.json").write_text(json.dumps(result, indent=1, sort_keys=True) + "\n")
    if not result["errors"]:
        (out / "kitcompare.md").write_text(table(result))
    print(f"kitcompare {CELL} vs {result['kit_cell']}: A0 gate {'PASS' if result['a0_gate']['pass'] else 'FAIL'} "
          f"({result['seconds']} s) -> {out / 'kitcompare.json'}")
    for r in result["a0_gate"]["reasons"]:
        print("  " + r)
    return 0 if result["a0_gate"]["pass"] else 1


if __name__ == "__main__":
    sys.exit(main())
