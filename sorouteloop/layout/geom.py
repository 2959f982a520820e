"""gdstk drawing primitives on the kit's layers, in um, snapped to the grid.

A ``CellDraw`` wraps one gdstk cell and records pins (net -> [(layer, box)]) for the views.
Coordinates of a double-height cell can be given per half row: half 0 is the lower row (y up from
the lower VSS rail), half 1 the upper row mirrored about the middle VDD rail, so one drawing
function serves both rows.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from typing import NamedTuple

import gdstk

from sorouteloop.rules import LAYER, LIB, R, snap


class Box(NamedTuple):
    x0: float
    y0: float
    x1: float
    y1: float

    @property
    def cx(self) -> float:
        return (self.x0 + self.x1) / 2

    @property
    def cy(self) -> float:
        return (self.y0 + self.y1) / 2

    @property
    def w(self) -> float:
        return self.x1 - self.x0

    @property
    def h(self) -> float:
        return self.y1 - self.y0


def box(x0: float, y0: float, x1: float, y1: float) -> Box:
    """A normalised, grid-snapped box."""
    return Box(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))


CELL_H = LIB["row_h"] * LIB["rows"]


def half_y(half: int, y: float) -> float:
    """Half-row coordinate -> cell coordinate (half 1 is mirrored about the middle rail)."""
    return y if half == 0 else CELL_H - y


@dataclass
class CellDraw:
    name: str
    width: float
    cell: gdstk.Cell = field(init=False)
    pins: dict[str, list[tuple[str, Box]]] = field(default_factory=dict)

    def __post_init__(self):
        self.cell = gdstk.Cell(self.name)

    # --- shapes -------------------------------------------------------------------------
    def rect(self, layer: str, x0: float, y0: float, x1: float, y1: float) -> Box:
        b = box(x0, y0, x1, y1)
        num, dt = LAYER[layer]
        self.cell.add(gdstk.rectangle((b.x0, b.y0), (b.x1, b.y1), layer=num, datatype=dt))
        return b

    def hrect(self, layer: str, half: int, x0: float, y0: float, x1: float, y1: float) -> Box:
        """Rectangle given in half-row coordinates."""
        return self.rect(layer, x0, half_y(half, y0), x1, half_y(half, y1))

    def label(self, metal: str, text: str, x: float, y: float) -> None:
        num, dt = LAYER[f"{metal}.text"]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=num, texttype=dt))

    def pin(self, net: str, metal: str, b: Box, label: bool = True) -> Box:
        """Pin shape (metal/pin) plus text (metal/text) at its centre; the metal itself is drawn too."""
        self.rect(metal, *b)
        self.rect(f"{metal}.pin", *b)
        if label:
            self.label(metal, net, b.cx, b.cy)
        self.pins.setdefault(net, []).append((metal, box(*b)))
        return b

    # --- cuts ----------------------------------------------------------------------------
    def cont(self, xc: float, yc: float) -> Box:
        a = R["Cnt.a"] / 2
        return self.rect("Cont", xc - a, yc - a, xc + a, yc + a)

    def cont_column(self, xc: float, y0: float, y1: float) -> list[float]:
        """Contacts centred at x = xc, as many as fit between y0 and y1 (the cut edges), centred.

        Returns the contact centre y values (at least one; the caller guarantees room for one)."""
        a, b = R["Cnt.a"], R["Cnt.b"]
        y0, y1 = min(y0, y1), max(y0, y1)  # an upper-half column comes mirrored
        n = max(1, int((y1 - y0 + b) / (a + b) + 1e-9))
        span = n * a + (n - 1) * b
        start = (y0 + y1) / 2 - span / 2
        ys = [snap(start + a / 2 + i * (a + b)) for i in range(n)]
        for y in ys:
            self.cont(xc, y)
        return ys

    def via1(self, xc: float, yc: float, m1_long: str = "x", m2_long: str = "y") -> None:
        """Via1 with Metal1 and Metal2 pads: endcap enclosure along ``*_long``, side enclosure across."""
        self._via("Via1", "Metal1", "Metal2", R["V1.a"], R["V1.c"], R["V1.c1"], R["M2.c"], R["M2.c1"],
                  xc, yc, m1_long, m2_long)

    def _via(self, cut, lower, upper, a, lo_side, lo_end, up_side, up_end, xc, yc, lo_long, up_long):
        h = a / 2
        self.rect(cut, xc - h, yc - h, xc + h, yc + h)
        for layer, side, end, long in ((lower, lo_side, lo_end, lo_long), (upper, up_side, up_end, up_long)):
            ex, ey = (end, side) if long == "x" else (side, end)
            self.rect(layer, xc - h - ex, yc - h - ey, xc + h + ex, yc + h + ey)

    # --- output --------------------------------------------------------------------------
    def library(self) -> gdstk.Library:
        lib = gdstk.Library(unit=1e-6, precision=1e-9)
        lib.add(self.cell)
        return lib

    def write(self, path) -> None:
        self.library().write_gds(str(path))
