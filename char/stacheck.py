#!/usr/bin/env python3
"""OpenSTA 3.1 reads a Liberty file and times its cell: detff's both clock edges, or every arc of a
combinational cell.

    python3 char/stacheck.py --lib build/char/detff/tt/detff__tt.lib --out build/char/detff/tt/sta.json
    python3 char/stacheck.py --cell mux4 --lib build/char/mux4/tt/mux4__tt.lib --out build/char/mux4/tt/sta.json

Combinational cell (no ff group): one instance between ports, inputs and output constrained against a
virtual clock; read_liberty must print no Warning/Error; report_edges of every arc must show exactly
the edges its timing_sense gives (positive_unate ^->^ v->v, negative_unate ^->v v->^, non_unate all
four); report_checks from each input port to the output port must report a path through the cell with a
positive data arrival time.

A two-flop netlist (u1/Q -> u2/D) on one clock: read_liberty must print no Warning/Error; report_edges
must show the four CLK->Q arcs (^->^, ^->v, v->^, v->v); max and min report_checks from each clock edge
of u1 must start at a rising- resp. falling-edge-triggered flip-flop and end at a library setup resp.
hold check.  OpenSTA exits 0 on many problems, so the verdict is read from its report.
"""
from __future__ import annotations

import argparse
import json
import re
import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import libparse  # noqa: E402

NETLIST = """module top (clk, din, dout);
  input clk, din;
  output dout;
  wire n1;
  detff u1 (.CLK(clk), .D(din), .Q(n1));
  detff u2 (.CLK(clk), .D(n1), .Q(dout));
endmodule
"""

TCL = """puts "@@READ_LIB@@"
read_liberty {LIB}
puts "@@READ_DONE@@"
read_verilog {V}
link_design top
create_clock -name clk -period 10 [get_ports clk]
set_input_delay 1 -clock clk [get_ports din]
set_input_delay 1 -clock clk -clock_fall -add_delay [get_ports din]
set_output_delay 1 -clock clk [get_ports dout]
set_output_delay 1 -clock clk -clock_fall -add_delay [get_ports dout]
puts "@@EDGES@@"
report_edges -from [get_pins u1/CLK] -to [get_pins u1/Q]
foreach e {{rise fall}} {{
  foreach d {{max min}} {{
    puts "@@CHECK $e $d@@"
    report_checks -${{e}}_from [get_pins u1/CLK] -to [get_pins u2/D] -path_delay $d
  }}
}}
puts "@@END@@"
"""


COMB_TCL = """puts "@@READ_LIB@@"
read_liberty {LIB}
puts "@@READ_DONE@@"
read_verilog {V}
link_design top
create_clock -name vclk -period 10
set_input_delay 1 -clock vclk [all_inputs]
set_output_delay 1 -clock vclk [all_outputs]
{BODY}
puts "@@END@@"
"""
EDGES = {"positive_unate": ["^ -> ^", "v -> v"], "negative_unate": ["^ -> v", "v -> ^"],
         "non_unate": ["^ -> ^", "^ -> v", "v -> ^", "v -> v"]}


def run_sta(lib: str, workdir: Path, netlist: str, script: str) -> tuple[str, dict]:
    """Run OpenSTA on a netlist and script; the verdict's read_liberty and finish errors."""
    workdir.mkdir(parents=True, exist_ok=True)
    v = workdir / "top.v"
    v.write_text(netlist)
    tcl = workdir / "check.tcl"
    tcl.write_text(script.replace("{LIB}", str(Path(lib).resolve())).replace("{V}", str(v)))
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-threads", "1", "-exit", str(tcl)], capture_output=True, text=True)
    out = p.stdout + p.stderr
    (workdir / "sta.log").write_text(out)
    r = {"lib": lib, "passed": False, "errors": [], "exit": p.returncode}
    if "@@END@@" not in out:
        r["errors"].append("sta did not finish the script (exit %d)" % p.returncode)
    read = out.split("@@READ_LIB@@")[-1].split("@@READ_DONE@@")[0] if "@@READ_DONE@@" in out else out
    bad = [ln for ln in read.splitlines() if re.search(r"\b(warning|error)\b", ln, re.I)]
    if bad:
        r["errors"].append("read_liberty: " + " | ".join(bad[:5]))
    return out, r


