"""The brief's conventions (conv.cases, conv.standin).

conv.cases: inputs the project writes itself sit in tests/cases/, files taken from elsewhere in
tests/fixtures/. Every file under tests/cases/ must be used by a test (its name, or its name up to
the first dot in quotes, in a test module or case generator under tests/, or its folder globbed there
with a pattern it matches), and none may carry the marks of a file taken from elsewhere: a copyright
or licence notice, or the definition of a kit cell (a LEF MACRO, Liberty cell, SPICE .subckt or
Verilog module named sky130_*). These marks are what the kit's files carry; a foreign file without
them would pass, so this checks the convention as far as a file's text can tell.

conv.standin: where a named package is not served, the README names the one that stands in. Every
package the brief or the README names (the EDA tools, the kit, the Boost headers, the klayout Python
module, requirements.txt) is looked for on this machine; one that is missing must have a row in the
README's "Stand-ins" table, and every row there must name a package that is missing.
Damaged inputs (an unused case file, a file with a licence notice, a missing package without a row,
a stale row) must fail.
"""
import fnmatch
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from ci_common import PDK, ROOT

CASES = ROOT / "tests" / "cases"
FOREIGN = [re.compile(p, re.I | re.M) for p in (
    r"copyright", r"licen[cs]ed under", r"SPDX-License-Identifier", r"^\s*MACRO\s+sky130_",
    r"\bcell\s*\(\s*\"?sky130_", r"^\s*\.subckt\s+sky130_", r"^\s*module\s+sky130_")]


def source_texts(root=ROOT) -> dict:
    """Text of every Python file under tests/ (test modules, helpers, case generators) but this one."""
    return {str(p.relative_to(root)): p.read_text() for p in sorted((root / "tests").rglob("*.py"))
            if p.name != Path(__file__).name}


def used(path, sources: dict) -> bool:
    name, stem = path.name, path.name.split(".")[0]
    for text in sources.values():
        if name in text or re.search(r"[\"']%s[\"']" % re.escape(stem), text):
            return True
        # a folder globbed: VAR = ... "<folder>" on one line, then VAR.glob("<pattern>")
        for var in re.findall(r"^\s*(\w+)\s*=.*[\"']%s[\"']\s*$" % re.escape(path.parent.name), text, re.M):
            if any(fnmatch.fnmatch(name, g) for g in re.findall(r"\b%s\.glob\(\s*[\"']([^\"']+)[\"']" % var, text)):
                return True
    return False


def cases_errors(cases_dir, sources: dict) -> list[str]:
    errors = []
    files = sorted(p for p in cases_dir.rglob("*") if p.is_file() and "__pycache__" not in p.parts)
    for p in files:
        rel = p.relative_to(cases_dir)
        if not used(p, sources):
            errors.append(f"tests/cases/{rel}: no test uses it")
        text = p.read_text(errors="replace")
        hits = [rx.pattern for rx in FOREIGN if rx.search(text)]
        if hits:
            errors.append(f"tests/cases/{rel}: looks taken from elsewhere ({hits}): it belongs in tests/fixtures/")
    return errors


def test_case_files_are_our_own_and_used():
    assert any(CASES.iterdir())
    assert cases_errors(CASES, source_texts()) == []


def test_case_check_catches_unused_and_foreign(tmp_path):
    d = tmp_path / "cases"
    shutil.copytree(CASES, d, ignore=shutil.ignore_patterns("__pycache__"))
    (d / "orphan_case.spice").write_text("* nothing refers to me\n")
    (d / "pnr" / "sta" / "kit_copy.lib").write_text("/* Copyright 2020 The SkyWater PDK Authors */\n")
    (d / "kit_cell.lef.txt").write_text("MACRO sky130_fd_sc_hd__buf_1\nEND sky130_fd_sc_hd__buf_1\n")
    sources = source_texts()
    sources["tests/test_x.py"] = '"kit_copy.lib"\n"kit_cell.lef.txt"\n'
    errors = cases_errors(d, sources)
    assert errors == ["tests/cases/kit_cell.lef.txt: looks taken from elsewhere (['^\\\\s*MACRO\\\\s+sky130_']): "
                      "it belongs in tests/fixtures/",
                      "tests/cases/orphan_case.spice: no test uses it",
                      "tests/cases/pnr/sta/kit_copy.lib: looks taken from elsewhere (['copyright']): "
                      "it belongs in tests/fixtures/"], errors


