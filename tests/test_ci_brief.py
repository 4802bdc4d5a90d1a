"""The brief, UNMET.md and tests/proofs.yaml kept in step.

docs/brief.md is a verbatim copy of the brief (../shared/brief.md beside the repository, which a fresh
clone does not have); where that file exists the two must be byte-identical. Every row of the brief
has an ID. Each ID is either a row of UNMET.md's first table (not yet built and proven by a test) or a
key of tests/proofs.yaml (built, with the tests that prove it) -- exactly once across the two; every
ID in either is the brief's; every test proofs.yaml names exists: `tests/test_<...>.py::test_name` or
`...::TestClass::test_name`, no parametrisation, found by reading the module with ast. UNMET.md's
section "Figures reported but not gated" has a row per figure under a key of its own (not a brief ID).
`make check` runs every test module (the whole of tests/), .ci/run prints UNMET.md, and no test is
skipped or marked expected-to-fail. Damaged copies of each input must fail for the expected reason.
"""
import ast
import functools
import os
import re
import shlex
import subprocess
from pathlib import Path

import pytest
import yaml

from ci_common import ROOT

BRIEF = ROOT / "docs" / "brief.md"
SHARED_BRIEF = ROOT.parent / "shared" / "brief.md"
UNMET = ROOT / "UNMET.md"
PROOFS = ROOT / "tests" / "proofs.yaml"
FIGURES = "## Figures reported but not gated"
ID_RE = re.compile(r"^[a-z]+\.[a-z0-9_.]+$")
NODE_RE = re.compile(r"^(tests/test_\w+\.py)::(?:(Test\w+)::)?(test_\w+)$")


# ------------------------------------------------------------------------------------ readers
def table_rows(text: str, first_header: str) -> list[tuple[int, list[str]]]:
    """(line number, cells) of every row of every Markdown table whose header's first cell is
    `first_header` (the separator row left out)."""
    rows, inside = [], False
    for n, ln in enumerate(text.splitlines(), 1):
        if not ln.startswith("|"):
            inside = False
            continue
        cells = [c.strip() for c in ln.strip().strip("|").split("|")]
        if not inside:
            inside = cells[0] == first_header
        elif not re.match(r"^[\s|:-]+$", ln):
            rows.append((n, cells))
    return rows


def id_rows(text: str, where: str, first_header: str = "ID") -> tuple[list[str], list[str]]:
    """(IDs in order, errors) of the ID tables of `text`."""
    ids, errors = [], []
    for n, cells in table_rows(text, first_header):
        if not ID_RE.match(cells[0]):
            errors.append(f"{where}:{n}: a row without an ID: {cells[0]!r}")
        else:
            ids.append(cells[0])
    return ids, errors


def split_unmet(text: str) -> tuple[str, str]:
    """(the part before the figures section, the figures section); asserts the section is there once."""
    assert text.count(FIGURES + "\n") == 1, f"UNMET.md needs one section {FIGURES!r}"
    head, figures = text.split(FIGURES + "\n")
    return head, figures


class _UniqueKeys(yaml.SafeLoader):
    pass


def _mapping(loader, node, deep=False):
    keys = [loader.construct_object(k, deep=deep) for k, _ in node.value]
    dup = sorted({k for k in keys if keys.count(k) > 1})
    if dup:
        raise yaml.constructor.ConstructorError(None, None, f"keys given twice: {dup}", node.start_mark)
    return yaml.SafeLoader.construct_mapping(loader, node, deep)


_UniqueKeys.add_constructor(yaml.resolver.BaseResolver.DEFAULT_MAPPING_TAG,
                            lambda loader, node: dict(_mapping(loader, node, deep=True)))


def load_proofs(text: str) -> dict:
    data = yaml.load(text, Loader=_UniqueKeys)
    assert isinstance(data, dict), "tests/proofs.yaml must map brief IDs to lists of tests"
    return data


