"""spec/slicefabric.yaml against what the flow actually uses.

Compared: the SDC gen_sdc.py wrote (build/pnr/<corner>.sdc), the constraints OpenSTA had in force
(its write_sdc, build/pnr/<corner>/sta_effective.sdc: clock, I/O delays, transitions, load, derates,
limits), the rule file OpenRCX says it read for each corner (build/pnr/rcx_<corner>.log), the Magic
extract styles of flow/signoff/extract.py, and the row/site/rail/tap figures of the routed DEF.
Committed past-the-limit cases (tests/cases/spec/) must fail the comparison for the expected key,
those just inside its tolerance must pass, and each case is judged as OpenSTA reads it.
"""
import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

import pnr_flow
from pnr_flow import CASES, ROOT, kv, need

import check_taps  # flow/pnr
import gen_sdc  # flow/pnr
import spec as slf_spec  # flow

SPEC = slf_spec.load()
CI = slf_spec.ci_corners(SPEC)


@pytest.fixture(scope="module")
def run():
    return pnr_flow.ensure_flow()


# ------------------------------------------------------------------------------------ the spec
def test_spec_corners_and_rc_pairs():
    c = SPEC["corners"]
    assert (c["tt"]["models"], c["tt"]["temp_c"], c["tt"]["vdd_v"], c["tt"]["rc"]) == ("tt", 25, 1.80, "nom")
    assert (c["ss"]["models"], c["ss"]["temp_c"], c["ss"]["vdd_v"], c["ss"]["rc"]) == ("ss", 100, 1.60, "max")
    assert (c["ff"]["models"], c["ff"]["temp_c"], c["ff"]["vdd_v"], c["ff"]["rc"]) == ("ff", -40, 1.95, "min")
    assert CI == ["tt", "ss"]
    styles = {k: v["magic_extract_style"] for k, v in SPEC["rc_corners"].items()}
    assert styles == {"nom": "ngspice()", "max": "ngspice(hrhc)", "min": "ngspice(lrlc)"}
    for name in c:
        rules = Path(slf_spec.corner(SPEC, name)["openrcx_rules"])
        assert rules.is_file(), rules
        assert rules.name == f"rules.openrcx.sky130A.{c[name]['rc']}.calibre"


def test_spec_rows_and_taps():
    r = SPEC["row"]
    assert (r["height_um"], r["site_width_um"], r["rail_width_um"]) == (2.38, 0.46, 0.48)
    assert SPEC["tap_spacing_sites"] == math.floor(SPEC["tap_spacing_um"] / r["site_width_um"] + 1e-9)
    # LU.2/LU.3 is 15 um from a tap contact's centre: the centre-to-centre pitch is at most 2 * 15 um
    assert 0 < SPEC["tap_spacing_um"] <= 30.0
    assert SPEC["tap_spacing_um"] == pytest.approx(SPEC["tap_spacing_sites"] * r["site_width_um"], abs=1e-9)


def test_spec_tap_spacing_equals_slf():
    """The figures `build/bin/slf spec tap` derives from LU.2/LU.3 (the cell generator's rule table)."""
    import subprocess
    import yaml
    slf = ROOT / "build" / "bin" / "slf"
    assert slf.exists(), "build/bin/slf is not built (the generator's build step must run first)"
    out = yaml.safe_load(subprocess.run([str(slf), "spec", "tap"], capture_output=True, text=True,
                                        check=True).stdout)
    assert out["tap_spacing_sites"] == SPEC["tap_spacing_sites"]
    assert out["tap_spacing_um"] == pytest.approx(SPEC["tap_spacing_um"], abs=1e-9)


def test_spec_validation_rejects_bad_pairing(tmp_path):
    import yaml
    bad = yaml.safe_load((ROOT / "spec/slicefabric.yaml").read_text())
    bad["corners"]["ss"]["rc"] = "typ"
    p = tmp_path / "bad.yaml"
    p.write_text(yaml.safe_dump(bad))
    with pytest.raises(slf_spec.SpecError, match="unknown rc corner 'typ'"):
        slf_spec.load(p)


# ------------------------------------------------------------------------ what the flow used
@pytest.mark.parametrize("corner", CI)
def test_generated_sdc_matches_spec(run, corner):
    text = need(run / f"{corner}.sdc").read_text()
    assert slf_spec.compare_sdc(text, SPEC, corner) == []
    assert text == gen_sdc.sdc_text(SPEC, corner), "build/pnr SDC is stale against the spec"


