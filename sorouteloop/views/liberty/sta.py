"""OpenSTA check: our Liberty read together with the kit's, a path through every logic cell.

A generated Verilog netlist chains kit buffer -> every logic cell of ours (in by its first arc's
related pin, out by that arc's output) -> kit buffer; other inputs are top-level inputs, other
outputs top-level outputs. A latch's enable is a clock port (a latch ends and starts paths: data to
D is checked against the enable, Q starts at the enable). ``sta -no_init -exit`` reports, for every
instance, the worst path through its chain output pin; each report must name the instance.
"""
from __future__ import annotations

import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from sorouteloop import kit
from sorouteloop.views.liberty import describe

KIT_BUF = ("sg13g2_buf_1", "A", "X")


@dataclass
class StaResult:
    ok: bool
    report: str
    missing: list[str]


def netlist(names: list[str], module: str = "sorl_chain") -> tuple[str, list[str]]:
    """(Verilog text, instance names) of the chain."""
    ports, wires, body, insts = ["chain_in", "chain_out"], [], [], []
    prev = "chain_in"

    def wire(n: str) -> str:
        wires.append(n)
        return n

    b0 = wire("n_buf0")
    body.append(f"  {KIT_BUF[0]} u_kit_in (.{KIT_BUF[1]}({prev}), .{KIT_BUF[2]}({b0}));")
    prev = b0
    for k, name in enumerate(names):
        d = describe.describe(name)
        arc = d.arcs[0]
        inst = f"u{k}_{name}"
        conns = []
        for p in d.inputs:
            if p == arc.related:
                conns.append(f".{p}({prev})")
            else:
                ports.append(f"{inst}_{p}")
                conns.append(f".{p}({inst}_{p})")
        for p in d.outputs:
            if p == arc.pin:
                out = wire(f"n{k}_{p}")
                conns.append(f".{p}({out})")
            else:
                ports.append(f"{inst}_{p}")
                conns.append(f".{p}({inst}_{p})")
        body.append(f"  {name} {inst} ({', '.join(conns)});")
        insts.append(inst)
        prev = out
    body.append(f"  {KIT_BUF[0]} u_kit_out (.{KIT_BUF[1]}({prev}), .{KIT_BUF[2]}(chain_out));")
    outputs = {p for p in ports[2:] if any(p.endswith(f"_{o}") and p.startswith(i + "_")
                                             for i, n in zip(insts, names)
                                             for o in describe.describe(n).outputs)}
    decl = ["  input chain_in;", "  output chain_out;"]
    decl += [f"  {'output' if p in outputs else 'input'} {p};" for p in ports[2:]]
    decl += [f"  wire {w};" for w in wires]
    text = f"module {module} ({', '.join(ports)});\n" + "\n".join(decl + body) + "\nendmodule\n"
    return text, ["u_kit_in"] + insts + ["u_kit_out"]


def check(our_lib: Path, corner: str, work: Path, names: list[str] | None = None) -> StaResult:
    names = names or describe.logic_cells()
    work.mkdir(parents=True, exist_ok=True)
    text, insts = netlist(names)
    (work / "chain.v").write_text(text)
    clocks = []
    for k, name in enumerate(names):
        d = describe.describe(name)
        if d.constraints and d.storage:
            clocks.append(f"create_clock -name en{k} -period 20 [get_ports u{k}_{name}_{d.storage.enable}]")
    outs = {inst: describe.describe(n).arcs[0].pin for inst, n in zip(insts[1:-1], names)}
    outs.update({"u_kit_in": KIT_BUF[2], "u_kit_out": KIT_BUF[2]})
    lines = [f"read_liberty {kit.stdcell_lib(corner)}", f"read_liberty {Path(our_lib).resolve()}",
             "read_verilog chain.v", "link_design sorl_chain", "set_load 0.01 [get_ports chain_out]", *clocks]
    if clocks:
        clk = clocks[0].split()[2]
        lines += [f"set_input_delay 0 -clock {clk} [get_ports chain_in]",
                  f"set_output_delay 0 -clock {clk} [get_ports chain_out]"]
    for inst in insts:
        lines += [f'puts "== {inst}"',
                  f"report_checks -unconstrained -path_delay max -through [get_pins {inst}/{outs[inst]}] "
                  "-format full -fields {slew cap input_pins}"]
    script = "\n".join(lines) + "\n"
    (work / "sta.tcl").write_text(script)
    proc = subprocess.run([kit.tool("sta"), "-no_init", "-exit", "sta.tcl"], cwd=work, capture_output=True,
                          text=True, timeout=120, stdin=subprocess.DEVNULL)
    report = proc.stdout + proc.stderr
    (work / "sta.log").write_text(report)
    sections = dict(re.findall(r"^== (\S+)\n(.*?)(?=^== |\Z)", report, re.M | re.S))
    missing = [i for i in insts if f"{i}/" not in sections.get(i, "") or "No paths found" in sections.get(i, "")]
    bad = proc.returncode != 0 or "Error" in report
    return StaResult(not bad and not missing, report, missing)