def node_error(node: str, root=ROOT) -> str | None:
    """Why the pytest node id `node` names no test, or None when it does."""
    m = NODE_RE.match(node) if isinstance(node, str) else None
    if not m:
        return f"{node!r} is not tests/test_<name>.py::[TestClass::]test_<name> (no parametrisation)"
    module, cls, func = m.groups()
    path = root / module
    if not path.is_file():
        return f"{node}: no module {module}"
    scopes = definitions(str(path), path.stat().st_mtime_ns)
    if cls and cls not in scopes:
        return f"{node}: no class {cls} in {module}"
    if func not in scopes[cls]:
        return f"{node}: no test function {func} in {module}"
    return None


@functools.lru_cache(maxsize=None)
def definitions(path: str, mtime_ns: int) -> dict:
    """{None: module-level function names, class name: its method names} of a module (read with ast)."""
    tree = ast.parse(Path(path).read_text(), path)

    def funcs(body):
        return {n.name for n in body if isinstance(n, (ast.FunctionDef, ast.AsyncFunctionDef))}
    out = {n.name: funcs(n.body) for n in tree.body if isinstance(n, ast.ClassDef)}
    out[None] = funcs(tree.body)
    return out


# ------------------------------------------------------------------------------------ the check
def step_errors(brief: str, unmet: str, proofs_text: str, root=ROOT) -> list[str]:
    """Every disagreement between the brief's IDs, UNMET.md's rows and tests/proofs.yaml."""
    brief_ids, errors = id_rows(brief, "docs/brief.md")
    errors += [f"docs/brief.md: ID {i} given twice" for i in sorted(set(brief_ids)) if brief_ids.count(i) > 1]
    head, figures = split_unmet(unmet)
    unmet_ids, e = id_rows(head, "UNMET.md")
    errors += e
    for n, cells in table_rows(head, "ID"):
        if len(cells) != 3 or not all(cells):
            errors.append(f"UNMET.md:{n}: a row needs ID, state and why / next step: {cells}")
    try:
        proofs = load_proofs(proofs_text)
    except yaml.YAMLError as ex:
        return errors + [f"tests/proofs.yaml: {ex}"]
    known = set(brief_ids)
    for i in unmet_ids + list(proofs):
        if i not in known:
            errors.append(f"{i}: not an ID of the brief")
    for i in sorted(known):
        k = unmet_ids.count(i) + (i in proofs)
        if k == 0:
            errors.append(f"{i}: neither in UNMET.md nor in tests/proofs.yaml")
        elif k > 1:
            errors.append(f"{i}: {unmet_ids.count(i)} time(s) in UNMET.md and {int(i in proofs)} in tests/proofs.yaml")
    for i, tests in proofs.items():
        if not isinstance(tests, list) or not tests:
            errors.append(f"tests/proofs.yaml: {i} names no test")
            continue
        errors += [f"tests/proofs.yaml: {i}: {e}" for e in map(lambda t: node_error(t, root), tests) if e]
        errors += [f"tests/proofs.yaml: {i}: {t} named twice" for t in sorted(set(map(str, tests)))
                   if tests.count(t) > 1]
    keys, e = id_rows(figures, "UNMET.md (figures)", "key")
    errors += [x.replace("without an ID", "without a key") for x in e]
    if not keys and not e:
        errors.append(f"UNMET.md: the section {FIGURES!r} has no table with a 'key' column")
    errors += [f"UNMET.md: figure key {k} given twice" for k in sorted(set(keys)) if keys.count(k) > 1]
    errors += [f"UNMET.md: figure key {k} is a brief ID (make it a row of the first table)" for k in keys if k in known]
    for n, cells in table_rows(figures, "key"):
        if len(cells) != 3 or not all(cells):
            errors.append(f"UNMET.md:{n}: a figure row needs key, state and why / next step: {cells}")
    return errors


def current():
    return BRIEF.read_text(), UNMET.read_text(), PROOFS.read_text()


def copy_error(copy: Path, shared: Path) -> str | None:
    """Why `copy` is not a verbatim copy of `shared`; None when it is, or when `shared` does not exist."""
    if not copy.is_file():
        return f"{copy} is missing"
    if shared.is_file() and copy.read_bytes() != shared.read_bytes():
        return f"{copy.relative_to(ROOT) if copy.is_relative_to(ROOT) else copy} differs from {shared}: copy it again"
    return None


