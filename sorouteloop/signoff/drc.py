"""Kit DRC sign-off: the kit's run_drc.py (full deck, --no_density) and a count from its report."""
from __future__ import annotations

import os
import signal
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from sorouteloop import kit


CRASH_RETRIES = 2
HANG_S = 600    # a small structure takes 12-60 s; a KLayout worker that spins past this has hung
# KLayout 0.30.8 crashes (signal 11, a race in the compound-operation cache; KLayout issue #1907
# "iHP DRC causes segfaults randomly") in about half of the threaded runs of the kit's
# sg13g2_maximal deck on our abutment array. One thread never crashed and costs no time on cells
# (41-48 s vs 40-51 s on the array, 8 cores). The runner's --density_thr sets the deck's threads.
DRC_THREADS = 1


def _run_killable(cmd: list[str]) -> str:
    """Run the kit runner in its own process group; a run past HANG_S (KLayout's threaded deck
    has been seen to livelock under load, spinning every core) is killed with its children and
    counts as a crash."""
    proc = subprocess.Popen(cmd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                            env=kit.env(), start_new_session=True)
    try:
        return proc.communicate(timeout=HANG_S)[0]
    except subprocess.TimeoutExpired:
        os.killpg(proc.pid, signal.SIGKILL)
        return proc.communicate()[0] + f"\nTraceback: killed after {HANG_S} s (hung)\n"
    except BaseException:  # stopped (Ctrl-C, SIGTERM): take the runner's children along
        os.killpg(proc.pid, signal.SIGKILL)
        raise


@dataclass
class DrcResult:
    gds: Path
    top: str
    errors: int
    by_rule: dict[str, int] = field(default_factory=dict)
    report: Path | None = None

    @property
    def clean(self) -> bool:
        return self.errors == 0

    def summary(self) -> str:
        rules = ", ".join(f"{r}: {n}" for r, n in sorted(self.by_rule.items()))
        return f"{self.top}: {self.errors} DRC error(s)" + (f" ({rules})" if rules else "")


def count_lyrdb(path: Path) -> dict[str, int]:
    """Items per rule in a KLayout report database."""
    import klayout.rdb as rdb

    db = rdb.ReportDatabase("drc")
    db.load(str(path))
    counts: dict[str, int] = {}
    for item in db.each_item():
        cat = db.category_by_id(item.category_id()).name()
        counts[cat] = counts.get(cat, 0) + 1
    return counts


def run(gds: Path, top: str, run_dir: Path, mode: str = "full") -> DrcResult:
    """Run the kit's DRC on ``gds`` (top cell ``top``) into ``run_dir``; count the report's items.

    The runner exits 1 on violations: the count from the report is what decides, and a run that
    writes no report is an error, never a pass. A run that crashes or hangs (KLayout, see
    DRC_THREADS) is repeated, never counted."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    cmd = [kit.klayout_python(), str(kit.drc_runner()), f"--path={gds}", f"--topcell={top}",
           "--no_density", f"--density_thr={DRC_THREADS}", f"--run_dir={run_dir}"]
    for attempt in range(1, CRASH_RETRIES + 2):
        for old in run_dir.glob("*.lyrdb"):  # a stale report must never count
            old.unlink()
        log = _run_killable(cmd)
        (run_dir / "run_drc.log").write_text(log)
        crashed = "Traceback" in log
        reports = sorted(run_dir.glob(f"*_{top}_{mode}.lyrdb"))
        if reports and not crashed:
            by_rule = count_lyrdb(reports[-1])
            return DrcResult(Path(gds), top, sum(by_rule.values()), by_rule, reports[-1])
    lines = log.strip().splitlines()
    tail = [ln for ln in lines if "Signal number" in ln or "exit status" in ln or "killed after" in ln]
    tail = tail[-2:] or lines[-2:]
    raise RuntimeError(f"kit DRC did not finish for {top} ({attempt} tries, log {run_dir}/run_drc.log): "
                       + " | ".join(t[-200:] for t in tail))
