"""Read back the timing tables of a Liberty file this package wrote (for checks, not a general
Liberty parser), and interpolate them as a timer does (bilinear, within the grid)."""
from __future__ import annotations

import re
from pathlib import Path

import numpy as np

_NUMS = re.compile(r'"([^"]*)"')


def _floats(s: str) -> list[float]:
    return [float(v) for v in s.split(",")]


def timing_tables(path: Path) -> dict[tuple[str, str, str], dict[str, tuple]]:
    """{(cell, pin, related_pin): {table name: (index_1, index_2, values)}} of all timing groups."""
    out: dict = {}
    cell = pin = related = None
    lines = Path(path).read_text().splitlines()
    i = 0
    while i < len(lines):
        s = lines[i].strip()
        if m := re.match(r"cell \((\w+)\)", s):
            cell = m.group(1)
        elif m := re.match(r"pin \((\w+)\)", s):
            pin = m.group(1)
        elif m := re.match(r'related_pin : "(\w+)"', s):
            related = m.group(1)
        elif m := re.match(r"(cell_rise|cell_fall|rise_transition|fall_transition|rise_power|fall_power) \(",
                           s):
            name = m.group(1)
            block = []
            while not lines[i].strip().startswith(");"):
                i += 1
                block.append(lines[i])
            text = "\n".join(block)
            m1, m2 = (re.search(rf'index_{k} \("([^"]*)"\)', text) for k in (1, 2))
            if not (m1 and m2):  # scalar and one-dimensional tables are not read
                i += 1
                continue
            idx1, idx2 = _floats(m1.group(1)), _floats(m2.group(1))
            vals = np.array([_floats(v) for v in _NUMS.findall(text.split("values", 1)[1])])
            out.setdefault((cell, pin, related), {})[name] = (idx1, idx2, vals)
        i += 1
    return out


def interpolate(table: tuple, x: float, y: float) -> float:
    """Bilinear interpolation at (x = index_1 value, y = index_2 value) inside the grid."""
    idx1, idx2, vals = table
    i = int(np.clip(np.searchsorted(idx1, x) - 1, 0, len(idx1) - 2))
    j = int(np.clip(np.searchsorted(idx2, y) - 1, 0, len(idx2) - 2))
    fx = (x - idx1[i]) / (idx1[i + 1] - idx1[i])
    fy = (y - idx2[j]) / (idx2[j + 1] - idx2[j])
    v = vals[i:i + 2, j:j + 2]
    return float((1 - fx) * (1 - fy) * v[0, 0] + fx * (1 - fy) * v[1, 0] + (1 - fx) * fy * v[0, 1]
                 + fx * fy * v[1, 1])
