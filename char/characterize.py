#!/usr/bin/env python3
"""slicefabric characteriser: ngspice 45 -> Liberty (NLDM) for the double-edge flip-flop `detff`.

    python3 char/characterize.py --cell detff --netlist cells/detff/detff.spice --corner tt \
        --out build/char/tt/detff__tt.lib [--jobs 2] [--rundir build/char/tt/runs]

Corner figures (models, temperature, VDD) come from spec/slicefabric.yaml; models from
$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice (the one model set of every bench).
The netlist may be the hand-written schematic or a Magic RC extraction: the port order is read from
its `.subckt` line.

Method (stated again in the Liberty header):
  * thresholds: delays 50 % -> 50 % of VDD; transitions 20 % -> 80 % (slew_derate 1.0); input stimuli are
    linear ramps whose 20-80 % time is the table's slew (0-100 % ramp = slew / 0.6).
  * delay / transition / CLK->Q internal energy: one transient per (CLK slew, load) with four capturing
    edges (rising edge Q rise / Q fall, falling edge Q rise / Q fall), crossing times by `meas when`.
  * internal energy = VDD * charge drawn from VPWR+VPB over the event window, minus the static current
    times the window, minus C_load*VDD^2 for a Q rise (the load's charge).  Every input-pin event is
    entered from a settled state (a CLK event with D = Q = 1 has node A at VDD).  CLK->Q: the window is
    energy_window() long and the static current is the mean over the 0.2 ns before it (after a
    falling-edge capture of a 1 into a heavy load a slow tail current flows: the window is part of
    the definition); input pins: the same with pin_window().
  * pin capacitance: charge integration of the pin source's current over a ramp of CAP_SLEW and its settling,
    C = |Q| / VDD (the full-swing charge between settled states); the worst (largest) over the other
    pin's states.
  * setup/hold: bisection to RESOLUTION_NS (bracket from the stimulus's bounds, or galloping out from the
    neighbouring entry's limit), on the D 50 % time relative to the CLK 50 % time
    (setup: D before the edge; hold: D after the edge).  Tables are named after D's transition at the
    check (captured_of): hold rise_constraint = D rises after the edge while the captured 0 survives;
    failure = Q does not cross 50 % toward the new value after the edge, or its clk->Q delay exceeds
    (1 + PUSHOUT) x the reference delay (D far from the edge), or Q crosses 50 % a second time in the
    window, or Q ends farther than 10 % VDD from the new rail.  The reported value is the passing end.
  * leakage: the 8 (CLK, D, Q) states entered in the LEAK_PLAN order (the stated history).  Static states
    (CLK low, keeper loop closed): power at the DC operating point (.op, every cell node .nodeset to its
    value LEAK_SETTLE_NS after entry).  Dynamic states (CLK high, node E held by charge): mean power over
    LEAK_AVG_NS from LEAK_SETTLE_NS after entry.  Power = sum of V*I of VPWR, VPB and the input sources.

Python 3.11 standard library + ngspice (pipe mode, one process per task, one run folder per task,
OMP_NUM_THREADS=1 and `set num_threads=1`).  Deterministic: fixed task contents, fixed iteration counts,
fixed step limits, fixed-digit output; the numbers do not depend on --jobs.
"""
from __future__ import annotations

import argparse
import hashlib
import concurrent.futures as cf
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import threading
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import slfspice  # noqa: E402  (corner reader + netlist port order only)

# ------------------------------------------------------------------------------------------------
# Table axes and method constants (part of the characterisation's definition; written to the header)
SLEWS = [0.01, 0.05, 0.2, 0.6, 1.5]            # ns, 20-80 %: CLK->Q index_1, pin power index
LOADS = [0.0005, 0.002, 0.006, 0.015, 0.03]    # pF: CLK->Q index_2 (the falling-edge capture of a 1
                                               # fails above ~0.035 pF with the provisional sizing)
CSLEWS = [0.01, 0.2, 1.5]                      # ns: constraint tables, D slew (index_1) x CLK slew (index_2)
CONSTRAINT_LOAD = 0.003                        # pF on Q during setup/hold searches
DATA_SLEW = 0.05                               # ns: D slew in the CLK->Q delay runs
CAP_SLEW = 0.1                                 # ns: ramp used for pin capacitance
BISECT_ITERS = 16                               # at most; a search stops at RESOLUTION_NS
RESOLUTION_NS = 0.00025                         # setup/hold limits to 0.25 ps
GALLOP0_NS = 0.016                              # first bracket half-width around a neighbour's limit
PUSHOUT = 0.10
LEAK_SETTLE_NS = 20.0
LEAK_AVG_NS = 10.0
TMAX_MIN_NS = 0.005                            # step limit of the setup/hold trials
TMAX_EVENT_MIN_NS = 0.001                      # step limits of the delay/energy/pin runs (see tmax_for)
TMAX_EVENT_MAX_NS = 0.002
LEAK_OPTIONS = "option reltol=1e-5 abstol=1e-15 vntol=1e-9"   # leakage run only (nA currents)
MAX_TRANSITION = 1.5                           # ns, = largest slew of the tables
MAX_CAPACITANCE = LOADS[-1]

MAX_LINE = 7900                                # characters: ngspice ignores longer lines in pipe mode

FMT_T = "%.5f"      # ns
FMT_C = "%.6f"      # pF
FMT_E = "%.6f"      # pJ
FMT_P = "%.5f"      # nW

# ------------------------------------------------------------------------------------------------


class SpiceError(RuntimeError):
    pass


