"""Shared helpers for the detff ngspice benches (func.py, hold.py).

Python 3.11 standard library only.  ngspice is run as a subprocess, one thread per run
(OMP_NUM_THREADS=1 and `set num_threads=1`).  Models: the combined kit library
$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice, sections `tt` / `ss` (one model set
for every bench).
"""
from __future__ import annotations

import array
import json
import os
import re
import subprocess
import sys
from pathlib import Path

# Corners: a stdlib copy of spec/slicefabric.yaml (the authority); tests/test_sim_detff.py
# (test_corners_match_spec) fails if the two differ.
CORNERS = {
    "tt": {"lib": "tt", "temp": 25.0, "vdd": 1.80},
    "ss": {"lib": "ss", "temp": 100.0, "vdd": 1.60},
}

# The rail rule: a bit counts only if the node is within RAIL_TOL * VDD of its rail.
RAIL_TOL = 0.10

CELL_PINS = ("CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q")

NGSPICE = os.environ.get("NGSPICE", "ngspice")


def model_lib() -> str:
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    lib = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not lib.is_file():
        raise FileNotFoundError(f"model library not found: {lib}")
    return str(lib)


# ----------------------------------------------------------------------------- rail rule
def rail_level(v: float, vdd: float, tol: float = RAIL_TOL) -> int | None:
    """1 if v is within tol*vdd of VDD, 0 if within tol*vdd of 0, else None (no valid level)."""
    band = tol * vdd
    if v >= vdd - band:
        return 1
    if v <= band:
        return 0
    return None


def bit_ok(v: float, expected: int, vdd: float, tol: float = RAIL_TOL) -> bool:
    """True only if v sits within tol*vdd of the rail of `expected` (0 or 1)."""
    if expected not in (0, 1):
        return False
    return rail_level(v, vdd, tol) == expected


# ----------------------------------------------------------------------------- netlists
def read_subckt(path: str | Path, name: str = "detff") -> tuple[str, list[str]]:
    """Return (subckt name, port list) of `name` in the netlist (continuation lines joined).

    Falls back to the last .subckt of the file if none is called `name`.
    """
    text = Path(path).read_text()
    lines: list[str] = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    found = []
    for ln in lines:
        toks = ln.split()
        if toks and toks[0].lower() == ".subckt" and len(toks) >= 2:
            ports = [t for t in toks[2:] if "=" not in t]
            found.append((toks[1], ports))
    if not found:
        raise ValueError(f"{path}: no .subckt line")
    for sub in found:
        if sub[0].lower() == name.lower():
            return sub
    return found[-1]


def _canon(port: str, pins=CELL_PINS) -> str | None:
    p = port.upper()
    p = re.sub(r"_UQ\d+$", "", p)
    return p if p in pins else None


def instance(inst: str, netlist: str | Path, conn: dict[str, str], pins=CELL_PINS,
             cell: str = "detff") -> tuple[str, dict]:
    """SPICE instance line for the cell, ports in the netlist's own order.

    conn maps cell pin (detff: CLK, D, Q, VPWR, VGND, VPB, VNB; another cell: its `pins`) ->
    testbench node.  Ports of the netlist that are not cell pins get a private dangling node
    (reported in the mapping).
    """
    sub, ports = read_subckt(netlist, cell)
    nodes, mapping, extra = [], {}, []
    for p in ports:
        c = _canon(p, pins)
        if c is not None:
            nodes.append(conn[c])
            mapping[p] = conn[c]
        else:
            n = f"nc_{inst}_{re.sub(r'[^A-Za-z0-9_]', '_', p)}"
            nodes.append(n)
            mapping[p] = n
            extra.append(p)
    missing = [c for c in pins if c not in {_canon(p, pins) for p in ports}]
    info = {"subckt": sub, "ports": ports, "mapping": mapping, "extra_ports": extra,
            "missing_pins": missing}
    return f"X{inst} {' '.join(nodes)} {sub}", info


def header(corner: str, netlist: str | Path, title: str) -> str:
    c = CORNERS[corner]
    return deck_header(model_lib(), c["lib"], c["temp"], netlist, title)


