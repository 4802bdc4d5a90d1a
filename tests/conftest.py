"""Shared pytest set-up: repository paths, the slf binary (built by `make`) and the cells' data.

Every test's cell list comes from the cells' data (flow/cells.py, imported here as cell_data):
GENERATED are the cells `slf cell` makes (cell.yaml `generated: true`), in build order."""
import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SLF = ROOT / "build" / "bin" / "slf"
sys.path.insert(0, str(ROOT / "flow"))
import cells as cell_data  # noqa: E402  (flow/cells.py)

GENERATED = cell_data.names(generated=True)


def load_file(name: str, path):
    """Import a file under a private module name (no sys.path entries left behind)."""
    import importlib.util
    spec = importlib.util.spec_from_file_location(name, path)
    mod = importlib.util.module_from_spec(spec)
    sys.modules[name] = mod
    spec.loader.exec_module(mod)
    return mod


@pytest.fixture(scope="session")
def slf():
    if not SLF.exists():
        subprocess.run(["make", "-C", str(ROOT), "slf"], check=True)
    return str(SLF)


@pytest.fixture(scope="session")
def root():
    return ROOT


def pytest_report_header(config):
    return f"slicefabric root: {ROOT}; PDK_ROOT={os.environ.get('PDK_ROOT', '(unset)')}"
