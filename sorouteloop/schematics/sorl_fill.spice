* sorl_fill_N: rails and wells only, no devices. Hand-written.
.SUBCKT $cell VDD VSS
.ENDS $cell
