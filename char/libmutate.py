#!/usr/bin/env python3
"""Build a damaged copy of a Liberty file (or of the Verilog model's specify block) from a small case
file in tests/cases/char_<cell>/*.json, so the committed cases stay valid when the library is regenerated.

    python3 char/libmutate.py --case tests/cases/char_detff/delay_halved.json --in cells/detff/detff__tt.lib \
        --out build/char/cases/delay_halved.lib

Edits (applied in order, text-level: everything else stays byte-identical):
  {"op": "scale",   "pin": P, "timing_type": T, "table": NAME, "factor": F, "at": null | [i, j]}
  {"op": "relabel", "pin": P, "timing_type": T, "to": T2}           (first timing group of type T)
  {"op": "set_sense", "pin": P, "related_pin": R, "to": S}          (timing_sense of the combinational arc R -> P)
  {"op": "set_timing_attr", "pin": P, "related_pin": R, "attr": A, "to": S}   (any quoted attribute of that arc)
  {"op": "drop_timing", "pin": P, "related_pin": R}                  (remove that arc's timing group)
  "scale" and "swap_tables" also take "related_pin": R (the timing group of type T related to R).
  {"op": "swap_labels", "pin": P, "a": T1, "b": T2}                 (exchange two timing_type labels)
  {"op": "swap_tables", "pin": P, "timing_type": T, "a": NAME1, "b": NAME2}
  {"op": "specify_scale", "match": TEXT, "index": k, "factor": F, "add": A}
                                          (k-th number of the first specify line containing TEXT -> x*F + A)
  {"op": "specify_from_lib", "entry": [KIND, CLKEDGE|PIN, DEDGE|SENSE], "delta": A}   (KIND "arc": a combinational path)
                                          (that specify figure := the Liberty lookup + A, 6 decimals; needs the
                                           Liberty figures: build(case, text, lib_figures=specify.figures(lib)))
  "scale" also takes "add": A (x*F + A, 6 decimals when A is given).
  {"op": "scale_power", "pin": P, "when": W, "related_pin": R, "table": NAME, "factor": F, "at": null | [i, j] | [j], "add": A}
                                          (the internal_power group of pin P whose when is exactly W and / or
                                           whose related_pin is R)
  {"op": "set_values", "pin": P, "timing_type": T, "related_pin": R, "table": NAME, "values": ROWS | "source": S}
                                          (the table's values := ROWS, or the rows the caller derives as S)
  {"op": "specify_sub", "match": TEXT, "old": A, "new": B}   (text A -> B in the first specify line with TEXT)
  {"op": "scale_attr", "pin": P, "attr": NAME, "factor": F}      (a simple attribute of pin P, e.g. capacitance)
  {"op": "scale_leak", "when": W | null, "factor": F}   (one leakage_power value, or every one and cell_leakage_power)
"""
from __future__ import annotations

import argparse
import json
import re
import sys
from pathlib import Path


def _span(text: str, start: int) -> tuple[int, int]:
    """(start of the group's header, index after its closing brace) for the group whose '{' follows start."""
    i = text.index("{", start)
    depth = 0
    for j in range(i, len(text)):
        if text[j] == "{":
            depth += 1
        elif text[j] == "}":
            depth -= 1
            if depth == 0:
                return start, j + 1
    raise ValueError("unbalanced braces")


def _groups(text: str, lo: int, hi: int, header_re: str) -> list[tuple[int, int]]:
    """Direct and nested groups matching header_re inside [lo, hi)."""
    out = []
    for m in re.finditer(header_re, text[lo:hi]):
        out.append(_span(text, lo + m.start()))
    return out


def pin_span(text: str, pin: str) -> tuple[int, int]:
    m = re.search(r'\bpin\s*\(\s*"?%s"?\s*\)\s*\{' % re.escape(pin), text)
    if not m:
        raise ValueError(f"no pin {pin}")
    return _span(text, m.start())


def timing_span(text: str, pin: str, ttype: str, nth: int = 0, related: str | None = None) -> tuple[int, int]:
    lo, hi = pin_span(text, pin)
    found = [(a, b) for a, b in _groups(text, lo, hi, r"\btiming\s*\(\s*\)\s*\{")
             if re.search(r'timing_type\s*:\s*"?%s"?\s*;' % re.escape(ttype), text[a:b])
             and (related is None or re.search(r'related_pin\s*:\s*"%s"\s*;' % re.escape(related), text[a:b]))]
    if len(found) <= nth:
        raise ValueError(f"no timing group {ttype} on pin {pin}" + (f" related to {related}" if related else ""))
    return found[nth]


def table_span(text: str, lo: int, hi: int, name: str) -> tuple[int, int]:
    g = _groups(text, lo, hi, r"\b%s\s*\(\s*\"[^\"]*\"\s*\)\s*\{" % re.escape(name))
    if not g:
        raise ValueError(f"no table {name}")
    return g[0]


