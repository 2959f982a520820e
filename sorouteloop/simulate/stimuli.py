"""Logic stimuli per cell: the vectors both simulators receive (see logic.py)."""
from __future__ import annotations

from sorouteloop.simulate.logic import Stimulus

TRACK_LOAD_FF = 20.0  # output load of the functional test (a short track and a few gates)


def driver() -> Stimulus:
    seq = [0, 1, 0, 0, 1, 1, 0, 1]
    return Stimulus(["A"], ["X"], [{"A": a} for a in seq], load_ff={"X": TRACK_LOAD_FF})


STIMULI = {
    "sorl_drv_1": driver,
    "sorl_drv_2": driver,
    "sorl_drv_4": driver,
}


def for_cell(name: str) -> Stimulus | None:
    """The cell's stimulus, or None for cells without logic (tap, fill: DC test instead)."""
    make = STIMULI.get(name)
    return make() if make else None
