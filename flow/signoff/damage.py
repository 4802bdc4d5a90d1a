#!/usr/bin/env python3
"""Damaged copies of a cell's GDS / LEF for the sign-off tests (KLayout Python; run with $KLAYOUT_PY).

  damage.py space   --gds C.gds --out X.gds --target 0.165 [--layer 67/20]
        widen one shape of the layer towards a facing shape so that their spacing is exactly --target
        (the li1 spacing rule li.3 is 0.170: 0.170 must pass, 0.165 must fail, in Magic and KLayout).
        The added box touches only the shape it extends (same net), is >= rule wide, and the whole
        layer is checked afterwards: the new minimum spacing is the target and nothing else moved.
  damage.py implant --gds C.gds --out X.gds --width 0.375 [--layer 93/44]
        add an isolated nsdm box of the given width (nsdm.2 min width 0.38 outside areaid:ce) where
        there is no diff/tap/poly within 0.3 um and no nsdm within 0.4 um (if the cell has no
        such spot: 3 um left of the cell extent); the spot does not depend on the width: KLayout's deck must flag it, Magic has no implant rules.
  damage.py spur    --gds C.gds --out X.gds --layer 68/20 --width 0.135 --rule 0.14 [--space 0.14] [--length 0.28]
        width: add a spur --width wide and --length long to the longest straight horizontal edge of
        the layer that has room for it, pointing away from its polygon (same net), inside the cell
        extent and two spacings from its left and right edges. The spot is chosen for a --rule wide
        footprint, so the at-rule and under-rule copies put the spur at the same place. Checked
        afterwards: no spacing below --space (nor within 10 nm of it near the spur), as many polygons
        as before, and the only width below --rule is the spur's.
  damage.py enclose --gds C.gds --out X.gds --layer 68/20 --via 67/44 --target 0.025 --rule 0.03
        enclosure (a rule on every side, e.g. met1.4 of mcon; not the directional li.5): cut one
        polygon of the layer along a straight line parallel to one of its sides so that the contacts
        (--via) nearest that side are enclosed by exactly --target there. The cut must leave the
        polygon in one piece, keep every other contact of the layer (--keep) at least 0.1 um inside,
        and no label of the layer in the part cut off; the layer's pin shapes (datatype 16) are cut
        along the same line. The polygon and side are chosen for both --rule and --target (the same
        place for the at-rule and under-rule copies). Checked afterwards: the enclosure of --via is
        >= --rule everywhere (target at rule) or below it only at --target, and no width or spacing
        of the layer fell below --min-width / --space (default 0.14).
  damage.py nocontact --gds C.gds --out X.gds
        remove the only licon of one poly gate node (LVS must fail; the node floats).
  damage.py swaplabels --gds C.gds --out X.gds --a D --b CLK
        swap the text of two pin labels (LVS must fail).
  damage.py cutlane --gds C.gds --out X.gds --index 2
        cut an inner node: of the li1 islands that run the cell's height (output lanes tying n to p)
        and carry no pin label, take the --index-th from the left and remove a 0.2 um band across its
        middle, so its nfet and pfet sides part (LVS must fail).
  damage.py lefmove --lef C.lef --out X.lef --pin D [--dx 0.46] [--dy 0]
        move every RECT of one LEF pin by (dx, dy) um (the LEF-vs-layout check must fail; 0 must pass).
Every mode prints a JSON line describing what it changed. The pins and the lane of a cell's cases
come from its data (cells/<cell>/cell.yaml `damage`, through flow/signoff/cases.py); there are no
defaults for them here.
"""
import argparse
import json
import re
import sys

DBU = 0.001


def load(gds):
    import klayout.db as db
    ly = db.Layout()
    ly.read(gds)
    tops = ly.top_cells()
    if len(tops) != 1:
        raise SystemExit("expected one top cell in %s" % gds)
    return ly, tops[0]


def layer(ly, spec):
    l, d = (int(x) for x in spec.split("/"))
    li = ly.find_layer(l, d)
    return li if li is not None else ly.layer(l, d)


