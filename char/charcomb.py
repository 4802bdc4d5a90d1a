#!/usr/bin/env python3
"""Characterisation of combinational cells (kind: combinational in cells/<cell>/cell.yaml): ngspice 45 ->
Liberty (NLDM).  Called by char/characterize.py for such a cell; nothing here is specific to one cell:
pins, function and table axes come from the cell's data (flow/cells.py).

Method (stated again in the Liberty header):
  * arcs: every input p -> output o whose value depends on p.  A sensitising state is a value of the other
    inputs in which p changes o; it is positive when p rising makes o rise, negative when it makes o fall.
    timing_sense = positive_unate / negative_unate when every sensitising state has that sense, else
    non_unate.  States are enumerated in binary order of the other inputs (cell input order, the first the
    most significant bit).
  * side inputs of an arc: for each (p, sense) the sensitising state of that sense with the largest sum of
    the p-rise and p-fall delays at the table centre (slew index and load index n // 2): the first in binary
    order within 1 ps of the largest (the survey simulates every sensitising state there).  The tables of
    (p, sense) are measured in that state, written as a comment in each timing group and as the `when` of the
    output's internal_power group of (p, sense).
  * non_unate tables: each entry is the larger of the two input edges' figures (cell_rise = max of p rising
    in the positive state and p falling in the negative state; transitions the same way).
  * delays 50 % -> 50 %, transitions 20 % -> 80 %, linear input ramps (0-100 % = slew / 0.6), crossing times by
    `meas when` against the ramp's analytic 50 % time, trapezoidal integration, steps
    of about 1/8 of the input ramp and of the output transition inside fine_windows() (tick sources),
    at most TMAX_NS elsewhere.
  * internal energy = VDD * charge(VPWR + VPB) over [ramp start - 0.02 ns, ramp start + W], minus the static
    current (mean over the 0.2 ns before) over that window, minus Cload * VDD^2 on an output rise;
    W = 1.0 + 1.5 * ramp + 25 ns/pF * Cload * (1.8 / VDD)^2 ns (output events), 1.0 + 1.5 * ramp ns (input-pin
    events, in the pin's stated non-sensitising state: the first in binary order).
  * pin capacitance: full-swing charge of the pin's source between settled states / VDD (ramp CAP_SLEW,
    integrated to settling), the largest over every state of the other inputs (visited in Gray-code order).
  * leakage: every input state at its DC operating point (.op, one instance per state with its own
    sources); power = sum of V * I of VPWR, VPB and the inputs held at VDD.  cell_leakage_power = the mean.
"""
from __future__ import annotations

import concurrent.futures as cf
import itertools
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import characterize as C  # noqa: E402  (ngspice driver, waves, energy measurements, Liberty pieces)
import slfspice  # noqa: E402

sys.path.insert(0, str(slfspice.ROOT / "flow"))
import cells  # noqa: E402  (the cell's data)
import spec  # noqa: E402  (limits.max_transition_ns)

TIE_NS = 0.001          # survey: sums within 1 ps of the largest count as equal (the first in binary order
                        # wins), so that numerical noise does not move the choice between runs
SET_RAMP = 0.1          # ns, 0-100 % ramp of a side input moving to the next state (not measured)
W_OUT = (1.0, 1.5, 25.0)  # output-event energy window: W = a + b * ramp + c ns/pF * Cload * (1.8 / VDD)^2
CAP_GAP = 1.5           # ns between pin-capacitance events


def axes(cell: dict) -> tuple[list[float], list[float]]:
    ch = cell.get("char") or {}
    slews, loads = [float(x) for x in ch.get("slews_ns", [])], [float(x) for x in ch.get("loads_pf", [])]
    if len(slews) < 3 or len(loads) < 3 or slews != sorted(slews) or loads != sorted(loads):
        raise C.SpiceError(f"cells/{cell['name']}/cell.yaml: char.slews_ns and char.loads_pf need >= 3 rising values")
    top = float(spec.load()["limits"]["max_transition_ns"])
    if abs(slews[-1] - top) > 1e-12:
        raise C.SpiceError(f"cells/{cell['name']}/cell.yaml: the top slew {slews[-1]} ns is not the spec's "
                           f"limits.max_transition_ns {top}")
    return slews, loads


