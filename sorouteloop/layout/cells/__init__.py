"""The cell registry: name -> generator, parameter class, schematic template.

Each cell's chosen sizes live in ``params/<cell>.json`` (written back by the sizing loop); a value
missing there takes the parameter class's default.
"""
from __future__ import annotations

import dataclasses
import json
from dataclasses import dataclass
from pathlib import Path
from typing import Any, Callable

from sorouteloop.layout.cells import drv, fill, tap
from sorouteloop.layout.geom import CellDraw

PARAMS_DIR = Path(__file__).with_name("params")


@dataclass(frozen=True)
class Spec:
    name: str
    draw: Callable[..., CellDraw]
    params: type
    schematic: str           # template in sorouteloop/schematics/
    kind: str = "logic"      # logic | tap | fill


SPECS = [
    Spec("sorl_tap_1", tap.draw, tap.TapParams, "sorl_tap.spice", "tap"),
    Spec("sorl_fill_1", fill.draw, fill.FillParams, "sorl_fill.spice", "fill"),
    Spec("sorl_fill_2", fill.draw, fill.FillParams, "sorl_fill.spice", "fill"),
    Spec("sorl_fill_4", fill.draw, fill.FillParams, "sorl_fill.spice", "fill"),
    Spec("sorl_drv_1", drv.draw, drv.DrvParams, "sorl_drv.spice"),
    Spec("sorl_drv_2", drv.draw, drv.DrvParams, "sorl_drv.spice"),
    Spec("sorl_drv_4", drv.draw, drv.DrvParams, "sorl_drv.spice"),
]
CELLS = {s.name: s for s in SPECS}


class CellError(ValueError):
    """Unknown cell or parameter."""


def spec(name: str) -> Spec:
    if name not in CELLS:
        raise CellError(f"unknown cell '{name}' (known: {', '.join(CELLS)})")
    return CELLS[name]


def params(name: str, **overrides: Any):
    """The cell's committed parameters with overrides applied (unknown names fail)."""
    s = spec(name)
    fields = {f.name for f in dataclasses.fields(s.params)}
    path = PARAMS_DIR / f"{name}.json"
    values = json.loads(path.read_text()) if path.exists() else {}
    values.update(overrides)
    unknown = sorted(set(values) - fields)
    if unknown:
        raise CellError(f"{name}: unknown parameter(s) {unknown} (known: {sorted(fields)})")
    return s.params(**values)


def draw(name: str, **overrides: Any) -> CellDraw:
    s = spec(name)
    return s.draw(name, params(name, **overrides))
