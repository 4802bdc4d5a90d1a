#!/usr/bin/env python3
"""slicefabric independent bench: re-simulate a detff Liberty file and judge EVERY entry of every table.

    python3 char/verify.py --lib build/char/tt/detff__tt.lib --netlist cells/detff/detff.spice \
        --corner tt --out build/char/tt/verify.json [--jobs 2] [--sims build/char/tt/verify_sims.json]

Separate code from char/characterize.py (it imports none of its bench code): its own deck writer,
stimulus order, runner (ngspice batch decks with a .control block) and measurement methods.  What each
Liberty entry means is derived here from the Liberty definition, not from the characteriser:

  * every transient integrates with Gear (the characteriser: trapezoidal).
  * CLK->Q delay / transition (every point of every table): `meas trig/targ` on the CLK and Q waveforms
    (the characteriser uses `when` times against the analytic ramp midpoint), another edge order, longer
    gaps, 2 ps step limit.
  * internal energy (every point): a circuit integrator (F source into 1 pF sums the VPWR+VPB current:
    1 V = 1 pC); static current from the integrator's slope before the window, whose length is the Liberty
    header's definition (characteriser: `meas integ` and `meas avg`).  Input-pin energy at every slew.
  * pin capacitance: full-swing charge between settled states (the header's definition) from a
    quasi-static 2 ns ramp and a circuit integrator (characteriser: 0.17 ns ramp, `meas integ`).
  * setup / hold: Liberty names a constraint table after the transition of the constrained pin (D) at the
    check (constraint_meaning): setup rise_constraint = D rises before the CLK edge, so a 1 is captured;
    hold rise_constraint = D rises AFTER the edge, and the 0 captured by that edge must survive.  Every
    entry v of every table is checked by a bracket: the check passes with D at v + m and fails at v - m,
    m = max(LOOSE_REL * |v|, LOOSE_ABS) (so the simulated limit lies within the loose bound of v); at the
    table's diagonal (the tight set) a scan inside the bracket (SCAN_STAGES x SCAN_POINTS trials) finds the
    limit to judge the tight bound (characteriser: a bisection from fixed bounds).  A trial passes when
    the trig/targ CLK->Q delay is <= 1.10 x that of a reference with D far from the edge, Q's LAST 50 %
    crossing is its first after the edge, and Q ends within 10 % VDD of the captured value's rail.
  * leakage: static states (!CLK, per the header) by a long Gear transient (LEAK_HOLD_S) from this bench's
    own entry history, instantaneous current at its end (characteriser: .op with .nodeset); dynamic states
    (CLK high) by the header's entry order and instantaneous current at LEAK_AT_NS (characteriser: mean
    over a window, trapezoidal).

Verdict: every entry must be within the LOOSE bound (catches a factor of 2, a swapped edge or sense, min
for max); every entry of the TIGHT set (the diagonal of each 2-D table, every entry of 1-D tables and
scalars) must be within the TIGHT bound (5 % or 2 ps for times, whichever larger).  Energy floors scale
with the entries they judge: ENERGY_FLOOR x the largest simulated |entry| of the table.  Structure is
checked too.  Exit status 0 = pass, 1 = fail, 2 = error.

--sims keeps every simulated run keyed by its full stimulus (a memo): damaged copies of a Liberty file
re-simulate only the constraint brackets their changed values move.
"""
from __future__ import annotations

import argparse
import concurrent.futures as cf
import hashlib
import json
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
import libparse  # noqa: E402
import slfspice  # noqa: E402  (spec corner reader + .subckt port order only)

# kind -> (tight rel, tight abs, loose rel, loose abs); abs in the Liberty unit of the kind.  Energy has no
# fixed floor: ENERGY_FLOOR scales it to the table judged (see floors()).
TOL = {
    "time":   (0.05, 0.002, 0.10, 0.003),     # ns
    "cap":    (0.05, 0.00005, 0.10, 0.0001),  # pF
    "energy": (0.05, None, 0.15, None),       # pJ
    "leak":   (0.05, 0.005, 0.15, 0.01),      # nW
}
ENERGY_FLOOR = {"tight": 0.02, "loose": 0.04}   # x max |simulated entry| of the table
ENERGY_FLOOR_MIN = 2e-6                         # pJ: twice the Liberty file's printed resolution
LOOSE_REL, LOOSE_ABS = TOL["time"][2], TOL["time"][3]
PUSHOUT = 0.10
SCAN_STAGES = 2
SCAN_POINTS = 4          # per stage: the bracket / 25 after two stages (0.8 % of the entry, or 0.24 ps)
LEAK_HOLD_S = 0.5        # static states: long enough for node A to reach its DC value (~10 ms at tt)
LEAK_AT_NS = 25.0        # dynamic states: inside the header's 20..30 ns window
LEAK_OPTS = ".option reltol=1e-5 abstol=1e-15 vntol=1e-9"


class VerifyError(RuntimeError):
    pass


# ------------------------------------------------------------------------------------------------
# runner: batch decks, memoised per run

def s(t_ns: float) -> str:
    return "%.7e" % (t_ns * 1e-9)


def parse_meas(text: str) -> dict:
    res = {}
    for line in text.splitlines():
        m = re.match(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+]?\d[\d.]*(?:e[-+]?\d+)?)", line.strip().lower())
        if m:
            res[m.group(1)] = float(m.group(2))
    return res


