#!/usr/bin/env python3
"""Functional bench for detff: fixed-seed random data sampled on both clock edges.

ngspice (transistor level) and Icarus (cells/detff/detff.v) run the same stimulus; Q is compared
bit by bit just before the next edge.  A bit counts only if Q is within 10 % of VDD of its rail.
Runs once starting with CLK low and once starting with CLK high, at each load of --loads.
Inputs CLK and D go through two-inverter drivers (realistic slews).

Verdict: RUNDIR/func.json  {"pass": bool, "reasons": [...], "runs": [...], ...}
"""
from __future__ import annotations

import argparse
import random
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import benchlib as bl  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_NETLIST = ROOT / "cells" / "detff" / "detff.spice"
DEFAULT_MODEL = ROOT / "cells" / "detff" / "detff.v"


def parse_cap(s: str) -> float:
    s = s.strip().lower()
    mult = {"f": 1e-15, "p": 1e-12, "n": 1e-9}
    if s and s[-1] in mult:
        return float(s[:-1]) * mult[s[-1]]
    return float(s)


def make_stimulus(nbits: int, seed: int, half: float) -> dict:
    rng = random.Random(seed)
    bits = [rng.randint(0, 1) for _ in range(nbits)]
    edges = [(i + 1) * half for i in range(nbits)]
    # D for edge i is applied half a half-period before edge i (bit 0 from t=0).
    d_changes = [(edges[i] - half / 2, bits[i]) for i in range(1, nbits)]
    samples = [edges[i] + half - 50e-12 for i in range(nbits)]
    return {"bits": bits, "edges": edges, "d_changes": d_changes, "samples": samples,
            "tstop": edges[-1] + half}


# ----------------------------------------------------------------------------- Icarus
def icarus_expected(stim: dict, start: int, model: Path, rundir: Path, tag: str) -> list[int | None]:
    """Run the Verilog model on the stimulus; return Q per edge (None for x/z)."""
    ps = lambda t: int(round(t * 1e12))  # noqa: E731
    events = []
    clk = start
    for i, t in enumerate(stim["edges"]):
        clk ^= 1
        events.append((ps(t), 1, f"CLK = 1'b{clk};"))
    for t, v in stim["d_changes"]:
        events.append((ps(t), 0, f"D = 1'b{v};"))
    for i, t in enumerate(stim["samples"]):
        events.append((ps(t), 2, f'$display("S %0d %b", {i}, Q);'))
    out = bl.icarus_run(tag, ["reg CLK, D;", "wire Q;", "detff dut (.CLK(CLK), .D(D), .Q(Q));"],
                        f"CLK = 1'b{start}; D = 1'b{stim['bits'][0]};", events, model, rundir)
    exp: list[int | None] = [None] * len(stim["edges"])
    for ln in out.splitlines():
        p = ln.split()
        if len(p) == 3 and p[0] == "S":
            exp[int(p[1])] = int(p[2]) if p[2] in ("0", "1") else None
    return exp


