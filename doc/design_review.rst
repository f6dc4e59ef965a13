Design review of the channel plan
=================================

The channel plan was reviewed before design work by reviewers who had no
part in it and saw only the requirements and the plan. Each fault below was
shown with a failing case, worked by hand or with a small behavioural model.
The plan was changed as stated, and no limit was eased. The table below
gives each fault with the identifier that the benches and notes use. The
faults DR-1 to DR-7 were found before design work, SR-1 and SR-2 in a
second reading of the plan against the benches, and RV-1 to RV-12 in a
review of the revised plan against the first cut's results. Where a fix
did not close the failing case, the table says so, and the row stays in
the pending list with its best figure.

.. list-table:: Faults found in the plan
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Run that covers it
   * - DR-1
     - At -40 and 125 C with constant bias currents, the TIA charge gain and
       both stage gains move by 25 to 40 %, so code 5 fires near 1.0 fC cold
       and 1.5 to 1.8 fC hot, at the edge of the threshold window before any
       mismatch.
     - high
     - A constant-gm core on an rppd resistor biases the TIA input device
       and both stage tails, so that Gq x A1 x A2 is a resistor ratio.
     - Threshold row at both temperature ends; ``make gain`` prints
       Gq x A1 x A2 (the recovery bench's s2_mv_per_fc) at tt and -40, 27
       and 125 C.
   * - DR-2
     - Start-up from a discharged integrator is slew-limited, and the
       lowest servo bandwidth of the first plan settles in 52 to 350 us
       against 50 us.
     - high
     - The OTA slew rate is held to 20 to 50 mV/us and its unity-gain
       frequency to 100 to 600 kHz at every corner, and the integrator
       returns to a node near its rest value.
     - startup row at every corner, 100 us run; recovery row for the kick.
   * - DR-3
     - With the 1 ns pulse shorter than the input time constant, the charge
       gain is 3.8 to 5.8 mV/fC rather than 6 to 8, so every budget in fC
       was 1.6 times too small.
     - medium
     - The TIA is specified by A0, f0, damping and its output load; Gq is
       taken from the bench pulse and every budget is restated in fC.
     - jitter bench prints gq_mv_per_fc, loop bench prints tia_pm_deg,
       tia_fc_mhz and tia_bw_mhz, at every corner.
   * - DR-4
     - A replica-matched output inverter with 0.23 mS at its trip point
       needs overdrive to charge its load within the pulse, so a static
       threshold of 1.30 fC fires near 1.76 fC.
     - medium
     - The output inverter has about 1 mS at its trip point, and the
       threshold is measured as a firing charge, never as a static level.
     - threshold and dcshift benches find the firing charge by bisection on
       the pulse charge.
   * - DR-5
     - At code 15 with 1 uA of diode current, a symmetric servo range runs
       out and s2 stays 70 mV below its target.
     - medium
     - The servo output is one-sided, at least 7 uA of sink and 2 uA of
       source at every corner.
     - dcshift bench prints shift15_fc, the shift at code 15, beside the
       row's figure.
   * - DR-6
     - The servo output's standing currents make at least 0.7 pA/sqrt(Hz),
       above the 0.5 pA/sqrt(Hz) of the first plan.
     - medium
     - The servo noise budget is 1 pA/sqrt(Hz), counted in the TIA output
       noise.
     - jitter bench prints servo_noise_pct, the servo's share of the noise
       power at s2.
   * - DR-7
     - At code 15 in the slow cold corner, the ladder top reaches 0.9 to
       1.0 V and leaves the source mirror too little headroom.
     - medium
     - The ladder's full scale is held to 0.3 V with s2 below 0.85 V, and
       a current DAC into one rppd is the fallback.
     - function_code15 row: the pulse train at code 15 at every corner,
       where 2.5 fC must not fire and 15 fC must.
   * - SR-1
     - With rppd 10 % high, the ladder offset rises 10 % while the stage
       gains, set by gm x R under a constant-gm bias, stay put, and the
       charge gain falls with gm. Code 5 then moves by more than the 0.09 fC
       that mismatch and temperature leave, and no row runs the threshold
       away from tt.
     - medium
     - Still open in the circuit. The threshold without mismatch is now
       held at every corner.
     - threshold_corners row: the dcshift bench's firing charge at code 5,
       1.11 to 1.49 fC (the window less the 0.11 fC mismatch budget), at
       every corner.
   * - SR-2
     - A channel whose bias core never starts settles to a dead state, and
       the start-up row, which only asks that the TIA output stop moving,
       passes it. A servo with swapped inputs rails and passes as well.
     - medium
     - The start-up bench requires s2 to end at its target and a late
       2.5 fC pulse to fire the output, and prints no settling time
       otherwise.
     - startup, startup_target and startup_fires rows at every corner.
   * - RV-1
     - At tt, Gq x A1 x A2 fell from 57.6 to 43.6 mV/fC between 27 and
       125 C, because the constant-gm core held gm1 but not the TIA's
       output resistance, and code 5 fired at 1.84 fC at 125 C.
     - high
     - A0 is set by RL, an rppd divider from vdd and vss in parallel with
       Rf, with cascoded NMOS and PMOS sides. A0 now holds within 6 % over
       temperature, but the chain gain still falls hot through Gq, A1 and
       A2 together, so the threshold row stays open.
     - block_tia and the tia sign-off (row a0) print A0; ``make gain``
       prints Gq, A1, A2 and their product at -40, 27 and 125 C;
       dcshift.qth_fc at both ends; threshold row.
   * - RV-2
     - The capacitive form of RV-1 gives 2.2 mV/fC on the bench pulse and
       a 4 ns tail that misses the recovery row.
     - high
     - Rejected; the resistive form of RV-1 is built.
     - recovery and jitter rows.
   * - RV-3
     - With an 8x rule at 1.08 V the cascodes do not fit, and the ss_hot
       baseline sits above vdd - 0.45 V.
     - high
     - 3x rule, 15 fC linear range. The TIA level shift is 6.7 uA through
       Rf. With fast devices the input rests below the plan's 0.45 V floor
       (0.35 to 0.41 V), which is listed as open; every row holds there.
     - block_tia prints A0 and the rest levels; function row at every
       corner and function_fast_low; ``make crossed``.
   * - RV-4
     - The threshold's mismatch sigma was 0.14 fC against 0.04 fC
       budgeted, and device areas explained less than half of it.
     - high
     - The threshold run is split by block on copies with mm_ok = 0
       outside one block, before resizing.
     - ``make mismatch-split`` (table in the design notes); threshold row.
   * - RV-5
     - The constant-gm core's K of 4 on 4 um2 devices moves every gain it
       sets by about 6 % at one sigma.
     - high
     - The split ranked stage 2's output inverter, the servo and the core
       in that order. The core now has K = 8 with 16 um2 units; the
       remaining spread is listed with the threshold row.
     - ``make mismatch-split`` names the bias block's share; threshold row.
   * - RV-6
     - Jitter: the slope at tia_out was 21 mV/ns and the servo's output
       gave a quarter of the noise power at s2.
     - high
     - Stage 1's input capacitance is 83 to 93 fF, the servo's share of
       the noise power is 6 to 7 %, and the slope at tia_out at the s2
       crossing is 57 to 92 mV/ns. The TIA's own load and input device
       now set the noise, and the jitter row stays open.
     - jitter row; the jitter bench prints the five largest sources, the
       servo's share and the slope at tia_out.
   * - RV-7
     - The output inverter's gm at its trip point moves about tenfold over
       process and supply, which moves the dynamic part of the firing
       charge.
     - medium
     - Headers copied from the constant-gm core held the gm to 0.54 to
       0.76 mS, but slowed the stage and spread A2 further, so the
       self-biased inverters were kept and the case stays open.
     - threshold_corners row; threshold and dcshift benches print the
       dynamic part (qdyn_fc).
   * - RV-8
     - Power at tt left no margin in the plan.
     - medium
     - The TIA replica runs at 1/40. Power is 2.10 mW at tt, extracted.
     - power row.
   * - RV-9
     - At ss_hot the servo sourced 1.2 uA against 2 uA.
     - medium
     - A smaller, degenerated output source and a weak-inversion pair: the
       servo sinks 7.5 to 8.8 uA and sources 3.8 to 18.7 uA over the
       corners, with the channel's servo margin at 60 deg or more.
     - block_servo prints sink_ua and source_ua at every corner;
       servo_phase_margin row; servo sign-off row.
   * - RV-10
     - Extraction can take the small margins of recovery and the servo
       loop.
     - medium
     - Rows that extraction moves were checked for 20 % of spare on the
       schematic before drawing; the shortfalls are listed in the design
       notes with their causes.
     - every row of signoff/pewtick.toml runs with the drawn cells
       extracted.
   * - RV-11
     - The TIA replica is a feedback amplifier whose margin no bench
       measured.
     - medium
     - A cap_cmim on the replica's output is its dominant pole.
     - loop bench prints replica_pm_deg; replica_phase_margin row, at
       least 50 deg at every corner.
   * - RV-12
     - The ladder takes a flat copy of iref, so Vp follows rppd's sheet
       resistance by 10 % at wcs and bcs, which leaves 0.06 fC on each side
       for the chain gain and the dynamic part.
     - medium
     - Not closed: the chain gain moves by more than that over the
       corners.
     - threshold_corners row.
