Design review of the channel plan
=================================

The channel plan was reviewed before design work by reviewers who had no
part in it and saw only the requirements and the plan. Each fault below was
shown with a failing case, worked by hand or with a small behavioural model.
The plan was changed as stated, and no limit was eased. The table below
gives each fault with the identifier that the benches and notes use. The
faults DR-1 to DR-7 were found before design work, SR-1 and SR-2 in a
second reading of the plan against the benches, RV-1 to RV-12 in a
review of the revised plan against the first cut's results, and RV-13 to
RV-20 in a review of the plan revised after the drawn core landed. The
stage 2 built from that plan departs from it, so the stage as built was
reviewed once more by a reviewer who saw only the requirements, the plan
and a description of the change with its figures (RV-21 to RV-30), and
again after the bias cell and the ladder changed (RV-31 onwards). Where a fix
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
   * - RV-13
     - Gq x A1 x A2 was 66.8 mV/fC at tt and 47.5 at ff_cold, with A2 from
       0.98 to 1.43, because stage 2 was loaded by a self-biased inverter;
       the same inverters spread the chain gain by 4.6 % at -40 C.
     - high
     - Stage 2 is now an NMOS pair on the constant-gm tail with rppd
       loads and a slow common-mode loop that holds the outputs at vtarget
       (design notes 2.16 to 2.20). A2 is 1.32 to 1.49 over the corners
       and 1.39 to 1.47 over temperature, still 9 % low at ff_cold and 5 %
       low at ss_cold and -40 C, so the 3 % budget stays open (8.5). The
       cold spread of the chain gain came from the bias cell, not from
       stage 2 (3.6).
     - block_disc prints a1, a2, s2_swing_v, s2_bw_mhz, s2_tau_ns and
       s2_slew_v_per_ns (``make blocks``); threshold_corners and threshold
       rows.
   * - RV-14
     - The slope at s2 fell from 246 to 192 mV/ns at ss_cold, because
       stage 2's bandwidth followed its inverter load.
     - high
     - Stage 2's bandwidth is set by R2 and its load, 430 to 500 MHz over
       the corners. The slope at s2 at the crossing is 192 to 255 mV/ns
       over four corners (jitter, extracted), as before at ss_cold, where
       the jitter fell from 36.4 to 26.9 ps with the noise. The worst
       jitter moved to ff_cold, with 131 mV/ns, where stage 1's outputs leave the pair
       little room (RV-21), and stays open with the jitter row.
     - jitter row at every corner; block_disc prints s2_bw_mhz.
   * - RV-15
     - Gq fell to 3.44 mV/fC at ff_hot against 4.43 at tt; the jitter
       bench named extracted fingers rather than devices.
     - medium
     - The Gq loss was traced to the cascode stack's output resistance at
       125 C, not to gm1 leaving the core (design note 1.13). Neither a
       second core on the input device's geometry nor a wider input device
       held Gq, and the budget stays open with that analysis. The jitter
       bench's breakdown is unchanged and stays open with the jitter row.
     - ``make gain`` prints Gq, A1 and A2 at every corner and over
       temperature; block_tia_op prints gm1 x Rf and the transistors'
       share of the output resistance.
   * - RV-16
     - A ratio stage 2 without degeneration swings only 2 n UT A2 in weak
       inversion, so code 15 could not fire.
     - high
     - The pair is resistively loaded and fully switched by a pulse, so
       its swing is (I_T / 2) x R2, 0.20 to 0.44 V over the corners. The
       degeneration of the plan was dropped for gain (design note 2.17).
     - function_code15 at every corner; block_disc prints s2_swing_v.
   * - RV-17
     - With 0.12 mA for stage 2 the slew into s2 would be 0.3 V/ns and
       R2 x C(s2) at least 0.83 ns.
     - high
     - Stage 2 keeps 0.28 mA at tt. Its slew is 0.42 to 1.08 V/ns and
       R2 x C(s2) 0.32 to 0.38 ns, short of the plan's 0.6 V/ns and
       0.25 ns at ff_cold and tt, which stay open as a budget.
     - block_disc prints s2_slew_v_per_ns and s2_tau_ns at every corner.
   * - RV-18
     - With A2 flat, Gq x A1 was still 10 % low at ss_cold and ss_hot
       while Vp rose 10 % with rppd, so code 5 fired at 1.51 fC or more.
     - high
     - Gq and A2 could not be held within 3 % (design notes 1.13 and 8.5).
       Three tenths of the ladder current now come from the constant-gm
       core, which cancels that share of rppd's spread and follows the
       chain gain when cold (4.2). threshold_corners is 1.22 to 1.59 fC,
       out at ff_cold alone (``signoff run``, extracted), and stays open.
     - threshold_corners row; dcshift prints qstatic_fc and qdyn_fc.
   * - RV-19
     - Holding the dynamic part to 0.12 fC needed twice the inverter
       current and 2.5 mW.
     - medium
     - The dynamic part's level is centred out by the ladder step. Its
       spread over the corners is 0.16 to 0.37 fC (dcshift, schematic)
       against 0.02 fC, which stays open as a budget. Power is 1.93 mW at
       tt (power, extracted).
     - power row; dcshift prints qdyn_fc.
   * - RV-20
     - An unchanged servo rises to about 9 % of the noise power at s2 as
       the TIA's noise falls.
     - medium
     - Left open with the jitter row; the servo's share is 7 to 9 % on
       the present cells (jitter bench, schematic).
     - jitter bench prints servo_noise_pct.

