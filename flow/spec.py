#!/usr/bin/env python3
"""Loader for spec/slicefabric.yaml -- the one spec file of slicefabric.

Every flow script takes its corners, RC rules, derates, limits, SDC figures, row and tap figures from
here. The library's cells are not the spec's: load() adds `library_cells`, the cells `slf cell` makes,
from the cells' data (flow/cells.py list --generated); the spec names which of them are the row's tap
and fill cells (`cells`). Besides the loader this module holds the comparisons used by tests/test_spec.py: they read what
the tools actually used (the SDC OpenSTA wrote back with write_sdc, the rule file OpenRCX was given)
and list every figure that differs from the spec.

Command line (used by mk/pnr.mk and flow/pnr/*.tcl):
    python3 flow/spec.py get sdc.period_ns.tt        -> prints one value
    python3 flow/spec.py tcl --corner tt             -> Tcl `set ::slf(key) value` lines for that corner
"""
from __future__ import annotations

import argparse
import math
import os
import re
import sys
from pathlib import Path

import yaml

ROOT = Path(__file__).resolve().parents[1]
SPEC_PATH = ROOT / "spec" / "slicefabric.yaml"

REQUIRED = {
    "corners": dict, "rc_corners": dict, "derates": dict, "limits": dict, "sdc": dict, "row": dict,
    "tap_spacing_um": (int, float), "tap_spacing_sites": int, "cells": dict,
}
CORNER_KEYS = ("models", "temp_c", "vdd_v", "rc", "ci")
RC_KEYS = ("openrcx_rules", "magic_extract_style")
SDC_KEYS = ("clock_name", "clock_port", "period_ns", "clock_transition_ns", "input_delay_ns",
            "output_delay_ns", "input_transition_ns", "output_load_pf")
LIMIT_KEYS = ("max_transition_ns", "max_capacitance_pf", "max_fanout")
# early/late: cell and net delays (clock and data paths, rise and fall); cell_check_*: timing checks
DERATE_KEYS = ("early", "late", "cell_check_early", "cell_check_late")


class SpecError(ValueError):
    pass


def pdk_root() -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def load(path: str | os.PathLike | None = None) -> dict:
    """Load and validate the spec, with library_cells from the cells' data; raise SpecError on a missing
    or inconsistent entry."""
    p = Path(path) if path else SPEC_PATH
    with open(p) as f:
        spec = yaml.safe_load(f)
    if "library_cells" in spec:
        raise SpecError("spec: 'library_cells' comes from the cells' data (flow/cells.py), not the spec")
    sys.path.insert(0, str(ROOT / "flow"))
    import cells as cell_data  # flow/cells.py
    spec["library_cells"] = cell_data.names(generated=True)
    validate(spec)
    for role in ("tap", "fill"):
        for c in spec["cells"][role] if isinstance(spec["cells"][role], list) else [spec["cells"][role]]:
            if c not in spec["library_cells"]:
                raise SpecError(f"spec: cells.{role} '{c}' is not a generated cell (flow/cells.py list --generated)")
    return spec


def validate(spec: dict) -> None:
    for key, typ in REQUIRED.items():
        if key not in spec:
            raise SpecError(f"spec: missing '{key}'")
        if not isinstance(spec[key], typ) or isinstance(spec[key], bool):
            raise SpecError(f"spec: '{key}' has type {type(spec[key]).__name__}")
    for name, c in spec["corners"].items():
        for k in CORNER_KEYS:
            if k not in c:
                raise SpecError(f"spec: corner {name} lacks '{k}'")
        if c["rc"] not in spec["rc_corners"]:
            raise SpecError(f"spec: corner {name} names unknown rc corner '{c['rc']}'")
        if name not in spec["sdc"]["period_ns"]:
            raise SpecError(f"spec: sdc.period_ns has no entry for corner {name}")
    for name, r in spec["rc_corners"].items():
        for k in RC_KEYS:
            if k not in r:
                raise SpecError(f"spec: rc corner {name} lacks '{k}'")
    for k in SDC_KEYS:
        if k not in spec["sdc"]:
            raise SpecError(f"spec: sdc lacks '{k}'")
    for k in LIMIT_KEYS:
        if k not in spec["limits"]:
            raise SpecError(f"spec: limits lacks '{k}'")
    for k in DERATE_KEYS:
        v = spec["derates"].get(k)
        if not isinstance(v, (int, float)) or isinstance(v, bool) or v <= 0:
            raise SpecError(f"spec: derates lacks a positive '{k}'")
    if not spec["derates"]["early"] <= 1.0 <= spec["derates"]["late"]:
        raise SpecError("spec: derates must satisfy early <= 1 <= late")
    row = spec["row"]
    sites = spec["tap_spacing_um"] / row["site_width_um"]
    if spec["tap_spacing_sites"] != math.floor(sites + 1e-9):
        raise SpecError(f"spec: tap_spacing_sites {spec['tap_spacing_sites']} != "
                        f"floor(tap_spacing_um / site_width_um) = {math.floor(sites + 1e-9)}")


