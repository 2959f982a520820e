"""What one cell's Liberty entry needs, measured at one corner on its extracted netlist.

    arc_tables   one ngspice run per arc: every (slew, load) point of the table in one transient;
                 delay (50 %), transition (20-80 %), internal energy per output rise and fall
    pin_caps     one run: every input pin toggled in its own instance; C = charge / VDD
    leakage      one run: every state in its own instance, supply current after a 10 ms hold
Energies: the mean of the charges through the supply and the ground source times VDD, less half
the load's C V dV (the part a timer adds as switching power); the output must be within 1 % of its
rail where the window starts and ends (else the slot is lengthened), leakage (< 1e-6 pJ) stays in.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from sorouteloop.simulate import ngspice
from sorouteloop.views.liberty import sim
from sorouteloop.views.liberty.describe import Arc, Description, evaluate
from sorouteloop.views.liberty.kitlib import Conventions
from sorouteloop.views.liberty.sim import CharError, Instance

A_NS_TO_PC = 1e3   # integral of amperes over ns, in pC
HEAVY_FROM = 5          # load index from which a point counts as heavy (0.6 and 1.0 x max load)
HEAVY_SETTLE_NS = 6.0   # their settling time (ramp excluded): about 4.6 output time constants
HEAVY_TMAX_PS = 50.0    # their largest time step (their output edges last hundreds of ps)
SLOW_SLEW_NS = 1.0      # rows with input slews from here on (ramps of 2 and 4 ns: the longest runs)...
SLOW_SLEW_TMAX_PS = 25.0  # ... take this largest time step at light loads
ENERGY_SETTLED = 0.01  # the output lies this close to its rail where an energy window starts and ends


@dataclass
class Edge:
    delay: float
    transition: float
    energy: float


@dataclass
class ArcTables:
    arc: Arc
    slews: tuple[float, ...]
    loads: tuple[float, ...]
    # keys: cell_rise, rise_transition, cell_fall, fall_transition, rise_power, fall_power
    tables: dict[str, np.ndarray] = field(default_factory=dict)


@dataclass
class Cell:
    name: str
    corner: str
    arcs: list[ArcTables] = field(default_factory=list)
    caps: dict[str, tuple[float, float]] = field(default_factory=dict)   # pin -> (rise, fall) pF
    leakage: list[tuple[dict, float]] = field(default_factory=list)       # (levels, pW)
    constraints: dict = field(default_factory=dict)


def _edges(w: sim.Waves, k: int, inst: Instance, out_vec: str, conv: Conventions, load: float,
           what: str, inputs: list[str]) -> dict[str, Edge]:
    """Measured output edges of instance k, caused by edges of its swept pin: {'rise'|'fall': Edge}."""
    vdd, lo, hi, mid = w.vdd, conv.slew_low, conv.slew_high, conv.delay_th
    ramp = sim.ramp_ns(inst.slew, conv)
    levels = sim._levels(inst.steps, inputs)
    found: dict[str, Edge] = {}
    shifts = {s: d for p, s, d in inst.shift if p == inst.swept}
    for s in range(1, len(inst.steps)):
        if levels[s][inst.swept] == levels[s - 1][inst.swept] or (inst.long and s not in inst.long):
            continue
        t0, t1 = w.slot_start[s] + shifts.get(s, 0.0), w.slot_end[s]
        before, after = (sim.level(w, out_vec, t, what) for t in (w.slot_start[s], t1))
        if before == after:
            continue
        rising = after == 1
        key = "rise" if rising else "fall"
        if key in found:
            raise CharError(f"{what}: output {key}s more than once")
        t_in = t0 + mid * ramp
        t_out = sim.crossing(w.time, w.v[out_vec], mid * vdd, t0, t1, rising)
        ta = sim.crossing(w.time, w.v[out_vec], (lo if rising else hi) * vdd, t0, t1, rising)
        tb = sim.crossing(w.time, w.v[out_vec], (hi if rising else lo) * vdd, t0, t1, rising)
        if None in (t_out, ta, tb):
            raise CharError(f"{what}: output {key} not measurable")
        for t, lv in ((w.slot_start[s], before), (t1, after)):
            if abs(sim.value_at(w, out_vec, t) - lv * vdd) > ENERGY_SETTLED * vdd:
                raise sim.Unsettled(f"{what}: output not within {ENERGY_SETTLED:.0%} of its rail at {t:.2f} ns "
                                    "(energy window)")
        q_vdd = -sim.integral(w, f"i(vdd{k})", t0, t1)
        q_vss = sim.integral(w, f"i(vss{k})", t0, t1)
        swing = abs(sim.value_at(w, out_vec, t1) - sim.value_at(w, out_vec, t0))
        energy = vdd * (q_vdd + q_vss) / 2 * A_NS_TO_PC - 0.5 * load * vdd * swing
        found[key] = Edge(t_out - t_in, tb - ta, energy)
    if set(found) != {"rise", "fall"}:
        raise CharError(f"{what}: output switched {sorted(found) or 'never'}, needs one rise and one fall")
    return found


def arc_points(netlist: Path, top: str, desc: Description, arc: Arc, corner: str, conv: Conventions,
               work: Path, points: list[tuple[float, float]], settle: float = sim.SETTLE_NS,
               tmax_ps: float = sim.TMAX_PS, used: list[float] | None = None) -> list[dict[str, Edge]]:
    """Measured edges at (slew, load) points (one transient); an output that has not settled by
    the end of its slot gets up to two retries, each with twice the settling time (the settling
    time that served is appended to ``used``)."""
    c = ngspice.corner(corner)
    insts = [Instance(arc.steps, arc.related, s, ((arc.pin, ld),), long=arc.long) for s, ld in points]
    what = f"{top.removesuffix('_tapped')} arc {arc.label} at {corner}"
    inputs, outputs = list(desc.inputs), list(desc.outputs)
    for attempt in (0, 1, 2):
        w = sim.run(netlist, top, c, conv, inputs, outputs, insts, work, what, settle, tmax_ps=tmax_ps)
        try:
            edges = [_edges(w, k, inst, f"v({arc.pin}_{k})", conv, ld, f"{what} (slew {s} ns, load {ld} pF)",
                            inputs) for k, (inst, (s, ld)) in enumerate(zip(insts, points))]
            if used is not None:
                used.append(settle)
            return edges
        except sim.Unsettled:
            if attempt == 2:
                raise
            settle *= 2
    raise AssertionError("unreachable")


TABLE_KEYS = (("cell_rise", "rise", "delay"), ("rise_transition", "rise", "transition"),
              ("cell_fall", "fall", "delay"), ("fall_transition", "fall", "transition"),
              ("rise_power", "rise", "energy"), ("fall_power", "fall", "energy"))


def tables_from(rows: list[dict[str, Edge]], shape: tuple[int, ...]) -> dict[str, np.ndarray]:
    return {key: np.array([getattr(r[edge], attr) for r in rows]).reshape(shape)
            for key, edge, attr in TABLE_KEYS}


def arc_row(netlist: Path, top: str, desc: Description, arc: Arc, corner: str, conv: Conventions,
            work: Path, slew: float, settles: list[float] | None = None) -> list[dict[str, Edge]]:
    """One row of the arc's tables: the given slew at every load of the cell's load index. Light
    and heavy loads run apart, the heavy ones with a longer settling time (the energy window
    needs the output within 1 % of its rail) and a larger time step. ``settles`` (light, heavy)
    are the settling times to start from; they are updated to the ones that served."""
    loads = conv.load_index(desc.drive * conv.max_cap)
    settles = settles if settles is not None else [sim.SETTLE_NS, HEAVY_SETTLE_NS]
    light_tmax = sim.TMAX_PS if slew < SLOW_SLEW_NS else SLOW_SLEW_TMAX_PS
    out = []
    for g, (part, tmax) in enumerate(((loads[:HEAVY_FROM], light_tmax), (loads[HEAVY_FROM:], HEAVY_TMAX_PS))):
        used: list[float] = []
        out += arc_points(netlist, top, desc, arc, corner, conv, work / f"g{g}", [(slew, ld) for ld in part],
                          settles[g], tmax, used)
        settles[g] = used[0]
    return out


def arc_rows(netlist: Path, top: str, desc: Description, arc: Arc, corner: str, conv: Conventions,
             work: Path) -> list[dict[str, Edge]]:
    """All rows of the arc's tables, slowest input slew first: a cell whose output needs longer
    to settle than the default needs it most at the fast slews, so the settling time found on
    one row starts the next and a retry is paid once per arc, not once per row."""
    settles = [sim.SETTLE_NS, HEAVY_SETTLE_NS]
    rows = {}
    for r in reversed(range(len(conv.slews))):
        rows[r] = arc_row(netlist, top, desc, arc, corner, conv, work / f"r{r}", conv.slews[r], settles)
    return [e for r in range(len(conv.slews)) for e in rows[r]]


def pin_caps(netlist: Path, top: str, desc: Description, corner: str, conv: Conventions,
             work: Path) -> dict[str, tuple[float, float]]:
    """(rise, fall) input capacitance of every input pin (the others low), at the table's third
    slew and the first load: one instance per pin, C = charge from its source / VDD."""
    c = ngspice.corner(corner)
    slew = conv.slews[2]
    inputs, outputs = list(desc.inputs), list(desc.outputs)
    insts = [Instance(({p: 0}, {p: 1}, {p: 0}), p, slew) for p in inputs]
    what = f"{top.removesuffix('_tapped')} pin capacitance at {corner}"
    w = sim.run(netlist, top, c, conv, inputs, outputs, insts, work, what)
    caps = {}
    for k, p in enumerate(inputs):
        vec = f"i(v{p}_{k})".lower()
        vec = next(v for v in w.v if v.lower() == vec)
        q = [sim.integral(w, vec, w.slot_start[s], w.slot_end[s]) * A_NS_TO_PC for s in (1, 2)]
        caps[p] = (-q[0] / c.vdd, q[1] / c.vdd)
        if min(caps[p]) <= 0:
            raise CharError(f"{what}: pin {p} took non-positive charge {q} pC")
    return caps


def leakage(netlist: Path, top: str, desc: Description, corner: str, conv: Conventions,
            work: Path) -> list[tuple[dict, float]]:
    """Leakage power (pW) in every state of ``desc.leakage_states()``: one instance per state,
    supply current at the end of a last, static slot held for ``sim.HOLD_MS`` (a few ns after a
    write, nodes that only leakage charges are still moving: the mux4 read 10x its DC value);
    outputs checked against the functions."""
    c = ngspice.corner(corner)
    inputs, outputs = list(desc.inputs), list(desc.outputs)
    states = desc.leakage_states()
    n = max(len(st) for _, st in states) + 1
    insts = [Instance(tuple(st) + ({},) * (n - len(st))) for _, st in states]
    what = f"{top.removesuffix('_tapped')} leakage at {corner}"
    w = sim.run(netlist, top, c, conv, inputs, outputs, insts, work, what, hold=True)
    t = w.slot_end[-1]
    out = []
    for k, (levels, _) in enumerate(states):
        for o, f in desc.outputs.items():
            want = evaluate(f, levels)
            if sim.level(w, f"v({o}_{k})", t, what) != want:
                raise CharError(f"{what}: {o} is not {want} in state {levels} (function {f!r})")
        out.append(({**levels, **{o: evaluate(f, levels) for o, f in desc.outputs.items()}},
                    -sim.value_at(w, f"i(vdd{k})", t) * c.vdd * 1e12))
    return out
