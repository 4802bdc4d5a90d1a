#!/usr/bin/env python3
"""Magic extraction of one cell: LVS netlist and R+C netlists at three RC corners, with checks.

usage: extract.py --gds build/cells/detff/detff.gds --top detff --outdir build/cells/detff/ext
                  [--run build/signoff/extract/detff] [--json verdict.json] [--no-sim]
                  [--only rc_nom rc_max ...]   (only these netlists; default all four)
writes  <outdir>/<top>.lvs.spice     devices only (ext2spice lvs)
        <outdir>/<top>.rc_nom.spice  R+C, extract style ngspice()
        <outdir>/<top>.rc_max.spice  R+C, extract style ngspice(hrhc)
        <outdir>/<top>.rc_min.spice  R+C, extract style ngspice(lrlc)
checks  every netlist has a .subckt <top> line; device (model, w, l) lists are the same in all four;
        w/l are in um (0.1 .. 100); each RC netlist has R and C elements (unless the cell has no nets
        to split); each netlist loads in ngspice with .lib sky130.lib.spice tt and ngspice reports
        every device's w, l equal to the netlist value * 1e-6 (i.e. the model .option scale=1u
        turns the um figures into metres); the extracted (w, l) list equals the gates drawn in the
        GDS (poly AND diff, measured with KLayout: run with $KLAYOUT_PY).
"""
import argparse
import collections
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import sflib  # noqa: E402

CORNERS = [("lvs", "lvs", "ngspice()"), ("rc_nom", "rc", "ngspice()"),
           ("rc_max", "rc", "ngspice(hrhc)"), ("rc_min", "rc", "ngspice(lrlc)")]


def read_spice(path):
    """Return (subckt name, ports, devices[(name, model, w, l)], nR, nC) of the first .subckt."""
    lines = []
    with open(path) as fh:
        for raw in fh:
            raw = raw.rstrip("\n")
            if raw.startswith("+") and lines:
                lines[-1] += " " + raw[1:]
            else:
                lines.append(raw)
    name, ports, devs, nr, nc = None, [], [], 0, 0
    inside = False
    for ln in lines:
        t = ln.split()
        if not t or t[0].startswith("*"):
            continue
        if t[0].lower() == ".subckt" and name is None:
            name, ports, inside = t[1], t[2:], True
            continue
        if t[0].lower() == ".ends":
            inside = False
            continue
        c = t[0][0].upper()
        if c == "X":
            params = dict(kv.split("=", 1) for kv in t[1:] if "=" in kv)
            pos = [x for x in t[1:] if "=" not in x]
            model = pos[-1]
            if "w" in params and "l" in params:
                devs.append((t[0], model, float(params["w"]), float(params["l"])))
        elif c == "R":
            nr += 1
        elif c == "C":
            nc += 1
    return name, ports, devs, nr, nc


