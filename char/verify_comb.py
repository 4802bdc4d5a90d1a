#!/usr/bin/env python3
"""The independent bench for a combinational cell's Liberty file (a cell group without an ff group):
called by char/verify.py.  It imports no characteriser code; what each entry means is read from the
Liberty file itself:

  * arcs and senses: the output pin's `function` is evaluated here for every input state; an arc's
    timing_sense must be the unateness the function gives it (positive_unate / negative_unate / non_unate),
    and every input the function depends on must have its arc.  cell_rise of a positive_unate arc = the
    input rising, of a negative_unate arc = the input falling, of a non_unate arc = the larger of both
    (a state-independent arc bounds every sensitising state: the tables are worst-case).
  * thresholds from the library: delays from input_threshold_pct_* to output_threshold_pct_*, transitions
    between slew_lower/upper_threshold_pct_* divided by slew_derate_from_library; an index slew s is a
    linear ramp whose threshold-to-threshold time is s * slew_derate_from_library.
  * side inputs: on the tight set (the diagonal of each 2-D table) every sensitising state of the function
    is simulated and the worst (largest) figure taken; elsewhere the state worst at the diagonal's centre for
    that (pin, input edge).  internal_power groups are measured in their own `when` state, which must
    sensitise the related pin (output groups) or leave the output alone (input-pin groups); energy windows
    are the header's definition.
  * pin capacitance: a slow 1 ns ramp into each pin in every state of the other inputs (binary order),
    charge by a circuit integrator, the largest per direction (the header's definition).
  * leakage: every state entered by ramps from all-0 and held LEAK_HOLD_S (Gear), the current at the end
    (the characteriser: .op); `when` must name every input state once.

Each run starts from its own DC point (no event history), integrates with Gear and a step limit of its
own (characteriser: one long trapezoidal sequence with fine-step windows), and measures by trig/targ.
"""
from __future__ import annotations

import concurrent.futures as cf
import itertools
import re
from pathlib import Path

import libparse
import verify as V

EVENT_TMAX_MIN_NS = 0.003  # step limit of an event run: 1/10 of the faster of its ramps and a rough output
                          # 20-80 % time, in [3, 25] ps (Gear)
CHUNK = 60               # runs a batch deck at most (the runner shares --jobs processes between batches)
CAP_RAMP_NS = 1.0        # pin-capacitance ramp (quasi-static; the characteriser ramps in 0.17 ns)
CAP_SETTLE_NS = 0.6      # integrated after the ramp
CAP_TMAX_NS = 0.04
LEAK_HOLD_S = 0.5
GAP_NS = 0.4              # settled time before the first edge and between the two edges of a run (event
                          # runs add the window's load term again, the output's tail into its load)
SETTLE_NS = 0.4


def lib_eval(expr: str, values: dict) -> int:
    """Value of a Liberty boolean expression (! & | ^, parentheses, juxtaposition not used) for 0/1 inputs."""
    toks = re.findall(r"[A-Za-z_]\w*|[!&|^()]|\S", expr)
    py = []
    for t in toks:
        py.append({"!": " not ", "&": " and ", "|": " or ", "^": " != ", "(": "(", ")": ")"}.get(t, None)
                  or ("%d" % values[t] if t in values else None))
        if py[-1] is None:
            raise V.VerifyError(f"function {expr!r}: cannot read {t!r}")
    return int(bool(eval("".join(py), {"__builtins__": {}}, {})))


def when_of(values: dict) -> str:
    """Canonical `when` text of a state (pins in the cell's input order as given)."""
    return "&".join(("" if v else "!") + p for p, v in values.items())


def parse_when(w: str, pins: list[str]) -> dict:
    out = {}
    for term in w.replace(" ", "").split("&"):
        neg = term.startswith("!")
        name = term.lstrip("!")
        if name not in pins or name in out:
            raise V.VerifyError(f"when {w!r}: {name!r} is not a pin of the cell or appears twice")
        out[name] = 0 if neg else 1
    return {p: out[p] for p in pins if p in out}


