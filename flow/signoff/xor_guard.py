#!/usr/bin/env python3
"""XOR guard: none of our cells may be a copy of a kit standard cell (KLayout Python; $KLAYOUT_PY).

usage: xor_guard.py --gds build/cells/detff/detff.gds [--gds ...] --out verdict.json
                    [--kit $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds]
                    [--threshold 0.2]
       xor_guard.py --gds ... --survey survey.json   (the figures below)

Measure. For one of our cells A and one kit cell B, the layers diffusion (diff 65/20, tap 65/44),
poly 66/20 and met1 68/20 (flattened, merged) are compared in a placement P of B:

    f(A, B, P) = sum_l area(A_l XOR P(B_l)) / sum_l (area(A_l) + area(B_l))

0 for identical layers, 1 for layers that do not overlap at all. f(A, B) is the minimum over the
placements tried: B as it is (same origin), and B turned by each of R0, MX (mirror in y), MY
(mirror in x), R180 and then moved so that one corner of a bounding box of B lines up with the same
corner of the same box of A: the box of all compared layers and the box of each compared layer on
its own (4 corners x up to 5 boxes). Because each layer's own box is an anchor, a copy in which
shapes of one layer were moved is still aligned exactly through the boxes of the other layers.
A is a copy of B when f(A, B) <= threshold; pass = no copy of any kit cell.

Threshold 0.2, from the distribution of f on this kit (sky130_fd_sc_hd, 446 cells) measured with
this code (`xor_guard.py --survey OUT.json --gds ...`: ~4 min on one core, not part of any gate):
  - our cells against their closest kit cell: detff 0.433 (lpflow_clkinvkapwr_16), tap 0.431
    (fill_2), fill 0.354 (fill_1: our fill is two met1 rails of a 2.38 um row, the kit's of a
    2.72 um row). 0.2 keeps a margin of 0.15 under the closest of them.
  - pairs of kit cells (99235): 23 at <= 0.01, 151 <= 0.05, 831 <= 0.10, 8014 (8 %) <= 0.20,
    33386 (34 %) <= 0.35: distinct cells of one row template commonly sit at 0.2 to 0.5, as ours do.
  - each kit cell against its closest other kit cell: 24 of 446 have a twin at 0.000 (and2_1 and
    lpflow_inputiso0n_1, tap_1 and tapvpwrvgnd_1 ...), 191 are within 0.05, 369 within 0.10, 433
    within 0.20. Kit cells of one family share the diffusion/poly/met1 footprint and differ in li1
    and contacts (nand2_2 vs nor2_2: 0.005): a layout edited from a kit cell as far as one kit
    variant is from its sibling is still a copy.
  - a kit cell with one shape moved: the XOR is at most twice the moved shape's area, so f is at
    most that shape's share of the cell's compared area (less for a move shorter than the shape).
    In 302 of the 446 kit cells no non-rail shape has a share above 0.2 (median of the largest:
    0.15; dfxtp_1: 0.17 for any shape, rails included): one shape moved any distance is a copy
    there, and a short move is one in every cell (dfxtp_1 with a diff, poly or met1 shape moved
    0.2 um: f = 0.004 to 0.019).

Prefilter (provably safe): the XOR on a layer is at least the difference of the layer's areas, in
any placement: area(A_l XOR B_l) >= |area(A_l) - area(B_l)|. Hence
    f(A, B, P) >= sum_l |area(A_l) - area(B_l)| / sum_l (area(A_l) + area(B_l))   for every P,
and a kit cell whose bound exceeds the threshold cannot be a copy and is skipped without any XOR.
Within a placement, the layer XORs are summed in turn and the placement is dropped as soon as the
partial sum exceeds the threshold (each term is >= 0, so the full sum could only be larger).
"""
import argparse
import json
import os

import klayout.db as db

LAYERS = [(65, 20), (65, 44), (66, 20), (68, 20)]
ORIENT = {"R0": db.Trans.R0, "MX": db.Trans.M0, "MY": db.Trans.M90, "R180": db.Trans.R180}
THRESHOLD = 0.2


def cell_layers(ly, cell):
    regs = []
    for ld in LAYERS:
        i = ly.find_layer(*ld)
        regs.append(db.Region(cell.begin_shapes_rec(i)).merged() if i is not None else db.Region())
    return regs


def bbox_of(regs):
    b = db.Box()
    for r in regs:
        b += r.bbox()
    return b


