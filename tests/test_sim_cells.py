"""Gates of the combinational cells' functional bench (sim/comb.py): ngspice against the Verilog model in
Icarus, for every combinational cell of the cells' data (flow/cells.py), at every CI corner of the spec.

Netlists: a generated cell (cell.yaml `generated: true`) is simulated on its Magic R+C extraction of the
corner's RC pairing, build/cells/<cell>/ext/<cell>.rc_<rc>.spice (tt: rc_nom, ss: rc_max; `make check`
runs `make extract` first); a missing one fails the test. A cell whose generator has not landed yet
(mux4 today) is simulated on its hand-written schematic, cells/<cell>/<cell>.spice, until its data says
`generated: true`.
Every input combination and every single-input change from each (an Euler walk of the n-cube, n * 2^n
changes), each output sampled before the next change and within 10 % of VDD of its rail, plus an
operating point per combination (the held levels are DC solutions). Cases that must fail: the cell's
schematic with its data's two inputs exchanged (tests/cases/<cell>_<a>_<b>_swapped.spice; mux4: S0 and
A0, fault.mux4pins), a damaged Verilog model, a missing netlist, and the rail rule one step past its
limit on each rail, in the transient and in the DC check.
Run folders: build/sim/pytest/comb_<cell>_<corner>_<tag>/ (git-ignored).
"""
from __future__ import annotations

import functools
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import ROOT, cell_data, load_file

SIM = ROOT / "sim"
CASES = ROOT / "tests" / "cases"
RUNS = ROOT / "build" / "sim" / "pytest"


comb = load_file("slf_sim_comb", SIM / "comb.py")
bl = comb.bl
swap_cases = load_file("swap_cases", CASES / "swap_cases.py")
COMB = cell_data.names(kinds=["combinational"])
CORNERS = comb.slf_spec.ci_corners(comb.slf_spec.load())


def netlist_for(cell: str, corner: str) -> Path:
    """The netlist a cell's gate runs on: its extraction when it is generated (a missing one fails the
    test, never a fallback), its schematic while it has no generator."""
    if cell_data.load(cell)["generated"]:
        p = comb.default_netlist(cell, corner)
        if not p.is_file():
            pytest.fail(f"{cell} is generated but {p} is missing: run `make extract`", pytrace=False)
        return p
    return ROOT / "cells" / cell / f"{cell}.spice"


@functools.lru_cache(maxsize=None)
def run_comb(cell: str, netlist: str, corner: str, tag: str, model: str | None = None) -> tuple[int, dict]:
    out = RUNS / f"comb_{cell}_{corner}_{tag}"
    shutil.rmtree(out, ignore_errors=True)  # a verdict of an earlier run must never be read
    cmd = [sys.executable, str(SIM / "comb.py"), "--cell", cell, "--corner", corner, "--netlist", netlist,
           "--out", str(out)] + (["--model", model] if model else [])
    proc = subprocess.run(cmd, capture_output=True, text=True, env=dict(os.environ, OMP_NUM_THREADS="1"))
    vf = out / "comb.json"
    assert vf.is_file(), f"comb.py wrote no verdict:\n{proc.stdout}\n{proc.stderr}"
    v = json.loads(vf.read_text())
    assert (proc.returncode == 0) == v["pass"], "exit code disagrees with the verdict"
    return proc.returncode, v


# ----------------------------------------------------------------------------- the cells pass
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", COMB)
def test_comb_passes(cell, corner):
    d = cell_data.load(cell)
    nl = netlist_for(cell, corner)
    _, v = run_comb(cell, str(nl), corner, "cell")
    assert v["pass"], (v["reasons"], v.get("failures", [])[:5], v.get("dc", {}).get("failures", [])[:5])
    n = len(d["inputs"])
    assert v["flips"] == n * 2 ** n and v["states"] == 2 ** n
    assert v["n_samples"] == v["n_ok"] == (n * 2 ** n + 1) * len(d["outputs"])
    assert v["dc"]["n_states"] == 2 ** n and not v["dc"]["failures"]
    assert not v["function_disagreements"] and not v["port_map"]["missing_pins"], v["port_map"]
    assert Path(v["netlist"]) == nl.resolve()
    if d["generated"]:
        assert nl.name == f"{cell}.rc_{comb.corner_figures(corner)['rc']}.spice"