class Lib:
    """What the bench reads from the Liberty file."""

    def __init__(self, lib, cell_name: str, header: str):
        self.cell = lib.group("cell", cell_name)
        pins = self.cell.groups_of("pin")
        self.inputs = [p.name for p in pins if p.attr("direction") == "input"]
        outs = [p for p in pins if p.attr("direction") == "output"]
        if len(outs) != 1:
            raise V.VerifyError(f"{len(outs)} output pins: the bench handles one")
        self.opin = outs[0]
        self.out = self.opin.name
        self.function = self.opin.attr("function")
        if not self.function:
            raise V.VerifyError(f"pin {self.out} has no function")
        pct = {k: float(lib.attr(k)) for k in (
            "input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
            "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
            "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall")}
        self.pct = pct
        self.derate = float(lib.attr("slew_derate_from_library", 1.0))
        m = re.search(r"output internal energy .*?W = ([\d.]+) \+ ([\d.]+)\*ramp \+ ([\d.]+) ns/pF\*Cload\*\(1\.8/VDD\)\^2",
                      header, re.S)
        mi = re.search(r"input-pin internal energy: .*?W = ([\d.]+) \+ ([\d.]+)\*ramp ns", header, re.S)
        if not m or not mi:
            raise V.VerifyError("the Liberty header does not define the energy windows")
        self.w_out = tuple(float(x) for x in m.groups())
        self.w_in = tuple(float(x) for x in mi.groups())
        self.arcs = [t for t in self.opin.groups_of("timing")]

    def full_ramp(self, slew: float, edge: str) -> float:
        """0-100 % time of the linear ramp whose threshold-to-threshold time is slew * derate."""
        lo, hi = self.pct["slew_lower_threshold_pct_" + edge], self.pct["slew_upper_threshold_pct_" + edge]
        return slew * self.derate / ((hi - lo) / 100.0)

    def f(self, state: dict) -> int:
        return lib_eval(self.function, state)

    def sensitising(self, pin: str) -> dict:
        """{'rise'|'fall' (output edge): {'rise'|'fall' (input edge): [states]}} for pin."""
        others = [p for p in self.inputs if p != pin]
        out = {"rise": {"rise": [], "fall": []}, "fall": {"rise": [], "fall": []}}
        for bits in itertools.product((0, 1), repeat=len(others)):
            s = dict(zip(others, bits))
            lo, hi = self.f(dict(s, **{pin: 0})), self.f(dict(s, **{pin: 1}))
            if lo != hi:
                # input rising moves the output from lo to hi; falling the other way
                out["rise" if hi else "fall"]["rise"].append(s)
                out["fall" if hi else "rise"]["fall"].append(s)
        return out


def unateness(sens: dict) -> str | None:
    pos, neg = bool(sens["rise"]["rise"]), bool(sens["rise"]["fall"])
    return "non_unate" if pos and neg else "positive_unate" if pos else "negative_unate" if neg else None


def edges_of(sense: str, oedge: str) -> list[str]:
    """Input edges a table of output edge `oedge` covers, by the Liberty meaning of timing_sense."""
    same = oedge
    other = "fall" if oedge == "rise" else "rise"
    return {"positive_unate": [same], "negative_unate": [other], "non_unate": [same, other]}[sense]


# ------------------------------------------------------------------------------------------------
# runs

