"""Shared by the characterisation gates (tests/test_char_detff.py, tests/test_char_comb.py): the netlist a
cell's gates run on, the products of `make char` / `make char-verify` (build/char/<cell>/<corner>/), reused
when made from the same netlist and code, and the damaged-case runner.

Heavy steps take one lock (build/char/pytest.lock) so that pytest-xdist workers do not exceed the core
budget (CHAR_JOBS ngspice runs at a time).
"""
from __future__ import annotations

import contextlib
import fcntl
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CHAR = ROOT / "char"
BUILD = ROOT / "build" / "char"
JOBS = os.environ.get("CHAR_JOBS", "2")
ENV = dict(os.environ, OMP_NUM_THREADS="1")

sys.path.insert(0, str(CHAR))
import characterize  # noqa: E402  (code hash only)
import libmutate  # noqa: E402
import specify  # noqa: E402


def netlist_of(cell: str, corner: str) -> Path:
    """The netlist named by $<CELL>_NETLIST_<CORNER> (`make check` sets it from mk/char.mk's
    CHAR_NETLIST_<cell>_<corner>); an unset variable or a missing file fails, never a fallback."""
    var = f"{cell.upper()}_NETLIST_{corner.upper()}"
    val = os.environ.get(var, "")
    if not val:
        pytest.fail(f"{var} is not set: the {cell} gates need the netlist `make check` names "
                    f"(mk/char.mk, CHAR_NETLIST_{cell}_{corner})", pytrace=False)
    p = Path(val)
    if not p.is_file():
        pytest.fail(f"{var}={val}: no such file (run `make extract`)", pytrace=False)
    return p


def build_dir(cell: str, corner: str) -> Path:
    return BUILD / cell / corner


def committed(cell: str, corner: str) -> Path:
    return ROOT / "cells" / cell / f"{cell}__{corner}.lib"


@contextlib.contextmanager
def heavy_lock():
    BUILD.mkdir(parents=True, exist_ok=True)
    with open(BUILD / "pytest.lock", "w") as f:
        fcntl.flock(f, fcntl.LOCK_EX)
        try:
            yield
        finally:
            fcntl.flock(f, fcntl.LOCK_UN)


def product_is_current(lib: Path, netlist: Path, cell: str) -> bool:
    if not lib.is_file():
        return False
    head = lib.read_text()[:3000]
    m = re.search(r"netlist sha256 (\w+); characteriser sha256 (\w+)", head)
    return bool(m) and m.group(1) == characterize.file_sha(netlist) and m.group(2) == characterize.code_sha(cell)


def characterise(cell: str, corner: str) -> tuple[Path, dict]:
    """(Liberty path, run info) of a fresh characterisation; regenerated when missing or stale."""
    d = build_dir(cell, corner)
    lib = d / f"{cell}__{corner}.lib"
    netlist = netlist_of(cell, corner)
    with heavy_lock():
        if not product_is_current(lib, netlist, cell):
            p = subprocess.run([sys.executable, str(CHAR / "characterize.py"), "--cell", cell, "--netlist",
                                str(netlist), "--corner", corner, "--out", str(lib), "--jobs", JOBS,
                                "--rundir", str(d / "runs")], capture_output=True, text=True, env=ENV)
            assert p.returncode == 0, f"characterize {cell} {corner} failed:\n{p.stdout}\n{p.stderr[-3000:]}"
    info = json.loads((d / "runs" / "raw.json").read_text())
    return lib, {"seconds": info.get("seconds"), "jobs": info.get("jobs"), "cpu_seconds": info.get("cpu_seconds")}


def run_verify(cell: str, lib: Path, corner: str, out: Path) -> tuple[int, dict]:
    d = build_dir(cell, corner)
    with heavy_lock():
        p = subprocess.run([sys.executable, str(CHAR / "verify.py"), "--cell", cell, "--lib", str(lib), "--netlist",
                            str(netlist_of(cell, corner)), "--corner", corner, "--out", str(out), "--jobs", JOBS,
                            "--rundir", str(d / "verify_runs"), "--sims", str(d / "verify_sims.json")],
                           capture_output=True, text=True, env=ENV)
    assert out.is_file(), f"verify wrote no verdict:\n{p.stdout}\n{p.stderr[-3000:]}"
    v = json.loads(out.read_text())
    assert (p.returncode == 0) == v["passed"], "verify exit code disagrees with its verdict"
    return p.returncode, v


def damaged_case(case_file: Path, cell: str, model: Path, verify_fresh, tables: dict | None = None) -> None:
    """Build the case's damaged copy of the committed Liberty file (or model) and run its gate: it must fail
    for the reasons the case names, or (expect_pass) pass.  verify_fresh(corner) makes the shared
    simulation memo (the fresh characterisation's bench run) first."""
    case = json.loads(case_file.read_text())
    outdir = BUILD / cell / "cases"
    outdir.mkdir(parents=True, exist_ok=True)
    out = outdir / f"{case_file.stem}.json"
    if case["gate"] == "specify":
        damaged = outdir / f"{case_file.stem}.v"
        lib = committed(cell, "tt")
        damaged.write_text(libmutate.build(case, model.read_text(), specify.figures(lib, cell)))
        p = subprocess.run([sys.executable, str(CHAR / "specify.py"), "--cell", cell, "--check", "--lib", str(lib),
                            "--model", str(damaged), "--out", str(out)], capture_output=True, text=True)
        v = json.loads(out.read_text())
        rc, passed, reasons = p.returncode, v["passed"], v["mismatches"]
    else:
        damaged = outdir / f"{case_file.stem}.lib"
        damaged.write_text(libmutate.build(case, committed(cell, case["base"]).read_text(), tables=tables))
        if case["gate"] == "stacheck":
            p = subprocess.run([sys.executable, str(CHAR / "stacheck.py"), "--cell", cell, "--lib", str(damaged),
                                "--out", str(out)], capture_output=True, text=True)
            v = json.loads(out.read_text())
            rc, passed, reasons = p.returncode, v["passed"], v["libs"][0]["errors"]
        elif case["gate"] == "libcompare":
            p = subprocess.run([sys.executable, str(CHAR / "libcompare.py"), "--ref", str(committed(cell, case["base"])),
                                "--new", str(damaged), "--out", str(out)], capture_output=True, text=True)
            v = json.loads(out.read_text())
            rc, passed, reasons = p.returncode, v["passed"], v["misses"]
        else:
            verify_fresh(case["base"])
            rc, v = run_verify(cell, damaged, case["base"], out)
            assert v["runs"]["memo_before"] > 0, "damaged case judged without the shared simulations"
            passed, reasons = v["passed"], v["failures"]
    if case.get("expect_pass"):
        assert rc == 0 and passed, reasons
        return
    assert rc == 1 and not passed, "damaged case passed"
    assert case.get("expect_fail") or case.get("expect_fail_re"), "a failing case names its reason"
    for want in case.get("expect_fail", []):
        assert any(want in r for r in reasons), (want, reasons)
    for pat in case.get("expect_fail_re", []):         # a reason whose text varies (e.g. a `when` state)
        assert any(re.search(pat, r) for r in reasons), (pat, reasons)
    for unwanted in case.get("expect_not", []):
        assert not any(unwanted in r for r in reasons), (unwanted, reasons)
    for pat in case.get("expect_not_re", []):
        assert not any(re.search(pat, r) for r in reasons), (pat, reasons)
