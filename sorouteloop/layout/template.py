"""The double-height template: two 3.78 um rows, VSS rails on both outer edges, VDD in the middle.

In half-row coordinates (y = 0 on the outer VSS rail, y = row_h on the VDD rail; the upper row is
the mirror image), every cell has the same vertical plan, derived here from the rule table:

    row_h  ---- VDD rail (Metal1, rail_w) ------------------------------------------
           pmos Activ   [p_bot .. P_TOP]        (inside NWell and pSD)
    band_y ---- NWell / pSD edge = gate band: poly straps, gate contacts, one Metal1 track
           nmos Activ   [N_BOT .. n_top]
    0      ---- VSS rail (Metal1, rail_w) ------------------------------------------

NWell and pSD span the whole width and join across abutted cells; cells are tapless.
"""
from __future__ import annotations

from dataclasses import dataclass

from sorouteloop.layout.geom import CELL_H, Box, CellDraw, box, half_y
from sorouteloop.rules import LIB, R, RuleError, snap


@dataclass(frozen=True)
class Plan:
    """Vertical plan of one half row and the column pitch, all from the rule table (see make_plan)."""

    rail_half: float
    n_bot: float        # nmos Activ bottom: a drain strip's contact still clears the rail
    p_top: float        # pmos Activ top (mirror of n_bot about the row)
    band_y: float       # NWell/pSD edge and centre of the gate band
    wn_max: float       # widest nmos / pmos finger that keeps NW.d/pSD.j and NW.c/pSD.i
    wp_max: float
    band_h: float       # Metal1 track height in the band (a poly contact pad)
    col_to_gate: float  # contacted diffusion column centre to gate centre
    gate_to_gate: float  # gate to gate over uncontacted diffusion
    act_end: float      # Activ end beyond an outer contact column centre
    w_min: float        # smallest contacted device width
    edge_act: float     # Activ to cell edge: abutted cells keep Act.b
    edge_m1: float      # Metal1 to cell edge (rails excepted)
    edge_poly: float    # GatPoly to cell edge

    @property
    def col_pitch(self) -> float:
        return snap(2 * self.col_to_gate)

    def check(self) -> None:
        """The plan itself must satisfy the rules it was built from (a bad band_y fails here)."""
        band_lo, band_hi = self.band_y - self.band_h / 2, self.band_y + self.band_h / 2
        n_top, p_bot = self.n_bot + self.wn_max, self.p_top - self.wp_max
        strip_n_top = n_top - R["Cnt.c"] + R["M1.c1"]
        strip_p_bot = p_bot + R["Cnt.c"] - R["M1.c1"]
        checks = [
            ("Cnt.e", self.band_y - R["Cnt.a"] / 2 - n_top, R["Cnt.e"]),
            ("Cnt.e", p_bot - self.band_y - R["Cnt.a"] / 2, R["Cnt.e"]),
            ("Gat.d", band_lo - n_top, R["Gat.d"]),
            ("Gat.d", p_bot - band_hi, R["Gat.d"]),
            ("M1.b", band_lo - strip_n_top, R["M1.b"]),
            ("M1.b", strip_p_bot - band_hi, R["M1.b"]),
            ("Act.a", self.wn_max, R["Act.a"]),
            ("Act.a", self.wp_max, R["Act.a"]),
        ]
        for rule, got, need in checks:
            if got < need - 1e-9:
                raise RuleError(f"template band_y={self.band_y}: {rule} needs {need:g} um, plan gives {got:.3f} um")


def make_plan() -> Plan:
    rail_half = LIB["rail_w"] / 2
    n_bot = snap(rail_half + R["M1.b"] + R["M1.c1"] - R["Cnt.c"])
    p_top = snap(LIB["row_h"] - n_bot)
    band_y = LIB["band_y"]
    return Plan(
        rail_half=rail_half, n_bot=n_bot, p_top=p_top, band_y=band_y,
        wn_max=snap(band_y - max(R["NW.d"], R["pSD.j"]) - n_bot),
        wp_max=snap(p_top - band_y - max(R["NW.c"], R["pSD.i"])),
        band_h=snap(R["Cnt.a"] + 2 * R["Cnt.d"]),
        col_to_gate=snap(R["Cnt.a"] / 2 + R["Cnt.f"] + LIB["gate_l"] / 2),
        gate_to_gate=snap(LIB["gate_l"] + R["Gat.b"]),
        act_end=snap(R["Cnt.a"] / 2 + R["Cnt.c"]),
        w_min=snap(R["Cnt.a"] + 2 * R["Cnt.c"]),
        edge_act=snap(R["Act.b"] / 2), edge_m1=snap(R["M1.b"] / 2), edge_poly=snap(R["Gat.b"] / 2),
    )


PLAN = make_plan()
PLAN.check()


def sites(width: float) -> int:
    return round(width / LIB["site_w"])


def width_for(x_right: float) -> float:
    """Smallest whole-site width that holds drawing up to x_right."""
    n = int(-(-round(x_right / LIB["site_w"], 6) // 1))
    return snap(max(1, n) * LIB["site_w"])


def frame(cd: CellDraw, wells: bool = True) -> None:
    """Boundary, rails with their pins, and the NWell/pSD band shared by both halves."""
    w, rh = cd.width, PLAN.rail_half
    if abs(sites(w) * LIB["site_w"] - w) > 1e-6:
        raise RuleError(f"{cd.name}: width {w} um is not a multiple of the site width {LIB['site_w']} um")
    cd.rect("prBoundary", 0, 0, w, CELL_H)
    for net, y in (("VSS", 0.0), ("VDD", LIB["row_h"]), ("VSS", CELL_H)):
        cd.pin(net, "Metal1", box(0, y - rh, w, y + rh))
    if wells:
        cd.rect("NWell", 0, PLAN.band_y, w, CELL_H - PLAN.band_y)
        cd.rect("pSD", 0, PLAN.band_y, w, CELL_H - PLAN.band_y)


def band_box(half: int, x0: float, x1: float) -> Box:
    """The gate band's Metal1 track between x0 and x1, in cell coordinates."""
    y0, y1 = half_y(half, PLAN.band_y - PLAN.band_h / 2), half_y(half, PLAN.band_y + PLAN.band_h / 2)
    return box(x0, y0, x1, y1)
