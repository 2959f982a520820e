"""Finalists through the kit's sign-off checks, the chosen point written back, the cell re-signed-off.

Finalists (best-ranked front points) get the kit KLayout DRC on [tap | cell | tap] and on the
abutment array with the candidate in it (the loop's Magic DRC sees the cell between taps only), and
both LVS runs. The first clean one is chosen. It is written to params/<cell>.json only when the
committed point does not dominate it; the cell and the abutment array are then signed off again,
and the old file is put back if that fails (an array failure the committed library shows as well
is reported, not blamed on the new point).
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
        return bool(self.checks) and all(v.startswith("ok") for v in self.checks.values())


def array_drc(cell: str, cd, work: Path) -> drc.DrcResult:
    """Kit DRC of the abutment array with ``cd`` for ``cell`` (None: the committed drawing)."""
    lib, top = assemble.abutment_array([n for n in cells.CELLS if n != assemble.TAP],
                                       {cell: cd} if cd is not None else None)
    work.mkdir(parents=True, exist_ok=True)
    gds = work / f"{top}.gds"
    lib.write_gds(str(gds))
    return drc.run(gds, top, work)


def kit_checks(cell: str, pt: Point, work: Path, array_before: drc.DrcResult | None = None) -> Finalist:
    """Kit DRC between taps and in the abutment array, KLayout and Netgen LVS. An array result
    equal to the committed library's (``array_before``) is another cell's failure: reported, passed."""
    f = Finalist(pt)
    try:
        p = cells.params(cell, **pt.params)
        cd = cells.spec(cell).draw(cell, p)
        lib, top, _ = assemble.between_taps(cell, cd)
        work.mkdir(parents=True, exist_ok=True)
        gds = work / f"{top}.gds"
        lib.write_gds(str(gds))
        r = drc.run(gds, top, work / "drc")
        f.checks["kit_drc"] = "ok" if r.clean else r.summary()
        r = array_drc(cell, cd, work / "array_drc")
        f.checks["kit_drc_array"] = ("ok" if r.clean else f"ok (the committed library's own: {r.summary()})"
                                     if array_before is not None and r.by_rule == array_before.by_rule
                                     else r.summary())
        sch, _ = schematics.tapped(cell, p)
        for res in lvs.both(gds, top, sch, work / "lvs"):
            f.checks[f"lvs_{res.tool}"] = "ok" if res.match else res.summary()
    except Exception as exc:  # a crashed check is a failed check, with its reason
        f.checks["error"] = f"{type(exc).__name__}: {exc}"
    return f


def finalists(cell: str, ranked: list[Point], work: Path, n: int = FINALISTS) -> list[Finalist]:
    picks = ranked[:n]
    before = array_drc(cell, None, work / "array_committed")
    with ThreadPoolExecutor(max_workers=max(1, len(picks))) as ex:
        return list(ex.map(lambda pt: kit_checks(cell, pt, work / f"t{pt.number:05d}", before), picks))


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
    names = list(cells.CELLS)
    array_before = signoff.check_array(names, work / "signoff_before")  # the committed library
    path.write_text(json.dumps(after) + "\n")
    rep = signoff.check_cell(cell, work / "signoff")
    array = signoff.check_array(names, work / "signoff")
    checks = {f"{r.cell}:{k}": v for r in (rep, array) for k, v in r.checks.items()}
    # an array failure that the committed library has as well is another cell's, not this point's
    array_ok = array.ok or array.checks == array_before.checks
    if rep.ok and array_ok:
        note = "" if array.ok else f" (abutment array fails as before the write: {array.checks})"
        return WriteBack(True, "written and signed off" + note, before, after, checks)
    if old_text is None:
        path.unlink()
    else:
        path.write_text(old_text)
    return WriteBack(False, "sign-off failed with the new point: committed file restored", before, after, checks)
