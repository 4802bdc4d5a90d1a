"""Gates of the test block (flow/pnr, mk/pnr.mk): route clean, block DRCs zero, LVS match, STA slack
>= 0 at tt and ss with parasitics, only our cells, taps at <= the spec's spacing.

The flow runs once per session through tests/pnr_flow.py (make -f mk/pnr.mk block sta, incremental);
each test reads the verdict its gate wrote. Past-the-limit cases in tests/cases/pnr/ must fail, for
the expected reason.
"""
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import pnr_flow
from conftest import GENERATED, cell_data
from pnr_flow import CASES, ROOT, kv, need

import check_taps  # flow/pnr
import v2spice  # flow/pnr
import spec as slf_spec  # flow

SPEC = slf_spec.load()
LIB_CELLS = set(SPEC["library_cells"])
SPEC_TOP = "shiftreg16"


@pytest.fixture(scope="module")
def run():
    return pnr_flow.ensure_flow()


def test_flow_make_exit_code(run):
    """Every step of `make block sta` passed: a failed check or a crash reaches make's exit code."""
    rc = pnr_flow.make_rc()
    assert rc == 0, f"make -f mk/pnr.mk block sta exited {rc}; make.log ends:\n{pnr_flow.make_log_tail(run)}"
    for ok in ("pnr.ok", "taps.ok", "signoff.ok", *(f"{c}/sta.ok" for c in slf_spec.ci_corners(SPEC))):
        assert (run / ok).exists(), f"make exited 0 without {ok}"


# ------------------------------------------------------------------------------------------ route
def test_route_finished_without_router_drc(run):
    v = kv(need(run / "pnr_verdict.txt"))
    assert int(v["route_drc_violations"]) == 0, f"router left violations, see {run / 'route_drc.rpt'}"
    # every signal net routed (the router's report is empty also when it never ran)
    text = need(run / "block.def").read_text()
    nets = re.search(r"^NETS\s+\d+\s*;(.*?)^END NETS", text, re.M | re.S).group(1)
    unrouted = [m.group(1) for m in re.finditer(r"-\s+(\S+)(.*?);", nets, re.S) if "ROUTED" not in m.group(2)]
    assert not unrouted, f"nets without routing: {unrouted}"


# every logic cell's signal pins, from its data
CELL_PINS = {c: set(d["inputs"]) | set(d["outputs"]) for c, d in
             ((c, cell_data.load(c)) for c in GENERATED) if d["kind"] in cell_data.LOGIC}


def pin_access_errors(text: str) -> list[str]:
    """pin_access.txt (flow/pnr/pnr.tcl, from the routed database) against the gate: every signal pin
    of every instance of our cells has an access point on li1; every signal pin of each logic cell's
    instances is there (each logic cell placed at least once, the 16 flops all); flops of both row
    orientations were reached."""
    rows = [ln.split() for ln in text.splitlines() if ln.strip() and not ln.startswith("#")]
    errors, pins = [], {}
    for inst, master, orient, pin, n, x, y, layer in rows:
        if int(n) < 1 or layer != "li1":
            errors.append(f"{inst}/{pin} ({master}, {orient}): {n} access points on {layer}")
        pins.setdefault((inst, master), set()).add(pin)
    for cell, want in sorted(CELL_PINS.items()):
        insts = {k: v for k, v in pins.items() if k[1] == cell}
        if not insts:
            errors.append(f"no {cell} in the report")
        errors += [f"{inst}: pins {sorted(v)}, not {sorted(want)}" for (inst, _), v in insts.items() if v != want]
    flops = [k for k in pins if k[1] == "detff"]
    if len(flops) != 16:
        errors.append(f"{len(flops)} flops in the report, not 16")
    if {r[2] for r in rows if r[1] == "detff"} < {"R0", "MX"}:
        errors.append("flops of only one row orientation were reached")
    return errors


def test_every_pin_has_an_access_point(run):
    assert pin_access_errors(need(run / "pin_access.txt").read_text()) == []