def when_of(values: dict) -> str:
    return "&".join(("" if v else "!") + p for p, v in values.items())


def arcs_of(cell: dict) -> list[dict]:
    """Every (input, output) arc: its sensitising states by sense and its timing_sense, from the function."""
    ins = cell["inputs"]
    out = []
    for o, f in cell["function"].items():
        for p in ins:
            others = [q for q in ins if q != p]
            st = {"positive": [], "negative": []}
            for bits in itertools.product((0, 1), repeat=len(others)):
                s = dict(zip(others, bits))
                lo, hi = cells.evaluate(f, dict(s, **{p: 0})), cells.evaluate(f, dict(s, **{p: 1}))
                if lo != hi:
                    st["positive" if hi else "negative"].append(s)
            if st["positive"] or st["negative"]:
                sense = ("non_unate" if st["positive"] and st["negative"] else
                         "positive_unate" if st["positive"] else "negative_unate")
                out.append({"pin": p, "out": o, "sense": sense, "states": {k: v for k, v in st.items() if v}})
    return out


def quiet_state(cell: dict, p: str) -> dict:
    """The first state of the other inputs (binary order) in which p changes no output."""
    others = [q for q in cell["inputs"] if q != p]
    for bits in itertools.product((0, 1), repeat=len(others)):
        s = dict(zip(others, bits))
        if all(cells.evaluate(f, dict(s, **{p: 0})) == cells.evaluate(f, dict(s, **{p: 1}))
               for f in cell["function"].values()):
            return s
    raise C.SpiceError(f"{cell['name']}: every state of the other inputs makes {p} change an output")


def w_out(full: float, cload: float, vdd: float) -> float:
    return W_OUT[0] + W_OUT[1] * full + W_OUT[2] * cload * (1.8 / vdd) ** 2


def settle_of(w: float, cload: float, vdd: float) -> float:
    """Time from an event (or a change of state) to the next event: the energy window, 0.3 ns, and as long
    again as the window's load term, so that the output's tail has died before the next event's static
    current is measured (with 0.12 pF at tt a tail 4 ns after the edge shifts an energy by ~15 %)."""
    return w + 0.3 + W_OUT[2] * cload * (1.8 / vdd) ** 2


TMAX_NS = 0.020          # step limit of every run outside the fine windows
N_TICK = 32              # tick sources in the deck (each one's PWL under ngspice's ~8 kB line limit)
TICK_POINTS = 240        # corners per tick source
TICK_SPACING = 4.0       # corners every TICK_SPACING fine steps (ngspice takes ~4 steps from one to the next)


def rough_tr(cload: float) -> float:
    """A rough output 20-80 % time (ns), to size the fine windows: 0.02 + 8 ns/pF * Cload."""
    return 0.02 + 8.0 * cload


def fine_windows(ev: dict, cload: float, vdd: float) -> list[tuple[float, float, float]]:
    """(start, end, step) where an event needs steps finer than TMAX_NS: its input ramp and the inner nodes'
    switching after it (step ramp / 8, to 0.3 ns after the ramp) and the output's transition (step = rough 20-80 % time / 8, from the ramp start to 0.8 ns + 6 x that time
    after the ramp end, x (1.8 / VDD)^2)."""
    k = (1.8 / vdd) ** 2
    tr = rough_tr(cload)
    w = [(ev["ts"] - 0.005, ev["ts"] + ev["full"] + 0.3 * k, ev["full"] / 8.0),
         (ev["ts"], ev["ts"] + ev["full"] + (0.8 + 6.0 * tr) * k, tr / 8.0)]
    return [x for x in w if x[2] < TMAX_NS]


