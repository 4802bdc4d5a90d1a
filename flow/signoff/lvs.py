#!/usr/bin/env python3
"""netgen LVS of an extracted netlist against a schematic netlist -> JSON verdict.

usage: lvs.py --layout build/cells/detff/ext/detff.lvs.spice --schematic cells/detff/detff.spice
              --cell detff --out verdict.json [--run DIR] [--schematic-cell NAME]
Runs netgen -batch lvs "<layout> <cell>" "<schematic> <cell>" flow/signoff/netgen_setup.tcl report.txt -json
(netgen_setup.tcl = kit sky130A_setup.tcl + our own physical cells ignored as subcells).
The physical cells of the cells' data (tap, fill) are ignored as subcells (SLF_LVS_IGNORE).
netgen exits 0 whether or not the circuits match; the verdict is read from the report:
pass = the top comparison ends with 'Circuits match uniquely.' and the report has no
'Property errors', no 'failed pin matching', no 'Netlists do not match' and no pin mismatch.
A failure is named by kinds (classify(): net count mismatch, device count mismatch, pin mismatch,
property error, net mismatch) and the property mismatches netgen lists (property, both values).
Cells without any device in either netlist (tap, fill) are not compared by netgen ('has no
elements ... Not checked.'): their port-name sets are compared instead (method in the verdict),
and ports Magic reports shorted fail unless allowed (--allow-short VPB=VPWR for a well tap).
"""
import argparse
import json
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import sflib  # noqa: E402

FAIL_PATTERNS = ["Property errors were found", "failed pin matching", "Netlists do not match",
                 "Circuits do not match", "Top level cell failed pin matching", "Mismatch"]


def analyse(report, top):
    txt = open(report).read()
    res = {"matched_uniquely": False, "reasons": []}
    # results appear per compared subcircuit; the top one comes last
    blocks = re.split(r"\n(?=Subcircuit summary:)", txt)
    last = blocks[-1] if blocks else txt
    res["final_line"] = None
    for ln in txt.splitlines():
        if ln.startswith("Final result:"):
            res["final_line"] = ln.strip()
    if res["final_line"] == "Final result: Circuits match uniquely." and "Circuits match uniquely." in last:
        res["matched_uniquely"] = True
    else:
        res["reasons"].append("final result is %r, not 'Circuits match uniquely.'" % res["final_line"])
    for pat in FAIL_PATTERNS:
        for ln in txt.splitlines():
            if pat in ln:
                res["reasons"].append(ln.strip())
    # pin lines look like: 'pin1 | pin2' ; a mismatch has '**Mismatch**' or a '(no matching pin)'
    for ln in txt.splitlines():
        if "(no matching pin)" in ln or "no matching pin" in ln:
            res["reasons"].append("pin: " + ln.strip())
    res["reasons"] = sorted(set(res["reasons"]), key=res["reasons"].index)
    res["kinds"], res["property_mismatches"] = classify(txt)
    if not res["matched_uniquely"] and not res["kinds"]:
        res["kinds"] = ["no result"]
    return res, txt


KINDS = ("net count mismatch", "device count mismatch", "pin mismatch", "property error", "net mismatch")
PROP_LINE = re.compile(r"^\s*(\S+) circuit1: (\S+)\s+circuit2: (\S+)\s+\(delta=([^,]+), cutoff=([^)]+)\)")


