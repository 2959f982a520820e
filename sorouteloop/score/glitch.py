"""The receiver's glitch score for the sizing loop: one sorl_rxta_1 parameter set, drawn and
extracted, on the crosstalk study's receiver bench (coupled Metal2 track, aggressor taps).

    from sorouteloop.score.glitch import score
    s = score({"wn0": 0.5, "wp0": 1.0}, work=Path("build/size/rx/trial_3"))
    s.reduction, s.delay_ps, s.energy_fj, s.area_um2

The bench driver is deliberately weak (DRIVER units, where an inverter receiver passes the glitch
fully), so the score rewards the window, not a strong victim driver. Definitions as in the study
(simulate/crosstalk): reduction = 1 - output glitch / VDD, delay with quiet aggressors.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from sorouteloop.layout import cells
from sorouteloop.layout.track import extract_track
from sorouteloop.simulate.crosstalk import bench, config as C

DRIVER = 3.0
RX, TAP = "sorl_rxta_1", "sorl_atap_1"


@dataclass
class GlitchScore:
    reduction: float
    delay_ps: float
    energy_fj: float
    area_um2: float


def score(params: dict | None = None, corner: str = "typ", work: Path = Path("build/score/glitch"),
          driver: float = DRIVER, receiver: bench.Cell | None = None) -> GlitchScore:
    """``receiver``: a netlist of the receiver already made (the sizing loop's extraction, or its
    schematic in schematic mode) instead of drawing and extracting ``params`` here."""
    work = Path(work)
    rx = receiver or bench.extract_cell(cells.draw(RX, **(params or {})), RX, work / "rx", alias="trial")
    tap = bench.extract_cell(cells.draw(TAP), TAP, work / "tap")
    rc = extract_track(C.TRACKS[C.STUDY_LAYER], work / "track")
    m = bench.run([bench.Copy("s", 0, driver, receiver=rx, tap=tap)], rc, corner, work / corner)[0]
    return GlitchScore(m.reduction, m.delay_ps, m.energy_fj, rx.area_um2)