def power_span(text: str, pin: str, when: str | None, related: str | None = None) -> tuple[int, int]:
    """The internal_power group of pin whose when is exactly `when` (None: any) and whose related_pin is
    `related` (None: any); exactly one must match."""
    lo, hi = pin_span(text, pin)
    found = [(a, b) for a, b in _groups(text, lo, hi, r"\binternal_power\s*\(\s*\)\s*\{")
             if (when is None or re.search(r'\bwhen\s*:\s*"%s"\s*;' % re.escape(when), text[a:b]))
             and (related is None or re.search(r'related_pin\s*:\s*"%s"\s*;' % re.escape(related), text[a:b]))]
    if len(found) != 1:
        raise ValueError(f"{len(found)} internal_power groups when {when} related to {related} on pin {pin}")
    return found[0]


def _num(t: str, factor: float, add: float | None) -> str:
    dec = len(t.split(".")[1]) if "." in t else 5
    if add is not None:
        dec = max(dec, 6)
    return "%.*f" % (dec, float(t) * factor + (add or 0.0))


def scale_attr(block: str, attr: str, factor: float) -> str:
    pat = r"(^|[\s{;])(%s\s*:\s*)([-+\d.eE]+)(\s*;)" % re.escape(attr)
    if not re.search(pat, block):
        raise ValueError(f"no attribute {attr}")
    return re.sub(pat, lambda m: m.group(1) + m.group(2) + _num(m.group(3), factor, None) + m.group(4), block, count=1)


def scale_values(block: str, factor: float, at, add: float | None = None) -> str:
    m = re.search(r"values\s*\((.*?)\)\s*;", block, re.S)
    rows = re.findall(r'"([^"]*)"', m.group(1))
    new_rows = []
    for i, r in enumerate(rows):
        toks = [t.strip() for t in r.split(",")]
        out = []
        for j, t in enumerate(toks):
            if at is None or tuple(at) in ((i, j), (j,)):
                t = _num(t, factor, add)
            out.append(t)
        new_rows.append(", ".join(out))
    it = iter(new_rows)
    body = re.sub(r'"([^"]*)"', lambda _m: '"%s"' % next(it), m.group(1))
    return block[:m.start(1)] + body + block[m.end(1):]