def classify(txt):
    """The kinds of failure of a netgen report (the top cell's comparison, which comes last), in
    KINDS order, and the property mismatches netgen lists:
      net count mismatch     'Number of nets: .. **Mismatch**'
      device count mismatch  'Number of devices: .. **Mismatch**' or a device class count mismatch
      pin mismatch           'failed pin matching', a pin line with '**Mismatch**' or 'no matching pin'
      property error         'Property errors were found' / 'match uniquely with property errors'
      net mismatch           'Netlists do not match' with equal device and net counts (topology)"""
    lines = txt.splitlines()
    start = max((i for i, ln in enumerate(lines) if ln.startswith("Subcircuit summary:")), default=0)
    top = lines[start:]
    kinds = set()
    section = None
    for ln in top:
        if ln.startswith("Subcircuit summary:"):
            section = "summary"
        elif ln.startswith("Subcircuit pins:"):
            section = "pins"
        elif ln.startswith("NET mismatches") or ln.startswith("Netlists "):
            section = None
        if "**Mismatch**" in ln:
            if ln.startswith("Number of nets:"):
                kinds.add("net count mismatch")
            elif ln.startswith("Number of devices:") or section == "summary":
                kinds.add("device count mismatch")
            elif section == "pins":
                kinds.add("pin mismatch")
        if "failed pin matching" in ln or "no matching pin" in ln:
            kinds.add("pin mismatch")
        if "Property errors were found" in ln or "match uniquely with property errors" in ln:
            kinds.add("property error")
    if any("Netlists do not match" in ln for ln in top) and \
            not kinds & {"net count mismatch", "device count mismatch"}:
        kinds.add("net mismatch")
    props, dev = [], None
    for ln in lines:
        if " vs. " in ln and ln.rstrip().endswith(":"):
            dev = ln.strip().rstrip(":")
            continue
        m = PROP_LINE.match(ln)
        if m:
            props.append({"devices": dev, "property": m.group(1), "layout": m.group(2),
                          "schematic": m.group(3), "delta": m.group(4), "cutoff": m.group(5)})
    return [k for k in KINDS if k in kinds], props


def physical_cells():
    """Our cells without devices (kind physical in their data, flow/cells.py): netgen ignores them as
    subcells, as the kit setup does its own tap and fill cells."""
    sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(sflib.HERE)), "flow"))
    import cells as cell_data
    return cell_data.names(kinds=["physical"])


def lvs(layout, schematic, cell, out, run_dir=None, schem_cell=None, allow_shorts=()):
    layout, schematic, out = sflib.absp(layout), sflib.absp(schematic), sflib.absp(out)
    run_dir = sflib.mkdir(sflib.absp(run_dir or os.path.splitext(out)[0] + ".lvs"))
    report = os.path.join(run_dir, cell + ".lvs.txt")
    jpath = os.path.join(run_dir, cell + ".lvs.json")
    for p in (report, jpath):
        if os.path.exists(p):
            os.remove(p)
    scell = schem_cell or cell
    cmd = [sflib.NETGEN, "-batch", "lvs", "%s %s" % (layout, cell), "%s %s" % (schematic, scell),
           os.path.join(sflib.HERE, "netgen_setup.tcl"), report, "-json"]
    rc, secs = sflib.run(cmd, os.path.join(run_dir, "netgen.log"), cwd=run_dir,
                         env={"SLF_LVS_TOP1": cell, "SLF_LVS_TOP2": scell, "SLF_LVS_IGNORE": " ".join(physical_cells())})
    v = {"tool": "netgen", "layout": layout, "schematic": schematic, "cell": cell, "seconds": secs,
         "returncode": rc, "report": report, "command": cmd}
    nodev = devless(layout, schematic, allow_shorts)
    missing = [p for p in (layout, schematic) if not os.path.isfile(p)]
    if missing:
        v.update(reasons=["missing netlist: %s" % " ".join(missing)], kinds=["missing netlist"], matched_uniquely=False,
                 **{"pass": False})
    elif nodev is not None:
        # netgen does not compare circuits without devices ("has no elements ... Not checked."):
        # compare the port names instead (tap / fill cells)
        v.update(nodev)
    elif not os.path.exists(report):
        v.update(reasons=["report not written"], kinds=["no report"], matched_uniquely=False, **{"pass": False})
    else:
        res, _ = analyse(report, cell)
        v.update(res)
        if os.path.exists(jpath):
            try:
                j = json.load(open(jpath))
                v["json"] = jpath
                v["json_summary"] = summarize_json(j)
                for s in v["json_summary"]:
                    for k in ("badnets", "badelements", "property_errors", "pin_errors"):
                        if s.get(k):
                            v["reasons"].append("json %s: %s %s" % (s.get("name"), k, s[k]))
            except ValueError as e:
                v["reasons"].append("json unreadable: %s" % e)
        else:
            v["reasons"].append("json not written")
        v["pass"] = v["matched_uniquely"] and not v["reasons"]
    sflib.write_json(out, v)
    return v


