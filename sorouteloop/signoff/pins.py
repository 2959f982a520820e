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


def _region(cell: kdb.Cell, layout: kdb.Layout, name: str) -> kdb.Region:
    li = layout.find_layer(*LAYER[name])
    return kdb.Region(cell.begin_shapes_rec(li)) if li is not None else kdb.Region()


def no_access(gds: Path, top: str) -> list[str]:
    """Signal pins the router cannot reach: for every track a Via1 fits on in the pin shape, the
    Via1's Metal2 pad (endcap along the track) must keep Mn.b from every Metal2 shape of the cell
    that is not joined to this pin by a Via1 inside it (internal straps, other nets). Returns
    ['net: why', ...]."""
    layout = kdb.Layout()
    layout.read(str(gds))
    cell = layout.cell(top)
    dbu = layout.dbu
    m2 = _region(cell, layout, "Metal2").merged()
    via1 = _region(cell, layout, "Via1")
    p, hv = LIB["track_pitch"], R["V1.a"] / 2 + R["V1.c"]
    pad_x, pad_y = R["V1.a"] / 2 + R["M2.c"], R["V1.a"] / 2 + R["M2.c1"]
    space = round(R["Mn.b"] / dbu)
    step = R["grid"] * 4
    bad = []
    for net, boxes in pins_from_gds(gds, top).items():
        if net in SUPPLIES:
            continue
        ok = False
        for b in boxes:
            pin = kdb.Region(b.to_itype(dbu))
            own = m2.interacting(via1 & pin)  # Metal2 joined to this pin through its own Via1
            others = m2 - own
            for k in range(int(b.left // p) - 1, int(b.right // p) + 2):
                x = k * p
                if not (b.left <= x - hv + 1e-6 and x + hv <= b.right + 1e-6):
                    continue
                y = b.bottom + hv
                while y <= b.top - hv + 1e-6 and not ok:
                    pad = kdb.Region(kdb.DBox(x - pad_x, y - pad_y, x + pad_x, y + pad_y).to_itype(dbu))
                    ok = (pad.sized(space - 1) & others).is_empty()
                    y += step
            if ok:
                break
        if not ok:
            bad.append(f"{net}: no Via1/Metal2 access on a track clear of the cell's Metal2")
    return bad
