* sorl_drv_N: non-inverting track driver A -> X, two inverters. Hand-written schematic; device
* sizes come from the cell's parameters (total width = finger width x fingers; stage 2 counts its
* fingers in both halves).
.SUBCKT $cell A X VDD VSS
MN1 n1 A VSS VSS sg13_lv_nmos w=${wn1_tot}u l=${l}u ng=$nf1 m=1
MP1 n1 A VDD VDD sg13_lv_pmos w=${wp1_tot}u l=${l}u ng=$nf1 m=1
MN2 X n1 VSS VSS sg13_lv_nmos w=${wn2_tot}u l=${l}u ng=$nf2_tot m=1
MP2 X n1 VDD VDD sg13_lv_pmos w=${wp2_tot}u l=${l}u ng=$nf2_tot m=1
.ENDS $cell
