"""Every cell list comes from the cells' data (cells/<cell>/cell.yaml through flow/cells.py), and no cell
is left out of a gate in silence.

The generated cells (cell.yaml `generated: true`) are exactly the cells `slf list` names, and each of
them is in every gate's list: the Makefile's CELLS (build and the committed-LEF refresh), mk/signoff.mk
(DRC, extraction, LVS, views, XOR guard, damaged copies), mk/pnr.mk (the test block's views),
flow/signoff/signoff.py's default, the spec's library_cells (the block's allowed cells), and the tests'
lists (geometry and committed LEF, row template, sign-off). Every generated logic cell has a
simulation gate (combinational: tests/test_sim_cells.py; sequential: the detff benches, the only
sequential bench there is) and a committed Liberty at every CI corner. The cells' data itself is
checked (required keys, the damage data of logic cells). Damaged lists and data fail for their reason.
"""
import importlib
import subprocess
import sys

import pytest
import yaml

from conftest import GENERATED, ROOT, SLF, cell_data

MAKE_LISTS = [("Makefile", "CELLS"), ("mk/signoff.mk", "SIGNOFF_CELLS"), ("mk/pnr.mk", "PNR_CELLS")]


def make_var(makefile: str, var: str) -> list[str]:
    """The value make gives var, reading the top Makefile (which includes mk/*.mk) or one mk file alone."""
    args = ["make", "-s", "--no-print-directory", "-C", str(ROOT), "--eval", "print-%: ; @echo $($*)",
            f"print-{var}"]
    if makefile != "Makefile":
        args[5:5] = ["-f", makefile]
    r = subprocess.run(args, capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    return r.stdout.split()


def gate_lists() -> dict[str, list[str]]:
    """Every list of cells a gate runs on, by where it is."""
    lists = {}
    for mk, var in MAKE_LISTS:
        lists[f"make {var}"] = make_var("Makefile", var)
        if mk != "Makefile":
            lists[f"make -f {mk} {var}"] = make_var(mk, var)
    sys.path.insert(0, str(ROOT / "flow" / "signoff"))
    lists["flow/signoff/signoff.py CELLS"] = importlib.import_module("signoff").CELLS
    import spec as slf_spec  # flow/spec.py (flow/ is on sys.path through conftest)
    lists["spec library_cells"] = slf_spec.load()["library_cells"]
    for mod in ("signoff_common", "test_geom", "test_ci_rowtemplate"):
        lists[f"tests/{mod}.py CELLS"] = importlib.import_module(mod).CELLS
    return lists


def list_errors(lists: dict[str, list[str]], generated: list[str], slf_list: list[str]) -> list[str]:
    """Each list must name exactly the generated cells (order aside), and those are `slf list`'s."""
    errors = []
    if sorted(slf_list) != sorted(generated):
        errors += [f"slf list names {c}, whose data does not say generated: true" for c in sorted(set(slf_list) - set(generated))]
        errors += [f"{c} says generated: true, slf list does not name it" for c in sorted(set(generated) - set(slf_list))]
    for where, got in lists.items():
        errors += [f"{where} leaves out {c}" for c in sorted(set(generated) - set(got))]
        errors += [f"{where} names {c}, not a generated cell" for c in sorted(set(got) - set(generated))]
        if len(got) != len(set(got)):
            errors.append(f"{where} names a cell twice: {got}")
    return errors


def sim_errors(generated_logic: dict[str, str], comb_simulated: list[str], seq_benches: list[str]) -> list[str]:
    """Every generated logic cell has a simulation gate: combinational ones the comb bench's list,
    sequential ones a bench of their own."""
    errors = []
    for c, kind in sorted(generated_logic.items()):
        if kind == "combinational" and c not in comb_simulated:
            errors.append(f"combinational {c} is not simulated (tests/test_sim_cells.py)")
        if kind == "sequential" and c not in seq_benches:
            errors.append(f"sequential {c} has no simulation bench")
    return errors


def liberty_errors(generated_logic: list[str], corners: list[str], root=ROOT) -> list[str]:
    return [f"cells/{c}/{c}__{k}.lib: no committed Liberty for generated {c} at {k}"
            for c in generated_logic for k in corners if not (root / "cells" / c / f"{c}__{k}.lib").is_file()]


@pytest.fixture(scope="module")
def slf_list(slf):
    r = subprocess.run([slf, "list"], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    return r.stdout.split()


def test_every_gate_lists_every_generated_cell(slf_list):
    assert GENERATED and set(GENERATED) >= {"detff", "tap", "fill"}
    lists = gate_lists()
    assert len(lists) == 10
    assert list_errors(lists, GENERATED, slf_list) == []


def test_list_check_catches_a_cell_left_out(slf_list):
    """A list without one generated cell, a list with a cell that is not generated, a cell named twice,
    and `slf list` and the data disagreeing (a generator landed and its data not set, or the reverse)."""
    lists = gate_lists()
    damaged = dict(lists, **{"make PNR_CELLS": [c for c in lists["make PNR_CELLS"] if c != "tap"]})
    assert list_errors(damaged, GENERATED, slf_list) == ["make PNR_CELLS leaves out tap"]
    damaged = dict(lists, **{"spec library_cells": lists["spec library_cells"] + ["nocell"]})
    assert list_errors(damaged, GENERATED, slf_list) == ["spec library_cells names nocell, not a generated cell"]
    damaged = dict(lists, **{"make CELLS": lists["make CELLS"] + ["detff"]})
    assert list_errors(damaged, GENERATED, slf_list) == [f"make CELLS names a cell twice: {damaged['make CELLS']}"]
    assert list_errors(lists, GENERATED, slf_list + ["nocell"]) == \
        ["slf list names nocell, whose data does not say generated: true"]
    assert list_errors(lists, GENERATED + ["nocell"], slf_list) == \
        ["nocell says generated: true, slf list does not name it"] + \
        [f"{where} leaves out nocell" for where in lists]


def _generated_logic():
    return {c: cell_data.load(c)["kind"] for c in GENERATED if cell_data.load(c)["kind"] in cell_data.LOGIC}


def test_every_generated_logic_cell_is_simulated():
    import test_sim_cells
    assert sim_errors(_generated_logic(), test_sim_cells.COMB, ["detff"]) == []
    assert sim_errors({"mux4": "combinational", "x": "sequential"}, [], ["detff"]) == \
        ["combinational mux4 is not simulated (tests/test_sim_cells.py)", "sequential x has no simulation bench"]


def test_every_generated_logic_cell_has_a_liberty(tmp_path):
    import spec as slf_spec
    corners = slf_spec.ci_corners(slf_spec.load())
    assert liberty_errors(list(_generated_logic()), corners) == []
    (tmp_path / "cells" / "detff").mkdir(parents=True)
    (tmp_path / "cells" / "detff" / "detff__tt.lib").write_text("")
    assert liberty_errors(["detff"], ["tt", "ss"], tmp_path) == \
        ["cells/detff/detff__ss.lib: no committed Liberty for generated detff at ss"]


# ----------------------------------------------------------------------------- the data itself
def test_cell_data_loads():
    every = cell_data.names()
    assert set(every) >= {"detff", "mux4", "tap", "fill"}
    assert [c for c in every if cell_data.load(c)["kind"] == "physical"] == every[-2:]
    for c in every:
        assert (ROOT / "cells" / c / f"{c}.spice").is_file(), c
        if cell_data.load(c)["kind"] in cell_data.LOGIC:
            assert (ROOT / "cells" / c / f"{c}.v").is_file(), c
    assert cell_data.names(kinds=["combinational"], generated=False) == []
    assert cell_data.names(kinds=["combinational"]) == ["mux4"]
    assert cell_data.load("tap")["ties"] == [["VPB", "VPWR"], ["VNB", "VGND"]]


@pytest.mark.parametrize("cell,edit,message", [
    ("mux4", lambda d: d.pop("generated"), "'generated' missing"),
    ("mux4", lambda d: d.update(generated="yes"), "'generated' missing or not a bool"),
    ("mux4", lambda d: d.pop("damage"), "a logic cell needs 'damage'"),
    ("mux4", lambda d: d["damage"].update(swap=["S0", "Q"]), "damage.swap names two different inputs"),
    ("mux4", lambda d: d["damage"].update(swap=["S0", "S0"]), "damage.swap names two different inputs"),
    ("mux4", lambda d: d.update(function={"X": "A0|A1"}, inputs=["A0", "A1"]) or d["damage"].update(swap=["A0", "A1"],
                                                                                                lef_pin="A0"),
     "the function does not change when A0 and A1 are exchanged"),
    ("mux4", lambda d: d["damage"].update(lef_pin="VPWR"), "damage.lef_pin 'VPWR' is not a signal pin"),
    ("mux4", lambda d: d["damage"].update(cut_lane=-1), "damage.cut_lane is a lane index"),
    ("detff", lambda d: d["damage"].update(extra=1), "a logic cell needs 'damage'"),
    ("tap", lambda d: d.update(damage={"swap": []}), "a physical cell has no logic to damage"),
    ("tap", lambda d: d.update(ties=[["VPB", "X"]]), "'ties' holds pairs of supply pins"),
])
def test_damaged_cell_data_fails(tmp_path, monkeypatch, cell, edit, message):
    d = yaml.safe_load((ROOT / "cells" / cell / "cell.yaml").read_text())
    edit(d)
    (tmp_path / cell).mkdir()
    (tmp_path / cell / "cell.yaml").write_text(yaml.safe_dump(d))
    monkeypatch.setattr(cell_data, "CELLS_DIR", tmp_path)
    with pytest.raises(cell_data.CellDataError, match=message):
        cell_data.load(cell)


def test_swap_pairs_tell_inputs_apart():
    """mux4's swapped pair changes the function; a pair of its data inputs does too, a symmetric pair
    of an OR does not."""
    mux4 = cell_data.load("mux4")
    assert cell_data.tells_apart(mux4, "S0", "A0") and cell_data.tells_apart(mux4, "A0", "A1")
    assert not cell_data.tells_apart({"inputs": ["A", "B"], "function": {"X": "A|B"}}, "A", "B")


def test_cli_lists(slf):
    r = subprocess.run([sys.executable, str(ROOT / "flow" / "cells.py"), "list", "--generated"],
                       capture_output=True, text=True)
    assert r.returncode == 0 and r.stdout.split() == GENERATED
    r = subprocess.run([sys.executable, str(ROOT / "flow" / "cells.py"), "list", "--kind", "combinational"],
                       capture_output=True, text=True)
    assert r.stdout.split() == ["mux4"]
    assert SLF.is_file()