class CombBench:
    def __init__(self, bench: V.Bench, L: Lib):
        self.b, self.L, self.vdd = bench, L, bench.vdd
        self.body = bench.deck(["VI_%s %s 0 pwl(0 0 1 0)" % (p, p.lower()) for p in L.inputs]
                               + ["CX %s 0 1f" % L.out.lower()])

    def alter(self, waves: dict, tend: float, load: float | None) -> list[str]:
        a = ["alter @vi_%s[pwl] = [ %s ]" % (p.lower(), waves[p].vec(tend)) for p in self.L.inputs]
        if load is not None:
            a.append("alter @cx[capacitance] = %.6e" % (load * 1e-12))
        return a

    def event_run(self, pin: str, state: dict, slew: float, load: float, first: str) -> tuple[dict, dict]:
        """Both edges of pin in `state` (first `first`, then back), from the DC point.  Returns (run, plan)."""
        vdd, L = self.vdd, self.L
        start = 1 if first == "fall" else 0
        waves = {p: V.Pwl(state[p] * vdd) for p in L.inputs if p != pin}
        waves[pin] = V.Pwl(start * vdd)
        meas, plan, t = [], [], GAP_NS
        fulls = []
        for n, edge in enumerate((first, "rise" if first == "fall" else "fall")):
            full = L.full_ramp(slew, edge)
            fulls.append(full)
            after = dict(state, **{pin: int(edge == "rise")})
            odir = "rise" if L.f(after) else "fall"
            w = L.w_out[0] + L.w_out[1] * full + L.w_out[2] * load * (1.8 / vdd) ** 2
            waves[pin].to(t, full, (1.0 if edge == "rise" else 0.0) * vdd)
            tag = "e%d" % n
            td = V.s(t - 0.001)
            vin = vdd * L.pct["input_threshold_pct_" + edge] / 100
            vout = vdd * L.pct["output_threshold_pct_" + odir] / 100
            lo = vdd * L.pct["slew_lower_threshold_pct_" + odir] / 100
            hi = vdd * L.pct["slew_upper_threshold_pct_" + odir] / 100
            a, b = (lo, hi) if odir == "rise" else (hi, lo)
            meas += ["meas tran {K}%s_d trig v(%s) val=%.6f %s=1 td=%s targ v(%s) val=%.6f %s=1 td=%s" % (
                tag, pin.lower(), vin, edge, td, L.out.lower(), vout, odir, td),
                "meas tran {K}%s_t trig v(%s) val=%.6f %s=1 td=%s targ v(%s) val=%.6f %s=1 td=%s" % (
                tag, L.out.lower(), a, odir, td, L.out.lower(), b, odir, td)]
            meas += V.energy_meas(tag, t - 0.02, t + w)
            plan.append({"tag": tag, "edge": edge, "odir": odir, "w0": t - 0.02, "w1": t + w})
            # the next edge also waits for the output's tail into the load to die away: its static
            # current (the mean over the 0.2 ns before it) must be the settled state's, not the tail's
            t += w + GAP_NS + L.w_out[2] * load * (1.8 / vdd) ** 2
        tmax = min(0.025, max(EVENT_TMAX_MIN_NS, min(min(fulls), 0.02 + 8.0 * load) / 10.0))
        return {"alter": self.alter(waves, t, load), "tran": (tmax, t), "meas": meas}, {"plan": plan, "load": load}


def run_events(cb: CombBench, rn: V.Runner, reqs: list[tuple]) -> dict:
    """reqs: [(pin, when-string of state, slew, load)] -> {(pin, when, slew, load, input edge): figures}."""
    runs, plans = [], []
    for pin, st, slew, load in reqs:
        r, p = cb.event_run(pin, parse_when(st, cb.L.inputs), slew, load, "rise")
        runs.append(r)
        plans.append(p)
    out = {}
    for (pin, st, slew, load), p, r in zip(reqs, plans, rn.run("events", cb.body, runs)):
        for e in p["plan"]:
            tag = e["tag"]
            if tag + "_d" not in r or tag + "_t" not in r:
                raise V.VerifyError(f"{pin} {e['edge']} in {st} at slew {slew} load {load}: "
                                    f"no {cb.L.out} {e['odir']} measured")
            en = V.energy_of(r, tag, e["w0"], e["w1"], cb.vdd)
            if e["odir"] == "rise":
                en -= load * cb.vdd ** 2
            out[(pin, st, slew, load, e["edge"])] = {"delay": r[tag + "_d"] * 1e9,
                                                     "tran": r[tag + "_t"] * 1e9 / cb.L.derate,
                                                     "energy": en, "odir": e["odir"]}
    return out


