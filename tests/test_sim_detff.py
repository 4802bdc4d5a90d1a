"""Gates of the detff transistor-level benches (sim/func.py, sim/hold.py).

Netlists: $DETFF_NETLIST_TT / $DETFF_NETLIST_SS, required (`make check` sets them to the
Magic-extracted RC netlists build/cells/detff/ext/detff.rc_{nom,max}.spice).  An unset variable or
a missing file fails the cell's tests; there is no fallback to the schematic (to bench the
schematic, name it: DETFF_NETLIST_TT=cells/detff/detff.spice).  The damaged cases in tests/cases/
are always the schematic's damaged copies and must fail for the expected reason.
Run folders: build/sim/pytest/<test>/ (git-ignored).  ~1.5 min on 1 core.
"""
from __future__ import annotations

import functools
import json
import shutil
import os
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import load_file as _load
from detff_netlists import netlist_for

ROOT = Path(__file__).resolve().parent.parent
SIM = ROOT / "sim"
CASES = ROOT / "tests" / "cases"
RUNS = ROOT / "build" / "sim" / "pytest"



bl = _load("benchlib", SIM / "benchlib.py")           # func.py imports it by this name
func = _load("detff_sim_func", SIM / "func.py")
detff_cases = _load("detff_cases", CASES / "detff_cases.py")


@functools.lru_cache(maxsize=None)
def run_bench(bench: str, netlist: str, corner: str, tag: str) -> tuple[int, dict]:
    out = RUNS / f"{bench}_{corner}_{tag}"
    shutil.rmtree(out, ignore_errors=True)  # a verdict of an earlier run must never be read
    proc = subprocess.run([sys.executable, str(SIM / f"{bench}.py"), "--netlist", netlist,
                           "--corner", corner, "--out", str(out)],
                          capture_output=True, text=True, env=dict(os.environ, OMP_NUM_THREADS="1"))
    verdict_file = out / f"{bench}.json"
    assert verdict_file.is_file(), f"{bench} wrote no verdict:\n{proc.stdout}\n{proc.stderr}"
    verdict = json.loads(verdict_file.read_text())
    assert (proc.returncode == 0) == verdict["pass"], "exit code disagrees with the verdict"
    return proc.returncode, verdict


# ----------------------------------------------------------------------------- the cell passes
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_func_passes(corner):
    _, v = run_bench("func", str(netlist_for(corner)), corner, "cell")
    assert v["pass"], v["reasons"]
    assert not v["port_map"]["missing_pins"], v["port_map"]
    phases = {r["phase"] for r in v["runs"]}
    assert phases == {"low", "high"}
    assert any(abs(r["load_f"] - 21e-15) < 1e-18 for r in v["runs"])
    for r in v["runs"]:
        assert r["n_bits"] >= 64
        assert r["n_ok"] == r["n_bits"], r["failures"][:5]
        # both edges captured changes of Q in both directions
        assert set(r["clk_to_q"]) == {"clk_rise_q_rise", "clk_rise_q_fall",
                                      "clk_fall_q_rise", "clk_fall_q_fall"}


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_hold_passes(corner):
    _, v = run_bench("hold", str(netlist_for(corner)), corner, "cell")
    assert v["pass"], v["reasons"]
    low = {n: s for n, s in v["states"].items() if s["clock"] == "low"}
    assert {(s["q"], s["capture_changed_q"]) for s in low.values()} == {
        (0, True), (0, False), (1, True), (1, False)}
    for n, s in low.items():
        assert s["capture_ok"] and s["tran_ok"] and s["dc_ok"], (n, s)
        assert set(s["dc"]) == {"d0", "d1"}
    high = {n: s for n, s in v["states"].items() if s["clock"] == "high"}
    assert {s["q"] for s in high.values()} == {0, 1}
    for s in high.values():          # reported, not gated: the figures must be there
        assert "survival_s" in s and "i_vpwr_avg_a" in s


@pytest.mark.parametrize("value", [None, "", "build/nonexistent/detff.rc_nom.spice"])
def test_netlist_required(monkeypatch, value):
    """An unset, empty or dangling DETFF_NETLIST_* is a failure naming the variable, not a
    silent switch to the schematic."""
    if value is None:
        monkeypatch.delenv("DETFF_NETLIST_TT", raising=False)
    else:
        monkeypatch.setenv("DETFF_NETLIST_TT", value)
    with pytest.raises(pytest.fail.Exception, match="DETFF_NETLIST_TT"):
        netlist_for("tt")


def test_netlist_taken_from_env(monkeypatch, tmp_path):
    p = tmp_path / "x.spice"
    p.write_text(".subckt detff CLK D VGND VNB VPB VPWR Q\n.ends\n")
    monkeypatch.setenv("DETFF_NETLIST_SS", str(p))
    assert netlist_for("ss") == p


# ----------------------------------------------------------------------------- damaged cases
def test_damaged_cases_are_current():
    for name in detff_cases.CASES:
        committed = (CASES / name).read_text()
        assert committed == detff_cases.make(name), (
            f"tests/cases/{name} is stale: run python3 tests/cases/detff_cases.py")


def test_func_fails_d_clk_swapped():
    rc, v = run_bench("func", str(CASES / "detff_d_clk_swapped.spice"), "tt", "swapped")
    assert rc != 0 and not v["pass"]
    assert v["reasons"] and all(r.startswith("q_mismatch") for r in v["reasons"]), v["reasons"]
    assert sum(len(r["failures"]) for r in v["runs"]) > 0


