"""ngspice in batch mode with the kit's PSP models, one subprocess per deck.

A deck is written into its own work directory beside a copy of the kit's .spiceinit (never into
the repository). Results come back through ``wrdata`` files and ``.meas``/``print`` lines.
"""
from __future__ import annotations

import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from sorouteloop import kit
from sorouteloop.rules import LIB


@dataclass(frozen=True)
class Corner:
    name: str
    lib: str      # section of cornerMOSlv.lib
    vdd: float
    temp: float
    liberty: str  # Liberty file name suffix


CORNERS = {k: Corner(k, **v) for k, v in LIB["corners"].items()}


class SimError(RuntimeError):
    """ngspice failed (no convergence, missing model, timeout): the message says which deck."""


def corner(name: str) -> Corner:
    if name not in CORNERS:
        raise SimError(f"unknown corner {name!r} (known: {', '.join(CORNERS)})")
    return CORNERS[name]


def header(c: Corner) -> str:
    """Model library, temperature and options for a deck at corner ``c``."""
    models = kit.models_dir() / "cornerMOSlv.lib"
    return "\n".join([
        f".lib {models} {c.lib}",
        f".temp {c.temp:g}",
        ".option reltol=1e-3 abstol=1e-12 vntol=1e-6 method=gear",
    ])


# ngspice loads OSDI devices with its own OpenMP team (num_threads, default 2) whatever
# OMP_NUM_THREADS says; on these small decks the second thread mostly spins: 1.6x the CPU time for
# the same wall time, which halves throughput when one simulation already runs per core.
THREADS_LINE = "set num_threads=1"


def write_spiceinit(work: Path) -> Path:
    """The kit's .spiceinit beside the deck (a copy, outside the repo), plus THREADS_LINE."""
    path = Path(work) / ".spiceinit"
    path.write_text(kit.spiceinit().read_text().rstrip("\n") + f"\n\n* sorouteloop\n{THREADS_LINE}\n")
    return path


def run(deck: str, work: Path, name: str = "deck", timeout: float = 600) -> str:
    """Run ``deck`` in ``work``; return ngspice's stdout. Raises SimError on failure."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    write_spiceinit(work)
    path = work / f"{name}.cir"
    path.write_text(deck)
    try:
        proc = subprocess.run([kit.tool("ngspice"), "-b", path.name], cwd=work, capture_output=True,
                              text=True, env=kit.env(), timeout=timeout, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired as exc:
        raise SimError(f"ngspice timed out after {timeout:.0f} s on {path}") from exc
    out = proc.stdout + proc.stderr
    (work / f"{name}.log").write_text(out)
    fatal = re.search(r"(Error:.*|doAnalyses:.*|Timestep too small.*|no such vector.*|"
                      r"Could not find.*|unknown subckt.*)", out, re.I)
    if proc.returncode != 0 or fatal:
        why = fatal.group(1) if fatal else f"exit {proc.returncode}"
        raise SimError(f"ngspice failed on {path}: {why.strip()[:200]}")
    return out


def read_wrdata(path: Path, names: list[str]) -> dict[str, np.ndarray]:
    """Columns of a ``wrdata`` file (pairs of x, y per vector) as {'time': ..., name: ...}."""
    data = np.loadtxt(path, ndmin=2)
    out = {"time": data[:, 0]}
    for i, n in enumerate(names):
        out[n] = data[:, 2 * i + 1]
    return out


def measures(stdout: str) -> dict[str, float]:
    """``.meas`` results from stdout (``name = value``); failed measures are left out."""
    res = {}
    for m in re.finditer(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", stdout, re.M):
        try:
            res[m.group(1).lower()] = float(m.group(2))
        except ValueError:
            pass
    return res