def pin_energy(cb: CombBench, rn: V.Runner, items: list[tuple]) -> dict:
    """items: [(pin, when, slew)] -> {(pin, when, slew, edge): energy} (input-pin events, no output change)."""
    vdd, L = cb.vdd, cb.L
    runs, plans = [], []
    for pin, st, slew in items:
        state = parse_when(st, L.inputs)
        waves = {p: V.Pwl(state[p] * vdd) for p in L.inputs if p != pin}
        waves[pin] = V.Pwl(0.0)
        t, meas, plan, fulls = GAP_NS, [], [], []
        for n, edge in enumerate(("rise", "fall")):
            full = L.full_ramp(slew, edge)
            fulls.append(full)
            w = L.w_in[0] + L.w_in[1] * full
            waves[pin].to(t, full, vdd if edge == "rise" else 0.0)
            meas += V.energy_meas("p%d" % n, t - 0.02, t + w)
            plan.append(("p%d" % n, edge, t - 0.02, t + w))
            t += w + GAP_NS
        tmax = min(0.02, max(0.001, min(fulls) / 25.0))     # the net energies are small differences
        runs.append({"alter": cb.alter(waves, t, None), "tran": (tmax, t), "meas": meas})
        plans.append(plan)
    out = {}
    for (pin, st, slew), plan, r in zip(items, plans, rn.run("pin_energy", cb.body, runs)):
        for tag, edge, w0, w1 in plan:
            out[(pin, st, slew, edge)] = V.energy_of(r, tag, w0, w1, vdd)
    return out


def pin_caps(cb: CombBench, rn: V.Runner) -> dict:
    """{(pin, 'rise'|'fall'): largest capacitance (pF) over every state of the other inputs}.  One run a pin
    (every state in binary order, a rise and a fall in each); every input is driven through a 0 V sense
    source whose current a circuit integrator sums (F source into 1 pF: 1 V = 1 pC)."""
    vdd, L = cb.vdd, cb.L
    runs, plans = [], []
    for pin in L.inputs:
        others = [p for p in L.inputs if p != pin]
        waves = {p: V.Pwl(0.0) for p in L.inputs}
        t, plan = GAP_NS, []
        for bits in itertools.product((0, 1), repeat=len(others)):
            moved = False
            for p, v in zip(others, bits):
                if (waves[p].v > vdd / 2) != bool(v):
                    waves[p].to(t, 0.2, v * vdd)
                    moved = True
            t += 1.5 if moved else 0.0
            for edge in ("rise", "fall"):
                waves[pin].to(t, CAP_RAMP_NS, vdd if edge == "rise" else 0.0)
                plan.append((edge, t - 0.1, t + CAP_RAMP_NS + CAP_SETTLE_NS))
                t += CAP_RAMP_NS + CAP_SETTLE_NS + 0.3
        acc = "pacc_%s" % pin.lower()
        meas = []
        for n, (edge, w0, w1) in enumerate(plan):
            meas += ["meas tran {K}c%d_a find v(%s) at=%s" % (n, acc, V.s(w0)),
                     "meas tran {K}c%d_a0 find v(%s) at=%s" % (n, acc, V.s(w0 - 0.2)),
                     "meas tran {K}c%d_b find v(%s) at=%s" % (n, acc, V.s(w1))]
        runs.append({"alter": cb.alter(waves, t, L.loads_min), "tran": (CAP_TMAX_NS, t), "meas": meas})
        plans.append(plan)
    body = [ln for ln in cb.body if not ln.upper().startswith("VI_")]
    for p in L.inputs:
        q = p.lower()
        body += ["VI_%s pdrv_%s 0 pwl(0 0 1 0)" % (p, q), "VPS_%s pdrv_%s %s 0" % (p, q, q),
                 "FP_%s 0 pacc_%s VPS_%s 1" % (p, q, p), "CP_%s pacc_%s 0 1p" % (p, q), ".ic v(pacc_%s)=0" % q]
    out = {}
    for pin, plan, r in zip(L.inputs, plans, rn.run("caps", body, runs)):
        for n, (edge, w0, w1) in enumerate(plan):
            slope = (r["c%d_a" % n] - r["c%d_a0" % n]) / 0.2
            q = r["c%d_b" % n] - r["c%d_a" % n] - slope * (w1 - w0)
            out[(pin, edge)] = max(out.get((pin, edge), 0.0), abs(q) / vdd)
    return out


