"""Shared by tests/test_ci_*.py: repository paths, the kit's standard-cell LEF, a small LEF reader.

The LEF reader knows what these tests read: a MACRO's SIZE, SITE, and each PIN's USE with its
(layer, rect) port shapes; a SITE's CLASS and SIZE. Nothing of the tools' output is read.
"""
import os
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PDK = "sky130A"


def replace_once(text: str, old: str, new: str) -> str:
    """A damaged copy of `text`: `old`, which must occur exactly once, replaced by `new`."""
    assert text.count(old) == 1, f"the case is written for {old!r}"
    return text.replace(old, new)


def kit_lef() -> Path:
    """The kit's sky130_fd_sc_hd LEF under $PDK_ROOT (default /opt/pdk); asserts it is there."""
    p = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / PDK / "libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
    assert p.is_file(), f"kit LEF missing: {p} (PDK_ROOT={os.environ.get('PDK_ROOT', '(unset)')})"
    return p


def _block(text: str, kind: str, name: str) -> str:
    m = re.search(r"^\s*%s %s\s*$(.*?)^\s*END %s\s*$" % (kind, re.escape(name), re.escape(name)),
                  text, re.M | re.S)
    assert m, f"{kind} {name} not found"
    return m.group(1)


def lef_size(text: str, name: str, kind: str = "MACRO") -> tuple[float, float]:
    """(width, height) in um of MACRO (or SITE) `name`."""
    m = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", _block(text, kind, name), re.M)
    assert m, f"{kind} {name} has no SIZE"
    return float(m.group(1)), float(m.group(2))


def lef_macro(text: str, name: str) -> dict:
    """{'size': (w, h), 'site': str|None, 'class': str|None,
        'pins': {pin: {'use': str|None, 'shapes': [(layer, (x0, y0, x1, y1)), ...]}}}"""
    body = _block(text, "MACRO", name)
    pins = {}
    for m in re.finditer(r"^\s*PIN (\S+)\s*$(.*?)^\s*END \1\s*$", body, re.M | re.S):
        use = re.search(r"^\s*USE\s+(\w+)\s*;", m.group(2), re.M)
        shapes, layer = [], None
        for ln in m.group(2).splitlines():
            t = ln.split()
            if t[:1] == ["LAYER"]:
                layer = t[1]
            elif t[:1] == ["RECT"]:
                shapes.append((layer, tuple(float(v) for v in t[1:5])))
        pins[m.group(1)] = {"use": use.group(1) if use else None, "shapes": shapes}
    site = re.search(r"^\s*SITE\s+(\S+)\s*;", body, re.M)
    cls = re.search(r"^\s*CLASS\s+(\w+)", body, re.M)
    return {"size": lef_size(text, name), "site": site.group(1) if site else None,
            "class": cls.group(1) if cls else None, "pins": pins}