@pytest.mark.parametrize("corner", CI)
def test_sta_effective_constraints_match_spec(run, corner):
    """OpenSTA's own write_sdc of the constraints in force: derates, limits, clock, I/O figures."""
    text = need(run / corner / "sta_effective.sdc").read_text()
    assert slf_spec.compare_sdc(text, SPEC, corner) == []


@pytest.mark.parametrize("corner", CI)
def test_rcx_rule_file_matches_spec(run, corner):
    log = need(run / f"rcx_{corner}.log").read_text()
    used = slf_spec.rcx_rules_from_log(log)
    assert len(used) == 1, f"expected one rule file read in rcx_{corner}.log, got {used}"
    assert slf_spec.compare_rc({corner: used[0]}, SPEC) == []
    rec = kv(need(run / corner / "rcx_used.txt"))
    assert rec["corner"] == corner and rec["openrcx_rules"] == used[0]


@pytest.mark.parametrize("corner", CI)
def test_sourced_tcl_figures_match_spec(run, corner):
    assert need(run / f"{corner}.spec.tcl").read_text() == slf_spec.tcl_vars(SPEC, corner)


def test_magic_extract_styles_match_spec():
    sys.path.insert(0, str(ROOT / "flow" / "signoff"))
    import extract  # flow/signoff (read only)
    used = {tag: style for tag, mode, style in extract.CORNERS if mode == "rc"}
    for rc, v in SPEC["rc_corners"].items():
        assert used.get(f"rc_{rc}") == v["magic_extract_style"], (rc, used)


def test_routed_rows_site_rails_taps_match_spec(run):
    text = need(run / "block.def").read_text()
    d = check_taps.parse_def(text)
    u = d["units"]
    r = SPEC["row"]
    assert {row["site"] for row in d["rows"]} == {r["site_name"]}
    assert {row["step"] for row in d["rows"]} == {round(r["site_width_um"] * u)}
    ys = sorted(row["y"] for row in d["rows"])
    assert {b - a for a, b in zip(ys, ys[1:])} == {round(r["height_um"] * u)}
    widths = set(int(w) for w in re.findall(r"met1 (\d+) \+ SHAPE FOLLOWPIN", text))
    assert widths == {round(r["rail_width_um"] * u)}
    v = kv(need(run / "pnr_verdict.txt"))
    D, w = float(v["tapcell_distance_um"]), float(v["tap_width_um"])
    # D = floor_sites(P/2 - tap width/2): row start reach D + w/2 <= P/2 < D + w/2 + one site
    site = r["site_width_um"]
    assert abs(D / site - round(D / site)) < 1e-6
    assert D + w / 2 <= SPEC["tap_spacing_um"] / 2 + 1e-9 < D + w / 2 + site


