"""The kit Liberty's conventions, read from its header so that kit and our cells time together:
units, thresholds, table templates (slew and load indices), default max capacitance."""
from __future__ import annotations

import re
from dataclasses import dataclass
from functools import lru_cache

from sorouteloop import kit


@dataclass(frozen=True)
class Conventions:
    header: dict[str, str]            # simple attributes of the library group (units, thresholds...)
    slews: tuple[float, ...]          # TIMING_DELAY_7x7ds1 index_1 (ns, 20-80 %)
    loads: tuple[float, ...]          # its index_2 (pF) for default_max_capacitance
    constraint_slews: tuple[float, ...]   # CONSTRAINT_4x4 index_1
    max_cap: float                    # default_max_capacitance (pF)
    templates: str                    # the template groups, verbatim

    def pct(self, key: str) -> float:
        return float(self.header[key]) / 100

    @property
    def slew_low(self) -> float:
        return self.pct("slew_lower_threshold_pct_rise")

    @property
    def slew_high(self) -> float:
        return self.pct("slew_upper_threshold_pct_rise")

    @property
    def delay_th(self) -> float:
        return self.pct("input_threshold_pct_rise")

    def load_index(self, max_cap: float) -> tuple[float, ...]:
        """The kit's load index scaled to a cell's max capacitance (first point kept, as the kit does)."""
        f = max_cap / self.max_cap
        return (self.loads[0],) + tuple(round(v * f, 6) for v in self.loads[1:])


HEADER_KEYS = ("delay_model", "capacitive_load_unit", "current_unit", "leakage_power_unit",
               "pulling_resistance_unit", "time_unit", "voltage_unit", "default_max_transition",
               "input_threshold_pct_fall", "input_threshold_pct_rise", "output_threshold_pct_fall",
               "output_threshold_pct_rise", "slew_derate_from_library", "slew_lower_threshold_pct_fall",
               "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_fall",
               "slew_upper_threshold_pct_rise", "default_max_capacitance")


def _index(block: str, n: int) -> tuple[float, ...]:
    m = re.search(rf'index_{n}\s*\("([^"]*)"\)', block)
    return tuple(float(v) for v in m.group(1).split(",")) if m else ()


@lru_cache(maxsize=None)
def conventions(corner: str = "typ") -> Conventions:
    text = kit.stdcell_lib(corner).read_text()
    head = text[: text.index("  cell (")]
    header = {}
    for key in HEADER_KEYS:
        m = re.search(rf"^\s*{key}\s*(?::\s*([^;]+);|\(([^)]*)\)\s*;)", head, re.M)
        if not m:
            raise kit.KitError(f"kit Liberty {kit.stdcell_lib(corner).name} has no {key}")
        header[key] = (m.group(1) if m.group(1) is not None else f"({m.group(2)})").strip()
    groups = {}
    for m in re.finditer(r"^  ((?:lu_table|power_lut)_template)\s*\((\w+)\)\s*\{(.*?)^  \}", head,
                         re.M | re.S):
        groups[m.group(2)] = m.group(0)
    delay, cons = groups["TIMING_DELAY_7x7ds1"], groups["CONSTRAINT_4x4"]
    return Conventions(header, _index(delay, 1), _index(delay, 2), _index(cons, 1),
                       float(header["default_max_capacitance"]), "\n".join(groups.values()) + "\n")
