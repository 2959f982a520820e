"""Drawn routing tracks: N parallel wires on one metal layer, for wire parasitics from extraction.

    t = Track(n=3, layer="Metal2", length=500.0)      # victim between two aggressors
    cd = draw_track(t)                                  # gdstk cell, pins W0_A/W0_B ... at both ends
    rc = extract_track(t, Path("build/track"))          # Magic .ext: R per wire, C to ground, coupling C

The wires run along x; wire k is the k-th from the bottom at pitch ``width + spacing``. Each end
carries a pin (metal/pin shape + metal/text label) named ``W<k>_A`` (x = 0) and ``W<k>_B`` (x =
length). Nothing is drawn below the wires unless ``under`` names a layer: then one plane of that
metal covers the whole bundle (e.g. "Metal1": a grounded plane, the routing over cell rows).
The extracted values are split into ``segments`` equal pi sections by ``ladder``.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from sorouteloop.layout.geom import CellDraw, box
from sorouteloop.rules import R, RuleError, require_grid, require_min, snap

METALS = ("Metal2", "Metal3", "Metal4")
PIN_LEN_FACTOR = 1.0   # pin shape length along the wire, in wire widths


@dataclass(frozen=True)
class Track:
    n: int = 3                     # parallel wires
    layer: str = "Metal2"
    width: float = R["Mn.a"]       # um (min width of Metal2..Metal4)
    spacing: float = R["Mn.b"]     # um (min spacing)
    length: float = 500.0          # um
    segments: int = 20             # pi sections per wire in the simulation ladder
    under: str | None = None       # metal plane below the wires (grounded), or None: substrate only

    def check(self) -> None:
        if self.n < 1:
            raise RuleError(f"track n = {self.n}: need at least one wire")
        if self.layer not in METALS:
            raise RuleError(f"track layer {self.layer!r}: one of {METALS}")
        if self.under is not None and self.under not in ("Metal1",) + METALS[:METALS.index(self.layer)]:
            raise RuleError(f"track under = {self.under!r}: must be a metal below {self.layer}")
        for name in ("width", "spacing", "length"):
            require_grid(f"track {name}", getattr(self, name))
        require_min("track width", self.width, "Mn.a")
        require_min("track spacing", self.spacing, "Mn.b")
        if self.length < 4 * PIN_LEN_FACTOR * self.width:
            raise RuleError(f"track length = {self.length:g} um: too short for its two end pins")
        if self.segments < 1:
            raise RuleError(f"track segments = {self.segments}: need at least one")

    @property
    def name(self) -> str:
        und = f"_over_{self.under}" if self.under else ""
        return (f"sorl_track_{self.n}x{self.layer}_w{self.width:g}_s{self.spacing:g}_l{self.length:g}{und}"
                .replace(".", "p"))

    @property
    def pitch(self) -> float:
        return snap(self.width + self.spacing)


def wire_net(k: int, end: str) -> str:
    return f"W{k}_{end}"


def draw_track(t: Track) -> CellDraw:
    """The wires, their end pins, and the optional plane below."""
    t.check()
    cd = CellDraw(t.name, t.length)
    pin_len = snap(PIN_LEN_FACTOR * t.width)
    for k in range(t.n):
        y0 = k * t.pitch
        cd.rect(t.layer, 0, y0, t.length, y0 + t.width)
        cd.pin(wire_net(k, "A"), t.layer, box(0, y0, pin_len, y0 + t.width))
        cd.pin(wire_net(k, "B"), t.layer, box(t.length - pin_len, y0, t.length, y0 + t.width))
    if t.under:
        ext = t.spacing  # the plane reaches one spacing beyond the outer wires
        y1 = (t.n - 1) * t.pitch + t.width
        cd.rect(t.under, 0, -ext, t.length, y1 + ext)
        cd.pin("GND_PLANE", t.under, box(0, -ext, pin_len, y1 + ext))
    return cd


@dataclass
class TrackRC:
    """Extracted totals per wire: R end to end (ohm), C to ground (fF), coupling to each other wire (fF)."""
    track: Track
    r_ohm: list[float]
    cg_ff: list[float]
    cc_ff: dict[tuple[int, int], float] = field(default_factory=dict)

    def per_um(self) -> dict[str, float]:
        """Middle wire's values per um of length (the victim's, for the report)."""
        k = self.track.n // 2
        L = self.track.length
        cc = sum(v for (i, j), v in self.cc_ff.items() if k in (i, j))
        return {"r_ohm_per_um": self.r_ohm[k] / L, "cg_ff_per_um": self.cg_ff[k] / L,
                "cc_ff_per_um": cc / L}

    def coupling(self, i: int, j: int) -> float:
        return self.cc_ff.get((min(i, j), max(i, j)), 0.0)


def extract_track(t: Track, work: Path) -> TrackRC:
    """Magic extraction of the drawn track (mode 'c'), read from Magic's own .ext file.

    R is Magic's lumped node resistance (sheet resistance x squares of the drawn wire: end to end
    for a straight wire); C to substrate and coupling C are the .ext ``node`` and ``cap`` values.
    The .ext file is read rather than ext2spice's netlist because ext2spice adds every coupling
    capacitance once more to the node's substrate capacitance (seen in Magic 8.3.629: victim
    3.5 fF in the .ext, 231 fF in the netlist), which would double-count the sidewall coupling."""
    from sorouteloop.extract import magic

    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    cd = draw_track(t)
    gds = work / f"{t.name}.gds"
    cd.write(gds)
    magic.extract(gds, t.name, work, mode="c")
    ext = work / f"{t.name}__flat.ext"
    if not ext.exists():
        raise RuntimeError(f"{t.name}: Magic wrote no {ext}")
    return parse_ext(t, ext.read_text())


def parse_ext(t: Track, text: str) -> TrackRC:
    """Per-wire R, C to substrate and coupling C from a Magic .ext file (``scale rscale cscale``:
    R values x rscale are milliohms, C values x cscale are attofarads)."""
    rscale, cscale = 1000.0, 1.0
    r = [0.0] * t.n
    cg = [0.0] * t.n
    cc: dict[tuple[int, int], float] = {}

    def wire_of(node: str) -> int | None:
        m = re.fullmatch(r'"?W(\d+)_[AB]"?', node)
        return int(m.group(1)) if m else None

    for line in text.splitlines():
        f = line.split()
        if not f:
            continue
        if f[0] == "scale":
            rscale, cscale = float(f[1]), float(f[2])
        elif f[0] == "node":
            k = wire_of(f[1])
            if k is not None:
                r[k] += float(f[2]) * rscale / 1000.0
                cg[k] += float(f[3]) * cscale * 1e-3
        elif f[0] == "cap":
            a, b = wire_of(f[1]), wire_of(f[2])
            ff = float(f[3]) * cscale * 1e-3
            if a is not None and b is not None and a != b:
                key = (min(a, b), max(a, b))
                cc[key] = cc.get(key, 0.0) + ff
            elif a is not None or b is not None:
                cg[a if a is not None else b] += ff
    if any(v <= 0 for v in r) or any(v <= 0 for v in cg):
        raise RuntimeError(f"{t.name}: Magic .ext lacks R or C for some wire (R {r}, C {cg})")
    return TrackRC(t, r, cg, cc)


def cut_nodes(prefix: str, k: int, i: int) -> tuple[str, str]:
    """(input side, output side) node names of wire k cut at ladder position i (see ladder)."""
    return f"{prefix}_w{k}_{i}_in", f"{prefix}_w{k}_{i}_out"


def ladder(rc: TrackRC, nodes: list[tuple[str, str]], prefix: str = "trk",
           cuts: dict[int, list[int]] | None = None) -> str:
    """SPICE of the extracted track as ``segments`` pi sections per wire; ``nodes[k]`` = (near, far)
    net names of wire k. Coupling is distributed along the length between the same positions.

    ``cuts[k]`` lists inner positions (0 < i < segments) where wire k is broken, e.g. for a
    repeater: the resistor from the left ends on ``cut_nodes(prefix, k, i)[0]`` (which also takes
    that position's capacitances), the one to the right starts on ``[1]``."""
    t = rc.track
    n = t.segments
    cuts = cuts or {}
    for k, pos in cuts.items():
        bad = [i for i in pos if not 0 < i < n]
        if bad:
            raise ValueError(f"{t.name}: cut positions {bad} of wire {k} outside 1..{n - 1}")
    lines = [f"* {t.name}: {n} pi sections per wire from Magic extraction"]

    def node(k: int, i: int, side: int = 0) -> str:
        if i in cuts.get(k, ()):
            return cut_nodes(prefix, k, i)[side]
        return nodes[k][0] if i == 0 else nodes[k][1] if i == n else f"{prefix}_w{k}_{i}"

    for k in range(t.n):
        for i in range(n):
            lines.append(f"R{prefix}_{k}_{i} {node(k, i, 1)} {node(k, i + 1)} {rc.r_ohm[k] / n:.6g}")
        for i in range(n + 1):
            share = 0.5 if i in (0, n) else 1.0
            lines.append(f"C{prefix}_{k}_{i} {node(k, i)} 0 {share * rc.cg_ff[k] / n:.6g}f")
    for (a, b), c in sorted(rc.cc_ff.items()):
        for i in range(n + 1):
            share = 0.5 if i in (0, n) else 1.0
            lines.append(f"C{prefix}_c{a}{b}_{i} {node(a, i)} {node(b, i)} {share * c / n:.6g}f")
    return "\n".join(lines) + "\n"