def ticks(windows: list[tuple[float, float, float]], tend: float) -> dict[str, list]:
    """PWL points of the tick sources (0 V throughout): corners every TICK_SPACING steps inside each
    window (a, b, step).  ngspice steps onto every PWL corner and takes a few steps from one to the next,
    so the steps there are about `step`, while the step limit elsewhere is TMAX_NS."""
    times = []
    for a, b, h in windows:
        n = int((b - a) / (h * TICK_SPACING)) + 1
        times += [a + k * h * TICK_SPACING for k in range(n)]
    times = sorted(times)
    pts, last = [], -1.0
    for x in times:
        if x > last + 1e-4:           # corners at least 0.1 ps apart
            pts.append(x)
            last = x
    if len(pts) > N_TICK * TICK_POINTS:
        raise C.SpiceError(f"{len(pts)} tick corners, more than {N_TICK} x {TICK_POINTS}: fewer events per run")
    out = {}
    for s in range(N_TICK):
        part = pts[s * TICK_POINTS:(s + 1) * TICK_POINTS]
        out["vtick%d" % s] = [(0.0, 0.0)] + [(x, 0.0) for x in part] + [(tend + 1.0, 0.0)]
    return out


def src(pin: str) -> str:
    return "v" + pin.lower()


def set_state(seq: C.Sequence, target: dict, settle: float) -> None:
    """Move the inputs to `target` (all ramps together), then wait `settle` ns."""
    moves = [p for p, v in target.items() if seq.level[src(p)] != v]
    for p in moves:
        seq.event(src(p), C.ramp_of(SET_RAMP * 0.6), 0.0)
    seq.t += settle + (SET_RAMP if moves else 0.0)


def event_pairs(ctx: dict, sp: C.Ngspice, items: list[tuple], slew: float, cload: float) -> dict:
    """items: [(key, pin, state)].  For each: the other inputs to `state` and pin to 0, then pin rises and
    falls (two measured events).  Returns {(key, 'up'|'down'): {delay, tran, energy, dir}}."""
    vdd, out, f = ctx["vdd"], ctx["out"], ctx["function"]
    full = C.ramp_of(slew)
    w = w_out(full, cload, vdd)
    gap = settle_of(w, cload, vdd)
    seq = C.Sequence(vdd, levels={src(p): 0 for p in ctx["inputs"]})
    meas, evs = [], {}
    for key, pin, state in items:
        set_state(seq, dict(state, **{pin: 0}), gap)
        for edge in ("up", "down"):
            after = dict(state, **{pin: int(edge == "up")})
            xdir = "rise" if cells.evaluate(f, after) else "fall"
            tag = "%s_%s" % (key, edge)
            ev = seq.event(src(pin), full, gap, tag)
            meas += C.meas_q(ev, tag, vdd, xdir, out.lower()) + C.meas_energy_q(ev, tag, w)
            evs[(key, edge)] = (ev, xdir, tag)
    fw = [x for e, _, _ in evs.values() for x in fine_windows(e, cload, vdd)]
    res = sp.tran(dict(seq.waves(), **ticks(fw, seq.t)), cload, seq.t + 0.2, TMAX_NS, meas)
    data = {}
    for (key, edge), (ev, xdir, tag) in evs.items():
        try:
            t20, t50, t80 = (res["%s_t%d" % (tag, p)] * 1e9 for p in (20, 50, 80))
        except KeyError as e:
            raise C.SpiceError(f"{ctx['cell']} slew {slew} load {cload}: {out} did not {xdir} at {tag}") from e
        if max(t20, t50, t80) > ev["ts"] + w:
            raise C.SpiceError(f"{ctx['cell']} slew {slew} load {cload}: {out} settles after the energy window at {tag}")
        e = C.supply_energy_q_pj(res, tag, w, vdd) - (cload * vdd * vdd if xdir == "rise" else 0.0)
        data[(key, edge)] = {"delay": t50 - ev["t50"], "tran": abs(t80 - t20), "energy": e, "dir": xdir}
    return data


def arc_key(arc: dict, sense: str) -> str:
    """Measurement-name prefix of (arc, sense), lower case (ngspice's names are)."""
    return ("%s_%s_%s" % (arc["pin"], arc["out"], sense[:3])).lower()


