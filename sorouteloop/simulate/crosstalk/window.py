"""The receiver's limits: which glitches it rejects, and the window Dt it needs.

map      a glitch of amplitude a (fraction of VDD) and width w (at half amplitude, MAP_EDGE_NS
         ramps) is forced on V (ideal source) while both taps see an aggressor edge of the same
         direction at the glitch start (ideal ramp at A). Extracted sorl_rxta_1 + two
         sorl_atap_1; rising glitches with the victim low, falling ones with it high. Rejected:
         output glitch below REJECT_FRACTION x VDD.
Dt       on the receiver-case bench (coupled track, case I's driver, extracted taps): the window
         the cell provides is A_I to A_DD (the stage-2 output, probed in the schematic-level
         cell: extracted nets carry no names); the window it needs comes from a variant whose
         delay stages are replaced by ideal A_DD/B_DD edges Dt after the taps' A_I/B_I edges:
         the smallest Dt on DT_GRID_PS that reaches the target reduction.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from sorouteloop import schematics
from sorouteloop.layout.track import TrackRC
from sorouteloop.signoff.lvs import cdl_to_spice_x
from sorouteloop.simulate import ngspice
from sorouteloop.simulate.crosstalk import bench, config as C

RX = "sorl_rxta_1"


# --- glitch map ------------------------------------------------------------------------------

@dataclass
class GlitchMap:
    corner: str
    amplitudes: list[float]      # fraction of VDD
    widths_ns: list[float]
    out_rise: np.ndarray         # output glitch / VDD, [amplitude, width], rising glitch on V
    out_fall: np.ndarray

    def rejected(self) -> np.ndarray:
        return np.maximum(self.out_rise, self.out_fall) < C.REJECT_FRACTION

    def widest(self) -> list[tuple[float, float | None]]:
        """(amplitude, widest rejected width) per amplitude (None: none rejected)."""
        rej = self.rejected()
        out = []
        for i, a in enumerate(self.amplitudes):
            ok = [w for j, w in enumerate(self.widths_ns) if rej[i, : j + 1].all()]
            out.append((a, max(ok) if ok else None))
        return out

    def tallest(self) -> list[tuple[float, float | None]]:
        """(width, tallest rejected amplitude) per width."""
        rej = self.rejected()
        out = []
        for j, w in enumerate(self.widths_ns):
            ok = [a for i, a in enumerate(self.amplitudes) if rej[: i + 1, j].all()]
            out.append((w, max(ok) if ok else None))
        return out


def _glitch_pwl(base: float, peak: float, t0: float, width: float) -> str:
    e = C.MAP_EDGE_NS
    hold = max(0.0, width - e)
    pts = [(0, base), (t0, base), (t0 + e, peak), (t0 + e + hold, peak), (t0 + 2 * e + hold, base)]
    return "PWL(" + " ".join(f"{t:.4f}n {v:.4f}" for t, v in pts) + ")"


def _map_row(rxta: bench.Cell, tap: bench.Cell, corner: str, pol: str, i: int, work: Path) -> np.ndarray:
    """One row of the map (one polarity, one amplitude, every width) in one deck."""
    c = ngspice.corner(corner)
    t0, e = 1.0, C.MAP_EDGE_NS
    stop = t0 + 2 * e + max(C.MAP_WIDTHS_NS) + 1.5
    base, sign = (0.0, 1) if pol == "r" else (c.vdd, -1)
    agg = (f"PWL(0 0 {t0}n 0 {t0 + e}n {c.vdd:g})" if pol == "r"
           else f"PWL(0 {c.vdd:g} {t0}n {c.vdd:g} {t0 + e}n 0)")
    a = C.MAP_AMPLITUDES[i]
    lines = [f"* receiver glitch map, {corner}, {pol} amplitude {a:g}", ngspice.header(c),
             f".include {rxta.netlist}", f".include {tap.netlist}", f"Vdd vdd 0 {c.vdd:g}",
             f"Vagg agg 0 {agg}"]
    vecs = []
    for j, w in enumerate(C.MAP_WIDTHS_NS):
        t = f"w{j}"
        lines.append(f"Vv_{t} v_{t} 0 {_glitch_pwl(base, base + sign * a * c.vdd, t0, w)}")
        for x in "ab":
            lines.append(tap.instance(f"tap{x}_{t}", {"A": "agg", "A_D": f"{x}d_{t}", "A_I": f"{x}i_{t}",
                                                      "VDD": "vdd", "VSS": "0"}))
        lines.append(rxta.instance(f"rx_{t}", {"V": f"v_{t}", "Y": f"y_{t}", "A_D": f"ad_{t}",
                                               "A_I": f"ai_{t}", "B_D": f"bd_{t}", "B_I": f"bi_{t}",
                                               "VDD": "vdd", "VSS": "0"}))
        lines.append(f"Cl_{t} y_{t} 0 {C.LOAD_FF:g}f")
        vecs.append(f"v(y_{t})")
    lines += [f".tran {C.STEP_NS}n {stop:.3f}n", ".control", "set wr_singlescale", "run",
              f"wrdata map.txt {' '.join(vecs)}", ".endc", ".end"]
    work = Path(work) / f"{pol}{i}"
    data = np.loadtxt(bench.run_cached("\n".join(lines) + "\n", work, "map", "map.txt"), ndmin=2)
    t = data[:, 0] * 1e9
    row = []
    for k in range(len(C.MAP_WIDTHS_NS)):
        y = data[:, 1 + k]
        settled = float(np.interp(t0, t, y))
        row.append(float(np.max(np.abs(y[t >= t0] - settled))) / c.vdd)
    return np.array(row)


def glitch_map(rxta: bench.Cell, tap: bench.Cell, corner: str, work: Path, jobs: int = 4) -> GlitchMap:
    from concurrent.futures import ThreadPoolExecutor

    rows = [(pol, i) for pol in "rf" for i in range(len(C.MAP_AMPLITUDES))]
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        res = list(ex.map(lambda r: _map_row(rxta, tap, corner, r[0], r[1], Path(work)), rows))
    n = len(C.MAP_AMPLITUDES)
    return GlitchMap(corner, list(C.MAP_AMPLITUDES), list(C.MAP_WIDTHS_NS),
                     np.array(res[:n]), np.array(res[n:]))


# --- the window Dt ---------------------------------------------------------------------------

def schematic_cell(work: Path, windowed: bool = False) -> bench.Cell:
    """The receiver's hand-written schematic as a simulation subcircuit. ``windowed``: its delay
    stages removed and A_DD/B_DD made ports, to be driven by ideal edges."""
    text = cdl_to_spice_x(schematics.render(RX))
    ports = schematics.ports(text, RX)
    top = RX + ("_win" if windowed else "_sch")
    if windowed:
        text = "\n".join(l for l in text.splitlines() if not re.match(r"X?M[NP]D[AB]", l))
        ports = ports + ["A_DD", "B_DD"]
        text = re.sub(rf"^\.SUBCKT {RX} .*$", f".SUBCKT {top} {' '.join(ports)}", text, flags=re.M)
    else:
        text = re.sub(rf"^\.SUBCKT {RX} ", f".SUBCKT {top} ", text, flags=re.M)
    text = re.sub(rf"^\.ENDS {RX}", f".ENDS {top}", text, flags=re.M)
    path = Path(work) / f"{top}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return bench.Cell(top, ports, path.resolve(), bench.device_area_um2(text))


@dataclass
class Window:
    corner: str
    provided_ps: float                     # A_I to A_DD in the cell (schematic level, receiver bench)
    needed_ps: dict[float, float | None]   # driver size -> smallest Dt reaching the target
    scan: dict[float, list[tuple[float, float]]]   # driver size -> [(Dt ps, reduction)]

    def hardest(self) -> tuple[float, float] | None:
        """(driver size, needed Dt) for the smallest driver that some Dt on the grid protects."""
        ok = [(s, d) for s, d in self.needed_ps.items() if d is not None]
        return min(ok) if ok else None


def _crossings(t: np.ndarray, v: np.ndarray, level: float) -> list[float]:
    s = np.sign(v - level)
    idx = np.where(s[:-1] * s[1:] < 0)[0]
    return [float(t[i] - (v[i] - level) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])) for i in idx]


def window(sizes: list[float], rc: TrackRC, corner: str, tap: bench.Cell, work: Path) -> Window:
    """Provided window (at sizes[0]) and the needed one for each driver size in ``sizes``."""
    work = Path(work)
    vdd = ngspice.corner(corner).vdd
    # 1. the cell as drawn (schematic level): A_I and the internal A_DD of aggressor A
    sch = schematic_cell(work)
    cp = bench.Copy("w", 0, sizes[0], receiver=sch, tap=tap)
    deck = bench.deck([cp], rc, corner).replace(
        "wrdata bench.txt", "wrdata probe.txt v(ai_w) v(xrx_w.a_dd)\nwrdata bench.txt")
    d = np.loadtxt(bench.run_cached(deck, work / "provided", "provided", "probe.txt"), ndmin=2)
    t = d[:, 0] * 1e9
    ai = _crossings(t, d[:, 1], vdd / 2)
    add = _crossings(t, d[:, 2], vdd / 2)
    provided = [min((x for x in add if x > a), default=np.nan) - a for a in ai]
    provided_ps = float(np.nanmean(provided)) * 1e3
    # 2. ideal A_DD / B_DD edges Dt after the taps' A_I edges (same for B: the taps are equal)
    win = schematic_cell(work, windowed=True)
    copies, keys = [], []
    for size in sizes:
        for k, dt in enumerate(C.DT_GRID_PS):
            tag = f"d{len(copies)}"
            pts = [(0.0, vdd)]          # A_DD = A: the aggressors start high (see config)
            level = vdd
            for a in ai:
                pts += [(a + dt * 1e-3, level), (a + dt * 1e-3 + C.EDGE_NS, vdd - level)]
                level = vdd - level
            pwl = "PWL(" + " ".join(f"{x:.4f}n {v:.4f}" for x, v in pts) + ")"
            copies.append(bench.Copy(tag, 0, size, receiver=win, tap=tap,
                                     rxta_nets={"A_DD": "dd_{t}", "B_DD": "dd_{t}"},
                                     extra=(f"Vdd_dt_{tag} dd_{tag} 0 {pwl}",)))
            keys.append((size, float(dt)))
    ms = bench.run(copies, rc, corner, work / "needed")
    scan: dict[float, list[tuple[float, float]]] = {}
    for (size, dt), m in zip(keys, ms):
        scan.setdefault(size, []).append((dt, m.reduction))
    needed = {s: next((dt for dt, r in sc if r >= C.TARGET), None) for s, sc in scan.items()}
    return Window(corner, provided_ps, needed, scan)


def waveforms(size: float, rc: TrackRC, corner: str, rxta: bench.Cell, tap: bench.Cell,
              work: Path) -> dict[str, np.ndarray]:
    """V, Y and A_I around the aggressor edges: the receiver against an inverter receiver of the
    same driver size (for the report's picture)."""
    copies = [bench.Copy("rx", 0, size, receiver=rxta, tap=tap), bench.Copy("inv", 0, size)]
    names = ["vf_rx", "y_rx", "ai_rx", "vf_inv", "y_inv"]
    deck = bench.deck(copies, rc, corner).replace(
        "wrdata bench.txt", "wrdata wave.txt " + " ".join(f"v({n})" for n in names) + "\nwrdata bench.txt")
    d = np.loadtxt(bench.run_cached(deck, Path(work), "wave", "wave.txt"), ndmin=2)
    out = {"time_ns": d[:, 0] * 1e9, "size": np.array(size)}
    out.update({n: d[:, 1 + k] for k, n in enumerate(names)})
    return out
