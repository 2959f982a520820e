* sorl_cfgbit_1: configuration bit, Q follows D while WE is high, holds while WE is low.
* Hand-written. Cross-coupled storage (N1/P1, N2/P2, weak pmos); W passes D to Q; the S stack
* pulls QN low when D = 1. Sizes from the cell's parameters.
.SUBCKT $cell D WE Q QN VDD VSS
MN1 Q QN VSS VSS sg13_lv_nmos w=${wn_st}u l=${l}u ng=1 m=1
MP1 Q QN VDD VDD sg13_lv_pmos w=${wp_st}u l=${l}u ng=1 m=1
MN2 QN Q VSS VSS sg13_lv_nmos w=${wn_st}u l=${l}u ng=1 m=1
MP2 QN Q VDD VDD sg13_lv_pmos w=${wp_st}u l=${l}u ng=1 m=1
MW Q WE D VSS sg13_lv_nmos w=${wn_w}u l=${l}u ng=1 m=1
MS1 QN WE s VSS sg13_lv_nmos w=${wn_s}u l=${l}u ng=1 m=1
MS2 s D VSS VSS sg13_lv_nmos w=${wn_s}u l=${l}u ng=1 m=1
.ENDS $cell
