"""Shared by tests/test_pnr_block.py and tests/test_spec.py: run the block flow (make is incremental)
once per session and give the paths of its outputs and make's exit code (a failed step exits non-zero
and leaves no older verdict behind: mk/pnr.mk).

Environment: SLF_PNR_DIR       run folder (default build/pnr)
             SLF_PNR_MAKE_ARGS extra make variables, e.g. "PNR_CELL_DIR=/tmp/x PNR_LIB_DIR=/tmp/x"
"""
import fcntl
import os
import shlex
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))
sys.path.insert(0, str(ROOT / "flow" / "pnr"))

PNR_DIR = Path(os.environ.get("SLF_PNR_DIR", str(ROOT / "build" / "pnr")))
if not PNR_DIR.is_absolute():
    PNR_DIR = ROOT / PNR_DIR
CASES = ROOT / "tests" / "cases"
_ran = {}


def _session() -> str:
    """One id per pytest run: the same in every xdist worker of that run."""
    return os.environ.get("PYTEST_XDIST_TESTRUNUID") or f"pid{os.getpid()}"


def run_make(run_dir: Path, targets: list[str], make_args: list[str] = ()) -> tuple[int, int]:
    """make -k -f mk/pnr.mk TARGETS PNR_DIR=run_dir [make_args], once per pytest run and run folder,
    under a lock (xdist workers share the folder): a later call of the same pytest run gets the first
    one's result. Returns (exit code, start): start is the file time make.log got when make started
    (a file older than that was not written by this make). Output in run_dir/make.log; run_dir/make.rc
    holds "<pytest run id> <exit code> <start>"."""
    run_dir = Path(run_dir)
    args = ["make", "-k", "-f", "mk/pnr.mk", *targets, f"PNR_DIR={run_dir}", *make_args]
    run_dir.mkdir(parents=True, exist_ok=True)
    rc_file = run_dir / "make.rc"
    with open(run_dir.parent / f".{run_dir.name}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        try:
            done = rc_file.read_text().split() if rc_file.exists() else []
            if len(done) == 3 and done[0] == _session():
                return int(done[1]), int(done[2])
            rc_file.unlink(missing_ok=True)
            with open(run_dir / "make.log", "w") as log:
                start = os.fstat(log.fileno()).st_mtime_ns
                rc = subprocess.run(args, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT,
                                    stdin=subprocess.DEVNULL).returncode
            rc_file.write_text(f"{_session()} {rc} {start}\n")
            return rc, start
        finally:
            fcntl.flock(lock, fcntl.LOCK_UN)


def ensure_flow() -> Path:
    """make -k -f mk/pnr.mk block sta; returns the run folder. The verdict files are what the tests
    read (through need()); make's exit code is kept for make_rc()."""
    if "rc" not in _ran:
        _ran["rc"], _ran["start"] = run_make(PNR_DIR, ["block", "sta"],
                                             shlex.split(os.environ.get("SLF_PNR_MAKE_ARGS", "")))
    return PNR_DIR


def make_rc() -> int:
    """Exit code of this run's make of the block flow (ensure_flow() first)."""
    return _ran["rc"]


def make_log_tail(run_dir: Path = PNR_DIR, n: int = 15) -> str:
    log = Path(run_dir) / "make.log"
    return "\n".join(log.read_text().splitlines()[-n:]) if log.exists() else "(no make.log)"


def kv(path: Path) -> dict:
    """key=value verdict file -> dict (repeated keys, like fail=, collect into lists)."""
    out: dict = {}
    for line in Path(path).read_text().splitlines():
        if "=" not in line:
            continue
        k, v = line.split("=", 1)
        if k in out:
            out[k] = (out[k] if isinstance(out[k], list) else [out[k]]) + [v]
        else:
            out[k] = v
    return out


def need(path: Path, run: tuple[int, int] | None = None) -> Path:
    """An output of the flow run `run` ((exit code, start) of run_make; default: ensure_flow's). A
    missing output is a failure of its gate. When make failed, an output older than that make is one
    whose step did not run (an input missing, an earlier step failed) and may be stale: also a failure.
    Either way the reason carries make's exit code and its log's tail."""
    path = Path(path)
    rc, start = run if run is not None else (_ran.get("rc"), _ran.get("start"))
    why = None
    if not path.exists():
        why = "was not written by the flow"
    elif rc and start is not None and path.stat().st_mtime_ns < start:
        why = "predates this make, which failed: its step did not run, so it may be stale"
    if why:
        log = next((p / "make.log" for p in path.parents if (p / "make.log").exists()), PNR_DIR / "make.log")
        raise AssertionError(f"{path} {why} (make exit code {rc}); {log} ends:\n{make_log_tail(log.parent)}")
    return path