# ----------------------------------------------------------------------------- cases that must fail
@pytest.mark.parametrize("cell", COMB)
def test_comb_fails_swapped_inputs(cell):
    """The schematic with the data's two inputs exchanged (mux4: the select S0 and the data input A0)
    fails in the transient and at the operating points, with wrong levels only (not a bench error)."""
    rc, v = run_comb(cell, str(CASES / swap_cases.file_name(cell)), "tt", "swapped")
    assert rc != 0 and not v["pass"]
    assert [r.split(":")[0] for r in v["reasons"]] == ["x_mismatch", "dc_mismatch"], v["reasons"]
    assert {f["why"] for f in v["failures"] + v["dc"]["failures"]} == {"wrong_level"}


def test_damaged_verilog_model_fails(tmp_path):
    """The expected levels are Icarus's: mux4's model with its second level's choice reversed (X = S1 ?
    m0 : m1) disagrees with the cell data's function (cross-check) and with the true netlist."""
    src = (ROOT / "cells" / "mux4" / "mux4.v").read_text()
    assert src.count("assign X = S1 ? m1 : m0;") == 1
    bad = tmp_path / "mux4.v"
    bad.write_text(src.replace("assign X = S1 ? m1 : m0;", "assign X = S1 ? m0 : m1;"))
    rc, v = run_comb("mux4", str(netlist_for("mux4", "tt")), "tt", "badmodel", str(bad))
    assert rc != 0
    assert [r.split(":")[0] for r in v["reasons"]] == ["verilog_model_mismatch", "x_mismatch", "dc_mismatch"]
    assert len(v["function_disagreements"]) == 32 and {f["why"] for f in v["failures"]} == {"wrong_level"}


def test_missing_netlist_fails(tmp_path):
    rc, v = run_comb("mux4", str(tmp_path / "none.spice"), "tt", "nonetlist")
    assert rc != 0 and len(v["reasons"]) == 1 and v["reasons"][0].startswith("bench_error: netlist"), v["reasons"]


def test_generated_cell_without_extraction_fails(monkeypatch, tmp_path):
    """Once a cell is generated its gate needs the extraction: a missing one is a failure naming it."""
    real = cell_data.load
    monkeypatch.setattr(cell_data, "load", lambda c: dict(real(c), generated=True))
    monkeypatch.setattr(comb, "default_netlist", lambda c, k: tmp_path / f"{c}.rc_nom.spice")
    with pytest.raises(pytest.fail.Exception, match=r"mux4 is generated but .*mux4\.rc_nom\.spice is missing"):
        netlist_for("mux4", "tt")


def test_swapped_cases_are_current():
    for cell in swap_cases.cells():
        committed = (CASES / swap_cases.file_name(cell)).read_text()
        assert committed == swap_cases.make(cell), f"tests/cases/{swap_cases.file_name(cell)} is stale: " \
                                                   "run python3 tests/cases/swap_cases.py"


# ----------------------------------------------------------------------------- the stimulus
@pytest.mark.parametrize("n", [1, 2, 3, 6])
def test_walk_takes_every_change_once(n):
    stim = comb.make_stimulus(n, 2e-9, 0.25e-9)
    pairs = [(s, i) for s, i in zip(stim["states"], stim["flips"])]
    assert len(pairs) == len(set(pairs)) == n * 2 ** n
    assert set(pairs) == {(s, i) for s in range(2 ** n) for i in range(n)}
    assert stim["states"][0] == stim["states"][-1] == 0
    assert all(a ^ b == 1 << i for a, b, i in zip(stim["states"], stim["states"][1:], stim["flips"]))
    # each combination is read before the next change starts, and the last one at the end
    assert all(0 < c - s <= comb.SAMPLE_GUARD + 1e-15 for s, c in zip(stim["samples"], stim["changes"]))
    assert len(stim["samples"]) == len(stim["states"]) and stim["samples"][-1] < stim["tstop"]