def _damage_pin_access(text: str, how: str) -> str:
    lines = text.splitlines()
    first = next(k for k, ln in enumerate(lines) if ln.startswith("r0 ") and " Q " in ln)
    f = lines[first].split()
    if how == "no_point":
        lines[first] = " ".join(f[:4] + ["0", "-", "-", "-"])
    elif how == "met1":
        lines[first] = " ".join(f[:7] + ["met1"])
    elif how == "pin_missing":
        del lines[first]
    elif how == "flop_missing":
        lines = [ln for ln in lines if not ln.startswith("r0 ")]
    elif how == "one_orientation":
        lines = [ln.replace(" MX ", " R0 ") for ln in lines]
    elif how == "mux_pin_missing":
        lines = [ln for ln in lines if not (ln.startswith("m0 ") and " S1 " in ln)]
    elif how == "mux_missing":
        lines = [ln for ln in lines if not ln.startswith("m0 ")]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("how,reason", [
    ("no_point", "0 access points on -"),
    ("met1", "access points on met1"),
    ("pin_missing", "r0: pins ['CLK', 'D'], not"),
    ("flop_missing", "15 flops in the report, not 16"),
    ("one_orientation", "only one row orientation"),
    ("mux_pin_missing", "m0: pins ['A0', 'A1', 'A2', 'A3', 'S0', 'X'], not"),
    ("mux_missing", "no mux4 in the report"),
])
def test_pin_access_gate_cases(run, how, reason):
    """Each way a report can miss must fail the gate, for its own reason."""
    errors = pin_access_errors(_damage_pin_access(need(run / "pin_access.txt").read_text(), how))
    assert any(reason in e for e in errors), errors


# -------------------------------------------------------------------------------------- sign-off
def _signoff(run, mk=None):
    return json.loads(need(run / "signoff_verdict.json", mk).read_text())


DRC_GATES = ["merge", "magic_drc", "klayout_drc"]


def check_block_drc(run, gate, mk=None):
    """The block DRC gate on run folder `run`; mk = (exit code, start) of its make (default: the flow's)."""
    v = _signoff(run, mk)
    assert gate in v, f"{gate} did not run"
    g = v[gate]
    assert g["pass"], f"{gate}: {json.dumps(g, indent=1)[:3000]}"
    if gate != "merge":
        assert g["total"] == 0


def check_block_lvs(run, mk=None):
    v = _signoff(run, mk)
    assert v.get("extract", {}).get("pass"), f"extraction: {v.get('extract')}"
    assert v.get("lvs", {}).get("pass"), f"LVS: {json.dumps(v.get('lvs'), indent=1)}"
    report = Path(v["lvs"]["report"]).read_text()
    assert "Circuits match uniquely." in report


@pytest.mark.parametrize("gate", DRC_GATES)
def test_block_drc_zero(run, gate):
    check_block_drc(run, gate)


def test_block_lvs_match(run):
    check_block_lvs(run)


def _copy_run(run, name):
    """A run folder of its own, started as a copy of the finished run (its PASS verdicts included; file
    times kept, so make reruns only what a changed input feeds)."""
    dst = run.parent / f"{run.name}_{name}"
    shutil.rmtree(dst, ignore_errors=True)
    shutil.copytree(run, dst, ignore=shutil.ignore_patterns("make.rc", "make.log"))
    assert all(g["pass"] for g in _signoff(dst).values())      # the PASS that must not outlive a failure
    return dst


def _cell_gds(first):
    cells = ROOT / "build" / "cells"
    return "PNR_CELL_GDS=" + " ".join(map(str, [first] + [need(cells / c / f"{c}.gds") for c in GENERATED if c != "detff"]))


def _assert_block_gates_fail(d, mk):
    for gate in DRC_GATES:
        with pytest.raises(AssertionError):
            check_block_drc(d, gate, mk)
    with pytest.raises(AssertionError):
        check_block_lvs(d, mk)


