* sorl_mux2_1: 2:1 routing mux with its configuration bit (bit0 = 0 selects A0). Hand-written.
* Bit: as sorl_cfgbit_1. Tree: pmos pass devices. Restore: half latch (restoring inverter and a
* two-device nmos keeper), output inverter. Sizes from the cell's parameters.
.SUBCKT $cell A0 A1 D0 WE X VDD VSS
MN1 Q0 QN0 VSS VSS sg13_lv_nmos w=${wn_st}u l=${l}u ng=1 m=1
MP1 Q0 QN0 VDD VDD sg13_lv_pmos w=${wp_st}u l=${l}u ng=1 m=1
MN2 QN0 Q0 VSS VSS sg13_lv_nmos w=${wn_st}u l=${l}u ng=1 m=1
MP2 QN0 Q0 VDD VDD sg13_lv_pmos w=${wp_st}u l=${l}u ng=1 m=1
MW Q0 WE D0 VSS sg13_lv_nmos w=${wn_w}u l=${l}u ng=1 m=1
MS1 QN0 WE s0 VSS sg13_lv_nmos w=${wn_s}u l=${l}u ng=1 m=1
MS2 s0 D0 VSS VSS sg13_lv_nmos w=${wn_s}u l=${l}u ng=1 m=1
MT0 A0 Q0 m VDD sg13_lv_pmos w=${wp_t}u l=${l}u ng=1 m=1
MT1 A1 QN0 m VDD sg13_lv_pmos w=${wp_t}u l=${l}u ng=1 m=1
MRN mb m VSS VSS sg13_lv_nmos w=${wn_r}u l=${l}u ng=1 m=1
MRP mb m VDD VDD sg13_lv_pmos w=${wp_r}u l=${l}u ng=1 m=1
MK1 m mb k VSS sg13_lv_nmos w=${wn_r}u l=${l}u ng=1 m=1
MK2 k mb VSS VSS sg13_lv_nmos w=${wn_r}u l=${l}u ng=1 m=1
MON X mb VSS VSS sg13_lv_nmos w=${wn_o_total}u l=${l}u ng=1 m=1
MOP X mb VDD VDD sg13_lv_pmos w=${wp_r}u l=${l}u ng=1 m=1
.ENDS $cell