class Ngspice:
    """One ngspice process in pipe mode; the deck (models + cell) is loaded once per task."""

    def __init__(self, rundir: Path, deck: str):
        self.rundir = Path(rundir)
        self.rundir.mkdir(parents=True, exist_ok=True)
        (self.rundir / "deck.cir").write_text(deck)
        self.log = open(self.rundir / "transcript.log", "w")
        env = dict(os.environ, OMP_NUM_THREADS="1")
        self.p = subprocess.Popen(["ngspice", "-p"], cwd=self.rundir, stdin=subprocess.PIPE,
                                  stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                  env=env, bufsize=1)
        self.n = 0
        self.cmd(["set num_threads=1", "source deck.cir"])

    def cmd(self, lines: list[str]) -> list[str]:
        self.n += 1
        tag = "@@SYNC%d@@" % self.n
        text = "\n".join(lines) + "\necho %s\n" % tag
        self.log.write(text)
        # written by a second thread: ngspice echoes every line, and a long command block would fill its
        # output pipe while this thread still writes (both processes would wait for ever)
        failed = []

        def write():
            try:
                self.p.stdin.write(text)
                self.p.stdin.flush()
            except BrokenPipeError as e:
                failed.append(e)
        writer = threading.Thread(target=write, daemon=True)
        writer.start()
        out = []
        while True:
            line = self.p.stdout.readline()
            if not line:
                raise SpiceError(f"ngspice ended unexpectedly in {self.rundir}")
            if line.strip() == tag:
                break
            out.append(line)
        writer.join()
        if failed:
            raise SpiceError(f"ngspice died ({self.rundir})") from failed[0]
        self.log.writelines(out)
        return out

    def tran(self, waves: dict, cload: float, tstop: float, tmax: float, meas: list[str]) -> dict:
        """waves: {'vclk': [(t_ns, v), ...], 'vd': [...]}; cload pF; times ns; returns {name: value}.
        ngspice 45 sometimes aborts a run with "timestep too small" at a PWL corner; such a run is
        repeated with the step limit x0.7, at most twice (deterministic)."""
        for attempt in range(3):
            res, aborted = self._tran(waves, cload, tstop, tmax * 0.7 ** attempt, meas)
            if not aborted:
                return res
        raise SpiceError(f"transient aborted three times in {self.rundir}")

    def _tran(self, waves, cload, tstop, tmax, meas):
        lines = ["destroy all"]
        for src, pts in waves.items():
            lines.append("alter @%s[pwl] = [ %s ]" % (src, " ".join("%.6e %.6e" % (t * 1e-9, v) for t, v in pts)))
            if len(lines[-1]) > MAX_LINE:
                raise SpiceError(f"PWL of {src} is {len(lines[-1])} characters: ngspice drops longer input lines"
                                 f" (the alter would silently not happen)")
        lines.append("alter cl = %.6e" % (cload * 1e-12))
        lines.append("tran %.4e %.6e 0 %.4e" % (tmax * 1e-9, tstop * 1e-9, tmax * 1e-9))
        lines += meas
        out = self.cmd(lines)
        res = values(out)
        aborted = any("simulation(s) aborted" in ln or "Timestep too small" in ln for ln in out)
        if not aborted and not any("No. of Data Rows" in ln for ln in out):
            raise SpiceError(f"transient failed in {self.rundir}:\n" + "".join(out[-20:]))
        return res, aborted

    def close(self):
        try:
            self.p.stdin.write("quit\n")
            self.p.stdin.flush()
        except BrokenPipeError:
            pass
        self.p.wait()
        self.log.close()


def values(lines: list[str], name: str = r"[a-z_][a-z0-9_]*") -> dict:
    """{name: value} of ngspice's `name = value` lines (meas results, print output), names lower case."""
    res = {}
    for line in lines:
        m = re.match(r"^\s*(%s)\s*=\s*([-+]?\d[\d.]*(?:e[-+]?\d+)?)" % name, line.strip().lower())
        if m:
            res[m.group(1)] = float(m.group(2))
    return res


def make_deck(corner: dict, cellfile: str, ports: list[str], cell: str, inputs=("CLK", "D"),
              output: str = "Q") -> str:
    """Models, the cell, supplies, one PWL source V<PIN> per input (net <pin>) and the load CL on the output."""
    v = corner["vdd_v"]
    return "\n".join([
        "* slicefabric characteriser deck (%s, %s)" % (cell, corner["name"]),
        '.lib "%s" %s' % (corner["spice_lib"], corner["models"]),
        '.include "%s"' % cellfile,
        ".temp %g" % corner["temp_c"],
        ".option temp=%g" % corner["temp_c"],
        "VPWR vpwr 0 %g" % v,
        "VPB vpb 0 %g" % v,
        "VGND vgnd 0 0",
        "VNB vnb 0 0"]
        + ["V%s %s 0 pwl(0 0 1n 0)" % (p.upper(), p.lower()) for p in inputs]
        + [slfspice.instance_line(ports, cell),
           "CL %s 0 1f" % output.lower(),
           ".end", ""])


class Wave:
    """PWL builder: linear ramps placed by their 50 % time."""

    def __init__(self, v0: float):
        self.pts = [(0.0, v0)]
        self.v = v0

    def ramp(self, t50: float, full: float, v1: float):
        t0 = t50 - full / 2
        if t0 <= self.pts[-1][0]:
            raise ValueError("overlapping ramps")
        self.pts.append((t0, self.v))
        self.pts.append((t0 + full, v1))
        self.v = v1


def ramp_of(slew: float) -> float:
    return slew / 0.6


def fmt_ns(t: float) -> str:
    """ns -> seconds text for ngspice"""
    return "%.6e" % (t * 1e-9)


# ------------------------------------------------------------------------------------------------
# Event-sequence benches (delay/power runs, pin runs)

class Sequence:
    """A list of input events (one ramp each) separated by fixed gaps, with measurements per event."""

    def __init__(self, vdd: float, clk0: int = 0, d0: int = 0, levels: dict | None = None):
        """levels: {source name: 0|1} at t = 0 (default detff's CLK and D sources, vclk = clk0, vd = d0)."""
        self.vdd = vdd
        self.level = dict(levels) if levels is not None else {"vclk": clk0, "vd": d0}
        self.w = {k: Wave(v * vdd) for k, v in self.level.items()}
        self.t = 0.2
        self.events = []

    def event(self, src: str, full: float, gap: float, name: str | None = None) -> dict:
        new = 1 - self.level[src]
        ts = self.t
        self.w[src].ramp(ts + full / 2, full, new * self.vdd)
        self.level[src] = new
        ev = {"src": src, "dir": "rise" if new else "fall", "ts": ts, "t50": ts + full / 2, "full": full,
              "name": name, "w0": ts - 0.02, "w1": ts + gap - 0.02}
        self.events.append(ev)
        self.t = ts + gap
        return ev

    def waves(self):
        return {k: v.pts + [(self.t + 1.0, v.v)] for k, v in self.w.items()}


def energy_window(full: float, cload: float, vdd: float) -> float:
    """Length (ns, from the CLK ramp start) of the CLK->Q internal-energy window: part of the definition
    (stated in the Liberty header).  After a falling-edge capture of a 1 into a heavy load, node A is left
    below VDD - Vt and INV1 draws a slowly decaying current; what flows after the window is the state's."""
    return 0.5 + 1.5 * full + 150.0 * cload * (1.8 / vdd) ** 2


def meas_energy_q(ev: dict, k: str, w: float) -> list[str]:
    """CLK->Q energy: integral over [ts - 0.02, ts + w], static current = mean over the 0.2 ns before."""
    a, b, p = fmt_ns(ev["ts"] - 0.02), fmt_ns(ev["ts"] + w), fmt_ns(ev["ts"] - 0.22)
    m = []
    for s in ("vpwr", "vpb"):
        m.append("meas tran %s_%s_q integ i(%s) from=%s to=%s" % (k, s, s, a, b))
        m.append("meas tran %s_%s_s avg i(%s) from=%s to=%s" % (k, s, s, p, a))
    return m