def ci_corners(spec: dict) -> list[str]:
    return [n for n, c in spec["corners"].items() if c["ci"]]


def corner(spec: dict, name: str) -> dict:
    """Everything one corner needs, flattened, with absolute kit paths."""
    if name not in spec["corners"]:
        raise SpecError(f"unknown corner '{name}' (spec has {sorted(spec['corners'])})")
    c = dict(spec["corners"][name])
    rc = spec["rc_corners"][c["rc"]]
    kit = pdk_root() / spec.get("pdk", "sky130A")
    c["name"] = name
    c["openrcx_rules"] = str(kit / rc["openrcx_rules"])
    c["magic_extract_style"] = rc["magic_extract_style"]
    c["period_ns"] = spec["sdc"]["period_ns"][name]
    return c


def get(spec: dict, dotted: str):
    v = spec
    for part in dotted.split("."):
        if isinstance(v, dict) and part in v:
            v = v[part]
        else:
            raise SpecError(f"spec: no entry '{dotted}'")
    return v


def tcl_vars(spec: dict, name: str) -> str:
    """Tcl lines (`set ::slf(key) value`) for one corner; sourced by flow/pnr/*.tcl."""
    c = corner(spec, name)
    vals = {
        "corner": name, "rc": c["rc"], "openrcx_rules": c["openrcx_rules"],
        "temp_c": c["temp_c"], "vdd_v": c["vdd_v"],
        "site": spec["row"]["site_name"], "row_height_um": spec["row"]["height_um"],
        "site_width_um": spec["row"]["site_width_um"], "rail_width_um": spec["row"]["rail_width_um"],
        "tap_spacing_um": spec["tap_spacing_um"], "tap_spacing_sites": spec["tap_spacing_sites"],
        "tap_cell": spec["cells"]["tap"], "fill_cells": " ".join(spec["cells"]["fill"]),
        "library_cells": " ".join(spec["library_cells"]),
        "derate_early": spec["derates"]["early"], "derate_late": spec["derates"]["late"],
        "period_ns": c["period_ns"], "clock_name": spec["sdc"]["clock_name"],
        "clock_port": spec["sdc"]["clock_port"],
    }
    out = [f"# generated by flow/spec.py from {SPEC_PATH.relative_to(ROOT)} -- corner {name}"]
    for k, v in vals.items():
        out.append(f"set ::slf({k}) {{{v}}}")
    return "\n".join(out) + "\n"


# ------------------------------------------------------------------------------------------------
# Comparison of what the tools used against the spec

# Every numeric figure is compared with this tolerance: |got - spec| <= tolerance(got, spec).
REL_TOL = 1e-4
ABS_TOL = 1e-6          # floor, in the figure's own unit (ns, pF, or a plain factor/count)


def tolerance(a: float, b: float) -> float:
    return max(ABS_TOL, REL_TOL * max(abs(a), abs(b)))


def _close(a: float, b: float) -> bool:
    return abs(a - b) <= tolerance(a, b)


def _num(s: str) -> float:
    return float(s)


VALUED = {  # options that take a value, per command (everything else starting with '-' is a flag)
    "create_clock": {"-name", "-period", "-waveform"},
    "set_input_delay": {"-clock", "-reference_pin"},
    "set_output_delay": {"-clock", "-reference_pin"},
}

