"""Extraction and LVS gates (flow/signoff): Magic LVS netlist + R+C netlists at ngspice() /
ngspice(hrhc) / ngspice(lrlc), each loading in ngspice with the combined model library (tt) and
reporting every device's w/l = netlist um * 1e-6; netgen LVS against cells/<cell>/<cell>.spice."""
import pytest

from signoff_common import CELLS, RUN_ROOT, ensure_cells, run_signoff, short, verdict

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
        assert cell in ("tap", "fill") and "rc_skipped" in v and set(v["netlists"]) == {"lvs"}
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