def deck_header(lib: str, section: str, temp: float, netlist: str | Path, title: str) -> str:
    """The first lines of a deck: models (library, section), the cell's netlist, temperature, one
    thread."""
    return (f"* {title}\n"
            f".lib {lib} {section}\n"
            f".include {Path(netlist).resolve()}\n"
            f".temp {temp}\n"
            f".option num_threads=1\n")


# Realistic input slew: each stimulus goes through two minimum inverters (sky130 devices, same
# corner as the cell): 10-90 % slews at the cell pins ~60 ps rise / ~35 ps fall (tt),
# ~80 / ~55 ps (ss).
DRIVER_SUBCKT = """.subckt tbdrv in out vdd vss
XN1 m in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 m in vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XN2 out m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP2 out m vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
.ends tbdrv
"""


def pwl(points: list[tuple[float, float]]) -> str:
    """PWL(...) text from (time, value) points (times strictly increasing)."""
    out, last = [], -1.0
    for t, v in points:
        if t <= last:
            raise ValueError("PWL times must increase")
        out.append(f"{t:.6e} {v:.4f}")
        last = t
    return "PWL(" + " ".join(out) + ")"


def digital_pwl(level0: int, changes: list[tuple[float, int]], vdd: float,
                ramp: float = 100e-12) -> str:
    """PWL of a digital signal: initial level, then (time, new level) changes with a linear ramp
    of `ramp` seconds (0-100 %) centred on each change time."""
    pts = [(0.0, level0 * vdd)]
    cur = level0
    for t, lvl in changes:
        if lvl == cur:
            continue
        pts.append((t - ramp / 2, cur * vdd))
        pts.append((t + ramp / 2, lvl * vdd))
        cur = lvl
    return pwl(pts)


# ----------------------------------------------------------------------------- Icarus
def icarus_run(tag: str, decls: list[str], init: str, events: list[tuple[int, int, str]], model: str | Path,
               rundir: Path) -> str:
    """Run the Verilog model in Icarus on a testbench: `decls` (regs, wires, the instance), `init` at
    t = 0, then each event (time in ps, order at equal times, statement) in time order.  Writes
    rundir/tb_<tag>.{v,vvp,out}; returns vvp's output."""
    import shutil
    body, now = [], 0
    for t, _, stmt in sorted(events):
        body.append(f"        #{t - now} {stmt}")
        now = t
    tb = ("`timescale 1ps/1ps\n"
          f"module tb_{tag};\n"
          + "".join(f"    {d}\n" for d in decls)
          + "    initial begin\n"
          f"        {init}\n"
          + "\n".join(body) + "\n"
          "        #10 $finish;\n"
          "    end\n"
          "endmodule\n")
    rundir.mkdir(parents=True, exist_ok=True)
    tbf, vvp = rundir / f"tb_{tag}.v", rundir / f"tb_{tag}.vvp"
    tbf.write_text(tb)
    iverilog = shutil.which("iverilog") or "iverilog"
    subprocess.run([iverilog, "-g2012", "-o", str(vvp), str(tbf), str(model)], check=True,
                   capture_output=True, text=True)
    out = subprocess.run(["vvp", "-n", str(vvp)], check=True, capture_output=True, text=True).stdout
    (rundir / f"tb_{tag}.out").write_text(out)
    return out


