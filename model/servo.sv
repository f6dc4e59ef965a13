// ----------------------------------------------------------------------
// servo.sv    Baseline servo, real-number model
// ----------------------------------------------------------------------

`timescale 1ps/1fs

// vc integrates the error of s2 against vtarget at k_int, no faster than
// the slew limit, and the output device turns vc into current into in.
module servo #(
  parameter real k_int    = 3.0e5,   // integrator gain, 1/s
  parameter real slew     = 3.0e4,   // V/s
  parameter real gm_out   = 3.0e-5,  // A/V
  parameter real v_offset = 0.0,     // input offset, V
  parameter real i_max    = 8.0e-6,  // largest output current either way, A
  parameter real dt       = 1.0e-12
) (
  input  logic tick,
  input  logic rest,
  input  real  v_s2,
  input  real  v_target,
  input  real  i_rest,               // output current at equilibrium, A
  output real  i_out                 // into in, A
);

  real vc_dev = 0.0;                 // integrator from its rest level
  real rate;
  real current;

  always @(posedge tick) begin
    rate = -k_int * (v_s2 - v_target - v_offset);
    if (rate >  slew) rate =  slew;
    if (rate < -slew) rate = -slew;
    if (rest)
      vc_dev <= 0.0;
    else
      vc_dev <= vc_dev + dt * rate;
  end

  always @* begin
    current = i_rest - gm_out * vc_dev;
    if (current >  i_max) current =  i_max;
    if (current < -i_max) current = -i_max;
    i_out = current;
  end

endmodule
