"""sorl_drv_N: non-inverting track driver A -> X (two inverters).

Lower half: stage 1 (nf1 fingers) and, if nf2b > 0, more stage-2 fingers to its right.
Upper half: stage 2 (nf2 fingers). Metal2 straps carry n1 (stage-1 output) and X between halves.

    upper  | [X S] or [S X S X ...]          <- stage 2, gate pad on its first source column
    lower  | [S n1 S ...] [S X S ...]        <- stage 1 (pad A on column 0), stage 2b
"""
from __future__ import annotations

from dataclasses import dataclass

from sorouteloop.layout import mos
from sorouteloop.layout.spec import Spec
from sorouteloop.layout.geom import CellDraw
from sorouteloop.layout.template import PLAN, frame, width_for
from sorouteloop.rules import LIB, R, RuleError, snap


@dataclass(frozen=True)
class DrvParams:
    wn1: float = 0.42   # stage-1 finger widths (um)
    wp1: float = 0.64
    nf1: int = 1        # stage-1 fingers (lower half)
    wn2: float = 0.74   # stage-2 finger widths (um)
    wp2: float = 1.12
    nf2: int = 1        # stage-2 fingers in the upper half
    nf2b: int = 0       # stage-2 fingers in the lower half, right of stage 1 (needs nf2 >= 2)

    def schematic_values(self) -> dict:
        nf2 = self.nf2 + self.nf2b
        return {"wn1_tot": self.wn1 * self.nf1, "wp1_tot": self.wp1 * self.nf1, "nf1": self.nf1,
                "wn2_tot": self.wn2 * nf2, "wp2_tot": self.wp2 * nf2, "nf2_tot": nf2}

    def check(self) -> None:
        for name in ("nf1", "nf2"):
            if getattr(self, name) < 1:
                raise RuleError(f"{name} = {getattr(self, name)}: need at least one finger")
        if self.nf2b < 0 or (self.nf2b and self.nf2 < 2):
            raise RuleError(f"nf2b = {self.nf2b} needs nf2 >= 2 (got nf2 = {self.nf2})")
        for name, kind in (("wn1", "n"), ("wp1", "p"), ("wn2", "n"), ("wp2", "p")):
            mos.check_width(name, getattr(self, name), kind)


def _cols(nf: int, sig: str, start_with_supply: bool = True):
    seq = [(i % 2 == 0) == start_with_supply for i in range(nf + 1)]
    return ["VSS" if s else sig for s in seq], ["VDD" if s else sig for s in seq]


def draw(name: str, p: DrvParams = DrvParams()) -> CellDraw:
    p.check()
    pitch = PLAN.col_pitch
    x0 = snap(-(-(PLAN.edge_act + PLAN.act_end) // LIB["track_pitch"]) * LIB["track_pitch"])
    cd = CellDraw(name, 0.0)
    L = LIB["gate_l"] / 2

    # stage 1, lower half: pad A on column 0
    n, pp = _cols(p.nf1, "n1")
    s1 = mos.island(cd, 0, x0, n, pp, ["A"] * p.nf1, p.wn1, p.wp1)
    mos.gate_pad(cd, 0, x0)
    mos.poly_strap(cd, 0, x0, s1.gx[-1] + L)
    mos.pad_pin(cd, "A", 0, x0)
    d1 = s1.x[1::2]
    n1_bar_end = d1[-1]

    # stage 2, upper half; its gate pad sits above stage 1's first drain column (n1 strap)
    xs = snap(x0 + pitch)
    if p.nf2 == 1:
        n, pp = ["X", "VSS"], ["X", "VDD"]
        s2 = mos.island(cd, 1, x0, n, pp, ["n1"], p.wn2, p.wp2)
        mos.poly_strap(cd, 1, s2.gx[0] - L, xs)
        x_cols = [s2.x[0]]
    else:
        n, pp = _cols(p.nf2, "X")
        s2 = mos.island(cd, 1, xs, n, pp, ["n1"] * p.nf2, p.wn2, p.wp2)
        mos.poly_strap(cd, 1, xs, s2.gx[-1] + L)
        x_cols = s2.x[1::2]
    mos.gate_pad(cd, 1, xs)
    mos.m2_strap(cd, xs)
    top_bar = [x_cols[0], x_cols[-1]]
    right = [s1.x_right, s2.x_right]

    # stage 2b, lower half, right of stage 1
    if p.nf2b:
        xb = snap(s1.x[-1] + pitch)
        n, pp = _cols(p.nf2b, "X")
        s2b = mos.island(cd, 0, xb, n, pp, ["n1"] * p.nf2b, p.wn2, p.wp2)
        mos.gate_pad(cd, 0, xb)
        mos.poly_strap(cd, 0, xb, s2b.gx[-1] + L)
        n1_bar_end = xb
        bot_bar = [s2b.x[1::2][0], s2b.x[1::2][-1]]
        x_strap = max(top_bar[0], bot_bar[0])
        top_bar[1], bot_bar[1] = max(top_bar[1], x_strap), max(bot_bar[1], x_strap)
        mos.band_bar(cd, 0, *bot_bar)
        mos.m2_strap(cd, x_strap)
        right.append(s2b.x_right)
    if n1_bar_end != d1[0]:
        mos.band_bar(cd, 0, d1[0], n1_bar_end)
    if top_bar[1] != top_bar[0]:
        mos.band_bar(cd, 1, *top_bar)
    pin = mos.strip_pin(cd, "X", s2, 0 if p.nf2 == 1 else 1)

    cd.width = width_for(max(max(right) + PLAN.edge_act, pin.x1 + PLAN.edge_m1, xs + R["Mn.a"]))
    frame(cd)
    return cd


SPECS = [Spec(f"sorl_drv_{n}", draw, DrvParams, "sorl_drv.spice") for n in (1, 2, 4)]