# ----------------------------------------------------------------------------- running
def run_ngspice(deck: str, rundir: Path, name: str) -> Path:
    """Write rundir/name.cir, run ngspice in batch mode (1 thread); return rundir/name.raw.

    The deck's .control section must `write` {RAW}; the placeholder is replaced here.
    """
    rundir = Path(rundir).resolve()
    rundir.mkdir(parents=True, exist_ok=True)
    raw = rundir / f"{name}.raw"
    if raw.exists():
        raw.unlink()
    cir = rundir / f"{name}.cir"
    cir.write_text(deck.replace("{RAW}", str(raw)))
    env = dict(os.environ, OMP_NUM_THREADS="1")
    log = rundir / f"{name}.log"
    with open(log, "w") as fh:
        rc = subprocess.run([NGSPICE, "-b", str(cir)], stdout=fh, stderr=subprocess.STDOUT,
                            env=env, cwd=rundir).returncode
    text = log.read_text(errors="replace")
    bad = [ln for ln in text.splitlines()
           if re.search(r"(^|\s)(error|fatal)\b", ln, re.I) and "no error" not in ln.lower()]
    if rc != 0 or not raw.exists() or bad:
        raise RuntimeError(f"ngspice failed on {cir} (rc={rc}): " + "; ".join(bad[:5]))
    return raw


def read_raw(path: Path) -> dict[str, list[float]]:
    """Read a binary ngspice raw file (real data, first plot) -> {vector name (lower): values}."""
    data = Path(path).read_bytes()
    marker = b"Binary:\n"
    pos = data.find(marker)
    if pos < 0:
        raise ValueError(f"{path}: not a binary raw file")
    head = data[:pos].decode(errors="replace").splitlines()
    nvar = npts = 0
    names: list[str] = []
    in_vars = False
    for ln in head:
        if ln.startswith("No. Variables:"):
            nvar = int(ln.split(":")[1])
        elif ln.startswith("No. Points:"):
            npts = int(ln.split(":")[1])
        elif ln.startswith("Flags:") and "complex" in ln:
            raise ValueError("complex raw not supported")
        elif ln.startswith("Variables:"):
            in_vars = True
        elif in_vars and ln.strip():
            parts = ln.split()
            names.append(parts[1].lower())
    vals = array.array("d")
    vals.frombytes(data[pos + len(marker): pos + len(marker) + 8 * nvar * npts])
    if sys.byteorder != "little":
        vals.byteswap()
    npts = len(vals) // nvar
    return {n: list(vals[i::nvar][:npts]) for i, n in enumerate(names)}


def vec(raw: dict[str, list[float]], node: str) -> list[float]:
    key = node.lower()
    for k in (key, f"v({key})"):
        if k in raw:
            return raw[k]
    raise KeyError(node)


def value_at(t: list[float], v: list[float], when: float) -> float:
    """Linear interpolation of v at time `when`."""
    import bisect
    i = bisect.bisect_left(t, when)
    if i <= 0:
        return v[0]
    if i >= len(t):
        return v[-1]
    t0, t1 = t[i - 1], t[i]
    if t1 == t0:
        return v[i]
    return v[i - 1] + (v[i] - v[i - 1]) * (when - t0) / (t1 - t0)


def crossing(t: list[float], v: list[float], level: float, after: float,
             rising: bool | None = None, before: float | None = None) -> float | None:
    """First time > after (and < before) that v crosses level (direction optional)."""
    import bisect
    i = max(1, bisect.bisect_left(t, after))
    for k in range(i, len(t)):
        if before is not None and t[k - 1] > before:
            return None
        a, b = v[k - 1], v[k]
        up = a < level <= b
        dn = a > level >= b
        if (rising is None and (up or dn)) or (rising is True and up) or (rising is False and dn):
            if b == a:
                return t[k]
            return t[k - 1] + (t[k] - t[k - 1]) * (level - a) / (b - a)
    return None


def write_verdict(rundir: Path, name: str, verdict: dict) -> Path:
    rundir.mkdir(parents=True, exist_ok=True)
    p = rundir / name
    p.write_text(json.dumps(verdict, indent=2, sort_keys=True) + "\n")
    return p


def finish(rundir: Path, name: str, title: str, verdict: dict) -> int:
    """A bench's end: pass = no reasons; rundir/name written; a line and the reasons printed; the exit
    code (0 only when it passes)."""
    verdict["pass"] = not verdict["reasons"]
    p = write_verdict(rundir, name, verdict)
    print(f"{title}: {'PASS' if verdict['pass'] else 'FAIL'} ({p})")
    for r in verdict["reasons"]:
        print("  ", r)
    return 0 if verdict["pass"] else 1
