"""sorl_mux2_1 / sorl_mux4_1: routing muxes with their configuration bits inside.

Circuit: the bits of cfgbit.py; a pmos pass tree (sources A*, drain m); level restoration of m
by a half latch (inverter m -> mb and a weak two-device nmos keeper pulling m to VSS while mb is
high, since a pmos passes a 0 only down to |Vtp|); an output inverter mb -> X.

    mux2: A0 --[Q0]--> m, A1 --[QN0]--> m                       bit0 = 0 selects A0
    mux4: A<k> through two series pmos, one per bit              {bit1, bit0} = k selects A<k>
          A0: Q0, Q1   A1: QN0, Q1   A2: Q0, QN1   A3: QN0, QN1

Layout, left to right: bit 0 | restore | tree (| bit 1, mirrored). The tree lies in the pmos
rows: the mux4 tree is [A0 . m . A1] in half 0 and [A2 . m . A3] in half 1 on shared poly lines
for Q0 and QN0 that cross the VDD rail; bit 1's gates (Q1 in half 0, QN1 in half 1) are strapped
per half. Bit 0 reaches its tree gates on the inner tracks (Q0 on T_p of half 0, QN0 on T_n of
half 1), bit 1 from the right (Q1 on T_p of half 0, QN1 on T_p of half 1), WE runs along the
upper gate band from bit to bit, m along the lower band. Metal2 only joins the two m nodes of
the tree to the lower band and the nmos/pmos drains of X (one strap each).
"""
from __future__ import annotations

import math
from dataclasses import dataclass, fields

from sorouteloop.layout import mos
from sorouteloop.layout.cells import cfgbit as cb
from sorouteloop.layout.cells.cfgbit import (CUT, L2, LINE_CLEAR, PAD, Y_TN, Y_TP, CfgBitParams,
                                             bar_pin, check_inner, n_mid, p_mid, pad_m1_half,
                                             pline, strap, tbar, tpad, vstrip)
from sorouteloop.layout.geom import CellDraw, half_y
from sorouteloop.layout.spec import Spec
from sorouteloop.layout.template import PLAN, frame, width_for
from sorouteloop.rules import LIB, R, RuleError, snap, snap_up

CP, CG, GG, AE = PLAN.col_pitch, PLAN.col_to_gate, PLAN.gate_to_gate, PLAN.act_end


@dataclass(frozen=True)
class MuxParams:
    wn_st: float = 0.30   # bit storage nmos (um)
    wp_st: float = 0.30   # bit storage pmos (weak)
    wn_w: float = 0.42    # bit pass write device
    wn_s: float = 0.42    # bit S-stack devices
    wp_t: float = 0.90    # pass pmos of the tree (every device)
    wn_r: float = 0.30    # restoring inverter nmos and each keeper device (one island)
    wp_r: float = 0.90    # pmos of the restoring and the output inverter (one island)
    wn_o: float = 0.48    # output inverter nmos, per finger
    nf_o: int = 1         # output nmos fingers: 2 = [VSS X VSS] (the inner track caps a finger)

    def bit(self) -> CfgBitParams:
        return CfgBitParams(wn_st=self.wn_st, wp_st=self.wp_st, wn_w=self.wn_w, wn_s=self.wn_s)

    def check(self) -> None:
        self.bit().check()
        check_inner("wp_t", self.wp_t, "p")
        check_inner("wn_r", self.wn_r, "n")
        check_inner("wp_r", self.wp_r, "p")
        check_inner("wn_o", self.wn_o, "n")
        if self.nf_o not in (1, 2):
            raise RuleError(f"nf_o={self.nf_o}: the output nmos has 1 or 2 fingers in the template")

    def schematic_values(self) -> dict:
        return {**{f.name: getattr(self, f.name) for f in fields(self)},
                "wn_o_total": snap(self.nf_o * self.wn_o)}   # parallel fingers: one device of total W