def leakage(cb: CombBench, rn: V.Runner) -> dict:
    """{when: nW} for every input state: ramped in from all-0, held LEAK_HOLD_S with Gear."""
    vdd, L = cb.vdd, cb.L
    hold = LEAK_HOLD_S * 1e9
    runs, keys = [], []
    for bits in itertools.product((0, 1), repeat=len(L.inputs)):
        st = dict(zip(L.inputs, bits))
        waves = {p: V.Pwl(0.0) for p in L.inputs}
        for p in L.inputs:
            if st[p]:
                waves[p].to(0.5, 0.1, vdd)
        tend = 2.0 + hold
        cur = ["vsp", "vsb"] + ["vi_%s" % p.lower() for p in L.inputs]
        runs.append({"alter": cb.alter(waves, tend, None), "tran": (hold / 400, tend),
                     "meas": ["meas tran {K}%s find i(%s) at=%s" % (c, c, V.s(tend * 0.9999)) for c in cur]
                     + ["meas tran {K}o find v(%s) at=%s" % (L.out.lower(), V.s(tend * 0.9999))]})
        keys.append(st)
    out = {}
    for st, r in zip(keys, rn.run("leak", cb.body + [V.LEAK_OPTS], runs)):
        if abs(r["o"] - L.f(st) * vdd) > 0.1 * vdd:
            raise V.VerifyError(f"leakage run {when_of(st)}: {L.out} = {r['o']:.3f} V, the function says {L.f(st)}")
        p = vdd * (r["vsp"] + r["vsb"]) - vdd * sum(st[q] * r["vi_%s" % q.lower()] for q in L.inputs)
        out[when_of(st)] = p * 1e9
    return out


# ------------------------------------------------------------------------------------------------

