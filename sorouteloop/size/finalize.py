"""Finalists through the kit's sign-off checks, the chosen point written back, the cell re-signed-off.

Finalists (best-ranked front points) get the kit KLayout DRC and both LVS runs on
[tap | cell | tap]. The first clean one is chosen. It is written to params/<cell>.json only when the
committed point does not dominate it; the cell and the abutment array are then signed off again,
and the old file is put back if that fails.
"""
from __future__ import annotations

import json
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from sorouteloop import schematics
from sorouteloop.layout import cells
from sorouteloop.layout.cells import PARAMS_DIR
from sorouteloop.signoff import assemble, drc, lvs
from sorouteloop.signoff import run as signoff
from sorouteloop.size import pareto
from sorouteloop.size.results import Point

FINALISTS = 3


@dataclass
class Finalist:
    point: Point
    checks: dict[str, str] = field(default_factory=dict)

    @property
    def clean(self) -> bool:
        return bool(self.checks) and all(v == "ok" for v in self.checks.values())


def kit_checks(cell: str, pt: Point, work: Path) -> Finalist:
    f = Finalist(pt)
    try:
        p = cells.params(cell, **pt.params)
        lib, top, _ = assemble.between_taps(cell, cells.spec(cell).draw(cell, p))
        work.mkdir(parents=True, exist_ok=True)
        gds = work / f"{top}.gds"
        lib.write_gds(str(gds))
        r = drc.run(gds, top, work / "drc")
        f.checks["kit_drc"] = "ok" if r.clean else r.summary()
        sch, _ = schematics.tapped(cell, p)
        for res in lvs.both(gds, top, sch, work / "lvs"):
            f.checks[f"lvs_{res.tool}"] = "ok" if res.match else res.summary()
    except Exception as exc:  # a crashed check is a failed check, with its reason
        f.checks["error"] = f"{type(exc).__name__}: {exc}"
    return f


def finalists(cell: str, ranked: list[Point], work: Path, n: int = FINALISTS) -> list[Finalist]:
    picks = ranked[:n]
    with ThreadPoolExecutor(max_workers=max(1, len(picks))) as ex:
        return list(ex.map(lambda pt: kit_checks(cell, pt, work / f"t{pt.number:05d}"), picks))


@dataclass
class WriteBack:
    written: bool
    reason: str
    before: dict
    after: dict
    signoff: dict[str, str] = field(default_factory=dict)


def write_back(cell: str, chosen: Point, base: Point | None, work: Path, dry: bool = False) -> WriteBack:
    path = PARAMS_DIR / f"{cell}.json"
    old_text = path.read_text() if path.exists() else None
    before = json.loads(old_text) if old_text else {}
    current = cells.params(cell)
    after = {**before, **{k: v for k, v in chosen.params.items()}}
    if all(getattr(current, k) == v for k, v in chosen.params.items()):
        return WriteBack(False, "the chosen point is the committed one", before, after)
    if base is not None and pareto.dominates(pareto.as_min(base.values), pareto.as_min(chosen.values)):
        return WriteBack(False, "the committed point dominates the chosen one: kept", before, after)
    if dry:
        return WriteBack(False, "not written (--no-write)", before, after)
    path.write_text(json.dumps(after) + "\n")
    reps = [signoff.check_cell(cell, work / "signoff"), signoff.check_array(list(cells.CELLS), work / "signoff")]
    checks = {f"{r.cell}:{k}": v for r in reps for k, v in r.checks.items()}
    if all(r.ok for r in reps):
        return WriteBack(True, "written and signed off", before, after, checks)
    if old_text is None:
        path.unlink()
    else:
        path.write_text(old_text)
    return WriteBack(False, "sign-off failed with the new point: committed file restored", before, after, checks)
