// sorouteloop: behavioural Verilog models of the library's cells (hand-written; this file joins
// sorouteloop/views/verilog/*.v, regenerate with `python -m sorouteloop.views.verilog_lib`).
// Power pins (VDD, VSS) are not modelled, as in the kit's sg13g2_stdcell.v.
`timescale 1ns/10ps

// ==== base.v ====
// Tap, fill and track drivers: hand-written behavioural models.

// ---- tap and fill: no logic ----------------------------------------------------------------
`celldefine
module sorl_tap_1 ();
endmodule
`endcelldefine

`celldefine
module sorl_fill_1 ();
endmodule
`endcelldefine

`celldefine
module sorl_fill_2 ();
endmodule
`endcelldefine

`celldefine
module sorl_fill_4 ();
endmodule
`endcelldefine

// ---- track drivers: non-inverting, X follows A ---------------------------------------------
`celldefine
module sorl_drv_1 (X, A);
  output X;
  input A;
  buf (X, A);
endmodule
`endcelldefine

`celldefine
module sorl_drv_2 (X, A);
  output X;
  input A;
  buf (X, A);
endmodule
`endcelldefine

`celldefine
module sorl_drv_4 (X, A);
  output X;
  input A;
  buf (X, A);
endmodule
`endcelldefine