def supply_energy_q_pj(res: dict, k: str, w: float, vdd: float) -> float:
    q = sum(res["%s_%s_q" % (k, s)] - res["%s_%s_s" % (k, s)] * (w + 0.02) * 1e-9 for s in ("vpwr", "vpb"))
    return -vdd * q * 1e12


def pin_window(full: float) -> float:
    """Length (ns, from the ramp start) of an input-pin internal-energy window (definition, see header)."""
    return 1.0 + 1.5 * full


def meas_charge(ev: dict, k: str, srcs: list[str]) -> list[str]:
    """Charge of sources over the whole event window [w0, w1] with the end values for the static part."""
    a, b = fmt_ns(ev["w0"]), fmt_ns(ev["w1"])
    m = []
    for s in srcs:
        m.append("meas tran %s_%s_q integ i(%s) from=%s to=%s" % (k, s, s, a, b))
        m.append("meas tran %s_%s_a find i(%s) at=%s" % (k, s, s, a))
        m.append("meas tran %s_%s_b find i(%s) at=%s" % (k, s, s, b))
    return m


def charge(res: dict, ev: dict, k: str, src: str) -> float:
    """Charge (C) delivered by source `src` over the event window, static current removed."""
    q = res["%s_%s_q" % (k, src)]
    base = 0.5 * (res["%s_%s_a" % (k, src)] + res["%s_%s_b" % (k, src)])
    return -(q - base * (ev["w1"] - ev["w0"]) * 1e-9)


def meas_q(ev: dict, k: str, vdd: float, qdir: str, node: str = "q") -> list[str]:
    """The output's 20, 50 and 80 % crossing times (first crossing in direction qdir after the event's start)."""
    td = fmt_ns(ev["ts"])
    return ["meas tran %s_t%d when v(%s)=%.6f %s=1 td=%s" % (k, pct, node, vdd * pct / 100, qdir, td)
            for pct in (20, 50, 80)]


def tmax_for(full: float, cload: float) -> float:
    """Step limit of an event run: 1/20 of the faster of the input ramp and the expected Q transition,
    clamped to [TMAX_EVENT_MIN_NS, TMAX_EVENT_MAX_NS] (1 ps is needed for fast-ramp energies)."""
    est_tr = 0.03 + 25.0 * cload                 # ns, rough Q 20-80 time
    return min(TMAX_EVENT_MAX_NS, max(TMAX_EVENT_MIN_NS, min(full, est_tr) / 20.0))


def task_delay(ctx: dict, slew: float) -> dict:
    """CLK->Q delays, transitions and internal energy for every load at one CLK slew."""
    vdd = ctx["vdd"]
    sp = Ngspice(ctx["rundir"] / ("delay_s%g" % slew), ctx["deck"])
    out = {}
    try:
        for li, cl in enumerate(LOADS):
            rc, rd = ramp_of(slew), ramp_of(DATA_SLEW)
            w = energy_window(rc, cl, vdd)
            settle = w + 0.3                                         # ns after the edge starts
            setup_margin = 0.8 + rd
            seq = Sequence(vdd, clk0=0, d0=0)
            # edges R F R F R F R ; D before each: 0 1 1 0 1 1 0
            plan = [(0, None), (1, "f_rise"), (1, None), (0, "f_fall"), (1, "r_rise"), (1, None), (0, "r_fall")]
            meas = []
            evs = {}
            for i, (dval, tag) in enumerate(plan):
                if seq.level["vd"] != dval:
                    seq.event("vd", rd, rd + setup_margin)
                ev = seq.event("vclk", rc, settle, tag)
                if tag:
                    qdir = "rise" if tag.endswith("rise") else "fall"
                    meas += meas_q(ev, tag, vdd, qdir) + meas_energy_q(ev, tag, w)
                    evs[tag] = ev
            res = sp.tran(seq.waves(), cl, seq.t + 0.5, tmax_for(rc, cl), meas)
            for tag, ev in evs.items():
                try:
                    t20, t50, t80 = (res["%s_t%d" % (tag, p)] * 1e9 for p in (20, 50, 80))
                except KeyError as e:
                    raise SpiceError(f"delay run slew {slew} load {cl}: Q did not switch at {tag}") from e
                if max(t20, t50, t80) * 1e-9 > 0 and max(t20, t50, t80) > ev["w1"]:
                    raise SpiceError(f"delay run slew {slew} load {cl}: Q did not switch within the "
                                     f"{ev['w1'] - ev['ts']:.2f} ns window after the {tag} edge (capture fails)")
                e = supply_energy_q_pj(res, tag, w, vdd)
                if tag.endswith("rise"):
                    e -= cl * vdd * vdd
                out[(tag, li)] = {"delay": t50 - ev["t50"], "tran": abs(t80 - t20), "energy": e}
    finally:
        sp.close()
    return {"kind": "delay", "slew": slew, "data": {"%s|%d" % k: v for k, v in out.items()}}


def task_pins(ctx: dict) -> dict:
    """Pin charges (capacitance) and input-pin internal energies, no output change, every slew."""
    vdd = ctx["vdd"]
    sp = Ngspice(ctx["rundir"] / "pins", ctx["deck"])
    out = {}
    try:
        for slew in SLEWS + [CAP_SLEW]:
            full = ramp_of(slew)
            wp = pin_window(full)
            gap = wp + 1.0                     # the static current before each event is measured settled
            seq = Sequence(vdd, clk0=0, d0=0)
            # (the 1 captured by the falling edge after c_rise_d0 leaves node A at VDD - Vt through NM1, and
            # INV1 draws a decaying current: a rising and a falling edge restore A before c_rise_d1)
            plan = [("vclk", None), ("vd", "d_rise_c1"), ("vd", "d_fall_c1"), ("vclk", "c_fall_d0"),
                    ("vd", "d_rise_c0"), ("vd", "d_fall_c0"), ("vclk", "c_rise_d0"), ("vd", None),
                    ("vclk", None), ("vclk", None), ("vclk", None), ("vclk", "c_rise_d1"), ("vclk", "c_fall_d1")]
            meas, evs = [], {}
            for src, tag in plan:
                ev = seq.event(src, full, gap, tag)
                if tag:
                    meas += meas_energy_q(ev, tag, wp) + meas_charge(ev, tag, [src])
                    evs[tag] = ev
            res = sp.tran(seq.waves(), LOADS[0], seq.t + 0.5, tmax_for(full, LOADS[0]), meas)
            for tag, ev in evs.items():
                q = charge(res, ev, tag, ev["src"])
                out["%s|%g" % (tag, slew)] = {"energy": supply_energy_q_pj(res, tag, wp, vdd),
                                               "cap": abs(q) / vdd * 1e12}
    finally:
        sp.close()
    return {"kind": "pins", "data": out}


