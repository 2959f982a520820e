"""Extraction output is canonical: one layout gives one netlist, whatever order Magic wrote."""
from sorouteloop.extract.magic import canonical

A = """.subckt t A Y VSS
X0 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u
R0 A A.t0 15.1
R1 Y.n0 Y 3.2
C0 VSS Y 0.2f
C1 A Y 0.1f
.ends"""
B = """.subckt t A Y VSS
X0 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u
R0 Y Y.n0 3.2
R1 A A.t0 15.1
C0 Y A 0.1f
C1 Y VSS 0.2f
.ends"""


def test_same_parasitics_in_another_order_give_one_netlist():
    assert canonical(A) == canonical(B)
    lines = canonical(A).split("\n")
    assert lines[1].startswith("X0") and lines[-1] == ".ends"
    assert [ln.split()[0] for ln in lines[2:-1]] == ["R0", "R1", "C0", "C1"]


def test_different_values_stay_different():
    assert canonical(A) != canonical(A.replace("0.2f", "0.3f"))