def test_signoff_crash_fails_the_block_gates(run):
    """A truncated copy of detff.gds given to the block sign-off: the merge crashes, the step and make exit
    non-zero, the verdict left behind names the crash, no gate passes, and the block's DRC and LVS gates
    fail on that folder."""
    d = _copy_run(run, "crash")
    good = need(ROOT / "build" / "cells" / "detff" / "detff.gds").read_bytes()
    bad = d / "cells" / "detff.gds"
    bad.parent.mkdir()
    bad.write_bytes(good[: len(good) // 2])
    mk = pnr_flow.run_make(d, ["block"], [_cell_gds(bad)])
    log = pnr_flow.make_log_tail(d, 30)
    assert mk[0] != 0, f"make exited 0 on a truncated cell GDS:\n{log}"
    assert "timed.sh: signoff failed" in log, log                      # the sign-off step failed, not another
    v = _signoff(d, mk)
    assert not v["merge"]["pass"], v["merge"]
    assert any("merge crashed" in f and "detff.gds" in f for f in v["merge"]["fails"]), v["merge"]
    assert not [name for name, g in v.items() if g["pass"]], v
    assert not (d / "block.gds").exists() and not (d / "signoff.ok").exists()
    assert kv(need(d / "merge_verdict.txt", mk))["verdict"] == "FAIL"
    _assert_block_gates_fail(d, mk)


def test_missing_input_leaves_no_usable_pass(run):
    """A cell GDS that does not exist: make cannot start the sign-off step at all (so the step cannot
    remove its old verdict) and exits non-zero; the old PASS verdict is still on disk, and the driver
    refuses it as older than the failed make, so the block's DRC and LVS gates fail."""
    d = _copy_run(run, "noinput")
    mk = pnr_flow.run_make(d, ["block"], [_cell_gds(d / "cells" / "detff.gds")])
    log = pnr_flow.make_log_tail(d, 30)
    assert mk[0] != 0 and "No rule to make target" in log, log
    assert (d / "signoff_verdict.json").exists()
    with pytest.raises(AssertionError, match="predates this make, which failed"):
        need(d / "signoff_verdict.json", mk)
    _assert_block_gates_fail(d, mk)


# ------------------------------------------------------------------------------------------- STA
@pytest.mark.parametrize("corner", slf_spec.ci_corners(SPEC))
def test_sta_slack_with_parasitics(run, corner):
    v = kv(need(run / corner / "sta_verdict.txt"))
    fails = v.get("fail", [])
    assert v["verdict"] == "PASS", f"STA {corner}: {fails}"
    assert float(v["setup_wns_ns"]) >= 0 and float(v["hold_wns_ns"]) >= 0
    assert int(v["unannotated_drivers"]) == 0
    n = int(v["registers"])
    assert n >= 16
    for delay in ("max", "min"):
        for edge in ("rise", "fall"):
            assert int(v[f"regs_{delay}_launch_{edge}"]) == n
            assert int(v[f"regs_{delay}_capture_{edge}"]) == n
    # timed with our committed Liberty of every logic cell at this corner and this corner's parasitics
    libs = [ROOT / "cells" / c / f"{c}__{corner}.lib" for c in sorted(CELL_PINS)]
    used = v["liberty"] if isinstance(v["liberty"], list) else [v["liberty"]]
    assert sorted(used) == sorted(str(l.resolve()) for l in libs), f"timed with {used}, not {libs}"
    for lib in libs:
        assert (run / corner / "sta_verdict.txt").stat().st_mtime >= lib.stat().st_mtime, f"stale STA ({lib})"
    # every arc of every combinational instance timed: a path through each input to an output
    comb = [c for c in CELL_PINS if cell_data.load(c)["kind"] == "combinational"]
    assert int(v["comb_instances"]) >= len(comb)
    timed = {k: val for k, val in v.items() if k.startswith("comb_") and k.endswith("_timed_inputs")}
    assert timed and all(a == b for a, b in (t.split("/") for t in timed.values())), timed
    assert v["spef"] == str((run / corner / "block.spef").resolve())
    assert (run / corner / "block.spef").stat().st_size > 0


# ----------------------------------------------------------------------------------- library only
def test_only_our_cells_in_block(run):
    comps = check_taps.parse_def(need(run / "block.def").read_text())["components"]
    masters = {c["master"] for c in comps}
    assert masters <= LIB_CELLS, f"cells from outside our library: {masters - LIB_CELLS}"
    assert masters == LIB_CELLS, f"library cells the block does not use: {LIB_CELLS - masters}"
    assert "detff" in masters and SPEC["cells"]["tap"] in masters and set(SPEC["cells"]["fill"]) <= masters
    for f in ("block_pg.v", "block_sta.v"):
        text = need(run / f).read_text()
        _, insts = v2spice.parse_verilog(text, SPEC_TOP)
        masters_v = {m for m, _, _ in insts}
        assert masters_v <= LIB_CELLS, f"{f}: {masters_v - LIB_CELLS}"
        assert sum(1 for m, _, _ in insts if m == "detff") >= 16
        assert not re.search(r"sky130_fd_sc_", text)
    merge = kv(need(run / "merge_verdict.txt"))
    assert merge["verdict"] == "PASS", merge.get("fail")
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(need(run / "block.gds")))
    names = {c.name for c in ly.each_cell()}
    other = {n for n in names - LIB_CELLS - {SPEC_TOP} if not n.startswith("VIA_")}
    assert not other, f"cells in the merged GDS that are not ours: {sorted(other)}"


# ------------------------------------------------------------------------------------------ taps
def test_taps_within_spec_spacing(run):
    v = kv(need(run / "taps_verdict.txt"))
    assert v["verdict"] == "PASS", v.get("fail")
    P = SPEC["tap_spacing_um"]
    assert float(v["tap_spacing_um"]) == P
    assert float(v["tap_pitch_max_um"]) <= P + 1e-9
    assert float(v["tap_end_reach_max_um"]) <= P / 2 + 1e-9
    assert int(v["taps"]) > 0


def _case_spec(limit):
    s = json.loads(json.dumps(SPEC))
    s["tap_spacing_um"] = limit
    return s


@pytest.mark.parametrize("case,ok,reason", [
    ("taps_at_limit", True, None),
    ("taps_start_past", False, r"tap row start 15\.410 um > 14\.950 um on ROW_1:pwell"),
    ("taps_pitch_past", False, r"tap pitch 30\.360 um > 29\.900 um on ROW_0:pwell"),
    ("taps_end_past", False, r"tap row end 15\.410 um > 14\.950 um on ROW_1:pwell"),
    ("kit_cell", False, r"cells from outside our library: sky130_fd_sc_hd__buf_1"),
])
def test_tap_and_library_cases(case, ok, reason):
    lines, fails = check_taps.check(str(CASES / "pnr" / f"{case}.def.txt"), None, _case_spec(29.9), tap_w_um=0.92)
    if ok:
        assert not fails
    else:
        assert fails and any(re.search(reason, f) for f in fails), fails


@pytest.mark.parametrize("case,rc,verdict", [
    ("taps_at_limit.def.txt", 0, "PASS"),
    ("taps_pitch_past.def.txt", 1, "FAIL"),
    ("no_such.def.txt", 1, None),                  # the step crashes: no verdict at all
])
def test_check_taps_step_exit_code(tmp_path, case, rc, verdict):
    """The tap step as make runs it: it removes the old verdict first (a PASS planted here), writes its
    verdict, and exits non-zero on FAIL or on a crash."""
    out = tmp_path / "taps_verdict.txt"
    out.write_text("verdict=PASS\n")
    tap_lef = tmp_path / "tap.lef"
    tap_lef.write_text("MACRO tap\n  SIZE 0.92 BY 2.38 ;\nEND tap\n")
    r = subprocess.run([sys.executable, str(ROOT / "flow/pnr/check_taps.py"), "--def", str(CASES / "pnr" / case),
                        "--tap-lef", str(tap_lef), "--out", str(out)], capture_output=True, text=True)
    assert r.returncode == rc, r.stdout + r.stderr
    if verdict is None:
        assert not out.exists()
    else:
        assert kv(out)["verdict"] == verdict


def _tapcell_def(tmp_path, D, tap_w=0.92):
    tap_lef = tmp_path / "tap.lef"
    tap_lef.write_text(f"VERSION 5.8 ;\nMACRO tap\n  CLASS CORE WELLTAP ;\n  ORIGIN 0 0 ;\n  SIZE {tap_w} BY 2.38 ;\n"
                       "  SYMMETRY X Y ;\n  SITE slf_site ;\nEND tap\nEND LIBRARY\n")
    (tmp_path / "empty.v").write_text("module empty ();\nendmodule\n")
    tlef = Path(slf_spec.pdk_root()) / "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
    script = tmp_path / "t.tcl"
    script.write_text(f"""
read_lef {tlef}
read_lef {ROOT / 'cells/slf_site.lef'}
read_lef {tap_lef}
read_verilog {tmp_path / 'empty.v'}
link_design empty
initialize_floorplan -site slf_site -die_area {{0 0 210 30}} -core_area {{4.6 4.76 204.24 21.42}}
tapcell -distance {D:.3f} -tapcell_master tap -tap_prefix TAP_
write_def {tmp_path / 'taps.def'}
""")
    r = subprocess.run(["openroad", "-threads", "1", "-no_init", "-no_splash", "-exit", str(script)],
                       capture_output=True, text=True, cwd=tmp_path)
    assert (tmp_path / "taps.def").exists(), r.stdout + r.stderr
    return check_taps.parse_def((tmp_path / "taps.def").read_text())


def test_tapcell_distance_semantics(tmp_path):
    """Re-measure what OpenROAD's `tapcell -distance D` does, which pnr.tcl's conversion relies on:
    along every well strip the first tap's left edge is at most D after the row start and taps are at
    most D apart (bottom/top rows: every 2*floor(D/2) sites; interior rows every 2*D, odd ones offset
    by D); the flow's D = floor_sites(P/2 - w/2) then meets the gate on a long row."""
    site, P, w = SPEC["row"]["site_width_um"], SPEC["tap_spacing_um"], 0.92
    n = math.floor((P / 2 - w / 2) / site + 1e-9)
    D = n * site
    d = _tapcell_def(tmp_path, D, w)
    strips = check_taps.well_strips(d["rows"])
    assert len(strips) == 8                                   # 7 rows: 6 shared wells + 2 outer
    starts = []
    for s in strips:
        ys = {r["y"] for r in s["rows"]}
        x0 = min(r["x"] for r in s["rows"]) / 1000
        lefts = sorted(c["x"] / 1000 for c in d["components"] if c["y"] in ys)
        starts.append(lefts[0] - x0)
        assert lefts[0] - x0 <= D + 1e-6, (s["rows"][0]["name"], lefts[:3])
        assert max(b - a for a, b in zip(lefts, lefts[1:])) <= D + 1e-6
    assert max(starts) == pytest.approx(D, abs=1e-6)          # D is reached: nothing looser is safe
    rows = {}
    for c in d["components"]:
        rows.setdefault(c["y"], []).append(c["x"] / 1000)
    pitches = {round(b - a, 3) for xs in rows.values() for a, b in zip(sorted(xs), sorted(xs)[1:])}
    assert pitches == {round(2 * (n // 2) * site, 3), round(2 * D, 3)}, pitches
    fails = [x for x in check_taps.tap_reaches(d, "tap", w, P) if x["len"] > x["limit"] + 1e-6]
    assert not fails, fails


# ------------------------------------------------------------------------------------ STA cases
STA_CASES = CASES / "pnr" / "sta"


def _sta_case(tmp_path, lib, sdc, spef="twoff.spef.txt", top="twoff"):
    """sta.tcl on a case, in a run folder where a stale PASS verdict was planted; (exit code, verdict or
    None when the step left none). `lib` may name several Liberty files (space-separated)."""
    out = tmp_path / "run"
    (out / "tt").mkdir(parents=True)
    (out / "tt" / "sta_verdict.txt").write_text("verdict=PASS\n")
    spec_tcl = out / "tt.spec.tcl"
    spec_tcl.write_text(slf_spec.tcl_vars(SPEC, "tt"))
    env = dict(os.environ, SLF_OUT=str(out), SLF_SPEC_TCL=str(spec_tcl),
               SLF_LIB=" ".join(str(STA_CASES / l) for l in lib.split()), SLF_COMB_CELLS="mux4",
               SLF_TOP=top, SLF_NETLIST=str(STA_CASES / f"{top}.v"), SLF_SDC=str(STA_CASES / sdc),
               SLF_SPEF=str(STA_CASES / spef))
    r = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(ROOT / "flow/pnr/sta.tcl")],
                       env=env, capture_output=True, text=True)
    v = out / "tt" / "sta_verdict.txt"
    return r.returncode, (kv(v) if v.exists() else None)


@pytest.mark.parametrize("lib,sdc,ok,reason", [
    ("detff_case.lib", "nominal.sdc", True, None),
    ("detff_case.lib", "period_pass.sdc", True, None),
    ("detff_case.lib", "period_fail.sdc", False, r"^setup slack -0\.00"),
    ("detff_case.lib", "slew_pass.sdc", True, None),
    ("detff_case.lib", "slew_fail.sdc", False, r"max transition violations"),
    ("detff_hold_pass.lib", "nominal.sdc", True, None),
    ("detff_hold_fail.lib", "nominal.sdc", False, r"^hold slack -0\.01"),
    ("detff_rise_only.lib", "nominal.sdc", False, r"flip-flops (launch a timed path|are checked) at the fall edge"),
])
def test_sta_gate_cases(tmp_path, lib, sdc, ok, reason):
    rc, v = _sta_case(tmp_path, lib, sdc)
    _sta_case_verdict(rc, v, ok, reason)


@pytest.mark.parametrize("top,ok,reason", [
    ("twomux", True, None),
    ("twomux_s1_open", False, r"^m0 \(mux4\): only 5 of 6 inputs have a timed path"),
])
def test_sta_comb_cases(tmp_path, top, ok, reason):
    """Every input of a combinational instance timed: a mux4 whose S1 is left open fails for it."""
    rc, v = _sta_case(tmp_path, "detff_case.lib mux4_case.lib", "nominal.sdc", spef=f"{top}.spef.txt", top=top)
    if ok:
        assert v["comb_instances"] == "1" and v["comb_m0_timed_inputs"] == "6/6", v
    _sta_case_verdict(rc, v, ok, reason)


def _sta_case_verdict(rc, v, ok, reason):
    fails = v.get("fail", [])
    fails = fails if isinstance(fails, list) else [fails]
    if ok:
        assert rc == 0 and v["verdict"] == "PASS", fails
    else:
        assert rc != 0 and v["verdict"] == "FAIL"
        assert any(re.search(reason, f) for f in fails), fails


def test_sta_crash_leaves_no_verdict(tmp_path):
    """sta.tcl on a SPEF that does not exist stops in its read step: it exits non-zero and the stale
    PASS verdict planted in its run folder is gone."""
    rc, v = _sta_case(tmp_path, "detff_case.lib", "nominal.sdc", spef="no_such.spef.txt")
    assert rc != 0 and v is None, v


def test_sta_failure_reaches_make(run):
    """`make sta` with a tt Liberty whose detff is timed at one clock edge only: the STA step writes a FAIL
    verdict and make exits non-zero (the step is no longer run with make's ignore-errors prefix)."""
    d = _copy_run(run, "stafail")
    lib = d / "lib"
    lib.mkdir()
    shutil.copy(STA_CASES / "detff_rise_only.lib", lib / "detff__tt.lib")
    for c in CELL_PINS:  # every other logic cell's committed Liberty
        if c != "detff":
            shutil.copy(ROOT / "cells" / c / f"{c}__tt.lib", lib / f"{c}__tt.lib")
    mk = pnr_flow.run_make(d, [f"{d}/tt/sta.ok"], [f"PNR_LIB_DIR={lib}"])
    log = pnr_flow.make_log_tail(d, 30)
    assert mk[0] != 0 and "timed.sh: sta_tt failed" in log, log
    v = kv(need(d / "tt" / "sta_verdict.txt", mk))
    assert v["verdict"] == "FAIL" and not (d / "tt" / "sta.ok").exists(), v
    fails = v["fail"] if isinstance(v["fail"], list) else [v["fail"]]
    assert any(re.search(r"flip-flops (launch a timed path|are checked) at the fall edge", f) for f in fails), v


# ------------------------------------------------------------------ sign-off gates catch damage
def _signoff_mod(name):
    sys.path.insert(0, str(ROOT / "flow" / "signoff"))
    return __import__(name)


def test_block_drc_catches_met2_just_too_narrow(run, tmp_path):
    """A met2 line 0.135 um wide (met2.1 / m2.1 minimum 0.14) in an empty corner of the routed block:
    both DRC decks must flag it, for that rule."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(need(run / "block.gds")))
    top = ly.cell(SPEC_TOP)
    m2 = ly.layer(69, 20)
    box = db.DBox(1.0, 1.0, 1.135, 3.0)
    near = db.Region(top.begin_shapes_rec(m2)) & db.Region(box.enlarged(1.0, 1.0).to_itype(ly.dbu))
    assert near.is_empty(), "the damage spot is not empty in this layout"
    top.shapes(m2).insert(box)
    bad = tmp_path / "damaged.gds"
    ly.write(str(bad))
    mv = _signoff_mod("magic_drc").magic_drc(str(bad), SPEC_TOP, str(tmp_path / "m.json"), str(tmp_path / "m"))
    assert not mv["pass"] and any(r["id"] == "met2.1" for r in mv["rules"]), mv["rules"]
    kv_ = _signoff_mod("klayout_drc").klayout_drc(str(bad), SPEC_TOP, str(tmp_path / "k.json"), str(tmp_path / "k"))
    assert not kv_["pass"] and any(r["id"] == "m2.1" for r in kv_["rules"]), [r["id"] for r in kv_["rules"]]


def test_block_lvs_catches_swapped_nets(run, tmp_path):
    """The schematic with the D inputs of r3 and r4 exchanged (r3 then feeds itself) must not match."""
    sch = need(run / "signoff" / "block.schematic.spice").read_text()
    lines = sch.splitlines()
    idx = {ln.split()[0]: i for i, ln in enumerate(lines) if ln.startswith(("Xr3 ", "Xr4 "))}
    assert set(idx) == {"Xr3", "Xr4"}
    ports = v2spice.subckts(sch)["detff"]
    di = ports.index("D") + 1
    a, b = lines[idx["Xr3"]].split(), lines[idx["Xr4"]].split()
    a[di], b[di] = b[di], a[di]
    lines[idx["Xr3"]], lines[idx["Xr4"]] = " ".join(a), " ".join(b)
    bad = tmp_path / "swapped.spice"
    bad.write_text("\n".join(lines) + "\n")
    v = _signoff_mod("lvs").lvs(str(need(run / "signoff" / "block.lvs.spice")), str(bad), SPEC_TOP,
                               str(tmp_path / "lvs.json"), str(tmp_path / "lvs"))
    assert not v["pass"] and not v["matched_uniquely"], v


def test_block_magic_drc_catches_missing_taps(run, tmp_path):
    """The merged block with its tap cells taken out: Magic drc(full) must report latch-up (LU.2/LU.3),
    i.e. the style really checks what the tap gate is about."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(need(run / "block.gds")))
    top = ly.cell(SPEC_TOP)
    tap = ly.cell(SPEC["cells"]["tap"])
    gone = [i for i in top.each_inst() if i.cell_index == tap.cell_index()]
    assert gone
    for i in gone:
        i.delete()
    bad = tmp_path / "notaps.gds"
    ly.write(str(bad))
    mv = _signoff_mod("magic_drc").magic_drc(str(bad), SPEC_TOP, str(tmp_path / "m.json"), str(tmp_path / "m"))
    ids = {r["id"] for r in mv["rules"]}
    assert not mv["pass"] and ids & {"LU.2", "LU.3"}, ids


def test_diagonal_and_stacked_taps_drc_clean(tmp_path):
    """tapcell with an odd -distance puts taps of neighbouring (mirrored) rows corner to corner; with an
    even one it stacks them. Both must be clean in both decks with our cells' own GDS (implants at the
    shared rail edge: nsdm/psdm corner contacts were the failure once)."""
    import klayout.db as db
    cells = ROOT / "build" / "cells"
    ly = db.Layout()
    ly.dbu = 0.001
    for c in ("detff", "tap", "fill"):
        ly.read(str(need(cells / c / f"{c}.gds")))
    W = {c: ly.cell(c).dbbox().width() for c in ("detff", "tap", "fill")}
    site = SPEC["row"]["site_width_um"]
    H = SPEC["row"]["height_um"]
    W = {c: round(round(ly.cell(c).bbox_per_layer(ly.layer(235, 4)).width() * ly.dbu / site) * site, 3)
         for c in ("detff", "tap", "fill")}
    top = ly.create_cell("taps2x")

    def row(items, y, flip):
        x = 0.0
        for name in items:
            t = db.DTrans(db.DTrans.M0, db.DVector(x, y + H)) if flip else db.DTrans(db.DVector(x, y))
            top.insert(db.DCellInstArray(ly.cell(name).cell_index(), t))
            x += W[name]

    # diagonal: row 0 tap ends where the row 1 tap starts; stacked: taps above each other
    row(["detff", "tap", "fill", "fill", "detff", "tap", "detff"], 0.0, False)
    row(["detff", "fill", "fill", "tap", "detff", "tap", "detff"], H, True)
    row(["detff", "tap", "fill", "fill", "detff", "tap", "detff"], 2 * H, False)
    gds = tmp_path / "taps2x.gds"
    ly.write(str(gds))
    mv = _signoff_mod("magic_drc").magic_drc(str(gds), "taps2x", str(tmp_path / "m.json"), str(tmp_path / "m"))
    kv_ = _signoff_mod("klayout_drc").klayout_drc(str(gds), "taps2x", str(tmp_path / "k.json"), str(tmp_path / "k"))
    assert mv["pass"], [(r["id"], r["boxes_um"][:3]) for r in mv["rules"]]
    assert kv_["pass"], [(r["id"], r["items"][:3]) for r in kv_["rules"]] or kv_["errors"]
