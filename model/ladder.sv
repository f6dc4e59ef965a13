// ----------------------------------------------------------------------
// ladder.sv    Threshold ladder, real-number model
// ----------------------------------------------------------------------

`timescale 1ps/1fs

module ladder #(
  parameter real Vp_zero = 0.0,      // offset at code 0, V
  parameter real Vp_step = 0.0125    // V per code
) (
  input  real        v_trip,
  input  logic [3:0] code,
  output real        v_target
);

  assign v_target = v_trip + Vp_zero + Vp_step * code;

endmodule
