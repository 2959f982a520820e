// Crosstalk receiver and aggressor tap: hand-written behavioural models.
//
// sorl_atap_1: A_I = not A; A_D = A (delayed by two inverters in silicon).
// sorl_rxta_1: non-inverting receiver, Y = V. A_D/A_I/B_D/B_I (from two sorl_atap_1 on the
// neighbouring aggressor tracks) only shift the receiver's threshold for a short window Dt after
// an aggressor edge, so that the glitch the edge couples onto V does not reach Y; they do not
// change the logic function. Connected as intended (A_I = not A_D when settled), the model is
// exact at every settled sample; an edge of V that falls inside a window is delayed, not lost.

`celldefine
module sorl_atap_1 (A_D, A_I, A);
  output A_D, A_I;
  input A;
  not (A_I, A);
  buf (A_D, A);
endmodule
`endcelldefine

`celldefine
module sorl_rxta_1 (Y, V, A_D, A_I, B_D, B_I);
  output Y;
  input V, A_D, A_I, B_D, B_I;
  buf (Y, V);
endmodule
`endcelldefine
