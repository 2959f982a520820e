"""Liberty text for one corner, in the kit's conventions (units, thresholds, templates copied from
the kit Liberty's header), from measured cells. Numbers have 5 significant digits; order follows
the registry and the descriptions, so the same measurements give the same file."""
from __future__ import annotations

import numpy as np

from sorouteloop.layout import cells
from sorouteloop.layout.geom import CELL_H
from sorouteloop.simulate import ngspice
from sorouteloop.views.liberty import describe as dsc
from sorouteloop.views.liberty.kitlib import Conventions
from sorouteloop.views.liberty.measure import Cell

DELAY_T, POWER_T, CONS_T, MPW_T = "TIMING_DELAY_7x7ds1", "POWER_7x7ds1", "CONSTRAINT_4x4", "mpw_CONSTRAINT_4x4"
TABLE_TEMPLATE = {"cell_rise": DELAY_T, "rise_transition": DELAY_T, "cell_fall": DELAY_T,
                  "fall_transition": DELAY_T, "rise_power": POWER_T, "fall_power": POWER_T}


def num(v: float) -> str:
    v = float(v)
    if v == 0 or abs(v) < 1e-12:
        return "0"
    return f"{v:.5g}"


def _index(vals) -> str:
    return '"' + ", ".join(num(v) for v in vals) + '"'


def table(name: str, template: str, index: list, values: np.ndarray, ind: str) -> list[str]:
    lines = [f"{ind}{name} ({template}) {{"]
    for k, idx in enumerate(index, 1):
        lines.append(f"{ind}  index_{k} ({_index(idx)});")
    rows = np.atleast_2d(values)
    body = [f"{ind}    {_index(r)}" for r in rows]
    lines += [f"{ind}  values ( \\"] + [b + (", \\" if i < len(body) - 1 else " \\") for i, b in enumerate(body)]
    lines += [f"{ind}  );", f"{ind}}}"]
    return lines


def when(levels: dict[str, int], pins: tuple[str, ...]) -> str:
    return "&".join(("" if levels[p] else "!") + p for p in pins if p in levels)


def _storage_lines(d: dsc.Description) -> list[str]:
    st = d.storage
    if len(st.data) == 1:
        return [f"    latch (IQ,IQN) {{", f'      data_in : "{st.data[0]}";', f'      enable : "{st.enable}";',
                "    }"]
    n = len(st.data)
    rows = [" ".join(["-"] * n) + " L : " + " ".join(["-"] * n) + " : " + " ".join(["N"] * n)]
    for vals in np.ndindex(*(2,) * n):
        lv = " ".join("HL"[1 - v] for v in vals)
        rows.append(f"{lv} H : " + " ".join(["-"] * n) + f" : {lv}")
    lines = [f'    statetable ("{" ".join(st.data)} {st.enable}", "{" ".join(st.bits)}") {{',
             '      table : "' + ", \\\n               ".join(rows) + '";', "    }"]
    for b in st.bits:
        lines += [f"    pin ({b}) {{", '      direction : "internal";', f'      internal_node : "{b}";', "    }"]
    return lines


def cell_text(name: str, m: Cell | None, conv: Conventions, width: float, mpw: dict | None) -> str:
    spec = cells.spec(name)
    area = round(width * CELL_H, 6)
    out = [f"  cell ({name}) {{", f"    area : {num(area)};"]
    if m is None:  # tap and fill: no logic
        out += [f'    cell_footprint : "{spec.kind}";', "    cell_leakage_power : 0;",
                "    dont_touch : true;", "    dont_use : true;"]
        out.append("    is_filler_cell : true;" if spec.kind == "fill" else "    is_tap_cell : true;")
        return "\n".join(out + ["  }"]) + "\n"
    d = dsc.describe(name)
    out.append(f'    cell_footprint : "{d.footprint}";')
    groups: dict[str, list[float]] = {}
    for levels, p in m.leakage:
        groups.setdefault(when(levels, d.pins), []).append(p)
    out.append(f"    cell_leakage_power : {num(np.mean([p for _, p in m.leakage]))};")
    for w, ps in groups.items():
        out += ["    leakage_power () {", f"      value : {num(np.mean(ps))};", f'      when : "{w}";', "    }"]
    if d.storage:
        out += _storage_lines(d)
    multi = d.storage is not None and len(d.storage.data) > 1
    for pin in d.outputs:
        out += pin_output(pin, d, m, conv, multi)
    for pin in d.inputs:
        out += pin_input(pin, d, m, conv, mpw)
    return "\n".join(out + ["  }"]) + "\n"


