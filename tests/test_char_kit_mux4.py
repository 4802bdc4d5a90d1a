"""Issue 7: mux4's A0 -> X no slower than the kit's extracted sky130_fd_sc_hd__mux4_1 on the same
bench (sim/kitcompare.py), at tt and ss, rise and fall.

The kit cell is Magic-extracted from the kit's GDS at run time, as our cells are (style of each
corner's RC from the spec), into build/kitcompare/pytest/; the bench then runs the A0 arcs of both
netlists at both corners (`--arcs a0`: the full bench's deck, cut after the A0 arcs).

Our netlist: $MUX4_NETLIST_TT / $MUX4_NETLIST_SS, else the extracted
build/cells/mux4/ext/mux4.rc_nom.spice / mux4.rc_max.spice (the corner's RC from the spec). A
missing file fails. `slf cell mux4` generates the cell, so the netlist must be that extracted one: a
named schematic fails.

Cases: tests/cases/kit_mux4/verdict_cases.json holds results cut to what each gate reads and the
exact reasons it must give: ours equal to the kit passes, ours 1 % slower on any one of the four
gated arcs fails on that arc alone, a missing run fails naming it; the kit's figures within 2 % of
the issue's (562 ps, 742 ps, 65.6 fJ at tt: the bench is the issue's bench only if it reproduces
them) pass at 1.9 % and fail at 2.1 % on each side. tests/cases/kit_mux4/mux4_weak_output.spice, the
schematic with a weak output inverter, must fail the A0 gate at tt on both arcs, for being slower.
Run folders: build/kitcompare/pytest/ (git-ignored). About 2 CPU-minutes on one core.
"""
from __future__ import annotations

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "kit_mux4"
RUNS = ROOT / "build" / "kitcompare" / "pytest"


sys.path.insert(0, str(ROOT / "sim"))
import kitcompare as kc  # noqa: E402

CORNERS = ["tt", "ss"]


def netlist_for(corner: str) -> Path:
    """Our netlist of the corner ($MUX4_NETLIST_<CORNER>, else the extracted one); fails if missing."""
    p = kc.ours_netlist(corner)
    if not p.is_file():
        pytest.fail(f"{kc.netlist_var(corner)}: {p}: no such file (the extracted netlist: `make extract` once "
                    f"mux4 is generated; to bench the schematic, name it)", pytrace=False)
    return p


def run_bench(tag: str, netlists: dict, kit_netlists: dict | None = None, corners=CORNERS) -> tuple[int, dict]:
    out = RUNS / tag
    shutil.rmtree(out, ignore_errors=True)  # a result of an earlier run must never be read
    cmd = [sys.executable, str(ROOT / "sim" / "kitcompare.py"), "--arcs", "a0", "--out", str(out),
           "--corners", *corners]
    for c in corners:
        cmd += [f"--netlist-{c}", str(netlists[c])]
        if kit_netlists:
            cmd += [f"--kit-netlist-{c}", str(kit_netlists[c])]
    proc = subprocess.run(cmd, capture_output=True, text=True, env=dict(os.environ, OMP_NUM_THREADS="1"))
    f = out / "kitcompare.json"
    assert f.is_file(), f"kitcompare wrote no result:\n{proc.stdout}\n{proc.stderr}"
    result = json.loads(f.read_text())
    assert (proc.returncode == 0) == result["a0_gate"]["pass"], "exit code disagrees with the verdict"
    return proc.returncode, result


@pytest.fixture(scope="module")
def bench():
    """The A0 bench on our netlists and the freshly extracted kit cell, tt and ss."""
    _, result = run_bench("cell", {c: netlist_for(c) for c in CORNERS})
    assert not result["errors"], result["errors"]
    return result


# ----------------------------------------------------------------------------- the cell
def test_kit_extracted_as_our_cells(bench):
    """The kit cell went through flow/signoff/extract.py with each corner's RC style from the spec,
    and its netlist is what the bench ran."""
    for c in CORNERS:
        e = bench["kit_extraction"][c]
        assert e["pass"] and not e["errors"], e
        assert e["style"] == kc.corner_data(c)["style"], (c, e["style"])
        assert e["devices"] == 26 and e["resistors"] > 0 and e["capacitors"] > 0, e
        assert bench["results"][c]["kit"]["netlist"] == e["netlist"]
        assert Path(e["netlist"]).is_relative_to(RUNS), e["netlist"]


