#!/usr/bin/env python3
"""LEF-vs-layout check of one cell (KLayout Python; run with $KLAYOUT_PY).

usage: lefcheck.py --lef C.lef --gds C.gds --cell NAME --out verdict.json
For every PIN of MACRO NAME and every LAYER in its PORTs: the union of the LEF RECTs (moved by
-ORIGIN into GDS coordinates) must equal the union of the GDS pin shapes (datatype 16; pwell pin
122/16) of that layer that carry a label of the pin name (li1/met 'l/5', nwell 64/5, pwell 64/59);
XOR must be empty. Every labelled GDS pin must be a LEF pin. SIZE must equal the width and height
of the GDS prBoundary (235/4), else areaid.standardc (81/4), and that extent's lower left corner must
sit at the LEF origin.
"""
import argparse
import json
import os
import re
import sys

import klayout.db as db

LAYERS = {  # LEF layer: (pin shape layer, label layer)
    "li1": ((67, 16), (67, 5)), "met1": ((68, 16), (68, 5)), "met2": ((69, 16), (69, 5)),
    "met3": ((70, 16), (70, 5)), "met4": ((71, 16), (71, 5)), "met5": ((72, 16), (72, 5)),
    "nwell": ((64, 16), (64, 5)), "pwell": ((122, 16), (64, 59)),
}


def parse_lef(path, cell):
    with open(path) as fh:
        return read_macro(fh.read(), cell, str(path))


def read_macro(text, cell, where="the LEF text"):
    """MACRO `cell` of a LEF text: {'pins': {pin: {layer: [(x0, y0, x1, y1), ...]}}, 'origin', 'size',
    'site', 'class', 'use': {pin: USE}} (um; OBS skipped)."""
    toks = []
    for ln in text.splitlines():
        ln = ln.split("#", 1)[0]
        toks += re.findall(r";|[^\s;]+", ln)
    i, n = 0, len(toks)
    mac = None
    while i < n:
        if toks[i] == "MACRO" and toks[i + 1] == cell:
            mac = {"pins": {}, "origin": (0.0, 0.0), "size": None, "site": None, "class": None, "use": {}}
            i += 2
            break
        i += 1
    if mac is None:
        raise SystemExit("MACRO %s not in %s" % (cell, where))
    pin, lay, depth_port = None, None, False
    while i < n:
        t = toks[i]
        if t == "END" and i + 1 < n and toks[i + 1] == cell:
            break
        if t == "ORIGIN":
            mac["origin"] = (float(toks[i + 1]), float(toks[i + 2]))
            i += 3
            continue
        if t == "SIZE":
            mac["size"] = (float(toks[i + 1]), float(toks[i + 3]))
            i += 4
            continue
        if t in ("SITE", "CLASS") and pin is None and mac[t.lower()] is None:
            mac[t.lower()] = toks[i + 1]
            i += 2
            continue
        if t == "USE" and pin is not None and not depth_port:
            mac["use"][pin] = toks[i + 1]
            i += 2
            continue
        if t == "PIN" and pin is None:
            pin = toks[i + 1]
            mac["pins"].setdefault(pin, {})
            i += 2
            continue
        if t == "PORT" and pin is not None:
            depth_port = True
        elif t == "END" and pin is not None and i + 1 < n and toks[i + 1] == pin:
            pin, lay, depth_port = None, None, False
            i += 2
            continue
        elif t == "END" and depth_port:
            depth_port, lay = False, None
        elif t == "LAYER" and depth_port:
            lay = toks[i + 1]
            mac["pins"][pin].setdefault(lay, [])
            i += 2
            continue
        elif t == "RECT" and depth_port and lay is not None:
            j = i + 1
            if toks[j] == "MASK":
                j += 2
            mac["pins"][pin][lay].append(tuple(float(v) for v in toks[j:j + 4]))
            i = j + 4
            continue
        elif t == "OBS":
            # skip OBS block
            while i < n and not (toks[i] == "END" and (i + 1 >= n or toks[i + 1] in ("END",) or True)):
                i += 1
        i += 1
    return mac


