"""Crosstalk receiver with dynamic threshold adjustment (after Skoufis et al., ISQED 2007).

sorl_atap_1  aggressor tap: A -> A_I (one minimum inverter), A_I -> A_D (a second one), so A_D is
             A delayed by two inverters and A_I is A inverted. Its input load is one minimum gate.

    upper  | [A_D  S]        <- inverter 2, gate pad A_I on its supply column (Metal2 strap)
    lower  | [S  A_I]        <- inverter 1, gate pad A on its supply column

sorl_rxta_1  receiver V -> Y (non-inverting: Y = V). V drives a small inverter (INV0, node X),
             X drives the output inverter (INV1, Y). While an aggressor switches, a stack on X
             holds X against the glitch the aggressor couples onto V:

               pull-up   VDD -[Y]- . -[A_I]- . -[A_DD]- X     (on: Y low, A_I low, A_DD low)
               pull-down VSS -[Y]- . -[A_I]- . -[A_DD]- X     (on: Y high, A_I high, A_DD high)

             A_DD is A_D delayed by two stacked-inverter stages inside the cell, so the window in
             which A_I and A_DD agree lasts Dt = tap delay + stage delays after an aggressor edge
             (a rising aggressor: A_I low and A_DD still low -> X held high). The Y device blocks
             the stack whenever it would fight a settled X (the harmless direction). The stages
             make the cell depend on the order of A_I and A_D: with the two swapped, the window
             never opens and the glitch passes. Same for aggressor B.

Floorplan (x relative to the adjust island's supply column c; gate lines A_DD/B_DD run from the
lower half through the VDD rail into the upper band, where the stage-2 outputs join them):

    upper | [S2a . O2a]  A_DD|  [S1 -X- Y] [X' -V- S0]  |B_DD  [O2b . S2b]
    lower | [S1a . O1a]  [X A_DD m A_I m Y S Y m B_I m B_DD X]  [O1b . S1b]
"""
from __future__ import annotations

from dataclasses import dataclass

from sorouteloop.layout import mos
from sorouteloop.layout.geom import Box, CellDraw, box, half_y
from sorouteloop.layout.spec import Spec
from sorouteloop.layout.template import PLAN, band_box, frame, width_for
from sorouteloop.rules import LIB, R, RuleError, snap

L_HALF = LIB["gate_l"] / 2
TRACK = LIB["track_pitch"]
VIA_HW = R["V1.a"] / 2 + R["V1.c"]        # half width of a Via1 with its Metal1 side enclosure
STACK = 2                                 # devices in series in each delay stage (fixed topology)


# --- parameters ------------------------------------------------------------------------------

@dataclass(frozen=True)
class AtapParams:
    wn: float = 0.30    # both inverters, nmos width (um)
    wp: float = 0.45    # both inverters, pmos width (um)

    def check(self) -> None:
        mos.check_width("wn", self.wn, "n")
        mos.check_width("wp", self.wp, "p")

    def schematic_values(self) -> dict:
        return {"wn": self.wn, "wp": self.wp}


@dataclass(frozen=True)
class RxtaParams:
    wn0: float = 0.50   # INV0 (V -> X), the small input inverter
    wp0: float = 1.00
    wn1: float = 0.96   # INV1 (X -> Y), the output inverter
    wp1: float = 1.44
    wna: float = 0.96   # adjust stacks: every device of the pull-down / pull-up stacks
    wpa: float = 1.44
    wnd: float = 0.30   # delay stages: every device of the stacked inverters A_D -> A_DD
    wpd: float = 0.45

    def check(self) -> None:
        for name in ("wn0", "wn1", "wna", "wnd"):
            mos.check_width(name, getattr(self, name), "n")
        for name in ("wp0", "wp1", "wpa", "wpd"):
            mos.check_width(name, getattr(self, name), "p")

    def schematic_values(self) -> dict:
        return {k: getattr(self, k) for k in ("wn0", "wp0", "wn1", "wp1", "wna", "wpa", "wnd", "wpd")}


# --- small drawing helpers -------------------------------------------------------------------

def _extended_pad_pin(cd: CellDraw, net: str, half: int, x_pad: float, lo: float, hi: float) -> Box:
    """Pin on the band pad at x_pad, widened along the band to hold a Via1 on a track.

    lo/hi bound the widened Metal1 (the caller keeps M1.b to its neighbours)."""
    m = mos._pad_half_w()
    tracks = [snap(k * TRACK) for k in range(int(lo / TRACK) - 1, int(hi / TRACK) + 2)]
    fits = [t for t in tracks if t - VIA_HW >= lo - 1e-9 and t + VIA_HW <= hi + 1e-9]
    if not fits:
        raise RuleError(f"{cd.name}: pin {net} (pad x={x_pad:g}) reaches no track within [{lo:g}, {hi:g}]")
    t = min(fits, key=lambda v: abs(v - x_pad))
    return cd.pin(net, "Metal1", band_box(half, min(x_pad - m, t - VIA_HW), max(x_pad + m, t + VIA_HW)))


