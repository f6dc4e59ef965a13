// ----------------------------------------------------------------------
// disc_stage2.sv    Second stage and output inverter, real-number model
// ----------------------------------------------------------------------

`timescale 1ps/1fs

// out is asserted t_rise after s2 falls below vtrip and released after it
// returns, t_fall plus k_fall for each e-fold of the deepest overdrive
// over the threshold, and stays high for at least t_min. The overdrive
// dependence of the rising delay comes from the two stage poles ahead of
// the threshold.
module disc_stage2 #(
  parameter real A2     = 1.2,
  parameter real tau_d  = 0.5e-9,
  parameter real vtrip  = 0.55,      // output inverter's trip point, V
  parameter real t_rise = 0.4e-9,    // s
  parameter real t_fall = 0.4e-9,    // s
  parameter real k_fall = 0.0,       // s per e-fold of overdrive
  parameter real t_min  = 1.5e-9,    // shortest output pulse, s
  parameter real vdd    = 1.2,
  parameter real dt     = 1.0e-12
) (
  input  logic tick,
  input  logic rest,
  input  real  v_s1,                 // stage 1 outp - outn
  output real  v_s2,
  output real  v_trip,
  output logic out
);

  real  s2_linear = 0.0;
  real  s2_rest   = 0.0;
  real  s2_lowest = 0.0;
  real  depth;
  real  now       = 0.0;
  real  rise_at   = -1.0;
  real  fall_at   = -1.0;
  logic below     = 1'b0;

  always @(posedge tick) begin
    now = $realtime * 1.0e-12;

    // linear stage
    if (rest)
      s2_linear = vtrip + A2 * v_s1;
    else
      s2_linear = s2_linear + dt / tau_d * (vtrip + A2 * v_s1 - s2_linear);

    // threshold
    if (rest) begin
      below   = 1'b0;
      rise_at = -1.0;
      fall_at = -1.0;
      s2_rest = s2_linear;
      out    <= 1'b0;
    end else begin
      if (!below && s2_linear < vtrip) begin
        below     = 1'b1;
        rise_at   = now + t_rise;
        fall_at   = -1.0;
        s2_lowest = s2_linear;
      end else if (below && s2_linear >= vtrip) begin
        below   = 1'b0;
        depth   = (s2_rest > vtrip) ? (s2_rest - s2_lowest) / (s2_rest - vtrip) : 1.0;
        fall_at = now + t_fall + k_fall * $ln((depth > 1.0) ? depth : 1.0);
      end
      if (below && s2_linear < s2_lowest)
        s2_lowest = s2_linear;

      if (rise_at >= 0.0 && now >= rise_at) begin
        out     <= 1'b1;
        if (fall_at >= 0.0 && fall_at < rise_at + t_min)
          fall_at = rise_at + t_min;
        if (fall_at >= 0.0 && now >= fall_at) begin
          out     <= 1'b0;
          rise_at = -1.0;
          fall_at = -1.0;
        end
      end
    end
  end

  // s2 itself cannot leave the rails
  assign v_s2   = (s2_linear < 0.0) ? 0.0 : (s2_linear > vdd) ? vdd : s2_linear;
  assign v_trip = vtrip;

endmodule
