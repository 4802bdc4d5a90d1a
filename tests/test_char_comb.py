"""Gates of the characterisation of every combinational cell (kind: combinational in cells/<cell>/cell.yaml):
Liberty at tt and ss (char/characterize.py -> char/charcomb.py), the independent bench (char/verify.py ->
char/verify_comb.py), the comparison with the committed Liberty files, OpenSTA, the Verilog specify block,
and the damaged cases of tests/cases/char_<cell>/*.json (edits of the COMMITTED files; each must fail its
gate for the stated reason, or pass for a case just inside a limit).

Netlists: $<CELL>_NETLIST_TT / _SS, required (`make check` sets them from mk/char.mk: the RC extractions,
or for a cell whose layout has not landed its schematic, as mk/char.mk says).  Products in
build/char/<cell>/<corner>/ are reused when made from the same netlist and code.
"""
from __future__ import annotations

import functools
import itertools
import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import char_common as CC

ROOT = CC.ROOT
CHAR = CC.CHAR
sys.path.insert(0, str(ROOT / "flow"))
import cells  # noqa: E402  (the cells' data)
import characterize  # noqa: E402  (printed formats only)
import libparse  # noqa: E402
import slfspice  # noqa: E402
import verify_comb  # noqa: E402  (the bench's reading of timing_sense)

CELLS = cells.names(["combinational"])
CORNERS = ["tt", "ss"]
PAIRS = [(c, k) for c in CELLS for k in CORNERS]
PAIR_IDS = ["%s-%s" % p for p in PAIRS]
KINDS = ("delay", "transition", "qpower", "pinpower", "cap", "leak")
NAMED = ("delay_halved", "rise_fall_swapped", "transitions_swapped", "positive_relabelled_negative",
         "nonunate_relabelled_positive", "nonunate_min_for_max", "pincap_doubled", "leak_state_doubled",
         "arc_dropped", "max_capacitance_off_axis", "sta_related_pin_unknown")


MUX4_CASES = ROOT / "tests" / "cases" / "char_mux4"
# the damaged cases of each combinational cell, one line a cell (tests/test_ci_conventions.py finds the files
# used through these names); test_cases_present fails for a cell without its line
CASE_FILES = {"mux4": sorted(MUX4_CASES.glob("*.json"))}


def cases_of(cell: str) -> list[Path]:
    return CASE_FILES.get(cell, [])


@functools.lru_cache(maxsize=None)
def fresh(cell: str, corner: str) -> tuple[Path, dict]:
    return CC.characterise(cell, corner)


@functools.lru_cache(maxsize=None)
def verdict(cell: str, corner: str) -> dict:
    lib, _ = fresh(cell, corner)
    return CC.run_verify(cell, lib, corner, CC.build_dir(cell, corner) / "verify.json")[1]


def unate(cell: dict, pin: str, out: str) -> str | None:
    """The function's unateness of pin -> out, evaluated here (flow/cells.py)."""
    pos = neg = False
    others = [q for q in cell["inputs"] if q != pin]
    for bits in itertools.product((0, 1), repeat=len(others)):
        s = dict(zip(others, bits))
        lo = cells.evaluate(cell["function"][out], dict(s, **{pin: 0}))
        hi = cells.evaluate(cell["function"][out], dict(s, **{pin: 1}))
        pos |= hi > lo
        neg |= lo > hi
    return "non_unate" if pos and neg else "positive_unate" if pos else "negative_unate" if neg else None