def test_func_fails_cut_node():
    """TG2 cut: the upper (falling-edge) path never reaches C -> falling-edge captures fail,
    rising-edge captures (lower path, TG4) still pass."""
    rc, v = run_bench("func", str(CASES / "detff_cut_node.spice"), "tt", "cut")
    assert rc != 0 and not v["pass"]
    assert v["reasons"] and all(r.startswith("q_mismatch") for r in v["reasons"]), v["reasons"]
    for r in v["runs"]:
        assert r["fail_fall_edges"] > 0, r
        assert r["fail_rise_edges"] == 0, r


def test_func_fails_nm1_short():
    """NM1 at minimum length (the known sizing trap): falling-edge captures that change Q land
    on the old value; rising-edge captures are unaffected."""
    rc, v = run_bench("func", str(CASES / "detff_nm1_short.spice"), "tt", "nm1_short")
    assert rc != 0 and not v["pass"]
    assert v["reasons"] and all(r.startswith("q_mismatch") for r in v["reasons"]), v["reasons"]
    for r in v["runs"]:
        if r["load_f"] < 20e-15:
            continue                     # the trap needs the heavy Q load
        assert r["fail_fall_edges"] > 0 and r["fail_rise_edges"] == 0, r
        assert all(f["why"] == "wrong_level" for f in r["failures"]), r["failures"][:3]


def test_hold_fails_no_nm1():
    """NM1 deleted: node X floats while CLK is low.  The 1 us transient still holds Q (the
    floating node keeps its charge), so only the DC check can catch it."""
    rc, v = run_bench("hold", str(CASES / "detff_no_nm1.spice"), "tt", "no_nm1")
    assert rc != 0 and not v["pass"]
    assert v["reasons"] and all("dc_not_static" in r for r in v["reasons"]), v["reasons"]
    for n, s in v["states"].items():
        if s["clock"] == "low":
            assert s["capture_ok"] and s["tran_ok"], (n, s)


# ----------------------------------------------------------------------------- the 10 % rule
@pytest.mark.parametrize("vdd", [1.8, 1.6])
def test_rail_rule_limits(vdd):
    assert bl.bit_ok(0.09 * vdd, 0, vdd)
    assert not bl.bit_ok(0.11 * vdd, 0, vdd)
    assert bl.bit_ok(0.91 * vdd, 1, vdd)
    assert not bl.bit_ok(0.89 * vdd, 1, vdd)
    # right level but wrong rail, and a value within 10 % of neither rail
    assert not bl.bit_ok(0.0, 1, vdd) and not bl.bit_ok(vdd, 0, vdd)
    assert bl.rail_level(0.5 * vdd, vdd) is None


def _synthetic_raw(stim, vdd, offset_for):
    """A waveform set where Q sits, before every next edge, at rail + offset_for(expected)."""
    t, ck, q = [0.0], [0.0], [0.0]
    clk = 0
    for i, te in enumerate(stim["edges"]):
        clk ^= 1
        t += [te - 20e-12, te + 20e-12]   # Q switches at the edge (sampled 50 ps before the next)
        ck += [ck[-1], clk * vdd]
        bit = stim["bits"][i]
        v = bit * vdd + offset_for(bit)
        q += [q[-1], v]
    return {"time": t, "v(ck0)": ck, "v(q0)": q}


@pytest.mark.parametrize("vdd", [1.8, 1.6])
@pytest.mark.parametrize("rail", [0, 1])
def test_rail_rule_in_comparison(vdd, rail):
    """The bench's bit comparison: Q 9 % from its rail counts, 11 % from it fails (each rail)."""
    stim = func.make_stimulus(64, 7, 2e-9)
    exp = list(stim["bits"])
    n_rail = sum(1 for b in exp if b == rail)
    assert 0 < n_rail < 64

    def off(frac):
        return lambda bit: 0.0 if bit != rail else (frac * vdd if rail == 0 else -frac * vdd)
    good = func.analyse(_synthetic_raw(stim, vdd, off(0.09)), 0, stim, 0, exp, vdd)
    bad = func.analyse(_synthetic_raw(stim, vdd, off(0.11)), 0, stim, 0, exp, vdd)
    assert good["n_ok"] == 64 and not good["failures"]
    assert bad["n_ok"] == 64 - n_rail
    assert all(f["why"] == "not_at_rail" and f["expected"] == rail for f in bad["failures"])


# ----------------------------------------------------------------------------- spec agreement
def test_corners_match_spec():
    """The benches are stdlib-only and carry their corners; the spec file is the authority."""
    sp = _load("slf_flow_spec", ROOT / "flow" / "spec.py").load()
    for name in ("tt", "ss"):
        c = sp["corners"][name]
        assert bl.CORNERS[name] == {"lib": c["models"], "temp": float(c["temp_c"]),
                                    "vdd": float(c["vdd_v"])}, name
    assert bl.model_lib().endswith("sky130A/" + sp["models"]["spice_lib"])


# ----------------------------------------------------------------------------- port order
def test_port_order_read_from_subckt(tmp_path):
    """Extracted netlists may order ports differently and carry extra ports."""
    p = tmp_path / "x.spice"
    p.write_text(".subckt detff Q VPWR\n+ w_extra#1 D CLK VGND VNB VPB\n.ends\n")
    line, info = bl.instance("u", p, {"CLK": "ck", "D": "dd", "Q": "qq", "VPWR": "vp",
                                      "VGND": "0", "VPB": "vb", "VNB": "0"})
    assert line.split()[1:] == ["qq", "vp", "nc_u_w_extra_1", "dd", "ck", "0", "0", "vb", "detff"]
    assert info["extra_ports"] == ["w_extra#1"] and not info["missing_pins"]