LEAK_PLAN = [  # (source to toggle, state after: CLK D Q) -- every one of the 8 states once
    ("vclk", (1, 0, 0)), ("vd", (1, 1, 0)), ("vclk", (0, 1, 1)), ("vd", (0, 0, 1)),
    ("vd", None), ("vclk", (1, 1, 1)), ("vd", (1, 0, 1)), ("vclk", (0, 0, 0)), ("vd", (0, 1, 0))]

# The cell is static while CLK is low (NM1 closes the loop A-INV1-TG2-INV3-Q-NM1): such a state is a DC
# solution, and its leakage is the power at that DC operating point.  While CLK is high node E is held by
# its charge alone (TG3 off): the state is dynamic, its DC solution is another state (measured: Q flips or
# INV2 conducts ~12 uA at tt), so its leakage is the mean power while the charge holds it (the window).
STATIC_CLK = 0


def when_of(state) -> str:
    c, d, q = state
    return "&".join([("" if c else "!") + "CLK", ("" if d else "!") + "D", ("" if q else "!") + "Q"])


def cell_nodes(sp: Ngspice, inst: str = "xdut") -> list[str]:
    """Internal node names of the instance in the current plot (device-internal model nodes left out)."""
    names = []
    for line in sp.cmd(["display"]):
        m = re.match(r"^\s*(%s\.[^\s:]+)\s*:\s*voltage" % inst, line.lower())
        if m:
            names.append(m.group(1))
    if not names:
        raise SpiceError(f"no internal nodes of {inst} listed in {sp.rundir}")
    return names


def leak_op_deck(corner: dict, cellfile: str, ports: list[str], cell: str, states: list[dict]) -> str:
    """One instance per state with its own DC sources, every cell node .nodeset to its history's value."""
    v = corner["vdd_v"]
    L = ["* slicefabric characteriser: DC operating points of the leakage states (%s, %s)" % (cell, corner["name"]),
         '.lib "%s" %s' % (corner["spice_lib"], corner["models"]), '.include "%s"' % cellfile,
         ".temp %g" % corner["temp_c"], ".option temp=%g" % corner["temp_c"], "VGND vgnd 0 0", "VNB vnb 0 0"]
    for k, st in enumerate(states):
        c, d, _ = st["state"]
        nets = {"CLK": "clk%d" % k, "D": "d%d" % k, "Q": "q%d" % k, "VPWR": "vpwr%d" % k, "VPB": "vpb%d" % k,
                "VGND": "vgnd", "VNB": "vnb"}
        L += ["VPWR%d vpwr%d 0 %g" % (k, k, v), "VPB%d vpb%d 0 %g" % (k, k, v),
              "VCLK%d clk%d 0 %g" % (k, k, c * v), "VD%d d%d 0 %g" % (k, k, d * v),
              "XS%d %s %s" % (k, " ".join(nets[p.upper()] for p in ports), cell)]
        L.append(".nodeset v(q%d)=%.6f" % (k, st["q"]))
        for n, val in st["nodes"].items():
            L.append(".nodeset v(xs%d.%s)=%.6f" % (k, n.split(".", 1)[1], val))
    return "\n".join(L + [".end", ""])


def task_leak(ctx: dict) -> dict:
    """Leakage per (CLK, D, Q) state, entered in the LEAK_PLAN order (the stated history).  Static states:
    .op of the state's DC sources with every cell node .nodeset to its value LEAK_SETTLE_NS after entry;
    dynamic states: mean power over [LEAK_SETTLE_NS, + LEAK_AVG_NS] after entry.  Power = sum of V*I of
    VPWR, VPB and the input sources at VDD.  The DC points of the dynamic states are recorded (not used)."""
    vdd = ctx["vdd"]
    sp = Ngspice(ctx["rundir"] / "leak", ctx["deck"])
    try:
        seq = Sequence(vdd, clk0=0, d0=0)
        meas, marks = [], []
        full = ramp_of(0.05)
        for src, state in LEAK_PLAN:
            ev = seq.event(src, full, (LEAK_SETTLE_NS + LEAK_AVG_NS) if state else 1.0)
            if state:
                a, b = ev["ts"] + LEAK_SETTLE_NS, ev["ts"] + LEAK_SETTLE_NS + LEAK_AVG_NS
                k = "s%d%d%d" % state
                for s in ("vpwr", "vpb", "vclk", "vd"):
                    meas.append("meas tran %s_%s avg i(%s) from=%s to=%s" % (k, s, s, fmt_ns(a), fmt_ns(b)))
                meas.append("meas tran %s_q find v(q) at=%s" % (k, fmt_ns(a)))
                marks.append((k, state, a))
        sp.cmd([LEAK_OPTIONS])
        res = sp.tran(seq.waves(), LOADS[0], seq.t, 0.05, meas)
        nodes = cell_nodes(sp)
        nmeas = []
        for k, state, a in marks:
            nmeas += ["meas tran %s_n%d find v(%s) at=%s" % (k, i, n, fmt_ns(a)) for i, n in enumerate(nodes)]
        got = {}
        for i in range(0, len(nmeas), 200):
            got.update(values(sp.cmd(nmeas[i:i + 200])))
    finally:
        sp.close()
    out, dyn, states = {}, {}, []
    for k, state, a in marks:
        qv = res[k + "_q"]
        if (qv > vdd / 2) != bool(state[2]):
            raise SpiceError(f"leakage run: Q={qv:.3f} V, expected state {state}")
        p = -vdd * (res[k + "_vpwr"] + res[k + "_vpb"])
        p -= vdd * state[0] * res[k + "_vclk"] + vdd * state[1] * res[k + "_vd"]
        if state[0] != STATIC_CLK:
            out[when_of(state)] = p * 1e9     # nW, dynamic state: window mean
        try:
            vals = {n: got["%s_n%d" % (k, i)] for i, n in enumerate(nodes)}
        except KeyError as e:
            raise SpiceError(f"leakage run: node voltage {e} of state {state} not measured") from e
        states.append({"state": state, "q": qv, "nodes": vals})
    sp2 = Ngspice(ctx["rundir"] / "leak_op", leak_op_deck(ctx["corner"], ctx["cellfile"], ctx["ports"],
                                                          ctx["cell"], states))
    try:
        prints = []
        for k in range(len(states)):
            prints += ["print v(q%d) i(vpwr%d) i(vpb%d) i(vclk%d) i(vd%d)" % (k, k, k, k, k)]
        lines = sp2.cmd([LEAK_OPTIONS, "op"] + prints)
    finally:
        sp2.close()
    val = values(lines, r"v\(q\d+\)|i\(v\w+\)")
    for k, st in enumerate(states):
        c, d, q = st["state"]
        try:
            vq = val["v(q%d)" % k]
            i = {s: val["i(%s%d)" % (s, k)] for s in ("vpwr", "vpb", "vclk", "vd")}
        except KeyError as e:
            raise SpiceError(f"leakage .op: {e} not printed ({ctx['rundir'] / 'leak_op'})") from e
        p = -vdd * (i["vpwr"] + i["vpb"]) - vdd * (c * i["vclk"] + d * i["vd"])
        on_rail = abs(vq - q * vdd) <= 0.1 * vdd
        if c == STATIC_CLK:
            if not on_rail:
                raise SpiceError(f"leakage .op: static state {when_of(st['state'])} is no DC solution (Q={vq:.3f} V)")
            out[when_of(st["state"])] = p * 1e9
        else:
            dyn[when_of(st["state"])] = {"q_v": vq, "power_nw": p * 1e9, "q_on_rail": on_rail}
    return {"kind": "leak", "data": out, "dc_of_dynamic_states": dyn}


