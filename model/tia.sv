// ----------------------------------------------------------------------
// tia.sv    Shunt-feedback TIA, real-number model
// ----------------------------------------------------------------------

`timescale 1ps/1fs

module tia #(
  parameter real A0      = 30.0,     // open-loop gain with its loads
  parameter real tau     = 1.0e-9,   // open-loop pole, s
  parameter real Rf      = 12.0e3,   // feedback resistor, ohm
  parameter real Cin     = 4.0e-12,  // sensor and input node, F
  parameter real v_rest  = 0.56,     // output with no input current, V
  parameter real v_floor = 0.20,     // lowest output, V
  parameter real dt      = 1.0e-12
) (
  input  logic tick,
  input  logic rest,
  input  real  i_in,                 // current into in, A
  output real  v_out
);

  // deviations from rest
  real v_in_dev  = 0.0;
  real v_out_dev = 0.0;

  // equilibrium for the present input current
  // DC transimpedance is Rf A0 / (1 + A0).
  function automatic real rest_output(input real current);
    return -current * Rf * A0 / (1.0 + A0);
  endfunction

  always @(posedge tick) begin
    if (rest) begin
      v_out_dev <= rest_output(i_in);
      v_in_dev  <= -rest_output(i_in) / A0;
    end else begin
      // input node
      v_in_dev  <= v_in_dev + dt / Cin * (i_in - (v_in_dev - v_out_dev) / Rf);

      // amplifier pole, clipped at the floor
      v_out_dev <= clip(v_out_dev + dt / tau * (-A0 * v_in_dev - v_out_dev));
    end
  end

  function automatic real clip(input real deviation);
    return (deviation < v_floor - v_rest) ? v_floor - v_rest : deviation;
  endfunction

  assign v_out = v_rest + v_out_dev;

endmodule
