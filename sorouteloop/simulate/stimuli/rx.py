"""Receiver and aggressor tap: logic vectors for the post-layout comparison.

The receiver gets its aggressor copies as a pair of taps would drive them (A_I = not a, A_D = a),
so every settled sample has Y = V; the vectors move V alone, the aggressors alone (the window
then holds Y, which must still equal V), and V together with an aggressor in both directions.
"""
from __future__ import annotations

from sorouteloop.simulate.logic import Stimulus

RX_LOAD_FF = 10.0     # output load of the functional test (a gate and a short wire)


def _agg(name: str, level: int) -> dict[str, int]:
    return {f"{name}_D": level, f"{name}_I": 1 - level}


def _vec(v: int, a: int, b: int) -> dict[str, int]:
    return {"V": v, **_agg("A", a), **_agg("B", b)}


def receiver() -> Stimulus:
    seq = [(0, 0, 0), (1, 0, 0), (0, 0, 0), (0, 1, 0), (0, 1, 1), (1, 1, 1), (1, 0, 1), (1, 0, 0),
           (0, 1, 1), (1, 0, 0), (1, 1, 1), (0, 0, 0), (0, 1, 1), (1, 1, 1), (0, 0, 0)]
    return Stimulus(["V", "A_D", "A_I", "B_D", "B_I"], ["Y"], [_vec(*s) for s in seq],
                    load_ff={"Y": RX_LOAD_FF})


def tap() -> Stimulus:
    seq = [0, 1, 0, 0, 1, 1, 0, 1]
    return Stimulus(["A"], ["A_D", "A_I"], [{"A": a} for a in seq], load_ff={"A_D": 3.0, "A_I": 3.0})


STIMULI = {"sorl_rxta_1": receiver, "sorl_atap_1": tap}
