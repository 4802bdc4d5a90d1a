"""The row template of the brief (row.template) on every committed cell view.

Brief: 2.38 um rows of 7 tracks of 0.34 um, our own 0.46 um SITE, met1 rails 0.48 um, pins on li1,
areaid.standardc. Checked here, against the brief's figures and the spec's row section:
- cells/slf_site.lef: SITE slf_site, CLASS CORE, 0.46 x 2.38;
- every committed cell LEF (cells/<cell>/<cell>.lef): SITE slf_site, height 7 x 0.34 = 2.38, width a
  whole number of sites; VGND / VPWR one met1 rect each, the cell's full width, 0.48 um tall, centred
  on the bottom / top edge; every signal pin on li1 only;
- the block's routing tracks (flow/pnr/pnr.tcl make_tracks li1 and met1): pitch 0.34 from 0.17, so
  exactly 7 tracks in a row;
- every cell the generator writes (build/bin/slf cell, into a temporary folder) carries
  areaid.standardc (81/4) over exactly its LEF outline.
The tap spacing from LU.2/LU.3 is proven by the tests tests/proofs.yaml names beside this one.
Damaged copies (a signal pin on met1, a rail 10 nm thin, no SITE, a 2.72 um cell, no areaid) fail.
"""
import re
import struct
import subprocess

import pytest
import yaml

from ci_common import ROOT, lef_macro, lef_size, replace_once
from conftest import GENERATED

TRACKS, TRACK_PITCH, SITE_W, RAIL_W = 7, 0.34, 0.46, 0.48       # the brief's row.template
ROW_H = round(TRACKS * TRACK_PITCH, 6)
CELL_LEFS = sorted((ROOT / "cells").glob("*/*.lef"))
CELLS = GENERATED   # every cell `slf cell` makes, from the cells' data (flow/cells.py)
EPS = 1e-6


def close(a, b):
    return abs(a - b) < EPS


def cell_lef_errors(text: str, cell: str) -> list[str]:
    m = lef_macro(text, cell)
    w, h = m["size"]
    errors = []
    if m["site"] != "slf_site":
        errors.append(f"{cell}: SITE {m['site']}, not slf_site")
    if not close(h, ROW_H):
        errors.append(f"{cell}: height {h}, not {TRACKS} x {TRACK_PITCH} = {ROW_H}")
    if not close(w / SITE_W, round(w / SITE_W)):
        errors.append(f"{cell}: width {w} is not a whole number of {SITE_W} um sites")
    for pin, y in (("VGND", 0.0), ("VPWR", h)):
        shapes = m["pins"].get(pin, {}).get("shapes", [])
        want = ("met1", (0.0, y - RAIL_W / 2, w, y + RAIL_W / 2))
        if len(shapes) != 1 or shapes[0][0] != "met1" or not all(map(close, shapes[0][1], want[1])):
            errors.append(f"{pin} rail of {cell}: {shapes}, want {want}")
    for pin, p in m["pins"].items():
        if p["use"] == "SIGNAL" and {layer for layer, _ in p["shapes"]} != {"li1"}:
            errors.append(f"signal pin {pin} of {cell} on {sorted({layer for layer, _ in p['shapes']})}, not li1")
    return errors


def test_site_lef():
    text = (ROOT / "cells" / "slf_site.lef").read_text()
    assert re.search(r"^SITE slf_site\s*\n\s*CLASS CORE ;", text, re.M)
    w, h = lef_size(text, "slf_site", "SITE")
    assert close(w, SITE_W) and close(h, ROW_H), (w, h)


def test_spec_row_is_the_brief_row():
    row = yaml.safe_load((ROOT / "spec" / "slicefabric.yaml").read_text())["row"]
    assert row["site_name"] == "slf_site"
    assert (row["height_um"], row["site_width_um"], row["rail_width_um"]) == (ROW_H, SITE_W, RAIL_W)


def test_every_cell_has_a_lef():
    """A committed LEF for every generated cell, and none for a cell that is not generated."""
    assert set(CELLS) >= {"detff", "tap", "fill"}
    assert all(p.parent.name == p.stem for p in CELL_LEFS), CELL_LEFS
    assert sorted(p.stem for p in CELL_LEFS) == sorted(CELLS)


@pytest.mark.parametrize("cell", CELLS)
def test_cell_lef_follows_row_template(cell):
    assert cell_lef_errors((ROOT / "cells" / cell / f"{cell}.lef").read_text(), cell) == []


@pytest.mark.parametrize("old,new,reason", [
    ("LAYER li1 ;\n        RECT 1.020", "LAYER met1 ;\n        RECT 1.020", "signal pin D of detff on ['met1']"),
    ("RECT 0.000 2.140 7.360 2.620", "RECT 0.000 2.140 7.360 2.610", "VPWR rail of detff"),
    ("  SITE slf_site ;\n", "", "SITE None"),
    ("SIZE 7.360 BY 2.380", "SIZE 7.360 BY 2.720", "height 2.72"),
    ("SIZE 7.360 BY 2.380", "SIZE 7.260 BY 2.380", "not a whole number"),
])
def test_damaged_lef_fails(old, new, reason):
    errors = cell_lef_errors(replace_once((ROOT / "cells" / "detff" / "detff.lef").read_text(), old, new), "detff")
    assert errors and any(reason in e for e in errors), errors


