"""Gates of the detff characterisation (char/): Liberty at tt and ss, the independent bench, the
comparison with the committed Liberty files, the Verilog specify block and OpenSTA.

Netlists: $DETFF_NETLIST_TT / $DETFF_NETLIST_SS, required (tests/char_common.py: `make check` sets
them to the Magic RC extractions; unset or missing is a failure, never a switch to the schematic).  Products of `make char` / `make char-verify` in build/char/detff/<corner>/
are reused when they were made from the same netlist and the same characteriser / bench code (hashes in
the Liberty header / the bench's simulation cache); otherwise they are regenerated here (about 2-3 min
per corner for the characterisation and 3 min for the independent bench, 2 cores; CHAR_JOBS=2).
Heavy steps take a lock (build/char/pytest.lock, shared with every characterised cell) so pytest-xdist
workers do not exceed the core budget.

The damaged cases (tests/cases/char_detff/*.json) are edits of the COMMITTED tt Liberty file (or of the
committed detff.v); each must fail its gate for the stated reason (or pass, for the 0.9 % figures).
The committed Liberty files must come from the netlists this run uses (the RC extractions: commit
`make char` products), otherwise libcompare and the undamaged control fail -- as they should.
"""
from __future__ import annotations

import functools
import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import char_common as CC
from detff_netlists import netlist_for

ROOT = Path(__file__).resolve().parent.parent
CHAR = ROOT / "char"
CASES = ROOT / "tests" / "cases" / "char_detff"
BUILD = CC.build_dir("detff", "tt").parent          # build/char/detff
MODEL = ROOT / "cells" / "detff" / "detff.v"
ENV = CC.ENV

sys.path.insert(0, str(CHAR))
import characterize  # noqa: E402  (code hash only)
import libparse  # noqa: E402
import slfspice  # noqa: E402
import verify  # noqa: E402  (the bench's reading of the Liberty definition)

heavy_lock = CC.heavy_lock


def committed(corner: str) -> Path:
    return CC.committed("detff", corner)


@functools.lru_cache(maxsize=None)
def char_lib(corner: str) -> tuple[Path, dict]:
    """(Liberty path, run info) for a corner; regenerated when missing or stale."""
    return CC.characterise("detff", corner)


def run_verify(lib: Path, corner: str, out: Path) -> tuple[int, dict]:
    return CC.run_verify("detff", lib, corner, out)


@functools.lru_cache(maxsize=None)
def verify_verdict(corner: str) -> dict:
    lib, _ = char_lib(corner)
    _, v = run_verify(lib, corner, BUILD / corner / "verify.json")
    return v


EXPECTED_GROUPS = (
    [f"{e} {t}" for e in ("rising_edge", "falling_edge")
     for t in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")]
    + [f"{k}_{e} {s}_constraint" for k in ("setup", "hold") for e in ("rising", "falling") for s in ("rise", "fall")]
    + [f"Q internal_power {e} {s}_power" for e in ("rising_edge", "falling_edge") for s in ("rise", "fall")]
    + [f"{p} internal_power when {w} {s}_power" for p, ws in (("CLK", ("D&Q", "!D&!Q")), ("D", ("CLK", "!CLK")))
       for w in ws for s in ("rise", "fall")]
    + [f"{p} {c}" for p in ("CLK", "D") for c in ("capacitance", "rise_capacitance", "fall_capacitance")]
    + ["leakage_power static", "leakage_power dynamic", "cell_leakage_power"])


# ----------------------------------------------------------------------------- characterisation
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_characterise(corner):
    lib, info = char_lib(corner)
    L = libparse.read(lib)
    assert L.name == slfspice.corner(corner)["libname"]
    cell = L.group("cell", "detff")
    ff = cell.group("ff")
    assert {ff.attr("clocked_on"), ff.attr("clocked_on_also")} == {"CLK", "!CLK"}
    assert ff.attr("next_state") == "D"
    arcs = sorted(t.attr("timing_type") for t in libparse.timing_groups(cell, "Q"))
    assert arcs == ["falling_edge", "rising_edge"]
    for t in libparse.timing_groups(cell, "Q"):
        for tb in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            tab = libparse.table(t.group(tb))
            assert len(tab["index_1"]) >= 3 and len(tab["index_2"]) >= 3
            assert all(v > 0 for row in tab["values"] for v in row)
    cons = sorted(t.attr("timing_type") for t in libparse.timing_groups(cell, "D"))
    assert cons == ["hold_falling", "hold_rising", "setup_falling", "setup_rising"]
    assert len(cell.groups_of("leakage_power")) == 8
    for p in ("CLK", "D"):
        assert float(cell.group("pin", p).attr("capacitance")) > 0


def test_rerun_is_deterministic():
    """A characterisation task rerun in a fresh process gives the same printed figures (tt, one delay task)."""
    lib, _ = char_lib("tt")
    raw = json.loads((BUILD / "tt" / "runs" / "raw.json").read_text())
    # rerun one delay task in a fresh process and compare its numbers with the full run's
    out = BUILD / "tt" / "determinism"
    if out.exists():
        shutil.rmtree(out)
    code = ("import sys,json; sys.path.insert(0,%r); import characterize as C, slfspice; from pathlib import Path;"
            "c=slfspice.corner('tt'); rd=Path(%r); rd.mkdir(parents=True);"
            "p=slfspice.prepare_netlist(%r,'detff',rd/'cell.sp');"
            "ctx={'vdd':c['vdd_v'],'rundir':rd,'deck':C.make_deck(c,str(rd/'cell.sp'),p,'detff')};"
            "print(json.dumps(C.task_delay(ctx, C.SLEWS[1])))") % (str(CHAR), str(out), str(netlist_for("tt")))
    with heavy_lock():
        p = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, env=ENV)
    assert p.returncode == 0, p.stderr[-2000:]
    again = json.loads(p.stdout.strip().splitlines()[-1])
    first = next(r for r in raw["results"] if r["kind"] == "delay" and r["slew"] == again["slew"])
    # compared as the Liberty file prints them (ngspice's last printed digit of nA-level static currents
    # can differ between processes, ~1e-13 of an energy; the written figures do not)
    fmt = {"delay": characterize.FMT_T, "tran": characterize.FMT_T, "energy": characterize.FMT_E}

    def printed(d):
        return {k: {q: fmt[q] % v for q, v in x.items()} for k, x in d.items()}
    assert printed(first["data"]) == printed(again["data"])


