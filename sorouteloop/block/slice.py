"""The routing-fabric slice: a structural netlist written by this script (our cells only; taps
and fill are placed by the flow).

    tracks in  TIN[0..3] --drv_1/2/4/1--> t0..t3 --+--> mux4 (bits D0 D1, WE0) --drv_4--> TOUT[0]
                                                   +--> mux2 t1/t2 (bit D2, WE0) --drv_2--> TOUT[1]
    config chain  FD[3] --bit0 (WE1)--> q0 --bit1 (WE0)--> CFGQ      (two-phase shift)
    quiet track   VIC --drv_1--> v --rxta--> RXY, aggressors AGG[0..1] --drv_1--> a, b --atap--> A_D/A_I, B_D/B_I
                  AOUT[0..1] = a, b (the aggressor tracks go on, through drv_1)
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

TOP = "sorl_slice"

PORTS = {
    "input": ["FD[3:0]", "WE0", "WE1", "TIN[3:0]", "VIC", "AGG[1:0]"],
    "output": ["TOUT[1:0]", "CFGQ", "RXY", "AOUT[1:0]"],
}


@dataclass(frozen=True)
class Inst:
    cell: str
    name: str
    pins: dict[str, str]


def instances() -> list[Inst]:
    insts = [Inst(cell, f"drv_in{k}", {"A": f"TIN[{k}]", "X": f"t{k}"})
             for k, cell in enumerate(["sorl_drv_1", "sorl_drv_2", "sorl_drv_4", "sorl_drv_1"])]
    insts += [
        Inst("sorl_mux4_1", "mux4", {"A0": "t0", "A1": "t1", "A2": "t2", "A3": "t3", "D0": "FD[0]",
                                     "D1": "FD[1]", "WE": "WE0", "X": "m4"}),
        Inst("sorl_drv_4", "drv_out0", {"A": "m4", "X": "TOUT[0]"}),
        Inst("sorl_mux2_1", "mux2", {"A0": "t1", "A1": "t2", "D0": "FD[2]", "WE": "WE0", "X": "m2"}),
        Inst("sorl_drv_2", "drv_out1", {"A": "m2", "X": "TOUT[1]"}),
        Inst("sorl_cfgbit_1", "bit0", {"D": "FD[3]", "WE": "WE1", "Q": "q0", "QN": "q0n"}),
        Inst("sorl_cfgbit_1", "bit1", {"D": "q0", "WE": "WE0", "Q": "CFGQ", "QN": "q1n"}),
        Inst("sorl_drv_1", "drv_vic", {"A": "VIC", "X": "v"}),
        Inst("sorl_drv_1", "drv_agg0", {"A": "AGG[0]", "X": "a"}),
        Inst("sorl_drv_1", "drv_agg1", {"A": "AGG[1]", "X": "b"}),
        Inst("sorl_atap_1", "atap0", {"A": "a", "A_D": "a_d", "A_I": "a_i"}),
        Inst("sorl_atap_1", "atap1", {"A": "b", "A_D": "b_d", "A_I": "b_i"}),
        Inst("sorl_rxta_1", "rx", {"V": "v", "A_D": "a_d", "A_I": "a_i", "B_D": "b_d", "B_I": "b_i", "Y": "RXY"}),
        Inst("sorl_drv_1", "drv_aout0", {"A": "a", "X": "AOUT[0]"}),
        Inst("sorl_drv_1", "drv_aout1", {"A": "b", "X": "AOUT[1]"}),
    ]
    return insts


def custom_drivers() -> list[str]:
    """Instances the resizer must keep (it removes buffers it thinks unneeded)."""
    return [i.name for i in instances() if i.cell.startswith("sorl_drv")]


def verilog() -> str:
    insts = instances()
    port_names = [p.split("[")[0] for d in ("input", "output") for p in PORTS[d]]
    wires = sorted({n for i in insts for n in i.pins.values() if n.split("[")[0] not in port_names})
    lines = [f"// {TOP}: routing-fabric slice using every logic cell of sorouteloop (written by",
             "// sorouteloop/block/slice.py; taps and fill are placed by the flow).",
             f"module {TOP} ({', '.join(port_names)});"]
    for d in ("input", "output"):
        for p in PORTS[d]:
            name, _, rng = p.partition("[")
            lines.append(f"  {d} {('[' + rng + ' ') if rng else ''}{name};")
    lines += [f"  wire {w};" for w in wires]
    for i in insts:
        conns = ", ".join(f".{p}({n})" for p, n in i.pins.items())
        lines.append(f"  {i.cell} {i.name} ({conns});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def write(path: Path) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(verilog())
    return path
