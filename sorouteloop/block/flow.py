"""Run the slice through OpenROAD-flow-scripts (platform ihp-sg13g2) with our views.

Everything is written into the work folder (default build/block): the netlist, config.mk, SDC,
the hooks (tapcell, pre-floorplan, PDN, post-PDN), one GDS of all our cells and the LEF drawn
from it; ORFS writes its results, logs and reports beside them. See ../shared/notes/openroad_double_height.md for why each setting is so.
"""
from __future__ import annotations

import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

from sorouteloop import kit
from sorouteloop.block import slice as slc
from sorouteloop.layout import cells
from sorouteloop.rules import LIB
from sorouteloop.views import lef

REPO = Path(__file__).resolve().parents[2]
LIBDIR = REPO / "lib"
WORK = Path("build/block")

DIE_UM = 80.0           # core DIE_UM - 2 * CORE_MARGIN_UM square; the margin holds the power ring
CORE_MARGIN_UM = 20.0
TAP_DISTANCE_UM = 10.0  # tapcell: a tap every 2x this in each row (checkerboard), so every point of a
                        # row's NWell lies within LU.a (20 um, measured inside the well) of its n-tie
PLACE_DENSITY = 0.6
VCLK_PERIOD_NS = 2.0    # the virtual clock bounding the combinational track paths (the SDC)
ORFS_OUTPUTS = ("objects", "results", "logs", "reports")


# The platform's pdn.tcl without its TopMetal1/TopMetal2 core straps. Where a core strap crosses a
# row, pdngen drops a Metal1-to-TopMetal1 via stack onto the rail, with Metal2 landing pads; our
# cells run Metal2 straps across their rails, so a cell placed there is shorted (kit LVS found
# drv_in3's inner node on VDD). The block is small: its Metal1 rails (followpins) are fed from the
# ring at both ends of every row, where no cell lies. Widths, spacings and offsets: the platform's.
PDN_TCL = """# sorouteloop block: the platform's ihp-sg13g2 pdn.tcl without core straps (see flow.py)
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {TopMetal1 TopMetal2}
add_pdn_ring -grid {grid} -layers {TopMetal1 TopMetal2} -widths {5.0} -spacings {2.0} \\
  -core_offsets {4.5} -connect_to_pads
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -pitch {7.56} -offset {0} -followpins \\
  -extend_to_core_ring
add_pdn_connect -grid {grid} -layers {Metal1 TopMetal1}
add_pdn_connect -grid {grid} -layers {TopMetal1 TopMetal2}
"""


def num_cores() -> int:
    """Threads for OpenROAD: JOBS from the environment (as make and the tests), else every core."""
    return int(os.environ.get("JOBS") or len(os.sched_getaffinity(0)) or 2)


def liberty(corner: str) -> Path:
    return LIBDIR / f"sorouteloop_{LIB['corners'][corner]['liberty']}.lib"


