// ----------------------------------------------------------------------
// disc_stage1.sv    Discriminator first stage, real-number model
// ----------------------------------------------------------------------

`timescale 1ps/1fs

module disc_stage1 #(
  parameter real A1    = 10.0,
  parameter real tau_d = 0.5e-9,     // stage pole, s
  parameter real dt    = 1.0e-12
) (
  input  logic tick,
  input  logic rest,
  input  real  v_inp,
  input  real  v_inn,
  output real  v_diff                // outp - outn
);

  real state = 0.0;

  always @(posedge tick)
    if (rest)
      state <= A1 * (v_inp - v_inn);
    else
      state <= state + dt / tau_d * (A1 * (v_inp - v_inn) - state);

  assign v_diff = state;

endmodule
