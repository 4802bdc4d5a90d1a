"""Extraction and LVS gates (flow/signoff): Magic LVS netlist + R+C netlists at ngspice() /
ngspice(hrhc) / ngspice(lrlc), each loading in ngspice with the combined model library (tt) and
reporting every device's w/l = netlist um * 1e-6; netgen LVS against cells/<cell>/<cell>.spice.
Every logic cell's schematic with its data's two inputs exchanged (tests/cases/swap_cases.py) must not
match the true schematic."""
import shutil
import subprocess

import pytest

from conftest import load_file
from signoff_common import CELLS, KLAYOUT_PY, ROOT, RUN_ROOT, cell_data, ensure_cells, run_signoff, short, verdict

swap_cases = load_file("swap_cases", ROOT / "tests" / "cases" / "swap_cases.py")

RUN = RUN_ROOT / "extract_lvs"


@pytest.fixture(scope="module")
def flow():
    ensure_cells()
    run_signoff("extract", RUN / "extract")
    run_signoff("lvs", RUN / "lvs")
    return RUN


@pytest.mark.parametrize("cell", CELLS)
def test_extraction(flow, cell):
    v = verdict(flow / "extract" / f"{cell}.json")
    assert v["pass"], short(v)
    if v["netlists"]["lvs"]["devices"] == 0:  # tap, fill: LVS netlist only
        assert cell_data.load(cell)["kind"] == "physical" and "rc_skipped" in v and set(v["netlists"]) == {"lvs"}
        return
    for tag in ("lvs", "rc_nom", "rc_max", "rc_min"):
        assert v["netlists"][tag]["subckt"] == cell
    assert v["netlists"]["rc_nom"]["style"] == "ngspice()"
    assert v["netlists"]["rc_max"]["style"] == "ngspice(hrhc)"
    assert v["netlists"]["rc_min"]["style"] == "ngspice(lrlc)"
    if v["netlists"]["lvs"]["devices"]:
        for tag in ("rc_nom", "rc_max", "rc_min"):
            ng = v["netlists"][tag]["ngspice"]
            assert ng["devices_checked"] == v["netlists"]["lvs"]["devices"] and not ng["errors"], short(ng)


@pytest.mark.parametrize("cell", CELLS)
def test_lvs_match(flow, cell):
    v = verdict(flow / "lvs" / f"{cell}.json")
    assert v["pass"], short(v)
    assert v["matched_uniquely"] and not v["reasons"]


# LVS property limits: netgen's sky130A set-up compares W and L within 1 %. In a copy of the
# schematic one device is changed, on each side:
#   W of INV3's pfet (0.765): one 5 nm step (0.65 %) off must still match, two steps (1.3 %) must fail;
#   L of NM1 (1.5, the long keeper): two 5 nm steps (0.67 %) off must still match, four steps (1.3 %)
#   must fail.
# A failure must be a property error on that property only (no other LVS failure kind).
PROPERTY_CASES = [("XMI3P", "w", "0.765", v, ok) for v, ok in
                  [("0.760", True), ("0.770", True), ("0.755", False), ("0.775", False)]] + \
                 [("XMNM1", "l", "1.5", v, ok) for v, ok in
                  [("1.49", True), ("1.51", True), ("1.48", False), ("1.52", False)]]


@pytest.mark.parametrize("dev,prop,was,value,ok", PROPERTY_CASES)
def test_lvs_property_limit(flow, tmp_path, dev, prop, was, value, ok):
    import re
    import subprocess
    from signoff_common import CELL_DIR, KLAYOUT_PY, ROOT, SCHEM_DIR
    src = (SCHEM_DIR / "detff" / "detff.spice").read_text()
    line = re.search(r"^%s .* %s=(\S+)( .*)?$" % (dev, prop), src, re.M)
    assert line and line.group(1) == was, f"the case is written for {dev} at {prop}={was}"
    sch = tmp_path / "detff.spice"
    sch.write_text(src.replace(line.group(0), line.group(0).replace(f" {prop}={was}", f" {prop}={value}")))
    assert sch.read_text().count(f" {prop}={value}") >= 1 and sch.read_text() != src
    out = tmp_path / "lvs.json"
    subprocess.run([KLAYOUT_PY, str(ROOT / "flow" / "signoff" / "lvs.py"), "--layout",
                    str(CELL_DIR / "detff" / "ext" / "detff.lvs.spice"), "--schematic", str(sch),
                    "--cell", "detff", "--out", str(out), "--run", str(tmp_path / "run")],
                   cwd=ROOT, check=False, stdin=subprocess.DEVNULL, capture_output=True)
    v = verdict(out)
    assert v["pass"] == ok, short(v)
    if ok:
        assert not v["kinds"] and not v["property_mismatches"], short(v)
    else:
        assert v["kinds"] == ["property error"], short(v)
        pm = v["property_mismatches"]
        assert len(pm) == 1 and pm[0]["property"] == prop, short(pm)
        assert float(pm[0]["schematic"]) == float(value) and float(pm[0]["layout"]) == float(was), short(pm)


def lvs_netlists(tmp_path, layout, schematic, cell):
    """flow/signoff/lvs.py on two netlists (the first copied to tmp: netgen compares two files)."""
    tmp_path.mkdir(parents=True, exist_ok=True)
    lay = tmp_path / "layout.spice"
    shutil.copy(layout, lay)
    out = tmp_path / "lvs.json"
    subprocess.run([KLAYOUT_PY, str(ROOT / "flow" / "signoff" / "lvs.py"), "--layout", str(lay), "--schematic",
                    str(schematic), "--cell", cell, "--out", str(out), "--run", str(tmp_path / "run")],
                   cwd=ROOT, check=False, stdin=subprocess.DEVNULL, capture_output=True)
    return verdict(out)


@pytest.mark.parametrize("cell", swap_cases.cells())
def test_lvs_swapped_schematic_fails(tmp_path, cell):
    """The cell's schematic with the two inputs of its data's damage.swap exchanged (for mux4 the select
    S0 and the data input A0, fault.mux4pins) against the true schematic: a pin mismatch, on those two
    pins, and nothing else; a copy of the true schematic matches (the other side)."""
    sch = ROOT / "cells" / cell / f"{cell}.spice"
    a, b = swap_cases.swap_pair(cell)
    v = lvs_netlists(tmp_path / "swapped", ROOT / "tests" / "cases" / swap_cases.file_name(cell), sch, cell)
    assert not v["pass"] and v["kinds"] == ["pin mismatch"], short(v)
    mism = [r for r in v["reasons"] if "**Mismatch**" in r]
    assert mism and all({x.strip("|") for x in r.split()[:2]} == {a, b} for r in mism), mism
    ok = lvs_netlists(tmp_path / "true", sch, sch, cell)
    assert ok["pass"] and ok["matched_uniquely"] and not ok["kinds"], short(ok)