def test_brief_copy_is_verbatim():
    """docs/brief.md is the brief the tests read; beside the lead's checkout (../shared/brief.md) the
    two are compared byte for byte. A fresh clone has no ../shared: there the copy is the brief."""
    assert BRIEF.read_bytes().startswith(b"# The brief, row by row\n")
    assert copy_error(BRIEF, SHARED_BRIEF) is None


def test_brief_copy_check_is_byte_exact(tmp_path):
    """The comparison on copies of the brief: equal passes; a trailing space, one CRLF, a missing last
    byte or a missing copy fail; no shared brief at all is no comparison."""
    shared = tmp_path / "shared.md"
    shared.write_bytes(BRIEF.read_bytes())
    assert copy_error(BRIEF, shared) is None
    assert copy_error(BRIEF, tmp_path / "none.md") is None
    data = BRIEF.read_bytes()
    for other in (data + b" ", data.replace(b"\n", b"\r\n", 1), data[:-1]):
        shared.write_bytes(other)
        assert "differs from" in copy_error(BRIEF, shared)
    assert "is missing" in copy_error(tmp_path / "brief.md", shared)


def test_brief_has_ids():
    ids, errors = id_rows(BRIEF.read_text(), "docs/brief.md")
    assert not errors and len(ids) == len(set(ids)) >= 40, (len(ids), errors)
    assert {"cmd.cell", "cell.detff", "gate.ci", "fault.nm1", "bench.hold", "conv.standin"} <= set(ids)


def test_every_brief_id_once():
    assert step_errors(*current()) == []


CASES = [  # (file, old, new, expected error)
    ("unmet", "| cmd.tile |", "| cmd.tiles |", "cmd.tiles: not an ID of the brief"),
    ("unmet", "| cmd.tile |", "| cmd.bits |", "cmd.tile: neither in UNMET.md nor in tests/proofs.yaml"),
    ("unmet", "| cmd.tile |", "| gate.drc |", "gate.drc: 1 time(s) in UNMET.md and 1 in tests/proofs.yaml"),
    ("unmet", "| cmd.tile |", "| cmd.fabric |", "cmd.fabric: 2 time(s) in UNMET.md"),
    ("unmet", "| cmd.tile |", "| |", "a row without an ID"),
    ("proofs", "\ngate.drc:", "\ngate.drcs:", "gate.drcs: not an ID of the brief"),
    ("proofs", "\ngate.drc:", "\ngate.spec:", "keys given twice: ['gate.spec']"),
    ("proofs", "_without_input\n", "_without_inputs\n", "no test function test_magic_driver_fails_without_inputs"),
    ("proofs", "_without_input\n", "_without_input[detff]\n", "no parametrisation"),
    ("proofs", "test_signoff_drc.py::test_magic", "test_signoff_drcs.py::test_magic", "no module tests/test_signoff_drcs.py"),
    ("proofs", "tests/test_signoff_drc.py::test_magic", "tests/signoff_common.py::test_magic", "is not tests/test_<name>.py"),
    ("proofs", "\nfault.edge:\n  - tests/test_char_detff.py::test_damaged_case\n", "\nfault.edge: []\n",
     "fault.edge names no test"),
    ("proofs", "\nfault.edge:\n", "\nfault.edge:\n  - tests/test_char_detff.py::test_damaged_case\n",
     "fault.edge: tests/test_char_detff.py::test_damaged_case named twice"),
    ("brief", "| cmd.tile |", "| cmd.tile2 |", "cmd.tile: not an ID of the brief"),
    ("brief", "| cell.tap |", "| cell.fill |", "docs/brief.md: ID cell.fill given twice"),
    ("unmet", "| cmd.tile | not built |", "| cmd.tile | |", "a row needs ID, state and why / next step"),
    ("unmet", "| detff.clockhigh.survival |", "| bench.hold |", "figure key bench.hold is a brief ID"),
    ("unmet", "| detff.clockhigh.survival |", "| block.antenna |", "figure key block.antenna given twice"),
]


