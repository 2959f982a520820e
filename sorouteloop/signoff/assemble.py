"""Test structures for sign-off: a cell between two taps, and the abutment array.

Built from the generated cells by reference (gdstk), so what is checked is what the library ships.
"""
from __future__ import annotations

import math

import gdstk

from sorouteloop.layout import cells
from sorouteloop.layout.geom import CELL_H, CellDraw
from sorouteloop.rules import LAYER, LIB

TAP = "sorl_tap_1"


def _cell(name: str, cache: dict) -> CellDraw:
    if name not in cache:
        cache[name] = cells.draw(name)
    return cache[name]


def _library(top: gdstk.Cell, cache: dict) -> gdstk.Library:
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(top, *(cd.cell for cd in cache.values()))
    return lib


def between_taps(name: str, cd: CellDraw | None = None) -> tuple[gdstk.Library, str, float]:
    """[tap | cell | tap] in one row; returns (library, top name, cell x offset)."""
    cache: dict[str, CellDraw] = {}
    if cd is not None:
        cache[name] = cd
    tap, cell = _cell(TAP, cache), _cell(name, cache)
    top = gdstk.Cell(f"{name}_tapped")
    x = 0.0
    for c in (tap, cell, tap):
        top.add(gdstk.Reference(c.cell, (x, 0)))
        x += c.width
    copy_pins(top, cell, tap.width)
    return _library(top, cache), top.name, tap.width


def copy_pins(top: gdstk.Cell, cd: CellDraw, dx: float) -> None:
    """Repeat the cell's pins (pin shape + text, one per net) at the top, so the extracted top
    has the cell's ports under their names."""
    for net, shapes in cd.pins.items():
        metal, b = shapes[0]
        num, dt = LAYER[f"{metal}.pin"]
        top.add(gdstk.rectangle((b.x0 + dx, b.y0), (b.x1 + dx, b.y1), layer=num, datatype=dt))
        num, dt = LAYER[f"{metal}.text"]
        top.add(gdstk.Label(net, (b.cx + dx, b.cy), layer=num, texttype=dt))


# orientation -> (x_reflection, rotation, reference x offset in cell widths, y offset in rows)
ORIENT = {"R0": (False, 0.0, 0, 0), "MX": (True, 0.0, 0, 1), "MY": (True, math.pi, 1, 0),
          "R180": (False, math.pi, 1, 1)}


def place(top: gdstk.Cell, cd: CellDraw, x: float, row: int, orient: str) -> None:
    """Place cd with its lower-left corner at (x, row * CELL_H) in the given orientation."""
    refl, rot, dx, dy = ORIENT[orient]
    top.add(gdstk.Reference(cd.cell, (x + dx * cd.width, (row + dy) * CELL_H), rotation=rot,
                            x_reflection=refl))


def abutment_array(names: list[str], drawn: dict[str, CellDraw] | None = None) -> tuple[gdstk.Library, str]:
    """Four rows of all cells with taps between them, in R0, MX, MY and R180 (the rows that
    share a rail are mirrored about it, as in a placed block). Rows are shifted and reversed so
    that different cells meet across the rails too. ``drawn`` replaces cells by other drawings
    (e.g. a sizing candidate); the rest are drawn with their committed parameters."""
    cache: dict[str, CellDraw] = dict(drawn or {})
    row = [TAP]
    for n in names:
        row += [n, TAP]
    top = gdstk.Cell("sorl_abutment_array")
    site = LIB["site_w"]
    for r, orient in enumerate(("R0", "MX", "MY", "R180")):
        order = row if r % 2 == 0 else row[::-1]
        x = r * site
        for n in order:
            cd = _cell(n, cache)
            place(top, cd, x, r, orient)
            x += cd.width
    return _library(top, cache), top.name
