"""The block job: ORFS on the slice, every check, and the report.

    python -m sorouteloop block [--work build/block] [--report reports/block.md]
"""
from __future__ import annotations

import argparse
import shutil
import sys
import time
from pathlib import Path

from sorouteloop.block import checks, flow
from sorouteloop.block import slice as slc


def run(work: Path = flow.WORK, log=sys.stdout) -> checks.BlockResult:
    res = checks.BlockResult()

    def stage(name, fn, *args):
        t0 = time.time()
        try:
            return fn(*args)
        finally:
            res.seconds[name] = round(time.time() - t0, 1)
            print(f"  {name}: {res.seconds[name]:.0f} s", file=log, flush=True)

    stage("orfs", flow.run, work, "finish", log)
    p = checks.Paths(work)
    res.checks.update(stage("placement+power", checks.placement_and_power, p))
    res.checks["route_drc"], _ = stage("route_drc", checks.route_drc, p)
    counts = stage("instances", checks.instances, p)
    res.checks["every_cell"] = checks.every_cell_present(counts)
    res.checks["gate_level"] = stage("gate_level", checks.gate_level, p)
    res.checks["kit_lvs"] = stage("kit_lvs", checks.kit_lvs, p)
    res.checks["kit_drc"] = stage("kit_drc", checks.kit_drc, p)
    res.metrics.update(checks.metrics(p))
    for corner in ("typ", "slow"):
        res.metrics[f"wns_{corner}_ns"] = stage(f"sta_{corner}", checks.worst_slack, p, corner)
    res.metrics["cells"] = ", ".join(f"{n} x{c}" for n, c in sorted(counts.items()) if n.startswith("sorl_"))
    res.metrics["kit cells"] = ", ".join(f"{n} x{c}" for n, c in sorted(counts.items()) if not n.startswith("sorl_")) or "none"
    stage("picture", checks.picture, p, Path(work) / "block.png")
    return res


def report(res: checks.BlockResult, png: str) -> str:
    m = res.metrics
    lines = [f"# Routed block `{slc.TOP}`", "",
             "Made by `python -m sorouteloop block` (OpenROAD-flow-scripts, platform ihp-sg13g2, our LEF/Liberty/GDS "
             "through ADDITIONAL_*; netlist from sorouteloop/block/slice.py).", "",
             "| check | result |", "|---|---|"]
    lines += [f"| {k} | {v} |" for k, v in res.checks.items()]
    lines += ["", "| metric | value |", "|---|---|"]
    for k in ("die_area_um2", "core_area_um2", "utilisation", "wirelength_um", "instances", "wns_typ_ns", "wns_slow_ns",
              "cells", "kit cells"):
        if k in m:
            v = m[k]
            lines.append(f"| {k} | {v:.3f} |" if isinstance(v, float) else f"| {k} | {v} |")
    lines += ["", "| stage | seconds |", "|---|---|"] + [f"| {k} | {v:.0f} |" for k, v in res.seconds.items()]
    lines += ["", f"![routed block]({png})", ""]
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="sorouteloop block", description=__doc__.splitlines()[0])
    ap.add_argument("--work", type=Path, default=flow.WORK)
    ap.add_argument("--report", type=Path, help="also write the report (and its PNG) here")
    a = ap.parse_args(argv)
    t0 = time.time()
    res = run(a.work)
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