M1_LANDING = snap_up(math.sqrt(R["M1.d"]))   # a square Metal1 landing of M1.d area
# the landing's centre nearest a rail that keeps M1.b from it (half coords, from the VSS rail)
LANDING_Y_MIN = snap_up(PLAN.rail_half + R["M1.b"] + M1_LANDING / 2)


def landing_y(kind: str, w: float) -> float:
    """Where a Metal2 strap lands on a contact strip (half coords): the finger's middle, moved
    away from the rail on a narrow finger so the landing keeps M1.b (it still overlaps the strip;
    the inner tracks stay M1.b clear up to WN_INNER / WP_INNER fingers)."""
    if kind == "n":
        return max(n_mid(w), LANDING_Y_MIN)
    return min(p_mid(w), snap(LIB["row_h"] - LANDING_Y_MIN))


def m2_join(cd: CellDraw, x: float, ys: list[float]) -> None:
    """Metal2 at x through the cell-coordinate points ys, a Via1 (long in y) on a Metal1 landing
    of at least M1.d area at each."""
    h1 = M1_LANDING / 2
    for y in ys:
        cd.via1(x, y, m1_long="y", m2_long="y")
        cd.rect("Metal1", x - h1, y - h1, x + h1, y + h1)
    ext = R["V1.a"] / 2 + R["M2.c1"]
    h = R["Mn.a"] / 2
    cd.rect("Metal2", x - h, min(ys) - ext, x + h, max(ys) + ext)


@dataclass
class Restore:
    x_m: float            # m: gate line of the restoring pmos, pad on band 0
    m_bar: tuple[float, float]
    x_out: float          # X column (nmos half 0, pmos half 1)
    n_right: float        # right edge of half 0's nmos
    p_left: float
    p_right: float
    x_mb: float
    isl_p: mos.Island


def restore_offsets(nf_o: int = 1) -> dict:
    s = (nf_o - 1) * CP             # a second output finger pushes the restoring nmos right
    return dict(x_m=-CG, x_mb=CG, x_out=CP, g_o2=snap(CP + CG), mb_n=snap(2 * CP + s),
                g_i1=snap(2 * CP + CG + s), k2=snap(3 * CP + CG + s), k1=snap(3 * CP + CG + GG + s),
                m_k=snap(3 * CP + 2 * CG + GG + s), mb_p=-CP)


