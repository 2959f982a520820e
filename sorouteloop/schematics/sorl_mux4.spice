* sorl_mux4_1: 4:1 routing mux with its two configuration bits ({bit1, bit0} = k selects A<k>).
* Hand-written. Bits: as sorl_cfgbit_1. Tree: each input through two series pmos (one per bit) to
* m. Restore: half latch (restoring inverter and a two-device nmos keeper), output inverter.
.SUBCKT $cell A0 A1 A2 A3 D0 D1 WE X VDD VSS
* bit 0
MN1_0 Q0 QN0 VSS VSS sg13_lv_nmos w=${wn_st}u l=${l}u ng=1 m=1
MP1_0 Q0 QN0 VDD VDD sg13_lv_pmos w=${wp_st}u l=${l}u ng=1 m=1
MN2_0 QN0 Q0 VSS VSS sg13_lv_nmos w=${wn_st}u l=${l}u ng=1 m=1
MP2_0 QN0 Q0 VDD VDD sg13_lv_pmos w=${wp_st}u l=${l}u ng=1 m=1
MW_0 Q0 WE D0 VSS sg13_lv_nmos w=${wn_w}u l=${l}u ng=1 m=1
MS1_0 QN0 WE s0 VSS sg13_lv_nmos w=${wn_s}u l=${l}u ng=1 m=1
MS2_0 s0 D0 VSS VSS sg13_lv_nmos w=${wn_s}u l=${l}u ng=1 m=1
* bit 1
MN1_1 Q1 QN1 VSS VSS sg13_lv_nmos w=${wn_st}u l=${l}u ng=1 m=1
MP1_1 Q1 QN1 VDD VDD sg13_lv_pmos w=${wp_st}u l=${l}u ng=1 m=1
MN2_1 QN1 Q1 VSS VSS sg13_lv_nmos w=${wn_st}u l=${l}u ng=1 m=1
MP2_1 QN1 Q1 VDD VDD sg13_lv_pmos w=${wp_st}u l=${l}u ng=1 m=1
MW_1 Q1 WE D1 VSS sg13_lv_nmos w=${wn_w}u l=${l}u ng=1 m=1
MS1_1 QN1 WE s1 VSS sg13_lv_nmos w=${wn_s}u l=${l}u ng=1 m=1
MS2_1 s1 D1 VSS VSS sg13_lv_nmos w=${wn_s}u l=${l}u ng=1 m=1
* tree
MT0A A0 Q0 t0 VDD sg13_lv_pmos w=${wp_t}u l=${l}u ng=1 m=1
MT0B t0 Q1 m VDD sg13_lv_pmos w=${wp_t}u l=${l}u ng=1 m=1
MT1A A1 QN0 t1 VDD sg13_lv_pmos w=${wp_t}u l=${l}u ng=1 m=1
MT1B t1 Q1 m VDD sg13_lv_pmos w=${wp_t}u l=${l}u ng=1 m=1
MT2A A2 Q0 t2 VDD sg13_lv_pmos w=${wp_t}u l=${l}u ng=1 m=1
MT2B t2 QN1 m VDD sg13_lv_pmos w=${wp_t}u l=${l}u ng=1 m=1
MT3A A3 QN0 t3 VDD sg13_lv_pmos w=${wp_t}u l=${l}u ng=1 m=1
MT3B t3 QN1 m VDD sg13_lv_pmos w=${wp_t}u l=${l}u ng=1 m=1
* restore
MRN mb m VSS VSS sg13_lv_nmos w=${wn_r}u l=${l}u ng=1 m=1
MRP mb m VDD VDD sg13_lv_pmos w=${wp_r}u l=${l}u ng=1 m=1
MK1 m mb k VSS sg13_lv_nmos w=${wn_r}u l=${l}u ng=1 m=1
MK2 k mb VSS VSS sg13_lv_nmos w=${wn_r}u l=${l}u ng=1 m=1
MON X mb VSS VSS sg13_lv_nmos w=${wn_o_total}u l=${l}u ng=1 m=1
MOP X mb VDD VDD sg13_lv_pmos w=${wp_r}u l=${l}u ng=1 m=1
.ENDS $cell
