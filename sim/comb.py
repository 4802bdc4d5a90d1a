#!/usr/bin/env python3
"""Functional bench of a combinational cell: ngspice on its netlist against its Verilog model in Icarus.

The cell is one of kind `combinational` in cells/<cell>/cell.yaml (flow/cells.py: inputs, outputs,
supplies). Stimulus: from all inputs 0, a walk that flips one input at a time and takes every
(input combination, input) pair exactly once -- an Euler circuit of the directed n-cube, n * 2^n
flips ending where it began -- so every combination is held and is left through every input.
The inputs are ideal sources with linear ramps whose 10-90 % time is the spec's
sdc.input_transition_ns; every output carries the spec's sdc.output_load_pf. Each output is sampled
SAMPLE_GUARD before the next input change starts (and at the end) and must sit within 10 % of VDD
of the rail Icarus gives for that moment (cells/<cell>/<cell>.v run on the same stimulus). In the
same ngspice session, after the transient, one operating point (.op) per input combination: every
output of the DC solution must be at the expected rail too, so the levels held are static, not
charge the transient left behind.

Corner (model section, temperature, VDD) and the model library from spec/slicefabric.yaml through
flow/spec.py; one ngspice session, one thread. The cell data's function is a cross-check of the
Verilog model only (a disagreement fails the bench: verilog_model_mismatch); the expected levels are
Icarus's.

    comb.py --cell mux4 --corner tt --out DIR [--netlist N]
      --netlist defaults to the Magic R+C extraction of the corner's RC pairing,
      build/cells/<cell>/ext/<cell>.rc_<rc>.spice (tt: rc_nom, ss: rc_max); a missing netlist fails.

Verdict: DIR/comb.json {"pass", "reasons", "n_samples", "n_ok", "failures", "dc": {...}, ...};
exit 0 only when it passes.
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT / "flow"))
import benchlib as bl  # noqa: E402
import cells as cell_data  # noqa: E402  (flow/cells.py)
import spec as slf_spec  # noqa: E402  (flow/spec.py)

STEP = 2e-9            # time each input combination is held [s]
SAMPLE_GUARD = 20e-12  # outputs sampled this long before the next input change starts [s]


# ----------------------------------------------------------------------------- the walk
def euler_flips(n: int) -> list[int]:
    """The inputs to flip, in order, from state 0: every (state, input) pair exactly once (Hierholzer
    on the directed n-cube, inputs tried in increasing order: deterministic). State bit i = input i."""
    unused = {s: list(range(n)) for s in range(2 ** n)}
    stack, path = [(0, None)], []
    while stack:
        s, via = stack[-1]
        if unused[s]:
            i = unused[s].pop(0)
            stack.append((s ^ (1 << i), i))
        else:
            path.append(via)
            stack.pop()
    return [i for i in reversed(path) if i is not None]


def make_stimulus(n_inputs: int, step: float, ramp: float) -> dict:
    """states[k] is held from the start of change k-1's ramp to the start of change k's (state 0 from
    t = 0); change k starts at changes[k] = (k + 1) * step and its ramp (0-100 %) lasts `ramp`;
    samples[k] = when states[k] is read (the last one held for one more step, up to tstop)."""
    flips = euler_flips(n_inputs)
    states = [0]
    for i in flips:
        states.append(states[-1] ^ (1 << i))
    changes = [(k + 1) * step for k in range(len(flips))]
    tstop = changes[-1] + step
    samples = [t - SAMPLE_GUARD for t in changes] + [tstop - SAMPLE_GUARD]
    return {"flips": flips, "states": states, "changes": changes, "samples": samples, "tstop": tstop,
            "ramp": ramp, "step": step}


def bits(state: int, names: list[str]) -> dict[str, int]:
    return {p: (state >> i) & 1 for i, p in enumerate(names)}


# ----------------------------------------------------------------------------- Icarus
def icarus_expected(cell: dict, stim: dict, model: Path, rundir: Path) -> list[dict]:
    """Run the Verilog model on the stimulus (each input changes at its ramp's 50 % point); return, per
    sample, {output: 0/1/None (x or z)}."""
    ins, outs = cell["inputs"], cell["outputs"]
    ps = lambda t: int(round(t * 1e12))  # noqa: E731
    events = []
    for k, (t, i) in enumerate(zip(stim["changes"], stim["flips"])):
        v = (stim["states"][k + 1] >> i) & 1
        events.append((ps(t + stim["ramp"] / 2), 0, f"{ins[i]} = 1'b{v};"))
    fmt = " ".join(["%b"] * len(outs))
    for k, t in enumerate(stim["samples"]):
        events.append((ps(t), 1, f'$display("S {k} {fmt}", {", ".join(outs)});'))
    name = cell["name"]
    decls = [f"reg {', '.join(ins)};", f"wire {', '.join(outs)};",
             f"{name} dut ({', '.join(f'.{p}({p})' for p in ins + outs)});"]
    out = bl.icarus_run(name, decls, " ".join(f"{p} = 1'b0;" for p in ins), events, model, rundir)
    exp: list[dict | None] = [None] * len(stim["samples"])
    for ln in out.splitlines():
        p = ln.split()
        if len(p) == 2 + len(outs) and p[0] == "S":
            exp[int(p[1])] = {o: int(v) if v in ("0", "1") else None for o, v in zip(outs, p[2:])}
    if any(e is None for e in exp):
        raise RuntimeError(f"Icarus printed {sum(e is not None for e in exp)} of {len(exp)} samples")
    return exp


# ----------------------------------------------------------------------------- ngspice
def corner_figures(corner: str) -> dict:
    """Models, temperature and VDD of a corner, the load and input slew, all from the spec."""
    sp = slf_spec.load()
    c = slf_spec.corner(sp, corner)
    lib = slf_spec.pdk_root() / sp["pdk"] / sp["models"]["spice_lib"]
    return {"lib": str(lib), "section": c["models"], "temp": float(c["temp_c"]), "vdd": float(c["vdd_v"]),
            "rc": c["rc"], "load_f": float(sp["sdc"]["output_load_pf"]) * 1e-12,
            "slew_10_90_s": float(sp["sdc"]["input_transition_ns"]) * 1e-9}


def default_netlist(cell: str, corner: str) -> Path:
    """The Magic R+C extraction of the corner's RC pairing (flow/signoff extract)."""
    return ROOT / "build" / "cells" / cell / "ext" / f"{cell}.rc_{corner_figures(corner)['rc']}.spice"


def node(pin: str) -> str:
    return pin.lower()


def build_deck(cell: dict, netlist: Path, fig: dict, stim: dict) -> tuple[str, dict]:
    vdd, ins, outs = fig["vdd"], cell["inputs"], cell["outputs"]
    lines = [bl.deck_header(fig["lib"], fig["section"], fig["temp"], netlist, f"{cell['name']} functional bench"),
             f"Vdd vdd 0 {vdd}"]
    for i, p in enumerate(ins):
        ch = [(t, (stim["states"][k + 1] >> i) & 1) for k, t in enumerate(stim["changes"]) if stim["flips"][k] == i]
        pts = [(0.0, 0.0)]
        lvl = 0
        for t, new in ch:
            pts += [(t, lvl * vdd), (t + stim["ramp"], new * vdd)]
            lvl = new
        lines.append(f"Vin_{node(p)} {node(p)} 0 dc 0 {bl.pwl(pts)}")
    conn = {p: node(p) for p in ins + outs}
    conn.update({"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"})
    inst, info = bl.instance("dut", netlist, conn, pins=tuple(ins + outs + cell["supplies"]), cell=cell["name"])
    lines.append(inst)
    for o in outs:
        lines.append(f"Cl_{node(o)} {node(o)} 0 {fig['load_f']:.4e}")
    ctl = ["set num_threads=1", "set filetype=binary",
           f"tran 1p {stim['tstop']:.6e} 0 10p",
           "write {RAW} " + " ".join(f"v({node(p)})" for p in ins + outs)]
    # one operating point per input combination: the DC solution the held levels must be
    for s in range(2 ** len(ins)):
        ctl += [f"alter vin_{node(p)} dc = {b * vdd}" for p, b in bits(s, ins).items()]
        ctl.append("op")
        ctl += [f"let dc_{node(o)} = v({node(o)})" for o in outs]
        ctl.append(f"echo \"DC {s} " + " ".join(f"$&dc_{node(o)}" for o in outs) + "\"")
    lines += [".control"] + ctl + [".endc", ".end"]
    return "\n".join(lines) + "\n", info


def read_dc(log: str, n_states: int, outs: list[str]) -> dict[int, dict[str, float]]:
    dc = {}
    for ln in log.splitlines():
        p = ln.split()
        if len(p) == 2 + len(outs) and p[0] == "DC":
            dc[int(p[1])] = {o: float(v) for o, v in zip(outs, p[2:])}
    if sorted(dc) != list(range(n_states)):
        raise RuntimeError(f"ngspice printed {len(dc)} of {n_states} operating points")
    return dc


# ----------------------------------------------------------------------------- judging
def judge(level: float, expected, vdd: float) -> str | None:
    """None when level sits within 10 % of VDD of the expected rail; else why not."""
    if expected is not None and bl.bit_ok(level, expected, vdd):
        return None
    return "not_at_rail" if bl.rail_level(level, vdd) is None else "wrong_level"


def analyse(raw: dict, cell: dict, stim: dict, expected: list[dict], vdd: float) -> dict:
    """Every output at every sample against Icarus; the settling time after each change (informative)."""
    t = bl.vec(raw, "time")
    ins, outs = cell["inputs"], cell["outputs"]
    fails, n_ok, settle = [], 0, {}
    for k, ts in enumerate(stim["samples"]):
        for o in outs:
            v = bl.value_at(t, bl.vec(raw, node(o)), ts)
            why = judge(v, expected[k][o], vdd)
            if why is None:
                n_ok += 1
            else:
                fails.append({"sample": k, "time_s": ts, "state": bits(stim["states"][k], ins), "output": o,
                              "expected": expected[k][o], "v": round(v, 4), "why": why,
                              "after_flip_of": ins[stim["flips"][k - 1]] if k else None})
    for k, tc in enumerate(stim["changes"]):
        for o in outs:
            a, b = expected[k][o], expected[k + 1][o]
            if a is None or b is None or a == b:
                continue
            level = 0.9 * vdd if b else 0.1 * vdd
            tx = bl.crossing(bl.vec(raw, "time"), bl.vec(raw, node(o)), level, tc, rising=bool(b),
                             before=tc + stim["step"])
            if tx is not None:
                key = ins[stim["flips"][k]]
                settle[key] = max(settle.get(key, 0.0), tx - tc)
    return {"n_samples": len(stim["samples"]) * len(outs), "n_ok": n_ok, "failures": fails,
            "worst_settle_ps_by_input": {k: round(v * 1e12, 1) for k, v in sorted(settle.items())}}


def by_state(stim: dict, expected: list[dict]) -> dict[int, dict]:
    """The model's outputs per input combination, from the samples that held it (all must agree: the
    model of a combinational cell has no state)."""
    out: dict[int, dict] = {}
    for k, e in enumerate(expected):
        s = stim["states"][k]
        if out.setdefault(s, e) != e:
            raise RuntimeError(f"the Verilog model gives {out[s]} and {e} for the same inputs (state {s})")
    return out


def analyse_dc(dc: dict, cell: dict, want: dict[int, dict], vdd: float) -> dict:
    """Every output of every operating point against the model's level for that combination."""
    fails = []
    for s, vals in sorted(dc.items()):
        for o, v in vals.items():
            why = judge(v, want[s][o], vdd)
            if why:
                fails.append({"state": bits(s, cell["inputs"]), "output": o, "expected": want[s][o],
                              "v": round(v, 4), "why": why})
    return {"n_states": len(dc), "n_ok": len(dc) * len(cell["outputs"]) - len(fails), "failures": fails}


def function_disagreements(cell: dict, want: dict[int, dict]) -> list[dict]:
    """Cross-check: where the Verilog model and the cell data's function (flow/cells.py) differ."""
    out = []
    for s, e in sorted(want.items()):
        v = bits(s, cell["inputs"])
        for o, f in cell["function"].items():
            if e[o] != cell_data.evaluate(f, v):
                out.append({"state": v, "output": o, "verilog": e[o], "function": cell_data.evaluate(f, v)})
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--cell", required=True)
    ap.add_argument("--corner", required=True)
    ap.add_argument("--out", required=True, help="run folder (verdict: comb.json)")
    ap.add_argument("--netlist", help="default: build/cells/<cell>/ext/<cell>.rc_<rc of the corner>.spice")
    ap.add_argument("--model", help="Verilog model (default cells/<cell>/<cell>.v)")
    ap.add_argument("--step", type=float, default=STEP, help="time each input combination is held [s]")
    a = ap.parse_args(argv)
    cell = cell_data.load(a.cell)
    if cell["kind"] != "combinational":
        ap.error(f"{a.cell} is a {cell['kind']} cell, not combinational")
    fig = corner_figures(a.corner)
    netlist = Path(a.netlist) if a.netlist else default_netlist(a.cell, a.corner)
    model = Path(a.model) if a.model else ROOT / "cells" / a.cell / f"{a.cell}.v"
    out = Path(a.out)
    out.mkdir(parents=True, exist_ok=True)
    vdd = fig["vdd"]
    ramp = fig["slew_10_90_s"] / 0.8           # a linear ramp: 10-90 % is 0.8 of it
    verdict = {"bench": "comb", "cell": a.cell, "corner": a.corner, "netlist": str(netlist.resolve()),
               "model": str(model), "vdd": vdd, "temp": fig["temp"], "models": f"{fig['lib']} [{fig['section']}]",
               "load_f": fig["load_f"], "input_slew_10_90_s": fig["slew_10_90_s"], "ramp_0_100_s": ramp,
               "step_s": a.step, "rail_tol": bl.RAIL_TOL, "pass": False, "reasons": []}
    try:
        if not netlist.is_file():
            raise FileNotFoundError(f"netlist {netlist} missing (make extract)")
        stim = make_stimulus(len(cell["inputs"]), a.step, ramp)
        verdict.update(flips=len(stim["flips"]), states=len(set(stim["states"])))
        expected = icarus_expected(cell, stim, model, out)
        want = by_state(stim, expected)
        verdict["function_disagreements"] = function_disagreements(cell, want)
        if verdict["function_disagreements"]:
            verdict["reasons"].append(f"verilog_model_mismatch: the model and the cell data's function differ "
                                      f"in {len(verdict['function_disagreements'])} places")
        deck, info = build_deck(cell, netlist, fig, stim)
        verdict["port_map"] = info
        if info["missing_pins"]:
            verdict["reasons"].append(f"pins_missing: {info['missing_pins']}")
        raw_file = bl.run_ngspice(deck, out, "comb")
        res = analyse(bl.read_raw(raw_file), cell, stim, expected, vdd)
        verdict.update(res)
        if res["n_ok"] != res["n_samples"]:
            verdict["reasons"].append(f"x_mismatch: {len(res['failures'])} of {res['n_samples']} output samples "
                                      f"({', '.join(sorted({f['why'] for f in res['failures']}))})")
        dc = read_dc((out / "comb.log").read_text(errors="replace"), 2 ** len(cell["inputs"]), cell["outputs"])
        verdict["dc"] = analyse_dc(dc, cell, want, vdd)
        if verdict["dc"]["failures"]:
            verdict["reasons"].append(f"dc_mismatch: {len(verdict['dc']['failures'])} of {len(dc)} operating points "
                                      f"({', '.join(sorted({f['why'] for f in verdict['dc']['failures']}))})")
    except Exception as e:  # a bench that cannot run is a failed gate, with the reason
        verdict["reasons"].append(f"bench_error: {e}")
    return bl.finish(out, "comb.json", f"comb {a.cell} {a.corner}", verdict)


if __name__ == "__main__":
    sys.exit(main())