def draw_restore(cd: CellDraw, v: float, p: MuxParams, m_from: float) -> Restore:
    """Half latch and output inverter around column v (the output nmos's VSS column).

    half 0 nmos: [VSS X (VSS)] (output, gates x_mb (and g_o2, strapped on T_n)) |
                 [mb VSS . m_k] (restoring nmos, keeper stack)
    half 1 pmos: [mb VDD X] (restoring pmos on x_m, output pmos on x_mb)
    m arrives on band 0 (from x = m_from), mb runs on T_n (half 0) and T_p (half 1) and crosses
    the rail on the x_mb line, which also gates the keeper (poly strap on T_n)."""
    o = {k: snap(v + d) for k, d in restore_offsets(p.nf_o).items()}
    m = pad_m1_half()
    mos.island(cd, 0, v, ["VSS", "X", "VSS"][:p.nf_o + 1], None, ["mb"] * p.nf_o, wn=p.wn_o)
    if p.nf_o == 2:
        strap(cd, 0, Y_TN, o["x_mb"], o["g_o2"] + L2)
    mos.island(cd, 0, o["mb_n"], ["mb", "VSS", None, "m"], None, ["m", "mb", "mb"], wn=p.wn_r)
    isl_p = mos.island(cd, 1, o["mb_p"], None, ["mb", "VDD", "X"], ["m", "mb"], wp=p.wp_r)
    # m: x_m line from the pmos down to a pad on band 0; restoring nmos gate pad; keeper drain
    pline(cd, o["x_m"], half_y(1, PLAN.band_y), half_y(0, PLAN.band_y))
    mos.gate_pad(cd, 0, o["x_m"])
    mos.gate_pad(cd, 0, o["g_i1"])
    vstrip(cd, 0, o["m_k"], n_mid(p.wn_r), PLAN.band_y)
    m_bar = (min(o["x_m"] - m, m_from - m), max(o["m_k"] + CUT, m_from + m))
    tbar(cd, 0, PLAN.band_y, *m_bar)
    # mb: x_mb line across the rail, pads on T_n (half 0) and T_p (half 1); keeper gates strapped
    pline(cd, o["x_mb"], half_y(0, PLAN.band_y), half_y(1, PLAN.band_y))
    tpad(cd, 0, o["x_mb"], Y_TN)
    tpad(cd, 1, o["x_mb"], Y_TP)
    strap(cd, 0, Y_TN, o["k2"] - L2, o["k1"] + L2)
    tpad(cd, 0, o["k2"], Y_TN)
    vstrip(cd, 0, o["mb_n"], n_mid(p.wn_r), Y_TN)
    tbar(cd, 0, Y_TN, o["x_mb"] - m, o["k2"] + m)
    vstrip(cd, 1, o["mb_p"], p_mid(p.wp_r), Y_TP)
    tbar(cd, 1, Y_TP, o["mb_p"] - CUT, o["x_mb"] + m)
    # X: nmos drain (half 0) to pmos drain (half 1) on Metal2
    m2_join(cd, o["x_out"], [half_y(0, landing_y("n", p.wn_o)), half_y(1, landing_y("p", p.wp_r))])
    return Restore(x_m=o["x_m"], m_bar=m_bar, x_out=o["x_out"], n_right=o["m_k"] + AE,
                   p_left=o["mb_p"] - AE, p_right=o["x_out"] + AE, x_mb=o["x_mb"], isl_p=isl_p)


def _near_track(x: float) -> float:
    return abs(mos.track_near(x) - x)


PIN_REACH = snap(PLAN.col_pitch - R["Cnt.a"] / 2 - R["M1.b"] - R["V1.a"] / 2 - R["V1.c"])


# a pin strip beside the m landing (M1_LANDING wide) may widen towards it only this far
PIN_REACH_NEAR = snap(PLAN.col_pitch - M1_LANDING / 2 - R["M1.b"] - R["V1.a"] / 2 - R["V1.c"])


def _first_fit(x: float, offsets: list[float], windows: list[tuple[float, float]] | None = None,
               track_min: float = 0.0) -> float:
    """Smallest x' >= x (grid steps) that puts every column x' + offset within reach of a track:
    ``windows`` gives per column the allowed (track - column) range (default +-PIN_REACH);
    the first column's track must lie at or right of ``track_min``."""
    step = R["grid"]
    windows = windows or [(-PIN_REACH, PIN_REACH)] * len(offsets)
    for k in range(int(2 * LIB["track_pitch"] / step) + 1):
        t = snap(x + k * step)
        cols = [snap(t + d) for d in offsets]
        if (all(lo - 1e-9 <= mos.track_near(c) - c <= hi + 1e-9 for c, (lo, hi) in zip(cols, windows))
                and mos.track_near(cols[0]) >= track_min - 1e-9):
            return t
    raise RuleError(f"no column position near x={x:.3f} puts the pins on routing tracks")


def _bit_place(p: MuxParams):
    ob = cb.bit_offsets(p.bit())
    a = snap(PLAN.edge_act + AE - ob["vss_c"])
    return ob, a


def _restore_after_bit(ob: dict, a: float, bit: cb.Bit) -> float:
    """Column v of the restore block right of bit 0."""
    m = pad_m1_half()
    return snap(max(
        a + ob["d_w"] + AE + R["Act.b"] + AE,                 # output nmos Activ vs W's Activ
        bit.d_bar[1] + R["M1.b"] + m + CG,                    # x_m pad vs the D bar on band 0
        a + ob["we_w"] + LINE_CLEAR + AE + CP,                # restore pmos vs bit 0's WE line
        a + ob["b"] + CP + AE + R["Act.b"] + AE + CP,         # restore pmos vs inverter B's pmos
    ))