def check(verdict: dict, lib, a, corner: dict, header: str, rn_factory, bench_factory) -> list[dict]:
    """Structure checks and every comparison of a combinational cell; returns the comparisons."""
    L = Lib(lib, a.cell, header)
    errs = verdict["structure_errors"]
    comps = []

    def add(group, kind, lib_v, sim_v, point, tight, table=None):
        comps.append({"group": group, "kind": kind, "lib": lib_v, "sim": sim_v, "point": point,
                      "in_tight_set": tight, "table": table or group})

    # --- structure from the function
    sens = {p: L.sensitising(p) for p in L.inputs}
    arcs = {}
    for t in L.arcs:
        rp = t.attr("related_pin")
        if rp in arcs:
            errs.append(f"{L.out}<-{rp}: two timing groups")
        arcs[rp] = t
        if t.attr("timing_type", "combinational") != "combinational":
            errs.append(f"{L.out}<-{rp}: timing_type {t.attr('timing_type')}, not combinational")
        if rp not in sens:
            errs.append(f"{L.out}<-{rp}: related_pin is not an input")
            continue
        want = unateness(sens[rp])
        if want is None:
            errs.append(f"{L.out}<-{rp}: the function does not depend on {rp}")
        elif t.attr("timing_sense") != want:
            errs.append(f"{L.out}<-{rp} timing_sense: Liberty {t.attr('timing_sense')}, the function makes it {want}")
    for p in L.inputs:
        if unateness(sens[p]) and p not in arcs:
            errs.append(f"{L.out}<-{p}: no timing arc although the function depends on {p}")
    t0 = libparse.table(L.arcs[0].group("cell_rise"))
    slews, loads = t0["index_1"], t0["index_2"]
    L.loads_min = loads[0]
    if abs(float(L.opin.attr("max_capacitance", -1)) - loads[-1]) > 1e-9:
        errs.append(f"pin {L.out} max_capacitance {L.opin.attr('max_capacitance')} is not the top of the load axis {loads[-1]}")
    pg = sorted(g.name for g in L.cell.groups_of("pg_pin"))
    if pg != ["VGND", "VNB", "VPB", "VPWR"]:
        errs.append(f"pg_pins {pg}")
    whens = [g.attr("when") for g in L.cell.groups_of("leakage_power")]
    all_states = {when_of(dict(zip(L.inputs, b))) for b in itertools.product((0, 1), repeat=len(L.inputs))}
    norm = []
    for w in whens:
        try:
            norm.append(when_of({p: parse_when(w, L.inputs)[p] for p in L.inputs}))
        except (V.VerifyError, KeyError):
            errs.append(f"leakage_power when {w!r} does not name every input once")
    if sorted(norm) != sorted(all_states):
        errs.append(f"leakage_power: {len(set(norm))} distinct states of {len(all_states)}")

    # --- what to simulate: every sensitising state at the centre; the worst there (per pin, input edge and
    # output edge) on the diagonal (the tight set); the output internal_power groups' `when` states everywhere
    # (their energies, and the timing entries off the diagonal, loose bound)
    centre = (slews[len(slews) // 2], loads[len(loads) // 2])
    diag = [(slews[i], loads[i]) for i in range(min(len(slews), len(loads)))]
    cb = bench_factory(L)
    rn = rn_factory()
    live = sorted(p for p in arcs if p in sens and unateness(sens[p]))
    survey = run_events(cb, rn, sorted({(p, when_of(st), centre[0], centre[1]) for p in live for oe in ("rise", "fall")
                                        for ie in ("rise", "fall") for st in sens[p][oe][ie]}))
    pick = {}
    for p in live:
        for oe in ("rise", "fall"):
            for ie in ("rise", "fall"):
                if sens[p][oe][ie]:
                    pick[(p, ie, oe)] = max((when_of(s) for s in sens[p][oe][ie]),
                                            key=lambda w: survey[(p, w, centre[0], centre[1], ie)]["delay"])
    oipow, named = [], {}
    for g in L.opin.groups_of("internal_power"):
        rp, w = g.attr("related_pin"), g.attr("when")
        try:
            st = parse_when(w or "", [q for q in L.inputs if q != rp])
        except V.VerifyError:
            st = {}
        if rp not in sens or len(st) != len(L.inputs) - 1:
            errs.append(f"{L.out} internal_power related_pin {rp} when {w!r}: not a state of the other inputs")
            continue
        lo, hi = L.f(dict(st, **{rp: 0})), L.f(dict(st, **{rp: 1}))
        if lo == hi:
            errs.append(f"{L.out} internal_power related_pin {rp} when {w}: {rp} does not change {L.out} there")
            continue
        oipow.append((g, rp, st, "rise" if hi else "fall"))
        for ie in ("rise", "fall"):
            oe = ("rise" if hi else "fall") if ie == "rise" else ("fall" if hi else "rise")
            named.setdefault((rp, ie, oe), when_of(st))
    reqs = {(p, pick[k], sl, ld) for k in pick for p in [k[0]] for sl, ld in diag}
    reqs |= {(rp, when_of(st), sl, ld) for _, rp, st, _ in oipow for sl in slews for ld in loads}
    items = []
    for p in L.inputs:
        pg_ = L.cell.group("pin", p)
        for g in pg_.groups_of("internal_power"):
            st = parse_when(g.attr("when"), [q for q in L.inputs if q != p])
            if len(st) != len(L.inputs) - 1 or L.f(dict(st, **{p: 0})) != L.f(dict(st, **{p: 1})):
                errs.append(f"pin {p} internal_power when {g.attr('when')}: not a state where {p} leaves {L.out} alone")
                continue
            items += [(p, when_of(st), sl) for sl in libparse.table(g.group("rise_power"))["index_1"]]
    # the four independent batches at once; the runner keeps at most --jobs ngspice processes
    with cf.ThreadPoolExecutor(max_workers=4) as ex:
        f_ev = ex.submit(run_events, cb, rn, sorted(reqs))
        f_pe = ex.submit(pin_energy, cb, rn, sorted(set(items)))
        f_caps = ex.submit(pin_caps, cb, rn)
        f_lk = ex.submit(leakage, cb, rn)
        ev, pe, caps, lk = f_ev.result(), f_pe.result(), f_caps.result(), f_lk.result()

    # --- timing tables
    for p, t in sorted(arcs.items()):
        if p not in live:
            continue
        sense = t.attr("timing_sense")
        if sense not in ("positive_unate", "negative_unate", "non_unate"):
            errs.append(f"{L.out}<-{p}: timing_sense {sense!r}")
            continue
        for tb in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            if not t.has(tb):
                errs.append(f"{L.out}<-{p} lacks {tb}")
                continue
            oe = "rise" if tb in ("cell_rise", "rise_transition") else "fall"
            q = "delay" if tb.startswith("cell") else "tran"
            tab = libparse.table(t.group(tb))
            group = "%s<-%s %s" % (L.out, p, tb)
            ies = [ie for ie in edges_of(sense, oe) if sens[p][oe][ie]]
            if not ies:
                errs.append(f"{group}: as {sense}, no state of the function makes {p} {'/'.join(edges_of(sense, oe))}"
                            f" move {L.out} to {oe}")
                continue
            for i, sl in enumerate(tab["index_1"]):
                for j, ld in enumerate(tab["index_2"]):
                    on_diag = (sl, ld) in diag
                    states = [(ie, pick[(p, ie, oe)] if on_diag else named.get((p, ie, oe), None)) for ie in ies]
                    if any(w is None or (p, w, sl, ld, ie) not in ev for ie, w in states):
                        errs.append(f"{group}: no simulated state for entry [{i}][{j}] (no internal_power when"
                                    f" names one)")
                        break
                    add(group, "time", tab["values"][i][j], max(ev[(p, w, sl, ld, ie)][q] for ie, w in states),
                        [sl, ld], on_diag)
    # --- output internal power, in each group's when state
    for g, rp, st, rise_edge in oipow:          # rise_edge: the input edge that makes the output rise there
        for tb in ("rise_power", "fall_power"):
            ie = rise_edge if tb == "rise_power" else ("fall" if rise_edge == "rise" else "rise")
            tab = libparse.table(g.group(tb))
            group = "%s internal_power %s %s when %s" % (L.out, rp, tb, g.attr("when"))
            for i, sl in enumerate(tab["index_1"]):
                for j, ld in enumerate(tab["index_2"]):
                    add(group, "energy", tab["values"][i][j], ev[(rp, when_of(st), sl, ld, ie)]["energy"], [sl, ld],
                        (sl, ld) in diag)
    # --- input pins: energy in the when state, capacitance
    for p in L.inputs:
        for g in L.cell.group("pin", p).groups_of("internal_power"):
            st = parse_when(g.attr("when"), [q for q in L.inputs if q != p])
            if (p, when_of(st), libparse.table(g.group("rise_power"))["index_1"][0]) not in set(items):
                continue
            for tb, edge in (("rise_power", "rise"), ("fall_power", "fall")):
                tab = libparse.table(g.group(tb))
                for k, sl in enumerate(tab["index_1"]):
                    add("%s internal_power %s" % (p, tb), "energy", tab["values"][0][k],
                        pe[(p, when_of(st), sl, edge)], [sl], True)
    for p in L.inputs:
        pin = L.cell.group("pin", p)
        for edge in ("rise", "fall"):
            add("%s %s_capacitance" % (p, edge), "cap", float(pin.attr(edge + "_capacitance")), caps[(p, edge)], [], True)
        add("%s capacitance" % p, "cap", float(pin.attr("capacitance")), max(caps[(p, "rise")], caps[(p, "fall")]),
            [], True)
    # --- leakage
    for g in L.cell.groups_of("leakage_power"):
        try:
            st = parse_when(g.attr("when"), L.inputs)
            w = when_of({p: st[p] for p in L.inputs})
        except (V.VerifyError, KeyError):
            continue
        add("leakage_power", "leak", float(g.attr("value")), lk[w], [w], True)
    add("cell_leakage_power", "leak", float(L.cell.attr("cell_leakage_power")), sum(lk.values()) / len(lk), [], True)
    verdict["expected_groups"] = sorted(
        {"%s<-%s %s" % (L.out, p, tb) for p in L.inputs if unateness(sens[p])
         for tb in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
        | {"%s %s" % (p, c) for p in L.inputs for c in ("capacitance", "rise_capacitance", "fall_capacitance")}
        | {"%s internal_power %s" % (p, tb) for p in L.inputs for tb in ("rise_power", "fall_power")}
        | {"leakage_power", "cell_leakage_power"})
    return comps
