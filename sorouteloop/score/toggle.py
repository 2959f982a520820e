"""Toggle rate, energy per transition and the slow-corner check of one netlist (three ngspice runs).

Definitions (the same for every cell and mode):
  toggle rate   highest frequency f of a square wave on the bench input (two transitions per
                period) at which the output, loaded by the bench's track, still swings to within
                swing_tolerance (10 %) of both rails in steady state. typ corner.
  energy        supply energy per output transition (rise + fall over 2), load charging
                included, input source energy not. typ corner.
  slow check    at the slow corner, a bit pattern at the bench's slow_ghz: every bit sampled at
                the end of its half period within 10 % of the expected rail (function + swing).
                Its worst margin (V) is the constraint: >= 0 holds.

Run 1 (step) gives the energy and the settle times, whose slower one predicts f0; run 2 drives
the input at f0 x FACTORS in turn and interpolates the swing margin to zero.
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from sorouteloop.extract.magic import subckt_ports
from sorouteloop.rules import LIB
from sorouteloop.score.bench import SLOW_SAMPLE, Bench
from sorouteloop.simulate import ngspice

TOL = LIB["swing_tolerance"]
FACTORS = (0.9, 1.0, 1.1, 1.2, 1.35)  # around f0 (from the step run), ascending
SHIFT = 1.5              # grid moved by about its span when all factors pass (or all fail)
TRIES = 4
SETTLE_NS = 4.0          # step run: each level held this long; slower cells fail as "no settle"
STEP_PS = 5.0
TMAX_PS = 10.0           # largest time step at least; a fraction of the shortest half period above
STEPS_PER_HALF = 40
SLOW_PATTERN = (0, 1, 0, 0, 1, 1, 0, 1, 0)
SCORE_VERSION = 2        # bump when a definition or method changes: studies keep one version
PERIODS = 3              # steady-state periods of each instance in run 2 (the last is checked)


class ScoreError(RuntimeError):
    """The candidate cannot be scored (does not switch, does not settle): the reason says why."""


@dataclass
class ToggleScores:
    toggle_ghz: float
    energy_fj: float
    slow_margin_v: float      # >= 0: slow-corner function and swing hold
    settle_ps: tuple[float, float]   # (rise, fall) from the step run
    toggle_bounded: bool = True      # False: passed at the highest factor (a lower bound)


def _pwl(points: list[tuple[float, float]]) -> str:
    return "PWL(" + " ".join(f"{t:.5f}n {v:.4f}" for t, v in points) + ")"


def _levels_pwl(levels: list[tuple[float, int]], vdd: float, slew_ns: float) -> str:
    """Piecewise-linear source for (time, level) changes; the first entry is the initial level."""
    pts = [(0.0, levels[0][1] * vdd)]
    last = levels[0][1]
    for t, lv in levels[1:]:
        if lv != last:
            pts += [(t, last * vdd), (t + slew_ns, lv * vdd)]
            last = lv
    return _pwl(pts)


def _held_sources(b: Bench, vdd: float) -> list[str]:
    """Sources of the pins that do not toggle: setup vectors one per setup_step_ns (a pin keeps its
    last value), then the static level from the end of the setup on."""
    lines = []
    for pin in b.held_pins():
        changes = [(k * b.setup_step_ns, vec[pin]) for k, vec in enumerate(b.setup) if pin in vec]
        if pin in b.static:
            changes.append((b.setup_ns, b.static[pin]))
        if changes[0][0] > 0:
            changes.insert(0, (0.0, changes[0][1]))
        lines.append(f"V_{pin} {pin} 0 {_levels_pwl(changes, vdd, b.slew_ps * 1e-3)}")
    return lines


def _instance(tag: str, ports: list[str], top: str, b: Bench) -> list[str]:
    nets = {"VDD": f"vdd_{tag}", "VSS": "0", b.input: f"in_{tag}", b.output: f"out_{tag}"}
    lines = [f"Xdut_{tag} {' '.join(nets.get(p, p) for p in ports)} {top}"]
    return lines + b.load.spice(f"out_{tag}", tag)


def _deck(title: str, netlist: Path, top: str, corner: ngspice.Corner, body: list[str],
          tstop_ns: float, vectors: list[str], tmax_ps: float = TMAX_PS) -> str:
    return "\n".join([f"* {title}", ngspice.header(corner), f".include {Path(netlist).resolve()}",
                      *body, f".tran {STEP_PS:g}p {tstop_ns:.4f}n 0 {max(tmax_ps, TMAX_PS):.3g}p",
                      ".control", "run", f"wrdata out.txt {' '.join(vectors)}", ".endc", ".end", ""])


def _read(work: Path, names: list[str]) -> dict[str, np.ndarray]:
    data = ngspice.read_wrdata(work / "out.txt", names)
    data["time"] = data["time"] * 1e9
    return data


def _crossing(t: np.ndarray, v: np.ndarray, t_from: float, level: float, rising: bool) -> float:
    """First time >= t_from where v crosses level in the given direction (nan if never)."""
    i0 = int(np.searchsorted(t, t_from))
    seg = v[i0:] >= level if rising else v[i0:] <= level
    hit = np.flatnonzero(seg)
    if not hit.size:
        return math.nan
    k = i0 + hit[0]
    if k == 0:
        return float(t[0])
    t0, t1, v0, v1 = t[k - 1], t[k], v[k - 1], v[k]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0)) if v1 != v0 else float(t1)


def step_run(netlist: Path, top: str, b: Bench, work: Path) -> tuple[float, tuple[float, float]]:
    """Energy per transition (fJ) and settle times (ps, input 50 % -> output within 10 % of the rail)."""
    c = ngspice.corner("typ")
    ports = subckt_ports(netlist, top)
    b.check_ports(ports, top)
    slew = b.slew_ps * 1e-3
    t0 = b.setup_ns + 0.2
    t1 = t0 + SETTLE_NS
    tstop = t1 + SETTLE_NS
    body = [f"Vvdd_s vdd_s 0 {c.vdd}", *_held_sources(b, c.vdd),
            f"Vin_s in_s 0 {_pwl([(0, 0), (t0, 0), (t0 + slew, c.vdd), (t1, c.vdd), (t1 + slew, 0)])}",
            *_instance("s", ports, top, b)]
    ngspice.run(_deck(f"{top}: step", netlist, top, c, body, tstop, ["v(in_s)", "v(out_s)", "i(vvdd_s)"]),
                work, "step")  # TMAX_PS: the energy integral needs the fine steps
    d = _read(work, ["in", "out", "i"])
    t, out = d["time"], d["out"]
    hi, lo = c.vdd * (1 - TOL), c.vdd * TOL
    first_up = not b.inverting
    rise_edge, fall_edge = t0 + slew / 2, t1 + slew / 2
    a = _crossing(t, out, rise_edge, hi if first_up else lo, first_up)
    z = _crossing(t, out, fall_edge, lo if first_up else hi, not first_up)
    if math.isnan(a) or a > t1 or math.isnan(z):
        raise ScoreError(f"output does not settle within {SETTLE_NS:g} ns of an input edge (typ)")
    m = t >= t0 - 0.05
    energy_fj = -c.vdd * np.trapezoid(d["i"][m], t[m] * 1e-9) * 1e15 / 2
    settle = ((a - rise_edge) * 1e3, (z - fall_edge) * 1e3)
    return float(energy_fj), (settle if first_up else settle[::-1])


def _segments(t0: float, freqs: list[float], vdd: float, slew_ps: float) -> tuple[str, list[tuple[float, float]]]:
    """One input, PERIODS square-wave periods at each frequency in turn; returns the PWL source
    and each segment's checked window (its last period)."""
    pts, t, level, windows = [(0.0, 0.0)], t0, 0, []
    for f in freqs:
        half, slew = 0.5 / f, min(slew_ps * 1e-3, 0.25 / f)
        for _ in range(2 * PERIODS):
            pts += [(t, level * vdd), (t + slew, (1 - level) * vdd)]
            level, t = 1 - level, t + half
        windows.append((t - 2 * half, t))
    return _pwl(pts), windows