# ------------------------------------------------------------------------------- cases
# (case, corner, key it must fail on, where it sits against the comparison's tolerance)
# "outside": just outside the tolerance (1 < |got - spec| / tolerance <= 1.5) for its key, every other
# figure exactly at the spec; "past": further out (1 %, a missing edge, a derate variant)
SDC_FAIL = [
    ("tt_period_short_1pct.sdc", "tt", "sdc.period_ns.tt", "past"),
    ("tt_period_long_1pct.sdc", "tt", "sdc.period_ns.tt", "past"),
    ("ss_derate_late_low.sdc", "ss", "derates.late", "past"),
    ("tt_max_transition_high.sdc", "tt", "limits.max_transition_ns", "past"),
    ("tt_no_fall_input_delay.sdc", "tt", "sdc.input_delay_ns", "past"),
    ("tt_effective_period_long_1pct.sdc", "tt", "sdc.period_ns.tt", "past"),
    ("tt_effective_load_low.sdc", "tt", "sdc.output_load_pf", "past"),
    # one derate variant differs: clock paths, a timing check, one edge, one instance, an earlier line
    ("tt_effective_derate_clock_late.sdc", "tt", "derates.late", "past"),
    ("ss_derate_cell_check_late.sdc", "ss", "derates.cell_check_late", "past"),
    ("tt_effective_derate_cell_check_early.sdc", "tt", "derates.cell_check_early", "past"),
    ("tt_derate_early_clock_low.sdc", "tt", "derates.early", "past"),
    ("tt_derate_late_net_rise_high.sdc", "tt", "derates.late", "past"),
    ("tt_derate_late_on_instance.sdc", "tt", "derates.late", "past"),
    # at the tolerance
    ("tt_period_long_tol.sdc", "tt", "sdc.period_ns.tt", "outside"),
    ("tt_period_short_tol.sdc", "tt", "sdc.period_ns.tt", "outside"),
    ("tt_effective_derate_clock_late_tol.sdc", "tt", "derates.late", "outside"),
    ("ss_derate_cell_check_late_tol.sdc", "ss", "derates.cell_check_late", "outside"),
    ("tt_max_transition_low_tol.sdc", "tt", "limits.max_transition_ns", "outside"),
    ("tt_max_capacitance_high_tol.sdc", "tt", "limits.max_capacitance_pf", "outside"),
    ("tt_effective_load_high_tol.sdc", "tt", "sdc.output_load_pf", "outside"),
    ("tt_input_transition_low_tol.sdc", "tt", "sdc.input_transition_ns", "outside"),
]
# "inside": every figure within the tolerance, at least one of each key at >= 0.5 of it
SDC_PASS = [
    ("tt_all_inside_tol_high.sdc", "tt", "inside"),
    ("tt_effective_all_inside_tol_low.sdc", "tt", "inside"),
    ("tt_derate_overridden_pass.sdc", "tt", None),        # a later derate replaces an earlier one
    ("tt_effective_derate_expanded_pass.sdc", "tt", None),
]


def _margins(text, corner):
    """spec key -> largest |got - spec| / tolerance among its figures."""
    rows, _ = slf_spec.sdc_figures(text, SPEC, corner)
    out = {}
    for r in rows:
        m = abs(r["got"] - r["want"]) / slf_spec.tolerance(r["got"], r["want"])
        out[r["key"]] = max(out.get(r["key"], 0.0), m)
    return out


@pytest.mark.parametrize("case,corner,key,where", SDC_FAIL)
def test_sdc_cases_fail(case, corner, key, where):
    text = (CASES / "spec" / case).read_text()
    bad = slf_spec.compare_sdc(text, SPEC, corner)
    assert bad, f"{case} passed the comparison"
    assert all(b.startswith(key + ":") for b in bad), bad
    if where == "outside":
        m = _margins(text, corner)
        assert 1.0 < m[key] <= 1.5, (key, m[key])
        assert all(v == 0.0 for k, v in m.items() if k != key), m


@pytest.mark.parametrize("case,corner,where", SDC_PASS)
def test_sdc_cases_pass(case, corner, where):
    text = (CASES / "spec" / case).read_text()
    assert slf_spec.compare_sdc(text, SPEC, corner) == []
    if where == "inside":
        m = _margins(text, corner)
        assert set(m) == set(FIGURE_KEYS) - {"sdc.period_ns"} | {f"sdc.period_ns.{corner}"}, sorted(m)
        assert all(0.5 <= v < 1.0 for v in m.values()), m


def _opensta_view(tmp_path, case):
    """The case read by OpenSTA (twoff, the STA gate cases' two-flop design) and written back."""
    out = tmp_path / f"{case}.written.sdc"
    tcl = tmp_path / "rw.tcl"
    sta = CASES / "pnr" / "sta"
    tcl.write_text(f"read_liberty {sta / 'detff_case.lib'}\nread_verilog {sta / 'twoff.v'}\nlink_design twoff\n"
                   f"read_sdc {CASES / 'spec' / case}\nwrite_sdc -no_timestamp -digits 8 {out}\n")
    r = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(tcl)], capture_output=True, text=True)
    assert r.returncode == 0 and out.exists(), r.stdout + r.stderr
    return out.read_text()


def _judgement(text, corner):
    rows, bad = slf_spec.sdc_figures(text, SPEC, corner)
    keys = {b.split(":")[0] for b in slf_spec.compare_sdc(text, SPEC, corner)}
    variants = {r["variant"] for r in rows if "variant" in r and not slf_spec._close(r["got"], r["want"])}
    return keys, variants


