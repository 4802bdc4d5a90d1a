"""Shared by tests/test_signoff_*.py: paths, running flow/signoff/signoff.py, reading verdicts.

Cells: every cell `slf cell` makes (flow/cells.py, cell.yaml `generated: true`); LOGIC those of kind
sequential or combinational.
Environment: SLF_SIGNOFF_CELL_DIR   cells' views (default build/cells; made with build/bin/slf if missing)
             SLF_SIGNOFF_SCHEM_DIR  schematics (default cells/)
             KLAYOUT_PY / PYTHON_EXE  Python with the klayout module (default /opt/eda/bin/python3)
Each test module writes under build/signoff/pytest/<module>/ (one run folder per module, so
modules may run in separate xdist workers; run with -n 0 or --dist loadfile).
"""
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

from conftest import GENERATED, cell_data  # noqa: F401  (the cells' data, flow/cells.py)

ROOT = Path(__file__).resolve().parents[1]
CELLS = GENERATED                      # every cell `slf cell` makes
LOGIC = [c for c in CELLS if cell_data.load(c)["kind"] in cell_data.LOGIC]
sys.path.insert(0, str(ROOT / "flow" / "signoff"))
import cases as signoff_cases  # noqa: E402  (flow/signoff/cases.py)
CELL_DIR = Path(os.environ.get("SLF_SIGNOFF_CELL_DIR", str(ROOT / "build" / "cells")))
SCHEM_DIR = Path(os.environ.get("SLF_SIGNOFF_SCHEM_DIR", str(ROOT / "cells")))
KLAYOUT_PY = os.environ.get("KLAYOUT_PY") or os.environ.get("PYTHON_EXE") or "/opt/eda/bin/python3"
RUN_ROOT = ROOT / "build" / "signoff" / "pytest"
SIGNOFF = ROOT / "flow" / "signoff" / "signoff.py"
CASES = ROOT / "tests" / "cases" / "signoff" / "damage_cases.json"


def ensure_cells():
    """The cells' GDS/MAG/LEF; built with build/bin/slf when missing. Asserts they exist."""
    slf = ROOT / "build" / "bin" / "slf"
    missing = []
    for c in CELLS:
        d = CELL_DIR / c
        if not all((d / (c + e)).is_file() for e in (".gds", ".mag", ".lef")) and slf.is_file() \
                and "SLF_SIGNOFF_CELL_DIR" not in os.environ:
            subprocess.run([str(slf), "cell", c, "--out", str(d)], cwd=ROOT, check=False,
                           stdin=subprocess.DEVNULL)
        for e in (".gds", ".mag", ".lef"):
            if not (d / (c + e)).is_file():
                missing.append(str(d / (c + e)))
    assert not missing, f"cell views missing (make cells / build/bin/slf cell ...): {missing}"
    return CELL_DIR


def run_signoff(gate, run, *extra, check_log=True):
    """Run one gate of flow/signoff/signoff.py (exit code not used); returns the run folder."""
    run = Path(run)
    if run.exists():  # a fresh run folder: a verdict left by an earlier run must not be read
        shutil.rmtree(run)
    run.mkdir(parents=True)
    args = [KLAYOUT_PY, str(SIGNOFF), gate, "--cell-dir", str(CELL_DIR), "--schematic-dir", str(SCHEM_DIR),
            "--run", str(run)] + list(extra)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    env.setdefault("SLF_THREADS", "2")
    with open(run / f"{gate}.log", "w") as log:
        subprocess.run(args, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, env=env)
    return run


def verdict(path):
    p = Path(path)
    assert p.is_file(), f"verdict not written: {p} (see the .log beside it)"
    return json.loads(p.read_text())


def short(obj, n=3000):
    return json.dumps(obj, indent=1)[:n]