class Runner:
    """Runs transients in ngspice batch decks (one .control block, many `tran`s), split over `jobs`
    processes.  A run is {'alter': [...], 'tran': (tmax_ns, tstop_ns), 'meas': [...]} whose measurement
    names start with `{K}`; its result is {name without the prefix: value}.  Results are memoised by
    (deck body, stimulus, measurements).  A run that does not reach its end (ngspice aborts some with
    "timestep too small" at PWL corners) is repeated with its step limit x0.7, at most twice."""

    def __init__(self, rundir: Path, jobs: int, memo: dict, probe: str = "q", chunk: int | None = None):
        """chunk: at most this many runs a deck (more decks than jobs, so that concurrent run()s share the
        processes evenly); None: one deck a job."""
        self.rundir, self.jobs, self.memo, self.probe, self.chunk = rundir, max(1, jobs), memo, probe, chunk
        self.n = 0
        self.lock = threading.Lock()
        self.slots = threading.BoundedSemaphore(self.jobs)   # ngspice processes at once, over concurrent run()s
        self.simulated = 0

    @staticmethod
    def key(body: list[str], run: dict) -> str:
        return hashlib.sha256(json.dumps([body, run["alter"], run["tran"], run["meas"]]).encode()).hexdigest()[:24]

    def _deck(self, name: str, body: list[str], runs: list[dict]) -> dict:
        d = self.rundir / name
        d.mkdir(parents=True, exist_ok=True)
        ctl = [".control", "set num_threads=1"]
        for n, r in enumerate(runs):
            ctl += ["destroy all"] + r["alter"]
            ctl.append("tran %s %s 0 %s" % (s(r["tran"][0]), s(r["tran"][1]), s(r["tran"][0])))
            ctl += [m.replace("{K}", "r%d_" % n) for m in r["meas"]]
            ctl.append("meas tran r%d_zzend find v(%s) at=%s" % (n, self.probe, s(r["tran"][1] * 0.99999)))
        (d / "deck.cir").write_text("\n".join(body + ctl + ["quit", ".endc", ".end", ""]))
        env = dict(os.environ, OMP_NUM_THREADS="1")
        with self.slots:
            p = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=d, capture_output=True, text=True, env=env)
        (d / "ngspice.log").write_text(p.stdout + p.stderr)
        res = parse_meas(p.stdout + p.stderr)
        if p.returncode != 0 and not res:
            raise VerifyError(f"ngspice failed in {d}")
        out = {}
        for n in range(len(runs)):
            pre = "r%d_" % n
            if pre + "zzend" in res:
                out[n] = {k[len(pre):]: v for k, v in res.items() if k.startswith(pre) and k != pre + "zzend"}
        return out

    def run(self, name: str, body: list[str], runs: list[dict]) -> list[dict]:
        keys = [self.key(body, r) for r in runs]
        todo = sorted({k: i for i, k in enumerate(keys) if k not in self.memo}.values())
        attempt = 0
        while todo and attempt < 3:
            nparts = self.jobs if not self.chunk else max(self.jobs, -(-len(todo) // self.chunk))
            parts = [todo[i::nparts] for i in range(nparts) if todo[i::nparts]]
            with self.lock:
                base = self.n
                self.n += len(parts)
                self.simulated += len(todo)
            scale = 0.7 ** attempt

            def one(ip):
                i, part = ip
                rr = [dict(runs[n], tran=(runs[n]["tran"][0] * scale, runs[n]["tran"][1])) for n in part]
                return part, self._deck("%s_%d" % (name, base + i), body, rr)
            with cf.ThreadPoolExecutor(max_workers=len(parts)) as ex:
                for part, got in ex.map(one, enumerate(parts)):
                    for j, n in enumerate(part):
                        if j in got:
                            self.memo[keys[n]] = got[j]
            todo = [n for n in todo if keys[n] not in self.memo]
            attempt += 1
        if todo:
            raise VerifyError(f"{name}: {len(todo)} runs did not finish after two retries ({self.rundir})")
        return [self.memo[k] for k in keys]


class Pwl:
    def __init__(self, v):
        self.p = [(0.0, v)]
        self.v = v

    def to(self, t_start: float, full: float, v):
        assert t_start > self.p[-1][0] + 1e-9, (t_start, self.p[-1])
        self.p += [(t_start, self.v), (t_start + full, v)]
        self.v = v

    def vec(self, tend):
        pts = self.p + [(tend + 5.0, self.v)]
        return " ".join("%.7e %.6e" % (t * 1e-9, v) for t, v in pts)


class Bench:
    """The verifier's own netlist around the cell: sensed supplies and a charge integrator."""

    def __init__(self, corner: dict, cellfile: Path, ports: list[str], cell: str):
        self.vdd = corner["vdd_v"]
        self.head = [
            "* slicefabric independent bench (verify.py)",
            '.lib "%s" %s' % (corner["spice_lib"], corner["models"]),
            '.include "%s"' % cellfile,
            ".temp %g" % corner["temp_c"],
            ".option method=gear",     # the characteriser integrates trapezoidally
            "VSUP vsup 0 %g" % self.vdd,
            "VSP vsup vpwr 0",
            "VSB vsup vpb 0",
            "VGND vgnd 0 0",
            "VNB vnb 0 0",
            "FA 0 qacc VSP 1",
            "FB 0 qacc VSB 1",
            "CACC qacc 0 1p",
            ".ic v(qacc)=0",
            slfspice.instance_line(ports, cell, "XV"),
        ]

    def deck(self, extra: list[str]) -> list[str]:
        return self.head + extra

    def std(self, extra: list[str] = ()) -> list[str]:
        return self.deck(["VCK clk 0 pwl(0 0 1 0)", "VDD_IN d 0 pwl(0 0 1 0)", "CQ q 0 1f"] + list(extra))


def stim(c: Pwl, d: Pwl, tend: float, load: float | None = None) -> list[str]:
    a = ["alter @vck[pwl] = [ %s ]" % c.vec(tend), "alter @vdd_in[pwl] = [ %s ]" % d.vec(tend)]
    if load is not None:
        a.append("alter @cq[capacitance] = %.6e" % (load * 1e-12))
    return a


def energy_meas(tag: str, w0: float, w1: float) -> list[str]:
    return ["meas tran {K}%s_qa find v(qacc) at=%s" % (tag, s(w0)),
            "meas tran {K}%s_qb find v(qacc) at=%s" % (tag, s(w1)),
            "meas tran {K}%s_qc find v(qacc) at=%s" % (tag, s(w0 - 0.2))]


def energy_of(r: dict, tag: str, w0: float, w1: float, vdd: float) -> float:
    q = r[tag + "_qb"] - r[tag + "_qa"]                       # pC
    static = (r[tag + "_qa"] - r[tag + "_qc"]) / 0.2          # pC per ns, before the window
    return vdd * (q - static * (w1 - w0))


# ------------------------------------------------------------------------------------------------
# CLK->Q delay, transition and internal energy: every (slew, load) point

def delay_job(b: Bench, rn: Runner, points: list[tuple]) -> dict:
    vdd = b.vdd
    runs, plans = [], []
    for slew, load in points:
        rc, rd = slew / 0.6, 0.05 / 0.6
        wlen = 0.5 + 1.5 * rc + 150.0 * load * (1.8 / vdd) ** 2     # energy window (Liberty header)
        gap = max(1.2 + 2 * rc + 150.0 * load * (1.8 / vdd) ** 2, wlen + 0.5)
        c, d = Pwl(vdd), Pwl(vdd)
        t = 0.3
        # CLK high, D high; edges F R F R F R F with D = 1 0 0 1 0 0 1
        seq = [(1, None), (0, "r_fall"), (0, None), (1, "r_rise"), (0, "f_fall"), (0, None), (1, "f_rise")]
        meas, plan = [], []
        clk = 1
        for dv, tag in seq:
            if (d.v > vdd / 2) != bool(dv):
                d.to(t, rd, dv * vdd)
                t += rd + 1.0
            clk = 1 - clk
            c.to(t, rc, clk * vdd)
            if tag:
                qd = "rise" if tag.endswith("rise") else "fall"
                cd = "rise" if clk else "fall"
                td = s(t - 0.01)
                lo, hi = (0.2, 0.8) if qd == "rise" else (0.8, 0.2)
                meas += ["meas tran {K}%s_dly trig v(clk) val=%.6f %s=1 td=%s targ v(q) val=%.6f %s=1 td=%s" % (
                    tag, vdd / 2, cd, td, vdd / 2, qd, td),
                    "meas tran {K}%s_tr trig v(q) val=%.6f %s=1 td=%s targ v(q) val=%.6f %s=1 td=%s" % (
                    tag, vdd * lo, qd, td, vdd * hi, qd, td)]
                meas += energy_meas(tag, t - 0.02, t + wlen)
                plan.append((tag, t - 0.02, t + wlen))
            t += gap
        runs.append({"alter": stim(c, d, t, load), "tran": (0.002, t), "meas": meas})
        plans.append((slew, load, plan))
    out = []
    for (slew, load, plan), r in zip(plans, rn.run("delay", b.std(), runs)):
        for tag, w0, w1 in plan:
            if tag + "_dly" not in r or tag + "_tr" not in r:
                raise VerifyError(f"delay point slew {slew} load {load}: no Q transition at {tag}")
            e = energy_of(r, tag, w0, w1, vdd)
            if tag.endswith("rise"):
                e -= load * vdd * vdd
            out.append({"slew": slew, "load": load, "tag": tag, "delay": r[tag + "_dly"] * 1e9,
                        "tran": r[tag + "_tr"] * 1e9, "energy": e})
    return {"kind": "delay", "data": out}


# ------------------------------------------------------------------------------------------------
# Input pins: energy at every slew; capacitance by a quasi-static ramp

PIN_SEQ = [  # (source, tag) -- CLK low, D high at t = 0
    ("c", None), ("c", "c_fall_d1"), ("c", "c_rise_d1"), ("d", "d_fall_c1"), ("d", "d_rise_c1"),
    ("d", None), ("c", None), ("d", "d_rise_c0"), ("d", "d_fall_c0"), ("c", "c_rise_d0"), ("c", "c_fall_d0")]


def pin_energy_job(b: Bench, rn: Runner, slews: list[float]) -> dict:
    vdd = b.vdd
    runs, plans = [], []
    for slew in slews:
        full = slew / 0.6
        wlen = 1.0 + 1.5 * full                      # energy window (Liberty header)
        gap = max(1.2 + 2 * full, wlen + 1.2)
        w = {"c": Pwl(0.0), "d": Pwl(vdd)}
        t, meas, plan = 0.3, [], []
        for src, tag in PIN_SEQ:
            w[src].to(t, full, 0.0 if w[src].v > vdd / 2 else vdd)
            if tag:
                meas += energy_meas(tag, t - 0.02, t + wlen)
                plan.append((tag, t - 0.02, t + wlen))
            t += gap
        runs.append({"alter": stim(w["c"], w["d"], t), "tran": (0.002, t), "meas": meas})
        plans.append((slew, plan))
    out = []
    body = b.deck(["VCK clk 0 pwl(0 0 1 0)", "VDD_IN d 0 pwl(0 0 1 0)", "CQ q 0 0.5f"])
    for (slew, plan), r in zip(plans, rn.run("pin_energy", body, runs)):
        for tag, w0, w1 in plan:
            out.append({"slew": slew, "tag": tag, "energy": energy_of(r, tag, w0, w1, vdd)})
    return {"kind": "pin_energy", "data": out}


CAP_RAMP_NS = 2.0         # quasi-static ramp of the pin under test (the characteriser ramps in 0.17 ns)


def cap_job(b: Bench, rn: Runner) -> dict:
    """Pin capacitance as the full-swing charge between settled states, measured with a slow ramp and
    a circuit integrator on the pin source (F source into 1 pF: 1 V = 1 pC), C = |Q| / VDD.  One run per
    (pin, direction, state of the other input); the states are set by clocking D into Q first."""
    vdd = b.vdd
    cases = [("d", "rise", "c1"), ("d", "rise", "c0"), ("d", "fall", "c1"), ("d", "fall", "c0"),
             ("c", "rise", "d0"), ("c", "rise", "d1"), ("c", "fall", "d0"), ("c", "fall", "d1")]
    full = 0.1 / 0.6
    out = []
    for pin_name in ("c", "d"):
        runs, plan = [], []
        for pin, dirn, st in [x for x in cases if x[0] == pin_name]:
            c, d = Pwl(0.0), Pwl(0.0)
            dval = int(st == "d1") if pin == "c" else 0
            if dval:
                d.to(0.3, full, vdd)
            c.to(1.0, full, vdd)                       # capture D, twice
            c.to(2.0, full, 0.0)
            t = 3.0
            if pin == "d" and st == "c1":
                c.to(t, full, vdd)
                t += 1.0
            if pin == "c" and dirn == "fall":
                c.to(t, full, vdd)
                t += 1.0
            if pin == "d" and dirn == "fall":
                d.to(t, full, vdd)
                t += 1.0
            t0 = t + 1.0                               # ramp start of the measured transition
            drv = c if pin == "c" else d
            drv.to(t0, CAP_RAMP_NS, 0.0 if drv.v > vdd / 2 else vdd)
            other = d if pin == "c" else c
            w0, w1 = t0 - 0.1, t0 + CAP_RAMP_NS + 1.5
            tend = w1 + 0.1
            runs.append({"alter": ["alter @vpin[pwl] = [ %s ]" % drv.vec(tend),
                                   "alter @vother[pwl] = [ %s ]" % other.vec(tend)],
                         "tran": (0.004, tend),
                         "meas": ["meas tran {K}a find v(pacc) at=%s" % s(w0),
                                  "meas tran {K}a0 find v(pacc) at=%s" % s(w0 - 0.4),
                                  "meas tran {K}b find v(pacc) at=%s" % s(w1)]})
            plan.append((pin, dirn, st, w0, w1))
        base = [ln for ln in b.deck([]) if not ln.startswith("XV ")]
        inst = [ln for ln in b.deck([]) if ln.startswith("XV ")][0].split()
        me, oth = ("clk", "d") if pin_name == "c" else ("d", "clk")
        nets = ["pin" if x == me else "pother" if x == oth else x for x in inst[1:-1]]
        body = base + [" ".join([inst[0]] + nets + [inst[-1]]),
                       "VPIN pdrv 0 pwl(0 0 1 0)", "VPS pdrv pin 0", "VOTHER pother 0 pwl(0 0 1 0)",
                       "FP 0 pacc VPS 1", "CP pacc 0 1p", ".ic v(pacc)=0", "CQ q 0 0.5f"]
        for r, (pin, dirn, st, w0, w1) in zip(rn.run("cap_" + pin_name, body, runs), plan):
            slope = (r["a"] - r["a0"]) / 0.4
            q = r["b"] - r["a"] - slope * (w1 - w0)
            out.append({"pin": "CLK" if pin == "c" else "D", "dir": dirn, "state": st, "cap": abs(q) / vdd})
    return {"kind": "cap", "data": out}


# ------------------------------------------------------------------------------------------------
# Setup / hold: what a table means (from the Liberty definition), bracket checks, scans

def constraint_meaning(timing_type: str, table: str) -> dict:
    """The check a constraint table describes.  Liberty: a constraint table is named after the transition
    of the constrained pin (D) at the check.  Setup: D's transition before the edge, so the value it
    brings is captured.  Hold: D's transition after the edge; the value D had at the edge (the opposite
    of where it goes) is captured and must survive.  x = how long before (setup) / after (hold) the CLK
    50 % point D crosses 50 %; a larger x is always the easier check."""
    kind, _, edge = timing_type.partition("_")
    if kind not in ("setup", "hold") or edge not in ("rising", "falling"):
        raise VerifyError(f"not a constraint timing_type: {timing_type}")
    d_rises = table == "rise_constraint"
    captured = (1 if d_rises else 0) if kind == "setup" else (0 if d_rises else 1)
    return {"kind": kind, "clk": "rise" if edge == "rising" else "fall", "captured": captured}


def cons_trial(vdd: float, mean: dict, dslew: float, cslew: float, x: float, cload: float) -> dict:
    rc, rd = cslew / 0.6, dslew / 0.6
    new, old = mean["captured"], 1 - mean["captured"]
    lvl_after = 1 if mean["clk"] == "rise" else 0
    c, d = Pwl((1 - lvl_after) * vdd), Pwl(old * vdd)
    far = 1.6 + rc / 2 + rd * 1.5
    c.to(0.3, rc, lvl_after * vdd)                           # same-type edge: captures old
    c.to(0.3 + rc + 0.8, rc, (1 - lvl_after) * vdd)          # opposite edge: captures old again
    t1 = 0.3 + 2 * rc + 1.6 + far + rd + rc / 2              # measured edge, 50 % point
    c.to(t1 - rc / 2, rc, lvl_after * vdd)
    if mean["kind"] == "setup" or x is None:                 # x None: the reference, D far before the edge
        x = far if x is None else x
        d.to(t1 - x - rd / 2, rd, new * vdd)
        tend = t1 + max(rc / 2, -x + rd / 2) + 2.0 * (1.8 / vdd) ** 2
    else:
        d.to(t1 - far - rd / 2, rd, new * vdd)
        d.to(t1 + x - rd / 2, rd, old * vdd)
        tend = t1 + max(rc / 2, x + rd / 2) + 2.0 * (1.8 / vdd) ** 2
    qd = "rise" if new else "fall"
    cd = "rise" if lvl_after else "fall"
    td = s(t1 - rc / 2 - 0.001)
    meas = ["meas tran {K}d trig v(clk) val=%.6f %s=1 td=%s targ v(q) val=%.6f %s=1 td=%s" % (
        vdd / 2, cd, td, vdd / 2, qd, td),
        "meas tran {K}f when v(q)=%.6f cross=1 td=%s" % (vdd / 2, td),
        "meas tran {K}l when v(q)=%.6f cross=last td=%s" % (vdd / 2, td),
        "meas tran {K}e find v(q) at=%s" % s(tend)]
    return {"alter": stim(c, d, tend, cload), "tran": (0.004, tend + 0.2), "meas": meas}


def x_limits(dslew: float, cslew: float) -> tuple[float, float]:
    """Range of x this bench can place D at (the stimulus's timeline)."""
    rc, rd = cslew / 0.6, dslew / 0.6
    return -(rc / 2 + rd / 2 + 1.0), 1.4 + rc / 2 + rd / 2


def cons_judge(r: dict, vdd: float, new: int, dref: float | None) -> tuple[bool, float | None]:
    if "d" not in r:
        return False, None
    dly = r["d"] * 1e9
    one = "f" in r and "l" in r and abs(r["l"] - r["f"]) < 1e-12
    endok = abs(r.get("e", -9) - new * vdd) <= 0.1 * vdd
    return (dref is None or dly <= (1 + PUSHOUT) * dref) and one and endok, dly


def cons_check(b: Bench, rn: Runner, entries: list[dict], cload: float) -> list[dict]:
    """entries: {'tt', 'tb', 'i', 'j', 'ds', 'cs', 'lib', 'tight'}.  Bracket every entry; scan the tight set."""
    vdd = b.vdd
    body = b.std()
    runs = []
    for e in entries:
        e["mean"] = constraint_meaning(e["tt"], e["tb"])
        e["m"] = max(LOOSE_REL * abs(e["lib"]), LOOSE_ABS)
        lo_lim, hi_lim = x_limits(e["ds"], e["cs"])
        e["a"], e["b"] = e["lib"] - e["m"], e["lib"] + e["m"]
        if e["a"] < lo_lim or e["b"] > hi_lim:
            raise VerifyError(f"{e['tt']} {e['tb']} [{e['i']}][{e['j']}] = {e['lib']} ns is outside the range "
                              f"this bench can place D at ({lo_lim:.3f} .. {hi_lim:.3f} ns)")
        # the reference (D far before the edge, same capture) is one run for setup and hold alike
        ref_mean = dict(e["mean"], kind="setup")
        runs += [cons_trial(vdd, ref_mean, e["ds"], e["cs"], None, cload)]
        runs += [cons_trial(vdd, e["mean"], e["ds"], e["cs"], x, cload) for x in (e["a"], e["b"])]
    res = rn.run("cons_bracket", body, runs)
    for n, e in enumerate(entries):
        r_ref, r_a, r_b = res[3 * n: 3 * n + 3]
        ok, e["dref"] = cons_judge(r_ref, vdd, e["mean"]["captured"], None)
        if not ok:
            raise VerifyError(f"{e['tt']} {e['tb']} ds={e['ds']} cs={e['cs']}: reference run does not capture")
        pass_a = cons_judge(r_a, vdd, e["mean"]["captured"], e["dref"])[0]
        pass_b = cons_judge(r_b, vdd, e["mean"]["captured"], e["dref"])[0]
        e["loose"] = pass_b and not pass_a
        e["bracket"] = {"pass_at_lib_plus_m": pass_b, "fail_at_lib_minus_m": not pass_a}
        e["sim"] = None
    scan = [e for e in entries if e["tight"] and e["loose"]]
    for stage in range(SCAN_STAGES):
        runs, xs_all = [], []
        for e in scan:
            xs = [e["a"] + (e["b"] - e["a"]) * k / (SCAN_POINTS + 1) for k in range(1, SCAN_POINTS + 1)]
            xs_all.append(xs)
            runs += [cons_trial(vdd, e["mean"], e["ds"], e["cs"], x, cload) for x in xs]
        res = rn.run("cons_scan%d" % stage, body, runs)
        for n, (e, xs) in enumerate(zip(scan, xs_all)):
            ok = [cons_judge(r, vdd, e["mean"]["captured"], e["dref"])[0]
                  for r in res[n * SCAN_POINTS:(n + 1) * SCAN_POINTS]]
            pts = [(e["a"], False)] + list(zip(xs, ok)) + [(e["b"], True)]
            first_pass = min(k for k, (_, p) in enumerate(pts) if p)
            last_fail = max(k for k, (_, p) in enumerate(pts[:first_pass]) if not p)
            e["a"], e["b"] = pts[last_fail][0], pts[first_pass][0]
    for e in scan:
        e["sim"] = e["b"]                         # the passing end, as the Liberty definition states
    return entries


# ------------------------------------------------------------------------------------------------
# Leakage

# Dynamic (CLK high) states: the header's entry order is part of their definition (their leakage depends
# on how long node E has held its charge): from CLK=0, D=0: CLK+ D+ CLK- D- (D+) CLK+ D- CLK- D+.
LEAK_ORDER = [  # (toggle, state after as (CLK, D, Q))
    ("c", (1, 0, 0)), ("d", (1, 1, 0)), ("c", (0, 1, 1)), ("d", (0, 0, 1)),
    ("d", None), ("c", (1, 1, 1)), ("d", (1, 0, 1)), ("c", (0, 0, 0)), ("d", (0, 1, 0))]


def when_of(c: int, d: int, q: int) -> str:
    return "&".join([("" if c else "!") + "CLK", ("" if d else "!") + "D", ("" if q else "!") + "Q"])


def leak_job(b: Bench, rn: Runner) -> dict:
    vdd = b.vdd
    body = b.std([LEAK_OPTS])
    cur = ["vsp", "vsb", "vck", "vdd_in"]
    # dynamic states: the header's order, instantaneous current LEAK_AT_NS after entry
    c, d = Pwl(0.0), Pwl(0.0)
    t, meas, keys = 0.3, [], []
    for src, state in LEAK_ORDER:
        w = c if src == "c" else d
        w.to(t, 0.1, 0.0 if w.v > vdd / 2 else vdd)
        if state:
            t += LEAK_AT_NS
            if state[0] == 1:
                k = "l%d%d%d" % state
                meas += ["meas tran {K}%s_%s find i(%s) at=%s" % (k, n, n, s(t)) for n in cur]
                meas.append("meas tran {K}%s_q find v(q) at=%s" % (k, s(t)))
                keys.append((k, state))
        t += 1.0
    runs = [{"alter": stim(c, d, t), "tran": (0.05, t + 0.1), "meas": meas}]
    # static states: this bench's own history (capture q on a rising and a falling edge, then D -> d),
    # then LEAK_HOLD_S with the clock low; instantaneous current at the end
    static = [(0, dv, q) for q in (0, 1) for dv in (0, 1)]
    hold_ns = LEAK_HOLD_S * 1e9
    for st in static:
        _, dv, q = st
        c, d = Pwl(0.0), Pwl(0.0)
        if q:
            d.to(0.3, 0.1, vdd)
        c.to(1.5, 0.1, vdd)
        c.to(3.0, 0.1, 0.0)
        if dv != q:
            d.to(4.5, 0.1, dv * vdd)
        tend = 6.0 + hold_ns
        k = "s%d%d%d" % st
        runs.append({"alter": stim(c, d, tend), "tran": (hold_ns / 400, tend),
                     "meas": ["meas tran {K}%s_%s find i(%s) at=%s" % (k, n, n, s(tend * 0.9999)) for n in cur]
                     + ["meas tran {K}%s_q find v(q) at=%s" % (k, s(tend * 0.9999))]})
        keys.append((k, st))
    res = rn.run("leak", body, runs)
    r = dict(res[0])
    for x in res[1:]:
        r.update(x)
    out = []
    for k, (cl, dv, q) in keys:
        if (r[k + "_q"] > vdd / 2) != bool(q) or abs(r[k + "_q"] - q * vdd) > 0.1 * vdd:
            raise VerifyError(f"leakage run: Q={r[k + '_q']:.3f} V, not in state {k}")
        p = vdd * (r[k + "_vsp"] + r[k + "_vsb"]) - vdd * (cl * r[k + "_vck"] + dv * r[k + "_vdd_in"])
        out.append({"when": when_of(cl, dv, q), "leak": p * 1e9, "static": cl == 0})
    return {"kind": "leak", "data": out}


# ------------------------------------------------------------------------------------------------
# Liberty side

def lib_structure(cell, header: str) -> list[str]:
    errs = []
    q = cell.group("pin", "Q")
    arcs = [t for t in q.groups_of("timing") if t.attr("related_pin") == "CLK"]
    types = sorted(t.attr("timing_type") for t in arcs)
    if types != ["falling_edge", "rising_edge"]:
        errs.append(f"pin Q CLK arcs have timing_type {types}, expected one rising_edge and one falling_edge")
    for t in arcs:
        for tb in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            if not t.has(tb):
                errs.append(f"{t.attr('timing_type')} arc lacks {tb}")
    d = cell.group("pin", "D")
    ctypes = sorted(t.attr("timing_type") for t in d.groups_of("timing"))
    if ctypes != ["hold_falling", "hold_rising", "setup_falling", "setup_rising"]:
        errs.append(f"pin D constraint types {ctypes}")
    for t in d.groups_of("timing"):
        for tb in ("rise_constraint", "fall_constraint"):
            if not t.has(tb):
                errs.append(f"{t.attr('timing_type')} lacks {tb}")
    if not cell.has("ff"):
        errs.append("no ff group")
    else:
        ff = cell.group("ff")
        co, coa = ff.attr("clocked_on"), ff.attr("clocked_on_also")
        if not (co and coa and {co.replace(" ", ""), coa.replace(" ", "")} == {"CLK", "!CLK"}):
            errs.append(f"ff group is not double-edge: clocked_on={co} clocked_on_also={coa}")
    whens = sorted(lp.attr("when") for lp in cell.groups_of("leakage_power"))
    if len(whens) != 8 or len(set(whens)) != 8:
        errs.append(f"leakage_power states {whens}")
    if "static states (!CLK" not in header:
        errs.append("header does not define the static leakage states as !CLK")
    ips = [(g.attr("when"), g.attr("related_pin")) for g in q.groups_of("internal_power")]
    if sorted(ips) != [("!CLK", "CLK"), ("CLK", "CLK")]:
        errs.append(f"pin Q internal_power groups {ips}")
    return errs


def judge(comps: list[dict]) -> None:
    """Fill tight/loose of each comparison; energy floors scale with the group's largest |sim| entry."""
    emax = {}
    for c in comps:
        if c["kind"] == "energy" and c["sim"] is not None:
            emax[c["table"]] = max(emax.get(c["table"], 0.0), abs(c["sim"]))
    for c in comps:
        if c["sim"] is None:              # constraint checked by its bracket only
            c["err"] = c["err_rel"] = None
            continue
        tr, ta, lr, la = TOL[c["kind"]]
        if c["kind"] == "energy":
            ta = max(ENERGY_FLOOR["tight"] * emax[c["table"]], ENERGY_FLOOR_MIN)
            la = max(ENERGY_FLOOR["loose"] * emax[c["table"]], ENERGY_FLOOR_MIN)
        err = c["lib"] - c["sim"]
        c["err"], c["err_rel"] = err, err / max(abs(c["sim"]), 1e-30)
        c["floor"] = [ta, la]
        c["tight"] = abs(err) <= max(tr * abs(c["sim"]), ta)
        if "loose" not in c:
            c["loose"] = abs(err) <= max(lr * abs(c["sim"]), la)


EXPECTED = ({"%s %s" % (e, t) for e in ("rising_edge", "falling_edge")
             for t in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
            | {"%s_%s %s_constraint" % (k, e, s_) for k in ("setup", "hold") for e in ("rising", "falling")
               for s_ in ("rise", "fall")})


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="independent bench for a Liberty file (detff, or a combinational cell)")
    ap.add_argument("--lib", required=True)
    ap.add_argument("--netlist", required=True)
    ap.add_argument("--corner", required=True)
    ap.add_argument("--cell", default="detff")
    ap.add_argument("--out", required=True)
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--rundir", default=None)
    ap.add_argument("--sims", default=None, help="memo of simulated runs (JSON), reused when the netlist and "
                    "verify.py are unchanged")
    a = ap.parse_args(argv)
    t_start = time.time()
    out = Path(a.out).resolve()
    rundir = Path(a.rundir).resolve() if a.rundir else out.parent / ("verify_runs_" + out.stem)
    if out.exists():
        out.unlink()
    verdict = {"lib": a.lib, "netlist": a.netlist, "corner": a.corner, "passed": False,
               "tolerances": {k: dict(zip(("tight_rel", "tight_abs", "loose_rel", "loose_abs"), v)) for k, v in TOL.items()},
               "energy_floor": ENERGY_FLOOR, "structure_errors": [], "comparisons": [], "groups": {}, "failures": []}
    try:
        lib = libparse.read(a.lib)
        header = Path(a.lib).read_text()[:6000]
        corner = slfspice.corner(a.corner)
        if lib.name != corner["libname"]:
            verdict["structure_errors"].append(f"library name {lib.name} != {corner['libname']}")
        cell = lib.group("cell", a.cell)
        if not cell.has("ff"):
            combinational(a, verdict, lib, cell, corner, header, rundir)
            return finish(a, out, verdict, t_start)
        verdict["structure_errors"] += lib_structure(cell, header)
        m = re.search(r"Q load ([\d.]+) pF", header)
        if not m:
            raise VerifyError("the Liberty header states no Q load of the setup/hold searches")
        cload = float(m.group(1))
        q = cell.group("pin", "Q")
        arcs_all = [t for t in q.groups_of("timing") if t.attr("related_pin") == "CLK"]
        t0 = libparse.table(arcs_all[0].group("cell_rise"))
        sl, ld = t0["index_1"], t0["index_2"]
        dpoints = [(x, y) for x in sl for y in ld]
        dpin = cell.group("pin", "D")
        dcons = dpin.groups_of("timing")
        pin_slews = sorted({x for p in ("CLK", "D") for g in cell.group("pin", p).groups_of("internal_power")
                            for x in libparse.table(g.group("rise_power"))["index_1"]})

        memo = Memo(a, corner)
        bench, rn = setup(a, corner, rundir, memo, None, "q")
        results = [delay_job(bench, rn, dpoints), pin_energy_job(bench, rn, pin_slews), cap_job(bench, rn),
                   leak_job(bench, rn)]
        entries = []
        for g in dcons:
            for tb in ("rise_constraint", "fall_constraint"):
                if not g.has(tb):
                    continue
                tab = libparse.table(g.group(tb))
                for i, ds in enumerate(tab["index_1"]):
                    for j, cs in enumerate(tab["index_2"]):
                        entries.append({"tt": g.attr("timing_type"), "tb": tb, "i": i, "j": j, "ds": ds, "cs": cs,
                                        "lib": tab["values"][i][j], "tight": i == j})
        cons = cons_check(bench, rn, entries, cload)
        memo.save(verdict, rn)

        comps = verdict["comparisons"]

        def add(group, kind, lib_v, sim_v, point, tight, table=None, **kw):
            comps.append(dict({"group": group, "kind": kind, "lib": lib_v, "sim": sim_v, "point": point,
                               "in_tight_set": tight, "table": table or group}, **kw))

        for r in results:
            if r["kind"] == "delay":
                for p in r["data"]:
                    edge = "rising_edge" if p["tag"].startswith("r_") else "falling_edge"
                    sense = p["tag"][2:]
                    i, j = sl.index(p["slew"]), ld.index(p["load"])
                    for arc in [t for t in arcs_all if t.attr("timing_type") == edge]:
                        for tb, key in (("cell_" + sense, "delay"), (sense + "_transition", "tran")):
                            add("%s %s" % (edge, tb), "time", libparse.table(arc.group(tb))["values"][i][j],
                                p[key], [p["slew"], p["load"]], i == j)
                    ip = [g for g in q.groups_of("internal_power")
                          if g.attr("when") == ("CLK" if edge == "rising_edge" else "!CLK")]
                    if ip:
                        tab = libparse.table(ip[0].group(sense + "_power"))
                        add("Q internal_power %s %s_power" % (edge, sense), "energy", tab["values"][i][j],
                            p["energy"], [p["slew"], p["load"]], i == j)
            elif r["kind"] == "pin_energy":
                for p in r["data"]:
                    pn = "CLK" if p["tag"].startswith("c_") else "D"
                    sense = "rise" if "_rise_" in p["tag"] else "fall"
                    when = {"d0": "!D&!Q", "d1": "D&Q", "c1": "CLK", "c0": "!CLK"}[p["tag"][-2:]]
                    g = [x for x in cell.group("pin", pn).groups_of("internal_power") if x.attr("when") == when]
                    if not g:
                        verdict["structure_errors"].append(f"pin {pn} has no internal_power when {when}")
                        continue
                    tab = libparse.table(g[0].group(sense + "_power"))
                    add("%s internal_power when %s %s_power" % (pn, when, sense), "energy",
                        tab["values"][0][tab["index_1"].index(p["slew"])], p["energy"], [p["slew"]], True)
            elif r["kind"] == "cap":
                worst = {}
                for p in r["data"]:
                    key = (p["pin"], p["dir"])
                    worst[key] = max(worst.get(key, 0.0), p["cap"])
                for (pn, dr), v in sorted(worst.items()):
                    add("%s %s_capacitance" % (pn, dr), "cap", float(cell.group("pin", pn).attr(dr + "_capacitance")),
                        v, [], True)
                for pn in ("CLK", "D"):
                    add("%s capacitance" % pn, "cap", float(cell.group("pin", pn).attr("capacitance")),
                        max(worst[(pn, "rise")], worst[(pn, "fall")]), [], True)
            elif r["kind"] == "leak":
                lk = {lp.attr("when"): float(lp.attr("value")) for lp in cell.groups_of("leakage_power")}
                for p in r["data"]:
                    if p["when"] not in lk:
                        verdict["structure_errors"].append(f"no leakage_power when {p['when']}")
                        continue
                    add("leakage_power %s" % ("static" if p["static"] else "dynamic"), "leak", lk[p["when"]],
                        p["leak"], [p["when"]], True)
                mean = sum(p["leak"] for p in r["data"]) / len(r["data"])
                add("cell_leakage_power", "leak", float(cell.attr("cell_leakage_power")), mean, [], True)
        for e in cons:
            add("%s %s" % (e["tt"], e["tb"]), "time", e["lib"], e["sim"], [e["ds"], e["cs"]], e["tight"],
                loose=e["loose"], bracket=e["bracket"], check=e["mean"])
        summarise(verdict, EXPECTED)
    except (VerifyError, libparse.LibertyError, ValueError, KeyError, StopIteration, IndexError) as e:
        verdict["failures"].append("error: %s: %s" % (type(e).__name__, e))
        verdict["error"] = True
    return finish(a, out, verdict, t_start)


class Memo:
    """The --sims memo of simulated runs, valid for one netlist, bench code and corner."""

    def __init__(self, a, corner: dict):
        h = hashlib.sha256()
        for f in (Path(__file__), Path(__file__).with_name("verify_comb.py")):
            h.update(f.read_bytes())
        self.key = {"netlist_sha256": hashlib.sha256(Path(a.netlist).read_bytes()).hexdigest(),
                    "verify_sha256": h.hexdigest(), "corner": corner}
        self.cache = Path(a.sims) if a.sims else None
        self.runs = {}
        if self.cache and self.cache.exists():
            old = json.loads(self.cache.read_text())
            if old.get("key") == json.loads(json.dumps(self.key)):
                self.runs = old["runs"]
        self.n_before = len(self.runs)

    def save(self, verdict: dict, rn: Runner) -> None:
        if self.cache:
            self.cache.parent.mkdir(parents=True, exist_ok=True)
            self.cache.write_text(json.dumps({"key": self.key, "runs": self.runs}, sort_keys=True))
        verdict["runs"] = {"memo_before": self.n_before, "simulated": rn.simulated}


def setup(a, corner: dict, rundir: Path, memo: Memo, pins, probe: str, chunk=None) -> tuple[Bench, Runner]:
    """A fresh run folder with the cell netlist, the bench's deck head and the batch runner."""
    if rundir.exists():
        shutil.rmtree(rundir)
    rundir.mkdir(parents=True)
    cellfile = rundir / "cell.sp"
    ports = slfspice.prepare_netlist(a.netlist, a.cell, cellfile, pins)
    return Bench(corner, cellfile, ports, a.cell), Runner(rundir, a.jobs, memo.runs, probe, chunk)


def summarise(verdict: dict, expected) -> None:
    """Judge every comparison, gather them by group, and list the failures (structure errors first)."""
    comps = verdict["comparisons"]
    judge(comps)
    groups = {}
    for c in comps:
        g = groups.setdefault(c["group"], {"n": 0, "n_tight_set": 0, "tight_all": True, "loose_all": True,
                                           "worst_rel": 0.0})
        g["n"] += 1
        g["loose_all"] &= c["loose"]
        if c["in_tight_set"]:
            g["n_tight_set"] += 1
            g["tight_all"] &= bool(c.get("tight"))
        if c["err_rel"] is not None:
            g["worst_rel"] = max(g["worst_rel"], abs(c["err_rel"]))
    verdict["groups"] = groups
    for name, g in sorted(groups.items()):
        if not g["loose_all"]:
            verdict["failures"].append(f"{name}: a point outside the loose bound")
        if not g["tight_all"]:
            verdict["failures"].append(f"{name}: a point of the tight set outside the tight bound")
    for e in sorted(set(expected) - set(groups)):
        verdict["failures"].append(f"{e}: not compared (missing in the Liberty file)")
    verdict["failures"] = verdict["structure_errors"] + verdict["failures"]
    verdict["passed"] = not verdict["failures"]


def combinational(a, verdict: dict, lib, cell, corner: dict, header: str, rundir: Path) -> None:
    """A cell without an ff group: char/verify_comb.py judges it (same runner, memo, tolerances, verdict)."""
    import verify_comb
    try:
        memo = Memo(a, corner)
        state = {}

        def runner():
            return state["rn"]

        def bench_of(L):
            pins = L.inputs + [L.out] + [g.name for g in cell.groups_of("pg_pin")]
            bench, state["rn"] = setup(a, corner, rundir, memo, pins, L.out.lower(), verify_comb.CHUNK)
            return verify_comb.CombBench(bench, L)
        verdict["comparisons"] = verify_comb.check(verdict, lib, a, corner, header, runner, bench_of)
        memo.save(verdict, state["rn"])
        summarise(verdict, verdict.pop("expected_groups"))
    except (VerifyError, libparse.LibertyError, ValueError, KeyError, StopIteration, IndexError) as e:
        verdict["failures"].append("error: %s: %s" % (type(e).__name__, e))
        verdict["error"] = True


def finish(a, out: Path, verdict: dict, t_start: float) -> int:
    verdict["seconds"] = round(time.time() - t_start, 1)
    r, c = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    verdict["cpu_seconds"] = round(r.ru_utime + r.ru_stime + c.ru_utime + c.ru_stime, 1)   # reported only
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(verdict, indent=1, sort_keys=True))
    print("verify: %s -> %s (%d comparisons, %d failures, %.0f s)" % (
        a.lib, "PASS" if verdict["passed"] else "FAIL", len(verdict["comparisons"]), len(verdict["failures"]),
        verdict["seconds"]))
    for f in verdict["failures"][:20]:
        print("  " + f)
    return 0 if verdict["passed"] else (2 if verdict.get("error") else 1)


if __name__ == "__main__":
    sys.exit(main())