# ----------------------------------------------------------------------------- characterisation
@pytest.mark.parametrize("cell,corner", PAIRS, ids=PAIR_IDS)
def test_characterise(cell, corner):
    lib, _ = fresh(cell, corner)
    data = cells.load(cell)
    L = libparse.read(lib)
    assert L.name == slfspice.corner(corner)["libname"]
    c = L.group("cell", cell)
    assert not c.has("ff")
    assert sorted(g.name for g in c.groups_of("pg_pin")) == sorted(data["supplies"])
    lef = next((q for q in (ROOT / "cells" / cell / f"{cell}.lef", ROOT / "build" / "cells" / cell / f"{cell}.lef")
                if q.is_file()), None)
    if lef:                      # area from the LEF's SIZE (0 until the cell's layout exists)
        w, h = map(float, re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", lef.read_text(), re.M).groups())
        assert abs(float(c.attr("area")) - w * h) < 1e-3, (c.attr("area"), w * h)
    else:
        assert float(c.attr("area")) == 0
    n = len(data["inputs"])
    assert len({g.attr("when") for g in c.groups_of("leakage_power")}) == 2 ** n
    for p in data["inputs"]:
        pin = c.group("pin", p)
        for a in ("capacitance", "rise_capacitance", "fall_capacitance"):
            assert float(pin.attr(a)) > 0, (p, a)
        assert len(pin.groups_of("internal_power")) == 1
    for o in data["outputs"]:
        pin = c.group("pin", o)
        assert pin.attr("function") == data["function"][o]
        arcs = {t.attr("related_pin"): t for t in pin.groups_of("timing")}
        want = {p: unate(data, p, o) for p in data["inputs"] if unate(data, p, o)}
        assert {p: t.attr("timing_sense") for p, t in arcs.items()} == want
        for t in arcs.values():
            assert t.attr("timing_type") == "combinational"
            for tb in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                tab = libparse.table(t.group(tb))
                assert tab["index_1"] == data["char"]["slews_ns"] and tab["index_2"] == data["char"]["loads_pf"]
                assert all(v > 0 for row in tab["values"] for v in row)
        assert float(pin.attr("max_capacitance")) == data["char"]["loads_pf"][-1]
        # one internal_power group per (related pin, sense) of the function
        ips = [g.attr("related_pin") for g in pin.groups_of("internal_power")]
        assert sorted(ips) == sorted(p for p, s in want.items() for _ in range(2 if s == "non_unate" else 1))


@pytest.mark.parametrize("cell", CELLS)
def test_rerun_is_deterministic(cell):
    """One table group rerun in a fresh process gives the same printed figures as the full run (tt)."""
    lib, _ = fresh(cell, "tt")
    d = CC.build_dir(cell, "tt")
    raw = json.loads((d / "runs" / "raw.json").read_text())
    out = d / "determinism"
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)
    slew = sorted({r["slew"] for r in raw["results"] if r["kind"] == "delay"})[2]
    code = ("import sys,json; sys.path.insert(0,%r); import charcomb as K, slfspice; from pathlib import Path;"
            "ctx=K.context(slfspice.corner('tt'),%r,Path(%r),%r);"
            "ch=next(r for r in json.load(open(%r))['results'] if r['kind']=='survey')['chosen'];"
            "print(json.dumps(K.task_delay(ctx,[%r],ch)[0]))") % (
        str(CHAR), cell, str(out), str(CC.netlist_of(cell, "tt")), str(d / "runs" / "raw.json"), slew)
    with CC.heavy_lock():
        p = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, env=CC.ENV)
    assert p.returncode == 0, p.stderr[-2000:]
    again = json.loads(p.stdout.strip().splitlines()[-1])
    first = next(r for r in raw["results"] if r["kind"] == "delay" and r["slew"] == slew)
    fmt = {"delay": characterize.FMT_T, "tran": characterize.FMT_T, "energy": characterize.FMT_E}

    def printed(x):
        return {k: {q: fmt[q] % v for q, v in e.items() if q in fmt} for k, e in x.items()}
    assert printed(first["data"]) == printed(again["data"])


# ----------------------------------------------------------------------------- independent bench
@pytest.mark.parametrize("cell,corner", PAIRS, ids=PAIR_IDS)
def test_verify_independent_bench(cell, corner):
    v = verdict(cell, corner)
    assert v["passed"], v["failures"]
    assert not v["structure_errors"]
    data = cells.load(cell)
    lib, _ = fresh(cell, corner)
    c = libparse.read(lib).group("cell", cell)
    # every entry of every table is compared (not samples), every group within both bounds
    n_tables = sum(len(r) for p in data["inputs"] + data["outputs"] for g in c.group("pin", p).groups
                   if g.type in ("timing", "internal_power") for t in g.groups for r in libparse.table(t)["values"])
    assert len(v["comparisons"]) == n_tables + 3 * len(data["inputs"]) + 2 ** len(data["inputs"]) + 1
    for name, g in v["groups"].items():
        assert g["tight_all"] and g["loose_all"], (name, g)
        assert g["n_tight_set"] > 0, name
    for o in data["outputs"]:
        for p in data["inputs"]:
            if unate(data, p, o):
                for tb in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                    assert "%s<-%s %s" % (o, p, tb) in v["groups"]


