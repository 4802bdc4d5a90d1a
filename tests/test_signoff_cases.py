"""Damaged copies and past-the-limit cases (tests/cases/signoff/damage_cases.json, made at test time
by flow/signoff/damage.py): each must pass or fail exactly as the case says, for the expected reason;
the undamaged cells pass every gate the cases use, in the same layouts; and the latch-up row at the
spec's tap_spacing_sites passes Magic full DRC while one site more fails with LU.2/LU.3 only."""
import itertools
import json
import sys

import pytest

from signoff_common import CASES, ROOT, RUN_ROOT, ensure_cells, run_signoff, short, verdict

sys.path.insert(0, str(ROOT / "flow" / "signoff"))
import sflib  # noqa: E402

RUN = RUN_ROOT / "cases"
CASE_LIST = json.loads(CASES.read_text())["cases"]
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


def test_taprow_at_limit_passes(cases):
    v = verdict(cases / "taprow" / "taprow.json")
    a = v["at_limit"]
    assert a["pass"] and a["complete"] and a["total"] == 0, short(a)


def test_taprow_one_site_past_fails_latchup(cases):
    v = verdict(cases / "taprow" / "taprow.json")
    p = v["past_limit"]
    assert not p["pass"] and p["complete"], short(p)
    assert {x["id"] for x in p["lu"]} <= {"LU.2", "LU.3"} and p["lu"], short(p)
    assert not p["other"], f"fails for other rules too: {short(p['other'])}"
