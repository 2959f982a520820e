"""Setup, hold and minimum pulse width of level-sensitive storage (data vs enable falling).

One sweep serves setup and hold: the data edge moves against the enable's falling edge by
delta = t50(data) - t50(enable). Each instance starts with the old value stored (enable high),
then enable falls and data changes. Per data slew x enable slew (the kit's 4 x 4 constraint
grid) a coarse sweep of delta finds both boundaries, a fine sweep refines each (one ngspice run
each per data slew):

    setup: the new value is stored and its data -> output delay is at most 10 % above the delay
           with early data; setup time = -(largest passing delta)
    hold:  the old value stays and the output moves less than 10 % of VDD; hold time = smallest
           passing delta
Minimum pulse width (measured only where the cell's owner recorded none): the shortest enable
pulse that stores a new value.
"""
from __future__ import annotations

from pathlib import Path

import numpy as np

from sorouteloop.simulate import ngspice
from sorouteloop.views.liberty import sim
from sorouteloop.views.liberty.describe import Description
from sorouteloop.views.liberty.kitlib import Conventions
from sorouteloop.views.liberty.sim import CharError, Instance

COARSE, FINE = 10, 5
PUSHOUT = 1.10      # setup: allowed growth of the data -> output delay
GLITCH = 0.10       # hold: allowed output excursion (fraction of VDD)
PRE_NS = 2.0        # settling of the old value before the sweep slot
SWEEP_TMAX_PS = 50.0  # largest time step of a sweep: stored or not, and a 50 % crossing, are read


def _sweep(net, top, d: Description, corner: str, conv: Conventions, work: Path, rising: bool,
           w_slew: float, pairs: list[tuple[float, float]], what: str) -> list[dict]:
    """Simulate (data slew, delta) pairs at one enable slew; per pair: stored, delay, excursion."""
    c = ngspice.corner(corner)
    st = d.storage
    data, en = st.data[0], st.enable
    out_pin = next(p for p, f in d.outputs.items() if f.replace(" ", "") in ("IQ", "IQ0"))
    old, new = (0, 1) if rising else (1, 0)
    rw = sim.ramp_ns(w_slew, conv)
    # every data ramp must start inside the sweep slot: shift_d = lead + dl + rw/2 - rd/2 >= 0
    lead = max([sim.ramp_ns(ds, conv) / 2 - rw / 2 - dl for ds, dl in pairs] + [0.0])
    insts = []
    for ds, dl in pairs:
        rd = sim.ramp_ns(ds, conv)
        shift_d = lead + dl + rw / 2 - rd / 2
        insts.append(Instance(({en: 1, data: old}, {en: 0, data: new}), en, w_slew,
                              shift=((en, 1, lead), (data, 1, shift_d)), ramps=((data, ds),)))
    span = max(sim.ramp_ns(ds, conv) + abs(dl) for ds, dl in pairs) + lead + rw
    w = sim.run(net, top, c, conv, list(d.inputs), list(d.outputs), insts, work, what,
                durations=[PRE_NS, span + 2 * sim.SETTLE_NS], tmax_ps=SWEEP_TMAX_PS)
    res = []
    t0, t1 = w.slot_start[1], w.slot_end[1]
    for k, (ds, dl) in enumerate(pairs):
        vec = f"v({out_pin}_{k})"
        if sim.level(w, vec, t0, what) != old:
            raise CharError(f"{what}: {out_pin} did not hold {old} before the sweep")
        stored = sim.level(w, vec, t1, what) == new
        t_d = t0 + lead + dl + rw / 2
        tq = sim.crossing(w.time, w.v[vec], 0.5 * c.vdd, t0, t1, rising) if stored else None
        m = (w.time >= t0) & (w.time <= t1)
        exc = float(np.max(np.abs(w.v[vec][m] - old * c.vdd))) / c.vdd
        res.append({"stored": stored, "delay": None if tq is None else tq - t_d, "excursion": exc})
    return res


def _boundaries(deltas, res, d0: float, what: str) -> tuple[int, int]:
    """Index of the last setup pass and of the first hold pass in an increasing delta sweep."""
    setup_ok = [r["stored"] and r["delay"] <= PUSHOUT * d0 for r in res]
    hold_ok = [not r["stored"] and r["excursion"] < GLITCH for r in res]
    if not setup_ok[0] or not hold_ok[-1]:
        raise CharError(f"{what}: sweep from {deltas[0]:.3f} to {deltas[-1]:.3f} ns does not span "
                        "the capture window")
    i_s = setup_ok.index(False) - 1
    j_h = len(hold_ok) - hold_ok[::-1].index(False)
    return i_s, j_h


def _interp(x0, x1, y0, y1, target) -> float:
    if y0 is None or y1 is None or y1 == y0:
        return (x0 + x1) / 2
    return float(np.clip(x0 + (target - y0) * (x1 - x0) / (y1 - y0), min(x0, x1), max(x0, x1)))


