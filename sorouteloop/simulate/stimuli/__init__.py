"""Logic stimuli per cell: the vectors both simulators receive (see simulate/logic.py).

Every module of this package that defines ``STIMULI`` (cell name -> function returning a
``Stimulus``) adds its cells. Cells without an entry have no logic (tap, fill: DC test instead).
"""
from __future__ import annotations

import importlib
import pkgutil

from sorouteloop.simulate.logic import Stimulus

STIMULI: dict = {}
for _m in sorted(m.name for m in pkgutil.iter_modules(__path__) if not m.name.startswith("_")):
    STIMULI.update(getattr(importlib.import_module(f"{__name__}.{_m}"), "STIMULI", {}))


def for_cell(name: str) -> Stimulus | None:
    make = STIMULI.get(name)
    return make() if make else None