def _strip_via(cd: CellDraw, x: float, y: float) -> None:
    """Via1 on a vertical Metal1 strip (endcaps along the strip) with a Metal2 landing."""
    cd.via1(x, y, m1_long="y", m2_long="x")


def _m2(cd: CellDraw, x0: float, y0: float, x1: float, y1: float) -> None:
    """A Metal2 wire of minimum width between two points (one axis must be shared)."""
    h = R["Mn.a"] / 2
    cd.rect("Metal2", min(x0, x1) - h, min(y0, y1) - h, max(x0, x1) + h, max(y0, y1) + h)


def _stack_inv(cd: CellDraw, half: int, x_supply: float, out: str, inp: str, wn: float, wp: float,
               out_right: bool = True, pad: bool = True) -> mos.Island:
    """A delay stage: STACK devices in series per side, gates joined by a poly strap to a pad on the
    supply column (the band is free there)."""
    mid = [None] * (STACK - 1)
    ncols, pcols = ["VSS", *mid, out], ["VDD", *mid, out]
    if not out_right:
        ncols, pcols = ncols[::-1], pcols[::-1]
    pitch = PLAN.col_to_gate * 2 + PLAN.gate_to_gate * (STACK - 1)
    x0 = x_supply if out_right else snap(x_supply - pitch)
    isl = mos.island(cd, half, x0, ncols, pcols, [inp] * STACK, wn, wp)
    if pad:
        mos.gate_pad(cd, half, x_supply)
        far = isl.gx[-1] + L_HALF if out_right else isl.gx[0] - L_HALF
        mos.poly_strap(cd, half, x_supply, far)
    return isl


# --- sorl_atap_1 -----------------------------------------------------------------------------