def setup_hold(net, top, d: Description, corner: str, conv: Conventions, work: Path, rising: bool,
               w_slew: float) -> dict[str, list[float]]:
    """Setup and hold (ns) for each data slew of the constraint grid, at one enable slew."""
    edge = "rise" if rising else "fall"
    what = f"{top.removesuffix('_tapped')} setup/hold {d.storage.data[0]} {edge} vs {d.storage.enable} " \
           f"slew {w_slew} at {corner}"
    rw = sim.ramp_ns(w_slew, conv)
    grids = {}
    for ds in conv.constraint_slews:
        span = sim.ramp_ns(ds, conv) + rw + 1.0
        grids[ds] = list(np.linspace(-span, span / 2, COARSE))
    setup, hold = [], []
    for ds in conv.constraint_slews:
        # one run per data slew: a run lasts as long as its slowest ramp needs, and every
        # instance in it pays for every time step
        g = grids[ds]
        res = _sweep(net, top, d, corner, conv, work / f"{edge}_{w_slew}_{ds}_c", rising, w_slew,
                     [(ds, dl) for dl in g], what)
        d0 = res[0]["delay"]
        i_s, j_h = _boundaries(g, res, d0, what)
        (s_lo, s_hi), (h_lo, h_hi) = (g[i_s], g[i_s + 1]), (g[j_h - 1], g[j_h])
        fine_pairs = [(ds, dl) for lo, hi in ((s_lo, s_hi), (h_lo, h_hi)) for dl in np.linspace(lo, hi, FINE)]
        fine = _sweep(net, top, d, corner, conv, work / f"{edge}_{w_slew}_{ds}_f", rising, w_slew, fine_pairs, what)
        rs, rh = fine[:FINE], fine[FINE:]
        gs, gh = np.linspace(s_lo, s_hi, FINE), np.linspace(h_lo, h_hi, FINE)
        ok = [r["stored"] and r["delay"] <= PUSHOUT * d0 for r in rs]
        i = (ok.index(False) if False in ok else FINE) - 1
        if i < 0:
            s = gs[0]
        elif i == FINE - 1:
            s = gs[-1]
        else:
            s = _interp(gs[i], gs[i + 1], rs[i]["delay"], rs[i + 1]["delay"], PUSHOUT * d0)
        setup.append(-s)
        okh = [not r["stored"] and r["excursion"] < GLITCH for r in rh]
        j = FINE - okh[::-1].index(False) if False in okh else 0
        if j == 0 or j >= FINE:
            h = gh[min(j, FINE - 1)]
        else:
            h = _interp(gh[j - 1], gh[j], rh[j - 1]["excursion"], rh[j]["excursion"], GLITCH) \
                if not rh[j - 1]["stored"] else gh[j]
        hold.append(h)
    return {"setup": setup, "hold": hold}


def min_pulse(net, top, d: Description, corner: str, conv: Conventions, work: Path) -> list[float]:
    """Shortest enable pulse (ns, 50 %-50 %) that stores a new value, per enable slew."""
    c = ngspice.corner(corner)
    st = d.storage
    data, en = st.data[0], st.enable
    out_pin = next(p for p, f in d.outputs.items() if f.replace(" ", "") in ("IQ", "IQ0"))
    what = f"{top.removesuffix('_tapped')} min pulse width {en} at {corner}"
    result = []
    for ws in conv.constraint_slews:
        r = sim.ramp_ns(ws, conv)
        lo, hi = 0.0, 4 * r + 3.0
        for it in range(2):
            widths = list(np.linspace(lo, hi, COARSE))
            insts = [Instance(({en: 1, data: 0}, {en: 0}, {data: 1}, {en: 1}, {en: 0}), en, ws,
                              shift=((en, 4, pw - hi - r),)) for pw in widths]
            # the falling ramp starts pw after the rising one started: slot 3 lasts hi + r
            w = sim.run(net, top, c, conv, list(d.inputs), list(d.outputs), insts, work / f"{ws}_{it}", what,
                        durations=[PRE_NS, PRE_NS, PRE_NS, hi + r, r + 2 * sim.SETTLE_NS])
            ok = [sim.level(w, f"v({out_pin}_{k})", w.slot_end[-1], what) == 1 for k in range(len(widths))]
            if not ok[-1]:
                raise CharError(f"{what}: no pulse up to {hi:.2f} ns stores a value (slew {ws})")
            first = ok.index(True)
            if first == 0:
                lo = hi = widths[0]
                break
            lo, hi = widths[first - 1], widths[first]
        result.append(hi)
    return result


def jobs(net, top, d: Description, corner: str, conv: Conventions, work: Path, need_mpw: bool):
    out = []
    for rising in (True, False):
        for ws in conv.constraint_slews:
            out.append((f"setup/hold {'rise' if rising else 'fall'} {ws}",
                        lambda r=rising, ws=ws: setup_hold(net, top, d, corner, conv, work, r, ws)))
    if need_mpw:
        out.append(("min pulse width", lambda: min_pulse(net, top, d, corner, conv, work / "mpw")))
    return out


def collect(d: Description, conv: Conventions, results: dict) -> dict:
    """{data pin: {setup_falling|hold_falling: {rise_constraint|fall_constraint: 4x4}}, mpw}.

    Table rows: data (constrained) slew; columns: enable (related) slew."""
    tables: dict = {"setup_falling": {}, "hold_falling": {}}
    for edge, key in (("rise", "rise_constraint"), ("fall", "fall_constraint")):
        cols = [results[f"setup/hold {edge} {ws}"] for ws in conv.constraint_slews]
        tables["setup_falling"][key] = np.array([c["setup"] for c in cols]).T
        tables["hold_falling"][key] = np.array([c["hold"] for c in cols]).T
    out = {d.storage.data[0]: tables}
    if "min pulse width" in results:
        out["mpw"] = {"values": results["min pulse width"], "source": "measured"}
    return out
