"""No cell equal to a kit cell: KLayout XOR of Activ, GatPoly and Metal1.

Each of our cells, whole and each of its two halves (the lower row as drawn, the upper row
mirrored back into a lower row), is compared with every cell of the kit's sg13g2_stdcell.gds
(read where it lies) in R0, MX, MY and R180, lower-left corners of the boundaries aligned. A pair
is "equal" when the XOR of all three layers, each clipped to its cell's boundary (or half row),
is empty; the check passes when no pair is equal.

    python -m sorouteloop.signoff.xor_kit [cells]
"""
from __future__ import annotations

import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from sorouteloop import kit
from sorouteloop.layout import cells
from sorouteloop.rules import LAYER, LIB

LAYERS = ("Activ", "GatPoly", "Metal1")
ORIENTS = {"R0": kdb.Trans.R0, "MX": kdb.Trans.M0, "MY": kdb.Trans.M90, "R180": kdb.Trans.R180}


@dataclass
class Shape:
    """Flattened layers of one cell (or half), moved so the boundary's lower-left is at 0,0."""
    name: str
    regions: dict[str, kdb.Region]


def _regions(layout: kdb.Layout, cell: kdb.Cell, clip: kdb.Box | None = None) -> dict[str, kdb.Region]:
    out = {}
    for name in LAYERS:
        li = layout.find_layer(*LAYER[name])
        r = kdb.Region(cell.begin_shapes_rec(li)) if li is not None else kdb.Region()
        if clip is not None:
            r = r & kdb.Region(clip)
        out[name] = r.merged()
    return out


def _boundary(layout: kdb.Layout, cell: kdb.Cell) -> kdb.Box:
    li = layout.find_layer(*LAYER["prBoundary"])
    box = kdb.Region(cell.begin_shapes_rec(li)).bbox() if li is not None else kdb.Box()
    return box if not box.empty() else cell.bbox()


def _normalised(regions: dict[str, kdb.Region], t: kdb.Trans, box: kdb.Box) -> dict[str, kdb.Region]:
    moved_box = box.transformed(t)
    shift = kdb.Trans(-moved_box.left, -moved_box.bottom)
    return {k: r.transformed(t).transformed(shift) for k, r in regions.items()}


def kit_shapes(names: list[str] | None = None) -> list[Shape]:
    """Every kit cell in every orientation."""
    layout = kdb.Layout()
    layout.read(str(kit.stdcell("gds")))
    out = []
    for cell in layout.each_cell():
        if names and cell.name not in names:
            continue
        box = _boundary(layout, cell)
        regs = _regions(layout, cell, box)
        for o, t in ORIENTS.items():
            out.append(Shape(f"{cell.name}/{o}", _normalised(regs, kdb.Trans(t), box)))
    return out


def our_shapes(name: str, gds: Path | None = None) -> list[Shape]:
    """Our cell whole, its lower half, and its upper half mirrored into a lower row."""
    layout = kdb.Layout()
    if gds is None:
        gds = Path("build/xor") / f"{name}.gds"
        gds.parent.mkdir(parents=True, exist_ok=True)
        cells.draw(name).write(gds)
    layout.read(str(gds))
    cell = layout.cell(name)
    dbu = layout.dbu
    box = _boundary(layout, cell)
    row = round(LIB["row_h"] / dbu)
    lower = kdb.Box(box.left, box.bottom, box.right, box.bottom + row)
    upper = kdb.Box(box.left, box.bottom + row, box.right, box.top)
    whole = _regions(layout, cell, box)
    out = [Shape(f"{name}", _normalised(whole, kdb.Trans(), box)),
           Shape(f"{name}[lower]", _normalised(_regions(layout, cell, lower), kdb.Trans(), lower))]
    out.append(Shape(f"{name}[upper]", _normalised(_regions(layout, cell, upper), kdb.Trans(kdb.Trans.M0), upper)))
    return out


def equal(a: Shape, b: Shape) -> bool:
    return all((a.regions[k] ^ b.regions[k]).is_empty() for k in LAYERS)


def check(names: list[str] | None = None, kit_cells: list[Shape] | None = None) -> tuple[int, list[str]]:
    """(pairs compared, pairs found equal) over our cells x kit cells."""
    kit_cells = kit_cells if kit_cells is not None else kit_shapes()
    pairs, same = 0, []
    for name in names or list(cells.CELLS):
        for ours in our_shapes(name):
            for theirs in kit_cells:
                pairs += 1
                if equal(ours, theirs):
                    same.append(f"{ours.name} == {theirs.name}")
    return pairs, same


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    kit_cells = kit_shapes()
    pairs, same = check(argv or None, kit_cells)
    print(f"XOR (Activ, GatPoly, Metal1): {pairs} pairs of our cells/halves x "
          f"{len(kit_cells) // len(ORIENTS)} kit cells x {len(ORIENTS)} orientations; equal pairs: {len(same)}")
    for s in same:
        print("  EQUAL:", s)
    return 1 if same else 0


if __name__ == "__main__":
    sys.exit(main())