# OpenSTA 3.1 keeps one derate per (early|late, type, path, edge), 1.0 unless set, for the design and
# for each object a set_timing_derate names (instances and library cells: cell_delay unless
# -cell_check; nets: net_delay only); a command sets every variant its flags select (no type flag:
# cell_delay and net_delay; no -clock/-data: both; no -rise/-fall: both), exactly one of -early/-late
# is required, later commands overwrite what they select, unset_timing_derate clears every table.
# (Measured with OpenSTA's write_sdc; tests/test_spec.py checks the cases against it.)
DERATE_TYPES = ("cell_delay", "cell_check", "net_delay")
DERATE_PATHS = ("clock", "data")
DERATE_EDGES = ("rise", "fall")
DERATE_FLAGS = {f"-{w}" for w in ("early", "late") + DERATE_TYPES + DERATE_PATHS + DERATE_EDGES}


def _opts(cmd: str, words: list[str]) -> tuple[dict, list[str]]:
    """Split SDC command words into {-opt: value-or-True} and positional args."""
    valued = VALUED.get(cmd, set())
    opts, pos, i = {}, [], 0
    while i < len(words):
        w = words[i]
        if w in valued and i + 1 < len(words):
            opts[w] = words[i + 1]
            i += 2
        elif w.startswith("-") and not re.match(r"^-\d", w):
            opts[w] = True
            i += 1
        else:
            pos.append(w)
            i += 1
    return opts, pos


def _split_sdc(text: str) -> list[list[str]]:
    """SDC text -> list of commands, each a list of words; brackets and braces kept as one word."""
    text = re.sub(r"\\\n", " ", text)
    cmds = []
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        words, buf, depth = [], "", 0
        for ch in line:
            if ch in "[{":
                depth += 1
            elif ch in "]}":
                depth -= 1
            if ch.isspace() and depth == 0:
                if buf:
                    words.append(buf)
                buf = ""
            else:
                buf += ch
        if buf:
            words.append(buf)
        cmds.append(words)
    return cmds


def _target(words: list[str]) -> str:
    """Object words of a command, braces and spacing normalised ('[get_cells {r1}]' -> '[get_cells r1]')."""
    return re.sub(r"\s+", " ", re.sub(r"[{}]", " ", " ".join(words))).replace("[ ", "[").replace(" ]", "]").strip()


def _derate(f: dict, words: list[str], opts: dict, pos: list[str]) -> None:
    """One set_timing_derate into f["derate"] (object target -> {(el, type, path, edge): value};
    target '' = the design); a command OpenSTA would reject goes to f["derate_errors"]."""
    line = "set_timing_derate " + " ".join(words)
    els = [e for e in ("early", "late") if f"-{e}" in opts]
    unknown = sorted(set(opts) - DERATE_FLAGS)
    try:
        value = _num(pos[0])
    except (IndexError, ValueError):
        value = None
    if unknown or len(els) != 1 or value is None:
        why = (f"unknown option {', '.join(unknown)}" if unknown else
               "needs exactly one of -early and -late" if len(els) != 1 else "has no derate value")
        f["derate_errors"].append(f"derates: `{line}` {why} (OpenSTA rejects it)")
        return
    target = _target(pos[1:])
    kind = re.match(r"^\[(get_\w+)", target).group(1) if target.startswith("[") else "get_cells"
    if not target:
        types = [t for t in DERATE_TYPES if f"-{t}" in opts] or ["cell_delay", "net_delay"]
    elif kind == "get_nets":                 # OpenSTA ignores -cell_delay / -cell_check on nets
        types = ["net_delay"]
    elif kind in ("get_cells", "get_lib_cells"):
        types = [t for t in ("cell_delay", "cell_check") if f"-{t}" in opts] or ["cell_delay"]
    else:
        f["derate_errors"].append(f"derates: `{line}` names {kind} objects (OpenSTA rejects them)")
        return
    paths = [x for x in DERATE_PATHS if f"-{x}" in opts] or list(DERATE_PATHS)
    edges = [x for x in DERATE_EDGES if f"-{x}" in opts] or list(DERATE_EDGES)
    table = f["derate"].setdefault(target, {})
    for t in types:
        for x in paths:
            for e in edges:
                table[(els[0], t, x, e)] = value


