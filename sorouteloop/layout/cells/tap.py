"""sorl_tap_1: well and substrate ties for the tapless cells around it.

p-taps (Activ + pSD) sit on both VSS rails, the n-tap (Activ without pSD, in NWell) on the VDD
rail. A Metal2 strap joins the two VSS rails, so any group of cells between taps has one VSS net.
"""
from __future__ import annotations

from dataclasses import dataclass

from sorouteloop.layout.spec import Spec
from sorouteloop.layout.geom import CELL_H, CellDraw, half_y
from sorouteloop.layout.template import PLAN, frame
from sorouteloop.rules import LIB, R, require_min, snap, snap_up


@dataclass(frozen=True)
class TapParams:
    sites: int = 2

    def schematic_values(self) -> dict:
        return {}


def draw(name: str, p: TapParams = TapParams()) -> CellDraw:
    w = snap(p.sites * LIB["site_w"])
    cd = CellDraw(name, w)
    frame(cd, wells=False)
    # p-taps keep pSD.b/2 and Act.b/2 from every cell edge, so taps meet taps in any row and
    # orientation; pSD is made tall enough for pSD.k, Metal1 joins the contacts to the rail
    e = snap(R["pSD.b"] / 2)
    act_x0 = snap(e + R["pSD.c1"])
    require_min(f"{name} tie Activ width", w - 2 * act_x0, "Cnt.c", PLAN.w_min)
    psd_h = snap_up(max(PLAN.w_min + 2 * R["pSD.c1"], R["pSD.k"] / (w - 2 * e)))
    a = R["Cnt.a"] / 2
    for half in (0, 1):
        y_act = e + R["pSD.c1"]
        cd.hrect("pSD", half, e, e, w - e, e + psd_h)
        cd.hrect("Activ", half, act_x0, y_act, w - act_x0, e + psd_h - R["pSD.c1"])
        yc = y_act + (psd_h - 2 * R["pSD.c1"]) / 2
        x_first, x_last = _cont_row(cd, act_x0, w - act_x0, half_y(half, yc))
        cd.hrect("Metal1", half, x_first - a - R["M1.c1"], 0, x_last + a + R["M1.c1"], yc + a + R["M1.c"])
    # n-tap on the VDD rail, NW.e inside the cell's own NWell (a tap may end a row), pSD cleared
    # around it by pSD.d1
    y_vdd = LIB["row_h"]
    ntap_x0 = R["NW.e"]
    require_min(f"{name} n-tap Activ width", w - 2 * ntap_x0, "Cnt.c", PLAN.w_min)
    cd.rect("Activ", ntap_x0, y_vdd - PLAN.w_min / 2, w - ntap_x0, y_vdd + PLAN.w_min / 2)
    _cont_row(cd, ntap_x0, w - ntap_x0, y_vdd)
    cd.rect("NWell", 0, PLAN.band_y, w, CELL_H - PLAN.band_y)
    hole = PLAN.w_min / 2 + R["pSD.d1"]
    cd.rect("pSD", 0, PLAN.band_y, w, y_vdd - hole)
    cd.rect("pSD", 0, y_vdd + hole, w, CELL_H - PLAN.band_y)
    # VSS strap on Metal2 from edge to edge (it merges with a tap strap in the next row, and
    # keeps Mn.b to one a site away): Mn.a wide, Via1 with the M2.c1 endcap towards the edge,
    # inside the p-tap's Metal1
    x = snap(round(w / 2 / LIB["track_pitch"]) * LIB["track_pitch"])
    require_min(f"{name} VSS straps a site apart", LIB["site_w"] - R["Mn.a"], "Mn.b")
    # Via1 keeps V1.b/2 from the row edge: a tap in the next row (tap columns) mirrors it there
    y_via = snap(max(R["M2.c1"], R["V1.b"] / 2) + R["V1.a"] / 2)
    require_min(f"{name} VSS strap Via1 inside Metal1", yc + a + R["M1.c"] - (y_via + R["V1.a"] / 2), "V1.c")
    for y in (y_via, CELL_H - y_via):
        cd.rect("Via1", x - R["V1.a"] / 2, y - R["V1.a"] / 2, x + R["V1.a"] / 2, y + R["V1.a"] / 2)
    cd.rect("Metal2", x - R["Mn.a"] / 2, 0, x + R["Mn.a"] / 2, CELL_H)
    return cd


SPECS = [Spec("sorl_tap_1", draw, TapParams, "sorl_tap.spice", "tap")]


def _cont_row(cd: CellDraw, x0: float, x1: float, y: float) -> tuple[float, float]:
    """Contacts along x, centred in [x0, x1] with Cnt.c enclosure; returns first and last x."""
    a, b = R["Cnt.a"], R["Cnt.b"]
    span = x1 - x0 - 2 * R["Cnt.c"]
    n = max(1, int((span + b) / (a + b) + 1e-9))
    start = (x0 + x1) / 2 - (n * a + (n - 1) * b) / 2 + a / 2
    xs = [snap(start + i * (a + b)) for i in range(n)]
    for x in xs:
        cd.cont(x, y)
    return xs[0], xs[-1]