def test_kit_reproduces_the_issue_figures(bench):
    v = kc.kit_issue_verdict(bench)
    assert v["pass"], v["reasons"]


def test_a0_no_slower_than_kit(bench):
    assert bench["corners"] == CORNERS
    for c in CORNERS:
        assert bench["results"][c]["ours"]["netlist"] == str(netlist_for(c))
        assert set(bench["results"][c]["ours"]["arcs"]) == set(kc.GATED)
    v = kc.a0_verdict(bench)
    assert v["pass"], v["reasons"]


def test_extracted_netlist_once_generated(slf, tmp_path):
    """Once slf generates mux4 the gate runs on the extracted netlist of each corner's RC."""
    generated = subprocess.run([slf, "cell", "mux4", "--out", str(tmp_path)], capture_output=True).returncode == 0
    for c in CORNERS:
        default = kc.default_netlist(c)
        assert default == ROOT / "build" / "cells" / "mux4" / "ext" / f"mux4.rc_{kc.corner_data(c)['rc']}.spice"
        if generated:
            assert netlist_for(c).resolve() == default.resolve(), (
                f"mux4 is generated: {kc.netlist_var(c)} must be unset or name {default} (drop the schematic from "
                f"`make check` and add mux4 to the extracted cells)")


# ----------------------------------------------------------------------------- cases
VERDICT_CASES = json.loads((CASES / "verdict_cases.json").read_text())["cases"]


@pytest.mark.parametrize("name", sorted(VERDICT_CASES))
def test_verdict_cases(name):
    case = VERDICT_CASES[name]
    fn = {"a0": kc.a0_verdict, "kit_issue": kc.kit_issue_verdict}[case["gate"]]
    v = fn(case["result"])
    assert v["reasons"] == case["reasons"], (case["note"], v["reasons"])
    assert v["pass"] == (not case["reasons"])


def test_verdict_cases_cover_each_side():
    """Every gated arc at each corner has a must-fail case, and each gate a passing one at or inside its limit."""
    fails = {(n.split("_")[1], n.split("_")[2]) for n, c in VERDICT_CASES.items()
             if c["gate"] == "a0" and n.endswith("_1pct_slower")}
    assert fails == {(c, e) for c in CORNERS for e in ("rise", "fall")}
    kit = {n for n, c in VERDICT_CASES.items() if c["gate"] == "kit_issue" and c["reasons"]}
    assert kit == {f"kit_issue_{f}_{s}" for f in ("rise", "fall", "energy") for s in ("high", "low")}
    assert all(not VERDICT_CASES[n]["reasons"] for n in ("ours_equal_kit", "kit_issue_inside_high",
                                                          "kit_issue_inside_low"))


def test_missing_netlist_fails(tmp_path):
    r = kc.run_one("ours", tmp_path / "mux4.rc_nom.spice", "mux4", "tt", "a0", tmp_path)
    assert not r["ok"] and r["errors"] == [f"netlist missing: {tmp_path / 'mux4.rc_nom.spice'}"]
    v = kc.a0_verdict({"corners": ["tt"], "results": {"tt": {"ours": r, "kit": {"ok": True, "arcs": {}}}}})
    assert v["reasons"] == [f"tt: ours run failed: netlist missing: {tmp_path / 'mux4.rc_nom.spice'}"]


def test_weak_output_netlist_fails(bench):
    """The damaged schematic fails the gate at tt on both arcs, for being slower than the kit."""
    kit = {"tt": bench["kit_extraction"]["tt"]["netlist"]}
    rc, r = run_bench("weak_output", {"tt": CASES / "mux4_weak_output.spice"}, kit, corners=["tt"])
    assert rc == 1
    reasons = r["a0_gate"]["reasons"]
    assert len(reasons) == 2 and [x.split(":")[0] for x in reasons] == ["tt A0r_Xr", "tt A0f_Xf"], reasons
    assert all("slower than the kit's" in x for x in reasons), reasons