def draw_mux2(name: str, p: MuxParams = MuxParams()) -> CellDraw:
    p.check()
    cd = CellDraw(name, 0.0)
    ob, a = _bit_place(p)
    bit = cb.draw_bit(cd, a, p.bit(), {"D": "D0", "Q": "Q0", "QN": "QN0", "s": "s0"})
    v = _restore_after_bit(ob, a, bit)
    # tree [A0 m A1] in half 0's pmos row, right of the restore lines
    t0 = snap(max(v + CG + LINE_CLEAR + AE,                         # x_mb line vs tree pmos
                  v + CP + AE + LINE_CLEAR - CG - CP))              # QN0 line vs restore pmos
    # A0's Via1 pad on Metal2 keeps Mn.b from the X strap of the restore
    m2_clear = snap(R["V1.a"] / 2 + R["M2.c"] + R["Mn.b"] + R["Mn.a"] / 2)
    t0 = _first_fit(t0, [0.0, 2 * CP], [(-PIN_REACH, PIN_REACH_NEAR), (-PIN_REACH_NEAR, PIN_REACH)],
                    track_min=v + restore_offsets(p.nf_o)["x_out"] + m2_clear)
    x_mid = snap(t0 + CP)
    rs = draw_restore(cd, v, p, m_from=x_mid)
    tree = mos.island(cd, 0, t0, None, ["A0", "m", "A1"], ["Q0", "QN0"], wp=p.wp_t, band_reach=False)
    g1, g2 = tree.gx
    m = pad_m1_half()
    y_gate = PLAN.p_top - p.wp_t                     # the pmos gates' inner end (half coords)
    x_q0 = snap(g2 - L2 - R["Gat.b"] - PAD)
    pline(cd, g1, half_y(0, Y_TP), half_y(0, y_gate))
    tpad(cd, 0, x_q0, Y_TP)
    tbar(cd, 0, Y_TP, bit.q_pbar[1], x_q0 + m)
    pline(cd, g2, half_y(0, y_gate), half_y(1, Y_TN))
    tpad(cd, 1, g2, Y_TN)
    tbar(cd, 1, Y_TN, bit.qn_bar[1], g2 + m)
    m2_join(cd, x_mid, [half_y(0, landing_y("p", p.wp_t)), half_y(0, PLAN.band_y)])
    _pins(cd, bit, None, rs, [("A0", tree, 0), ("A1", tree, 2)])
    right = max(rs.n_right, rs.p_right, tree.x_right)
    cd.width = width_for(right + PLAN.edge_act)
    frame(cd)
    return cd


