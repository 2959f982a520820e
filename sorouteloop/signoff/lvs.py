"""LVS against the hand-written schematics: the kit's KLayout deck and Magic + Netgen.

Both runners exit 0 on a mismatch, so the verdict is read from their results: the KLayout
cross-reference database (.lvsdb) and Netgen's report ("Final result", property errors).
"""
from __future__ import annotations

import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from sorouteloop import kit
from sorouteloop.extract import magic


@dataclass
class LvsResult:
    tool: str
    top: str
    match: bool
    detail: str
    run_dir: Path

    def summary(self) -> str:
        return f"{self.top}: {self.tool} LVS {'match' if self.match else 'MISMATCH'}" + (
            "" if self.match else f" ({self.detail})")


def cdl_to_spice_x(text: str) -> str:
    """CDL MOS cards (``MN1 d g s b sg13_lv_nmos ...``) as subcircuit calls (``XMN1 ...``), the
    form Magic extracts and ngspice's PSP models need. A format change only."""
    return re.sub(r"^(M\S*)(\s)", r"X\1\2", text, flags=re.M)


def klayout(gds: Path, top: str, schematic: str, run_dir: Path, run_mode: str = "flat") -> LvsResult:
    """The kit's run_lvs.py (flat mode; deep for a block) on ``gds``/``top`` against the schematic."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    for old in run_dir.glob("*.lvsdb"):
        old.unlink()
    net = run_dir / f"{top}.cdl"
    net.write_text(schematic)
    cmd = [kit.klayout_python(), str(kit.lvs_runner()), f"--layout={gds}", f"--netlist={net}",
           f"--run_dir={run_dir}", f"--topcell={top}", f"--run_mode={run_mode}"]
    proc = subprocess.run(cmd, capture_output=True, text=True, env=kit.env())
    log = proc.stdout + proc.stderr
    (run_dir / "run_lvs.log").write_text(log)
    dbs = list(run_dir.glob("*.lvsdb"))
    if not dbs:
        raise RuntimeError(f"kit LVS wrote no database for {top} (log {run_dir}/run_lvs.log)")
    match, detail = read_lvsdb(dbs[0])
    return LvsResult("klayout", top, match, detail, run_dir)


def read_lvsdb(path: Path) -> tuple[bool, str]:
    """(all circuit pairs match, short reason) from a KLayout LVS database."""
    import klayout.db as kdb

    lvs = kdb.LayoutVsSchematic()
    lvs.read(str(path))
    bad = []
    pairs = 0
    for cp in lvs.xref().each_circuit_pair():
        pairs += 1
        if cp.status() not in (kdb.NetlistCrossReference.Match, kdb.NetlistCrossReference.MatchWithWarning):
            a = cp.first().name if cp.first() else "-"
            b = cp.second().name if cp.second() else "-"
            nets = [f"{p.first().expanded_name() if p.first() else '-'}/"
                    f"{p.second().expanded_name() if p.second() else '-'}"
                    for p in lvs.xref().each_net_pair(cp)
                    if p.status() != kdb.NetlistCrossReference.Match][:4]
            devs = sum(1 for d in lvs.xref().each_device_pair(cp)
                       if d.status() != kdb.NetlistCrossReference.Match)
            bad.append(f"{a}<>{b}: nets {nets} devices {devs}")
    if pairs == 0:
        return False, "no circuits compared"
    return not bad, "; ".join(bad)


def netgen(layout_spice: Path, top: str, schematic: str, run_dir: Path) -> LvsResult:
    """Netgen on a Magic extraction (``layout_spice``, subckt ``top``) against the schematic."""
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    layout_spice = Path(layout_spice).resolve()
    sch = run_dir / f"{top}.schematic.spice"
    sch.write_text(cdl_to_spice_x(schematic))
    out = run_dir / "netgen.out"
    out.unlink(missing_ok=True)
    cmd = [kit.tool("netgen"), "-batch", "lvs", f"{layout_spice} {top}", f"{sch} {top}",
           str(kit.netgen_setup()), str(out)]
    proc = subprocess.run(cmd, capture_output=True, text=True, env=kit.env(), cwd=run_dir,
                          stdin=subprocess.DEVNULL)
    (run_dir / "netgen.log").write_text(proc.stdout + proc.stderr)
    if not out.exists():
        raise RuntimeError(f"netgen wrote no report for {top} (log {run_dir}/netgen.log)")
    match, detail = read_netgen(out.read_text())
    return LvsResult("netgen", top, match, detail, run_dir)


def read_netgen(report: str) -> tuple[bool, str]:
    """Netgen's verdict: the last "Final result" must say the circuits match, and no property
    (W/L) errors anywhere (a wrong W still reports "match uniquely")."""
    finals = re.findall(r"Final result:\s*(.*)", report)
    if not finals:
        return False, "no final result"
    if "Property errors were found" in report:
        return False, "property errors"
    ok = "Circuits match uniquely" in finals[-1]
    return ok, "" if ok else finals[-1].strip()


def both(gds: Path, top: str, schematic: str, run_dir: Path) -> tuple[LvsResult, LvsResult]:
    """KLayout and Netgen LVS of one structure (Netgen on a fresh Magic device extraction)."""
    run_dir = Path(run_dir)
    k = klayout(gds, top, schematic, run_dir / "klayout")
    ext = magic.extract(gds, top, run_dir / "magic", mode="lvs")
    n = netgen(ext, top, schematic, run_dir / "netgen")
    return k, n