# ------------------------------------------------------------------------------------------------
# Setup / hold bisection

def constraint_sim(sp: Ngspice, vdd: float, edge: str, kind: str, new: int, dslew: float, cslew: float,
                   x: float) -> dict:
    """One trial.  kind 'setup': D switches old->new with its 50 % point x ns before the CLK 50 % point.
    kind 'hold': D switches old->new far before and back to old x ns after the CLK 50 % point.
    Returns {'ok': bool, 'delay': ns or None, ...}."""
    rc, rd = ramp_of(cslew), ramp_of(dslew)
    b = bounds(kind, rc, rd)
    old = 1 - new
    clk0 = 1 if edge == "rise" else 0
    t0 = 0.2 + rc / 2                                         # e0 (opposite edge) captures `old`
    t1 = t0 + rc / 2 + 0.6 + b["far"] + rd / 2               # measured edge, 50 % point
    wc, wd = Wave(clk0 * vdd), Wave(old * vdd)
    wc.ramp(t0, rc, (1 - clk0) * vdd)
    wc.ramp(t1, rc, clk0 * vdd)
    if kind == "setup":
        wd.ramp(t1 - x, rd, new * vdd)
        tend = t1 + max(rc / 2, -x + rd / 2) + 1.5
    else:
        wd.ramp(t1 - b["far"], rd, new * vdd)
        wd.ramp(t1 + x, rd, old * vdd)
        tend = t1 + max(rc / 2, x + rd / 2) + 1.5
    tend += 1.0 * (1.8 / vdd) ** 2
    qdir = "rise" if new else "fall"
    td = fmt_ns(t1 - rc / 2)
    meas = ["meas tran q50 when v(q)=%.6f %s=1 td=%s" % (vdd / 2, qdir, td),
            "meas tran qx2 when v(q)=%.6f cross=2 td=%s" % (vdd / 2, td),
            "meas tran qend find v(q) at=%s" % fmt_ns(tend)]
    waves = {"vclk": wc.pts + [(tend + 1, wc.v)], "vd": wd.pts + [(tend + 1, wd.v)]}
    res = sp.tran(waves, CONSTRAINT_LOAD, tend + 0.1, TMAX_MIN_NS, meas)
    delay = res["q50"] * 1e9 - t1 if "q50" in res else None
    endok = abs(res.get("qend", -10) - new * vdd) <= 0.1 * vdd
    return {"delay": delay, "second": "qx2" in res, "endok": endok}


def bounds(kind: str, rc: float, rd: float) -> dict:
    lo = -(rc / 2 + rd / 2 + 0.3)                 # D moves after the CLK ramp: setup fails / hold pulse gone
    hi = 0.8 + rc / 2 + rd / 2                    # 0.8 ns clear of the CLK ramp
    return {"lo": lo, "hi": hi, "ref": hi + 0.5, "far": hi + 0.5 + rd}


def passes(r: dict, dref: float) -> bool:
    return r["delay"] is not None and r["delay"] <= (1 + PUSHOUT) * dref and not r["second"] and r["endok"]


def bisect(sp: Ngspice, vdd: float, edge: str, kind: str, new: int, dslew: float, cslew: float,
           guess: float | None = None) -> dict:
    """Setup/hold limit of one table entry: the smallest passing x to RESOLUTION_NS.  Without a guess the
    bracket is the stimulus's fixed bounds; with one (the neighbouring entry's limit) it gallops out from
    the guess in steps of GALLOP0_NS x 4^k.  Then bisection, at most BISECT_ITERS steps."""
    b = bounds(kind, ramp_of(cslew), ramp_of(dslew))
    ref = constraint_sim(sp, vdd, edge, kind, new, dslew, cslew, b["ref"])
    if ref["delay"] is None or ref["second"] or not ref["endok"]:
        raise SpiceError(f"{kind} {edge} D{'rise' if new else 'fall'}: reference run does not capture")
    dref = ref["delay"]
    name = f"{kind} {edge} D{'rise' if new else 'fall'} {dslew}/{cslew}"
    trials = [1]

    def ok(x):
        trials[0] += 1
        return passes(constraint_sim(sp, vdd, edge, kind, new, dslew, cslew, x), dref)
    lo_lim = b["lo"] - (3.0 if kind == "setup" else 0.0)      # a hold pulse cannot be moved earlier than lo
    if guess is None:
        lo, hi = b["lo"], b["hi"]
        if not ok(hi):
            raise SpiceError(f"{name}: upper bracket {hi:.3f} ns fails")
        while ok(lo):
            if lo <= lo_lim:
                raise SpiceError(f"{name}: no failing lower bracket")
            lo -= 1.0
    else:
        lo = hi = None
        for k in range(8):                      # upward: find a passing x above the guess
            x = min(guess + GALLOP0_NS * 4 ** k, b["hi"])
            if ok(x):
                hi = x
                break
            lo = x
            if x >= b["hi"]:
                raise SpiceError(f"{name}: upper bracket {x:.3f} ns fails")
        if hi is None:
            raise SpiceError(f"{name}: no passing bracket above the guess {guess:.4f} ns")
        for k in range(8 if lo is None else 0):  # downward: find a failing x below the guess
            x = max(guess - GALLOP0_NS * 4 ** k, lo_lim)
            if not ok(x):
                lo = x
                break
            hi = x
            if x <= lo_lim:
                raise SpiceError(f"{name}: no failing lower bracket")
        if lo is None:
            raise SpiceError(f"{name}: no failing bracket below the guess {guess:.4f} ns")
    for _ in range(BISECT_ITERS):
        if hi - lo <= RESOLUTION_NS:
            break
        mid = 0.5 * (lo + hi)
        if ok(mid):
            hi = mid
        else:
            lo = mid
    if hi - lo > RESOLUTION_NS:
        raise SpiceError(f"{name}: bracket {hi - lo:.5f} ns wide after {BISECT_ITERS} steps")
    return {"value": hi, "fail": lo, "dref": dref, "trials": trials[0]}


def captured_of(kind: str, table: str) -> int:
    """The value a constraint table's searches capture (`new` of constraint_sim).  Liberty names a constraint
    table after the transition of the constrained pin (D) at the check: setup rise_constraint = D rises
    before the edge (a 1 is captured); hold rise_constraint = D rises AFTER the edge while the captured 0
    must survive (OpenSTA picks the arc whose transition is the data arriving at D)."""
    d_rises = table == "rise_constraint"
    return int(d_rises) if kind == "setup" else int(not d_rises)