def parse_sdc(text: str) -> dict:
    """Figures of an SDC (ours, or the one OpenSTA writes back with write_sdc)."""
    f: dict = {"clocks": {}, "input_delay": [], "output_delay": [], "input_transition": [],
               "load": [], "derate": {}, "derate_errors": [], "max_transition": [], "max_capacitance": [],
               "max_fanout": [], "propagated": False}
    for w in _split_sdc(text):
        cmd = w[0]
        opts, pos = _opts(cmd, w[1:])
        if cmd == "create_clock":
            name = opts.get("-name")
            f["clocks"][name] = {"period": _num(opts["-period"]), "target": " ".join(pos)}
        elif cmd == "set_propagated_clock":
            f["propagated"] = True
        elif cmd in ("set_input_delay", "set_output_delay"):
            val = _num(pos[0])
            f[cmd[4:]].append({"value": val, "clock": opts.get("-clock"), "fall": "-clock_fall" in opts,
                               "target": " ".join(pos[1:]), "minmax": _minmax(opts)})
        elif cmd == "set_input_transition":
            f["input_transition"].append({"value": _num(pos[0]), "target": " ".join(pos[1:])})
        elif cmd == "set_load":
            f["load"].append({"value": _num(pos[0]), "target": " ".join(pos[1:])})
        elif cmd == "set_timing_derate":
            _derate(f, w[1:], opts, pos)
        elif cmd == "unset_timing_derate":
            f["derate"] = {}
        elif cmd in ("set_max_transition", "set_max_capacitance", "set_max_fanout"):
            f[cmd[4:]].append({"value": _num(pos[0]), "target": " ".join(pos[1:])})
    return f


def _objname(word) -> str:
    """'[get_clocks {clk}]', '{clk}' or 'clk' -> 'clk'."""
    if not isinstance(word, str):
        return ""
    m = re.match(r"^\[\s*get_\w+\s+(.*)\]$", word)
    if m:
        word = m.group(1).strip()
    return word.strip("{} ")


def _ports(target: str):
    """'[get_ports {a b}]' / '[get_ports a]' -> ['a', 'b']; anything else -> None."""
    m = re.match(r"^\[\s*get_ports\s+(.*)\]$", target.strip())
    return m.group(1).replace("{", " ").replace("}", " ").split() if m else None


def _minmax(opts: dict) -> str:
    if "-max" in opts and "-min" not in opts:
        return "max"
    if "-min" in opts and "-max" not in opts:
        return "min"
    return "both"


def derate_key(el: str, typ: str) -> str:
    """The spec key a derate variant is compared with."""
    return f"derates.{el}" if typ != "cell_check" else f"derates.cell_check_{el}"


def sdc_figures(text: str, spec: dict, corner_name: str) -> tuple[list[dict], list[str]]:
    """Every numeric figure of an SDC paired with its spec value, and what is missing or malformed.

    Rows: {"key": spec key, "what": where in the SDC, "got", "want"}; the derate rows carry
    "variant" = (object, early|late, type, path, edge), one per variant in force (the design's
    all 16, each object's as set). Works on the SDC gen_sdc.py writes and on OpenSTA's write_sdc."""
    s = spec["sdc"]
    f = parse_sdc(text)
    rows: list[dict] = []
    bad: list[str] = []

    def row(key, what, got, want, **kw):
        rows.append({"key": key, "what": what, "got": got, "want": want, **kw})

    clk = f["clocks"].get(s["clock_name"])
    if clk is None:
        bad.append(f"sdc.clock_name: no clock named {s['clock_name']} (have {sorted(f['clocks'])})")
    else:
        row(f"sdc.period_ns.{corner_name}", "SDC period", clk["period"], s["period_ns"][corner_name])
        if s["clock_port"] not in clk["target"]:
            bad.append(f"sdc.clock_port: clock target {clk['target']} does not name {s['clock_port']}")

    for kind, key in (("input_delay", "input_delay_ns"), ("output_delay", "output_delay_ns")):
        for fall in (False, True):
            got = [r for r in f[kind] if r["fall"] == fall and _objname(r["clock"]) == s["clock_name"]]
            edge = "fall" if fall else "rise"
            if not got:
                bad.append(f"sdc.{key}: no {kind} against the clock's {edge} edge")
            for r in got:
                row(f"sdc.{key}", f"{kind} ({edge})", r["value"], s[key])

    tr_clk = [r for r in f["input_transition"] if _ports(r["target"]) == [s["clock_port"]]]
    tr_data = [r for r in f["input_transition"] if r not in tr_clk]
    for rs, key, where in ((tr_clk, "clock_transition_ns", "the clock port"),
                           (tr_data, "input_transition_ns", "the data inputs")):
        if not rs:
            bad.append(f"sdc.{key}: no input transition on {where}")
        for r in rs:
            row(f"sdc.{key}", f"input transition on {where}", r["value"], s[key])
    if not f["load"]:
        bad.append("sdc.output_load_pf: no set_load")
    for r in f["load"]:
        row("sdc.output_load_pf", "set_load", r["value"], s["output_load_pf"])

    lim = spec["limits"]
    for kind, key in (("max_transition", "max_transition_ns"), ("max_capacitance", "max_capacitance_pf"),
                      ("max_fanout", "max_fanout")):
        if not f[kind]:
            bad.append(f"limits.{key}: no set_{kind}")
        for r in f[kind]:
            row(f"limits.{key}", f"set_{kind}", r["value"], lim[key])

    bad += f["derate_errors"]
    design = f["derate"].get("", {})
    objects = {t: tab for t, tab in f["derate"].items() if t}
    for target, tab, variants in [("", design, [(el, t, x, e) for el in ("early", "late") for t in DERATE_TYPES
                                                for x in DERATE_PATHS for e in DERATE_EDGES])] + \
                                 [(t, tab, sorted(tab)) for t, tab in sorted(objects.items())]:
        for v in variants:
            el, typ = v[0], v[1]
            key = derate_key(el, typ)
            got = tab.get(v, 1.0)
            where = f"-{el} -{typ} -{v[2]} -{v[3]}" + (f" on {target}" if target else "") + \
                ("" if v in tab else " (not set: 1.0)")
            row(key, f"derate {where}", got, spec["derates"][key.split(".", 1)[1]], variant=(target,) + v,
                set=v in tab)
    return rows, bad


