// ----------------------------------------------------------------------
// pewtick_tb.sv    Bench pulse, firing charge and charge scan
// ----------------------------------------------------------------------

`timescale 1ps/1fs

// Parameters come from the fit (iverilog -P); the run is chosen with
//   +charge=FC          one pulse, prints toa_ps and tot_ns
//   +fire               firing charge by bisection, prints qfire_fc
//   +scan=N             N charges from 2.5 to 100 fC, logarithmic
// and +code=N (default 5).
module pewtick_tb;

  parameter real A0       = 30.0;
  parameter real tau      = 1.0e-9;
  parameter real Rf       = 12.0e3;
  parameter real Cin      = 4.0e-12;
  parameter real v_rest   = 0.56;
  parameter real v_floor  = 0.20;
  parameter real vref_bl  = 0.54;
  parameter real A1       = 10.0;
  parameter real A2       = 1.2;
  parameter real tau_d    = 0.5e-9;
  parameter real swing1   = 0.5;
  parameter real swing2   = 0.25;
  parameter real vtrip    = 0.55;
  parameter real v_over   = 0.0;
  parameter real t_rise   = 0.4e-9;
  parameter real t_fall   = 0.4e-9;
  parameter real k_fall   = 0.0;
  parameter real t_min    = 1.5e-9;
  parameter real k_int    = 3.0e5;
  parameter real slew     = 3.0e4;
  parameter real gm_out   = 3.0e-5;
  parameter real v_offset = 0.0;
  parameter real i_max    = 8.0e-6;
  parameter real Vp_zero  = 0.0;
  parameter real Vp_step  = 0.0125;
  parameter real vdd      = 1.2;

  localparam real STEP_PS  = 1.0;
  localparam real START_PS = 5000.0;     // pulse start after rest

  logic       tick = 1'b0;
  logic       rest = 1'b1;
  logic [3:0] code = 4'd5;
  real        i_sensor = 0.0;
  logic       out;
  real        v_tia, v_s2;

  always #(STEP_PS / 2.0) tick = ~tick;

  pewtick #(.A0(A0), .tau(tau), .Rf(Rf), .Cin(Cin), .v_rest(v_rest), .v_floor(v_floor),
            .vref_bl(vref_bl), .A1(A1), .A2(A2), .tau_d(tau_d), .swing1(swing1),
            .swing2(swing2), .vtrip(vtrip), .v_over(v_over), .t_rise(t_rise), .t_fall(t_fall),
            .k_fall(k_fall), .t_min(t_min), .k_int(k_int),
            .slew(slew), .gm_out(gm_out), .v_offset(v_offset), .i_max(i_max),
            .Vp_zero(Vp_zero), .Vp_step(Vp_step), .vdd(vdd), .dt(STEP_PS * 1.0e-12))
    dut (.tick(tick), .rest(rest), .i_sensor(i_sensor), .code(code), .out(out),
         .v_tia(v_tia), .v_s2(v_s2));

  // ----------------------------------------------------------------------
  // One bench pulse
  // ----------------------------------------------------------------------
  // Triangle of 1 ns on the sensor, from rest. Returns the time of
  // arrival and the time over threshold in seconds, or -1 for none.
  task automatic pulse(input real charge_fc, input real window_ps,
                       output real toa, output real tot);
    real start, peak, elapsed, rise_time;
    rest = 1'b1;
    repeat (10) @(posedge tick);
    rest  = 1'b0;
    start = $realtime;
    peak  = 2.0 * charge_fc * 1.0e-15 / 1.0e-9;
    toa   = -1.0;
    tot   = -1.0;
    rise_time = -1.0;
    while ($realtime - start < window_ps) begin
      @(posedge tick);
      elapsed = $realtime - start - START_PS;
      if (elapsed < 0.0 || elapsed > 1000.0)
        i_sensor = 0.0;
      else if (elapsed < 500.0)
        i_sensor = peak * elapsed / 500.0;
      else
        i_sensor = peak * (1000.0 - elapsed) / 500.0;
      if (out && rise_time < 0.0) begin
        rise_time = $realtime;
        toa = (rise_time - start - START_PS) * 1.0e-12;
      end
      if (!out && rise_time >= 0.0 && tot < 0.0) begin
        tot = ($realtime - rise_time) * 1.0e-12;
        break;
      end
    end
    i_sensor = 0.0;
  endtask

  // ----------------------------------------------------------------------
  // Runs
  // ----------------------------------------------------------------------
  real charge, toa, tot, low, high, middle;
  int  points, index, value;

  initial begin
    if ($value$plusargs("code=%d", value))
      code = value[3:0];

    if ($value$plusargs("charge=%f", charge)) begin
      pulse(charge, 300000.0, toa, tot);
      $display("toa_ps = %0.3f", toa * 1.0e12);
      $display("tot_ns = %0.4f", tot * 1.0e9);
    end

    if ($test$plusargs("fire")) begin
      // The pulse must fire at the upper end and not at the lower.
      low  = 0.1;
      high = 20.0;
      pulse(high, 20000.0, toa, tot);
      if (toa < 0.0) begin
        $display("qfire_fc = none below %0.1f", high);
      end else begin
        repeat (14) begin
          middle = 0.5 * (low + high);
          pulse(middle, 20000.0, toa, tot);
          if (toa < 0.0) low = middle; else high = middle;
        end
        $display("qfire_fc = %0.4f", 0.5 * (low + high));
      end
    end

    if ($value$plusargs("scan=%d", points)) begin
      for (index = 0; index < points; index++) begin
        charge = 2.5 * (40.0 ** (real'(index) / real'(points - 1)));
        pulse(charge, 300000.0, toa, tot);
        $display("scan %0.4f %0.3f %0.4f", charge, toa * 1.0e12, tot * 1.0e9);
      end
    end

    $finish;
  end

endmodule
