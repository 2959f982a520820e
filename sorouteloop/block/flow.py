"""Run the slice through OpenROAD-flow-scripts (platform ihp-sg13g2) with our views.

Everything is written into the work folder (default build/block): the netlist, config.mk, SDC,
the tapcell and pre-floorplan hooks and one GDS of all our cells; ORFS writes its results, logs
and reports beside them. See ../shared/notes/openroad_double_height.md for why each setting is so.
"""
from __future__ import annotations

import os
import subprocess
import sys
import time
from pathlib import Path

from sorouteloop import kit
from sorouteloop.block import slice as slc
from sorouteloop.layout import cells
from sorouteloop.rules import LIB

REPO = Path(__file__).resolve().parents[2]
LIBDIR = REPO / "lib"
WORK = Path("build/block")

DIE_UM = 160.0          # the platform's power ring wants a core of 100 um or more, 20 um inside
CORE_MARGIN_UM = 20.0
TAP_DISTANCE_UM = 20.0  # between taps in a row: every tapless cell within LU.a/LU.b (20 um) of a tie
KIT_FILL = ["sg13g2_fill_1", "sg13g2_fill_2"]  # no decap (it breaks M1.b in this kit)
PLACE_DENSITY = 0.35


def liberty(corner: str) -> Path:
    return LIBDIR / f"sorouteloop_{LIB['corners'][corner]['liberty']}.lib"


def write_inputs(work: Path) -> Path:
    """Netlist, SDC, hooks, cell GDS and config.mk in ``work``; returns config.mk."""
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)
    for need in [LIBDIR / "sorouteloop.lef"] + [liberty(c) for c in ("typ", "slow", "fast")]:
        if not need.exists():
            raise FileNotFoundError(f"block needs {need}: run `make views` first")
    slc.write(work / f"{slc.TOP}.v")
    _cells_gds(work / "sorouteloop_cells.gds")
    (work / "constraint.sdc").write_text(
        "# combinational tracks: a virtual clock bounds input-to-output paths\n"
        "create_clock -name vclk -period 2.0\n"
        "set_input_delay 0.2 -clock vclk [all_inputs]\n"
        "set_output_delay 0.2 -clock vclk [all_outputs]\n"
        "set_load 0.01 [all_outputs]\n"
        "set_input_transition 0.1 [all_inputs]\n")
    (work / "tapcell.tcl").write_text(
        "# our tap in every row of our site, the kit rows keep their own ties (cut_rows as the platform)\n"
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
    ours = [n for n, s in cells.CELLS.items() if s.kind == "fill"]
    core = f"{CORE_MARGIN_UM} {CORE_MARGIN_UM} {DIE_UM - CORE_MARGIN_UM} {DIE_UM - CORE_MARGIN_UM}"
    cfg = work / "config.mk"
    cfg.write_text("\n".join([
        f"export DESIGN_NAME = {slc.TOP}",
        f"export DESIGN_NICKNAME = {slc.TOP}",
        "export PLATFORM = ihp-sg13g2",
        f"export SYNTH_NETLIST_FILES = {work / (slc.TOP + '.v')}",
        f"export SDC_FILE = {work / 'constraint.sdc'}",
        f"export ADDITIONAL_LEFS = {LIBDIR / 'sorouteloop.lef'}",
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
        f"export FILL_CELLS = {' '.join(ours + KIT_FILL)}",
        f"export DONT_USE_CELLS += {' '.join(n for n in cells.CELLS if n.startswith('sorl_drv'))}",
        "export GPL_TIMING_DRIVEN = 0",
        "export DONT_BUFFER_PORTS = 1",
        "export SKIP_INCREMENTAL_REPAIR = 1",
        f"export NUM_CORES = {os.cpu_count() or 2}",
        "",
    ]))
    return cfg


def _cells_gds(path: Path) -> None:
    import gdstk
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    for name in cells.CELLS:
        lib.add(cells.draw(name).cell)
    lib.write_gds(str(path))


def run(work: Path = WORK, target: str = "finish", log=sys.stdout) -> Path:
    """ORFS from the netlist to ``target`` (finish: 6_final.gds); returns the work folder."""
    kit.root()
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").exists():
        raise kit.KitError("FLOW_HOME does not point at OpenROAD-flow-scripts' flow folder")
    cfg = write_inputs(work)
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