def pin_output(pin: str, d: dsc.Description, m: Cell, conv: Conventions, multi: bool) -> list[str]:
    fn = d.outputs[pin]
    out = [f"    pin ({pin}) {{", '      direction : "output";',
           f'      {"state_function" if multi else "function"} : "{fn}";',
           f"      min_capacitance : {num(conv.loads[0])};",
           f"      max_capacitance : {num(d.drive * conv.max_cap)};"]
    power = []
    for at in m.arcs:
        if at.arc.pin != pin:
            continue
        out += ["      timing () {", f'        related_pin : "{at.arc.related}";',
                f"        timing_sense : {at.arc.sense};", f"        timing_type : {at.arc.timing_type};"]
        for key in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
            out += table(key, DELAY_T, [at.slews, at.loads], at.tables[key], "        ")
        out.append("      }")
        if at.arc.power:
            power += ["      internal_power () {", f'        related_pin : "{at.arc.related}";']
            for key in ("rise_power", "fall_power"):
                power += table(key, POWER_T, [at.slews, at.loads], at.tables[key], "        ")
            power.append("      }")
    return out + power + ["    }"]


def pin_input(pin: str, d: dsc.Description, m: Cell, conv: Conventions, mpw: dict | None) -> list[str]:
    rise, fall = m.caps[pin]
    out = [f"    pin ({pin}) {{", '      direction : "input";']
    st = d.storage
    if st and pin == st.enable and d.constraints:
        out.append("      clock : true;")
    out += [f"      max_transition : {num(conv.slews[-1])};", f"      capacitance : {num((rise + fall) / 2)};",
            f"      rise_capacitance : {num(rise)};", f"      fall_capacitance : {num(fall)};"]
    cons = m.constraints.get(pin, {})
    for kind in ("hold_falling", "setup_falling"):
        if kind in cons:
            out += ["      timing () {", f'        related_pin : "{st.enable}";', f"        timing_type : {kind};"]
            for key in ("rise_constraint", "fall_constraint"):
                out += table(key, CONS_T, [conv.constraint_slews, conv.constraint_slews], cons[kind][key],
                             "        ")
            out.append("      }")
    if st and pin == st.enable and mpw is not None:
        out += ["      timing () {", f'        related_pin : "{pin}";', "        timing_type : min_pulse_width;"]
        if np.ndim(mpw["values"]) == 0:
            out += ["        rise_constraint (scalar) {", f'          values ("{num(mpw["values"])}");', "        }"]
        else:
            out += table("rise_constraint", MPW_T, [conv.constraint_slews], np.array(mpw["values"]), "        ")
        out.append("      }")
    return out + ["    }"]


def library_text(corner: str, measured: dict[str, Cell | None], conv: Conventions, widths: dict[str, float],
                 mpw: dict[str, dict]) -> str:
    c = ngspice.corner(corner)
    lib = f"sorouteloop_{c.liberty}"
    head = [f"library ({lib}) {{",
            '  comment : "sorouteloop: generated by sorouteloop.views.liberty from Magic R+C extraction '
            'between taps and ngspice (kit cornerMOSlv.lib ' + c.lib + '); do not edit";']
    head += [f"  {k} {v};" if v.startswith("(") else f"  {k} : {v};" for k, v in conv.header.items()]
    head += ["  nom_process : 1;", f"  nom_temperature : {num(c.temp)};", f"  nom_voltage : {num(c.vdd)};",
             f"  operating_conditions ({lib}) {{", "    process : 1;", f"    temperature : {num(c.temp)};",
             f"    voltage : {num(c.vdd)};", "  }", f"  default_operating_conditions : {lib};"]
    body = [cell_text(n, measured[n], conv, widths[n], mpw.get(n)) for n in measured]
    return "\n".join(head) + "\n" + conv.templates + "".join(body) + "}\n"
