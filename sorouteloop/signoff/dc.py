"""The DC test of cells without logic (tap, fill), on their extracted netlist between taps.

Stated test: (1) the extracted structure has exactly the ports VDD and VSS and no other net
(every well and substrate region is tied to a rail, and the two VSS rails are one net);
(2) with 1.2 V (typ) across the rails, ngspice finds less than ``MAX_LEAK_A`` flowing, i.e. no
VDD-VSS short.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from sorouteloop.extract.magic import subckt_ports
from sorouteloop.simulate import ngspice

MAX_LEAK_A = 1e-9


@dataclass
class DcResult:
    top: str
    ports: list[str]
    stray_nets: list[str]
    current_a: float

    @property
    def ok(self) -> bool:
        return sorted(self.ports) == ["VDD", "VSS"] and not self.stray_nets and abs(self.current_a) < MAX_LEAK_A

    def summary(self) -> str:
        return (f"{self.top}: ports {self.ports}, stray nets {self.stray_nets or 'none'}, "
                f"I(VDD) = {self.current_a:.2e} A -> {'ok' if self.ok else 'FAIL'}")


def nets_of(text: str) -> set[str]:
    """Node names used by element lines of a flat extracted netlist."""
    nodes = set()
    text = re.sub(r"\n\+", " ", text)
    for line in text.splitlines():
        f = line.split()
        if not f or f[0][0] not in "RCXM":
            continue
        # R/C: two nodes; X/M devices: four nodes
        count = 2 if f[0][0] in "RC" else 4
        nodes.update(f[1:1 + count])
    return nodes


def run(netlist: Path, top: str, work: Path, corner: str = "typ") -> DcResult:
    text = Path(netlist).read_text()
    ports = subckt_ports(netlist, top)
    stray = sorted(n for n in nets_of(text) if n != "0" and re.split(r"[.]", n)[0] not in ("VDD", "VSS"))
    c = ngspice.corner(corner)
    deck = "\n".join([f"* {top}: DC test", ngspice.header(c), f".include {Path(netlist).resolve()}",
                      f"Vvdd VDD 0 {c.vdd}", "Vvss VSS 0 0", f"Xdut {' '.join(ports)} {top}",
                      ".control", "op", "print i(Vvdd)", ".endc", ".end"]) + "\n"
    out = ngspice.run(deck, work, name="dc")
    m = re.search(r"i\(vvdd\)\s*=\s*([-+0-9.eE]+)", out, re.I)
    if not m:
        raise ngspice.SimError(f"{top}: DC test printed no supply current ({work})")
    return DcResult(top, ports, stray, float(m.group(1)))
