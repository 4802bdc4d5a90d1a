"""View gates (flow/signoff): LEF pins and SIZE vs the GDS, Magic's reading of our .mag vs our GDS,
and the XOR guard (no cell of ours equals a sky130_fd_sc_hd cell) with its self-test on a kit cell."""
import os
import subprocess

import pytest

from signoff_common import CELLS, KLAYOUT_PY, ROOT, RUN_ROOT, ensure_cells, run_signoff, short, verdict

RUN = RUN_ROOT / "views"
KIT = "/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"


@pytest.fixture(scope="module")
def views():
    ensure_cells()
    run_signoff("views", RUN / "views")
    run_signoff("xor", RUN / "xor")
    return RUN


@pytest.mark.parametrize("cell", CELLS)
def test_lef_matches_layout(views, cell):
    v = verdict(views / "views" / f"{cell}.json")
    assert v["lefcheck"]["pass"], short(v["lefcheck"])


@pytest.mark.parametrize("cell", CELLS)
def test_magic_view_matches_gds(views, cell):
    v = verdict(views / "views" / f"{cell}.json")
    assert v["magview"]["pass"], short({k: v["magview"].get(k) for k in ("errors", "must", "labels")})


def test_xor_guard_no_kit_copy(views):
    v = verdict(views / "xor" / "xor.json")
    assert v["pass"], short(v)
    assert {c["cell"] for c in v["cells"]} == set(CELLS) and v["kit_cells"] > 400
    assert v["threshold"] == 0.2 and not v["copies"], short(v)


# A kit cell (read at run time from the kit under $PDK_ROOT, written to tmp, never committed),
# renamed, moved and mirrored in x, optionally with one shape moved: the largest shape of the
# layer that does not span the cell (rails stay) is moved right by MOVE_DBU.
SELFTEST = r'''
import sys, klayout.db as db
kit, name, out, layer, move = sys.argv[1:6]
ly = db.Layout(); ly.read(kit)
src = ly.cell(name)
new = db.Layout(); new.dbu = ly.dbu
top = new.create_cell("notakitname")
inner = new.create_cell("inner")
inner.copy_tree(src)
moved = None
if layer != "-":
    l, d = (int(x) for x in layer.split("/"))
    li = new.find_layer(l, d)
    w = inner.bbox().width()
    shapes = [s for s in inner.shapes(li).each() if s.bbox().width() < 0.9 * w]
    s = max(shapes, key=lambda s: (s.area(), s.bbox().left, s.bbox().bottom))
    moved = s.bbox()
    s.transform(db.Trans(int(move), 0))
top.insert(db.CellInstArray(inner.cell_index(), db.Trans(db.Trans.M90, 12345, -6780)))
new.write(out)
print(moved)
'''
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds")
MOVE_DBU = 200


def kit_copy_verdict(tmp_path, kit_cell, layer="-"):
    g = tmp_path / "copy.gds"
    p = subprocess.run([KLAYOUT_PY, "-c", SELFTEST, KIT, kit_cell, str(g), layer, str(MOVE_DBU)],
                       check=True, capture_output=True, text=True)
    out = tmp_path / "xor.json"
    subprocess.run([KLAYOUT_PY, str(ROOT / "flow/signoff/xor_guard.py"), "--gds", str(g), "--out", str(out)],
                   cwd=ROOT, capture_output=True)
    return verdict(out), p.stdout.strip()


@pytest.mark.parametrize("kit_cell", ["sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__tapvpwrvgnd_1"])
def test_xor_guard_finds_kit_cell_copy(tmp_path, kit_cell):
    """A renamed, moved and mirrored kit cell is found as a copy of itself (f = 0)."""
    v, _ = kit_copy_verdict(tmp_path, kit_cell)
    assert v["pass"] is False
    pairs = {p["kit_cell"]: p for p in v["copies"]}
    assert pairs.get(kit_cell, {}).get("fraction") == 0, short(v["copies"])
    # found only through a bounding-box alignment (the copy is moved); a cell symmetric in x
    # (the tap) already matches in R0
    assert pairs[kit_cell]["placement"] != "origin", short(v["copies"])


@pytest.mark.parametrize("layer", ["65/20", "66/20", "68/20"])
def test_xor_guard_finds_kit_cell_with_one_shape_moved(tmp_path, layer):
    """A renamed, moved, mirrored dfxtp_1 with one diffusion / poly / met1 shape moved 0.2 um is
    still a copy (an exact-equality guard let it through: its layer areas are unchanged)."""
    v, moved = kit_copy_verdict(tmp_path, "sky130_fd_sc_hd__dfxtp_1", layer)
    assert moved != "None", "no shape moved"
    assert v["pass"] is False, short(v)
    pairs = {p["kit_cell"]: p for p in v["copies"]}
    f = pairs.get("sky130_fd_sc_hd__dfxtp_1", {}).get("fraction")
    assert f is not None and 0 < f <= v["threshold"], short(v["copies"])
