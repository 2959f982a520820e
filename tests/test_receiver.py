"""The threshold-adjust receiver and the aggressor tap: bad input, the damaged copies that the
checks must catch (made from the freshly drawn cell), and the crosstalk study's helpers."""

import numpy as np
import pytest

from sorouteloop import schematics
from sorouteloop.layout import cells
from sorouteloop.layout.track import extract_track
from sorouteloop.rules import RuleError
from sorouteloop.signoff import assemble, drc, lvs
from sorouteloop.simulate.crosstalk import bench, cases, config as C, damage, window

RX, TAP = "sorl_rxta_1", "sorl_atap_1"
PASSES = 0.5          # output glitch above half VDD: the glitch reached Y
CORNER = "typ"


@pytest.mark.parametrize("field,value,rule", [
    ("wna", 1.2, "NW.d"), ("wpa", 1.6, "NW.c"), ("wn0", 0.2, "Cnt.c"), ("wnd", 0.301, "grid"),
])
def test_bad_receiver_size_names_rule(field, value, rule):
    with pytest.raises(RuleError, match=rule.replace(".", r"\.")):
        cells.draw(RX, **{field: value})


def test_models_state_polarity():
    from sorouteloop.views import verilog_lib
    text = verilog_lib.text()
    assert "Y = V" in text and "buf (Y, V)" in text
    assert "not (A_I, A)" in text and "buf (A_D, A)" in text


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """Good, swapped and contact-less receivers (fresh draws), the tap, the track."""
    work = tmp_path_factory.mktemp("rx")
    p = cells.params(RX)
    good = cells.draw(RX)
    swapped = damage.swapped_inputs(cells.draw(RX), "A_D", "A_I")
    nocont = cells.draw(RX)
    before = damage.count_layer(nocont.cell, "Cont")
    damage.without_supply_contact(nocont, p)
    assert damage.count_layer(nocont.cell, "Cont") < before
    ext = {k: bench.extract_cell(cd, RX, work / k, alias=k)
           for k, cd in (("good", good), ("swapped", swapped), ("nocont", nocont))}
    tap = bench.extract_cell(cells.draw(TAP), TAP, work / "tap")
    rc = extract_track(C.TRACKS[C.STUDY_LAYER], work / "track")
    return {"work": work, "p": p, "cd": {"good": good, "swapped": swapped, "nocont": nocont},
            "ext": ext, "tap": tap, "rc": rc}


@pytest.fixture(scope="module")
def glitches(built):
    """At the weakest victim driver the good receiver protects (the hardest glitch it rejects):
    every variant and an inverter receiver, {variant: Metrics}."""
    ext, tap, rc, work = built["ext"], built["tap"], built["rc"], built["work"]
    size, good = damage.weakest_protected(ext["good"], tap, rc, CORNER, work)
    copies = [bench.Copy(k, 0, size, receiver=ext[k], tap=tap) for k in ("swapped", "nocont")]
    copies.append(bench.Copy("inv", 0, size))
    res = {m.tag: m for m in bench.run(copies, rc, CORNER, work / "damaged")}
    res["good"] = good
    return res


def test_scenario_is_severe(glitches):
    """An inverter receiver passes the same glitch: the window, not luck, rejects it."""
    assert glitches["inv"].glitch_v > PASSES * glitches["inv"].vdd


def test_good_receiver_rejects(glitches):
    m = glitches["good"]
    assert m.reduction >= C.TARGET, m
    assert np.isfinite(m.delay_ps)


def test_swapped_aggressor_copies_pass_the_glitch(glitches):
    m = glitches["swapped"]
    assert m.glitch_v > PASSES * m.vdd, m


def test_missing_supply_contact_loses_the_adjustment(glitches):
    m = glitches["nocont"]
    assert m.glitch_v > PASSES * m.vdd, m


def _lvs(built, key):
    lib, top, _ = assemble.between_taps(RX, built["cd"][key])
    work = built["work"] / f"lvs_{key}"
    work.mkdir(exist_ok=True)
    gds = work / f"{top}.gds"
    lib.write_gds(str(gds))
    sch, _ = schematics.tapped(RX)
    return lvs.both(gds, top, sch, work)


def test_lvs_catches_damaged_copies(built):
    assert all(r.match for r in _lvs(built, "good"))
    assert not any(r.match for r in _lvs(built, "nocont"))
    swapped = {r.tool: r.match for r in _lvs(built, "swapped")}
    # the kit's KLayout deck matches this pin swap by topology; Netgen compares pin names
    assert not swapped["netgen"], swapped


def test_smallest_sizes_drc_clean(tmp_path):
    """The sizing loop may go down to the smallest widths: the internal strips keep M1.d."""
    small = dict(wn0=0.3, wp0=0.3, wn1=0.3, wp1=0.3, wna=0.3, wpa=0.3, wnd=0.3, wpd=0.3)
    lib, top, _ = assemble.between_taps(RX, cells.draw(RX, **small))
    gds = tmp_path / f"{top}.gds"
    lib.write_gds(str(gds))
    assert drc.run(gds, top, tmp_path / "drc").clean


# --- study helpers ---------------------------------------------------------------------------

def _m(red, delay=100.0, energy=1000.0, area=1.0):
    return bench.Metrics("x", delay, (1 - red) * 1.2, energy, 1.2, area)


def test_interpolation_finds_first_crossing():
    scan = [(1.0, _m(0.5, 100)), (2.0, _m(0.9, 120)), (4.0, _m(0.99, 160))]
    p = cases._interp(scan, 0.95, size=10.0)
    assert p.scale == pytest.approx(2 + 2 * 0.05 / 0.09)
    assert p.delay_ps == pytest.approx(120 + 40 * 0.05 / 0.09)
    assert cases._interp([(1.0, _m(0.97))], 0.95, 10.0).at_baseline
    assert cases._interp(scan[:2], 0.95, 10.0) is None


def test_map_limits():
    out = np.array([[0.01, 0.01, 0.5], [0.01, 0.9, 1.0]])
    gm = window.GlitchMap("typ", [0.5, 1.0], [0.1, 0.2, 0.4], out, out * 0)
    assert gm.widest() == [(0.5, 0.2), (1.0, 0.1)]
    assert gm.tallest() == [(0.1, 1.0), (0.2, 0.5), (0.4, None)]


def test_device_area_reads_both_orders():
    text = "X1 a b c d sg13_lv_nmos w=0.5u l=0.13u\nX2 a b c d sg13_lv_pmos ad=1p l=0.13u w=1u\n"
    assert bench.device_area_um2(text) == pytest.approx(0.13 * 1.5)