@pytest.mark.parametrize("cell", CELLS)
def test_verify_committed_tt(cell):
    """The undamaged committed tt Liberty passes the bench (the control of the damaged cases)."""
    verdict(cell, "tt")
    rc, v = CC.run_verify(cell, CC.committed(cell, "tt"), "tt", CC.BUILD / cell / "cases" / "committed_tt.verify.json")
    assert v["runs"]["memo_before"] > 0, "the damaged cases must judge against the same simulations"
    assert rc == 0 and v["passed"], v["failures"]


def test_senses_follow_the_liberty_definition():
    """The bench's reading of timing_sense: a table of output edge E covers the input edge E (positive_unate),
    the other one (negative_unate), or both, the larger figure (non_unate)."""
    assert verify_comb.edges_of("positive_unate", "rise") == ["rise"]
    assert verify_comb.edges_of("negative_unate", "rise") == ["fall"]
    assert sorted(verify_comb.edges_of("non_unate", "fall")) == ["fall", "rise"]
    # and its reading of the function agrees with flow/cells.py on every cell
    for cell in CELLS:
        data = cells.load(cell)
        for o, f in data["function"].items():
            for p in data["inputs"]:
                L = type("L", (), {"inputs": data["inputs"], "f": lambda self, s, f=f: verify_comb.lib_eval(f, s)})()
                assert verify_comb.unateness(verify_comb.Lib.sensitising(L, p)) == unate(data, p, o), (cell, p)


# ----------------------------------------------------------------------------- committed files
@pytest.mark.parametrize("cell,corner", PAIRS, ids=PAIR_IDS)
def test_libcompare_committed(cell, corner):
    lib, _ = fresh(cell, corner)
    ref = CC.committed(cell, corner)
    assert ref.is_file(), f"{ref} is not committed (make char-{cell} char-commit-{cell})"
    out = CC.build_dir(cell, corner) / "libcompare.json"
    p = subprocess.run([sys.executable, str(CHAR / "libcompare.py"), "--ref", str(ref), "--new", str(lib),
                        "--out", str(out)], capture_output=True, text=True)
    v = json.loads(out.read_text())
    assert p.returncode == 0 and v["passed"], v["misses"][:20]
    assert v["figures"] > 500


@pytest.mark.parametrize("cell,corner", PAIRS, ids=PAIR_IDS)
def test_opensta_reads_and_times_every_arc(cell, corner):
    lib, _ = fresh(cell, corner)
    out = CC.build_dir(cell, corner) / "sta.json"
    p = subprocess.run([sys.executable, str(CHAR / "stacheck.py"), "--cell", cell, "--out", str(out),
                        "--lib", str(lib), "--lib", str(CC.committed(cell, corner))], capture_output=True, text=True)
    v = json.loads(out.read_text())
    assert p.returncode == 0 and v["passed"], [r["errors"] for r in v["libs"]]
    data = cells.load(cell)
    for r in v["libs"]:
        assert {a["from"] for a in r["arcs"]} == {p for p in data["inputs"] for o in data["outputs"] if unate(data, p, o)}


@pytest.mark.parametrize("cell", CELLS)
def test_specify_block_agrees_with_liberty(cell):
    out = CC.BUILD / cell / "specify_check.json"
    p = subprocess.run([sys.executable, str(CHAR / "specify.py"), "--cell", cell, "--check", "--lib",
                        str(CC.committed(cell, "tt")), "--model", str(ROOT / "cells" / cell / f"{cell}.v"),
                        "--out", str(out)], capture_output=True, text=True)
    v = json.loads(out.read_text())
    assert p.returncode == 0 and v["passed"], v["mismatches"]
    data = cells.load(cell)
    n_arcs = sum(1 for p in data["inputs"] for o in data["outputs"] if unate(data, p, o))
    assert len(v["entries"]) == 3 * n_arcs          # rise, fall and polarity of every arc