The table below gives the faults found in the review of stage 2 as
built. Figures are from the schematic unless a row says extracted.

.. list-table:: Faults found in stage 2 as built
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Run that covers it
   * - RV-21
     - At ff_cold stage 1's outputs rest near 1.11 V and the pair has
       0.13 V from drain to source, so its gain falls towards the
       crossing and jitter is 31.4 ps there.
     - high
     - Not fixed. Holding stage 1's output common mode would cure it,
       but stage 1 is drawn; the jitter row stays open with the cause.
     - jitter row at ff_cold.
   * - RV-22
     - Code 5 fired at 1.69 fC at ss_cold; the dynamic part spread
       0.24 fC and A2 moved -9 to +3 %.
     - high
     - The ladder's core share (design note 4.2) brings the corners to
       1.16 to 1.54 fC on the schematic. threshold_corners stays open with
       the analysis of section 8.1.
     - threshold_corners row.
   * - RV-23
     - The mean at -40 C was 0.12 fC above 1.3 fC and the three sigma
       near 0.16 fC, together 0.28 fC against 0.3 fC.
     - high
     - The bias cell's mirrors were enlarged (3.6) and the ladder's core
       share brought -40 and 125 C within 0.04 fC of each other (4.2).
       The threshold row is met: mean and three sigma span 1.08 to
       1.56 fC at -40 C and 1.11 to 1.50 fC at 125 C (``signoff run``,
       extracted).
     - threshold row; ``make mismatch-split`` at -40 and 125 C.
   * - RV-24
     - The output inverter's NMOS has 1.8 um2 against the 8 um2 of the
       plan's mismatch budget, 0.12 fC at three sigma against 0.06 fC.
     - medium
     - Not fixed. A larger inverter slowed stage 2 and raised the mean
       (design note 2.15); the budget stays open.
     - threshold row; mismatch split names stage 2's share.
   * - RV-25
     - The tail node sits at 0.12 V at ss_hot and 0.53 V at ff_cold, so
       the tail current follows stage 1's common mode.
     - medium
     - The tail is now 2 um long, which cut the recovery error at ff_hot
       from 0.17 to 0.13 fC (design note 2.22). Its room at ss_hot is
       unchanged.
     - recovery row; block_disc prints tail2_v.
   * - RV-26
     - At ss_cold and code 0 the trim was fully off and the midpoint sat
       21 to 45 mV above vtarget.
     - medium
     - The feed resistor is 2.16 kohm instead of 1.8 kohm, and the loop
       gain at ss_cold rose from 24 to 34 dB.
     - loop bench prints cm_loop_db and cm_pm_deg at every corner;
       block_disc prints trim_gate_v.
   * - RV-27
     - The recovery error of 0.17 fC at ff_hot left no margin.
     - medium
     - The longer tail of RV-25. Recovery is 0.01 to 0.13 fC on the
       schematic and 0.014 to 0.145 fC extracted.
     - recovery row.
   * - RV-28
     - Stage 2's swing, slew and R2 x C(s2) miss the plan's 0.25 V,
       0.6 V/ns and 0.25 ns.
     - low
     - Code 15 still fires at every corner; the budgets stay open.
     - function_code15; block_disc.
   * - RV-29
     - With the dynamic part centred into code 5, the steps are no longer
       0.26 fC and code 15 fires near 3 fC rather than 3.9 fC.
     - low
     - The datasheet's code table gives the measured firing charge at
       codes 5 and 15 and the step between them.
     - dcshift prints qth_fc and qth15_fc.
   * - RV-30
     - The common-mode loop's start-up from a discharged 6 pF was not
       shown.
     - low
     - The startup bench ramps the supply with every capacitor
       discharged, and s2 settles to within 1.4 mV of vtarget in 13 to
       32 us at every corner.
     - startup, startup_target and startup_fires rows.