def guess_of(done: dict, i: int, j: int) -> float | None:
    """Where to start the search of entry (i, j): the entries before it in the table (row-major order),
    extrapolated across the cell of the table when three neighbours are known."""
    v = {k: r["value"] for k, r in done.items()}
    if i and j:
        return v["%d|%d" % (i, j - 1)] + v["%d|%d" % (i - 1, j)] - v["%d|%d" % (i - 1, j - 1)]
    if j:
        return v["%d|%d" % (i, j - 1)]
    if i:
        return v["%d|%d" % (i - 1, j)]
    return None


def task_constraint(ctx: dict, edge: str, kind: str, new: int) -> dict:
    sp = Ngspice(ctx["rundir"] / ("%s_%s_d%s" % (kind, edge, "rise" if new else "fall")), ctx["deck"])
    out = {}
    try:
        for i, ds in enumerate(CSLEWS):
            for j, cs in enumerate(CSLEWS):
                out["%d|%d" % (i, j)] = bisect(sp, ctx["vdd"], edge, kind, new, ds, cs, guess_of(out, i, j))
    finally:
        sp.close()
    return {"kind": "constraint", "edge": edge, "type": kind, "new": new, "data": out}


# ------------------------------------------------------------------------------------------------
# Liberty writer

def fl(fmt: str, xs) -> str:
    return ", ".join(fmt % x for x in xs)


def table(name: str, tmpl: str, idx1, idx2, rows, fmt: str, ind: str) -> list[str]:
    L = ['%s%s ("%s") {' % (ind, name, tmpl), '%s    index_1("%s");' % (ind, fl(FMT_T, idx1))]
    if idx2 is not None:
        L.append('%s    index_2("%s");' % (ind, fl(FMT_C if tmpl.startswith(("del", "pwr_o")) else FMT_T, idx2)))
    if idx2 is None:
        L.append('%s    values("%s");' % (ind, fl(fmt, rows)))
    else:
        vals = ['"%s"' % fl(fmt, r) for r in rows]
        L.append("%s    values(%s);" % (ind, (", \\\n%s        " % ind).join(vals)))
    L.append("%s}" % ind)
    return L


def cell_area(cell: str) -> tuple[float, str]:
    root = slfspice.ROOT
    for p in (root / "cells" / cell / f"{cell}.lef", root / "build" / "cells" / cell / f"{cell}.lef"):
        if p.exists():
            m = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", p.read_text(), re.M)
            if m:
                return float(m.group(1)) * float(m.group(2)), str(p.relative_to(root))
    return 0.0, "none (no LEF found)"


def file_sha(path) -> str:
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()[:16]


def code_sha(cell: str | None = None) -> str:
    """Hash of the characteriser's own code (this file, charcomb.py, slfspice.py) and of the cell's data
    (cells/<cell>/cell.yaml: pins, function, table axes): a product is current when both the netlist hash
    and this hash match (tests reuse `make char` products on that condition)."""
    h = hashlib.sha256()
    here = Path(__file__).resolve().parent
    files = [Path(__file__), here / "charcomb.py", Path(slfspice.__file__)]
    if cell:
        files.append(slfspice.ROOT / "cells" / cell / "cell.yaml")
    for f in files:
        h.update(f.read_bytes())
    return h.hexdigest()[:16]


def header_start(cell: str, corner: dict, netlist: str, netlist_path: str) -> list[str]:
    """The first lines of the header comment: cell, corner, netlist and the hashes that date the file."""
    return ["/* Generated by char/characterize.py -- do not edit by hand.",
            "   cell %s, corner %s (models %s, %g C, %.2f V), netlist %s" % (
                cell, corner["name"], corner["models"], corner["temp_c"], corner["vdd_v"], netlist),
            "   netlist sha256 %s; characteriser sha256 %s" % (file_sha(netlist_path), code_sha(cell)),
            "   models: $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice (one model set for every bench)",
            "   delays 50-50 %; transitions 20-80 % (slew_derate 1.0); input ramps linear (0-100 % = slew/0.6)"]


def library_open(corner: dict, max_transition: float, templates: list[tuple]) -> list[str]:
    """The library group's opening: units, thresholds (delays 50-50 %, slews 20-80 %), operating conditions,
    voltage maps and the table templates [(kind, name, (variable_1, n), (variable_2, m)?)]."""
    vdd = corner["vdd_v"]
    I = "    "
    L = ['library ("%s") {' % corner["libname"]]
    L += [I + x for x in [
        'technology ("cmos");', 'delay_model : "table_lookup";',
        'time_unit : "1ns";', 'voltage_unit : "1V";', 'current_unit : "1mA";',
        'leakage_power_unit : "1nW";', 'pulling_resistance_unit : "1kohm";',
        'capacitive_load_unit (1, "pf");',
        'default_cell_leakage_power : 0;', 'default_fanout_load : 1;', 'default_inout_pin_cap : 0;',
        'default_input_pin_cap : 0;', 'default_output_pin_cap : 0;',
        'default_max_transition : %s;' % (FMT_T % max_transition),
        'default_leakage_power_density : 0;',
        'default_operating_conditions : "%s";' % corner["libname"][4:],
        'input_threshold_pct_fall : 50;', 'input_threshold_pct_rise : 50;',
        'output_threshold_pct_fall : 50;', 'output_threshold_pct_rise : 50;',
        'slew_lower_threshold_pct_fall : 20;', 'slew_lower_threshold_pct_rise : 20;',
        'slew_upper_threshold_pct_fall : 80;', 'slew_upper_threshold_pct_rise : 80;',
        'slew_derate_from_library : 1;',
        'nom_process : 1;', 'nom_temperature : %g;' % corner["temp_c"], 'nom_voltage : %.2f;' % vdd,
        'voltage_map ("VPWR", %.2f);' % vdd, 'voltage_map ("VPB", %.2f);' % vdd,
        'voltage_map ("VGND", 0);', 'voltage_map ("VNB", 0);',
    ]]
    L.append(I + 'operating_conditions ("%s") {' % corner["libname"][4:])
    L += [I * 2 + 'process : 1;', I * 2 + 'temperature : %g;' % corner["temp_c"],
          I * 2 + 'voltage : %.2f;' % vdd, I * 2 + 'tree_type : "balanced_tree";', I + "}"]
    for kind, name, *axes in templates:
        L.append(I + '%s ("%s") {' % (kind, name))
        L += [I * 2 + 'variable_%d : "%s";' % (k + 1, var) for k, (var, _) in enumerate(axes)]
        L += [I * 2 + 'index_%d("%s");' % (k + 1, fl("%g", range(1, size + 1))) for k, (_, size) in enumerate(axes)]
        L.append(I + "}")
    return L