def compare_sdc(text: str, spec: dict, corner_name: str) -> list[str]:
    """List every SDC figure differing from the spec by more than the tolerance, and everything missing
    (empty list = agreement). Each message starts with the spec key it concerns; derate variants that
    differ alike are reported in one message."""
    rows, bad = sdc_figures(text, spec, corner_name)
    grouped: dict = {}
    for r in rows:
        if _close(r["got"], r["want"]):
            continue
        if "variant" in r:
            target, el, typ, path, edge = r["variant"]
            g = (r["key"], target, typ, r["got"], r["want"])
            grouped.setdefault(g, []).append(f"-{path} -{edge}" + ("" if r["set"] else " not set"))
        else:
            bad.append(f"{r['key']}: {r['what']} {r['got']} != spec {r['want']}")
    for (key, target, typ, got, want), which in grouped.items():
        on = f" on {target}" if target else ""
        bad.append(f"{key}: {typ} derate {got}{on} != spec {want} ({', '.join(which)})")
    return bad


def compare_rc(used: dict[str, str], spec: dict) -> list[str]:
    """used: corner name -> rule file that extract_parasitics was given. Lists every wrong pairing."""
    bad = []
    for name, path in used.items():
        want = corner(spec, name)["openrcx_rules"]
        if Path(path).resolve() != Path(want).resolve():
            bad.append(f"rc_corners.{spec['corners'][name]['rc']}.openrcx_rules: corner {name} "
                       f"extracted with {path}, spec pairs it with {want}")
    return bad


def rcx_rules_from_log(text: str) -> list[str]:
    """Rule files OpenRCX says it read (`[INFO RCX-0435] Reading extraction model file X ...`)."""
    return re.findall(r"RCX-0435\]\s+Reading extraction model file\s+(\S+)", text)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--spec", default=None)
    sub = ap.add_subparsers(dest="cmd", required=True)
    g = sub.add_parser("get")
    g.add_argument("key")
    t = sub.add_parser("tcl")
    t.add_argument("--corner", required=True)
    sub.add_parser("ci-corners")
    a = ap.parse_args(argv)
    spec = load(a.spec)
    if a.cmd == "get":
        v = get(spec, a.key)
        print(" ".join(map(str, v)) if isinstance(v, list) else v)
    elif a.cmd == "tcl":
        sys.stdout.write(tcl_vars(spec, a.corner))
    elif a.cmd == "ci-corners":
        print(" ".join(ci_corners(spec)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
