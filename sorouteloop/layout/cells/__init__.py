"""The cell registry: name -> generator, parameter class, schematic template.

Every module of this package that defines ``SPECS`` (a list of ``Spec``) adds its cells; the order
of the library is the order of ``FAMILIES`` and then of each module's list. Each cell's chosen sizes
live in ``params/<cell>.json`` (written back by the sizing loop); a value missing there takes the
parameter class's default.
"""
from __future__ import annotations

import dataclasses
import importlib
import json
import pkgutil
from pathlib import Path
from typing import Any

from sorouteloop.layout.geom import CellDraw
from sorouteloop.layout.spec import CellError, Spec

__all__ = ["CELLS", "SPECS", "CellError", "Spec", "draw", "params", "spec"]

PARAMS_DIR = Path(__file__).with_name("params")


# families first in this order, then any other module of the package (alphabetical)
FAMILIES = ["tap", "fill", "drv", "cfgbit", "mux", "rx"]


def _discover() -> list[Spec]:
    found = sorted(m.name for m in pkgutil.iter_modules(__path__) if not m.name.startswith("_"))
    order = [f for f in FAMILIES if f in found] + [m for m in found if m not in FAMILIES]
    specs: list[Spec] = []
    for mod in order:
        specs += getattr(importlib.import_module(f"{__name__}.{mod}"), "SPECS", [])
    return specs


SPECS = _discover()
CELLS = {s.name: s for s in SPECS}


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