def test_routing_tracks_seven_per_row():
    text = (ROOT / "flow" / "pnr" / "pnr.tcl").read_text()
    for layer in ("li1", "met1"):
        m = re.search(r"make_tracks %s .*-y_offset (\S+) -y_pitch (\S+)" % layer, text)
        assert m, f"no {layer} tracks in pnr.tcl"
        off, pitch = float(m.group(1)), float(m.group(2))
        assert close(pitch, TRACK_PITCH) and close(off, pitch / 2), (layer, off, pitch)
        centres = [off + k * pitch for k in range(20) if off + k * pitch < ROW_H]
        assert len(centres) == TRACKS, (layer, centres)


# ------------------------------------------------------------------------------ areaid.standardc
AREAID_SC = (81, 4)
BOUNDARY = 0x0800
ELEMENTS = {BOUNDARY, 0x0900, 0x0A00, 0x0B00, 0x0C00, 0x1500, 0x2D00}   # boundary path sref aref text node box


def gds_boxes(data: bytes) -> list[tuple[int, int, tuple[float, float, float, float]]]:
    """(layer, datatype, bbox in um) of every BOUNDARY of a GDS stream (all structures)."""
    out, pos, elem, layer, dtype, unit = [], 0, None, None, None, None
    while pos + 4 <= len(data):
        n, rec = struct.unpack(">HH", data[pos:pos + 4])
        body = data[pos + 4:pos + n]
        if n < 4:
            break
        if rec == 0x0305:                                     # UNITS: user/db, metres/db (8-byte reals)
            b = body[8:16]
            mant = int.from_bytes(b[1:], "big") / 2 ** 56
            unit = (-1 if b[0] & 0x80 else 1) * mant * 16.0 ** ((b[0] & 0x7F) - 64) * 1e6   # um per db unit
        elif rec in ELEMENTS:                                 # an element starts
            elem, layer, dtype = rec, None, None
        elif rec == 0x0D02:                                   # LAYER
            layer = struct.unpack(">h", body)[0]
        elif rec == 0x0E02:                                   # DATATYPE
            dtype = struct.unpack(">h", body)[0]
        elif rec == 0x1003 and elem == BOUNDARY:              # XY of a BOUNDARY
            xy = struct.unpack(">%di" % (len(body) // 4), body)
            xs, ys = xy[0::2], xy[1::2]
            out.append((layer, dtype, tuple(round(v * unit, 6) for v in (min(xs), min(ys), max(xs), max(ys)))))
        pos += n
    return out


def areaid_errors(boxes, cell: str, w: float, h: float) -> list[str]:
    sc = [b for lay, dt, b in boxes if (lay, dt) == AREAID_SC]
    if not sc:
        return [f"{cell}: no areaid.standardc {AREAID_SC}"]
    bbox = (min(b[0] for b in sc), min(b[1] for b in sc), max(b[2] for b in sc), max(b[3] for b in sc))
    if not all(map(close, bbox, (0.0, 0.0, w, h))):
        return [f"{cell}: areaid.standardc spans {bbox}, the LEF outline is (0, 0, {w}, {h})"]
    return []


@pytest.fixture(scope="module")
def generated(slf, tmp_path_factory):
    out = tmp_path_factory.mktemp("rowtemplate")
    for c in CELLS:
        r = subprocess.run([slf, "cell", c, "--out", str(out)], capture_output=True, text=True)
        assert r.returncode == 0, r.stderr
    return out


@pytest.mark.parametrize("cell", CELLS)
def test_generated_cell_carries_areaid_standardc(generated, cell):
    w, h = lef_size((ROOT / "cells" / cell / f"{cell}.lef").read_text(), cell)
    assert areaid_errors(gds_boxes((generated / f"{cell}.gds").read_bytes()), cell, w, h) == []


def test_cell_without_areaid_fails(generated):
    boxes = gds_boxes((generated / "tap.gds").read_bytes())
    w, h = lef_size((ROOT / "cells" / "tap" / "tap.lef").read_text(), "tap")
    assert any((lay, dt) == AREAID_SC for lay, dt, _ in boxes)
    errors = areaid_errors([b for b in boxes if (b[0], b[1]) != AREAID_SC], "tap", w, h)
    assert errors and "no areaid.standardc" in errors[0], errors
    shrunk = [(lay, dt, (b[0], b[1], b[2] - 0.46, b[3]) if (lay, dt) == AREAID_SC else b) for lay, dt, b in boxes]
    errors = areaid_errors(shrunk, "tap", w, h)
    assert errors and "spans" in errors[0], errors