@pytest.mark.parametrize("case,corner", [c[:2] for c in SDC_FAIL + SDC_PASS])
def test_sdc_cases_judged_as_opensta_reads_them(tmp_path, case, corner):
    """The comparison judges each case as it judges what OpenSTA has in force after reading it (its
    write_sdc): same failing keys, same failing derate variants. This checks flow/spec.py's model of
    set_timing_derate (which variants a command sets, what a later one replaces) against the tool."""
    text = (CASES / "spec" / case).read_text()
    assert _judgement(text, corner) == _judgement(_opensta_view(tmp_path, case), corner)


def test_derate_commands_opensta_rejects():
    good = gen_sdc.sdc_text(SPEC, "tt")
    for line, why in [("set_timing_derate 1.05", "needs exactly one of -early and -late"),
                      ("set_timing_derate -early -late 1.0", "needs exactly one of -early and -late"),
                      ("set_timing_derate -late -cell-delay 1.05", "unknown option -cell-delay"),
                      ("set_timing_derate -late 1.05 [get_pins r1/D]", "names get_pins objects")]:
        bad = slf_spec.compare_sdc(good + line + "\n", SPEC, "tt")
        assert len(bad) == 1 and bad[0].startswith("derates:") and why in bad[0], bad


@pytest.mark.parametrize("case,corner,key", [
    ("ss_rcx_wrong_rule.log.txt", "ss", "rc_corners.max.openrcx_rules"),
    ("tt_rcx_wrong_rule.log.txt", "tt", "rc_corners.nom.openrcx_rules"),
    ("tt_rcx_rule_neighbour.log.txt", "tt", "rc_corners.nom.openrcx_rules"),   # the .magic rules beside it
    ("tt_rcx_rule_same_file.log.txt", "tt", None),                             # the right file, spelt otherwise
])
def test_rc_pair_cases(case, corner, key):
    used = slf_spec.rcx_rules_from_log((CASES / "spec" / case).read_text())
    assert len(used) == 1
    bad = slf_spec.compare_rc({corner: used[0]}, SPEC)
    if key is None:
        assert bad == [] and used[0] != slf_spec.corner(SPEC, corner)["openrcx_rules"]
    else:
        assert len(bad) == 1 and bad[0].startswith(key), bad


@pytest.mark.parametrize("corner", list(SPEC["corners"]))
def test_rc_pairs_every_corner(corner):
    """Every corner, CI or not, accepts its own rule file and refuses every other RC corner's."""
    rc = SPEC["corners"][corner]["rc"]
    assert slf_spec.compare_rc({corner: slf_spec.corner(SPEC, corner)["openrcx_rules"]}, SPEC) == []
    kit = slf_spec.pdk_root() / SPEC["pdk"]
    for other, r in SPEC["rc_corners"].items():
        if other != rc:
            bad = slf_spec.compare_rc({corner: str(kit / r["openrcx_rules"])}, SPEC)
            assert len(bad) == 1 and bad[0].startswith(f"rc_corners.{rc}.openrcx_rules"), bad


NUMERIC = [  # (regex of the figure in gen_sdc's text, spec key the comparison must name)
    (r"(-period )(\S+)", "sdc.period_ns"),
    (r"(set_input_transition )(\S+)( \[get_ports)", "sdc.clock_transition_ns"),
    (r"(set_input_delay )(\S+)( -clock \w+ \[)", "sdc.input_delay_ns"),
    (r"(set_output_delay )(\S+)( -clock \w+ -clock_fall)", "sdc.output_delay_ns"),
    (r"(set_input_transition )(\S+)( \[all_inputs)", "sdc.input_transition_ns"),
    (r"(set_load )(\S+)", "sdc.output_load_pf"),
    (r"(set_max_transition )(\S+)", "limits.max_transition_ns"),
    (r"(set_max_capacitance )(\S+)", "limits.max_capacitance_pf"),
    (r"(set_max_fanout )(\S+)", "limits.max_fanout"),
    (r"(?m)(^set_timing_derate -early )(\S+)$", "derates.early"),
    (r"(?m)(^set_timing_derate -late )(\S+)$", "derates.late"),
    (r"(?m)(^set_timing_derate -early -cell_check )(\S+)$", "derates.cell_check_early"),
    (r"(?m)(^set_timing_derate -late -cell_check )(\S+)$", "derates.cell_check_late"),
]
# every numeric figure of the spec's sdc, limits and derates sections
FIGURE_KEYS = [f"sdc.{k}" for k, v in SPEC["sdc"].items() if not isinstance(v, str)] + \
    [f"limits.{k}" for k in SPEC["limits"]] + [f"derates.{k}" for k in SPEC["derates"]]


