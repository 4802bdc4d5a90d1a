"""Damaged copies and past-the-limit cases (tests/cases/signoff/damage_cases.json: the per-cell cases
every generated logic cell gets from its data, and the one-cell limit cases; flow/signoff/cases.py
makes the list, flow/signoff/damage.py the copies at test time): each must pass or fail exactly as the
case says, for the expected reason; the undamaged cells pass every gate the cases use, in the same
layouts; and for every logic cell the latch-up row at the spec's tap_spacing_sites passes Magic full
DRC while one site more fails with LU.2/LU.3 only."""
import itertools
import json
import re
import sys

import pytest

from signoff_common import LOGIC, ROOT, RUN_ROOT, ensure_cells, run_signoff, short, signoff_cases, verdict

sys.path.insert(0, str(ROOT / "flow" / "signoff"))
import sflib  # noqa: E402

RUN = RUN_ROOT / "cases"
CASE_LIST = signoff_cases.cases()
NAMES = [c["name"] for c in CASE_LIST]
BASELINES = sorted({(c["cell"], c["layout"], c["gate"]) for c in CASE_LIST})
LVS_FAIL = [c for c in CASE_LIST if c["gate"] == "lvs" and c["expect"] == "fail"]


@pytest.fixture(scope="module")
def cases():
    ensure_cells()
    run_signoff("case", RUN / "damage")
    run_signoff("baseline", RUN / "baseline")
    run_signoff("taprow", RUN / "taprow")
    return RUN


@pytest.mark.parametrize("name", NAMES)
def test_damaged_copy(cases, name):
    v = verdict(cases / "damage" / f"{name}.json")
    assert v["as_expected"], short({k: v.get(k) for k in ("case", "rules", "reason_text", "error", "gate_verdict",
                                                          "damage_stdout", "damage_stderr")})


@pytest.mark.parametrize("cell,layout,gate", BASELINES)
def test_damaged_copy_baseline(cases, cell, layout, gate):
    """The undamaged cells pass every gate the damaged copies are checked by, in the same layout
    (so a case's failure is its damage's)."""
    v = verdict(cases / "baseline" / f"{cell}_{layout}_{gate}.json")
    g = v["gate_verdict"]
    assert (v["cell"], v["layout"], v["gate"]) == (cell, layout, gate)
    assert v["pass"] and g["pass"], short(v)
    if gate in ("magic", "klayout"):
        assert g["total"] == 0 and g["complete"] is not False and not g["errors"], short(v)
    elif gate == "lvs":
        assert not g["kinds"] and not g["reasons"], short(v)
    else:
        assert not g["errors"], short(v)


def test_lvs_cases_name_their_kind():
    """Every failing LVS case names exactly which kinds of LVS failure it must give."""
    assert LVS_FAIL
    for c in LVS_FAIL:
        assert c.get("lvs_kinds") and "reason" not in c, c["name"]


@pytest.mark.parametrize("a,b", [(a["name"], b["name"]) for a, b in itertools.permutations(LVS_FAIL, 2)])
def test_lvs_case_rejects_other_failure(cases, a, b):
    """A case's expectation does not accept another LVS failure: the verdict of case b (its gate's
    result) judged against case a's expectation is as expected only when both name the same kinds."""
    ca, cb = (next(c for c in CASE_LIST if c["name"] == n) for n in (a, b))
    gb = verdict(cases / "damage" / f"{b}.json")["gate_verdict"]
    assert not gb["pass"]
    same = sorted(gb["kinds"] or []) == sorted(ca.get("lvs_kinds", []))
    assert sflib.case_outcome(ca, gb) == same, short({"case": ca, "other_verdict": gb})


@pytest.mark.parametrize("cell", LOGIC)
def test_taprow_at_limit_passes(cases, cell):
    v = verdict(cases / "taprow" / f"taprow_{cell}.json")
    a = v["at_limit"]
    assert v["cell"] == cell and a["pass"] and a["complete"] and a["total"] == 0, short(a)


@pytest.mark.parametrize("cell", LOGIC)
def test_taprow_one_site_past_fails_latchup(cases, cell):
    v = verdict(cases / "taprow" / f"taprow_{cell}.json")
    p = v["past_limit"]
    assert not p["pass"] and p["complete"], short(p)
    assert {x["id"] for x in p["lu"]} <= {"LU.2", "LU.3"} and p["lu"], short(p)
    assert not p["other"], f"fails for other rules too: {short(p['other'])}"


def test_every_logic_cell_has_its_cases():
    """Every generated logic cell gets every per-cell case its data allows (spacing one step under
    the rule in both decks, the only contact of a gate removed, two inputs swapped, the LEF pin moved;
    the inner lane cut where its data names one), no case is for a cell that is not generated, and
    the swapped labels are the cell's data's."""
    per = signoff_cases.json.loads(signoff_cases.CASES_FILE.read_text())["per_cell"]
    assert {t["mode"] for t in per} >= {"space", "nocontact", "swaplabels", "lefmove", "cutlane"}
    for cell in LOGIC:
        dm = signoff_cases.cell_data.load(cell)["damage"]
        want = {t["name"].format(cell=cell) for t in per if not t.get("needs") or t["needs"] in dm}
        assert want <= set(NAMES), sorted(want - set(NAMES))
        swap = next(c for c in CASE_LIST if c["cell"] == cell and c["mode"] == "swaplabels")
        assert swap["args"] == ["--a", dm["swap"][0], "--b", dm["swap"][1]]
    assert {c["cell"] for c in CASE_LIST} <= set(signoff_cases.cell_data.names(generated=True))


@pytest.mark.parametrize("cell", [c for c in signoff_cases.cell_data.names(kinds=["sequential", "combinational"])])
def test_cases_made_from_data_for_every_logic_cell(cell):
    """The per-cell cases are made from each logic cell's data, generated or not (mux4's are ready for
    its generator): names carry the cell, no placeholder is left, pins are the cell's."""
    d = signoff_cases.cell_data.load(cell)
    made = signoff_cases.for_cell(cell)
    assert made and all(c["name"].startswith(cell + "_") and c["cell"] == cell for c in made)
    assert not re.search(r"\{\w*\}", json.dumps(made)), [c for c in made if re.search(r"\{\w*\}", json.dumps(c))]
    pins = set(d["inputs"] + d["outputs"])
    for c in made:
        for flag in ("--a", "--b", "--pin"):
            if flag in c["args"]:
                assert c["args"][c["args"].index(flag) + 1] in pins, c


def test_case_of_a_cell_not_generated_is_an_error(tmp_path):
    """A one-cell case written for a cell that is not generated (here the made-up `nocell`) is an
    error, never a case left out in silence; a case name given twice is one too."""
    d = json.loads(signoff_cases.CASES_FILE.read_text())
    assert "nocell" not in signoff_cases.cell_data.names(generated=True)
    bad = dict(d, cases=d["cases"] + [dict(d["cases"][0], cell="nocell", name="x")])
    (tmp_path / "c.json").write_text(json.dumps(bad))
    with pytest.raises(signoff_cases.cell_data.CellDataError, match="not a generated cell"):
        signoff_cases.cases(path=tmp_path / "c.json")
    twice = dict(d, cases=d["cases"] + [d["cases"][0]])
    (tmp_path / "c.json").write_text(json.dumps(twice))
    with pytest.raises(signoff_cases.cell_data.CellDataError, match="given twice"):
        signoff_cases.cases(path=tmp_path / "c.json")