# ----------------------------------------------------------------------------- SPICE
def build_deck(netlist: Path, corner: str, stim: dict, runs: list[dict], ramp: float) -> tuple[str, dict]:
    c = bl.CORNERS[corner]
    vdd = c["vdd"]
    lines = [bl.header(corner, netlist, "detff functional bench"), bl.DRIVER_SUBCKT,
             f"Vdd vdd 0 {vdd}", f"Vdrv vdrv 0 {vdd}"]
    saves, info = [], None
    for k, r in enumerate(runs):
        clk_changes, lvl = [], r["start"]
        for t in stim["edges"]:
            lvl ^= 1
            clk_changes.append((t, lvl))
        lines.append(f"Vck{k} ckin{k} 0 {bl.digital_pwl(r['start'], clk_changes, vdd, ramp)}")
        lines.append(f"Xdck{k} ckin{k} ck{k} vdrv 0 tbdrv")
        lines.append(f"Vd{k} din{k} 0 "
                     f"{bl.digital_pwl(stim['bits'][0], stim['d_changes'], vdd, ramp)}")
        lines.append(f"Xdd{k} din{k} d{k} vdrv 0 tbdrv")
        inst, info = bl.instance(f"dut{k}", netlist, {
            "CLK": f"ck{k}", "D": f"d{k}", "Q": f"q{k}", "VPWR": "vdd", "VGND": "0",
            "VPB": "vdd", "VNB": "0"})
        lines.append(inst)
        lines.append(f"Cl{k} q{k} 0 {r['load']:.4e}")
        saves += [f"v(ck{k})", f"v(d{k})", f"v(q{k})"]
    lines += [f".tran 1p {stim['tstop']:.6e} 0 10p",
              ".save " + " ".join(saves),
              ".control", "set num_threads=1", "set filetype=binary", "run",
              "write {RAW}", ".endc", ".end"]
    return "\n".join(lines) + "\n", info