def pg_pins(J: str) -> list[str]:
    L = []
    for pg, typ in (("VPWR", "primary_power"), ("VGND", "primary_ground"), ("VPB", "nwell"), ("VNB", "pwell")):
        L += [J + 'pg_pin ("%s") {' % pg, J + '    voltage_name : "%s";' % pg, J + '    pg_type : "%s";' % typ]
        if typ in ("nwell", "pwell"):
            L.append(J + '    physical_connection : "device_layer";')
        L.append(J + "}")
    return L


def write_liberty(path: Path, cell: str, corner: dict, netlist: str, results: list[dict],
                  netlist_path: str) -> None:
    vdd = corner["vdd_v"]
    delay = {}
    for r in results:
        if r["kind"] == "delay":
            si = SLEWS.index(r["slew"])
            for k, v in r["data"].items():
                tag, li = k.split("|")
                delay[(tag, si, int(li))] = v
    pins = next(r for r in results if r["kind"] == "pins")["data"]
    leak = next(r for r in results if r["kind"] == "leak")["data"]
    cons = {(r["edge"], r["type"], r["new"]): r["data"] for r in results if r["kind"] == "constraint"}

    def grid(tag, key):
        return [[delay[(tag, i, j)][key] for j in range(len(LOADS))] for i in range(len(SLEWS))]

    def pin_cap(prefix, conds):
        return max(pins["%s_%s|%g" % (prefix, c, CAP_SLEW)]["cap"] for c in conds)

    d_rise_c = pin_cap("d_rise", ("c0", "c1"))
    d_fall_c = pin_cap("d_fall", ("c0", "c1"))
    c_rise_c = pin_cap("c_rise", ("d0", "d1"))
    c_fall_c = pin_cap("c_fall", ("d0", "d1"))
    area, area_src = cell_area(cell)
    lk = {w: leak[w] for w in sorted(leak)}
    cell_leak = sum(lk.values()) / len(lk)

    I = "    "
    L = header_start(cell, corner, netlist, netlist_path)
    L.append("   setup/hold: bisection to %.2f ps (the passing end is reported), failure = no Q crossing toward the new"
             " value, clk->Q 50-50 %% > %.0f %% above the reference, a second Q crossing, or Q ends > 10 %% VDD from the rail;"
             " Q load %.4f pF" % (RESOLUTION_NS * 1000, PUSHOUT * 100, CONSTRAINT_LOAD))
    L.append("   CLK->Q internal energy = VDD*charge(VPWR+VPB) from 0.02 ns before the CLK ramp to W after its start,"
             " W = 0.5 + 1.5*ramp + 150 ns/pF*Cload*(1.8/VDD)^2 ns, minus the static current (mean over the 0.2 ns"
             " before) over that window, minus Cload*VDD^2 on a Q rise")
    L.append("   input-pin internal energy: the same with W = 1.0 + 1.5*ramp ns, no output change, each event entered from a"
             " settled state (CLK events with D&Q: node A at VDD, the 1 captured by a rising edge before the falling one);"
             " pin cap = full-swing charge of the pin source between settled states"
             " / VDD (ramp %.3f ns, integrated to settling), worst over the other input's states" % CAP_SLEW)
    L.append("   Q internal_power when \"CLK\" = rising-edge events (CLK high after the edge),"
             " when \"!CLK\" = falling-edge events")
    L.append("   setup/hold tables are named after D's transition at the check: setup rise_constraint = D rises before"
             " the edge; hold rise_constraint = D rises after the edge while the captured 0 survives")
    L.append("   leakage: states entered in the order (from CLK=0 D=0) CLK+ D+ CLK- D- (D+) CLK+ D- CLK- D+;"
             " static states (!CLK, keeper loop closed): DC operating point with every cell node .nodeset to its"
             " value %.0f ns after entry; dynamic states (CLK, node E held by charge; their DC solution is another"
             " state): mean over %.0f..%.0f ns after entry; sum of V*I of VPWR, VPB, CLK, D sources; area from %s */" % (
                 LEAK_SETTLE_NS, LEAK_SETTLE_NS, LEAK_SETTLE_NS + LEAK_AVG_NS, area_src))
    n, m, c = len(SLEWS), len(LOADS), len(CSLEWS)
    L += library_open(corner, MAX_TRANSITION, [
        ("lu_table_template", "del_%dx%d" % (n, m), ("input_net_transition", n), ("total_output_net_capacitance", m)),
        ("lu_table_template", "vio_%dx%d" % (c, c), ("constrained_pin_transition", c), ("related_pin_transition", c)),
        ("power_lut_template", "pwr_o_%dx%d" % (n, m), ("input_transition_time", n), ("total_output_net_capacitance", m)),
        ("power_lut_template", "pwr_i_%d" % n, ("input_transition_time", n))])
    L.append("")
    L.append(I + 'cell ("%s") {' % cell)
    J = I * 2
    L.append(J + "area : %.4f;" % area)
    L.append(J + "cell_leakage_power : %s;" % (FMT_P % cell_leak))
    for w, v in lk.items():
        L += [J + "leakage_power () {", J + I + 'when : "%s";' % w, J + I + "value : %s;" % (FMT_P % v), J + "}"]
    L += [J + 'ff ("IQ", "IQN") {', J + I + 'next_state : "D";', J + I + 'clocked_on : "CLK";',
          J + I + 'clocked_on_also : "!CLK";', J + "}"]
    L += pg_pins(J)
    K = J + I

    def pin_power(tag_r, tag_f, when):
        rows_r = [pins["%s|%g" % (tag_r, s)]["energy"] for s in SLEWS]
        rows_f = [pins["%s|%g" % (tag_f, s)]["energy"] for s in SLEWS]
        return ([K + "internal_power () {", K + I + 'when : "%s";' % when]
                + table("rise_power", "pwr_i_%d" % n, SLEWS, None, rows_r, FMT_E, K + I)
                + table("fall_power", "pwr_i_%d" % n, SLEWS, None, rows_f, FMT_E, K + I) + [K + "}"])

    # CLK
    L += [J + 'pin ("CLK") {', K + 'direction : "input";', K + 'clock : "true";',
          K + 'related_power_pin : "VPWR";', K + 'related_ground_pin : "VGND";',
          K + "capacitance : %s;" % (FMT_C % max(c_rise_c, c_fall_c)),
          K + "rise_capacitance : %s;" % (FMT_C % c_rise_c), K + "fall_capacitance : %s;" % (FMT_C % c_fall_c),
          K + "max_transition : %s;" % (FMT_T % MAX_TRANSITION)]
    L += pin_power("c_rise_d0", "c_fall_d0", "!D&!Q") + pin_power("c_rise_d1", "c_fall_d1", "D&Q")
    L.append(J + "}")
    # D
    L += [J + 'pin ("D") {', K + 'direction : "input";',
          K + 'related_power_pin : "VPWR";', K + 'related_ground_pin : "VGND";',
          K + "capacitance : %s;" % (FMT_C % max(d_rise_c, d_fall_c)),
          K + "rise_capacitance : %s;" % (FMT_C % d_rise_c), K + "fall_capacitance : %s;" % (FMT_C % d_fall_c),
          K + "max_transition : %s;" % (FMT_T % MAX_TRANSITION)]
    L += pin_power("d_rise_c1", "d_fall_c1", "CLK") + pin_power("d_rise_c0", "d_fall_c0", "!CLK")
    for edge in ("rise", "fall"):
        for kind in ("setup", "hold"):
            L += [K + "timing () {", K + I + 'related_pin : "CLK";',
                  K + I + 'timing_type : "%s_%s";' % (kind, "rising" if edge == "rise" else "falling")]
            for nm in ("rise_constraint", "fall_constraint"):
                d = cons[(edge, kind, captured_of(kind, nm))]
                rows = [[d["%d|%d" % (i, j)]["value"] for j in range(c)] for i in range(c)]
                L += table(nm, "vio_%dx%d" % (c, c), CSLEWS, CSLEWS, rows, FMT_T, K + I)
            L.append(K + "}")
    L.append(J + "}")
    # Q
    L += [J + 'pin ("Q") {', K + 'direction : "output";', K + 'function : "IQ";',
          K + 'related_power_pin : "VPWR";', K + 'related_ground_pin : "VGND";',
          K + "max_capacitance : %s;" % (FMT_C % MAX_CAPACITANCE),
          K + "max_transition : %s;" % (FMT_T % MAX_TRANSITION)]
    for edge, pre, when in (("rising_edge", "r", "CLK"), ("falling_edge", "f", "!CLK")):
        L += [K + "timing () {", K + I + 'related_pin : "CLK";', K + I + 'timing_type : "%s";' % edge,
              K + I + 'timing_sense : "non_unate";']
        for nm, tag, key in (("cell_rise", "rise", "delay"), ("cell_fall", "fall", "delay"),
                             ("rise_transition", "rise", "tran"), ("fall_transition", "fall", "tran")):
            L += table(nm, "del_%dx%d" % (n, m), SLEWS, LOADS, grid("%s_%s" % (pre, tag), key), FMT_T, K + I)
        L.append(K + "}")
    for edge, pre, when in (("rising_edge", "r", "CLK"), ("falling_edge", "f", "!CLK")):
        L += [K + "internal_power () {", K + I + 'related_pin : "CLK";', K + I + 'when : "%s";' % when]
        L += table("rise_power", "pwr_o_%dx%d" % (n, m), SLEWS, LOADS, grid(pre + "_rise", "energy"), FMT_E, K + I)
        L += table("fall_power", "pwr_o_%dx%d" % (n, m), SLEWS, LOADS, grid(pre + "_fall", "energy"), FMT_E, K + I)
        L.append(K + "}")
    L.append(J + "}")
    L.append(I + "}")
    L.append("}")
    Path(path).write_text("\n".join(L) + "\n")


