"""The library's Verilog file ``lib/sorouteloop.v``: the hand-written models of each family
(``views/verilog/<family>.v``, written by hand, never generated) joined in one file.

    python -m sorouteloop.views.verilog_lib          # rewrite lib/sorouteloop.v
"""
from __future__ import annotations

import sys
from pathlib import Path

SRC = Path(__file__).with_name("verilog")
LIB_FILE = Path(__file__).resolve().parents[2] / "lib" / "sorouteloop.v"
HEADER = """// sorouteloop: behavioural Verilog models of the library's cells (hand-written; this file joins
// sorouteloop/views/verilog/*.v, regenerate with `python -m sorouteloop.views.verilog_lib`).
// Power pins (VDD, VSS) are not modelled, as in the kit's sg13g2_stdcell.v.
`timescale 1ns/10ps
"""


def sources() -> list[Path]:
    files = sorted(SRC.glob("*.v"))
    return sorted(files, key=lambda p: (p.stem != "base", p.stem))


def text() -> str:
    return HEADER + "".join(f"\n// ==== {p.name} ====\n" + p.read_text() for p in sources())


def main() -> int:
    LIB_FILE.parent.mkdir(parents=True, exist_ok=True)
    LIB_FILE.write_text(text())
    print(f"wrote {LIB_FILE}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