def ngspice_check(netlist, top, ports, devs, run_dir, tag):
    """Load the netlist in ngspice (combined lib, tt), run .op, read back each device's w and l."""
    d = sflib.mkdir(os.path.join(run_dir, "ngspice_" + tag))
    with open(os.path.join(d, ".spiceinit"), "w") as fh:
        fh.write("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    supplies = {"VPWR": 1.8, "VPB": 1.8}
    deck = ["* load check of %s" % netlist, ".lib %s tt" % sflib.SPICE_LIB, ".include %s" % netlist,
            "XDUT %s %s" % (" ".join(ports), top)]
    for i, p in enumerate(ports):
        deck.append("V%d %s 0 %g" % (i, p, supplies.get(p.upper(), 0.0)))
    deck += [".control", "set num_threads=1", "op"]
    for (n, model, w, l) in devs:
        inner = "@m.xdut.%s.m%s" % (n.lower(), model.lower())
        deck.append("echo SLFDEV %s w= $&%s[w] l= $&%s[l]" % (n, inner, inner))
    deck += ["echo SLFDONE", ".endc", ".end"]
    sp = os.path.join(d, "load.sp")
    with open(sp, "w") as fh:
        fh.write("\n".join(deck) + "\n")
    log = os.path.join(d, "ngspice.log")
    rc, secs = sflib.run([sflib.NGSPICE, "-b", sp], log, cwd=d)
    txt = open(log).read()
    errs = []
    if "SLFDONE" not in txt:
        errs.append("ngspice did not finish (see %s)" % log)
    got = {}
    for m in re.finditer(r"^SLFDEV (\S+) w= (\S+) l= (\S+)", txt, re.M):
        try:
            got[m.group(1)] = (float(m.group(2)), float(m.group(3)))
        except ValueError:
            pass
    for (n, model, w, l) in devs:
        if n not in got:
            errs.append("ngspice: no w/l for %s (%s)" % (n, model))
            continue
        gw, gl = got[n]
        if abs(gw - w * 1e-6) > 1e-12 or abs(gl - l * 1e-6) > 1e-12:
            errs.append("ngspice: %s w,l = %g,%g m, netlist %g,%g um" % (n, gw, gl, w, l))
    for pat in ("rror", "could not find", "unknown subckt", "singular matrix"):
        for ln in txt.splitlines():
            if pat in ln and "SLFDEV" not in ln:
                errs.append("ngspice: " + ln.strip())
    return {"seconds": secs, "log": log, "devices_checked": len(got), "errors": errs[:30]}


def layout_gates(gds, top):
    """(w, l) in um of every transistor gate drawn in the GDS: poly AND diff, L along the direction
    in which diffusion continues on both sides (source/drain). Needs the klayout module."""
    import klayout.db as db
    ly, reg = sflib.gds_layers(gds, top)
    poly, diff = reg(66, 20), reg(65, 20)
    sd = diff - poly
    out = []
    for g in (poly & diff).each():
        b = g.bbox()
        probe_lr = db.Region(db.Box(b.left - 1, b.bottom + 1, b.right + 1, b.top - 1)) - db.Region(b)
        horiz = not sd.interacting(probe_lr).is_empty()  # source/drain left and right of the gate
        if horiz:
            w, l = b.height(), b.width()
        else:
            w, l = b.width(), b.height()
        out.append((round(w * ly.dbu, 4), round(l * ly.dbu, 4)))
    return sorted(out)


def extract(gds, top, outdir, run_dir, sim=True, only=None):
    gds = sflib.absp(gds)
    outdir = sflib.mkdir(sflib.absp(outdir))
    run_dir = sflib.mkdir(sflib.absp(run_dir))
    res = {"gds": gds, "top": top, "outdir": outdir, "netlists": {}, "errors": []}
    ref = None
    for (tag, mode, style) in CORNERS:
        if only and tag not in only:
            continue
        if mode == "rc" and res["netlists"].get("lvs", {}).get("devices") == 0:
            # a cell without transistors (tap, fill) has nothing to simulate: no R+C netlists
            res["rc_skipped"] = "no devices: R+C netlists are for simulation only"
            continue
        out = os.path.join(outdir, "%s.%s.spice" % (top, tag))
        if os.path.exists(out):
            os.remove(out)
        rd = sflib.mkdir(os.path.join(run_dir, tag))
        rc, secs = sflib.run_magic(os.path.join(sflib.HERE, "magic_extract.tcl"), os.path.join(rd, "magic.log"),
                                   env={"SLF_GDS": gds, "SLF_TOP": top, "SLF_MODE": mode, "SLF_STYLE": style,
                                        "SLF_OUT": out}, cwd=rd)
        ent = {"path": out, "style": style, "mode": mode, "seconds": secs, "log": os.path.join(rd, "magic.log"),
               "magic_returncode": rc}
        res["netlists"][tag] = ent
        if mode == "rc" and not os.path.exists(out) and rc != 0:
            # Magic crashed (seen: segfault, rc 139, in `extresist all` on a tap cell whose well
            # ports VPB/VNB are shorted to VPWR/VGND): write the C-only netlist so the cause is
            # visible, and fail the gate saying so
            res["errors"].append("%s: Magic exited %d during R extraction (extresist all); C-only netlist written "
                                 "without R (see %s)" % (tag, rc, ent["log"]))
            rc2, secs2 = sflib.run_magic(os.path.join(sflib.HERE, "magic_extract.tcl"),
                                         os.path.join(rd, "magic_nores.log"),
                                         env={"SLF_GDS": gds, "SLF_TOP": top, "SLF_MODE": mode, "SLF_STYLE": style,
                                              "SLF_OUT": out, "SLF_NORES": "1"}, cwd=rd)
            ent["without_extresist"] = True
        if not os.path.exists(out):
            res["errors"].append("%s: netlist not written" % tag)
            continue
        if mode == "lvs":
            # ports Magic reports shorted (it keeps one name per net in the .subckt line)
            shorts = sorted({tuple(sorted(m)) for m in re.findall(r'Ports "([^"]+)" and "([^"]+)" are electrically shorted',
                                                                  open(ent["log"]).read())})
            ent["shorted_ports"] = [list(x) for x in shorts]
            sflib.write_json(os.path.join(outdir, top + ".lvs.shorts.json"), {"shorted_ports": ent["shorted_ports"]})
        name, ports, devs, nr, nc = read_spice(out)
        ent.update(subckt=name, ports=ports, devices=len(devs), resistors=nr, capacitors=nc)
        if name != top:
            res["errors"].append("%s: first .subckt is %r, expected %r" % (tag, name, top))
        bad = [d for d in devs if not (0.1 <= d[2] <= 100 and 0.1 <= d[3] <= 100)]
        if bad:
            res["errors"].append("%s: w/l not in um: %s" % (tag, bad[:5]))
        key = sorted(collections.Counter((m, w, l) for (_, m, w, l) in devs).items())
        if ref is None:
            ref = key
            res["device_sizes"] = [[m, w, l, n] for ((m, w, l), n) in key]
        elif key != ref:
            res["errors"].append("%s: device (model,w,l) list differs from the LVS netlist" % tag)
        if mode == "rc" and devs and (nr == 0 or nc == 0):
            res["errors"].append("%s: no R or no C elements (R=%d C=%d)" % (tag, nr, nc))
        if sim and mode == "rc":
            chk = ngspice_check(out, top, ports, devs, rd, tag)
            ent["ngspice"] = chk
            res["errors"] += ["%s: %s" % (tag, e) for e in chk["errors"]]
    if ref is not None:
        try:
            drawn = layout_gates(gds, top)
            ext_wl = sorted((w, l) for ((m, w, l), n) in ref for _ in range(n))
            res["layout_gates"] = len(drawn)
            if drawn != ext_wl:
                res["errors"].append("extracted (w,l) %s differ from the gates drawn in the GDS %s" % (
                    ext_wl[:30], drawn[:30]))
        except ImportError:
            res["errors"].append("klayout module missing: run with $KLAYOUT_PY to compare with the drawn gates")
    res["pass"] = not res["errors"]
    return res


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--gds", required=True)
    ap.add_argument("--top", required=True)
    ap.add_argument("--outdir", required=True)
    ap.add_argument("--run")
    ap.add_argument("--json")
    ap.add_argument("--no-sim", action="store_true")
    ap.add_argument("--only", nargs="+", choices=[t for (t, _, _) in CORNERS])
    a = ap.parse_args()
    run_dir = a.run or os.path.join(a.outdir, "run")
    r = extract(a.gds, a.top, a.outdir, run_dir, sim=not a.no_sim, only=a.only)
    sflib.write_json(a.json or os.path.join(a.outdir, a.top + ".extract.json"), r)
    print("extract %s: %s %s" % (a.top, "PASS" if r["pass"] else "FAIL", "; ".join(r["errors"][:5])))
    for tag, e in r["netlists"].items():
        print("  %-7s %-14s dev=%s R=%s C=%s %ss" % (tag, e["style"], e.get("devices"), e.get("resistors"),
                                                   e.get("capacitors"), e["seconds"]))


if __name__ == "__main__":
    main()
