"""PNG pictures of cell layouts (matplotlib, from the gdstk cell)."""
from __future__ import annotations

from pathlib import Path

import gdstk

from sorouteloop.rules import LAYER

# drawing order and colours (kit layer names)
STYLE = [
    ("NWell", "#b0e0b0", 0.35), ("pSD", "#f0c0f0", 0.25), ("Activ", "#40b040", 0.6),
    ("GatPoly", "#d03030", 0.6), ("Cont", "#000000", 0.9), ("Metal1", "#3060e0", 0.45),
    ("Via1", "#202080", 0.9), ("Metal2", "#e0a020", 0.45), ("Metal3", "#a040c0", 0.35),
]


def plot_cell(cell: gdstk.Cell, path: Path, title: str | None = None) -> Path:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Polygon

    flat = cell.copy(cell.name + "_flat").flatten()
    (x0, y0), (x1, y1) = flat.bounding_box()
    scale = 1.2
    fig, ax = plt.subplots(figsize=(max(3.0, (x1 - x0) * scale + 1.5), max(3.0, (y1 - y0) * scale)))
    for name, colour, alpha in STYLE:
        num, dt = LAYER[name]
        for poly in flat.polygons:
            if (poly.layer, poly.datatype) == (num, dt):
                ax.add_patch(Polygon(poly.points, closed=True, fc=colour, ec=colour, alpha=alpha, lw=0.5))
    bnd = LAYER["prBoundary"]
    for poly in flat.polygons:
        if (poly.layer, poly.datatype) == bnd:
            ax.add_patch(Polygon(poly.points, closed=True, fill=False, ec="k", lw=1.0, ls="--"))
    text_layers = {LAYER[f"Metal{i}.text"] for i in (1, 2, 3)}
    for lab in flat.labels:
        if (lab.layer, lab.texttype) in text_layers:
            ax.text(lab.origin[0], lab.origin[1], lab.text, ha="center", va="center", fontsize=8,
                    weight="bold", bbox=dict(fc="white", alpha=0.7, lw=0))
    ax.set_xlim(x0 - 0.2, x1 + 0.2)
    ax.set_ylim(y0 - 0.2, y1 + 0.2)
    ax.set_aspect("equal")
    ax.set_xlabel("x (um)")
    ax.set_ylabel("y (um)")
    ax.set_title(title or cell.name)
    fig.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=110)
    plt.close(fig)
    return path