# ------------------------------------------------------------------------------------ stand-ins
def _tool(cmd):
    return lambda: shutil.which(cmd) is not None


def _module(python, module):
    return lambda: subprocess.run([python, "-c", f"import {module}"], capture_output=True).returncode == 0


def _file(path):
    return lambda: os.path.exists(path)


KLAYOUT_PY = os.environ.get("KLAYOUT_PY") or os.environ.get("PYTHON_EXE") or "/opt/eda/bin/python3"
NAMED = {  # package the brief or the README names -> how it is found here
    "Magic": _tool("magic"), "KLayout": _tool("klayout"), "netgen": _tool("netgen"),
    "ngspice": _tool("ngspice"), "Icarus Verilog": _tool("iverilog"), "Yosys": _tool("yosys"),
    "OpenROAD": _tool("openroad"), "OpenSTA": _tool("sta"),
    "klayout (Python module)": _module(KLAYOUT_PY, "klayout.db"),
    "Boost.Polygon": _file("/usr/include/boost/polygon/polygon.hpp"),
    PDK: _file(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), PDK)),
}
IMPORT_NAME = {"pytest": "pytest", "pytest-xdist": "xdist", "PyYAML": "yaml"}


def requirements() -> list[str]:
    lines = (ROOT / "requirements.txt").read_text().splitlines()
    return [re.split(r"[<>=!~\[ ;]", ln.strip())[0] for ln in lines if ln.strip() and not ln.startswith("#")]


def standin_rows(readme: str) -> dict:
    """named package -> stand-in, from the table of the README's '## Stand-ins' section."""
    m = re.search(r"^## Stand-ins\s*$(.*?)(?=^## |\Z)", readme, re.M | re.S)
    assert m, "README.md has no '## Stand-ins' section"
    rows = [[c.strip() for c in ln.strip().strip("|").split("|")] for ln in m.group(1).splitlines()
            if ln.startswith("|") and not re.match(r"^\|[\s|:-]+\|$", ln.strip())]
    return {r[0]: r[1] for r in rows[1:]}                     # rows[0] is the header


def standin_errors(readme: str, found: dict) -> list[str]:
    rows = standin_rows(readme)
    errors = [f"{n} is not found here and README names no stand-in" for n, ok in found.items()
              if not ok and not rows.get(n)]
    errors += [f"README names a stand-in for {n}, which {'is found here' if n in found else 'nothing names'}"
               for n in rows if found.get(n, True)]
    return errors


def test_requirements_have_import_names():
    assert set(requirements()) == set(IMPORT_NAME), "add the import name of a new requirement to IMPORT_NAME"


def test_named_packages_found_or_stood_in():
    found = {n: f() for n, f in NAMED.items()}
    found.update({r: _module(sys.executable, IMPORT_NAME[r])() for r in requirements()})
    assert standin_errors((ROOT / "README.md").read_text(), found) == []


def test_standin_check_catches_missing_and_stale():
    readme = (ROOT / "README.md").read_text()
    found = {n: True for n in NAMED}
    assert standin_errors(readme, found) == []
    found["OpenSTA"] = False
    assert standin_errors(readme, found) == ["OpenSTA is not found here and README names no stand-in"]
    row = "| OpenSTA | OpenROAD's built-in sta | test |\n"
    with_row = re.sub(r"(^## Stand-ins\s*$.*?^\|[\s|:-]+\|\s*\n)", lambda m: m.group(1) + row, readme,
                      count=1, flags=re.M | re.S)
    assert row in with_row
    assert standin_errors(with_row, found) == []
    found["OpenSTA"] = True
    assert standin_errors(with_row, found) == ["README names a stand-in for OpenSTA, which is found here"]
