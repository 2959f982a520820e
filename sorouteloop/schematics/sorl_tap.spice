* sorl_tap_1: well and substrate ties, no devices. Hand-written.
.SUBCKT $cell VDD VSS
.ENDS $cell
