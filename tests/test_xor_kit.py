"""No cell of ours equals a kit cell (XOR of Activ, GatPoly, Metal1), and the check can fail."""
import klayout.db as kdb

from sorouteloop import kit
from sorouteloop.rules import LAYER, LIB
from sorouteloop.signoff import xor_kit


def test_no_cell_equals_a_kit_cell():
    pairs, same = xor_kit.check()
    assert pairs > 0
    assert same == []


def test_a_renamed_kit_cell_is_caught(tmp_path):
    """Damaged copy: the kit's inv_1 stacked as the upper half (MX) of a 'sorl_' double-height cell."""
    src = kdb.Layout()
    src.read(str(kit.stdcell("gds")))
    inv = src.cell("sg13g2_inv_1")
    out = kdb.Layout()
    out.dbu = src.dbu
    top = out.create_cell("sorl_copied_1")
    for li in src.layer_indexes():
        info = src.get_info(li)
        dst = out.layer(info)
        row = round(LIB["row_h"] / src.dbu)
        shapes = kdb.Region(inv.begin_shapes_rec(li))
        # lower copy as drawn, upper copy mirrored about the middle rail
        top.shapes(dst).insert(shapes)
        top.shapes(dst).insert(shapes.transformed(kdb.Trans(kdb.Trans.M0, 0, 2 * row)))
    bnd = out.layer(*LAYER["prBoundary"])
    top.shapes(bnd).insert(kdb.DBox(0, 0, 1.44, 2 * LIB["row_h"]))
    gds = tmp_path / "copied.gds"
    out.write(str(gds))
    ours = xor_kit.our_shapes("sorl_copied_1", gds)
    theirs = xor_kit.kit_shapes(["sg13g2_inv_1"])
    assert any(xor_kit.equal(o, t) for o in ours for t in theirs)