def apply(text: str, edit: dict) -> str:
    op = edit["op"]
    if op == "scale":
        a, b = timing_span(text, edit["pin"], edit["timing_type"], related=edit.get("related_pin"))
        ta, tb = table_span(text, a, b, edit["table"])
        return text[:ta] + scale_values(text[ta:tb], edit["factor"], edit.get("at"), edit.get("add")) + text[tb:]
    if op == "scale_power":
        a, b = power_span(text, edit["pin"], edit.get("when"), edit.get("related_pin"))
        ta, tb = table_span(text, a, b, edit["table"])
        return text[:ta] + scale_values(text[ta:tb], edit["factor"], edit.get("at"), edit.get("add")) + text[tb:]
    if op == "scale_attr":
        a, b = pin_span(text, edit["pin"])
        hdr = text.index("{", a) + 1
        return text[:hdr] + scale_attr(text[hdr:b], edit["attr"], edit["factor"]) + text[b:]
    if op == "scale_leak":
        def one(m):
            if edit.get("when") is not None and f'"{edit["when"]}"' not in m.group(0):
                return m.group(0)
            return m.group(1) + _num(m.group(2), edit["factor"], None) + m.group(3)
        t = re.sub(r'(leakage_power\s*\(\s*\)\s*\{[^}]*?\bvalue\s*:\s*)([-+\d.eE]+)(\s*;)', one, text)
        if edit.get("when") is None:
            t = re.sub(r"(\bcell_leakage_power\s*:\s*)([-+\d.eE]+)(\s*;)",
                       lambda m: m.group(1) + _num(m.group(2), edit["factor"], None) + m.group(3), t, count=1)
        return t
    if op == "relabel":
        a, b = timing_span(text, edit["pin"], edit["timing_type"])
        blk = re.sub(r'(timing_type\s*:\s*)"?%s"?' % re.escape(edit["timing_type"]), r'\1"%s"' % edit["to"], text[a:b], count=1)
        return text[:a] + blk + text[b:]
    if op == "swap_labels":
        a1, b1 = timing_span(text, edit["pin"], edit["a"])
        a2, b2 = timing_span(text, edit["pin"], edit["b"])
        t = text
        for (x, y), new, old in sorted([((a1, b1), edit["b"], edit["a"]), ((a2, b2), edit["a"], edit["b"])], reverse=True):
            blk = re.sub(r'(timing_type\s*:\s*)"?%s"?' % re.escape(old), r'\1"%s"' % new, t[x:y], count=1)
            t = t[:x] + blk + t[y:]
        return t
    if op in ("set_sense", "set_timing_attr"):
        a, b = timing_span(text, edit["pin"], "combinational", related=edit["related_pin"])
        attr = edit.get("attr", "timing_sense")
        blk, n = re.subn(r'(\b%s\s*:\s*)"[^"]*"' % re.escape(attr), r'\1"%s"' % edit["to"], text[a:b], count=1)
        if not n:
            raise ValueError(f"no {attr} in the timing group related to {edit['related_pin']}")
        return text[:a] + blk + text[b:]
    if op == "drop_timing":
        a, b = timing_span(text, edit["pin"], "combinational", related=edit["related_pin"])
        a = text.rindex("\n", 0, a) + 1
        return text[:a] + text[b:].split("\n", 1)[1]
    if op == "swap_tables":
        a, b = timing_span(text, edit["pin"], edit["timing_type"], related=edit.get("related_pin"))
        blk = text[a:b]
        blk = re.sub(r"\b%s\s*\(" % edit["a"], "@@SWAP@@(", blk)
        blk = re.sub(r"\b%s\s*\(" % edit["b"], "%s (" % edit["a"], blk)
        blk = blk.replace("@@SWAP@@(", "%s (" % edit["b"])
        return text[:a] + blk + text[b:]
    if op == "set_values":                  # a table's values := the case's (or the test's) rows
        a, b = timing_span(text, edit["pin"], edit["timing_type"], related=edit.get("related_pin"))
        ta, tb = table_span(text, a, b, edit["table"])
        blk = text[ta:tb]
        m = re.search(r"values\s*\((.*?)\)\s*;", blk, re.S)
        it = iter(edit["_values"])
        body = re.sub(r'"([^"]*)"', lambda _m: '"%s"' % ", ".join("%.5f" % x for x in next(it)), m.group(1))
        return text[:ta] + blk[:m.start(1)] + body + blk[m.end(1):] + text[tb:]
    if op == "specify_sub":                 # first specify line containing `match`: `old` -> `new`
        lines = text.split("\n")
        hits = [i for i, ln in enumerate(lines) if edit["match"] in ln and not ln.lstrip().startswith("//")]
        if not hits or edit["old"] not in lines[hits[0]]:
            raise ValueError(f"no specify line with {edit['match']!r} and {edit['old']!r}")
        lines[hits[0]] = lines[hits[0]].replace(edit["old"], edit["new"], 1)
        return "\n".join(lines)
    if op == "specify_scale":
        lines = text.split("\n")
        hits = [i for i, ln in enumerate(lines) if edit["match"] in ln and not ln.lstrip().startswith("//")]
        if not hits:
            raise ValueError(f"no specify line with {edit['match']!r}")
        ln = lines[hits[0]]
        nums = list(re.finditer(r"-?\d+\.\d+", ln))
        m = nums[edit.get("index", 0)]
        dec = len(m.group(0).split(".")[1])
        new = "%.*f" % (dec, float(m.group(0)) * edit["factor"] + edit.get("add", 0.0))
        lines[hits[0]] = ln[:m.start()] + new + ln[m.end():]
        return "\n".join(lines)
    if op == "specify_from_lib":
        kind, clk, third = edit["entry"]
        want = edit["_figures"][(kind, clk, third)] + edit["delta"]
        lines = text.split("\n")
        if kind == "path":
            pat, idx = "(%s CLK => (Q +: D))" % clk, 0 if third == "rise" else 1
        elif kind == "arc":                      # a combinational cell: (PIN +=> OUT) = (rise, fall)
            pat, idx = "(%s " % clk, 0 if third == "rise" else 1
        else:
            pat, idx = "$setuphold(%s CLK, %s D" % (clk, third), 0 if kind == "setup" else 1
        hits = [i for i, ln in enumerate(lines) if pat in ln and not ln.lstrip().startswith("//")]
        if not hits:
            raise ValueError(f"no specify line with {pat!r}")
        ln = lines[hits[0]]
        m = list(re.finditer(r"-?\d+\.\d+", ln))[idx]
        lines[hits[0]] = ln[:m.start()] + "%.6f" % want + ln[m.end():]
        return "\n".join(lines)
    raise ValueError(f"unknown edit op {op}")


def build(case: dict, src_text: str, lib_figures: dict | None = None, tables: dict | None = None) -> str:
    """tables: {name: rows} for set_values edits that name a "source" (values the test derives, e.g. the
    smaller of a non_unate arc's two input edges from the characterisation's raw figures)."""
    t = src_text
    for e in case["edits"]:
        if e["op"] == "specify_from_lib":
            if lib_figures is None:
                raise ValueError("specify_from_lib needs the Liberty figures")
            e = dict(e, _figures=lib_figures)
        if e["op"] == "set_values":
            if "values" in e:
                e = dict(e, _values=e["values"])
            elif tables is None or e.get("source") not in tables:
                raise ValueError(f"set_values needs the table {e.get('source')!r}")
            else:
                e = dict(e, _values=tables[e["source"]])
        t = apply(t, e)
    if t == src_text:
        raise ValueError("case edits changed nothing")
    return t


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="damaged copy of a Liberty file / model from a case file")
    ap.add_argument("--case", required=True)
    ap.add_argument("--in", dest="src", required=True)
    ap.add_argument("--out", required=True)
    a = ap.parse_args(argv)
    case = json.loads(Path(a.case).read_text())
    Path(a.out).parent.mkdir(parents=True, exist_ok=True)
    Path(a.out).write_text(build(case, Path(a.src).read_text()))
    print("libmutate: %s -> %s" % (a.case, a.out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