def write_inputs(work: Path, cores: int | None = None) -> Path:
    """Netlist, SDC, hooks, cell GDS and config.mk in ``work``; returns config.mk."""
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)
    for need in [liberty(c) for c in ("typ", "slow", "fast")]:
        if not need.exists():
            raise FileNotFoundError(f"block needs {need}: run `make views` first")
    slc.write(work / f"{slc.TOP}.v")
    _cells_gds(work / "sorouteloop_cells.gds")
    # the LEF from the same drawing as the GDS above (lib/ may lag behind a cell change)
    lef.generate(work / "sorouteloop.lef", gds_dir=work / "gds")
    (work / "constraint.sdc").write_text(
        "# combinational tracks: a virtual clock bounds input-to-output paths\n"
        f"create_clock -name vclk -period {VCLK_PERIOD_NS}\n"
        "set_input_delay 0.2 -clock vclk [all_inputs]\n"
        "set_output_delay 0.2 -clock vclk [all_outputs]\n"
        "set_load 0.01 [all_outputs]\n"
        "set_input_transition 0.1 [all_inputs]\n")
    (work / "tapcell.tcl").write_text(
        "# our tap in our rows (the kit rows hold no cell: post_pdn.tcl removes them)\n"
        "cut_rows\n"
        f"tapcell -tapcell_master sorl_tap_1 -distance {TAP_DISTANCE_UM}\n")
    keep = " ".join(slc.custom_drivers())
    (work / "pre_floorplan.tcl").write_text(
        "# the resizer removes buffers it does not know are wanted (RSZ-0026): keep our track drivers.\n"
        "# Instances marked dont_touch are skipped by later global connections (ODB-0383), so their\n"
        "# supply pins are connected first.\n"
        "add_global_connection -net VDD -pin_pattern {^VDD$} -power\n"
        "add_global_connection -net VSS -pin_pattern {^VSS$} -ground\n"
        "global_connect\n"
        f"foreach inst {{{keep}}} {{ set_dont_touch [get_cells $inst] }}\n")
    (work / "pdn.tcl").write_text(PDN_TCL)
    (work / "post_pdn.tcl").write_text(
        "# The kit rows (CoreSite) were there for the platform PDN: its Metal1 followpins, one per\n"
        "# 3.78 um row, are the rails of our double rows. The block holds our cells only, so the kit\n"
        "# rows go: placement and fill then use our rows alone (otherwise kit fill covers every gap).\n"
        "foreach row [[ord::get_db_block] getRows] {\n"
        f"  if {{[[$row getSite] getName] ne \"{LIB['site_name']}\"}} {{ odb::dbRow_destroy $row }}\n"
        "}\n")
    ours = [n for n, s in cells.CELLS.items() if s.kind == "fill"]
    core = f"{CORE_MARGIN_UM} {CORE_MARGIN_UM} {DIE_UM - CORE_MARGIN_UM} {DIE_UM - CORE_MARGIN_UM}"
    cfg = work / "config.mk"
    cfg.write_text("\n".join([
        f"export DESIGN_NAME = {slc.TOP}",
        f"export DESIGN_NICKNAME = {slc.TOP}",
        "export PLATFORM = ihp-sg13g2",
        f"export SYNTH_NETLIST_FILES = {work / (slc.TOP + '.v')}",
        f"export SDC_FILE = {work / 'constraint.sdc'}",
        f"export ADDITIONAL_LEFS = {work / 'sorouteloop.lef'}",
        f"export ADDITIONAL_GDS = {work / 'sorouteloop_cells.gds'}",
        f"export ADDITIONAL_TYP_LIBS = {liberty('typ')}",
        f"export ADDITIONAL_SLOW_LIBS = {liberty('slow')}",
        f"export ADDITIONAL_FAST_LIBS = {liberty('fast')}",
        f"export ADDITIONAL_SITES = {LIB['site_name']}",
        f"export DIE_AREA = 0 0 {DIE_UM} {DIE_UM}",
        f"export CORE_AREA = {core}",
        f"export PLACE_DENSITY = {PLACE_DENSITY}",
        f"export TAPCELL_TCL = {work / 'tapcell.tcl'}",
        f"export PRE_FLOORPLAN_TCL = {work / 'pre_floorplan.tcl'}",
        f"export PDN_TCL = {work / 'pdn.tcl'}",
        f"export POST_PDN_TCL = {work / 'post_pdn.tcl'}",
        f"export FILL_CELLS = {' '.join(ours)}",
        f"export DONT_USE_CELLS += {' '.join(n for n in cells.CELLS if n.startswith('sorl_drv'))}",
        "export GPL_TIMING_DRIVEN = 0",
        "export DONT_BUFFER_PORTS = 1",
        "export SKIP_INCREMENTAL_REPAIR = 1",
        f"export NUM_CORES = {cores or num_cores()}",
        "",
    ]))
    return cfg


def _cells_gds(path: Path) -> None:
    import gdstk
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    for name in cells.CELLS:
        lib.add(cells.draw(name).cell)
    lib.write_gds(str(path))


def run(work: Path = WORK, target: str = "finish", log=sys.stdout, cores: int | None = None) -> Path:
    """ORFS from the netlist to ``target`` (finish: 6_final.gds); returns the work folder."""
    kit.root()
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").exists():
        raise kit.KitError("FLOW_HOME does not point at OpenROAD-flow-scripts' flow folder")
    for old in ORFS_OUTPUTS:   # always a whole run: make would keep stages older than a changed input
        shutil.rmtree(work / old, ignore_errors=True)
    cfg = write_inputs(work, cores)
    env = kit.env()
    env["WORK_HOME"] = str(work.resolve())
    t0 = time.time()
    cmd = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={cfg}", target]
    with open(work / "orfs.log", "w") as out:
        proc = subprocess.run(cmd, cwd=work, env=env, stdout=out, stderr=subprocess.STDOUT)
    print(f"ORFS {target}: exit {proc.returncode} in {time.time() - t0:.0f} s (log {work}/orfs.log)", file=log)
    if proc.returncode != 0:
        tail = (work / "orfs.log").read_text().strip().splitlines()[-5:]
        raise RuntimeError("ORFS failed: " + " | ".join(tail))
    return work