def gds_pins(ly, top):
    """{pin: {lef_layer: Region}} from labelled pin shapes."""
    out = {}
    for lname, (pin_ld, lab_ld) in LAYERS.items():
        pi = ly.find_layer(*pin_ld)
        ti = ly.find_layer(*lab_ld)
        if pi is None or ti is None:
            continue
        shapes = db.Region(top.begin_shapes_rec(pi)).merged()
        it = top.begin_shapes_rec(ti)
        while not it.at_end():
            sh = it.shape()
            if sh.is_text():
                t = sh.text.transformed(it.trans())
                pt = db.Box(t.x - 1, t.y - 1, t.x + 1, t.y + 1)
                hit = shapes.interacting(db.Region(pt))
                if not hit.is_empty():
                    out.setdefault(t.string, {}).setdefault(lname, db.Region())
                    out[t.string][lname] += hit
            it.next()
    return out


def extent(ly, top):
    for ld in ((235, 4), (81, 4)):
        i = ly.find_layer(*ld)
        if i is not None:
            b = top.bbox_per_layer(i)
            if not b.empty():
                return b, "%d/%d" % ld
    return None, None


def check(lef, gds, cell):
    ly = db.Layout()
    ly.read(gds)
    top = ly.cell(cell)
    errs = []
    if top is None:
        return {"pass": False, "errors": ["cell %s not in %s" % (cell, gds)]}
    mac = parse_lef(lef, cell)
    dbu = ly.dbu
    ox, oy = mac["origin"]
    ext, ext_layer = extent(ly, top)
    if ext is None:
        errs.append("no prBoundary/areaid.standardc extent in GDS")
    elif mac["size"] is None:
        errs.append("LEF has no SIZE")
    else:
        w, h = round(ext.width() * dbu, 4), round(ext.height() * dbu, 4)
        if abs(w - mac["size"][0]) > 1e-6 or abs(h - mac["size"][1]) > 1e-6:
            errs.append("SIZE %g BY %g but GDS %s extent %g x %g" % (mac["size"][0], mac["size"][1], ext_layer, w, h))
        if abs(ext.left * dbu + ox) > 1e-6 or abs(ext.bottom * dbu + oy) > 1e-6:
            errs.append("GDS extent lower left (%g,%g) is not at the LEF origin (ORIGIN %g %g)" %
                        (ext.left * dbu, ext.bottom * dbu, ox, oy))
    gp = gds_pins(ly, top)
    pins = {}
    for pin, layers in mac["pins"].items():
        pins[pin] = {}
        for lname, rects in layers.items():
            if lname not in LAYERS:
                errs.append("pin %s: unknown LEF layer %s" % (pin, lname))
                continue
            lr = db.Region()
            for (x1, y1, x2, y2) in rects:
                lr.insert(db.Box(int(round((x1 - ox) / dbu)), int(round((y1 - oy) / dbu)),
                                 int(round((x2 - ox) / dbu)), int(round((y2 - oy) / dbu))))
            lr.merge()
            gr = gp.get(pin, {}).get(lname, db.Region()).merged()
            x = lr ^ gr
            pins[pin][lname] = {"lef_rects": len(rects), "gds_shapes": gr.count(), "xor_area_um2": round(x.area() * dbu * dbu, 6)}
            if not x.is_empty():
                b = x.bbox()
                errs.append("pin %s %s: LEF rects differ from GDS pin shapes, XOR area %.4f um2 in (%.3f,%.3f;%.3f,%.3f)" % (
                    pin, lname, x.area() * dbu * dbu, b.left * dbu, b.bottom * dbu, b.right * dbu, b.top * dbu))
    for pin, layers in gp.items():
        for lname in layers:
            if lname not in mac["pins"].get(pin, {}):
                errs.append("GDS pin %s on %s is not a LEF pin port on that layer" % (pin, lname))
    return {"lef": lef, "gds": gds, "cell": cell, "size": mac["size"], "origin": mac["origin"],
            "pins": pins, "errors": errs, "pass": not errs}


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--lef", required=True)
    ap.add_argument("--gds", required=True)
    ap.add_argument("--cell", required=True)
    ap.add_argument("--out", required=True)
    a = ap.parse_args()
    r = check(os.path.abspath(a.lef), os.path.abspath(a.gds), a.cell)
    os.makedirs(os.path.dirname(os.path.abspath(a.out)), exist_ok=True)
    with open(a.out, "w") as fh:
        json.dump(r, fh, indent=1)
    print("lefcheck %s: %s %s" % (a.cell, "PASS" if r["pass"] else "FAIL", "; ".join(r["errors"][:6])))


if __name__ == "__main__":
    main()
