"""The generators' self-check measures spacing at corners as the sign-off decks do (Euclidean).

`slf_unit --corner-cases DIR` writes one GDS per case (tests/unit/unit_main.cpp, kCorner): two shapes
offset diagonally by g on each axis, one case just inside each rule and one just past it. For each case
the self-check's verdict on that rule must equal the verdict of every deck that checks the rule on the
same file: Magic drc(full) and the kit's KLayout deck for li.3 and poly.2, Magic alone for difftap.9
(the KLayout deck has no corner check of n+ diffusion to nwell: it passes both nwell cases).
"""
import subprocess
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "flow" / "signoff"))
from klayout_drc import klayout_drc  # noqa: E402
from magic_drc import magic_drc  # noqa: E402

# kit rule id -> how each deck names it, and which decks check it at a corner
DECKS = {
    "li.3": {"magic": "(li.3)", "klayout": "li.3"},
    "poly.2": {"magic": "(poly.2)", "klayout": "poly.2"},
    "difftap.9": {"magic": "(diff/tap.9)"},
}


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    d = tmp_path_factory.mktemp("corners")
    exe = ROOT / "build" / "cmake" / "slf_unit"
    if not exe.exists():
        subprocess.run(["make", "-C", str(ROOT), "slf"], check=True)
    r = subprocess.run([str(exe), "--corner-cases", str(d)], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    out = []
    for line in r.stdout.strip().splitlines():
        name, rule, total, named = line.split()
        out.append({"name": name, "rule": rule, "total": int(total), "named": int(named),
                    "gds": str(d / (name + ".gds")), "dir": d})
    assert len(out) == 6 and {c["rule"] for c in out} == set(DECKS)
    return out


def test_each_rule_has_a_case_each_side(cases):
    for rule in DECKS:
        verdicts = sorted(c["named"] > 0 for c in cases if c["rule"] == rule)
        assert verdicts == [False, True], rule
    # the self-check names only the case's own rule
    for c in cases:
        assert c["total"] == c["named"], c


def _deck_hits(v, key):
    return sum(r["count"] for r in v["rules"] if key in (r.get("rule") or "") or r.get("id") == key)


@pytest.mark.parametrize("i", range(6))
def test_decks_agree_with_self_check(cases, i):
    c = cases[i]
    fails = c["named"] > 0
    names = DECKS[c["rule"]]
    if "magic" in names:
        v = magic_drc(c["gds"], c["name"], str(c["dir"] / (c["name"] + ".magic.json")))
        assert v["complete"], v
        assert (_deck_hits(v, names["magic"]) > 0) == fails, (c, v["rules"])
    if "klayout" in names:
        v = klayout_drc(c["gds"], c["name"], str(c["dir"] / (c["name"] + ".klayout.json")))
        assert not v["errors"], v["errors"]
        assert (_deck_hits(v, names["klayout"]) > 0) == fails, (c, v["rules"])
        assert v["pass"] == (not fails)