# ------------------------------------------------------------------------------------------------

def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--cell", default="detff")
    ap.add_argument("--netlist", required=True)
    ap.add_argument("--corner", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--rundir", default=None, help="run folders (default: <out dir>/runs)")
    ap.add_argument("--spec", default=None)
    a = ap.parse_args(argv)
    corner = slfspice.corner(a.corner, a.spec)
    out = Path(a.out).resolve()
    rundir = Path(a.rundir).resolve() if a.rundir else out.parent / "runs"
    if rundir.exists():
        shutil.rmtree(rundir)
    rundir.mkdir(parents=True)
    if a.cell != "detff":
        return main_combinational(a, corner, out, rundir)
    cellfile = rundir / "cell.sp"
    ports = slfspice.prepare_netlist(a.netlist, a.cell, cellfile)
    ctx = {"vdd": corner["vdd_v"], "rundir": rundir, "corner": corner, "cellfile": str(cellfile), "ports": ports,
           "cell": a.cell, "deck": make_deck(corner, str(cellfile), ports, a.cell)}
    tasks = []
    for edge in ("rise", "fall"):
        for kind in ("setup", "hold"):
            for new in (1, 0):
                tasks.append((task_constraint, (ctx, edge, kind, new)))
    tasks += [(task_delay, (ctx, s)) for s in reversed(SLEWS)]
    tasks += [(task_pins, (ctx,)), (task_leak, (ctx,))]
    t0 = time.time()
    results = [None] * len(tasks)
    with cf.ThreadPoolExecutor(max_workers=max(1, a.jobs)) as ex:
        futs = {ex.submit(f, *args): i for i, (f, args) in enumerate(tasks)}
        for fu in cf.as_completed(futs):
            results[futs[fu]] = fu.result()
    nl = netlist_name(a.netlist)
    out.parent.mkdir(parents=True, exist_ok=True)
    write_liberty(out, a.cell, corner, nl, results, a.netlist)
    return finish(a, out, rundir, {"corner": corner, "netlist": nl, "ports": ports, "results": results}, t0, len(tasks))


def netlist_name(netlist: str) -> str:
    try:
        return str(Path(netlist).resolve().relative_to(slfspice.ROOT))
    except ValueError:
        return netlist


def finish(a, out: Path, rundir: Path, raw: dict, t0: float, ntasks: int) -> int:
    raw.update({"seconds": round(time.time() - t0, 1), "jobs": a.jobs,
                "cpu_seconds": round(cpu_seconds(), 1)})
    (rundir / "raw.json").write_text(json.dumps(raw, indent=1, sort_keys=True))
    print("characterize: %s %s -> %s in %.0f s (%d tasks, %d jobs)" % (
        a.cell, a.corner, out, time.time() - t0, ntasks, a.jobs))
    return 0


def cpu_seconds() -> float:
    """CPU time of this process and its finished children (the ngspice runs): reported, never asserted."""
    r, c = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime + c.ru_utime + c.ru_stime


def main_combinational(a, corner: dict, out: Path, rundir: Path) -> int:
    """A combinational cell (cells/<cell>/cell.yaml kind: combinational): char/charcomb.py."""
    import charcomb
    ctx = charcomb.context(corner, a.cell, rundir, a.netlist)
    t0 = time.time()
    results = charcomb.run(ctx, a.jobs)
    nl = netlist_name(a.netlist)
    out.parent.mkdir(parents=True, exist_ok=True)
    charcomb.write_liberty(out, ctx, results, nl, a.netlist)
    raw = {"corner": corner, "netlist": nl, "ports": ctx["ports"], "results": results, "arcs": ctx["arcs"]}
    return finish(a, out, rundir, raw, t0, 6)


if __name__ == "__main__":
    sys.exit(main())
