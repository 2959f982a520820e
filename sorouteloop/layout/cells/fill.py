"""sorl_fill_N: rails and the NWell/pSD band only, to keep wells and rails continuous."""
from __future__ import annotations

from dataclasses import dataclass

from sorouteloop.layout.spec import Spec
from sorouteloop.layout.geom import CellDraw
from sorouteloop.layout.template import frame
from sorouteloop.rules import LIB, snap


@dataclass(frozen=True)
class FillParams:
    sites: int = 1

    def schematic_values(self) -> dict:
        return {}


def draw(name: str, p: FillParams = FillParams()) -> CellDraw:
    cd = CellDraw(name, snap(p.sites * LIB["site_w"]))
    frame(cd)
    return cd


SPECS = [Spec(f"sorl_fill_{n}", draw, FillParams, "sorl_fill.spice", "fill") for n in (1, 2, 4)]