def analyse(raw: dict, k: int, stim: dict, start: int, expected: list, vdd: float) -> dict:
    t = bl.vec(raw, "time")
    ck, q = bl.vec(raw, f"ck{k}"), bl.vec(raw, f"q{k}")
    half = stim["edges"][1] - stim["edges"][0]
    fails, n_ok = [], 0
    delays: dict[str, list[float]] = {}
    qslews: dict[str, list[float]] = {}
    clk = start
    for i, te in enumerate(stim["edges"]):
        clk ^= 1
        edge = "rise" if clk == 1 else "fall"
        v = bl.value_at(t, q, stim["samples"][i])
        exp = expected[i]
        if exp is not None and bl.bit_ok(v, exp, vdd):
            n_ok += 1
        else:
            lvl = bl.rail_level(v, vdd)
            fails.append({"edge_index": i, "clk_edge": edge, "d": stim["bits"][i],
                          "expected": exp, "q": round(v, 4),
                          "why": "wrong_level" if lvl is not None else "not_at_rail"})
        # clk->Q delay at edges where Q must change
        if i >= 1 and exp is not None and expected[i - 1] is not None and exp != expected[i - 1]:
            tc = bl.crossing(t, ck, vdd / 2, te - half / 4, rising=(clk == 1), before=te + half / 2)
            if tc is None:
                continue
            tq = bl.crossing(t, q, vdd / 2, tc, rising=(exp == 1), before=te + half)
            if tq is None:
                continue
            key = f"clk_{edge}_q_{'rise' if exp == 1 else 'fall'}"
            delays.setdefault(key, []).append(tq - tc)
            lo, hi = (0.1 * vdd, 0.9 * vdd) if exp == 1 else (0.9 * vdd, 0.1 * vdd)
            t1 = bl.crossing(t, q, lo, tc, rising=(exp == 1), before=te + half)
            t2 = bl.crossing(t, q, hi, tc, rising=(exp == 1), before=te + half)
            if t1 is not None and t2 is not None:
                qslews.setdefault(key, []).append(t2 - t1)
    # clock slew at the cell pin (10-90 %), first two edges
    ck_slew = []
    clk = start
    for te in stim["edges"][:2]:
        clk ^= 1
        lo, hi = (0.1 * vdd, 0.9 * vdd) if clk == 1 else (0.9 * vdd, 0.1 * vdd)
        a = bl.crossing(t, ck, lo, te - half / 4, rising=(clk == 1), before=te + half / 2)
        b = bl.crossing(t, ck, hi, te - half / 4, rising=(clk == 1), before=te + half / 2)
        if a is not None and b is not None:
            ck_slew.append(b - a)

    def stats(d):
        return {k2: {"n": len(v), "min_ps": round(min(v) * 1e12, 1),
                     "mean_ps": round(sum(v) / len(v) * 1e12, 1),
                     "max_ps": round(max(v) * 1e12, 1)} for k2, v in sorted(d.items())}
    return {"n_bits": len(stim["edges"]), "n_ok": n_ok, "failures": fails,
            "fail_rise_edges": sum(1 for f in fails if f["clk_edge"] == "rise"),
            "fail_fall_edges": sum(1 for f in fails if f["clk_edge"] == "fall"),
            "clk_to_q": stats(delays), "q_transition_10_90": stats(qslews),
            "clk_pin_slew_10_90_ps": [round(s * 1e12, 1) for s in ck_slew]}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--netlist", default=str(DEFAULT_NETLIST))
    ap.add_argument("--corner", choices=sorted(bl.CORNERS), default="tt")
    ap.add_argument("--out", required=True, help="run folder (verdict: func.json)")
    ap.add_argument("--loads", default="21f,2f", help="comma list of Q loads (default 21f,2f)")
    ap.add_argument("--phases", default="low,high", help="start phases of CLK: low,high")
    ap.add_argument("--bits", type=int, default=80, help="data bits (edges) per run, >= 64")
    ap.add_argument("--seed", type=int, default=20260)
    ap.add_argument("--half-period", type=float, default=2e-9, help="time between edges [s]")
    ap.add_argument("--ramp", type=float, default=100e-12, help="source ramp before the drivers [s]")
    ap.add_argument("--model", default=str(DEFAULT_MODEL), help="Verilog model")
    a = ap.parse_args(argv)
    if a.bits < 64:
        ap.error("--bits must be >= 64")
    out = Path(a.out)
    out.mkdir(parents=True, exist_ok=True)
    vdd = bl.CORNERS[a.corner]["vdd"]
    stim = make_stimulus(a.bits, a.seed, a.half_period)
    runs = [{"start": 0 if ph == "low" else 1, "phase": ph, "load": parse_cap(ld)}
            for ph in a.phases.split(",") for ld in a.loads.split(",")]
    verdict = {"bench": "func", "corner": a.corner, "netlist": str(Path(a.netlist).resolve()),
               "vdd": vdd, "temp": bl.CORNERS[a.corner]["temp"], "seed": a.seed,
               "rail_tol": bl.RAIL_TOL, "half_period_s": a.half_period,
               "models": f"{bl.model_lib()} [{bl.CORNERS[a.corner]['lib']}]",
               "pass": False, "reasons": []}
    try:
        reference = list(stim["bits"])  # Q after edge i must equal D sampled at edge i
        expected = {}
        for st in sorted({r["start"] for r in runs}):
            exp = icarus_expected(stim, st, Path(a.model), out, f"start{st}")
            expected[st] = exp
            if exp != reference:
                verdict["reasons"].append(f"verilog_model_mismatch_start{st}")
        deck, info = build_deck(Path(a.netlist), a.corner, stim, runs, a.ramp)
        verdict["port_map"] = info
        raw = bl.read_raw(bl.run_ngspice(deck, out, "func"))
        verdict["runs"] = []
        for k, r in enumerate(runs):
            res = analyse(raw, k, stim, r["start"], expected[r["start"]], vdd)
            res.update({"phase": r["phase"], "load_f": r["load"]})
            res["pass"] = res["n_ok"] == res["n_bits"]
            if not res["pass"]:
                verdict["reasons"].append(
                    f"q_mismatch phase={r['phase']} load={r['load']:.3g}: "
                    f"{len(res['failures'])} of {res['n_bits']} bits "
                    f"(rise edges {res['fail_rise_edges']}, fall edges {res['fail_fall_edges']})")
            verdict["runs"].append(res)
    except Exception as e:  # a bench that cannot run is a failed gate, with the reason
        verdict["reasons"].append(f"bench_error: {e}")
    return bl.finish(out, "func.json", f"func {a.corner}", verdict)


if __name__ == "__main__":
    sys.exit(main())