@pytest.mark.parametrize("which,old,new,reason", CASES, ids=[f"{c[0]}:{c[3][:40]}" for c in CASES])
def test_damaged_lists_fail(which, old, new, reason):
    texts = dict(zip(("brief", "unmet", "proofs"), current()))
    assert texts[which].count(old) == 1, f"the case is written for {old!r} in {which}"
    texts[which] = texts[which].replace(old, new)
    errors = step_errors(texts["brief"], texts["unmet"], texts["proofs"])
    assert errors and any(reason in e for e in errors), errors


def test_node_ids_in_a_class(tmp_path):
    (tmp_path / "tests").mkdir()
    (tmp_path / "tests" / "test_x.py").write_text("class TestA:\n    def test_b(self):\n        pass\n\n\n"
                                                  "def test_c():\n    pass\n")
    assert node_error("tests/test_x.py::TestA::test_b", tmp_path) is None
    assert node_error("tests/test_x.py::test_c", tmp_path) is None
    assert "no test function test_b" in node_error("tests/test_x.py::test_b", tmp_path)
    assert "no test function test_c" in node_error("tests/test_x.py::TestA::test_c", tmp_path)
    assert "no class TestB" in node_error("tests/test_x.py::TestB::test_b", tmp_path)


def test_unmet_without_figures_section_fails():
    brief, unmet, proofs = current()
    with pytest.raises(AssertionError, match="needs one section"):
        step_errors(brief, unmet.replace(FIGURES, "## Figures"), proofs)


# ------------------------------------------------------------------------------ around the lists
def test_ci_run_prints_unmet_before_the_build():
    text = (ROOT / ".ci" / "run").read_text()
    lines = [ln.strip() for ln in text.splitlines()]
    assert "cat UNMET.md" in lines and "make" in lines and "make check" in lines
    assert lines.index("cat UNMET.md") < lines.index("make") < lines.index("make check")


def test_make_check_runs_every_test_module():
    """`make -n check`: the pytest command runs the whole of tests/ with exactly the options listed
    here (workers, scheduling, no cache, the slowest-test report; nothing that selects tests), on the
    extracted RC netlists, after `make extract`."""
    env = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    r = subprocess.run(["make", "-n", "--no-print-directory", "-C", str(ROOT), "check", "NPROC=1"],
                       capture_output=True, text=True, env=env)
    assert r.returncode == 0, r.stderr[-2000:]
    out = r.stdout.replace("\\\n", " ")
    runs = [ln for ln in out.splitlines() if " -m pytest " in ln]
    assert len(runs) == 1, runs
    args = shlex.split(runs[0])
    env_sets = dict(a.split("=", 1) for a in args[:args.index("-m") - 1] if "=" in a)
    assert env_sets["DETFF_NETLIST_TT"].endswith("build/cells/detff/ext/detff.rc_nom.spice")
    assert env_sets["DETFF_NETLIST_SS"].endswith("build/cells/detff/ext/detff.rc_max.spice")
    # every characterised cell's gates get both netlists (tests/char_common.py fails without them)
    kinds = {c: yaml.safe_load(c.read_text())["kind"] for c in (ROOT / "cells").glob("*/cell.yaml")}
    for f, kind in kinds.items():
        if kind in ("sequential", "combinational"):
            for k in ("TT", "SS"):
                assert env_sets.get(f"{f.parent.name.upper()}_NETLIST_{k}", "").endswith(".spice"), (f.parent.name, k)
    rest = args[args.index("pytest") + 1:]
    assert rest == ["-n", "1", "--dist", "loadfile", "-p", "no:cacheprovider", "--durations=20", "tests/"], rest
    assert out.index("make extract") < out.index(runs[0])


def test_no_test_skipped_or_expected_to_fail():
    marks = ["pytest." + "skip", "mark." + "skip", "x" + "fail", "importor" + "skip"]
    found = [f"{p.relative_to(ROOT)}: {m}" for p in sorted((ROOT / "tests").rglob("*.py"))
             for m in marks if m in p.read_text()]
    assert found == []
