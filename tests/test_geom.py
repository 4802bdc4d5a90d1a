"""The geometry core and its writers: unit tests, byte-stable output, the CLI's handling of bad input,
and the committed LEF views against the regenerated ones."""
import hashlib
import os
import pathlib
import subprocess

import pytest

from conftest import GENERATED, ROOT

CELLS = GENERATED   # every cell `slf cell` makes, from the cells' data (flow/cells.py)


def run(args, **kw):
    return subprocess.run(args, capture_output=True, text=True, **kw)


def test_unit(root):
    exe = root / "build" / "cmake" / "slf_unit"
    if not exe.exists():
        subprocess.run(["make", "-C", str(root), "slf"], check=True)
    r = run([str(exe)])
    assert r.returncode == 0, r.stdout + r.stderr
    assert r.stdout.strip().endswith("0 failed")


@pytest.mark.parametrize("cell", CELLS)
def test_two_runs_identical_bytes(slf, tmp_path, cell):
    digests = []
    for k in range(2):
        out = tmp_path / f"run{k}"
        r = run([slf, "cell", cell, "--out", str(out)])
        assert r.returncode == 0, r.stderr
        files = sorted(out.iterdir())
        assert [f.name for f in files] == sorted([f"{cell}.gds", f"{cell}.lef", f"{cell}.mag"])
        digests.append({f.name: hashlib.sha256(f.read_bytes()).hexdigest() for f in files})
    assert digests[0] == digests[1]


@pytest.mark.parametrize("cell", CELLS)
def test_committed_lef_matches_regenerated(slf, tmp_path, cell):
    committed = ROOT / "cells" / cell / f"{cell}.lef"
    r = run([slf, "cell", cell, "--out", str(tmp_path)])
    assert r.returncode == 0, r.stderr
    assert committed.exists(), f"{committed} is not committed"
    assert (tmp_path / f"{cell}.lef").read_text() == committed.read_text(), \
        f"{committed} differs from the generator's LEF: regenerate with `make lef`"


def test_committed_site_lef(slf, tmp_path):
    r = run([slf, "site", "--out", str(tmp_path)])
    assert r.returncode == 0, r.stderr
    assert (tmp_path / "slf_site.lef").read_text() == (ROOT / "cells" / "slf_site.lef").read_text()


def test_help(slf):
    r = run([slf, "--help"])
    assert r.returncode == 0 and "cell NAME --out DIR" in r.stdout
    r = run([slf, "cell", "--help"])
    assert r.returncode == 0 and "GDS, Magic .mag and LEF" in r.stdout


def one_line_error(r):
    assert r.returncode != 0
    lines = r.stderr.strip().splitlines()
    assert len(lines) == 1, r.stderr
    return lines[0]


def test_unknown_cell(slf, tmp_path):
    out = tmp_path / "o"
    line = one_line_error(run([slf, "cell", "nosuchcell", "--out", str(out)]))
    assert "unknown cell 'nosuchcell'" in line
    assert not out.exists()


@pytest.mark.parametrize("how", ["flag", "env"])
def test_unknown_kit(slf, tmp_path, how):
    out = tmp_path / "o"
    env = dict(os.environ)
    args = [slf, "cell", "detff", "--out", str(out)]
    if how == "flag":
        args += ["--pdk", "nokit"]
    else:
        env["PDK"] = "nokit"
    line = one_line_error(run(args, env=env))
    assert "unknown process kit 'nokit'" in line
    assert not out.exists()


def test_unwritable_out(slf, tmp_path):
    blocker = tmp_path / "file"
    blocker.write_text("x")
    line = one_line_error(run([slf, "cell", "detff", "--out", str(blocker / "sub")]))
    assert str(blocker / "sub") in line and "when writing cell detff" in line
    ro = tmp_path / "ro"
    ro.mkdir()
    ro.chmod(0o555)
    try:
        r = run([slf, "cell", "detff", "--out", str(ro)])
        if os.geteuid() != 0:  # root writes anyway; the blocker case above covers it
            line = one_line_error(r)
            assert "detff" in line
            assert list(ro.iterdir()) == []
    finally:
        ro.chmod(0o755)


def test_no_half_written_output(slf, tmp_path):
    # the .mag name is taken by a directory: the GDS and LEF must not be left behind
    out = tmp_path / "o"
    (out / "detff.mag").mkdir(parents=True)
    line = one_line_error(run([slf, "cell", "detff", "--out", str(out)]))
    assert "detff.mag" in line
    assert sorted(p.name for p in out.iterdir()) == ["detff.mag"]


def test_tap_spacing_in_spec(slf):
    import yaml
    r = run([slf, "spec", "tap"])
    assert r.returncode == 0
    got = yaml.safe_load(r.stdout)
    spec = yaml.safe_load((ROOT / "spec" / "slicefabric.yaml").read_text())
    tap = spec["taps"] if "taps" in spec else spec
    assert got["tap_spacing_sites"] == 65
    assert tap["tap_spacing_sites"] == got["tap_spacing_sites"]
    assert abs(tap["tap_spacing_um"] - got["tap_spacing_um"]) < 1e-9