def test_stimulus_follows_spec(tmp_path):
    """The deck drives each input with ramps of the spec's input transition (10-90 %) between the rails,
    loads each output with the spec's output load, at the corner's VDD, temperature and model section."""
    sp = comb.slf_spec.load()
    d = cell_data.load("mux4")
    nl = tmp_path / "mux4.spice"
    nl.write_text(".subckt mux4 A0 A1 A2 A3 S0 S1 VGND VNB VPB VPWR X\n.ends\n")
    for corner in CORNERS:
        c = sp["corners"][corner]
        fig = comb.corner_figures(corner)
        assert (fig["section"], fig["temp"], fig["vdd"]) == (c["models"], float(c["temp_c"]), float(c["vdd_v"]))
        assert fig["lib"].endswith("sky130A/" + sp["models"]["spice_lib"])
        ramp = fig["slew_10_90_s"] / 0.8
        assert abs(0.8 * ramp - sp["sdc"]["input_transition_ns"] * 1e-9) < 1e-15
        stim = comb.make_stimulus(6, 2e-9, ramp)
        deck, info = comb.build_deck(d, nl, fig, stim)
        assert not info["missing_pins"]
        assert f".lib {fig['lib']} {c['models']}" in deck and f".temp {float(c['temp_c'])}" in deck
        for p in d["inputs"]:
            line = next(ln for ln in deck.splitlines() if ln.startswith(f"Vin_{p.lower()} "))
            nums = [float(x) for x in line.split("PWL(")[1].rstrip(")").split()]
            pts = list(zip(nums[::2], nums[1::2]))
            ramps = [(t1 - t0, v0, v1) for (t0, v0), (t1, v1) in zip(pts[1:], pts[2:]) if v0 != v1]
            assert len(ramps) == 2 ** 6
            assert all(abs(r - ramp) < 1e-15 and {v0, v1} == {0.0, fig["vdd"]} for r, v0, v1 in ramps)
        loads = [ln for ln in deck.splitlines() if ln.startswith("Cl_")]
        assert loads == [f"Cl_x x 0 {sp['sdc']['output_load_pf'] * 1e-12:.4e}"]


# ----------------------------------------------------------------------------- the 10 % rule
def _synthetic(stim, cell, level_of):
    """Waveforms where every output sits, at every sample, at level_of(expected level)."""
    t, out = [0.0], [level_of(0)]
    exp = []
    for k, ts in enumerate(stim["samples"]):
        v = cell_data.evaluate(cell["function"]["X"], comb.bits(stim["states"][k], cell["inputs"]))
        exp.append({"X": v})
        t += [ts - 5e-12, ts + 5e-12]
        out += [level_of(v), level_of(v)]
    return {"time": t, "v(x)": out}, exp


@pytest.mark.parametrize("vdd", [1.8, 1.6])
@pytest.mark.parametrize("rail", [0, 1])
def test_rail_rule_in_comparison(vdd, rail):
    """The transient check: an output 9 % of VDD off its rail counts, 11 % off fails (not_at_rail), on
    each rail; the other rail untouched."""
    cell = cell_data.load("mux4")
    stim = comb.make_stimulus(6, 2e-9, 0.25e-9)

    def off(frac):
        return lambda b: b * vdd + (0 if b != rail else (frac * vdd if rail == 0 else -frac * vdd))
    raw, exp = _synthetic(stim, cell, off(0.09))
    good = comb.analyse(raw, cell, stim, exp, vdd)
    raw, exp = _synthetic(stim, cell, off(0.11))
    bad = comb.analyse(raw, cell, stim, exp, vdd)
    n_rail = sum(1 for e in exp if e["X"] == rail)
    assert 0 < n_rail < len(exp)
    assert good["n_ok"] == good["n_samples"] == len(exp) and not good["failures"]
    assert bad["n_ok"] == len(exp) - n_rail
    assert all(f["why"] == "not_at_rail" and f["expected"] == rail for f in bad["failures"])


@pytest.mark.parametrize("vdd", [1.8, 1.6])
@pytest.mark.parametrize("rail", [0, 1])
def test_rail_rule_in_dc_check(vdd, rail):
    """The operating-point check: 9 % off the rail passes, 11 % off fails (not_at_rail); the wrong rail
    fails as wrong_level."""
    cell = cell_data.load("mux4")
    want = {s: {"X": cell_data.evaluate(cell["function"]["X"], comb.bits(s, cell["inputs"]))} for s in range(64)}

    def dc(frac, flip=False):
        return {s: {"X": ((1 - e["X"]) if flip else e["X"]) * vdd +
                    (0 if e["X"] != rail else (frac * vdd if rail == 0 else -frac * vdd))}
                for s, e in want.items()}
    assert not comb.analyse_dc(dc(0.09), cell, want, vdd)["failures"]
    bad = comb.analyse_dc(dc(0.11), cell, want, vdd)["failures"]
    assert len(bad) == 32 and all(f["why"] == "not_at_rail" and f["expected"] == rail for f in bad)
    wrong = comb.analyse_dc(dc(0.0, flip=True), cell, want, vdd)["failures"]
    assert len(wrong) == 64 and {f["why"] for f in wrong} == {"wrong_level"}
