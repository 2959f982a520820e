"""The routed block (issue 7): the fabric slice through OpenROAD-flow-scripts once, then every check
of it must pass: placement, power grid VDD/VSS, routing DRC, every cell present, gate-level
simulation, kit LVS (deep) and kit DRC of the merged GDS; and the LEF the flow reads gives a pin
its Metal2 strap (as OBS it blocked every access to the mux outputs)."""
import pytest

from sorouteloop.block import run
from sorouteloop.views import lef

CHECKS = ["placement", "power_grid_VDD", "power_grid_VSS", "route_drc", "every_cell", "gate_level",
          "kit_lvs", "kit_drc"]


@pytest.fixture(scope="session")
def block(tmp_path_factory, jobs, request):
    res = run.run(tmp_path_factory.mktemp("block"), jobs=jobs)
    table = run.stage_table(res)
    try:   # the CI log's closing summary, where the suite offers one
        request.getfixturevalue("ci_table")("block: time per stage", table)
    except pytest.FixtureLookupError:
        print("\n" + table)
    return res


@pytest.mark.parametrize("check", CHECKS)
def test_block_check(block, check):
    assert block.checks.get(check) == "ok", (check, block.checks.get(check))


def test_block_timing_reported(block):
    for corner in ("typ", "slow"):
        assert isinstance(block.metrics.get(f"wns_{corner}_ns"), float)
    assert block.metrics["wirelength_um"] > 0


def test_lef_pin_holds_its_metal2_strap(tmp_path):
    text = lef.generate(tmp_path / "mux2.lef", ["sorl_mux2_1"], tmp_path / "gds").read_text()
    macro = text[text.index("MACRO sorl_mux2_1"):]
    pin_x = macro[macro.index("  PIN X"):macro.index("  END X")]
    assert "LAYER Metal2" in pin_x
    assert lef.check(tmp_path / "mux2.lef", tmp_path / "gds") == []