def region(ly, top, spec):
    import klayout.db as db
    return db.Region(top.begin_shapes_rec(layer(ly, spec))).merged()


def um(v):
    return round(v * DBU, 4)


def do_space(a):
    import klayout.db as db
    ly, top = load(a.gds)
    li = layer(ly, a.layer)
    reg = region(ly, top, a.layer)
    target = int(round(a.target / DBU))
    rule = int(round(a.rule / DBU))
    minw = rule
    polys = list(reg.each())
    # candidate facing edge pairs between different polygons, parallel, gap in [rule, 3*rule]
    pairs = reg.space_check(3 * rule, False, db.Metrics.Projection, None, rule, None)
    cands = []
    for ep in pairs.each():
        e1, e2 = ep.first, ep.second
        if e1.dx() != 0 and e1.dy() != 0:
            continue
        horizontal_gap = e1.dx() == 0  # vertical edges facing in x
        if horizontal_gap:
            lo = max(min(e1.p1.y, e1.p2.y), min(e2.p1.y, e2.p2.y))
            hi = min(max(e1.p1.y, e1.p2.y), max(e2.p1.y, e2.p2.y))
            gap = abs(e1.p1.x - e2.p1.x)
        else:
            lo = max(min(e1.p1.x, e1.p2.x), min(e2.p1.x, e2.p2.x))
            hi = min(max(e1.p1.x, e1.p2.x), max(e2.p1.x, e2.p2.x))
            gap = abs(e1.p1.y - e2.p1.y)
        if hi - lo < minw or gap <= target:
            continue
        cands.append((gap, hi - lo, horizontal_gap, e1, e2, lo, hi))
    cands.sort(key=lambda c: (c[0], -c[1]))
    for (gap, ov, hz, e1, e2, lo, hi) in cands:
        grow = gap - target
        if hz:
            x1 = e1.p1.x
            x2 = e2.p1.x
            if x1 < x2:
                box = db.Box(x1, lo, x2 - target, hi)
            else:
                box = db.Box(x2 + target, lo, x1, hi)
        else:
            y1, y2 = e1.p1.y, e2.p1.y
            if y1 < y2:
                box = db.Box(lo, y1, hi, y2 - target)
            else:
                box = db.Box(lo, y2 + target, hi, y1)
        newreg = (reg + db.Region(box)).merged()
        # connectivity unchanged: same number of polygons
        if newreg.count() != reg.count():
            continue
        # the only spacing below the old minimum is the intended one at exactly target
        viol = newreg.space_check(rule, False, db.Metrics.Euclidian)
        old = reg.space_check(rule, False, db.Metrics.Euclidian)
        if old.count():
            raise SystemExit("layer %s already has spacing below %g" % (a.layer, a.rule))
        if target >= rule:
            # at/above the rule: nothing may be below the rule; check the new gap is exactly target
            tight = newreg.space_check(target + 1, False, db.Metrics.Euclidian)
            if viol.count() or not any(ep.distance() == target for ep in tight.each()):
                continue
        else:
            if not viol.count() or any(ep.distance() != target for ep in viol.each()):
                continue
        if newreg.width_check(minw, False, db.Metrics.Euclidian).count() > \
                reg.width_check(minw, False, db.Metrics.Euclidian).count():
            continue
        top.shapes(li).insert(box)
        ly.write(a.out)
        return {"mode": "space", "layer": a.layer, "target_um": um(target), "old_gap_um": um(gap),
                "box_um": [um(box.left), um(box.bottom), um(box.right), um(box.top)], "grow_um": um(grow)}
    raise SystemExit("no suitable shape pair found on %s" % a.layer)


