"""Cell area: drawn width x the double-height row pair."""
from __future__ import annotations

from sorouteloop.layout.geom import CELL_H, CellDraw


def area_um2(cd: CellDraw) -> float:
    return round(cd.width * CELL_H, 4)
