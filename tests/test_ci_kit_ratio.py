"""Kit-cell sizes and area ratios stated in the documents agree with the LEF files.

Read from the text: every "`sky130_fd_sc_hd__X` is W x H um = A um2" in a committed Markdown file
(W and H must be the kit LEF's SIZE of X, A their product to the printed digits); in
cells/detff/README.md the detff's own "N sites, W um x H um = **A um2**" (against cells/detff/detff.lef
and the site width), every other "A um2" figure there (the detff's or dfxtp_1's area), and the
statement "the detff takes **R x** its area" of dfxtp_1 (R = detff area / dfxtp_1 area, to the
printed digits). Damaged copies of the README text (the old 8.28 um width, a ratio or an area one
digit off) must fail for that figure.
"""
import re

import pytest

from ci_common import ROOT, kit_lef, lef_size, replace_once

README = ROOT / "cells" / "detff" / "README.md"
KIT_CELL = "sky130_fd_sc_hd__dfxtp_1"
NUM = r"(\d+(?:\.\d+)?)"
KIT_SIZE_RE = re.compile(r"`(sky130_fd_sc_hd__\w+)`\s+is\s+%s\s+x\s+%s\s+um\s+=\s+%s\s+um2" % (NUM, NUM, NUM))
OWN_SIZE_RE = re.compile(r"(\d+)\s+sites,\s+%s\s+um\s+x\s+%s\s+um\s+=\s+\*\*%s\s+um2\*\*" % (NUM, NUM, NUM))
RATIO_RE = re.compile(r"takes\s+\*\*%s\s*x\*\*\s+its\s+area" % NUM)
AREA_RE = re.compile(r"%s\s+um2\b" % NUM)


def printed(value: float, text: str) -> bool:
    """`text` is `value` rounded to the digits `text` prints."""
    digits = len(text.split(".")[1]) if "." in text else 0
    return f"{value:.{digits}f}" == text


def kit_statements_errors(text: str, where: str, kit_text: str) -> list[str]:
    errors = []
    for m in KIT_SIZE_RE.finditer(text):
        cell, w, h, a = m.groups()
        kw, kh = lef_size(kit_text, cell)
        if (float(w), float(h)) != (kw, kh):
            errors.append(f"{where}: {cell} stated {w} x {h} um, kit LEF SIZE {kw} BY {kh}")
        if not printed(kw * kh, a):
            errors.append(f"{where}: {cell} stated {a} um2, kit LEF area {kw * kh:.4f} um2")
    return errors


def readme_errors(text: str, kit_text: str) -> list[str]:
    """Every kit and detff size, area and ratio figure the detff README states, against the LEFs."""
    errors = kit_statements_errors(text, "cells/detff/README.md", kit_text)
    own_lef = (ROOT / "cells" / "detff" / "detff.lef").read_text()
    w, h = lef_size(own_lef, "detff")
    site_w, _ = lef_size((ROOT / "cells" / "slf_site.lef").read_text(), "slf_site", "SITE")
    kw, kh = lef_size(kit_text, KIT_CELL)
    own = OWN_SIZE_RE.findall(text)
    if not own:
        errors.append("the detff size statement (N sites, W um x H um = **A um2**) is missing")
    for sites, sw, sh, sa in own:
        if abs(int(sites) * site_w - w) > 1e-9 or (float(sw), float(sh)) != (w, h) or not printed(w * h, sa):
            errors.append(f"detff stated {sites} sites, {sw} x {sh} um = {sa} um2; LEF SIZE {w} BY {h} "
                          f"({w / site_w:g} sites of {site_w})")
    areas = {f"{w * h:.2f}", f"{kw * kh:.2f}"}
    for a in AREA_RE.findall(text):
        if not any(printed(float(x), a) for x in areas):
            errors.append(f"an area of {a} um2 is neither detff's ({w * h:.4f}) nor {KIT_CELL}'s ({kw * kh:.4f})")
    ratios = RATIO_RE.findall(text)
    if len(ratios) != 1:
        errors.append(f"expected one 'takes **R x** its area' statement, found {len(ratios)}")
    for r in ratios:
        if not printed(w * h / (kw * kh), r):
            errors.append(f"ratio stated {r}x; detff / {KIT_CELL} area = {w * h / (kw * kh):.4f}")
    return errors


def test_detff_readme_ratio_against_kit_lef():
    text = README.read_text()
    assert KIT_CELL in text and RATIO_RE.search(text), "the README's comparison with dfxtp_1 is missing"
    assert readme_errors(text, kit_lef().read_text()) == []


def test_kit_sizes_in_every_document():
    kit = kit_lef().read_text()
    docs = [p for p in ROOT.rglob("*.md") if "build" not in p.relative_to(ROOT).parts]
    assert README in docs
    errors = [e for p in docs for e in kit_statements_errors(p.read_text(), str(p.relative_to(ROOT)), kit)]
    assert errors == []


@pytest.mark.parametrize("old,new,reason", [
    ("is\n  7.36 x 2.72 um = 20.02 um2", "is\n  8.28 x 2.72 um = 22.5 um2", "kit LEF SIZE 7.36 BY 2.72"),
    ("7.36 x 2.72 um = 20.02 um2", "7.36 x 2.72 um = 20.03 um2", "kit LEF area 20.0192"),
    ("takes **0.875x**", "takes **0.874x**", "ratio stated 0.874x"),
    ("takes **0.875x**", "takes **0.876x**", "ratio stated 0.876x"),
    ("= **17.52 um2**", "= **17.53 um2**", "detff stated 16 sites"),
    ("16 sites, 17.52 um2", "16 sites, 17.62 um2", "an area of 17.62 um2"),
    ("16 sites, 7.36 um x", "15 sites, 7.36 um x", "detff stated 15 sites"),
])
def test_damaged_readme_fails(old, new, reason):
    errors = readme_errors(replace_once(README.read_text(), old, new), kit_lef().read_text())
    assert errors and any(reason in e for e in errors), errors
