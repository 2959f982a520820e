* sorl_rxta_1: receiver with dynamic threshold adjustment, Y = V. Hand-written topology; sizes
* from the cell's parameters (every device of a stack has the stack's width).
*   INV0 V -> X (small), INV1 X -> Y.
*   Delay stages A_D -> a_m -> A_DD and B_D -> b_m -> B_DD: two devices in series per side.
*   Adjust stacks on X, per aggressor, from the rail: [Y] [A_I] [A_DD] -> X (pmos to VDD, nmos to VSS).
.SUBCKT $cell A_D A_I B_D B_I V Y VDD VSS
MN0 X V VSS VSS sg13_lv_nmos w=${wn0}u l=${l}u ng=1 m=1
MP0 X V VDD VDD sg13_lv_pmos w=${wp0}u l=${l}u ng=1 m=1
MN1 Y X VSS VSS sg13_lv_nmos w=${wn1}u l=${l}u ng=1 m=1
MP1 Y X VDD VDD sg13_lv_pmos w=${wp1}u l=${l}u ng=1 m=1
* delay stage A1: A_D -> a_m
MNDA1 a_m A_D nda1 VSS sg13_lv_nmos w=${wnd}u l=${l}u ng=1 m=1
MNDA2 nda1 A_D VSS VSS sg13_lv_nmos w=${wnd}u l=${l}u ng=1 m=1
MPDA1 a_m A_D pda1 VDD sg13_lv_pmos w=${wpd}u l=${l}u ng=1 m=1
MPDA2 pda1 A_D VDD VDD sg13_lv_pmos w=${wpd}u l=${l}u ng=1 m=1
* delay stage A2: a_m -> A_DD
MNDA3 A_DD a_m nda2 VSS sg13_lv_nmos w=${wnd}u l=${l}u ng=1 m=1
MNDA4 nda2 a_m VSS VSS sg13_lv_nmos w=${wnd}u l=${l}u ng=1 m=1
MPDA3 A_DD a_m pda2 VDD sg13_lv_pmos w=${wpd}u l=${l}u ng=1 m=1
MPDA4 pda2 a_m VDD VDD sg13_lv_pmos w=${wpd}u l=${l}u ng=1 m=1
* delay stage B1: B_D -> b_m
MNDB1 b_m B_D ndb1 VSS sg13_lv_nmos w=${wnd}u l=${l}u ng=1 m=1
MNDB2 ndb1 B_D VSS VSS sg13_lv_nmos w=${wnd}u l=${l}u ng=1 m=1
MPDB1 b_m B_D pdb1 VDD sg13_lv_pmos w=${wpd}u l=${l}u ng=1 m=1
MPDB2 pdb1 B_D VDD VDD sg13_lv_pmos w=${wpd}u l=${l}u ng=1 m=1
* delay stage B2: b_m -> B_DD
MNDB3 B_DD b_m ndb2 VSS sg13_lv_nmos w=${wnd}u l=${l}u ng=1 m=1
MNDB4 ndb2 b_m VSS VSS sg13_lv_nmos w=${wnd}u l=${l}u ng=1 m=1
MPDB3 B_DD b_m pdb2 VDD sg13_lv_pmos w=${wpd}u l=${l}u ng=1 m=1
MPDB4 pdb2 b_m VDD VDD sg13_lv_pmos w=${wpd}u l=${l}u ng=1 m=1
* adjust stack A: rail -[Y]- pa2 -[A_I]- pa1 -[A_DD]- X
MPAY pa2 Y VDD VDD sg13_lv_pmos w=${wpa}u l=${l}u ng=1 m=1
MPAI pa1 A_I pa2 VDD sg13_lv_pmos w=${wpa}u l=${l}u ng=1 m=1
MPAD X A_DD pa1 VDD sg13_lv_pmos w=${wpa}u l=${l}u ng=1 m=1
MNAY na2 Y VSS VSS sg13_lv_nmos w=${wna}u l=${l}u ng=1 m=1
MNAI na1 A_I na2 VSS sg13_lv_nmos w=${wna}u l=${l}u ng=1 m=1
MNAD X A_DD na1 VSS sg13_lv_nmos w=${wna}u l=${l}u ng=1 m=1
* adjust stack B
MPBY pb2 Y VDD VDD sg13_lv_pmos w=${wpa}u l=${l}u ng=1 m=1
MPBI pb1 B_I pb2 VDD sg13_lv_pmos w=${wpa}u l=${l}u ng=1 m=1
MPBD X B_DD pb1 VDD sg13_lv_pmos w=${wpa}u l=${l}u ng=1 m=1
MNBY nb2 Y VSS VSS sg13_lv_nmos w=${wna}u l=${l}u ng=1 m=1
MNBI nb1 B_I nb2 VSS sg13_lv_nmos w=${wna}u l=${l}u ng=1 m=1
MNBD X B_DD nb1 VSS sg13_lv_nmos w=${wna}u l=${l}u ng=1 m=1
.ENDS $cell
