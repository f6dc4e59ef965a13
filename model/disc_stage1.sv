// ----------------------------------------------------------------------
// disc_stage1.sv    Discriminator first stage, real-number model
// ----------------------------------------------------------------------

`timescale 1ps/1fs

// The pair steers a fixed tail current, so its drive into the pole
// stops at the swing that the load resistors allow.
module disc_stage1 #(
  parameter real A1     = 10.0,
  parameter real tau_d  = 0.5e-9,    // stage pole, s
  parameter real swing1 = 0.5,       // largest outp - outn either way, V
  parameter real dt     = 1.0e-12
) (
  input  logic tick,
  input  logic rest,
  input  real  v_inp,
  input  real  v_inn,
  output real  v_diff,               // outp - outn
  output real  v_drive               // A1 times the input, ahead of the limit
);

  real state = 0.0;
  real drive;

  always @(posedge tick) begin
    drive = A1 * (v_inp - v_inn);
    if (drive >  swing1) drive =  swing1;
    if (drive < -swing1) drive = -swing1;
    if (rest)
      state <= drive;
    else
      state <= state + dt / tau_d * (drive - state);
  end

  assign v_diff  = state;
  assign v_drive = A1 * (v_inp - v_inn);

endmodule