def draw_atap(name: str, p: AtapParams = AtapParams()) -> CellDraw:
    p.check()
    cd = CellDraw(name, 0.0)
    x0 = snap(-(-(PLAN.edge_act + PLAN.act_end) // TRACK) * TRACK)
    xs = snap(x0 + PLAN.col_pitch)
    # inverter 1, lower half: A -> A_I, pad A on the supply column
    inv1 = mos.island(cd, 0, x0, ["VSS", "A_I"], ["VDD", "A_I"], ["A"], p.wn, p.wp)
    mos.gate_pad(cd, 0, x0)
    mos.poly_strap(cd, 0, x0, inv1.gx[0] + L_HALF)
    mos.pad_pin(cd, "A", 0, x0)
    # inverter 2, upper half: A_I -> A_D, pad on its supply column above A_I's strip
    inv2 = mos.island(cd, 1, x0, ["A_D", "VSS"], ["A_D", "VDD"], ["A_I"], p.wn, p.wp)
    mos.gate_pad(cd, 1, xs)
    mos.poly_strap(cd, 1, inv2.gx[0] - L_HALF, xs)
    mos.m2_strap(cd, xs)
    pin_i = mos.strip_pin(cd, "A_I", inv1, 1)
    pin_d = mos.strip_pin(cd, "A_D", inv2, 0)
    right = max(inv1.x_right, inv2.x_right) + PLAN.edge_act
    cd.width = width_for(max(right, pin_i.x1 + PLAN.edge_m1, pin_d.x1 + PLAN.edge_m1, xs + R["Mn.a"]))
    frame(cd)
    return cd


# --- sorl_rxta_1 -----------------------------------------------------------------------------

@dataclass(frozen=True)
class RxtaPlan:
    """x positions relative to the adjust island's supply column (see the module docstring)."""
    pitch: float = PLAN.col_pitch
    cg: float = PLAN.col_to_gate

    @property
    def x_end(self) -> float:          # adjust island's X columns at -x_end, +x_end
        return snap(3 * self.pitch)

    @property
    def line(self) -> float:           # A_DD / B_DD gate lines at -line, +line
        return snap(3 * self.pitch - self.cg)

    def stage2_out(self) -> float:     # O2a at -stage2_out: Activ keeps Gat.d to the gate line
        return snap(self.line + L_HALF + R["Gat.d"] + PLAN.act_end)

    def stage_span(self) -> float:     # supply column to output column of a delay stage
        return snap(2 * self.cg + PLAN.gate_to_gate * (STACK - 1))

    def stage2_supply(self) -> float:  # = stage-1 output column (joined by a Metal2 strap)
        return snap(self.stage2_out() + self.stage_span())

    def stage1_supply(self) -> float:  # pad A_D / B_D
        return snap(self.stage2_supply() + self.stage_span())

    def half_extent(self) -> float:
        return snap(self.stage1_supply() + PLAN.act_end + PLAN.edge_act)


def draw_rxta(name: str, p: RxtaParams = RxtaParams()) -> CellDraw:
    """The receiver; the island centre is the first grid position from which every pin reaches a
    routing track (pins are widened along the band, never onto a neighbour)."""
    return _place_rxta(name, p)[0]


def adjust_supply_x(p: RxtaParams = RxtaParams(), name: str = "sorl_rxta_1") -> float:
    """x of the adjust island's supply column (the adjust stacks' only rail contacts), for checks
    that damage the drawn cell on purpose."""
    return _place_rxta(name, p)[1]


def _place_rxta(name: str, p: RxtaParams) -> tuple[CellDraw, float]:
    p.check()
    pl = RxtaPlan()
    left = pl.half_extent()
    why = ""
    for k in range(round(TRACK / R["grid"])):
        c = snap(left + k * R["grid"])
        try:
            return _draw_rxta(name, p, pl, c), c
        except RuleError as exc:
            why = str(exc)
    raise RuleError(f"{name}: no island position puts every pin on a track ({why})")


def _draw_rxta(name: str, p: RxtaParams, pl: RxtaPlan, c: float) -> CellDraw:
    """Draw with the adjust island's supply column at x = c."""
    cd = CellDraw(name, 0.0)
    pitch = pl.pitch
    o2, s2, s1 = pl.stage2_out(), pl.stage2_supply(), pl.stage1_supply()
    left = pl.half_extent()

    # lower half: the adjust island
    xl = snap(c - pl.x_end)
    nets_n = ["X", "na1", "na2", "VSS", "nb2", "nb1", "X"]
    nets_p = ["X", "pa1", "pa2", "VDD", "pb2", "pb1", "X"]
    adj = mos.island(cd, 0, xl, nets_n, nets_p, ["A_DD", "A_I", "Y", "Y", "B_I", "B_DD"], p.wna, p.wpa)
    g = adj.gx
    _min_area_strips(cd, adj, [1, 2, 4, 5])
    # gate lines A_DD / B_DD run on into the upper band (no upper Activ over them)
    y_from = half_y(0, PLAN.p_top)
    for x in (g[0], g[5]):
        cd.rect("GatPoly", x - L_HALF, y_from, x + L_HALF, half_y(1, PLAN.band_y))
        mos.gate_pad(cd, 1, x)
    # Y gates: one pad on the left Y gate, strap across the supply column to the right one
    mos.gate_pad(cd, 0, g[2])
    mos.poly_strap(cd, 0, g[2], g[3])
    mos.gate_pad(cd, 0, g[1])
    mos.gate_pad(cd, 0, g[4])
    pad_m = mos._pad_half_w()
    x_strip = R["Cnt.a"] / 2                       # half width of a contact strip
    gap = R["M1.b"]
    _extended_pad_pin(cd, "A_I", 0, g[1], adj.col(0) + x_strip + gap, g[2] - pad_m - gap)
    _extended_pad_pin(cd, "B_I", 0, g[4], g[3] + pad_m + gap, adj.col(-1) - x_strip - gap)

    # delay stages: stage 1 in the lower half outside the island, stage 2 above it
    for side, net_in, mid, out in ((-1, "A_D", "a_m", "A_DD"), (+1, "B_D", "b_m", "B_DD")):
        xs1, xs2, xo2 = snap(c + side * s1), snap(c + side * s2), snap(c + side * o2)
        st1 = _stack_inv(cd, 0, xs1, mid, net_in, p.wnd, p.wpd, out_right=side < 0)
        st2 = _stack_inv(cd, 1, xs2, out, mid, p.wnd, p.wpd, out_right=side < 0)
        mos.m2_strap(cd, xs2)                        # stage-1 output strip -> stage-2 pad
        mos.band_bar(cd, 1, xo2, g[0] if side < 0 else g[5])   # stage-2 output -> gate line pad
        # pin on the stage-1 pad: Metal1 may widen towards the cell edge, not to the strap's via
        m2_via_m1 = R["V1.a"] / 2 + R["V1.c1"]
        if side < 0:
            lo, hi = c - left + PLAN.edge_m1, xs2 - m2_via_m1 - gap
        else:
            lo, hi = xs2 + m2_via_m1 + gap, c + left - PLAN.edge_m1
        _extended_pad_pin(cd, net_in, 0, xs1, lo, hi)

    # upper middle: INV1 [S1 -X- Y] and INV0 [X' -V- S0]
    xy = snap(g[2])                                  # Y strip straight above the lower Y pad
    inv1 = mos.island(cd, 1, snap(xy - pitch), ["VSS", "Y"], ["VDD", "Y"], ["X"], p.wn1, p.wp1)
    x_pad1 = inv1.col(0)
    mos.gate_pad(cd, 1, x_pad1)
    mos.poly_strap(cd, 1, x_pad1, inv1.gx[0] + L_HALF)
    xq = snap(xy + pitch)
    inv0 = mos.island(cd, 1, xq, ["X", "VSS"], ["X", "VDD"], ["V"], p.wn0, p.wp0)
    x_pad0 = inv0.col(1)
    mos.gate_pad(cd, 1, x_pad0)
    mos.poly_strap(cd, 1, inv0.gx[0] - L_HALF, x_pad0)
    _extended_pad_pin(cd, "V", 1, x_pad0, xq + x_strip + gap, g[5] - pad_m - gap)
    # Y pin on INV1's output strip, widened to its track between the X pad and X' strip (M1.e:
    # the widened strip is a wide line running in parallel)
    _strip_pin_between(cd, "Y", inv1, 1, x_pad1 + pad_m + gap, xq - VIA_HW - R["M1.e"])

    # Metal2: Y from the upper strip down to the lower Y pad
    mos.m2_strap(cd, xy)
    # Metal2: X joins both island ends (lower nmos row), INV0's output X' and INV1's gate pad
    y_low = half_y(0, _strip_via_y(p.wna))
    y_top = half_y(1, _strip_via_y(p.wn0))
    for x in (adj.col(0), adj.col(-1)):
        _strip_via(cd, x, y_low)
    _m2(cd, adj.col(0), y_low, adj.col(-1), y_low)
    _m2(cd, xq, y_low, xq, y_top)
    _strip_via(cd, xq, y_top)
    _m2(cd, x_pad1, y_top, xq, y_top)
    y_band1 = half_y(1, PLAN.band_y)
    cd.via1(x_pad1, y_band1, m1_long="x", m2_long="y")
    _m2(cd, x_pad1, y_band1, x_pad1, y_top)

    cd.width = width_for(c + left)
    if cd.width - (c + left) > TRACK:  # a centre further right only widens the cell
        raise RuleError(f"{name}: centre {c:g} widens the cell")
    frame(cd)
    return cd


def _min_area_strips(cd: CellDraw, isl: mos.Island, cols: list[int]) -> None:
    """Internal contacted nodes have a strip of their own: make it tall enough for M1.d (towards
    the band, where the template keeps room for it)."""
    a = R["Cnt.a"] / 2
    h = snap(-(-R["M1.d"] / R["Cnt.a"] // R["grid"]) * R["grid"])
    for i in cols:
        x = isl.col(i)
        y0 = PLAN.n_bot + R["Cnt.c"]
        cd.hrect("Metal1", isl.half, x - a, y0, x + a, y0 + h)
        y1 = PLAN.p_top - R["Cnt.c"]
        cd.hrect("Metal1", isl.half, x - a, y1 - h, x + a, y1)


def _strip_via_y(wn: float) -> float:
    """Half-row y of a Via1 on an nmos strip of finger width wn: the strip's centre, but clear
    of the VSS rail (M1.b from the via's Metal1 endcap)."""
    rail_clear = PLAN.rail_half + R["M1.b"] + R["V1.a"] / 2 + R["V1.c1"]
    return snap(max(rail_clear, PLAN.n_bot + wn / 2))


def _strip_pin_between(cd: CellDraw, net: str, isl: mos.Island, col: int, lo: float, hi: float) -> Box:
    """Pin on a signal strip (whole strip height) widened to a track that fits in [lo, hi]."""
    x = isl.col(col)
    a = R["Cnt.a"] / 2
    fits = [snap(k * TRACK) for k in range(int(lo / TRACK) - 1, int(hi / TRACK) + 2)]
    fits = [t for t in fits if t - VIA_HW >= lo - 1e-9 and t + VIA_HW <= hi + 1e-9]
    if not fits:
        raise RuleError(f"{cd.name}: pin {net} (strip x={x:g}) reaches no track within [{lo:g}, {hi:g}]")
    t = min(fits, key=lambda v: abs(v - x))
    y0 = PLAN.n_bot + R["Cnt.c"] if isl.ncols else PLAN.p_top - isl.wp + R["Cnt.c"]
    y1 = PLAN.p_top - R["Cnt.c"] if isl.pcols else PLAN.n_bot + isl.wn - R["Cnt.c"]
    b = box(min(t - VIA_HW, x - a), half_y(isl.half, y0), max(t + VIA_HW, x + a), half_y(isl.half, y1))
    return cd.pin(net, "Metal1", b)


SPECS = [
    Spec("sorl_atap_1", draw_atap, AtapParams, "sorl_atap.spice"),
    Spec("sorl_rxta_1", draw_rxta, RxtaParams, "sorl_rxta.spice"),
]