def do_implant(a):
    import klayout.db as db
    ly, top = load(a.gds)
    w = int(round(a.width / DBU))
    if w > 400:
        raise SystemExit("implant width above 0.40 um not supported")
    h = 400
    keep = int(round(0.3 / DBU))
    nkeep = int(round(0.4 / DBU))
    obst = db.Region()
    for spec in ("65/20", "65/44", "66/20"):
        obst += region(ly, top, spec)
    nsdm = region(ly, top, a.layer)
    ext = top.bbox()
    for (l, d) in ((235, 4), (81, 4)):
        i = ly.find_layer(l, d)
        if i is not None and not top.bbox_per_layer(i).empty():
            ext = top.bbox_per_layer(i)
            break
    free = db.Region(ext) - obst.sized(keep) - nsdm.sized(nkeep)
    # the spot does not depend on the width asked for (so the at-rule and under-rule copies put the
    # box at the same place): a fixed 0.40 x 0.40 footprint, the box at its lower left corner
    fw = 400
    centres = free.sized(-(fw // 2 + 5), -(h // 2 + 5), 2)
    for p in centres.each():
        c = p.bbox().center()
        x = (int(c.x) // 5) * 5 - fw // 2
        y = (int(c.y) // 5) * 5 - h // 2
        box = db.Box(x, y, x + w, y + h)
        if not (db.Region(box) - free).is_empty():
            continue
        top.shapes(layer(ly, a.layer)).insert(box)
        ly.write(a.out)
        return {"mode": "implant", "layer": a.layer, "width_um": um(w),
                "box_um": [um(box.left), um(box.bottom), um(box.right), um(box.top)]}
    # dense cell: put the box 3 um left of the cell extent (clear of a neighbouring tap cell; still in
    # the checked top cell; Magic ignores implant without diffusion, the deck's nsdm width rule applies
    # everywhere outside areaid:ce)
    x = ext.left - 3000 - w
    y = (ext.bottom + ext.top) // 2 - h // 2
    box = db.Box(x, y, x + w, y + h)
    top.shapes(layer(ly, a.layer)).insert(box)
    ly.write(a.out)
    return {"mode": "implant", "layer": a.layer, "width_um": um(w), "outside_extent": True,
            "box_um": [um(box.left), um(box.bottom), um(box.right), um(box.top)]}


def extent_box(ly, top):
    for (l, d) in ((235, 4), (81, 4)):
        i = ly.find_layer(l, d)
        if i is not None and not top.bbox_per_layer(i).empty():
            return top.bbox_per_layer(i)
    return top.bbox()


def do_spur(a):
    import klayout.db as db
    ly, top = load(a.gds)
    li = layer(ly, a.layer)
    reg = region(ly, top, a.layer)
    w, rule = int(round(a.width / DBU)), int(round(a.rule / DBU))
    space = int(round((a.space or a.rule) / DBU))
    length = int(round((a.length or 2 * a.rule) / DBU))
    foot = max(w, rule)
    if reg.space_check(space, False, db.Metrics.Euclidian).count():
        raise SystemExit("layer %s already has spacing below %g" % (a.layer, space * DBU))
    # inside the cell extent, and at least two spacings from its left and right edges (neighbours)
    ext = extent_box(ly, top)
    inner = db.Region(db.Box(ext.left + 2 * space, ext.bottom, ext.right - 2 * space, ext.top))
    edges = []
    for p in reg.each():
        for e in p.each_edge():
            if e.dy() == 0 and abs(e.dx()) >= foot + 2 * space:
                edges.append(e)
    # longest first, then top to bottom, left to right: independent of --width
    edges.sort(key=lambda e: (-abs(e.dx()), -e.p1.y, min(e.p1.x, e.p2.x)))
    for e in edges:
        x0, x1 = min(e.p1.x, e.p2.x), max(e.p1.x, e.p2.x)
        y = e.p1.y
        # KLayout hulls are clockwise: the interior is on the right of an edge, so an edge running
        # in +x has the polygon below it and the spur goes up
        up = e.p2.x > e.p1.x
        for x in range(x0 + space, x1 - space - foot + 1, 50):
            x = (x // 5) * 5
            fb = db.Box(x, y, x + foot, y + length) if up else db.Box(x, y - length, x + foot, y)
            if not (db.Region(fb) - inner).is_empty():
                continue
            # clear of every other shape by more than the spacing (10 nm more: the spur tests width only)
            footreg = (reg + db.Region(fb)).merged()
            if footreg.count() != reg.count() or footreg.space_check(space + 10, False, db.Metrics.Euclidian).count() \
                    != reg.space_check(space + 10, False, db.Metrics.Euclidian).count():
                continue
            box = db.Box(x, y, x + w, y + length) if up else db.Box(x, y - length, x + w, y)
            newreg = (reg + db.Region(box)).merged()
            if newreg.count() != reg.count() or newreg.space_check(space, False, db.Metrics.Euclidian).count():
                continue
            old_w = reg.width_check(rule, False, db.Metrics.Euclidian).count()
            viol = newreg.width_check(rule, False, db.Metrics.Euclidian)
            if w >= rule:
                if viol.count() != old_w:
                    continue
            elif old_w or not viol.count() or any(ep.distance() != w for ep in viol.each()):
                continue
            top.shapes(li).insert(box)
            ly.write(a.out)
            return {"mode": "spur", "layer": a.layer, "width_um": um(w), "length_um": um(length),
                    "box_um": [um(box.left), um(box.bottom), um(box.right), um(box.top)],
                    "edge_um": [um(x0), um(y), um(x1), um(y)], "width_violations": viol.count()}
    raise SystemExit("no room for a spur on %s" % a.layer)


SIDES = ("bottom", "top", "left", "right")


def cut_plane(p_box, side, line):
    """The box of p_box that stays when cutting at coordinate `line` on `side`."""
    import klayout.db as db
    b = p_box.enlarged(10, 10)
    if side == "bottom":
        return db.Box(b.left, line, b.right, b.top)
    if side == "top":
        return db.Box(b.left, b.bottom, b.right, line)
    if side == "left":
        return db.Box(line, b.bottom, b.right, b.top)
    return db.Box(b.left, b.bottom, line, b.top)


def cut_line(cs, side, enc):
    """Where to cut so that the contacts nearest `side` are enclosed by enc there."""
    if side == "bottom":
        return min(c.bottom for c in cs) - enc
    if side == "top":
        return max(c.top for c in cs) + enc
    if side == "left":
        return min(c.left for c in cs) - enc
    return max(c.right for c in cs) + enc


def beyond(p_box, side, line):
    """True when the polygon reaches past the cut line (something to cut)."""
    return {"bottom": p_box.bottom < line, "top": p_box.top > line,
            "left": p_box.left < line, "right": p_box.right > line}[side]


def do_enclose(a):
    import klayout.db as db
    ly, top = load(a.gds)
    metal = region(ly, top, a.layer)
    vias = db.Region(top.begin_shapes_rec(layer(ly, a.via)))
    l, d = (int(x) for x in a.layer.split("/"))
    keep = db.Region()
    for spec in (a.keep or []):
        keep += db.Region(top.begin_shapes_rec(layer(ly, spec)))
    labels = []
    ti = ly.find_layer(l, 5)
    if ti is not None:
        it = top.begin_shapes_rec(ti)
        while not it.at_end():
            if it.shape().is_text():
                labels.append(it.shape().text.transformed(it.trans()))
            it.next()
    target, rule = int(round(a.target / DBU)), int(round(a.rule / DBU))
    space = int(round((a.space or 0.14) / DBU))
    minw = int(round((a.min_width or 0.14) / DBU))
    margin = 100
    if metal.enclosing_check(vias, rule, False, db.Metrics.Euclidian).count():
        raise SystemExit("%s already encloses %s by less than %g" % (a.layer, a.via, a.rule))
    polys = sorted(metal.each(), key=lambda p: (-p.bbox().width(), p.bbox().bottom, p.bbox().left))
    for p in polys:
        pr = db.Region(p)
        cs = [c.bbox() for c in vias.each() if (db.Region(c) - pr).is_empty()]
        if not cs:
            continue
        for side in SIDES:
            ok = True
            cuts = {}
            for enc in sorted({target, rule}):
                line = cut_line(cs, side, enc)
                if not beyond(p.bbox(), side, line):
                    ok = False
                    break
                half = db.Region(cut_plane(p.bbox(), side, line))
                newp = pr & half
                off = pr - half
                hit = [t for t in labels if not off.sized(1).interacting(
                    db.Region(db.Box(t.x - 1, t.y - 1, t.x + 1, t.y + 1))).is_empty()]
                if newp.count() != 1 or not keep.interacting(off.sized(margin)).is_empty() or hit:
                    ok = False
                    break
                cuts[enc] = (line, newp, off)
            if not ok:
                continue
            line, newp, off = cuts[target]
            newmetal = (metal - pr + newp).merged()
            viol = newmetal.enclosing_check(vias, rule, False, db.Metrics.Euclidian)
            if target >= rule:
                if viol.count():
                    continue
            elif not viol.count() or any(ep.distance() != target for ep in viol.each()):
                continue
            if newmetal.width_check(minw, False, db.Metrics.Euclidian).count() > \
                    metal.width_check(minw, False, db.Metrics.Euclidian).count() or \
                    newmetal.space_check(space, False, db.Metrics.Euclidian).count() > \
                    metal.space_check(space, False, db.Metrics.Euclidian).count():
                continue
            for dt in (d, 16):
                i = ly.find_layer(l, dt)
                if i is None:
                    continue
                shapes = db.Region(top.begin_shapes_rec(i))
                if dt != d and shapes.interacting(off).is_empty():
                    continue
                top.shapes(i).clear()
                top.shapes(i).insert((shapes - off).merged() if dt != d else newmetal)
            ly.write(a.out)
            pb = p.bbox()
            return {"mode": "enclose", "layer": a.layer, "via": a.via, "side": side, "target_um": um(target),
                    "cut_at_um": um(line), "contacts": len(cs), "enclosure_violations": viol.count(),
                    "polygon_bbox_um": [um(pb.left), um(pb.bottom), um(pb.right), um(pb.top)]}
    raise SystemExit("no polygon of %s can be cut to enclose %s by %g" % (a.layer, a.via, a.target))


def do_nocontact(a):
    import klayout.db as db
    ly, top = load(a.gds)
    poly = region(ly, top, "66/20")
    diff = region(ly, top, "65/20")
    lic = layer(ly, "66/44")
    licons = db.Region(top.begin_shapes_rec(lic))
    for p in poly.each():
        pr = db.Region(p)
        if pr.interacting(diff).is_empty():
            continue  # not a gate
        on = licons.interacting(pr)
        if on.count() == 1:
            box = list(on.each())[0].bbox()
            # delete the licon shape(s) at that box in whatever cell holds it (flat cells: the top)
            n = 0
            for sh in list(top.shapes(lic).each()):
                if sh.bbox() == box:
                    top.shapes(lic).erase(sh)
                    n += 1
            if n != 1:
                raise SystemExit("licon not found in the top cell (hierarchical input?)")
            ly.write(a.out)
            return {"mode": "nocontact", "licon_um": [um(box.left), um(box.bottom), um(box.right), um(box.top)],
                    "poly_bbox_um": [um(v) for v in (p.bbox().left, p.bbox().bottom, p.bbox().right, p.bbox().top)]}
    raise SystemExit("no gate poly with a single licon")


def do_swaplabels(a):
    ly, top = load(a.gds)
    n = {a.a: 0, a.b: 0}
    for li in ly.layer_indexes():
        for sh in top.shapes(li).each():
            if sh.is_text() and sh.text.string in n:
                t = sh.text
                n[t.string] += 1
                t.string = a.b if t.string == a.a else a.a
                sh.text = t
    if not all(n.values()):
        raise SystemExit("labels not found: %s" % n)
    ly.write(a.out)
    return {"mode": "swaplabels", "swapped": [a.a, a.b], "counts": n}


def do_cutlane(a):
    import klayout.db as db
    ly, top = load(a.gds)
    li = layer(ly, "67/20")
    pins = db.Region(top.begin_shapes_rec(layer(ly, "67/16")))
    islands = [p for p in db.Region(top.begin_shapes_rec(li)).merged().each()
               if p.bbox().height() >= 1600 and db.Region(p).interacting(pins).is_empty()]
    islands.sort(key=lambda p: p.bbox().left)
    if a.index >= len(islands):
        raise SystemExit("only %d inner lanes" % len(islands))
    bb = islands[a.index].bbox()
    mid = (bb.bottom + bb.top) // 2
    cut = db.Region(db.Box(bb.left, mid - 100, bb.right, mid + 100)) & db.Region(islands[a.index])
    rest = db.Region(top.begin_shapes_rec(li)) - cut
    top.shapes(li).clear()
    top.shapes(li).insert(rest)
    ly.write(a.out)
    return {"mode": "cutlane", "index": a.index, "lane_bbox_um": [um(bb.left), um(bb.bottom), um(bb.right), um(bb.top)],
            "cut_y_um": [um(mid - 100), um(mid + 100)]}


def do_lefmove(a):
    txt = open(a.lef).read().split("\n")
    out, in_pin, moved = [], False, 0
    for ln in txt:
        s = ln.strip()
        if re.match(r"PIN\s+%s\s*$" % re.escape(a.pin), s):
            in_pin = True
        elif in_pin and re.match(r"END\s+%s\s*$" % re.escape(a.pin), s):
            in_pin = False
        if in_pin and s.startswith("RECT"):
            nums = re.findall(r"-?\d+(?:\.\d+)?", s)
            x1, y1, x2, y2 = (float(v) for v in nums[:4])
            indent = ln[:len(ln) - len(ln.lstrip())]
            ln = "%sRECT %.3f %.3f %.3f %.3f ;" % (indent, x1 + a.dx, y1 + a.dy, x2 + a.dx, y2 + a.dy)
            moved += 1
        out.append(ln)
    if not moved:
        raise SystemExit("pin %s has no RECT in %s" % (a.pin, a.lef))
    open(a.out, "w").write("\n".join(out))
    return {"mode": "lefmove", "pin": a.pin, "dx_um": a.dx, "dy_um": a.dy, "rects": moved}


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("mode", choices=["space", "implant", "spur", "enclose", "nocontact", "swaplabels", "cutlane",
                                     "lefmove"])
    ap.add_argument("--gds")
    ap.add_argument("--lef")
    ap.add_argument("--out", required=True)
    ap.add_argument("--layer")
    ap.add_argument("--target", type=float, default=0.165)
    ap.add_argument("--rule", type=float, default=0.17)
    ap.add_argument("--width", type=float, default=0.375)
    ap.add_argument("--space", type=float)
    ap.add_argument("--length", type=float)
    ap.add_argument("--via")
    ap.add_argument("--keep", nargs="*")
    ap.add_argument("--min-width", type=float)
    ap.add_argument("--a")
    ap.add_argument("--b")
    ap.add_argument("--pin")
    ap.add_argument("--dx", type=float, default=0.46)
    ap.add_argument("--dy", type=float, default=0.0)
    ap.add_argument("--index", type=int)
    a = ap.parse_args(argv)
    for mode, keys in (("swaplabels", ("a", "b")), ("lefmove", ("pin",)), ("cutlane", ("index",))):
        if a.mode == mode and any(getattr(a, k) is None for k in keys):
            ap.error("%s needs %s" % (mode, " ".join("--" + k for k in keys)))
    if a.mode == "space":
        a.layer = a.layer or "67/20"
        r = do_space(a)
    elif a.mode == "implant":
        a.layer = a.layer or "93/44"
        r = do_implant(a)
    elif a.mode == "spur":
        r = do_spur(a)
    elif a.mode == "enclose":
        r = do_enclose(a)
    elif a.mode == "nocontact":
        r = do_nocontact(a)
    elif a.mode == "swaplabels":
        r = do_swaplabels(a)
    elif a.mode == "cutlane":
        r = do_cutlane(a)
    else:
        r = do_lefmove(a)
    print(json.dumps(r))


if __name__ == "__main__":
    main()