def _margins(netlist: Path, top: str, ports: list[str], b: Bench, freqs: list[float],
             work: Path) -> list[float]:
    """Steady-state swing margin (V) at each frequency: one instance driven at each frequency in
    turn (PERIODS periods each, the last one checked). One instance, not one per frequency: the
    cost of a run grows with devices x time points, and idle copies would count in every point."""
    c = ngspice.corner("typ")
    t0 = b.setup_ns + 0.2
    src, windows = _segments(t0, freqs, c.vdd, b.slew_ps)
    body = [*_held_sources(b, c.vdd), f"Vvdd_t vdd_t 0 {c.vdd}", f"Vin_t in_t 0 {src}",
            *_instance("t", ports, top, b)]
    tmax = 1e3 * 0.5 / max(freqs) / STEPS_PER_HALF
    ngspice.run(_deck(f"{top}: toggle", netlist, top, c, body, windows[-1][1], ["v(out_t)"], tmax), work, "toggle")
    d = _read(work, ["out"])
    t = d["time"]
    margins = []
    for w0, w1 in windows:
        v = d["out"][(t >= w0) & (t <= w1)]
        margins.append(float(min(v.max() - c.vdd * (1 - TOL), c.vdd * TOL - v.min())))
    return margins


def toggle_run(netlist: Path, top: str, b: Bench, f0_ghz: float, work: Path) -> tuple[float, bool]:
    """Toggle rate (GHz): the swing margin interpolated to zero (in log f) between the highest
    passing and the lowest failing instance of f0 x FACTORS; the grid moves when all pass or all
    fail. Returns (value, bounded); unbounded means it passed at the top of the last grid."""
    ports = subckt_ports(netlist, top)
    f = f0_ghz
    for _ in range(TRIES):
        freqs = [f * k for k in FACTORS]
        margins = _margins(netlist, top, ports, b, freqs, work)
        if margins[0] < 0:
            f /= SHIFT
            continue
        for k in range(1, len(freqs)):
            if margins[k] < 0:
                x0, x1 = math.log(freqs[k - 1]), math.log(freqs[k])
                m0, m1 = margins[k - 1], margins[k]
                return math.exp(x0 + (x1 - x0) * m0 / (m0 - m1)), True
        f *= SHIFT
    if margins[0] < 0:
        raise ScoreError(f"output does not swing within {TOL:.0%} of the rails even at "
                         f"{freqs[0]:.3g} GHz (typ)")
    return freqs[-1], False