def task_survey(ctx: dict) -> list[dict]:
    """Every arc's every sensitising state at the table centre (one ngspice process); for each (pin, sense)
    the state with the largest sum of the pin-rise and pin-fall delays: the first in binary order whose sum
    is within TIE_NS of the largest."""
    sp = C.Ngspice(ctx["rundir"] / "survey", ctx["deck"])
    slew_c, load_c = ctx["slews"][len(ctx["slews"]) // 2], ctx["loads"][len(ctx["loads"]) // 2]
    chosen = {}
    try:
        for pin in ctx["inputs"]:
            arcs = [a for a in ctx["arcs"] if a["pin"] == pin]
            items = [("%s_%d" % (arc_key(a, s), n), pin, st) for a in arcs for s, sts in a["states"].items()
                     for n, st in enumerate(sts)]
            if not items:
                continue
            got = event_pairs(ctx, sp, items, slew_c, load_c)
            for a in arcs:
                for sense, states in a["states"].items():
                    k = arc_key(a, sense)
                    sums = [got[("%s_%d" % (k, n), "up")]["delay"] + got[("%s_%d" % (k, n), "down")]["delay"]
                            for n in range(len(states))]
                    best = next(n for n in range(len(states)) if sums[n] >= max(sums) - TIE_NS)
                    chosen[k] = {"state": states[best], "sum_ns": sums[best], "survey_ns": sums,
                                 "n_states": len(states)}
    finally:
        sp.close()
    return [{"kind": "survey", "slew": slew_c, "load": load_c, "chosen": chosen}]


def task_pins(ctx: dict, pins: list[str], leak: bool = False) -> list[dict]:
    """pin_runs() of a group of inputs in one ngspice process, then (leak) every state's leakage."""
    sp = C.Ngspice(ctx["rundir"] / ("pins_%s" % "_".join(pins)), ctx["deck"])
    try:
        return [pin_runs(ctx, sp, p) for p in pins] + (leak_runs(ctx, sp) if leak else [])
    finally:
        sp.close()


def pin_runs(ctx: dict, sp: C.Ngspice, pin: str) -> dict:
    """For one input: its capacitance over every state of the other inputs, and its input-pin energy at
    every slew in its quiet state."""
    vdd, cell = ctx["vdd"], ctx["celldata"]
    # capacitance: every state of the other inputs, Gray-code order, CAP_SLEW ramps
    others = [q for q in cell["inputs"] if q != pin]
    full = C.ramp_of(C.CAP_SLEW)
    seq = C.Sequence(vdd, levels={src(p): 0 for p in cell["inputs"]})
    meas, evs = [], []
    for g in range(2 ** len(others)):
        code = g ^ (g >> 1)
        state = {q: (code >> (len(others) - 1 - k)) & 1 for k, q in enumerate(others)}
        set_state(seq, dict(state, **{pin: 0}), CAP_GAP)
        for edge in ("rise", "fall"):
            tag = "c%d_%s" % (g, edge)
            ev = seq.event(src(pin), full, CAP_GAP, tag)
            meas += C.meas_charge(ev, tag, [src(pin)])
            evs.append((tag, edge, ev))
    res = sp.tran(dict(seq.waves(), **ticks([], seq.t)), ctx["loads"][0], seq.t + 0.2, TMAX_NS, meas)
    cap = {"rise": 0.0, "fall": 0.0}
    for tag, edge, ev in evs:
        cap[edge] = max(cap[edge], abs(C.charge(res, ev, tag, src(pin))) / vdd * 1e12)
    # input-pin energy in the quiet state, every slew
    quiet = quiet_state(cell, pin)
    energy = {}
    for slew in ctx["slews"]:
        full = C.ramp_of(slew)
        wp = C.pin_window(full)
        seq = C.Sequence(vdd, levels={src(p): 0 for p in cell["inputs"]})
        set_state(seq, dict(quiet, **{pin: 0}), wp + 1.0)
        meas, evs = [], []
        for edge in ("rise", "fall"):
            ev = seq.event(src(pin), full, wp + 1.0, edge)
            meas += C.meas_energy_q(ev, edge, wp)
            evs.append(edge)
        fw = [x for e in seq.events[-2:] for x in fine_windows(e, ctx["loads"][0], vdd)]
        res = sp.tran(dict(seq.waves(), **ticks(fw, seq.t)), ctx["loads"][0], seq.t + 0.2, TMAX_NS, meas)
        energy[slew] = {e: C.supply_energy_q_pj(res, e, wp, vdd) for e in evs}
    return {"kind": "pin", "pin": pin, "cap": cap, "quiet": quiet,
            "energy": {"%g" % k: v for k, v in energy.items()}}


def task_delay(ctx: dict, slews: list[float], chosen: dict) -> list[dict]:
    """Every arc's tables at the given slews and every load, each (arc, sense) in its chosen state."""
    sp = C.Ngspice(ctx["rundir"] / ("delay_s%s" % "_".join("%g" % s for s in slews)), ctx["deck"])
    out = []
    try:
        for slew in slews:
            data = {}
            for li, cl in enumerate(ctx["loads"]):
                items = [(arc_key(a, s), a["pin"], chosen[arc_key(a, s)]["state"]) for a in ctx["arcs"]
                         for s in a["states"]]
                for (key, edge), v in event_pairs(ctx, sp, items, slew, cl).items():
                    data["%s|%s|%d" % (key, edge, li)] = v
            out.append({"kind": "delay", "slew": slew, "data": data})
    finally:
        sp.close()
    return out


def leak_runs(ctx: dict, sp: C.Ngspice) -> list[dict]:
    """Every input state at its DC operating point: the input sources set to the state, `op` (the last
    runs of their process: the leakage options stay set)."""
    ins, vdd = ctx["inputs"], ctx["vdd"]
    out = {}
    sp.cmd([C.LEAK_OPTIONS])
    for bits in itertools.product((0, 1), repeat=len(ins)):
        st = dict(zip(ins, bits))
        lines = sp.cmd(["alter @%s[pwl] = [ 0 %g 1 %g ]" % (src(p), st[p] * vdd, st[p] * vdd) for p in ins]
                       + ["op", "print " + " ".join(["i(vpwr)", "i(vpb)"] + ["i(%s)" % src(p) for p in ins]
                                                    + ["v(%s)" % o.lower() for o in ctx["outputs"]])])
        val = C.values(lines, r"[iv]\([\w.]+\)")
        try:
            for o in ctx["outputs"]:
                want = cells.evaluate(ctx["celldata"]["function"][o], st) * vdd
                if abs(val["v(%s)" % o.lower()] - want) > 0.1 * vdd:
                    raise C.SpiceError(f"leakage .op: {o} = {val['v(%s)' % o.lower()]:.3f} V in state "
                                       f"{when_of(st)}, the function says {want:.2f} V")
            p = -vdd * (val["i(vpwr)"] + val["i(vpb)"]) - vdd * sum(st[q] * val["i(%s)" % src(q)] for q in ins)
        except KeyError as e:
            raise C.SpiceError(f"leakage .op: {e} not printed ({ctx['rundir'] / 'leak_op'})") from e
        out[when_of(st)] = p * 1e9
    return [{"kind": "leak", "data": out}]


def run(ctx: dict, jobs: int) -> list[dict]:
    """Tasks of fixed contents, each one ngspice process (the figures do not depend on --jobs): the survey;
    the inputs' capacitances and energies in two groups (the second ends with the leakage); once the
    survey has chosen the states, the tables in three groups of slews."""
    ins = ctx["inputs"]
    desc = sorted(ctx["slews"], reverse=True)
    with cf.ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        survey = ex.submit(task_survey, ctx)
        rest = [ex.submit(task_pins, ctx, ins[0::2]), ex.submit(task_pins, ctx, ins[1::2], True)]
        first = survey.result()
        chosen = first[0]["chosen"]
        rest += [ex.submit(task_delay, ctx, desc[i::3], chosen) for i in range(3)]
        return first + [r for f in rest for r in f.result()]


def context(corner: dict, cellname: str, rundir: Path, netlist: str) -> dict:
    sc = spec.corner(spec.load(), corner["name"])          # the spec's loader agrees with the corner read
    if (sc["models"], float(sc["temp_c"]), float(sc["vdd_v"])) != (corner["models"], corner["temp_c"], corner["vdd_v"]):
        raise C.SpiceError(f"corner {corner['name']}: {sc} (flow/spec.py) differs from {corner}")
    cell = cells.load(cellname)
    if cell["kind"] != "combinational":
        raise C.SpiceError(f"{cellname}: kind {cell['kind']}, not combinational (only detff's benches are sequential)")
    slews, loads = axes(cell)
    if len(cell["outputs"]) != 1:
        raise C.SpiceError(f"{cellname}: one output per combinational cell is characterised")
    cellfile = rundir / "cell.sp"
    ports = slfspice.prepare_netlist(netlist, cellname, cellfile, cell["inputs"] + cell["outputs"] + cell["supplies"])
    return {"vdd": corner["vdd_v"], "rundir": rundir, "corner": corner, "cellfile": str(cellfile), "ports": ports,
            "cell": cellname, "celldata": cell, "inputs": cell["inputs"], "outputs": cell["outputs"],
            "out": cell["outputs"][0], "function": cell["function"][cell["outputs"][0]], "arcs": arcs_of(cell),
            "slews": slews, "loads": loads,
            "deck": C.make_deck(corner, str(cellfile), ports, cellname, cell["inputs"] + ["TICK%d" % k for k in range(N_TICK)], cell["outputs"][0])}


# ------------------------------------------------------------------------------------------------
# Liberty

def write_liberty(path: Path, ctx: dict, results: list[dict], netlist: str, netlist_path: str) -> None:
    corner, cell, slews, loads = ctx["corner"], ctx["celldata"], ctx["slews"], ctx["loads"]
    n, m = len(slews), len(loads)
    pins = {r["pin"]: r for r in results if r["kind"] == "pin"}
    chosen = next(r for r in results if r["kind"] == "survey")["chosen"]
    leak = next(r for r in results if r["kind"] == "leak")["data"]
    ev = {}
    for r in results:
        if r["kind"] == "delay":
            for k, v in r["data"].items():
                key, edge, li = k.split("|")
                ev[(key, edge, slews.index(r["slew"]), int(li))] = v

    def grid(key, edge, q):
        return [[ev[(key, edge, i, j)][q] for j in range(m)] for i in range(n)]

    def worst(*grids):
        return [[max(g[i][j] for g in grids) for j in range(m)] for i in range(n)]

    area, area_src = C.cell_area(ctx["cell"])
    I, J = "    ", "        "
    K = J + I
    L = C.header_start(ctx["cell"], corner, netlist, netlist_path)
    L += ["   combinational cell (char/charcomb.py): arcs and their timing_sense from the function; side inputs of"
          " each (pin, sense): the sensitising state with the largest sum of the pin-rise and pin-fall delays at the"
          " table centre (slew %g ns, load %g pF; every sensitising state simulated there; the first in binary order"
          " within 1 ps of the largest), named in each timing group and as the `when` of the output's internal_power"
          " group" % (
              slews[n // 2], loads[m // 2]),
          "   non_unate tables: each entry is the larger of the two input edges' figures (max)",
          "   output internal energy = VDD*charge(VPWR+VPB) from 0.02 ns before the input ramp to W after its start,"
          " W = %g + %g*ramp + %g ns/pF*Cload*(1.8/VDD)^2 ns, minus the static current (mean over the 0.2 ns before)"
          " over that window, minus Cload*VDD^2 on an output rise" % W_OUT,
          "   input-pin internal energy: the same with W = 1.0 + 1.5*ramp ns in the `when` state (no output change);"
          " pin cap = full-swing charge of the pin source between settled states / VDD (ramp %.3f ns, integrated to"
          " settling), the largest over every state of the other inputs" % C.CAP_SLEW,
          "   leakage: every input state at its DC operating point (.op); sum of V*I of VPWR, VPB and the inputs at VDD;"
          " cell_leakage_power = the mean; area from %s */" % area_src]
    L += C.library_open(corner, slews[-1], [
        ("lu_table_template", "del_%dx%d" % (n, m), ("input_net_transition", n), ("total_output_net_capacitance", m)),
        ("power_lut_template", "pwr_o_%dx%d" % (n, m), ("input_transition_time", n), ("total_output_net_capacitance", m)),
        ("power_lut_template", "pwr_i_%d" % n, ("input_transition_time", n))])
    L += ["", I + 'cell ("%s") {' % ctx["cell"], J + "area : %.4f;" % area,
          J + "cell_leakage_power : %s;" % (C.FMT_P % (sum(leak.values()) / len(leak)))]
    for w in sorted(leak):
        L += [J + "leakage_power () {", K + 'when : "%s";' % w, K + "value : %s;" % (C.FMT_P % leak[w]), J + "}"]
    L += C.pg_pins(J)
    for p in cell["inputs"]:
        r = pins[p]
        L += [J + 'pin ("%s") {' % p, K + 'direction : "input";',
              K + 'related_power_pin : "VPWR";', K + 'related_ground_pin : "VGND";',
              K + "capacitance : %s;" % (C.FMT_C % max(r["cap"].values())),
              K + "rise_capacitance : %s;" % (C.FMT_C % r["cap"]["rise"]),
              K + "fall_capacitance : %s;" % (C.FMT_C % r["cap"]["fall"]),
              K + "max_transition : %s;" % (C.FMT_T % slews[-1]),
              K + "internal_power () {", K + I + 'when : "%s";' % when_of(r["quiet"])]
        for e in ("rise", "fall"):
            L += C.table(e + "_power", "pwr_i_%d" % n, slews, None, [r["energy"]["%g" % s][e] for s in slews],
                         C.FMT_E, K + I)
        L += [K + "}", J + "}"]
    o = ctx["out"]
    L += [J + 'pin ("%s") {' % o, K + 'direction : "output";', K + 'function : "%s";' % cell["function"][o],
          K + 'related_power_pin : "VPWR";', K + 'related_ground_pin : "VGND";',
          K + "max_capacitance : %s;" % (C.FMT_C % loads[-1]), K + "max_transition : %s;" % (C.FMT_T % slews[-1])]
    for arc in [a for a in ctx["arcs"] if a["out"] == o]:
        keys = {s: arc_key(arc, s) for s in arc["states"]}
        # (event, key) giving the output rise / fall for each sense: positive: up -> rise; negative: down -> rise
        rise = [(keys[s], "up" if s == "positive" else "down") for s in keys]
        fall = [(keys[s], "down" if s == "positive" else "up") for s in keys]
        L += [K + "timing () {", K + I + 'related_pin : "%s";' % arc["pin"], K + I + 'timing_type : "combinational";',
              K + I + 'timing_sense : "%s";' % arc["sense"]]
        for s in keys:
            L.append(K + I + "/* %s sense (%s rise -> %s %s): side inputs %s */" % (
                s, arc["pin"], o, "rise" if s == "positive" else "fall", when_of(chosen[keys[s]]["state"])))
        for nm, evs, q in (("cell_rise", rise, "delay"), ("cell_fall", fall, "delay"),
                           ("rise_transition", rise, "tran"), ("fall_transition", fall, "tran")):
            L += C.table(nm, "del_%dx%d" % (n, m), slews, loads, worst(*[grid(k, e, q) for k, e in evs]), C.FMT_T, K + I)
        L.append(K + "}")
    for arc in [a for a in ctx["arcs"] if a["out"] == o]:
        for s in arc["states"]:
            k = arc_key(arc, s)
            up_is_rise = s == "positive"
            L += [K + "internal_power () {", K + I + 'related_pin : "%s";' % arc["pin"],
                  K + I + 'when : "%s";' % when_of(chosen[k]["state"])]
            L += C.table("rise_power", "pwr_o_%dx%d" % (n, m), slews, loads,
                         grid(k, "up" if up_is_rise else "down", "energy"), C.FMT_E, K + I)
            L += C.table("fall_power", "pwr_o_%dx%d" % (n, m), slews, loads,
                         grid(k, "down" if up_is_rise else "up", "energy"), C.FMT_E, K + I)
            L.append(K + "}")
    L += [J + "}", I + "}", "}"]
    Path(path).write_text("\n".join(L) + "\n")
