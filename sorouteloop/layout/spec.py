"""What the registry knows of a cell (see layout/cells/__init__.py)."""
from __future__ import annotations

from dataclasses import dataclass
from typing import Callable


class CellError(ValueError):
    """Unknown cell or parameter."""


@dataclass(frozen=True)
class Spec:
    name: str
    draw: Callable          # draw(name, params) -> CellDraw
    params: type            # dataclass of typed, defaulted sizes, with schematic_values() and check()
    schematic: str          # hand-written template in sorouteloop/schematics/
    kind: str = "logic"     # logic | tap | fill
