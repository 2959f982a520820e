"""Pins on the routing grid, read from the GDS: every signal pin shape (metal/pin with a metal/text
label on it) must hold a Via1 (with its side enclosure) centred on a vertical routing track."""
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb

from sorouteloop.rules import LAYER, LIB, R

SUPPLIES = ("VDD", "VSS")


def pins_from_gds(gds: Path, top: str, metal: str = "Metal1") -> dict[str, list[kdb.DBox]]:
    layout = kdb.Layout()
    layout.read(str(gds))
    cell = layout.cell(top)
    pin_li = layout.find_layer(*LAYER[f"{metal}.pin"])
    txt_li = layout.find_layer(*LAYER[f"{metal}.text"])
    if pin_li is None or txt_li is None:
        return {}
    boxes = [s.dbbox() for s in cell.shapes(pin_li).each() if not s.is_text()]
    out: dict[str, list[kdb.DBox]] = {}
    for s in cell.shapes(txt_li).each():
        if not s.is_text():
            continue
        pos = s.dtext.position()
        for b in boxes:
            if b.contains(pos):
                out.setdefault(s.dtext.string, []).append(b)
    return out


def off_grid(gds: Path, top: str) -> list[str]:
    """Signal pins whose shapes hold no Via1 on a track: ['A (x0..x1)', ...]."""
    p, half = LIB["track_pitch"], R["V1.a"] / 2 + R["V1.c"]
    bad = []
    for net, boxes in pins_from_gds(gds, top).items():
        if net in SUPPLIES:
            continue
        for b in boxes:
            k0, k1 = int(b.left // p) - 1, int(b.right // p) + 2
            if not any(b.left <= k * p - half + 1e-6 and k * p + half <= b.right + 1e-6 for k in range(k0, k1)):
                bad.append(f"{net} ({b.left:.3f}..{b.right:.3f})")
    return bad
