"""The block job: ORFS on the slice, every check, and the report.

    python -m sorouteloop block [--work build/block] [--report reports/block.md] [--jobs N]
"""
from __future__ import annotations

import argparse
import shutil
import sys
import time
from pathlib import Path

from sorouteloop.block import checks, flow
from sorouteloop.block import slice as slc


def run(work: Path = flow.WORK, log=sys.stdout, jobs: int | None = None) -> checks.BlockResult:
    res = checks.BlockResult()

    def stage(name, fn, *args):
        t0 = time.time()
        try:
            return fn(*args)
        finally:
            res.seconds[name] = round(time.time() - t0, 1)
            print(f"  {name}: {res.seconds[name]:.0f} s", file=log, flush=True)

    stage("orfs", flow.run, work, "finish", log, jobs)
    p = checks.Paths(work)
    res.checks.update(stage("placement+power", checks.placement_and_power, p))
    res.checks["route_drc"], _ = stage("route_drc", checks.route_drc, p)
    counts = stage("instances", checks.instances, p)
    res.checks["every_cell"] = checks.every_cell_present(counts)
    res.checks["gate_level"] = stage("gate_level", checks.gate_level, p)
    res.checks["kit_lvs"] = stage("kit_lvs", checks.kit_lvs, p, counts)
    res.checks["kit_drc"] = stage("kit_drc", checks.kit_drc, p)
    res.metrics.update(checks.metrics(p))
    res.metrics["die_um"] = f"{flow.DIE_UM:g} x {flow.DIE_UM:g}"
    res.metrics["clock_period_ns"] = flow.VCLK_PERIOD_NS
    for corner in ("typ", "slow"):
        res.metrics.update(stage(f"sta_{corner}", checks.timing, p, corner))
    res.metrics["cells"] = ", ".join(f"{n} x{c}" for n, c in sorted(counts.items()) if n.startswith("sorl_"))
    res.metrics["kit cells"] = ", ".join(f"{n} x{c}" for n, c in sorted(counts.items()) if not n.startswith("sorl_")) or "none"
    stage("picture", checks.picture, p, Path(work) / "block.png")
    return res


METRICS = [  # (key, label) in report order
    ("die_um", "die (um)"), ("die_area_um2", "die area (um2)"), ("core_area_um2", "core area (um2)"),
    ("utilisation", "utilisation (cells + taps in the core)"), ("instances", "instances (logic + taps)"),
    ("wirelength_um", "routed wirelength (um)"), ("clock_period_ns", "virtual clock period (ns)"),
    ("wns_typ_ns", "worst slack typ (ns)"), ("critical_path_typ", "longest path typ"),
    ("wns_slow_ns", "worst slack slow (ns)"), ("critical_path_slow", "longest path slow"),
    ("cells", "our cells"), ("kit cells", "kit cells"),
]

NOTES = """How it is made: ORFS, platform ihp-sg13g2, with our LEF (drawn from the same GDS), GDS and
Liberty (typ/slow/fast) through `ADDITIONAL_*`, our site `sorl_dh` through `ADDITIONAL_SITES`, the
netlist of `sorouteloop/block/slice.py` through `SYNTH_NETLIST_FILES` (settings and their reasons:
`sorouteloop/block/flow.py`). The kit rows serve the platform's Metal1 followpins and are removed
after the PDN, so placement, our taps (`tapcell`) and our fill use our double rows only; the PDN is
the platform's without its core straps (their via stacks would land on our cells' Metal2). Checks
(`sorouteloop/block/checks.py`): `check_placement`, `check_power_grid` on VDD and VSS, the
detailed router's violation count, every `sorl_` cell in the routed result, the kit
`run_drc.py --no_density` on the merged `6_final.gds`, the kit `run_lvs.py --run_mode=deep`
(verdict read from the .lvsdb) on that GDS flattened (our cells are tapless, so cell by cell their
wells are not tied) against the block CDL with our hand-written schematics, and Icarus on the
routed `6_final.v` with `lib/sorouteloop.v`: configure, pass a one and a zero through every mux
path, shift the configuration chain, pass the quiet and aggressor tracks. Timing: OpenSTA with the
routed parasitics (`6_final.spef`) against a virtual clock on every input and output."""


def report(res: checks.BlockResult, png: str) -> str:
    m = res.metrics
    lines = [f"# Routed block `{slc.TOP}`", "",
             "Made by `python -m sorouteloop block --report reports/block.md` (`make block`); CI: "
             "`tests/test_block.py`.", "", NOTES, "", "| check | result |", "|---|---|"]
    lines += [f"| {k} | {v} |" for k, v in res.checks.items()]
    lines += ["", "| metric | value |", "|---|---|"]
    for k, label in METRICS:
        if k in m:
            v = m[k]
            lines.append(f"| {label} | {v:.3f} |" if isinstance(v, float) else f"| {label} | {v} |")
    lines += ["", stage_table(res), "", f"![routed block]({png})", ""]
    return "\n".join(lines)


def stage_table(res: checks.BlockResult) -> str:
    rows = [f"| {k} | {v:.0f} |" for k, v in res.seconds.items()]
    return "\n".join(["| stage | seconds |", "|---|---|", *rows, f"| total | {sum(res.seconds.values()):.0f} |"])


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="sorouteloop block", description=__doc__.splitlines()[0])
    ap.add_argument("--work", type=Path, default=flow.WORK)
    ap.add_argument("--report", type=Path, help="also write the report (and its PNG) here")
    ap.add_argument("--jobs", type=int, default=flow.num_cores(), help="threads for OpenROAD (default: JOBS or all cores)")
    a = ap.parse_args(argv)
    t0 = time.time()
    res = run(a.work, jobs=a.jobs)
    text = report(res, "block.png")
    (a.work / "report.md").write_text(text)
    if a.report:
        a.report.parent.mkdir(parents=True, exist_ok=True)
        a.report.write_text(text.replace("block.png", a.report.with_suffix(".png").name))
        shutil.copy(a.work / "block.png", a.report.with_suffix(".png"))
    print(text)
    print(f"block: {'ok' if res.ok else 'FAIL'} in {time.time() - t0:.0f} s")
    return 0 if res.ok else 1


if __name__ == "__main__":
    sys.exit(main())
