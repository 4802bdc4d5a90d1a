"""Shared by tests/test_ci_*.py: repository paths, the kit's standard-cell LEF, a small LEF reader.

A MACRO is read by flow/signoff/lefcheck.py's reader (SIZE, SITE, CLASS, each PIN's USE and port
shapes); a SITE's SIZE by lef_size. Nothing of the tools' output is read.
"""
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow" / "signoff"))
import lefcheck  # noqa: E402  (its MACRO reader; imports klayout.db, which python3 has here)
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
        'pins': {pin: {'use': str|None, 'shapes': [(layer, (x0, y0, x1, y1)), ...]}}}
    read by the sign-off LEF check's own reader (flow/signoff/lefcheck.py)."""
    mac = lefcheck.read_macro(text, name)
    pins = {pin: {"use": mac["use"].get(pin), "shapes": [(layer, r) for layer, rects in layers.items() for r in rects]}
            for pin, layers in mac["pins"].items()}
    return {"size": mac["size"], "site": mac["site"], "class": mac["class"], "pins": pins}