NAMES = [  # (what gen_sdc writes, a wrong one, spec key the comparison must name)
    ("-name clk ", "-name clk_b ", "sdc.clock_name"),
    ("-period 10.0 [get_ports clk]", "-period 10.0 [get_ports d]", "sdc.clock_port"),
]


@pytest.mark.parametrize("good,wrong,key", NAMES)
def test_clock_name_and_port_compared(good, wrong, key):
    text = gen_sdc.sdc_text(SPEC, "tt")
    assert good in text
    bad = slf_spec.compare_sdc(text.replace(good, wrong, 1), SPEC, "tt")
    assert bad and all(b.startswith(key + ":") for b in bad), bad


def test_every_spec_figure_is_compared():
    """Each figure of the spec's sdc, limits and derates sections is one the tests below change (the
    numbers by perturbation, the clock's name and port by NAMES), and the SDC carries each number:
    the comparison has a row for it."""
    assert sorted(k for _, k in NUMERIC) == sorted(FIGURE_KEYS)
    assert {f"sdc.{k}" for k in SPEC["sdc"]} == {k for k in FIGURE_KEYS if k.startswith("sdc.")} | \
        {k for _, _, k in NAMES}
    assert set(slf_spec.DERATE_KEYS) == set(SPEC["derates"])
    for corner in CI:
        keys = set(_margins(gen_sdc.sdc_text(SPEC, corner), corner))
        assert keys == set(FIGURE_KEYS) - {"sdc.period_ns"} | {f"sdc.period_ns.{corner}"}, sorted(keys)


def _perturbed(corner, pattern, new):
    good = gen_sdc.sdc_text(SPEC, corner)
    assert slf_spec.compare_sdc(good, SPEC, corner) == []
    m = re.search(pattern, good)
    assert m, pattern
    return good[:m.start(2)] + new(float(m.group(2))) + good[m.end(2):]


@pytest.mark.parametrize("corner", CI)
@pytest.mark.parametrize("pattern,key", NUMERIC)
@pytest.mark.parametrize("factor", [0.99, 1.01])
def test_each_figure_one_percent_off_fails(corner, pattern, key, factor):
    bad = slf_spec.compare_sdc(_perturbed(corner, pattern, lambda v: repr(v * factor)), SPEC, corner)
    assert bad and all(b.startswith(key) for b in bad), (key, bad)


@pytest.mark.parametrize("corner", CI)
@pytest.mark.parametrize("pattern,key", NUMERIC)
@pytest.mark.parametrize("sign", [-1, 1])
@pytest.mark.parametrize("k", [0.9, 1.1])
def test_each_figure_at_the_tolerance(corner, pattern, key, sign, k):
    """Each figure moved by 0.9 (passes) or 1.1 (fails, for its key) times the comparison's tolerance,
    down and up."""
    text = _perturbed(corner, pattern, lambda v: repr(v + sign * k * slf_spec.tolerance(v, v)))
    bad = slf_spec.compare_sdc(text, SPEC, corner)
    if k < 1:
        assert bad == [], (key, bad)
    else:
        assert bad and all(b.startswith(key) for b in bad), (key, bad)


def test_capacitance_limit_is_the_assumed_port_driver():
    """limits.max_capacitance_pf is the max_capacitance of sky130_fd_sc_hd__clkbuf_2 in the kit's tt
    Liberty (the driver assumed at the block's ports); a figure 1 % off either way must not match."""
    import os
    lib = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib" \
        / "sky130_fd_sc_hd__tt_025C_1v80.lib"
    text = lib.read_text()
    at = text.index('cell ("sky130_fd_sc_hd__clkbuf_2")')
    m = re.search(r"max_capacitance\s*:\s*([0-9.]+)", text[at:])
    kit = float(m.group(1))
    ours = SPEC["limits"]["max_capacitance_pf"]
    assert abs(ours - kit) <= 0.005 * kit, (ours, kit)
    for f in (0.99, 1.01):
        assert abs(ours * f - kit) > 0.005 * kit