def check_comb(lib: str, workdir: Path, cell) -> dict:
    """Every arc of a combinational cell: its edges and a timed path from its input port."""
    pins = cell.groups_of("pin")
    ins = [p.name for p in pins if p.attr("direction") == "input"]
    outs = [p.name for p in pins if p.attr("direction") == "output"]
    ports = ins + outs
    netlist = "module top (%s);\n%s%s  %s u1 (%s);\nendmodule\n" % (
        ", ".join(p.lower() for p in ports), "".join("  input %s;\n" % p.lower() for p in ins),
        "".join("  output %s;\n" % p.lower() for p in outs), cell.name,
        ", ".join(".%s(%s)" % (p, p.lower()) for p in ports))
    arcs = [(o, t.attr("related_pin"), t.attr("timing_sense")) for o in outs
            for t in cell.group("pin", o).groups_of("timing")]
    body = []
    for o, i, _ in arcs:
        body += ['puts "@@EDGES %s %s@@"' % (i, o), "report_edges -from [get_pins u1/%s] -to [get_pins u1/%s]" % (i, o),
                 'puts "@@PATH %s %s@@"' % (i, o),
                 "report_checks -from [get_ports %s] -to [get_ports %s] -path_delay max" % (i.lower(), o.lower())]
    out, r = run_sta(lib, workdir, netlist, COMB_TCL.replace("{BODY}", "\n".join(body)))
    r["arcs"] = []
    for o, i, sense in arcs:
        blk = out.split("@@EDGES %s %s@@" % (i, o))[-1].split("@@")[0] if ("@@EDGES %s %s@@" % (i, o)) in out else ""
        got = sorted(set(re.findall(r"[\^v] -> [\^v]", blk)))
        want = sorted(EDGES.get(sense, []))
        if got != want:
            r["errors"].append(f"report_edges {i} -> {o} ({sense}): {got}, expected {want}")
        path = out.split("@@PATH %s %s@@" % (i, o))[-1].split("@@")[0] if ("@@PATH %s %s@@" % (i, o)) in out else ""
        m = re.search(r"(-?[\d.]+)\s+data arrival time", path)
        through = re.search(r"u1/%s \(%s\)" % (o, cell.name), path)
        if not m or not through or float(m.group(1)) <= 1.0:
            r["errors"].append(f"report_checks {i} -> {o}: no timed path through u1 ({cell.name})")
        r["arcs"].append({"from": i, "to": o, "sense": sense, "edges": got,
                          "arrival": float(m.group(1)) if m else None})
    r["passed"] = not r["errors"]
    return r


def check(lib: str, workdir: Path, cell_name: str | None = None) -> dict:
    lb = libparse.read(lib)
    cells = lb.groups_of("cell")
    cell = lb.group("cell", cell_name) if cell_name else cells[0]
    if not cell.has("ff"):
        return check_comb(lib, workdir, cell)
    out, r = run_sta(lib, workdir, NETLIST, TCL.format(LIB=Path(lib).resolve(), V=workdir / "top.v"))
    edges = out.split("@@EDGES@@")[-1].split("@@CHECK")[0] if "@@EDGES@@" in out else ""
    for arc in ("^ -> ^", "^ -> v", "v -> ^", "v -> v"):
        if arc not in edges:
            r["errors"].append(f"report_edges: no CLK->Q arc {arc}")
    r["edges"] = edges.strip()
    for e, trig in (("rise", "rising edge-triggered"), ("fall", "falling edge-triggered")):
        for d, lim in (("max", "library setup time"), ("min", "library hold time")):
            blk = out.split("@@CHECK %s %s@@" % (e, d))[-1].split("@@")[0] if ("@@CHECK %s %s@@" % (e, d)) in out else ""
            if not re.search(r"Startpoint: u1 \(%s flip-flop" % trig, blk):
                r["errors"].append(f"{d} path from the {e} edge of u1: no '{trig}' startpoint")
            if lim not in blk:
                r["errors"].append(f"{d} path from the {e} edge of u1: no '{lim}'")
    r["passed"] = not r["errors"]
    return r


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="OpenSTA reads the Liberty and times both clock edges")
    ap.add_argument("--lib", action="append", required=True)
    ap.add_argument("--cell", default=None, help="the cell to time (default: the file's first cell)")
    ap.add_argument("--out", default=None)
    a = ap.parse_args(argv)
    with tempfile.TemporaryDirectory(prefix="slf_sta_") as td:
        res = [check(lib, Path(td) / str(i), a.cell) for i, lib in enumerate(a.lib)]
    v = {"passed": all(r["passed"] for r in res), "libs": res}
    if a.out:
        Path(a.out).parent.mkdir(parents=True, exist_ok=True)
        Path(a.out).write_text(json.dumps(v, indent=1))
    for r in res:
        print("stacheck: %s -> %s" % (r["lib"], "PASS" if r["passed"] else "FAIL"))
        for e in r["errors"]:
            print("  " + e)
    return 0 if v["passed"] else 1


if __name__ == "__main__":
    sys.exit(main())
