"""One candidate, end to end: draw -> rule check -> Magic DRC + R/C extraction -> ngspice -> scores.

Stages (timed): draw (generator + rule table), magic (DRC of [tap | cell | tap] and R+C extraction in
one Magic run), simulate (three ngspice runs, see score/toggle.py). In ``schematic`` mode the
hand-written schematic replaces the extraction (no parasitics); drawing and the DRC still run, so
the two modes search the same feasible space.
"""
from __future__ import annotations

import os
import re
import shutil
import time
from dataclasses import asdict, dataclass, field
from pathlib import Path

from sorouteloop import schematics
from sorouteloop.extract import magic
from sorouteloop.layout import cells
from sorouteloop.rules import RuleError
from sorouteloop.score import area, bench, toggle
from sorouteloop.signoff import assemble, lvs
from sorouteloop.simulate.ngspice import SimError

MODES = ("layout", "schematic")
# objective name -> optuna direction (one source of truth for the loop, the plots and the reports)
DIRECTIONS = {"toggle_ghz": "maximize", "energy_fj": "minimize", "area_um2": "minimize",
              "glitch_reduction": "maximize"}
OBJECTIVES = {k: DIRECTIONS[k] for k in ("toggle_ghz", "energy_fj", "area_um2")}  # every cell


def objectives(cell: str) -> dict[str, str]:
    """The cell's objectives: the common three plus its bench's extra scores (the receiver's
    glitch reduction)."""
    return {**OBJECTIVES, **{k: DIRECTIONS[k] for k in bench.for_cell(cell).extra}}


def glitch_reduction(net: Path, top: str, work: Path, corners: tuple[str, ...] = ("typ",)) -> dict[str, float]:
    """The crosstalk study's glitch score (score/glitch.py) with this candidate's netlist as the
    receiver, per corner: the fraction of VDD by which the receiver keeps the coupled track's
    glitch off its output (1 - glitch / VDD)."""
    from sorouteloop.extract.magic import subckt_ports
    from sorouteloop.score import glitch
    from sorouteloop.simulate.crosstalk.bench import Cell, device_area_um2
    try:
        rx = Cell(top, subckt_ports(net, top), Path(net).resolve(), device_area_um2(Path(net).read_text()))
        return {c: round(float(glitch.score(corner=c, work=Path(work) / c, receiver=rx).reduction), 4)
                for c in corners}
    except (SimError, RuntimeError, ValueError) as exc:
        raise CandidateError("glitch", str(exc)) from None


class CandidateError(RuntimeError):
    """A candidate failed in one stage; ``stage`` and the message are recorded with the trial."""

    def __init__(self, stage: str, reason: str):
        super().__init__(f"{stage}: {reason}")
        self.stage, self.reason = stage, reason


@dataclass
class Evaluation:
    values: dict[str, float]          # OBJECTIVES
    slow_margin_v: float              # constraint: >= 0 holds
    settle_ps: tuple[float, float]
    toggle_bounded: bool
    seconds: dict[str, float] = field(default_factory=dict)
    glitch_by_corner: dict[str, float] = field(default_factory=dict)   # receiver: every corner's score

    def attrs(self) -> dict:
        return asdict(self)


def _magic_script(gds: Path, top: str, out: str) -> str:
    return "\n".join([
        f"gds read {gds.resolve()}", f"load {top}", f"flatten {top}__flat", f"load {top}__flat",
        "select top cell",
        "drc style drc(full)", "drc check", "drc catchup",
        'puts "SOROUTELOOP_DRC [drc list count total]"',
        "extract do local", "extract do capacitance", "extract do coupling", "extract do resistance",
        "extract all", "ext2spice lvs", "ext2spice cthresh 0.01", "ext2spice rthresh 1",
        "extresist tolerance 10", "extresist all", "ext2spice extresist on", f"ext2spice -o {out}"])


def check_and_extract(gds: Path, top: str, work: Path) -> Path:
    """Magic DRC count (must be 0) and R+C extraction in one Magic run (one start, one GDS read)."""
    out = work / f"{top}.rc.spice"
    log = magic.run_script(_magic_script(gds, top, out.name), work)
    m = re.search(r"SOROUTELOOP_DRC (\d+)", log)
    if not m:
        raise CandidateError("magic", f"Magic DRC gave no count (log {work}/magic.log)")
    if int(m.group(1)):
        raise CandidateError("drc", f"Magic DRC: {m.group(1)} error tile(s) on {top}")
    if not out.exists() or "nothing here to extract" in log:
        raise CandidateError("extract", f"Magic extracted nothing from {top} (log {work}/magic.log)")
    out.write_text(re.sub(rf"\b{re.escape(top)}__flat\b", top, out.read_text()))
    return out


def schematic_netlist(cell: str, p, work: Path) -> tuple[Path, str]:
    text, top = schematics.tapped(cell, p)
    path = work / f"{top}.schematic.spice"
    path.write_text(lvs.cdl_to_spice_x(text))
    return path, top


def evaluate(cell: str, values: dict, work: Path, mode: str = "layout", keep: bool = False) -> Evaluation:
    """Score one candidate; raises CandidateError(stage, reason). ``work`` is removed on success
    unless ``keep``."""
    if mode not in MODES:
        raise ValueError(f"mode {mode!r} not in {MODES}")
    # one evaluation = one core: ngspice's OpenMP threads only spin against the other workers
    os.environ.setdefault("OMP_NUM_THREADS", "1")
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    secs: dict[str, float] = {}
    t = time.perf_counter()
    try:
        p = cells.params(cell, **values)
        p.check()
        cd = cells.spec(cell).draw(cell, p)
    except RuleError as exc:
        raise CandidateError("rules", str(exc)) from None
    lib, top, _ = assemble.between_taps(cell, cd)
    gds = work / f"{top}.gds"
    lib.write_gds(str(gds))
    secs["draw"] = time.perf_counter() - t
    t = time.perf_counter()
    try:
        net = check_and_extract(gds, top, work / "magic")
    except RuntimeError as exc:  # timeouts of the tool itself
        if isinstance(exc, CandidateError):
            raise
        raise CandidateError("magic", str(exc)) from None
    if mode == "schematic":
        net, top = schematic_netlist(cell, p, work)
    secs["magic"] = time.perf_counter() - t
    t = time.perf_counter()
    b = bench.for_cell(cell)
    try:
        s = toggle.score(net, top, b, work / "sim")
    except (SimError, toggle.ScoreError) as exc:
        raise CandidateError("simulate", str(exc)) from None
    glitch = glitch_reduction(net, top, work / "glitch", b.extra_corners) if "glitch_reduction" in b.extra else {}
    extra = {"glitch_reduction": min(glitch.values())} if glitch else {}
    secs["simulate"] = time.perf_counter() - t
    if not keep:
        shutil.rmtree(work, ignore_errors=True)
    return Evaluation({"toggle_ghz": s.toggle_ghz, "energy_fj": s.energy_fj, "area_um2": area.area_um2(cd), **extra},
                      s.slow_margin_v, s.settle_ps, s.toggle_bounded,
                      {k: round(v, 3) for k, v in secs.items()}, glitch)