def slow_run(netlist: Path, top: str, b: Bench, work: Path) -> float:
    """Worst margin (V) of the bit pattern at b.slow_ghz, slow corner (>= 0: holds)."""
    c = ngspice.corner("slow")
    ports = subckt_ports(netlist, top)
    half = 0.5 / b.slow_ghz
    t0 = b.setup_ns + 0.2
    changes = [(0.0, 0)] + [(t0 + k * half, bit) for k, bit in enumerate(SLOW_PATTERN)]
    tstop = t0 + len(SLOW_PATTERN) * half
    body = [f"Vvdd_w vdd_w 0 {c.vdd}", *_held_sources(b, c.vdd),
            f"Vin_w in_w 0 {_levels_pwl(changes, c.vdd, min(b.slew_ps * 1e-3, half / 4))}",
            *_instance("w", ports, top, b)]
    ngspice.run(_deck(f"{top}: slow", netlist, top, c, body, tstop, ["v(out_w)"], 1e3 * half / STEPS_PER_HALF),
                work, "slow")
    d = _read(work, ["out"])
    worst = math.inf
    for k, bit in enumerate(SLOW_PATTERN):
        v = float(np.interp(t0 + (k + SLOW_SAMPLE) * half, d["time"], d["out"]))
        want = bit ^ int(b.inverting)
        worst = min(worst, v - c.vdd * (1 - TOL) if want else c.vdd * TOL - v)
    return worst


def score(netlist: Path, top: str, b: Bench, work: Path) -> ToggleScores:
    work = Path(work)
    energy, settle = step_run(netlist, top, b, work / "step")
    f0 = 1e3 / (2 * max(settle))
    f, bounded = toggle_run(netlist, top, b, f0, work / "toggle")
    slow = slow_run(netlist, top, b, work / "slow")
    return ToggleScores(round(f, 4), round(energy, 3), round(slow, 4),
                        (round(settle[0], 1), round(settle[1], 1)), bounded)