def anchors(regs):
    """Named boxes a placement may line up: all compared layers, then each non-empty layer."""
    out = [("all", bbox_of(regs))]
    out += [("%d/%d" % ld, r.bbox()) for ld, r in zip(LAYERS, regs) if not r.is_empty()]
    return out


def area_bound(ours_areas, kit_areas):
    """(lower bound of f in any placement, sum of areas)."""
    s = sum(ours_areas) + sum(kit_areas)
    d = sum(abs(a - b) for a, b in zip(ours_areas, kit_areas))
    return (d / s if s else 1.0), s


def xor_fraction(ours, moved, total, limit):
    """f of one placement, or None as soon as the partial sum exceeds limit."""
    x = 0
    for a, b in zip(ours, moved):
        x += (a ^ b).area()
        if x > limit * total:
            return None
    return x / total


def placements(ours, kit):
    """(name, kit regions placed) for every placement tried (duplicates removed)."""
    yield "origin", kit
    seen = {(db.Trans.R0, 0, 0)}
    ao = anchors(ours)
    for name, rot in ORIENT.items():
        t = db.Trans(rot, 0, 0)
        turned = [r.transformed(t) for r in kit]
        ak = dict(anchors(turned))
        for an, bo in ao:
            bk = ak.get(an)
            if bk is None or bk.empty() or bo.empty():
                continue
            for corner in ("ll", "ur", "ul", "lr"):
                px = (bo.left - bk.left) if corner in ("ll", "ul") else (bo.right - bk.right)
                py = (bo.bottom - bk.bottom) if corner in ("ll", "lr") else (bo.top - bk.top)
                key = (rot, px, py)
                if key in seen:
                    continue
                seen.add(key)
                d = db.Trans(px, py)
                yield "%s, %s box %s corner" % (name, an, corner), [r.transformed(d) for r in turned]


def compare(ours, kit, threshold=THRESHOLD, ours_areas=None, kit_areas=None):
    """(f, placement) of the closest placement with f <= threshold, else (None, None).
    ours, kit: lists of Regions (LAYERS); the areas may be passed precomputed."""
    oa = ours_areas or [r.area() for r in ours]
    ka = kit_areas or [r.area() for r in kit]
    bound, total = area_bound(oa, ka)
    if total == 0 or all(a == 0 for a in oa):
        return None, None
    if bound > threshold:
        return None, None
    best = None
    for name, moved in placements(ours, kit):
        f = xor_fraction(ours, moved, total, threshold if best is None else min(threshold, best[0]))
        if f is not None and (best is None or f < best[0]):
            best = (f, name)
            if f == 0:
                break
    return best if best else (None, None)


def guard(gds_list, kit_path, out, threshold=THRESHOLD):
    kit = db.Layout()
    kit.read(kit_path)
    kit_cells = []
    for c in kit.each_cell():
        regs = cell_layers(kit, c)
        kit_cells.append((c.name, regs, [r.area() for r in regs]))
    res = {"kit": kit_path, "kit_cells": len(kit_cells), "layers": ["%d/%d" % ld for ld in LAYERS],
           "threshold": threshold, "measure": "sum XOR area / sum of both cells' areas, diff+tap, poly, met1",
           "cells": [], "copies": [], "errors": []}
    for g in gds_list:
        ly = db.Layout()
        ly.read(g)
        tops = ly.top_cells()
        if len(tops) != 1:
            res["errors"].append("%s: expected one top cell" % g)
            continue
        top = tops[0]
        if abs(ly.dbu - kit.dbu) > 1e-12:
            res["errors"].append("%s: dbu %g differs from the kit's %g" % (g, ly.dbu, kit.dbu))
            continue
        regs = cell_layers(ly, top)
        oa = [r.area() for r in regs]
        n_xor, closest = 0, None
        for (kname, kregs, ka) in kit_cells:
            n_xor += area_bound(oa, ka)[0] <= threshold
            f, how = compare(regs, kregs, threshold, oa, ka)
            if how is None:
                continue
            res["copies"].append({"cell": top.name, "gds": g, "kit_cell": kname, "fraction": round(f, 4),
                                  "placement": how})
            if closest is None or f < closest[0]:
                closest = (f, kname)
        res["cells"].append({"cell": top.name, "gds": g, "compared": len(kit_cells), "compared_by_xor": n_xor,
                             "closest_copy": closest and {"kit_cell": closest[1], "fraction": round(closest[0], 4)},
                             "empty_layers": ["%d/%d" % ld for ld, r in zip(LAYERS, regs) if r.is_empty()]})
        if all(r.is_empty() for r in regs):
            res["errors"].append("%s: no diffusion, poly or met1 to compare" % g)
    res["pass"] = not res["copies"] and not res["errors"] and bool(res["cells"])
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    with open(out, "w") as fh:
        json.dump(res, fh, indent=1)
    return res


