#!/usr/bin/env python3
"""Small shared helpers of char/ that hold NO bench code: the spec-file corner reader and the
netlist preparation (port order from the .subckt line, `.end` dropped).  Both the characteriser and
the independent bench import these; each has its own deck writer, stimulus and measurements.

Python 3.11 standard library only.
"""
from __future__ import annotations

import os
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "spec" / "slicefabric.yaml"

# detff's pins (as in its .subckt line, case-insensitive); every deck names a pin's net in lower case
PIN_NETS = {"CLK": "clk", "D": "d", "Q": "q", "VPWR": "vpwr", "VGND": "vgnd", "VPB": "vpb", "VNB": "vnb"}


def pdk_root() -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def _section(text: str, key: str) -> str:
    m = re.search(r"^%s:\s*$(.*?)(?=^\S)" % re.escape(key), text + "\nzz:\n", re.M | re.S)
    if not m:
        raise ValueError(f"spec: no top-level '{key}:' section in {SPEC}")
    return m.group(1)


def corner(name: str, spec_path: Path | None = None) -> dict:
    """Read one corner of spec/slicefabric.yaml (the authority) with the standard library only.

    Returns {name, models, temp_c, vdd_v, rc, spice_lib (absolute), libname}.
    """
    text = Path(spec_path or SPEC).read_text()
    sec = _section(text, "corners")
    m = re.search(r"^\s+%s:\s*\{([^}]*)\}" % re.escape(name), sec, re.M)
    if not m:
        raise ValueError(f"spec: corner '{name}' not found")
    d = {}
    for part in m.group(1).split(","):
        k, _, v = part.partition(":")
        d[k.strip()] = v.strip()
    lib = re.search(r"^\s+spice_lib:\s*(\S+)", _section(text, "models"), re.M)
    if not lib:
        raise ValueError("spec: models.spice_lib not found")
    temp = float(d["temp_c"])
    vdd = float(d["vdd_v"])
    ttxt = ("n%03d" % round(-temp)) if temp < 0 else ("%03d" % round(temp))
    return {
        "name": name,
        "models": d["models"],
        "temp_c": temp,
        "vdd_v": vdd,
        "rc": d.get("rc", ""),
        "spice_lib": str(pdk_root() / "sky130A" / lib.group(1)),
        "libname": "slf_%s_%sC_%s" % (name, ttxt, ("%.2f" % vdd).replace(".", "v")),
    }


def _logical_lines(text: str) -> list[str]:
    out: list[str] = []
    for raw in text.splitlines():
        line = raw.rstrip()
        if line.startswith("+") and out:
            out[-1] += " " + line[1:]
        else:
            out.append(line)
    return out


def subckt_ports(path: str | os.PathLike, cell: str) -> list[str]:
    """Port names, in order, from the `.subckt <cell> ...` line of a netlist (continuations joined)."""
    for line in _logical_lines(Path(path).read_text()):
        toks = line.split()
        if len(toks) >= 2 and toks[0].lower() == ".subckt" and toks[1].lower() == cell.lower():
            return [t for t in toks[2:] if "=" not in t]
    raise ValueError(f"{path}: no .subckt {cell} line")


def prepare_netlist(src: str | os.PathLike, cell: str, dst: str | os.PathLike, pins=None) -> list[str]:
    """Copy a cell netlist for `.include`: drop a top-level `.end` (would stop the deck) and return
    the port order read from its .subckt line.  The ports must be exactly `pins` (the cell's pins,
    signal and supply; default detff's PIN_NETS)."""
    ports = subckt_ports(src, cell)
    keep = [ln for ln in Path(src).read_text().splitlines() if ln.strip().lower() != ".end"]
    Path(dst).write_text("\n".join(keep) + "\n")
    up = [p.upper() for p in ports]
    want = {p.upper() for p in (pins if pins is not None else PIN_NETS)}
    missing = sorted(want - set(up))
    extra = sorted(set(up) - want)
    if missing or extra:
        raise ValueError(f"{src}: .subckt {cell} ports {ports}: missing {missing}, unknown {extra}")
    return ports


def instance_line(ports: list[str], cell: str, name: str = "XDUT") -> str:
    return "%s %s %s" % (name, " ".join(p.lower() for p in ports), cell)
