* sorl_atap_1: aggressor tap. A -> A_I (inverter 1) -> A_D (inverter 2): A_I = not A, A_D = A
* delayed by two inverters. Hand-written; sizes from the cell's parameters.
.SUBCKT $cell A A_D A_I VDD VSS
MN1 A_I A VSS VSS sg13_lv_nmos w=${wn}u l=${l}u ng=1 m=1
MP1 A_I A VDD VDD sg13_lv_pmos w=${wp}u l=${l}u ng=1 m=1
MN2 A_D A_I VSS VSS sg13_lv_nmos w=${wn}u l=${l}u ng=1 m=1
MP2 A_D A_I VDD VDD sg13_lv_pmos w=${wp}u l=${l}u ng=1 m=1
.ENDS $cell