# ----------------------------------------------------------------------------- independent bench
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_verify_independent_bench(corner):
    v = verify_verdict(corner)
    assert v["passed"], v["failures"]
    assert not v["structure_errors"]
    for g in EXPECTED_GROUPS:
        assert g in v["groups"], f"{g} not compared"
        assert v["groups"][g]["tight_all"] and v["groups"][g]["loose_all"], (g, v["groups"][g])
    # every entry of every table is compared (not samples)
    cell = libparse.read(char_lib(corner)[0]).group("cell", "detff")
    n_entries = sum(len(r) for pin in ("Q", "D", "CLK") for g in cell.group("pin", pin).groups
                    if g.type in ("timing", "internal_power") for t in g.groups
                    for r in libparse.table(t)["values"])
    assert len(v["comparisons"]) == n_entries + 6 + 8 + 1, (len(v["comparisons"]), n_entries)


def test_verify_committed_tt():
    """The undamaged committed tt Liberty passes the bench (control for the damaged cases)."""
    char_lib("tt")
    verify_verdict("tt")                     # makes the simulation cache
    rc, v = run_verify(committed("tt"), "tt", BUILD / "cases" / "committed_tt.verify.json")
    assert v["runs"]["memo_before"] > 0, "the damaged cases must judge against the same simulations"
    assert rc == 0 and v["passed"], v["failures"]


# The Liberty definition, written out here: a constraint table is named after the transition of the
# constrained pin (D) at the check; setup = D before the clock edge, hold = D after it.
LIBERTY_CONSTRAINTS = {
    # (timing_type, table): (D transition, before/after the edge, value captured by that edge)
    ("setup_rising", "rise_constraint"): ("rise", "before", 1),
    ("setup_rising", "fall_constraint"): ("fall", "before", 0),
    ("hold_rising", "rise_constraint"): ("rise", "after", 0),
    ("hold_rising", "fall_constraint"): ("fall", "after", 1),
    ("setup_falling", "rise_constraint"): ("rise", "before", 1),
    ("hold_falling", "fall_constraint"): ("fall", "after", 1),
}


