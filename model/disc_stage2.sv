// ----------------------------------------------------------------------
// disc_stage2.sv    Second stage and output inverter, real-number model
// ----------------------------------------------------------------------

`timescale 1ps/1fs

// The common-mode loop holds the midpoint of the pair's outputs at
// vtarget, so s2 rests there with the pair balanced and moves from it by
// A2 times stage 1's output, up to half the tail current into R2.
// out is asserted t_rise after s2 falls v_over below vtrip, the overdrive
// that the output inverter needs within a pulse, and released after s2
// returns, t_fall plus k_fall for each e-fold of the drive's depth beyond
// that level, and stays high for at least t_min. The overdrive dependence
// of the rising delay comes from the two stage poles ahead of the
// threshold.
module disc_stage2 #(
  parameter real A2     = 1.2,
  parameter real tau_d  = 0.5e-9,
  parameter real swing2 = 0.25,      // largest move of s2 from vtarget, V
  parameter real vtrip  = 0.55,      // output inverter's trip point, V
  parameter real v_over = 0.0,       // overdrive below vtrip that fires, V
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
  input  real  v_drive,              // stage 1's drive ahead of its limit
  input  real  v_target,             // common-mode loop's target
  output real  v_s2,
  output real  v_trip,
  output logic out
);

  localparam real V_FIRE = vtrip - v_over;

  real  s2_level      = 0.0;
  real  swing;
  real  demand;
  real  s2_rest       = 0.0;
  real  demand_lowest = 0.0;
  real  depth;
  real  now           = 0.0;
  real  rise_at       = -1.0;
  real  fall_at       = -1.0;
  logic below         = 1'b0;

  always @(posedge tick) begin
    now = $realtime * 1.0e-12;

    // pair about the common mode
    swing = A2 * v_s1;
    if (swing >  swing2) swing =  swing2;
    if (swing < -swing2) swing = -swing2;
    if (rest)
      s2_level = v_target + swing;
    else
      s2_level = s2_level + dt / tau_d * (v_target + swing - s2_level);

    // s2 that the drive asks for without the stages' limits
    demand = v_target + A2 * v_drive;

    // threshold
    if (rest) begin
      below         = 1'b0;
      rise_at       = -1.0;
      fall_at       = -1.0;
      s2_rest       = s2_level;
      demand_lowest = demand;
      out          <= 1'b0;
    end else begin
      if (demand < demand_lowest)
        demand_lowest = demand;
      if (!below && s2_level < V_FIRE) begin
        below   = 1'b1;
        rise_at = now + t_rise;
        fall_at = -1.0;
      end else if (below && s2_level >= V_FIRE) begin
        below         = 1'b0;
        depth         = (s2_rest > V_FIRE) ? (s2_rest - demand_lowest) / (s2_rest - V_FIRE) : 1.0;
        fall_at       = now + t_fall + k_fall * $ln((depth > 1.0) ? depth : 1.0);
        demand_lowest = demand;
      end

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
  assign v_s2   = (s2_level < 0.0) ? 0.0 : (s2_level > vdd) ? vdd : s2_level;
  assign v_trip = vtrip;

endmodule