def draw_mux4(name: str, p: MuxParams = MuxParams()) -> CellDraw:
    p.check()
    cd = CellDraw(name, 0.0)
    ob, a = _bit_place(p)
    bit0 = cb.draw_bit(cd, a, p.bit(), {"D": "D0", "Q": "Q0", "QN": "QN0", "s": "s0"})
    v = _restore_after_bit(ob, a, bit0)
    # tree pmos right of the restore pmos; the restore lines clear it
    t0 = snap(max(v + CP + AE + R["Act.b"] + AE, v + CG + LINE_CLEAR + AE))
    cols = ["A", None, "m", None, "B"]
    offs = [0.0, snap(2 * (CG + GG / 2)), snap(4 * (CG + GG / 2))]
    t0 = _first_fit(t0, [offs[0], offs[2]])
    x_mid = snap(t0 + offs[1])
    rs = draw_restore(cd, v, p, m_from=x_mid)
    t_lo = mos.island(cd, 0, t0, None, [c and c.replace("A", "A0").replace("B", "A1") for c in cols],
                      ["Q0", "Q1", "Q1", "QN0"], wp=p.wp_t, band_reach=False)
    t_hi = mos.island(cd, 1, t0, None, [c and c.replace("A", "A2").replace("B", "A3") for c in cols],
                      ["Q0", "QN1", "QN1", "QN0"], wp=p.wp_t, band_reach=False)
    g1, g2, g3, g4 = t_lo.gx
    m = pad_m1_half()
    y_gate = PLAN.p_top - p.wp_t                     # the pmos gates' inner end (half coords)
    # Q0 / QN0 lines across the rail; Q0 pad on T_p (half 0), QN0 pad on T_n (half 1)
    pline(cd, g1, half_y(0, Y_TP), half_y(1, y_gate))
    pline(cd, g4, half_y(0, y_gate), half_y(1, Y_TN))
    x_q0 = snap(g2 - L2 - R["Gat.b"] - PAD)
    tpad(cd, 0, x_q0, Y_TP)
    tpad(cd, 1, g4, Y_TN)
    # bit-1 gates: strapped per half, pad over m on T_p
    for half in (0, 1):
        for g in (g2, g3):
            pline(cd, g, half_y(half, y_gate), half_y(half, Y_TP))
        strap(cd, half, Y_TP, g2 - L2, g3 + L2)
        tpad(cd, half, x_mid, Y_TP)
    # m of both halves down to band 0
    m2_join(cd, x_mid, [half_y(1, landing_y("p", p.wp_t)), half_y(0, landing_y("p", p.wp_t)),
                         half_y(0, PLAN.band_y)])
    # bit 1, mirrored, right of everything it must clear
    a1 = snap(max(
        t_lo.x_right + LINE_CLEAR + ob["we_w"],                              # its WE line
        rs.n_right + R["Act.b"] + ob["d_w"] + AE,                            # its W Activ
        rs.m_bar[1] + R["M1.b"] + (bit0.d_bar[1] - a),                       # its D bar
        rs.p_right + R["Act.b"] + ob["b"] + CP + AE,                         # its inverter B pmos
    ))
    bit1 = cb.draw_bit(cd, a1, p.bit(), {"D": "D1", "Q": "Q1", "QN": "QN1", "s": "s1"}, mirror=True)
    tbar(cd, 0, Y_TP, bit0.q_pbar[1], x_q0 + m)            # Q0
    tbar(cd, 1, Y_TN, bit0.qn_bar[1], g4 + m)              # QN0
    tbar(cd, 0, Y_TP, x_mid - m, bit1.q_pbar[0])           # Q1
    tbar(cd, 1, Y_TP, x_mid - m, bit1.qn_pbar[0])          # QN1
    _pins(cd, bit0, bit1, rs, [("A0", t_lo, 0), ("A1", t_lo, 4), ("A2", t_hi, 0), ("A3", t_hi, 4)])
    right = max(bit1.x_right)
    cd.width = width_for(right + PLAN.edge_act)
    frame(cd)
    return cd


def _pins(cd: CellDraw, bit0: cb.Bit, bit1: cb.Bit | None, rs: Restore, data) -> None:
    for net, isl, col in data:
        mos.strip_pin(cd, net, isl, col)
    bar_pin(cd, "D0", 0, PLAN.band_y, *bit0.d_bar)
    if bit1 is None:
        bar_pin(cd, "WE", 1, PLAN.band_y, *bit0.we_bar)
    else:
        bar_pin(cd, "D1", 0, PLAN.band_y, *bit1.d_bar)
        bar_pin(cd, "WE", 1, PLAN.band_y, bit0.we_bar[0], bit1.we_bar[1])
    mos.strip_pin(cd, "X", rs.isl_p, 2)


SPECS = [Spec("sorl_mux2_1", draw_mux2, MuxParams, "sorl_mux2.spice"),
         Spec("sorl_mux4_1", draw_mux4, MuxParams, "sorl_mux4.spice")]