@pytest.mark.parametrize("cell", CELLS)
def test_specify_model_compiles_with_timing(cell):
    """Icarus -gspecify: the model compiles, and an input edge reaches the output after the specify delay
    (not at once): each input of the first arc is driven so that the output rises."""
    exe = shutil.which("iverilog")
    assert exe, "iverilog not on PATH"
    data = cells.load(cell)
    o = data["outputs"][0]
    p = next(q for q in data["inputs"] if unate(data, q, o) == "positive_unate")
    others = [q for q in data["inputs"] if q != p]
    st = next(dict(zip(others, b)) for b in itertools.product((0, 1), repeat=len(others))
              if cells.evaluate(data["function"][o], dict(zip(others, b), **{p: 1}))
              > cells.evaluate(data["function"][o], dict(zip(others, b), **{p: 0})))
    d = CC.BUILD / cell
    d.mkdir(parents=True, exist_ok=True)
    regs = " ".join("reg %s = %d;" % (q.lower(), st.get(q, 0)) for q in data["inputs"])
    conns = ", ".join(".%s(%s)" % (q, q.lower()) for q in data["inputs"]) + ", .%s(%s)" % (o, o.lower())
    (d / "specify_tb.v").write_text(
        "`timescale 1ns/1ps\nmodule tb; %s wire %s; %s u(%s);\n"
        "initial begin #2 %s = 1; #0.02 $display(\"early=%%b\", %s); #2 $display(\"late=%%b\", %s); $finish; end\n"
        "endmodule\n" % (regs, o.lower(), cell, conns, p.lower(), o.lower(), o.lower()))
    r = subprocess.run([exe, "-gspecify", "-o", str(d / "specify_tb.vvp"), str(ROOT / "cells" / cell / f"{cell}.v"),
                        str(d / "specify_tb.v")], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    r = subprocess.run(["vvp", str(d / "specify_tb.vvp")], capture_output=True, text=True)
    assert "early=0" in r.stdout and "late=1" in r.stdout, r.stdout + r.stderr


# ----------------------------------------------------------------------------- damaged cases
@pytest.mark.parametrize("cell", CELLS)
def test_cases_present(cell):
    assert cell in CASE_FILES, f"tests/cases/char_{cell}/ is not listed in CASE_FILES"
    files = cases_of(cell)
    cases = [json.loads(f.read_text()) for f in files]
    assert {c["gate"] for c in cases} == {"verify", "libcompare", "specify", "stacheck"}
    for gate in ("libcompare", "specify"):
        mine = [c for c in cases if c["gate"] == gate]
        assert any(c.get("expect_pass") for c in mine) and any(not c.get("expect_pass") for c in mine), gate
    stems = {f.stem for f in files}
    for kind in KINDS + ("leakall",):
        for side in ("high", "low"):
            for where in ("past", "inside"):
                assert f"loose_{kind}_{side}_{where}" in stems, (kind, side, where)
    assert set(NAMED) <= stems


def derived_tables(cell: str) -> dict:
    """Tables the cases derive from the fresh tt characterisation's raw figures: "min:<pin>:<table>" =
    the smaller of a non_unate arc's two input edges (the Liberty holds the larger: min for max)."""
    raw = json.loads((CC.build_dir(cell, "tt") / "runs" / "raw.json").read_text())
    data = cells.load(cell)
    slews, loads = data["char"]["slews_ns"], data["char"]["loads_pf"]
    ev = {}
    for r in raw["results"]:
        if r["kind"] == "delay":
            for k, x in r["data"].items():
                key, edge, li = k.split("|")
                ev[(key, edge, slews.index(r["slew"]), int(li))] = x
    out = {}
    o = data["outputs"][0]
    for p in data["inputs"]:
        if unate(data, p, o) != "non_unate":
            continue
        pos, neg = ("%s_%s_pos" % (p, o)).lower(), ("%s_%s_neg" % (p, o)).lower()
        for tb, a, b, q in (("cell_rise", (pos, "up"), (neg, "down"), "delay"), ("cell_fall", (pos, "down"), (neg, "up"), "delay")):
            out["min:%s:%s" % (p, tb)] = [[min(ev[a + (i, j)][q], ev[b + (i, j)][q]) for j in range(len(loads))]
                                          for i in range(len(slews))]
    return out


@pytest.mark.parametrize("cell,case_file", [(c, f) for c in CELLS for f in cases_of(c)],
                         ids=["%s-%s" % (c, f.stem) for c in CELLS for f in cases_of(c)])
def test_damaged_case(cell, case_file):
    fresh(cell, "tt")
    CC.damaged_case(case_file, cell, ROOT / "cells" / cell / f"{cell}.v", lambda k: verdict(cell, k),
                    derived_tables(cell))