def survey(gds_list, kit_path, out, limit=0.35, steps=(0.01, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35)):
    """The figures the threshold is chosen from: our cells' closest kit cell (exact), the kit pairs
    and each kit cell's closest other kit cell with f <= limit (counted at each step), and each kit
    cell's largest merged shape as a share of its compared area (rails = spanning 90 % of the width)."""
    kit = db.Layout()
    kit.read(kit_path)
    kc = [(c.name, cell_layers(kit, c)) for c in kit.each_cell()]
    ka = [[r.area() for r in regs] for _, regs in kc]
    res = {"kit": kit_path, "kit_cells": len(kc), "ours": {}}
    for g in gds_list:
        ly = db.Layout()
        ly.read(g)
        top = ly.top_cells()[0]
        regs = cell_layers(ly, top)
        fs = sorted((compare(regs, kregs, 1.0)[0], n) for n, kregs in kc)
        res["ours"][top.name] = [{"kit_cell": n, "fraction": round(f, 4)} for f, n in fs[:5] if f is not None]
    pairs, nearest = [], [None] * len(kc)
    for i in range(len(kc)):
        for j in range(i + 1, len(kc)):
            f = compare(kc[i][1], kc[j][1], limit, ka[i], ka[j])[0]
            if f is None:
                continue
            pairs.append(f)
            for a, b in ((i, j), (j, i)):
                if nearest[a] is None or f < nearest[a][0]:
                    nearest[a] = (f, kc[b][0])
    n_pairs = len(kc) * (len(kc) - 1) // 2
    res["kit_pairs"] = {"pairs": n_pairs, "at_or_below": {str(t): sum(f <= t for f in pairs) for t in steps}}
    res["kit_nearest"] = {"at_or_below": {str(t): sum(1 for x in nearest if x and x[0] <= t) for t in steps},
                          "twins": sorted([kc[i][0], x[1]] for i, x in enumerate(nearest) if x and x[0] == 0)}
    shares = []
    for (name, regs), areas in zip(kc, ka):
        total = sum(areas)
        if not total:
            continue
        w = bbox_of(regs).width()
        allp = [(p.area(), p.bbox().width() >= 0.9 * w) for r in regs for p in r.each()]
        shares.append({"cell": name, "largest": round(max(a for a, _ in allp) / total, 4),
                       "largest_non_rail": round(max([a for a, rail in allp if not rail] or [0]) / total, 4)})
    res["largest_shape_share"] = shares
    res["non_rail_share_at_or_below"] = {str(t): sum(s["largest_non_rail"] <= t for s in shares) for t in steps}
    with open(out, "w") as fh:
        json.dump(res, fh, indent=1)
    return res


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--gds", action="append", required=True)
    ap.add_argument("--kit", default=os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                                  "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"))
    ap.add_argument("--out")
    ap.add_argument("--threshold", type=float, default=THRESHOLD)
    ap.add_argument("--survey", metavar="OUT.json", help="write the figures the threshold is chosen from")
    a = ap.parse_args()
    if a.survey:
        r = survey([os.path.abspath(g) for g in a.gds], a.kit, a.survey)
        print(json.dumps({k: r[k] for k in ("ours", "kit_pairs", "kit_nearest", "non_rail_share_at_or_below")})[:3000])
        return
    if not a.out:
        ap.error("--out is required")
    r = guard([os.path.abspath(g) for g in a.gds], a.kit, a.out, a.threshold)
    print("xor guard: %s, %d cells x %d kit cells, threshold %g; copies: %s %s" % (
        "PASS" if r["pass"] else "FAIL", len(r["cells"]), r["kit_cells"], r["threshold"],
        [(p["cell"], p["kit_cell"], p["fraction"], p["placement"]) for p in r["copies"]], "; ".join(r["errors"])))


if __name__ == "__main__":
    main()