The table below gives the faults found in the review of the bias cell's
larger mirrors and the ladder's share of the core current.

.. list-table:: Faults found in the bias and ladder revision
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Run that covers it
   * - RV-31
     - The five corners span 1.16 to 1.54 fC at code 5, as wide as the
       threshold_corners window, so no centring leaves margin; the static
       part alone takes 0.31 to 0.40 fC of the 0.38 fC window.
     - high
     - Not fixed. The row stays open with this analysis; closing it needs
       the dynamic part's spread near 0.05 fC (design note 8.1).
     - threshold_corners row.
   * - RV-32
     - With the core's share, Vp is 16 % higher at 125 C than at 27 C, so
       code 5 dips at 27 C by 0.075 to 0.09 fC below the two ends, which
       the threshold row does not see.
     - medium
     - The dcshift bench runs at 27 C at tt and prints the firing charge
       without mismatch there, 1.22 fC (extracted), against means of 1.32
       and 1.31 fC at -40 and 125 C, inside the plan's 0.1 fC of 1.3 fC.
       The share was chosen by the two ends
       of the threshold row.
     - dcshift at tt; ``make gain`` at -40, 27 and 125 C.
   * - RV-33
     - A four times wider core can lower every core-derived current, and
       with it A1 below 10 and stage 2's slew.
     - medium
     - The core's copies moved by -4 to +2 % over the corners
       (block_bias, schematic). A1 is 10.27 to 12.20 in stage 1's own
       sign-off, extracted, and stage 2's slew is printed by block_disc.
     - signoff/disc_stage1.toml a1 row; block_bias; jitter and recovery
       rows.
   * - RV-34
     - One code step is about 0.19 fC and code 15 fires near 3.1 fC, and
       the chain gain of about 44 mV/fC makes every mV term of the
       mismatch budget 25 % larger in fC.
     - low
     - The datasheet's code table gives codes 5 and 15 as measured and
       the others on a line. The threshold row holds at tt with the
       measured spread.
     - dcshift prints qth_fc and qth15_fc; threshold row.
   * - RV-35
     - vtrip is 0.63 to 0.66 V at 1.32 V, above the plan's 0.50 to 0.60 V.
     - low
     - Unchanged from the previous landing and listed as open; code 15
       puts the ladder top at 0.79 V at most, inside the 0.85 V limit.
     - block_disc prints vtrip_v; function_code15.
