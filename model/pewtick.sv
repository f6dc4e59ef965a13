// ----------------------------------------------------------------------
// pewtick.sv    Channel top, real-number model
// ----------------------------------------------------------------------

`timescale 1ps/1fs

module pewtick #(
  // TIA
  parameter real A0       = 30.0,
  parameter real tau      = 1.0e-9,
  parameter real Rf       = 12.0e3,
  parameter real Cin      = 4.0e-12,
  parameter real v_rest   = 0.56,
  parameter real v_floor  = 0.20,
  parameter real vref_bl  = 0.54,
  // discriminator
  parameter real A1       = 10.0,
  parameter real A2       = 1.2,
  parameter real tau_d    = 0.5e-9,
  parameter real swing1   = 0.5,
  parameter real swing2   = 0.25,
  parameter real vtrip    = 0.55,
  parameter real v_over   = 0.0,
  parameter real t_rise   = 0.4e-9,
  parameter real t_fall   = 0.4e-9,
  parameter real k_fall   = 0.0,
  parameter real t_min    = 1.5e-9,
  // servo
  parameter real k_int    = 3.0e5,
  parameter real slew     = 3.0e4,
  parameter real gm_out   = 3.0e-5,
  parameter real v_offset = 0.0,
  parameter real i_max    = 8.0e-6,
  // ladder
  parameter real Vp_zero  = 0.0,
  parameter real Vp_step  = 0.0125,
  parameter real vdd      = 1.2,
  parameter real dt       = 1.0e-12
) (
  input  logic       tick,
  input  logic       rest,           // every state to its equilibrium
  input  real        i_sensor,       // diode current into in, A
  input  logic [3:0] code,
  output logic       out,
  output real        v_tia,
  output real        v_s2
);

  real i_servo, i_rest, v_s1, v_drive, v_trip, v_target;
  real s2_rest, tia_rest;

  // equilibrium
  // The servo holds s2 at vtarget plus its own offset. Stage 2's
  // common mode already sits at vtarget, so only that offset unbalances
  // the stages, and it fixes the TIA output and the servo current there.
  always @* begin
    s2_rest  = v_target + v_offset;
    tia_rest = vref_bl + (s2_rest - v_target) / (A1 * A2);
    i_rest   = (v_rest - tia_rest) / (Rf * A0 / (1.0 + A0));
  end

  tia #(.A0(A0), .tau(tau), .Rf(Rf), .Cin(Cin), .v_rest(v_rest),
        .v_floor(v_floor), .dt(dt))
    tia (.tick(tick), .rest(rest), .i_in(i_sensor + i_servo), .v_out(v_tia));

  disc_stage1 #(.A1(A1), .tau_d(tau_d), .swing1(swing1), .dt(dt))
    stage1 (.tick(tick), .rest(rest), .v_inp(v_tia), .v_inn(vref_bl), .v_diff(v_s1),
            .v_drive(v_drive));

  disc_stage2 #(.A2(A2), .tau_d(tau_d), .swing2(swing2), .vtrip(vtrip), .v_over(v_over),
                .t_rise(t_rise), .t_fall(t_fall), .k_fall(k_fall), .t_min(t_min), .vdd(vdd),
                .dt(dt))
    stage2 (.tick(tick), .rest(rest), .v_s1(v_s1), .v_drive(v_drive), .v_target(v_target),
            .v_s2(v_s2), .v_trip(v_trip), .out(out));

  servo #(.k_int(k_int), .slew(slew), .gm_out(gm_out), .v_offset(v_offset),
          .i_max(i_max), .dt(dt))
    servo (.tick(tick), .rest(rest), .v_s2(v_s2), .v_target(v_target),
           .i_rest(i_rest), .i_out(i_servo));

  ladder #(.Vp_zero(Vp_zero), .Vp_step(Vp_step))
    ladder (.v_trip(v_trip), .code(code), .v_target(v_target));

endmodule