def summarize_json(j):
    """netgen -json: a list with one entry per compared circuit pair (keys name, devices, nets,
    badnets, badelements, pins, and properties when property errors were found)."""
    out = []
    for e in (j if isinstance(j, list) else [j]):
        if not isinstance(e, dict) or "name" not in e:
            continue
        s = {"name": e.get("name")}
        for k in ("badnets", "badelements"):
            if e.get(k):
                s[k] = len(e[k])
        if e.get("properties"):
            s["property_errors"] = len(e["properties"])
        pins = e.get("pins")
        if pins and isinstance(pins, list) and len(pins) == 2:
            bad = [(a, b) for a, b in zip(pins[0], pins[1]) if str(a).lower() != str(b).lower()]
            if len(pins[0]) != len(pins[1]) or bad:
                s["pin_errors"] = bad[:10] or ["pin count %d vs %d" % (len(pins[0]), len(pins[1]))]
        for k in ("devices", "nets"):
            if k in e:
                s[k] = e[k]
        out.append(s)
    return out


def devless(layout, schematic, allow_shorts=()):
    """If both netlists exist and have no devices: a port comparison verdict, else None.
    Layout ports = the .subckt ports plus the names Magic reported shorted to them (from the
    <cell>.lvs.shorts.json extract.py writes beside the netlist). Every such short must be one
    of allow_shorts (pairs; the well tap's VPB=VPWR, VNB=VGND), any other short fails."""
    import extract
    if not (os.path.isfile(layout) and os.path.isfile(schematic)):
        return None
    try:
        n1, p1, d1, _, _ = extract.read_spice(layout)
        n2, p2, d2, _, _ = extract.read_spice(schematic)
    except (OSError, ValueError):
        return None
    if d1 or d2 or _has_elements(layout) or _has_elements(schematic):
        return None
    reasons, kinds = [], []
    shorts = []
    sj = os.path.splitext(layout)[0] + ".shorts.json"
    if os.path.isfile(sj):
        shorts = json.load(open(sj)).get("shorted_ports", [])
    else:
        reasons.append("no %s (extract.py writes it): shorted ports unknown" % sj)
    allowed = {tuple(sorted(x.upper() for x in pair)) for pair in allow_shorts}
    for pair in shorts:
        if tuple(sorted(x.upper() for x in pair)) not in allowed:
            reasons.append("ports shorted in the layout: %s" % " = ".join(pair))
            kinds.append("port short")
    p1 = list(p1) + [x for pair in shorts for x in pair if x not in p1]
    a, b = {p.upper() for p in p1}, {p.upper() for p in p2}
    if a != b:
        reasons.append("ports differ (no devices in either netlist): layout only %s, schematic only %s" %
                       (sorted(a - b), sorted(b - a)))
        kinds.append("pin mismatch")
    return {"method": "port names (no devices)", "layout_ports": p1, "schematic_ports": p2,
            "shorted_ports": shorts, "allowed_shorts": [list(x) for x in allowed],
            "matched_uniquely": not reasons, "reasons": reasons, "kinds": sorted(set(kinds)), "pass": not reasons}


def _has_elements(path):
    inside = False
    for ln in open(path):
        t = ln.split()
        if not t or t[0].startswith("*"):
            continue
        if t[0].lower() == ".subckt":
            inside = True
            continue
        if t[0].lower() == ".ends":
            inside = False
            continue
        if inside and t[0][0].upper() in "XMRCDQL":
            return True
    return False


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--layout", required=True)
    ap.add_argument("--schematic", required=True)
    ap.add_argument("--cell", required=True)
    ap.add_argument("--schematic-cell")
    ap.add_argument("--out", required=True)
    ap.add_argument("--run")
    ap.add_argument("--allow-short", action="append", default=[], help="A=B: ports allowed shorted (device-less cells)")
    a = ap.parse_args()
    v = lvs(a.layout, a.schematic, a.cell, a.out, a.run, a.schematic_cell,
            [x.split("=") for x in a.allow_short])
    print("lvs %s: %s %s %s" % (a.cell, "PASS" if v["pass"] else "FAIL", v.get("method", ""), "; ".join(v["reasons"][:6])))


if __name__ == "__main__":
    main()