@pytest.mark.parametrize("key", sorted(LIBERTY_CONSTRAINTS), ids=lambda k: "%s-%s" % k)
def test_constraint_senses_follow_the_liberty_definition(key):
    d_trans, when, captured = LIBERTY_CONSTRAINTS[key]
    kind = key[0].split("_")[0]
    assert (kind == "setup") == (when == "before")
    m = verify.constraint_meaning(*key)
    assert (m["kind"], m["captured"]) == (kind, captured)
    assert m["clk"] == ("rise" if key[0].endswith("rising") else "fall")
    assert characterize.captured_of(kind, key[1]) == captured


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_hold_rising_rise_needs_d_after_the_edge(corner):
    """Reference: a captured 0 survives only when D rises ~0.1 ns or more after CLK rises (the figure a
    swapped sense put at -2.5 ps); the independent bench judges the exact figures."""
    cell = libparse.read(char_lib(corner)[0]).group("cell", "detff")
    tab = libparse.table(libparse.timing_of(cell, "D", "hold_rising")[0].group("rise_constraint"))
    assert all(v > 0 for row in tab["values"] for v in row), tab["values"]
    assert libparse.lookup(tab, 0.2, 0.2) > 0.05, tab["values"]


# ----------------------------------------------------------------------------- committed files
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_libcompare_committed(corner):
    lib, _ = char_lib(corner)
    assert committed(corner).is_file(), f"{committed(corner)} is not committed (make char char-commit)"
    out = BUILD / corner / "libcompare.json"
    p = subprocess.run([sys.executable, str(CHAR / "libcompare.py"), "--ref", str(committed(corner)),
                        "--new", str(lib), "--out", str(out)], capture_output=True, text=True)
    v = json.loads(out.read_text())
    assert p.returncode == 0 and v["passed"], v["misses"][:20]
    assert v["figures"] > 300


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_opensta_reads_and_times_both_edges(corner):
    lib, _ = char_lib(corner)
    libs = [str(lib)] + ([str(committed(corner))] if committed(corner).is_file() else [])
    out = BUILD / corner / "sta.json"
    p = subprocess.run([sys.executable, str(CHAR / "stacheck.py"), "--out", str(out)]
                       + [a for x in libs for a in ("--lib", x)], capture_output=True, text=True)
    v = json.loads(out.read_text())
    assert p.returncode == 0 and v["passed"], [r["errors"] for r in v["libs"]]
    assert len(v["libs"]) == 2, "committed Liberty missing"


def test_specify_block_agrees_with_liberty():
    out = BUILD / "specify_check.json"
    p = subprocess.run([sys.executable, str(CHAR / "specify.py"), "--check", "--lib", str(committed("tt")),
                        "--model", str(MODEL), "--out", str(out)], capture_output=True, text=True)
    v = json.loads(out.read_text())
    assert p.returncode == 0 and v["passed"], v["mismatches"]
    assert len(v["entries"]) == 12


def test_specify_model_compiles_with_timing():
    exe = shutil.which("iverilog")
    assert exe, "iverilog not on PATH"
    tb = BUILD / "specify_tb.v"
    tb.parent.mkdir(parents=True, exist_ok=True)
    tb.write_text("`timescale 1ns/1ps\nmodule tb; reg c=0, d=0; wire q; detff u(.CLK(c), .D(d), .Q(q));\n"
                  "initial begin #1 d=1; #2 c=1; #2 d=0; #2 c=0; #2 $display(\"q=%b\", q); $finish; end\nendmodule\n")
    p = subprocess.run([exe, "-gspecify", "-o", str(BUILD / "specify_tb.vvp"), str(MODEL), str(tb)],
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    r = subprocess.run(["vvp", str(BUILD / "specify_tb.vvp")], capture_output=True, text=True)
    assert "q=0" in r.stdout, r.stdout + r.stderr


# ----------------------------------------------------------------------------- damaged cases
CASE_FILES = sorted(CASES.glob("*.json"))


def test_cases_present():
    cases = [json.loads(f.read_text()) for f in CASE_FILES]
    assert {c["gate"] for c in cases} == {"verify", "libcompare", "specify"}
    # every gate has cases on each side of its limit: some must fail, some must pass
    for gate in ("verify", "libcompare", "specify"):
        mine = [c for c in cases if c["gate"] == gate]
        assert any(c.get("expect_pass") for c in mine) or gate == "verify", gate
        assert any(not c.get("expect_pass") for c in mine), gate
    # the independent bench: every entry type just past and just inside its loose bound, on both sides
    for kind in ("delay", "transition", "setup", "hold", "qpower", "pinpower", "cap", "leak", "leakdyn"):
        for side in ("high", "low"):
            for where in ("past", "inside"):
                assert (CASES / f"loose_{kind}_{side}_{where}.json").is_file(), (kind, side, where)


@pytest.mark.parametrize("case_file", CASE_FILES, ids=[f.stem for f in CASE_FILES])
def test_damaged_case(case_file):
    """Each case must fail its gate for the reasons it names, or (expect_pass) pass it: a case just inside
    a limit proves the limit is where the case next to it says."""
    CC.damaged_case(case_file, "detff", MODEL, verify_verdict)
