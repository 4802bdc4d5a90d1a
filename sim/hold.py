#!/usr/bin/env python3
"""Hold bench for detff: the clock-stopped states.

Clock stopped LOW (gated):
  four captures on a falling edge -- Q=0 and Q=1, each after a capture that changed Q and after
  one that did not -- then CLK stays low for --hold (1 us) while D moves to the opposite value.
  (1) transient: Q at the end of the hold is within 10 % of VDD of its rail;
  (2) DC: an operating point with CLK at 0, started (.nodeset) from the final transient voltage
      of every node of the cell instance, run with D=0 and with D=1, keeps Q within 10 % of the
      same rail.  This is the check that the held state is static (a floating node X would keep Q
      for a long time in a transient, but is no DC solution).
Clock stopped HIGH (reported, not gated): Q=0 and Q=1 captured on a rising edge, D moved to the
  opposite value, CLK kept high up to --high-window; the time Q stays within 10 % of its rail.
Supply current from VPWR of every held state (reported, not gated): DC for clock-low states
  (from the operating points, D=0 and D=1), and for every state the mean transient current
  (charge / time) from 0.1 us to 1 us after the last edge (and, clock-low, over the last 0.2 us
  of the hold).  The clock-high state has no DC
  solution (node E floats), so it has only the transient figure.

Verdict: RUNDIR/hold.json
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import benchlib as bl  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_NETLIST = ROOT / "cells" / "detff" / "detff.spice"

T_RISE1, T_D1, T_EDGE2, T_D2 = 1e-9, 3e-9, 5e-9, 7e-9

# (name, clock stopped, final Q, Q before the last capture)
SCENARIOS = [
    ("low_q0_changed", "low", 0, 1),
    ("low_q0_same", "low", 0, 0),
    ("low_q1_changed", "low", 1, 0),
    ("low_q1_same", "low", 1, 1),
    ("high_q0_changed", "high", 0, 1),
    ("high_q1_changed", "high", 1, 0),
]


def conn(k: str, vdd_node: str, clk: str, d: str, q: str) -> dict:
    return {"CLK": clk, "D": d, "Q": q, "VPWR": vdd_node, "VGND": "0", "VPB": "vdd", "VNB": "0"}


def tran_deck(netlist: Path, corner: str, load: float, hold: float, window: float,
              ramp: float) -> tuple[str, dict]:
    vdd = bl.CORNERS[corner]["vdd"]
    L = [bl.header(corner, netlist, "detff hold bench (transient)"), bl.DRIVER_SUBCKT,
         f"Vdd vdd 0 {vdd}", f"Vdrv vdrv 0 {vdd}"]
    info = None
    t_end_low = T_EDGE2 + hold
    for k, (name, stop, final, prev) in enumerate(SCENARIOS):
        if stop == "low":   # CLK low -> rise (captures prev) -> fall (captures final), stays low
            ck = bl.digital_pwl(0, [(T_RISE1, 1), (T_EDGE2, 0)], vdd, ramp)
        else:               # CLK high -> fall (captures prev) -> rise (captures final), stays high
            ck = bl.digital_pwl(1, [(T_RISE1, 0), (T_EDGE2, 1)], vdd, ramp)
        d = bl.digital_pwl(prev, [(T_D1, final), (T_D2, 1 - final)], vdd, ramp)
        # a breakpoint at the end of the low hold (a flat PWL point)
        d = d[:-1] + f" {t_end_low:.6e} {(1 - final) * vdd:.4f})"
        L += [f"Vck{k} ckin{k} 0 {ck}", f"Xdck{k} ckin{k} ck{k} vdrv 0 tbdrv",
              f"Vd{k} din{k} 0 {d}", f"Xdd{k} din{k} d{k} vdrv 0 tbdrv",
              f"Vp{k} vp{k} 0 {vdd}"]
        inst, info = bl.instance(f"dut{k}", netlist, conn(str(k), f"vp{k}", f"ck{k}", f"d{k}", f"q{k}"))
        L += [inst, f"Cl{k} q{k} 0 {load:.4e}"]
    tstop = max(window, t_end_low + 10e-9)
    L += [".option method=gear",
          f".tran 1p {tstop:.6e} 0 {min(1e-6, tstop / 200):.3e}",
          ".control", "set num_threads=1", "set filetype=binary", "run", "write {RAW}",
          ".endc", ".end"]
    return "\n".join(L) + "\n", info


def node_values(raw: dict, k: int, when: float) -> dict[str, float]:
    """Voltages at `when` of every node of instance dut<k> (subckt nets and its port nets)."""
    t = raw["time"]
    pre = f"v(xdut{k}."
    out = {}
    for name, v in raw.items():
        if name.startswith(pre):
            out[name[len(pre):-1]] = bl.value_at(t, v, when)
        elif name in (f"v(q{k})",) or name.startswith(f"v(nc_dut{k}_"):
            out["@" + name[2:-1]] = bl.value_at(t, v, when)
    return out


def op_deck(netlist: Path, corner: str, states: list[tuple[int, dict]]) -> str:
    """Clock-low held states: CLK=0, with D=0 and with D=1."""
    vdd = bl.CORNERS[corner]["vdd"]
    L = [bl.header(corner, netlist, "detff hold bench (DC operating points)"),
         f"Vdd vdd 0 {vdd}", "Vck ck0 0 0", f"Vd1 d1 0 {vdd}", "Vd0 d0 0 0"]
    ns = []
    for k, vals in states:
        for dv in (0, 1):
            tag = f"h{k}d{dv}"
            L.append(f"Vp{tag} vp{tag} 0 {vdd}")
            inst, _ = bl.instance(tag, netlist, conn(tag, f"vp{tag}", "ck0", f"d{dv}", f"q{tag}"))
            L.append(inst)
            for n, v in vals.items():
                if n.startswith("@"):          # a top-level net of this instance
                    top = n[1:].replace(f"dut{k}", tag) if n.startswith("@nc_") else f"q{tag}"
                    ns.append(f".nodeset v({top})={v:.6f}")
                else:
                    ns.append(f".nodeset v(x{tag}.{n})={v:.6f}")
    L += ns
    L += [".control", "set num_threads=1", "set filetype=binary", "op", "write {RAW}",
          ".endc", ".end"]
    return "\n".join(L) + "\n"


def avg_current(t: list[float], i: list[float], t0: float, t1: float) -> float:
    """Mean current drawn from a source (sign flipped: positive = out of VPWR) over [t0, t1]:
    the charge (trapezoidal integral, interpolated at both ends) divided by the time."""
    import bisect
    a, b = bisect.bisect_right(t, t0), bisect.bisect_left(t, t1)
    ts = [t0] + t[a:b] + [t1]
    vs = [bl.value_at(t, i, t0)] + i[a:b] + [bl.value_at(t, i, t1)]
    q = sum(0.5 * (vs[n] + vs[n - 1]) * (ts[n] - ts[n - 1]) for n in range(1, len(ts)))
    return -q / (t1 - t0)


def op_nodes(rop: dict, tag: str, limit: int = 40) -> dict[str, float]:
    """Internal node voltages of instance <tag> in the operating point (first `limit`)."""
    pre = f"v(x{tag}."
    out = {n[len(pre):-1]: round(v[0], 4) for n, v in sorted(rop.items()) if n.startswith(pre)}
    return dict(list(out.items())[:limit])


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--netlist", default=str(DEFAULT_NETLIST))
    ap.add_argument("--corner", choices=sorted(bl.CORNERS), default="tt")
    ap.add_argument("--out", required=True, help="run folder (verdict: hold.json)")
    ap.add_argument("--load", default="21f", help="Q load (default 21f)")
    ap.add_argument("--hold", type=float, default=1e-6, help="clock-low hold time [s]")
    ap.add_argument("--high-window", type=float, default=2e-3,
                    help="longest clock-high stop simulated [s]")
    ap.add_argument("--ramp", type=float, default=100e-12)
    a = ap.parse_args(argv)
    out = Path(a.out)
    c = bl.CORNERS[a.corner]
    vdd = c["vdd"]
    load = float(a.load[:-1]) * 1e-15 if a.load.lower().endswith("f") else float(a.load)
    verdict = {"bench": "hold", "corner": a.corner, "netlist": str(Path(a.netlist).resolve()),
               "vdd": vdd, "temp": c["temp"], "rail_tol": bl.RAIL_TOL, "hold_s": a.hold,
               "models": f"{bl.model_lib()} [{c['lib']}]", "load_f": load,
               "pass": False, "reasons": [], "states": {}}
    try:
        deck, info = tran_deck(Path(a.netlist), a.corner, load, a.hold, a.high_window, a.ramp)
        verdict["port_map"] = info
        raw = bl.read_raw(bl.run_ngspice(deck, out, "hold_tran"))
        t = raw["time"]
        t_end = T_EDGE2 + a.hold
        op_states = []
        for k, (name, stop, final, prev) in enumerate(SCENARIOS):
            q = bl.vec(raw, f"q{k}")
            st = {"clock": stop, "q": final, "q_before_capture": prev,
                  "capture_changed_q": final != prev}
            # the captures themselves: Q on its rail just before D moves on
            v_cap = bl.value_at(t, q, T_D2 - 0.1e-9)
            v_prev = bl.value_at(t, q, T_D1 - 0.1e-9)
            st["q_after_first_capture"] = round(v_prev, 4)
            st["q_after_capture"] = round(v_cap, 4)
            st["capture_ok"] = bl.bit_ok(v_prev, prev, vdd) and bl.bit_ok(v_cap, final, vdd)
            if stop == "low":
                v_end = bl.value_at(t, q, t_end)
                st["q_end_of_hold"] = round(v_end, 4)
                st["tran_ok"] = bl.bit_ok(v_end, final, vdd)
                # worst excursion of Q during the hold
                qs = [v for tt, v in zip(t, q) if T_D2 <= tt <= t_end]
                st["q_worst_during_hold"] = round(min(qs) if final else max(qs), 4)
                if not st["capture_ok"]:
                    verdict["reasons"].append(f"{name}: capture_failed (Q={v_cap:.3f} V)")
                if not st["tran_ok"]:
                    verdict["reasons"].append(f"{name}: tran_hold_lost (Q={v_end:.3f} V at end)")
                op_states.append((k, node_values(raw, k, t_end)))
                st["i_vpwr_avg_a"] = avg_current(t, bl.vec(raw, f"i(vp{k})"),
                                                 T_EDGE2 + 100e-9, T_EDGE2 + 1e-6)
                st["i_vpwr_end_avg_a"] = avg_current(t, bl.vec(raw, f"i(vp{k})"),
                                                     t_end - 200e-9, t_end)
            else:
                band = bl.RAIL_TOL * vdd
                lvl = vdd - band if final else band
                t_lost = bl.crossing(t, q, lvl, T_D2, rising=not final)
                t_flip = bl.crossing(t, q, vdd / 2, T_D2, rising=not final)
                st["survival_s"] = None if t_lost is None else t_lost - T_EDGE2
                st["survival_over_window"] = t_lost is None
                st["window_s"] = t[-1] - T_EDGE2
                st["flip_50pct_s"] = None if t_flip is None else t_flip - T_EDGE2
                st["i_vpwr_avg_a"] = avg_current(t, bl.vec(raw, f"i(vp{k})"),
                                                 T_EDGE2 + 100e-9, T_EDGE2 + 1e-6)
                if not st["capture_ok"]:   # reported; the clock-high stop is not gated
                    st["note"] = "capture before the clock-high stop failed"
            verdict["states"][name] = st
        # DC check of the clock-low held states
        rop = bl.read_raw(bl.run_ngspice(op_deck(Path(a.netlist), a.corner, op_states), out, "hold_op"))
        for k, _ in op_states:
            name, stop, final, _ = SCENARIOS[k]
            st = verdict["states"][name]
            st["dc"] = {}
            for dv in (0, 1):
                tag = f"h{k}d{dv}"
                vq = bl.vec(rop, f"q{tag}")[0]
                ip = -bl.vec(rop, f"i(vp{tag})")[0]  # drawn from VPWR
                ok = bl.bit_ok(vq, final, vdd)
                st["dc"][f"d{dv}"] = {"q": round(vq, 4), "ok": ok, "i_vpwr_a": ip,
                                      "nodes": op_nodes(rop, tag)}
                if not ok:
                    verdict["reasons"].append(
                        f"{name}: dc_not_static (D={dv}: DC Q={vq:.3f} V, held {final})")
            st["dc_ok"] = all(x["ok"] for x in st["dc"].values())
            # supply current of the held state: DC, with D equal to / opposite to Q
            st["i_vpwr_dc_a"] = {f"d{dv}": st["dc"][f"d{dv}"]["i_vpwr_a"] for dv in (0, 1)}
    except Exception as e:
        verdict["reasons"].append(f"bench_error: {e}")
    rc = bl.finish(out, "hold.json", f"hold {a.corner}", verdict)
    for name, st in verdict["states"].items():
        if st["clock"] == "high":
            s = st.get("survival_s")
            print(f"   {name}: survives {'> %.3g s' % st['window_s'] if s is None else '%.3g s' % s}")
    return rc


if __name__ == "__main__":
    sys.exit(main())
