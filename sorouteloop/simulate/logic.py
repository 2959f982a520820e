"""One stimulus, two simulators: the extracted netlist in ngspice and the Verilog model in Icarus.

A ``Stimulus`` is a list of input vectors applied one per period; outputs are sampled late in
each period. ngspice samples become 0/1 only within ``swing_tolerance`` of a rail (otherwise the
sample is a swing failure); Icarus samples are printed by a generated testbench. ``compare``
reports every sample where the two differ.
"""
from __future__ import annotations

import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from sorouteloop import kit
from sorouteloop.extract.magic import subckt_ports
from sorouteloop.rules import LIB
from sorouteloop.simulate import ngspice



@dataclass
class Stimulus:
    inputs: list[str]
    outputs: list[str]
    vectors: list[dict[str, int]]
    period_ns: float = 2.0
    slew_ns: float = 0.05
    sample_at: float = 0.9          # fraction of the period
    load_ff: dict[str, float] = field(default_factory=dict)

    def times(self) -> list[float]:
        return [(i + self.sample_at) * self.period_ns for i in range(len(self.vectors))]

    def levels(self, name: str) -> list[int]:
        out, last = [], 0
        for v in self.vectors:
            last = v.get(name, last)
            out.append(last)
        return out


def pwl(levels: list[int], vdd: float, period: float, slew: float) -> str:
    pts = [(0.0, levels[0] * vdd)]
    for i in range(1, len(levels)):
        if levels[i] != levels[i - 1]:
            t = i * period
            pts += [(t, levels[i - 1] * vdd), (t + slew, levels[i] * vdd)]
    return " ".join(f"{t:.4f}n {v:.4f}" for t, v in pts)


@dataclass
class AnalogSamples:
    volts: dict[str, list[float]]
    vdd: float
    tol: float = LIB["swing_tolerance"]

    def logic(self, name: str) -> list[str]:
        out = []
        for v in self.volts[name]:
            out.append("1" if v >= self.vdd * (1 - self.tol) else "0" if v <= self.vdd * self.tol else "?")
        return out


def spice_deck(netlist: Path, top: str, stim: Stimulus, c: ngspice.Corner, step_ps: float = 5.0) -> str:
    ports = subckt_ports(netlist, top)
    lines = [f"* {top}: logic stimulus at {c.name}", ngspice.header(c), f".include {Path(netlist).resolve()}",
             f"Vvdd VDD 0 {c.vdd}", "Vvss VSS 0 0"]
    for name in stim.inputs:
        lines.append(f"V{name} {name} 0 PWL({pwl(stim.levels(name), c.vdd, stim.period_ns, stim.slew_ns)})")
    lines.append(f"Xdut {' '.join(ports)} {top}")
    for name, cap in stim.load_ff.items():
        lines.append(f"Cload_{name} {name} 0 {cap}f")
    tstop = len(stim.vectors) * stim.period_ns
    vecs = " ".join(f"v({o})" for o in stim.outputs)
    lines += [f".tran {step_ps}p {tstop}n", ".control", "run", f"wrdata samples.txt {vecs}", ".endc", ".end"]
    missing = [p for p in stim.inputs + stim.outputs if p not in ports]
    if missing:
        raise ngspice.SimError(f"{top}: stimulus pins {missing} not among extracted ports {ports}")
    return "\n".join(lines) + "\n"


def run_spice(netlist: Path, top: str, stim: Stimulus, corner: str, work: Path) -> AnalogSamples:
    c = ngspice.corner(corner)
    ngspice.run(spice_deck(netlist, top, stim, c), work, name=f"logic_{corner}")
    data = ngspice.read_wrdata(Path(work) / "samples.txt", stim.outputs)
    t = data["time"] * 1e9
    volts = {o: [float(np.interp(ts, t, data[o])) for ts in stim.times()] for o in stim.outputs}
    return AnalogSamples(volts, c.vdd)


def verilog_testbench(module: str, stim: Stimulus) -> str:
    lines = ["`timescale 1ns/10ps", "module tb;"]
    lines += [f"  reg {i};" for i in stim.inputs] + [f"  wire {o};" for o in stim.outputs]
    conns = ", ".join(f".{p}({p})" for p in stim.inputs + stim.outputs)
    lines += [f"  {module} dut ({conns});", "  initial begin"]
    for k, v in enumerate(stim.vectors):
        sets = " ".join(f"{i} = 1'b{stim.levels(i)[k]};" for i in stim.inputs)
        wait = stim.sample_at * stim.period_ns
        fmt = " ".join("%b" for _ in stim.outputs)
        lines += [f"    {sets}", f"    #{wait:.3f};",
                  f'    $display("S {fmt}", {", ".join(stim.outputs)});',
                  f"    #{stim.period_ns - wait:.3f};"]
    lines += ["    $finish;", "  end", "endmodule"]
    return "\n".join(lines) + "\n"


def run_verilog(module: str, stim: Stimulus, work: Path, sources: list[Path] | None = None) -> dict[str, list[str]]:
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    tb = work / "tb.v"
    tb.write_text(verilog_testbench(module, stim))
    if sources is None:
        from sorouteloop.views import verilog_lib
        sources = verilog_lib.sources()
    srcs = [str(s) for s in sources]
    exe = work / "tb.vvp"
    comp = subprocess.run([kit.tool("iverilog"), "-o", str(exe), str(tb), *srcs], capture_output=True, text=True)
    if comp.returncode != 0:
        raise RuntimeError(f"iverilog failed for {module}: {comp.stderr.strip()[:300]}")
    run = subprocess.run([kit.tool("vvp"), "-n", str(exe)], capture_output=True, text=True)
    rows = [line.split()[1:] for line in run.stdout.splitlines() if line.startswith("S ")]
    if len(rows) != len(stim.vectors):
        raise RuntimeError(f"Icarus printed {len(rows)} samples for {module}, expected {len(stim.vectors)}")
    return {o: [r[i].lower() for r in rows] for i, o in enumerate(stim.outputs)}


@dataclass
class Comparison:
    corner: str
    samples: int
    mismatches: list[str]
    min_high: float
    max_low: float

    @property
    def ok(self) -> bool:
        return not self.mismatches


def compare(analog: AnalogSamples, digital: dict[str, list[str]], corner: str) -> Comparison:
    bad, highs, lows = [], [], []
    for o, want in digital.items():
        got = analog.logic(o)
        for k, (g, w) in enumerate(zip(got, want)):
            v = analog.volts[o][k]
            (highs if w == "1" else lows).append(v)
            if g != w:
                bad.append(f"{o}[{k}] spice {v:.3f} V ({g}) vs verilog {w}")
    return Comparison(corner, sum(len(v) for v in digital.values()), bad,
                      min(highs) if highs else float("nan"), max(lows) if lows else float("nan"))
