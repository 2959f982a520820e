"""Drawn coupled tracks: geometry, bad input, the .ext reader, one real Magic extraction, ladder."""
import re

import pytest

from sorouteloop.layout.track import Track, cut_nodes, draw_track, extract_track, ladder, parse_ext
from sorouteloop.rules import LAYER, R, RuleError

EXT = """scale 1000 1 0.5
node "W0_B" 220 20075 99960 0 m2 0 0
equiv "W0_B" "W0_A"
node "W1_B" 220 3520.11 99960 82 m2 0 0
node "W2_B" 220 20075 99960 164 m2 0 0
substrate "w_0_0#" 0 0 0 0 pw 1 1
cap "W1_B" "W0_B" 113836
cap "W1_B" "W2_B" 113836
"""


def test_geometry_and_pins():
    t = Track(n=3, layer="Metal3", length=100.0)
    cd = draw_track(t)
    m3 = [p for p in cd.cell.polygons if (p.layer, p.datatype) == LAYER["Metal3"]]
    ys = sorted({round(p.bounding_box()[0][1], 3) for p in m3})
    assert ys == pytest.approx([0.0, t.pitch, 2 * t.pitch])
    assert t.pitch == pytest.approx(R["Mn.a"] + R["Mn.b"])
    assert sorted(cd.pins) == sorted(f"W{k}_{e}" for k in range(3) for e in "AB")
    assert cd.cell.bounding_box()[1][0] == pytest.approx(100.0)


@pytest.mark.parametrize("kw,rule", [
    ({"width": 0.15}, "Mn.a"), ({"spacing": 0.2}, "Mn.b"), ({"layer": "Metal9"}, "Metal9"),
    ({"n": 0}, "n = 0"), ({"length": 0.4}, "too short"), ({"width": 0.2013}, "grid"),
    ({"under": "Metal3"}, "under"),
])
def test_bad_track_names_the_rule(kw, rule):
    with pytest.raises(RuleError, match=re.escape(rule)):
        draw_track(Track(**kw))


def test_parse_ext_units():
    rc = parse_ext(Track(), EXT)
    assert rc.r_ohm == pytest.approx([220.0] * 3)
    assert rc.cg_ff == pytest.approx([20.075, 3.52011, 20.075])
    assert rc.coupling(0, 1) == pytest.approx(113.836)
    assert rc.coupling(2, 1) == pytest.approx(113.836)
    assert rc.coupling(0, 2) == 0.0


def test_magic_extraction_scales_with_length(tmp_path):
    short, long_ = (extract_track(Track(length=L), tmp_path / str(L)) for L in (50.0, 100.0))
    # R = sheet x squares of the drawn wire (88 mohm/sq in the kit's Magic tech), C per length
    assert long_.r_ohm[1] == pytest.approx(2 * short.r_ohm[1], rel=0.01)
    assert long_.r_ohm[1] == pytest.approx(0.088 * 100.0 / R["Mn.a"], rel=0.01)
    assert long_.coupling(0, 1) == pytest.approx(2 * short.coupling(0, 1), rel=0.05)
    assert long_.coupling(0, 1) == pytest.approx(long_.coupling(1, 2))
    assert long_.coupling(0, 1) > 10 * long_.cg_ff[1]   # the victim is shielded: coupling dominates


def test_ladder_keeps_totals_and_cuts():
    t = Track(segments=10)
    rc = parse_ext(t, EXT)
    text = ladder(rc, [("a0", "a1"), ("v0", "v1"), ("b0", "b1")], cuts={1: [5]})
    vals = {}
    for line in text.splitlines():
        f = line.split()
        if f and f[0][0] in "RC":
            v = float(f[3].rstrip("f"))
            key = (f[0][0], "c" if "_c" in f[0] else f[0].split("_")[1])
            vals[key] = vals.get(key, 0) + v
    assert vals[("R", "1")] == pytest.approx(220.0)
    assert vals[("C", "1")] == pytest.approx(3.52011)
    assert vals[("C", "c")] == pytest.approx(2 * 113.836)
    cin, cout = cut_nodes("trk", 1, 5)
    assert f" {cin} " in text + " " and f" {cout} " in text
    with pytest.raises(ValueError, match="outside"):
        ladder(rc, [("a0", "a1"), ("v0", "v1"), ("b0", "b1")], cuts={1: [10]})
