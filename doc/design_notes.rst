Design notes
============

Each failure met while designing the channel is kept here with its cause
and its fix. The runs named are block benches (``benches/blocks.toml``),
the drawn cells' own sign-offs (``signoff/tia.toml``,
``signoff/disc_stage1.toml``, ``signoff/servo.toml``) or channel benches
(``signoff/pewtick.toml``). Figures are from the schematic unless a note
says extracted.

1. TIA
------

1.1 Gates of the cascode and the load followed the signal
   The cascode gate and the load mirror gates were held only by their diode
   impedances of 10 to 17 kohm, so they moved with the output. A0 fell to
   about 25 at 10 MHz and the closed-loop f0 to 87 MHz in block_tia at tt.
   Each gate now has a 1.9 pF cap_cmim to its rail.

1.2 Open-loop gain limited by the output resistance
   The output rests only one input-device Vgs above ground, so the cascode
   stack has little room and a 0.3 um input device reached a gm/gds of 8 to
   15. A0 was 28 in block_tia at tt. A 100 um PMOS load, a 0.4 um cascode
   and an input drain raised to about 0.2 V brought A0 to 40.

1.3 A longer load left saturation
   A 2 um load at 40 um width went into triode at 1.08 V and A0 fell to 12.
   The load went back to 1.5 um at 100 um width.

1.4 Open-loop gain collapsed at the hot corners
   The first input device, 60 um by 0.3 um, ran in strong inversion and
   needed 0.23 to 0.27 V of drain headroom when hot, while the output rests
   one Vgs above ground. A0 fell to 15 at ss_hot and 12 at ff_hot in
   block_tia. The input device is now 96 um by 0.15 um, whose higher
   threshold keeps Vgs near 0.48 V at ss_hot, and a mirrored 10 uA sink
   from the input raises the output rest level by about 0.1 V through Rf.

1.5 Tracking cascode bias with a second state
   A cascode bias from a copy of the input device under a diode copy of the
   cascode found a second operating point with the input device in triode.
   It was dropped for a resistor bias with a density-matched diode.

1.6 Replica offset from narrow devices
   A replica level-shift sink at 1/8 width put vref_bl 3 to 15 mV off the
   output. The sinks are now built from identical 0.5 um by 4 um fingers in
   16:8:1, and vref_bl tracks within 0.9 mV.

1.7 Phase margin with the real stage 1
   Stage 1 presents 0.22 to 0.26 pF at 50 to 150 MHz, so the TIA output
   carried about 0.34 pF and the loop margin was 46 deg at ff_cold in the
   channel's loop bench. A series 13 kohm and 1 pF network from the output
   to ground lowers the output resistance above about 12 MHz only, and the
   margin rose to 57 deg.

1.8 Reference and bias noise on the comparison
   In the channel's jitter bench at tt the noise at s2 was 13 mV rms and
   the jitter 42 to 50 ps. The largest sources were the replica's own
   resistor and sink (8.6 mV together) and the bias cell's core (5.2 mV).
   The replica has almost no capacitance at its gate, so it amplified its
   own noise over the whole signal band into vref_bl, and the bias noise
   reached the output through the load mirror. vref_bl now sits behind an
   RC of 135 ns and the load gates behind one of 95 ns, since both only
   have to follow temperature and the servo removes what is left below
   200 kHz. With the servo of that time, an NMOS sink, and the ladder step
   before centring, the noise at s2 fell to 9.3 mV and the jitter to 29.7 ps
   at tt. The later PMOS-output servo (5.5) and the centred step moved the
   jitter at tt to 37.7 ps in the sign-off run (5.7).

1.9 Open-loop gain set by the transistors' output resistance
   The first cut's charge gain followed A0 = gm1 x Rout, and the
   transistors' share of Rout fell hot, so Gq x A1 x A2 fell from 57.6 to
   43.6 mV/fC between 27 and 125 C. A0 is now set by RL, drawn as two
   9.1 kohm rppd from vdd and vss (xrlu, xrld) whose Thevenin level sits
   near the output's rest level, in parallel with Rf. A single rppd to a
   buffered node would have needed a second amplifier, and an RC-held node
   a capacitor near 20 pF. The load gained a PMOS cascode (xp2). In
   block_tia at tt, A0 is 28.6 to 29.6 from -40 to 125 C (schematic).

1.10 The NMOS side still set Rout hot
   With the 0.13 um input device, its own output conductance reached
   1.5 mS at 125 C and the 0.2 um cascode sat near the edge of saturation,
   so the NMOS side presented 5.7 kohm against the 3.3 kohm of RL || Rf.
   The transistors then gave only 2x, not 3x, and Gq still fell 12 % hot.
   The cascode is now 96 um by 0.4 um and its gate bias resistor is
   8.5 kohm, which lowers the input drain to 0.18 to 0.23 V. A0 is 30.2,
   32.0 and 31.3 at -40, 27 and 125 C (block_tia, tt, schematic). A
   0.2 um input device was tried as well: its threshold is about 80 mV
   lower, the input rested at 0.29 V at ff_hot and Gq fell 20 % there.

1.11 Replica at 1/40 without a dominant pole
   The replica is one finger of each device in the amplifier, with 4 Rf
   in its feedback. Its gate has almost no capacitance, so a 0.6 pF
   cap_cmim on its output (xcrep) makes that node the dominant pole. The
   loop bench measures the replica's own margin, 72.6 deg at tt
   (schematic).

1.12 Load noise against headroom
   The wide load of 1.10 runs at 0.17 V of overdrive and gave 24 to 26 %
   of the noise power at s2 in the jitter bench at tt. A 127 ohm rppd
   degeneration on the load and its mirror fingers cut the TIA output
   noise from 792 to 670 uV rms (block_tia, tt), but the PMOS stack then
   had too little room at 1.08 V: Gq x A1 x A2 fell 23 % from 27 to
   125 C and A0 dropped to 22.8 at ss_hot. It was removed (attempt 3 on
   the jitter row, section 8).

1.13 Charge gain at the hot corners
   Gq was 4.64 mV/fC at tt, 4.41 at ss_cold, 4.23 at ss_hot, 4.60 at
   ff_cold and 3.91 at ff_hot, and 4.48 and 4.32 at -40 and 125 C at tt
   (recovery, schematic, before stage 2 was rebuilt). The input device
   was thought to leave weak inversion at ff_hot and stop following the
   core, but gm1 x Rf is 165 at tt, 174 at ss_hot and 191 at ff_hot, and
   low only when cold, 138 at ss_cold (block_tia_op, schematic). What
   falls hot is the transistors' share of the output resistance. At
   ff_hot the input rests at 0.374 V and the output at 0.474 V, so the
   cascode xn2 has 0.23 V across it and the NMOS side presents 4.9 kohm
   against 3.0 kohm for RL || Rf. The transistors' resistance over
   RL || Rf is 1.6 at ff_hot and 2.8 at ss_hot, against 4.7 at tt and 6.9
   at ss_cold, and the closed-loop damping rises from 0.73 at tt to 0.93
   at ff_hot (block_tia, schematic). From 1.25 to 1.76 mA of supply at
   ff_hot, Gq stays between 3.42 and 3.63 mV/fC (block_tia with
   ib_extra, schematic), so more current does not restore it.

   Both changes that the plan allows were tried on copies of the cells
   and simulated as schematics. Neither held Gq, and the TIA was not
   changed. The table gives each attempt.

   .. list-table:: Attempts on the charge gain over the corners
      :header-rows: 1

      * - Attempt
        - Change
        - Figure
      * - 1
        - a second constant-gm core in the bias cell, with one 6 um by
          0.13 um finger of the input device as its diode and eight more
          on 3.5 kohm, setting ib_tia through a one-finger copy
        - Gq 4.66, 4.44, 4.00, 5.12 and 3.92 mV/fC at tt, ss_cold,
          ss_hot, ff_cold and ff_hot, 4.81 and 4.19 at -40 and 125 C
          (recovery, schematic); gm1 x Rf 139 to 184 (block_tia_op);
          2.17 mW at tt (power, schematic)
      * - 2
        - input device 480 um in eighty 6 um fingers, two replica
          fingers
        - Gq 4.62, 4.54, 4.24, 4.63 and 3.08 mV/fC, 4.55 and 3.98 at
          -40 and 125 C (recovery, schematic); in_v 0.329 V and A0 23.3
          at ff_hot (block_tia, schematic)
      * - 3
        - bounds with ideal elements on copies: ib_tia trimmed per
          corner so that gm1 x Rf is within 0.6 % of tt; then an ideal
          gain-20 amplifier holding the input device's drain at 0.18 V;
          then the PMOS cascode held 0.25 V below vdd as well
        - Gq -17 % at ff_hot and -10 % at ss_hot with the trim alone;
          -7.2 % to +1.0 % with the NMOS drain held; -4.6 % to +1.0 %
          with both cascodes held (recovery, schematic)

   The core of attempt 1 runs in moderate inversion at 0.13 um, and its
   one-finger diode and sink give ib_tia a sigma near 12 %, worked by
   hand from the kit's coefficients. Attempt 2 lowers the input device's
   gate-source voltage, so the NMOS stack loses room where it already has
   too little. The bounds of attempt 3 show that the charge gain at the
   hot corners is set by the cascode stack's output resistance at 125 C,
   so an input device that follows the core cannot hold Gq within 3 %.
   Gain-boosted cascodes on both sides would, but a first trial of a
   common-gate booster on xn2 settled in a second state with the output
   at 1.18 V (block_tia, tt, schematic). The Gq budget stays open with
   this analysis.

2. Discriminator
----------------

2.1 Stage 1 gain capped near 7
   With plain rppd loads the pair's own output conductance limited
   gm x (R || rds) to 5 to 7.5 over the corners in block_disc, against at
   least 10. NMOS cascodes above the pair remove it, and also remove the
   Miller capacitance that a wide pair put on the TIA output.

2.2 Stage 1 cascodes in triode at ss_hot
   The constant-gm current rises with temperature, and the drop across the
   loads reached 0.69 V at 1.08 V, so A1 fell to 5.4. PMOS bleeds now carry
   about 40 % of each branch, and the gain stays gm x R.

2.3 Stage 1 tail mirror lost current at ss_cold
   The weak-inversion tail mirror sits at 0.12 V against its diode's 0.33 V,
   and drain-induced barrier lowering cost 25 % of the tail current, so A1
   was 8.4. The mirror is now 2 um long.

2.4 Stage 2 output did not track the replica
   PMOS diode loads followed vdd rather than vtrip (-40 to +120 mV from
   vtrip over the corners), and inverter-shaped diode loads cut the gain to
   0.3 to 0.5. Stage 2 now has a PMOS mirror load and a self-biased inverter
   on s2 equal to the output and replica inverters, so s2 sits at vtrip at
   balance.

2.5 Stage 2 gain spread with a constant-gm tail
   The self-biased inverters' current moves by about 10x over process and
   supply while a constant-gm tail does not, so A2 ran from 0.45 to 2. The
   tail now mirrors the replica inverter, and A2 holds at 1.17 to 1.39.

2.6 Stage 2 compressed at the servo's operating point
   In weak inversion the pair compressed about 100 mV off balance, where
   the servo holds it, and A2 was 0.66 there against 1.3 at balance.
   Narrower devices with more tail current fixed it.

2.7 Mirror diode drop at ff_cold
   The PMOS mirror diode fell below s2, so the pair saw unequal drain
   voltages and s2 sat 70 mV below vtrip at balance. A mirror 4x wider
   brought the error to 5 to 14 mV.

2.8 Code 15 out of reach at ss_cold
   At 1.08 V and -40 C the load inverter needs about 0.25 mA at
   vtrip + 0.33 V, while a symmetric pair can source only its 70 uA tail, so
   s2 reached only vtrip + 186 mV and the servo railed at code 15. The pair
   and mirror are now split 1:3, which gives three times the upward current
   at about the same gain, and s2 reaches vtrip + 359 mV there.

2.9 Inverter mismatch
   With 1.2 um2 inverters the output inverter's trip point against vtrip
   had a sigma of 3.6 mV in ten mismatch samples at tt. The three matched
   inverters now have about 11 um2 of gate each, and the sigma is 1.8 mV,
   at the cost of about 0.3 ns more delay near threshold.

2.10 Stage 1 gain low when cold
   A1 was 10.1 at -40 C against 11.1 at 27 C in block_disc at tt. The tail
   mirror's reference diode sits at 0.18 to 0.27 V in deep weak inversion
   while the tail node moves from 0.17 to 0.27 V with temperature, so
   drain-induced barrier lowering tilted the copied current by -9 % cold and
   +3 % hot. A device at the pair's current density, gated from inn, now
   sits in series with the reference diode and holds its drain at the tail
   voltage. A1 is 11.1, 11.5 and 11.4 at -40, 27 and 125 C.

2.11 Stage 1 input capacitance
   The 160 um by 0.2 um pair put 178 fF on tia_out (block_disc, tt). A
   64 um by 0.15 um pair cut it to 64 fF, but its higher threshold left
   the tail at 0.10 V at -40 C and A1 fell 7 % cold. The pair is now
   56 um by 0.3 um, whose lower threshold keeps the tail at 0.16 to
   0.24 V, with 83 to 93 fF of input capacitance and A1 of 10.3 to 10.6
   over temperature (block_disc, tt, schematic).

2.12 Stage 1 gain at the slow corners with the real bias
   With the pair of 2.11 and 7.7 kohm loads, the drawn stage gave A1 of
   9.62 at ss_cold and 9.74 at ss_hot in its own sign-off
   (signoff/disc_stage1.toml, extracted), where the constant-gm core runs
   at 6.1 and 10.8 uA. The loads are now 8.1 kohm, and A1 is 10.09 to
   11.68 over the five corners, extracted.

2.13 Inverter headers
   The self-biased inverters' gm at the trip point runs from 0.56 to
   1.74 mS over the corners (block_disc, schematic). PMOS headers copied
   from the constant-gm bias, with the load inverter at half size and a
   degeneration-free NMOS setting the trip point, held it to 0.54 to
   0.76 mS. The stage then slowed from 1.16 to 1.54 ns of delay at 10 mV
   of overdrive, A2 fell to 0.93 at ff_cold at the servo's operating
   point, and the firing charge at code 5 without mismatch (dcshift)
   became 1.33, 1.96, 2.41, 2.04 and 1.46 fC at tt, ss_cold, ss_hot,
   ff_cold and ff_hot, against 1.41, 1.82, 2.37, 1.28 and 1.72 fC with
   the self-biased inverters. The self-biased inverters were kept
   (attempt 3 on threshold_corners, section 8).

2.14 Stage 1 at the fast, hot, low-supply crossing
   Run once at crossed corners outside CI (``make crossed``), stage 1
   gave A1 of 6.44 at ff process, 1.08 V and 125 C with bcs passives, and
   the 2.5 fC pulse of the function bench did not fire at code 5. The
   fast devices lift the tail to 0.27 V while the constant-gm current
   (15 uA into ib_s1) pulls the loads' outputs down to 0.47 V, which left
   39 mV across the cascodes. Neither locked corner has both. The bleeds
   now carry about half of each branch (15 um each) and the loads are
   8.9 kohm, so A1 is 10.17 to 12.57 over the five corners and 10.25 at
   that crossing (signoff/disc_stage1.toml, extracted), and the function
   bench fires there. The crossing is kept as the project rows
   function_fast_low (channel) and the stage's a1 row at ff_hot_low.

2.15 A larger output inverter against its replica
   The split of section 7.1 put 0.045 fC of the 125 C sigma on stage 2,
   mostly the output inverter against its replica, whose NMOS has 1.8 um2.
   Both NMOS were raised to 6.4 um by 1.3 um (8.3 um2) with the stage 2
   tail at the same length. In a 10-sample threshold run at 125 C the
   sigma went from 0.060 to 0.056 fC, but the output inverter slowed and
   the mean firing charge rose from 1.57 to 1.69 fC. The 3 um by 0.6 um
   NMOS were kept.

2.16 Stage 2 rebuilt as a resistively loaded pair
   The stage with a mirror load and a self-biased load inverter gave A2
   of 0.98 to 1.43 over the corners, because the inverter's gm moved
   about fourfold. Stage 2 is now an NMOS pair on a constant-gm tail with
   rppd loads R2 to a node top, and a common-mode loop holds the outputs'
   midpoint at vtarget, so that the pair rests at balance at every code
   and s2 rests at vtarget. The load inverter is gone. The output
   inverter and its replica are unchanged.

2.17 Degeneration left too little gain
   A source resistor between two tail halves, with gm x Rs near 3, gave
   A2 of 0.56 to 0.65 at R2 = 2.1 kohm (block_disc, five corners). s2 is
   taken from one output, so A2 is R2 / (Rs + 2/gm), half of the
   differential gain. R2 cannot rise much, because the constant-gm tail
   current rises as T / R and makes the swing at 125 C 1.33 times its tt
   value, which at ss_hot puts top at vdd once R2 passes about 2.3 kohm.
   Lighter degeneration kept A2 near 1.2 with the corners within 2 %
   except ff_cold (attempt 1 of 8.5). The resistor was then dropped (2.18).

2.18 Pair in triode at ff_cold
   Stage 1's outputs rest at 1.11 V at ff_cold and 0.65 V at ss_hot,
   while the pair's drains sit at vtarget, 0.60 to 0.72 V. A 20 um by
   0.18 um pair had 0.15 V from drain to source at ff_cold, and A2 fell
   to 0.94 there against 1.18 at tt, with a dynamic part of 0.74 fC and
   a firing charge of 2.24 fC (dcshift, ff_cold), against the 2.5 fC
   that the function bench must fire. A 0.13 um pair has a higher
   threshold from its halo implant and gains that room back. At 20 um it
   still leaves the tail 0.12 V at ss_hot, and the firing charge at
   ff_cold is 1.48 fC.

2.19 Servo margin lost through vtarget
   With the common-mode loop closed, the servo loop's phase margin fell
   from 78 to 53 deg at ss_cold (loop, schematic). Opening the
   common-mode loop at a fixed trim gate restored it, and a 16 kHz RC in
   front of the loop's vtarget input did the same. The servo OTA's input
   pair couples its own signal into vtarget, which is a high-impedance
   ladder tap, and the common-mode loop carried it to s2. The loop now
   takes vtarget through 480 kohm and 3.6 pF. Its phase margin is 89 to
   93 deg and the servo's 77 to 81 deg over the corners.

2.20 Recovery kicked the common-mode loop
   After 100 fC the error at 25 ns reached 0.237 fC at ss_hot and
   0.230 fC at ff_hot (recovery, schematic). The pair goes into triode
   during the pulse, its midpoint drops by 40 mV, and a loop crossing at
   3 to 10 MHz integrated that drop and left s2 13 mV high after the
   pulse. A faster loop (27 MHz at tt) did not help. The loop now crosses
   near 1 MHz on 6 pF with a 0.6 uA amplifier, takes a smaller kick, and
   the error is 0.02 to 0.17 fC.

2.21 Firing charge over temperature on the new stage
   With the ladder on a plain copy of iref, the firing charge at code 5
   without mismatch was 0.19 to 0.25 fC higher at -40 C than at 125 C at
   tt (dcshift, schematic), 0.11 fC of it in the dynamic part and the
   rest in a chain gain that falls only when cold. Centred at 27 C, the
   -40 C end would have left 0.10 fC for three sigma of mismatch. The
   ladder now takes part of its current from the core (4.2).

2.22 Tail current followed stage 1's common mode
   With the slow loop of 2.20, the recovery error was still 0.17 fC at
   ff_hot and 0.16 fC at ss_hot (recovery, schematic), and 0.199 fC at
   ff_hot with the drawn cells extracted. After a 100 fC pulse stage 1's
   output common mode recovers slowly, and the 1 um tail, at 0.12 V at
   ss_hot and 0.53 V at ff_cold, passed that on as a change of I_T and so
   of s2's common mode. A 2 um tail at twice the width holds the current,
   and the error is 0.01 to 0.13 fC.

2.23 Common-mode loop railed at ss_cold
   With a 1.8 kohm feed the trim was nearly off at ss_cold, where the
   swing is smallest, and the loop gain there was 24 dB (loop, schematic).
   A 2.16 kohm feed leaves the trim in range at every corner, with 31 to
   41 dB of loop gain.

3. Bias
-------

3.1 PMOS cascode bias without headroom
   The PMOS cascode bias sat 1.04 V below vdd, which leaves nothing at
   1.08 V. A wider, shorter diode fixed it.

3.2 A cascode loop that could stay off
   The iref input cascode and its own bias formed a loop that could hold
   both off. The bench's ideal iref hid it by driving the pin to 5.5 V. The
   NMOS cascode bias now comes from the core.

3.3 Start-up device left on
   The first start-up pull-up was as strong as the detector, so the kick
   device stayed on and the core ran 15 % high. The pull-up is now a tenth
   of the detector's strength.

3.4 Output ratio moved with drain voltage
   Drain-induced barrier lowering at 0.5 um made ib_tia 3.1 to 5.1 times
   the core current over the corners. The NMOS cascode bias now comes from
   two short diodes in series that track the core diode, and the ratio
   holds within 2 %.

3.5 Core mismatch
   The constant-gm core's K of 4 on 4 um2 devices gave 0.029 fC of the
   threshold's sigma at 125 C in the split (section 7.1). The core now has
   K = 8 with 16 um2 units, 32 um2 PMOS mirror devices at twice the
   length, the TIA sink and the tracking diode on the core's new length,
   and a 15.7 kohm resistor for 5 uA at tt. The bias block's outputs are
   within 2 % of their values before the change at tt and start at every
   corner (block_bias). The plan's 360 um2 units were not used, since the
   split in 7.1 ranks stage 2 and the servo ahead of the core.

3.6 Chain-gain spread at -40 C from the bias cell
   The mismatch split at -40 C (7.1) put the largest share of the
   threshold's sigma on the bias cell, 0.075 fC, with s2's response per
   fC spreading by 4.5 % across samples. With mismatch in the bias cell
   alone, the 1 fC pulse gave Gq a sigma of 2.4 % and A1 of 1.5 % at
   -40 C (recovery, 20 samples, schematic), and block_bias gave ib_tia a
   sigma of 4.6 % and ib_s1 of 2.0 %. The TIA sink copies a 16 um2 core
   diode in weak inversion, where 3.9 mV um over 16 um2 is 4 % of
   current. The core diode, the K = 8 device, the core PMOS pair, the
   TIA sink and both stage sources are now four times wider at the same
   length, and the iref mirrors to the ladder and the servo four to
   eight times. The start-up detector had to widen with the core diode,
   or the pull-up held the kick device on and the core ran at about twice
   its current at ss_cold. block_bias now gives ib_tia 2.7 % and ib_s1
   1.3 % of sigma at -40 C (20 samples, schematic, before the ladder's
   core share of 4.2). With that share as well, the bias cell's part of
   the threshold's sigma at -40 C is 0.035 fC against 0.075 fC, and s2's
   response per fC spreads by 2.8 % against 4.5 % (``make mismatch-split``
   with the bias variant alone, 20 samples, schematic). The plan's
   360 um2 units would take the TIA sink past 1000 um2, and were not
   tried.

4. Ladder
---------

4.1 Net current into vtrip
   The sink sits at vtrip, above its diode's drain voltage, and took 0.5 to
   0.96 uA more than the source gave, which the replica inverter had to
   absorb. The sink is now 5 % narrower, and the net current is at most
   123 nA in block_ladder.

4.2 Ladder current from iref and the core
   The chain gain at tt is flat from 27 to 125 C and 12 % low at -40 C,
   while Vp followed rppd alone. Three tenths of the ladder's source and
   sink current now come from the constant-gm core, whose copies run at
   0.78 times their 27 C current at -40 C and 1.35 times at 125 C. The
   ladder current is 9.4, 10.0 and 11.4 uA at -40, 27 and 125 C
   (block_bias, tt, schematic), so Vp falls cold with the chain gain. The
   core's share also carries no rppd sheet spread, since its current
   goes as 1 / R. At code 5 without mismatch, -40 C now fires 0.04 fC
   above 125 C at tt, against 0.25 fC with the plain copy, and the five
   corners span 0.38 fC against 0.58 fC (dcshift, schematic). The step
   is 8.4 mV at 10 uA, centred so that code 5 fires at 1.27, 1.16 and
   1.23 fC at -40, 27 and 125 C on the schematic, below 1.3 fC by about
   what the drawn cells' wiring adds (threshold, extracted, 8.1).

5. Servo
--------

5.1 Output device held the OTA at its limit
   A wide output device needed so little vc that the OTA output sat at its
   low limit and the loop never closed. The output device is now long.

5.2 Source range lost to subthreshold leakage
   At the hot corners the output NMOS still passed 1.5 to 4 uA at the
   lowest vc, so the net output could not source 2 uA. Its degeneration
   now returns to a floor near 0.21 x vdd, and the input pair is narrow and
   long, so that vc can fall lower.

5.3 Offset read as slow start-up
   The 4.9 mV left at ss_cold after 100 us in block_servo was the OTA's
   systematic offset, not slow settling. The bench now settles against the
   loop's own final level and prints the offset apart.

5.4 Kick through the input pair's gate capacitance
   In the channel's function bench at tt, a 100 fC pulse fired the output
   twice. The pulse swings s2 by 0.4 V, and the 0.2 pF gate of the long
   input pair pushed about 80 fC into the OTA, so vc jumped by 15 to
   20 mV. That moved the servo current by about 1 uA and the TIA output by
   several mV, which s2 crossed again at 22 ns. An rppd and cap_cmim filter
   of 100 ns on the servo's s2 input keeps vc within 0.1 mV.

5.5 Systematic offset of the five-transistor OTA
   The OTA's gain is only about 40 with its long pair at 0.1 uA, and its
   output rests at a different voltage from the mirror diode, so s2 sat
   12 mV from vtarget at ff_hot after start-up. A two-stage integrator
   removed the offset but is not the five-transistor OTA that the servo must
   be, so it was set aside. The gap between vc's rest level and the mirror
   diode was the cause, not the gain: the NMOS sink rested vc at 0.64 to
   0.74 V while the diode ran from 0.52 to 0.94 V over the corners. The
   output is now a PMOS source at the mirror load's current density against
   a fixed degenerated NMOS sink, so vc rests near the diode voltage, and s2
   ends within 2 to 4 mV of vtarget.

5.6 Servo loop faster in the channel than in its block bench
   The block bench closed the loop through 120 kohm, but in the channel
   Rf x A1 x A2 is about 190 kohm, so the unity-gain frequency reached
   550 kHz at ff_cold and the phase margin fell to 51 deg at ss_cold and
   57 deg at ff_cold. The output's degeneration is now 20 kohm, which gives
   62 deg and 70 deg there. The cost is source range: block_servo at ss_hot
   sources 1.2 uA against the 2 uA budget (7.6 uA of sink), which leaves
   less room for negative offsets at code 0 in that corner.

5.7 Output device noise past its degeneration
   The wide output PMOS has enough source capacitance that its 8 to
   16 kohm degeneration is bypassed above a few MHz, so its channel noise
   reaches the input unreduced and is about a quarter of the noise power
   at s2. A 12 um device removed most of it but moved vc far enough from
   the mirror diode that the loop railed at ss_cold. The wide device stays,
   and the jitter row stays open.

5.8 Output device noise, second pass
   The 144 um by 5 um source of 5.7 gave 26 % of the noise power at s2.
   The source is now 48 um by 0.2 um, whose source capacitance of about
   50 fF keeps its 19 kohm degeneration effective up to the TIA's
   bandwidth. The servo's share at s2 is 5.7 to 7.0 % over the corners
   (jitter bench with the first-cut TIA, schematic) and 6 % with the
   present TIA at tt.

5.9 Sink reference set by its resistor
   The sink's reference branch, meant as a quarter of ib, was set by its
   120 kohm and the supply at about 4.5 uA, so the fixed sink ran from 8
   to 11.6 uA over the corners. It is now a degenerated 1:2 mirror from
   unit fingers, and the sink holds at 7.5 to 8.8 uA (block_servo).

5.10 Source range lost to the pair's tail node
   A 5 um by 10 um weak-inversion pair raised the tail node to 0.34 to
   0.48 V, and with a 24 um by 0.2 um source the output could not source
   at ss_cold or ss_hot (-0.19 and -0.12 uA). The pair is now 2.5 um by
   20 um (50 um2 each) with the 48 um source, which sources 3.8 to
   18.7 uA and sinks 7.5 to 8.8 uA over the corners (block_servo).

5.11 OTA gain and the systematic offset
   The long pair's own gain in weak inversion is only 47 to 60 at 0.1 uA,
   about twenty times lower than the mirror's, so the OTA's gain is 39
   to 73. The difference between vc and the mirror diode moves by about
   80 mV from cold to hot, because the short source in weak inversion and
   the long mirror in moderate inversion have different temperature
   coefficients, and by about 25 mV per uA of rest current. The offset
   therefore cannot stay under 1 mV everywhere. The mirror length centres
   the channel's case: s2 ends 0.25 to 1.15 mV from vtarget after start-up
   over the corners (startup bench, first-cut TIA, schematic), and
   block_servo, at 3 uA of rest sink, gives 0.2 to 3.2 mV. This is listed
   as open.

5.12 Top of the vtarget range at 1.08 V
   A mirror at half the pair's gm costs 0.1 V or more of diode headroom,
   so at vtarget of 0.8 V and above the diode-side pair device leaves
   saturation at ss_hot and ss_cold, and block_servo's sweep offset rises
   to 44 mV at 0.8 V and 77 mV at 0.85 V at ss_hot. Code 15 puts vtarget
   near vtrip + 0.19 V, about 0.75 V, below that edge.

5.13 Input filter phase and slope
   The 100 ns RC on the s2 input cost phase: with 50 ns the channel's
   servo margin was 50.6 deg at ss_cold, and without the capacitor 70.8
   deg. With no resistor at all the pair's gate capacitance loaded s2 and
   the jitter at tt rose from 33.6 to 35.2 ps. The filter is now a 20 kohm
   rppd alone. At 50 kohm, vc moved by 0.18 mV within 25 ns of a 100 fC
   pulse and the recovery error at ff_hot was 0.213 fC; at 20 kohm it is
   0.06 mV and 0.195 fC.

5.14 Unity-gain frequency with the weak-inversion pair
   The 5 um by 10 um pair put the servo loop at 728 kHz at ff_cold with
   56 deg of margin. The 2.5 um by 20 um pair brings it to 455 kHz, and
   the margin is 62.9 to 81.8 deg over the corners with the first-cut TIA
   (loop bench, schematic). The 20 % spare asked before drawing (72 deg)
   is missed at ss_cold, where most of the lag comes from the channel.

6. Drawn core
-------------

6.1 Layout of the first stage
   The kit's generator put gate metal2 0.205 um from the source pads with
   its own gate vias (M2.b), a one-finger device's top gate strip fell
   under the metal1 minimum area, unstrapped finger pads split nets in
   LVS, and the n-tap ran past its well. The scripts now draw their own
   gate via rows, widen the gate strips, strap every unit and grow the
   well 0.6 um past the tap. A metal4 run that landed a via2 on a trunk
   shorted cbp to refd, caught by LVS.

6.2 Layout of the TIA
   The sink mirror's fingers are 0.5 um wide, where the generator puts
   source and drain pads level and too close for straps, so each pad has
   its own metal2 patch and metal3 riser. The capacitor runs on metal4 left
   a notch on the vss trunk (M4.b), and the script now spaces runs of one
   net as well as of different nets. Most of the 46 fF on out is coupling
   between the metal1 stripes of the 40-finger cascodes, which the
   generator fixes.

6.3 Layout of the servo
   A 4.2 fF coupling from s2 into the output source's degeneration node
   closed a second loop around the channel and moved the TIA loop's
   crossover from 84 to 68 MHz (loop bench, tt, extracted). s2 now runs
   behind vdd on its own trunk, and the coupling is 0.06 fF. The sheet that
   joins the filter capacitors' top plates left TopMetal1 notches (TM1.b)
   until it overhung the plates by 0.1 um. Magic's cap_cmim generator stops
   at 30 um, so the 6 pF and 2 pF capacitors are drawn, and written in the
   schematic, as nine and four equal units.

7. Threshold spread
-------------------

7.1 Split by block
   ``make mismatch-split`` runs the threshold bench at tt and 125 C with 20
   samples on copies of the cells in which mm_ok = 0 turns mismatch off
   outside one block, or outside MOS or outside rppd and cap_cmim. It was
   run twice on the schematic. The first run came before the core of 3.5
   was resized. Its first six variants ran before the bleed change of 2.14
   and the last two after it, so their means differ, but the sigmas rank
   the blocks. The second run is on the present cells. Both tables give
   sigma of the firing charge at code 5 in fC.

   .. list-table:: Threshold sigma by block at tt and 125 C (20 samples)
      :header-rows: 1

      * - Variant
        - First run
        - Present cells
      * - tia
        - 0.0055
        - 0.0087
      * - disc_stage1
        - 0.0164
        - 0.0065
      * - disc_stage2
        - 0.0455
        - 0.0387
      * - servo
        - 0.0308
        - 0.0250
      * - ladder
        - 0.0098
        - 0.0084
      * - bias
        - 0.0290
        - 0.0249
      * - MOS alone
        - 0.0609
        - 0.0570
      * - rppd and cap_cmim alone
        - 0.0073
        - 0.0049

   The blocks after the servo's sense point lead: stage 2, through the
   output inverter against its replica (2.15), the servo's own offset
   (5.11), and the bias block, whose share now comes mostly from the iref
   mirrors that feed the ladder (8 to 16 um2) rather than the core. The
   mean over the present cells' variants is 1.48 to 1.49 fC at 125 C.
   At -40 C the threshold run then showed s2's response per fC spreading
   with a sigma of 2.3 mV/fC (4.6 %) across samples, against 0.6 mV/fC at
   125 C, so the cold spread came from the chain gain rather than from
   offsets. ``make mismatch-split`` now runs every variant at -40 C and at
   125 C and prints one table for each temperature, with the mean and
   sigma of s2's response per fC beside the firing charge. It was run at
   -40 C with 20 samples on the rebuilt stage 2 of 2.16, before the bias
   cell was enlarged (3.6) and the ladder took its core share (4.2), on
   the schematic. The table gives its figures, in fC and mV/fC.

   .. list-table:: Threshold sigma by block at tt and -40 C (20 samples)
      :header-rows: 1

      * - Variant
        - Mean
        - Sigma
        - Response sigma
      * - tia
        - 1.436
        - 0.014
        - 0.8 %
      * - disc_stage1
        - 1.444
        - 0.040
        - 2.2 %
      * - disc_stage2
        - 1.438
        - 0.049
        - 1.9 %
      * - servo
        - 1.440
        - 0.033
        - 0.0 %
      * - ladder
        - 1.435
        - 0.009
        - 0.1 %
      * - bias
        - 1.454
        - 0.075
        - 4.5 %
      * - MOS alone
        - 1.487
        - 0.096
        - 6.0 %
      * - rppd and cap_cmim alone
        - 1.472
        - 0.010
        - 0.7 %

   The bias cell leads at -40 C through the chain gain, and 3.6 records
   what was resized for it. Stage 2's share is mostly its dynamic part
   (0.047 fC of sigma), the output inverter against its replica, and
   stage 1's the gain of its pair. The split was not run again at both
   temperatures on the present cells, because a full run of both takes
   about an hour of the machine. The bias variant alone was run again at
   -40 C on the present cells and gives 0.035 fC (3.6).

7.2 The copy with the servo removed
   ``make servo-removed`` runs the threshold bench with 30 samples at -40
   and 125 C on the channel and on benches/pewtick_noservo.spice, where
   stage 1 compares tia_out with a fixed level set by a small PMOS current
   through an rppd above vref_bl. Without the servo, s2 rests at vtarget
   plus the chain gain times stage 1's input difference, so the level is
   held near tia_out's rest. The copy fires at 1.19 fC at tt and 27 C
   without mismatch, and at 0.66 and 2.15 fC at -40 and 125 C. Both runs
   take the same seeds and the drawn cells extracted. The copy has no
   servo devices, so a seed does not give its other devices the same
   draws as in the channel. The run was made on the present cells before
   the benches gained the 1 Tohm node shunt.

   .. list-table:: Firing charge at code 5 with and without the servo (servo-removed, tt, extracted)
      :header-rows: 1

      * - Temperature
        - With the servo
        - Without the servo
      * - -40 C
        - 30 of 30 fire; mean 1.317 fC, sigma 0.080 fC, 3 sigma 0.239 fC;
          s2 at rest 40.2 to 45.7 mV above vtrip (sigma 1.3 mV)
        - 16 of 30 fire; mean 1.88 fC, sigma 1.02 fC, 3 sigma 3.06 fC;
          s2 at rest -102.6 to 138.0 mV (sigma 69.6 mV)
      * - 125 C
        - 30 of 30 fire; mean 1.305 fC, sigma 0.065 fC, 3 sigma 0.195 fC;
          s2 at rest 48.8 to 55.4 mV (sigma 1.4 mV)
        - 21 of 30 fire; mean 2.71 fC, sigma 1.19 fC, 3 sigma 3.57 fC;
          s2 at rest -84.3 to 232.2 mV (sigma 90.2 mV)

   Without the servo, 14 samples at -40 C and 9 at 125 C have no firing
   charge within the search. All 14 at -40 C and 7 at 125 C rest below
   vtrip, so out is high with no pulse. One at 125 C rests 4.6 mV above
   vtrip, less than the search's smallest pulse gives, and one rests
   232 mV above it and does not fire. The copy's sigma of the firing
   charge, taken over the samples that fire, therefore understates its
   spread. The rest level of s2 covers every sample. The servo cuts its
   sigma from 69.6 and 90.2 mV to 1.3 and 1.4 mV, a factor of 54 and 65,
   and the 3 sigma of the firing charge by 2.8 fC at -40 C and 3.4 fC at
   125 C over the samples that fire. The target exits 1 and lists the
   samples without a firing charge. In that run the channel's sample 13
   at 125 C found no operating point for the servo current, although its
   transients converged and gave 1.301 fC, which the target counts. The
   1 Tohm shunt of benches/channel.inc was added for it.

8. Open rows and their attempts
-------------------------------

8.1 threshold and threshold_corners
   Both rows need Gq x A1 x A2 and the dynamic part to hold over
   temperature and corners. Each attempt is listed with its figures.

   .. list-table:: Attempts on the chain gain (schematic)
      :header-rows: 1

      * - Attempt
        - Change
        - Figure
      * - 1
        - A0 set by RL with a cascoded load (1.9)
        - Gq x A1 x A2 of 47.0, 52.0 and 43.4 mV/fC at -40, 27 and 125 C
          (recovery bench, tt)
      * - 2
        - NMOS cascode of 1.10 and the stage 1 pair of 2.11
        - 51.9, 54.3 and 43.5 mV/fC; firing charge at code 5 without
          mismatch of 1.41, 1.82, 2.37, 1.28 and 1.72 fC at tt, ss_cold,
          ss_hot, ff_cold and ff_hot (dcshift)
      * - 3
        - inverter headers on the constant-gm core (2.13)
        - 57.4, 59.3 and 46.7 mV/fC; 1.33, 1.96, 2.41, 2.04 and 1.46 fC;
          removed

   With the bleeds of 2.14 and the core of 3.5 the firing charge at code 5
   without mismatch is 1.30, 1.55, 1.80, 1.56 and 1.44 fC at tt, ss_cold,
   ss_hot, ff_cold and ff_hot, and the threshold row's mean and 3 sigma span
   1.16 to 1.72 fC at -40 C and 1.35 to 1.64 fC at 125 C (30 samples), all
   from ``signoff sim signoff/pewtick.toml --schematic`` over every row.
   Extracted, the dcshift bench at tt gives 1.51 and 1.59 fC at -40 and
   125 C, against the plan's 1.2 to 1.4 fC, and 1.38 fC at 27 C.
   The 1 fC pulse gives Gq x A1 x A2 of 56.4 mV/fC at tt, 55.5 at ss_cold,
   46.9 at ss_hot, 42.7 at ff_cold and 46.7 at ff_hot. A2 moves most, from
   0.95 at ff_cold to 1.28 at ss_cold, because the stage 2 pair and the
   self-biased inverters do not share one inversion level, and Gq falls
   16 % at ff_hot, where the input device leaves weak inversion. The
   dynamic part runs from 0.19 to 0.36 fC. Closing the rows needs A2 set by
   a ratio, for example a stage 2 with resistive loads and a level shift to
   the trip point, which was not tried.

   Three further attempts were made on the rows. Each is listed with its
   figures, from the runs named.

   .. list-table:: Further attempts on the threshold rows
      :header-rows: 1

      * - Attempt
        - Change
        - Figure
      * - 4
        - stage 2 rebuilt as a resistively loaded pair with a common-mode
          loop to vtarget (2.16 to 2.20), ladder step 10.4 mV
        - threshold at -40 C: mean 1.48 fC, sigma 0.096 fC, 1.19 to
          1.77 fC; at 125 C: mean 1.30 fC, sigma 0.064 fC, 1.10 to
          1.49 fC; threshold_corners 1.19 to 1.78 fC, worst at ss_cold
          (``signoff run``, extracted). s2's response per fC still
          spread by 4.4 % at -40 C
      * - 5
        - bias cell's core, TIA sink, stage sources and iref mirrors
          enlarged (3.6)
        - bias cell's share of the sigma at -40 C from 0.075 to about
          0.053 fC (threshold, 20 samples, bias mismatch alone,
          schematic); code 5 without mismatch 1.60 fC at -40 C and
          1.35 fC at 125 C, 1.26 to 1.84 fC over the corners (dcshift,
          schematic)
      * - 6
        - three tenths of the ladder current from the core (4.2), step
          8.4 mV
        - threshold at -40 C: mean 1.317 fC, sigma 0.080 fC, 1.078 to
          1.556 fC; at 125 C: mean 1.305 fC, sigma 0.065 fC, 1.110 to
          1.500 fC, both inside 1.0 to 1.6 fC; threshold_corners 1.22 to 1.59 fC,
          worst at ff_cold
          (``signoff run``, extracted)

   The threshold row is met at both temperature ends with attempt 6.
   threshold_corners stays open. Over the five corners the static part
   alone takes 0.31 to 0.40 fC of the 0.38 fC window, and the dynamic
   part spreads a further 0.17 to 0.38 fC (dcshift, extracted), because the output inverter's gm at
   its trip point moves threefold over process and supply. Stage 1's
   output common mode at ff_cold (8.5) and the charge gain's loss at the
   hot corners (1.13) are the other terms.

8.2 jitter
   .. list-table:: Attempts on the jitter row (schematic, tt unless named)
      :header-rows: 1

      * - Attempt
        - Change
        - Figure
      * - 1
        - TIA of 1.9 with a 64 um by 0.15 um stage 1 pair
        - 30.3 ps, with the servo's output at 26 % of the noise power
      * - 2
        - degenerated TIA load (1.12)
        - 30.5 ps at tt, 35.1 ps at ss_cold; removed for headroom
      * - 3
        - the servo output of 5.8
        - 31.2 ps at tt and 35.3 ps at ss_cold, servo share 6.9 %; a
          600 um by 1 um load on top gave 30.7 ps at tt and was not kept

   On the present cells the jitter is 30.6 ps at tt, 35.7 at ss_cold, 32.7
   at ss_hot, 22.6 at ff_cold and 27.4 at ff_hot. The slope at tia_out at
   the s2 crossing is 57 to 92 mV/ns, above the 35 mV/ns of the plan, so the
   noise sets the figure: at tt the TIA load gives 38 % of the power at s2,
   the input device 33 % and Rf 8 %. The load's 0.17 V of overdrive is what
   fits under its cascode at 1.08 V; a quieter load needs more headroom or
   more of the input device's current from elsewhere, and power has 0.3 mW
   left.

8.3 Plan margins missed on the schematic
   Before drawing, rows that extraction moves were to hold 20 % of spare.
   With the first stage 2 the servo loop's margin was 63.0 deg at ss_cold
   against 72 deg, because the channel added its own lag there (5.14); with
   the rebuilt stage 2 it is 77 to 81 deg on the schematic. Stage 1's A1
   clears 10 by 2.7 % at its fast, hot, low-supply crossing, extracted.
   The recovery row keeps 34 % of spare on the schematic and 27 %
   extracted, and the threshold row at -40 C 1.5 % at its low end on the
   schematic and 7.8 % extracted (section 5 of the datasheet). The
   servo's systematic offset exceeds 1 mV in places (5.11), and
   block_servo's output noise at 1 MHz is 1.25 to 1.85 pA/sqrt(Hz) against
   a budget of 1, although the servo's share at s2 is 7 to 9 %, inside the
   10 % allowed.

8.4 Plan budgets
   Five budgets of the plan are missed by the present cells and stand in
   the pending list. The figures below come from the block benches on
   the schematic at the five locked corners (``benches/blocks.toml``) and
   at the six crossings of section 9 (``benches/crossed.toml``), and from
   stage 1's own sign-off (``signoff/disc_stage1.toml``), extracted where
   marked. The TIA, stage 1 and the servo are drawn, so their attempts
   were made on copies of the cells outside the project and simulated as
   schematics. No attempt met its budget with every other figure held,
   and no cell was changed.

   TIA input rest level (tia_baseline_fast)
      The TIA input rests one gate-source voltage of the input device
      (xn1, 240 um by 0.13 um) above ground. The device runs near weak
      inversion, so its threshold sets the level, and the higher current
      that the constant-gm core gives when fast and hot (1.51 mA in the
      amplifier at ff_hot against 0.94 mA at tt) adds little. in_v is
      0.374 V at ff_hot and 0.354 to 0.410 V at the fast crossings,
      against 0.541 V at ss_cold (block_tia, schematic). The other end is
      held by the output, which rests about 90 mV above the input through
      the level-shift sink. It reaches 0.628 V at ss_cold, 2 mV under its
      ceiling of vdd - 0.45 V, and stage 1 needs at least 0.55 V there
      for 0.12 V at its tail (block_disc). Raising the floor at ff_hot
      therefore needs the input level to move about 75 mV less between the
      two corners, not a shift of both.

      The attempts on the rest level are listed below.

      .. list-table:: Attempts on the TIA input floor
         :header-rows: 1

         * - Attempt
           - Change
           - Figure
         * - 1
           - input device 96 um wide (forty 2.4 um fingers), replica finger
             to match
           - in_v 0.466 V at ff_hot, 0.439 V at ff_wcs_hot; out_v 0.692 V
             at ss_cold; A0 21.6 and Gq 3.47 mV/fC at ss_hot (block_tia,
             schematic)
         * - 2
           - input device 48 um wide and the level-shift sink halved,
             replica to match
           - in_v 0.519 to 0.687 V at every corner and crossing; A0 15.2
             at ss_hot and at most 21.3, Gq 2.57 to 3.48 mV/fC; out_v
             0.722 V at ss_cold (block_tia, schematic)
         * - 3
           - 60 ohm rppd in the input device's source, 2.4 kohm under the
             replica finger
           - in_v 0.463 V at ff_hot, 0.433 V at ff_wcs_hot; A0 14.6 and Gq
             2.36 mV/fC at ss_hot; out_v 0.665 V at ss_cold (block_tia,
             schematic)

      Each attempt lifts the fast end only by lowering the input device's
      gm, and with it A0, which the TIA's own sign-off holds at 20 or more
      and the plan at 25 to 40. Each also lifts ss_cold past the output
      ceiling. The best figure is that of the present cell.

   Trip-point window (vtrip_window_slow_high)
      vtrip is the trip point of stage 2's self-biased replica inverter
      (3 um NMOS and 15 um PMOS at 0.6 um). Both devices are near
      threshold there, so vtrip follows about half of the supply: it is
      0.507 V at ss_cold (1.08 V) and 0.630 V at ss_cold_high (1.32 V),
      with the same process and temperature. Process and temperature add
      24 to 35 mV at each supply. Over the locked corners vtrip spans 0.507
      to 0.662 V, so ff_cold (0.627 V) and ff_hot (0.662 V) are above the
      window as well as the slow crossings at 1.32 V (0.630 V), and over
      the crossings it spans 0.531 to 0.630 V (block_disc, schematic). The
      plan states its headroom table at 1.08 V in the slow corners, and at
      1.08 V vtrip is 0.507 to 0.531 V. A 100 mV window over 1.08 to 1.32 V needs the slope against
      the supply cut from 0.51 to under 0.27, which needs the PMOS side of
      all three matched inverters degenerated or current-limited. Both
      lower the inverters' gm, which sets A2 and the dynamic part of the
      threshold.

      The attempts on the window are listed below.

      .. list-table:: Attempts on the vtrip window
         :header-rows: 1

         * - Attempt
           - Change
           - Figure
         * - 1
           - 1.5 kohm rppd between vdd and the PMOS of each of the three
             inverters, PMOS 30 um wide
           - vtrip 0.506 to 0.623 V over the locked corners and 0.509 to
             0.609 V over the crossings; inverter gm 0.47 mS and delay at
             10 mV of overdrive 1.99 ns at ss_hot, against 0.56 mS and
             1.67 ns (block_disc, schematic)
         * - 2
           - 3 kohm rppd and 60 um PMOS
           - vtrip 0.501 to 0.591 V over the locked corners, 0.489 V at
             ff_wcs_hot; A2 1.56 at tt and 1.54 at ff_hot against the plan's
             1 to 1.5; inverter gm 0.41 mS, delay 2.57 ns and recovery from
             0.5 V of overdrive 6.2 ns at ss_hot, against 2.6 ns
             (block_disc, schematic)
         * - 3
           - PMOS headers above each inverter at eight times a 10 uA copy
             of the constant-gm current on ib_s2
           - vtrip 0.491 to 0.592 V over the locked corners and 0.488 to
             0.584 V over the crossings, below 0.50 V at ss_cold, ss_hot,
             ff_hot_low and ff_wcs_hot; A2 0.94 at ff_cold and 1.52 at
             ss_bcs; inverter gm 0.42 mS at ss_hot (block_disc, schematic)

      disc_stage2 is not drawn, so a change could have been kept, but
      none held the window at every corner together with A2 and the
      stage's speed. The cell is unchanged.

   Stage 1 gain ceiling (stage1_gain_ceiling)
      A1 is gm x R of the cascoded pair, set by the constant-gm tail and
      the 8.9 kohm loads. At 1.32 V the cascodes have room and A1 is
      12.39 at ff_hot (stage1, schematic), 12.47 extracted. At 1.08 V,
      with the same devices, temperature and passives (ff_hot_low), it is
      10.09, 10.04 extracted. There the pair's drains sit at 0.476 V and
      the loads' outputs at 0.567 V, so the cascodes have 91 mV across
      them against 227 mV at 1.32 V, less than the 4 UT (137 mV at 125 C)
      that saturation in weak inversion needs (operating point of the
      stage1 deck, schematic). The spread from the
      supply alone, 1.23 to 1, is wider than the window's 1.2 to 1, so
      lower loads cannot meet both ends without more room at 1.08 V. The
      other locked corners lie between, from 10.76 at ss_cold to 11.48 at
      tt, and the other crossings from 10.19 to 12.35 (stage1 and
      stage1_gain, schematic).

      The attempts on the ceiling are listed below.

      .. list-table:: Attempts on the stage 1 gain ceiling
         :header-rows: 1

         * - Attempt
           - Change
           - Figure
         * - 1
           - loads 8.6 kohm (32.8 um) in place of 8.9 kohm
           - A1 10.37 to 12.02 over the locked corners, 10.25 at
             ff_hot_low, 9.84 at ss_bcs_cold (stage1 and stage1_gain,
             schematic)
         * - 2
           - loads 8.6 kohm and cascode bias resistor 24 kohm in place of
             34 kohm
           - A1 10.28 to 11.93 over the locked corners, 10.55 at
             ff_hot_low, 9.74 at ss_bcs_cold (stage1 and stage1_gain,
             schematic); 9.95 at ff_cold (block_disc, schematic)
         * - 3
           - loads 8.6 kohm and bleeds 18 um in place of 15 um
           - A1 9.20 at ss_cold and ff_cold, 7.64 at ss_bcs_cold (stage1
             and stage1_gain, schematic)

      Attempt 2 holds the window at the five locked corners on the
      schematic, but misses the specification's 10 at ss_bcs_cold and in
      block_disc at ff_cold, and its 11.93 at ff_hot is 0.07 under 12,
      where extraction added 0.08 to the present cell.

   Servo offset (servo_offset)
      The systematic offset of the five-transistor OTA is the difference
      between vc, which rests where the output PMOS gives the rest current,
      and the mirror diode (ota_d), divided by the OTA's gain. In
      block_servo at 3 uA of rest sink the difference is +49, +15, +110,
      -4 and +99 mV at tt, ss_cold, ss_hot, ff_cold and ff_hot, and the
      gain is 57, 55, 41, 76 and 51. The gain is set by the pair's own
      output conductance, with gm over gds of 43 to 81 at 80 to 97 nA
      against 157 to 825 for the mirror (operating point of the
      block_servo deck, schematic). The offset is 0.89, 0.27, 3.04, 0.05
      and 1.88 mV, and up to 2.46 mV over the crossings (ff_hot_low). A
      mirror centred in the 114 mV span would still need a gain of 57 at
      every corner, so both terms must move.

      The attempts on the offset are listed below. The first three are
      those of 5.5 and 5.11.

      .. list-table:: Attempts on the servo offset
         :header-rows: 1

         * - Attempt
           - Change
           - Figure
         * - 1
           - two-stage integrator (5.5)
           - offset removed, but not the five-transistor OTA that the
             specification names; set aside
         * - 2
           - PMOS output source at the mirror load's current density (5.5)
           - s2 2 to 4 mV from vtarget after start-up (startup, schematic)
         * - 3
           - mirror length chosen to centre the channel's case (5.11)
           - 0.2 to 3.2 mV (block_servo, schematic)
         * - 4
           - input pair 40 um long in place of 20 um (100 um2 each)
           - 0.05 to 2.36 mV, worst at ss_hot, and 1.97 mV at ff_hot_low
             (block_servo, schematic); output noise 1.35 to 2.03
             pA/sqrt(Hz); channel servo margin 54.3 deg at ss_cold against
             60 (loop, schematic)

      The longer pair raises the gain at ss_hot from 41 to 52, but the
      channel's servo loop then has 54.3 deg of margin at ss_cold against
      63.3 deg with the present pair (loop, schematic).

   Servo output noise (servo_noise_budget)
      block_servo's output noise at 1 MHz is 1.25 to 1.85 pA/sqrt(Hz) over
      the locked corners and crossings, worst at ff_hot (schematic). At tt
      the output source's two 9.5 kohm bars give 27 % of the power, the
      sink's two 18 kohm bars 19 %, the sink's reference branch (xmp_copy,
      xmp_fixed, xmn_fixed) 25 % through a gate filter whose 400 kHz corner
      passes it at 1 MHz, and the output PMOS 12 %. At ff_hot the shares
      are 24, 17, 27 and 12 % (.noise contributors of the block_servo
      deck, schematic). A fully degenerated source makes about 4kT/R of
      current noise. The sink's 36 kohm alone gives 0.68 pA/sqrt(Hz) at
      27 C and the output source's 19 kohm 0.93 pA/sqrt(Hz), so the two
      degenerations make 1.15 pA/sqrt(Hz) before any device. The sink
      must carry 7 uA at every corner, and attempt 4 below shows that the
      source's degeneration cannot grow by half without losing the 2 uA
      of source at 1.08 V. The servo's share of the noise at s2 is 6 to
      7 % (8.3), inside the 10 % that the plan allows.

      The attempts on the noise are listed below. The first two are those
      of 5.7 and 5.8.

      .. list-table:: Attempts on the servo noise
         :header-rows: 1

         * - Attempt
           - Change
           - Figure
         * - 1
           - 12 um output device (5.7)
           - most of the device's noise removed, but the loop railed at
             ss_cold; not kept
         * - 2
           - 48 um by 0.2 um output source (5.8), the present cell
           - 1.25 to 1.85 pA/sqrt(Hz) (block_servo, schematic); servo
             share at s2 5.7 to 7.0 % (jitter, schematic)
         * - 3
           - sink gate filter of 400 kohm and 4 pF in place of 200 kohm and
             2 pF
           - 1.06 to 1.48 pA/sqrt(Hz), worst at ff_hot; source 4.0 uA at
             ss_hot (block_servo, schematic) and channel servo margin
             63.3 deg at ss_cold (loop, schematic), both as before
         * - 4
           - attempt 3 with the output source's degeneration 28.5 kohm in
             place of 19 kohm
           - 0.93 to 1.31 pA/sqrt(Hz); source 0.39 uA at ss_hot and
             0.55 uA at ss_cold against 2 uA (block_servo, schematic)

      Attempt 3 lowers the noise at every corner and holds the servo's
      other figures, but does not reach the budget, and the servo is
      drawn, so it was not applied.

8.5 A2 over the corners
   The plan holds A2 within 3 % of its tt value at every corner and over
   temperature. Every attempt below is the stage of 2.16 with its common-
   mode loop, run in block_disc (schematic, ideal constant-gm bias) at the
   five corners and at -40 and 125 C at tt. The table gives A2 at tt and
   its deviation at ss_cold, ss_hot, ff_cold and ff_hot, then at -40 and
   125 C.

   .. list-table:: Attempts on A2 over the corners (block_disc, schematic)
      :header-rows: 1

      * - Attempt
        - Change
        - Figure
      * - 1
        - 20 um by 0.18 um pair, 0.31 kohm between the sources,
          R2 = 2.3 kohm
        - 1.21; -1.1, -0.9, -17.7 and -1.9 %; -1.8 and -0.9 %. Code 5
          fired at 2.24 fC at ff_cold (dcshift), where the pair was in
          triode (2.18); not kept
      * - 2
        - 12 um by 0.13 um pair, 0.2 kohm between the sources
        - 1.23; -5.3, -0.3, -9.7 and +2.4 %; -5.1 and +2.0 %. Recovery
          0.237 fC at ss_hot (2.20); not kept
      * - 3
        - 20 um by 0.13 um pair, no source resistor, R2 = 1.95 kohm,
          the slow loop of 2.20 and the 2 um tail of 2.22
        - 1.46; -3.0, +3.0, -11.0 and +1.8 %; -4.7 and +1.7 %; kept
      * - 4
        - attempt 3 with a 40 um pair
        - 1.64; -1.3, +4.1, -10.2 and +0.4 %; -2.6 and +1.1 %. Code 5
          fired at 1.61 fC at ff_cold and recovery was 0.227 fC at
          ff_hot; not kept

   A2 falls cold because the pair runs in moderate inversion, where gm
   follows the tail current only as about its 0.6th power, and the
   constant-gm current is 0.78 times its 27 C value at -40 C. A wider
   pair goes deeper into weak inversion and follows the core better, but
   loads stage 1 and leaves less room at ff_cold. At ff_cold stage 1's
   outputs rest near 1.1 V, so the pair's drain-source voltage is only
   about 0.15 V and its output resistance sets the gain. Holding A2
   there needs stage 1's output common mode held lower, which is a
   change of the drawn stage 1. The budget stays open with these
   attempts.

9. Crossed corners
------------------

Each block's bench and the channel's function bench were run once at six
crossings that the locked corners do not reach (``make crossed``,
schematic): ss at 1.32 V and -40 C with wcs passives, ff at 1.08 V and
125 C with bcs, ff with wcs at 1.2 V and 27 C and at 1.08 V and 125 C, and
ss with bcs at 1.2 V and 27 C and at 1.32 V and -40 C. The first run found
the main function missed at the two fast, hot, 1.08 V crossings (2.14),
which was mended and kept as rows. On the present cells the function bench
has no error at any crossing, at codes 5 and 15, and the TIA and servo
margins, the servo's range, slew and unity-gain frequency, and the ladder's
full scale and headroom hold. These plan budgets are missed there and are
listed in the pending list:

- the TIA input rests at 0.354 to 0.41 V in the fast crossings against the
  0.45 V floor, as it does at the locked ff_hot corner (0.375 V), because
  the fast input device needs less Vgs;
- vtrip is 0.630 V at the slow crossings at 1.32 V and -40 C against a
  window of 0.50 to 0.60 V, since the self-biased replica follows the
  supply, and it lies above the window at the locked ff_cold and ff_hot
  corners too (8.4); s2 and the ladder keep their headroom there;
- stage 1's A1 reaches 12.35 with fast devices and wcs passives, above the
  plan's 12, as it does at the locked ff_hot corner (8.4), and stays above
  the specification's 10 everywhere;
- the servo's offset and block_servo's noise miss their budgets as at the
  locked corners (5.11, 8.3, 8.4).

10. Benches and planted faults
------------------------------

10.1 Threshold bench cost
   A threshold sample took about 75 s on the schematic: each search step
   ran a 30 ns transient at 20 ps and re-read the kit's models through
   alterparam and reset. The pulse is now changed with alter, the window
   is 12 ns and the search starts from the static threshold, which gave
   25 s a sample with firing charges within 0.0002 fC. With the drawn
   cells extracted a sample took about 115 s, so the step was raised from
   30 to 60 ps, which halved it and moved one extracted sample's firing
   charge by 0.0006 fC (tt, -40 C).

10.2 Noise sources of extracted cells
   With the cells extracted the jitter bench's summary holds about 6,000
   noise sources, and finding the leaf sources by comparing every name with
   every other took minutes. The parents are now collected from the
   names' prefixes in one pass, which gives the same shares in about 1 s.

10.3 Servo fault hidden by the drawn servo
   Once the servo had its layout key, the channel simulated it from its GDS,
   and the planted swap of the OTA inputs, which changed only the
   schematic, no longer moved function_tt (0 errors in a patched copy).
   The patch now swaps the inputs in the schematic and in layout/servo.tcl
   alike and rebuilds the layout, and function_tt misses 7 events under it.

10.4 Fixed threshold of the servo-removed copy
   The copy's fixed threshold, a 29 nA sink below vref_bl, was sized on the
   first-cut TIA. With the new TIA it fired at 3.2 fC at tt and 27 C
   without mismatch, because the replica now rests a few mV below the TIA
   output. A small PMOS source above vref_bl now sets it. With the
   rebuilt stage 2, s2 rests at vtarget plus the chain gain times stage
   1's input difference, so the copy fired at 2.24 fC. The source is now
   0.56 um wide, 62 nA, and the copy fires at 1.19 fC at tt and 27 C
   without mismatch (noservo threshold, extracted).

10.5 Threshold histogram cut short
   The first histogram's axis stopped at 3.4 fC, and samples of the copy
   without the servo, which fire at up to 5.7 fC, fell outside it with no
   warning. The axis now runs past the largest firing charge.

10.6 nan read as a number
   Tcl's ``string is double`` accepts nan and inf, which ngspice prints
   for a measure that went wrong, so the shared log reader of
   benches/samples.tcl would have taken them as figures. It now refuses
   both.

10.7 gnuplot on bad input
   gnuplot exits 0 on a missing data file and reads 4x5 as 4. The scan
   plots' script now checks that each file is there, that every row holds
   plain numbers, that there are at least 30 rows and that they span 2.5
   to 100 fC, and the tests run it on broken copies of a made-up scan.

10.8 View of the servo-removed copy
   The histogram collector first required the channel and the copy to
   have the same view, but the copy has no servo and so one extracted cell
   fewer. Each configuration's view is now printed on the picture.

10.9 Waveform bench time
   The waveforms bench of the plots took 16 minutes on one core with a
   10 ps step over 620 ns. The pulses are now 100 ns apart and the largest
   step is 50 ps, which ngspice shortens at the edges.

10.10 Model bench time at ff_hot
   The model bench's TIA run sweeps its rest current from -10 to 10 uA in
   10 nA steps to find the current that puts tia_out at vref_bl. At ff_hot
   gmin stepping fails at many of those points, and the run takes 13
   minutes, so a clean-clone CI run took 37 minutes 45 seconds against
   the 30 minutes aimed at. A sweep from -4 to 10 uA in 50 nA steps took
   2 minutes with the same figures at ff_hot (3.86 ps and 1.37 fC, model,
   extracted), but under the feedback-resistor fault the rest current
   falls outside that range, the model bench stopped on the failed
   measure, and signoff could not count the fault. The sweep was put back
   as it was.

   On the next clean-clone CI run (commit e4bc43d) the same TIA run took
   18 minutes at ff_hot and the discriminator run 11, so the model bench
   there ran past signoff's 30-minute time-out, model_delay and
   model_firing gave no value, and CI failed with 117 passed and 1
   failed. The sweep now covers -10 to 10 uA in 50 nA steps, which keeps
   the fault's range: in signoff's faults check on commit 82438d6 the
   feedback-resistor fault rests at -4.26 uA and model_firing_tt reads
   1.88 fC, so the fault is still counted. The TIA run alone, on that run's ff_hot deck with
   the extracted core, took 253 s instead of 18 minutes, with the rest
   current at -0.05852 uA against -0.05856 uA and z0, A0 and the output
   floor unchanged to five digits. The clean-clone CI run of commit
   82438d6 passed 118 of 118 in 52 minutes on 8 cores, with the model
   bench at ff_hot done in 17 minutes and model_delay (at most 7.64 ps)
   and model_firing (1.21 to 1.58 fC) as before, extracted.

10.11 Operating point lost in one mismatch sample
   In the whole sign-off run with the enlarged bias cell, sample 13 at
   125 C found no operating point for the threshold bench's servo-current
   ``op``: gmin and source stepping failed with "trouble with node iref",
   and signoff voided the row. The extracted servo leaves a few nets that
   only capacitors touch, which show as singular-matrix warnings in every
   run. Either the old iref mirror sizes or the old start-up detector let
   that sample converge, so the failure was numerical rather than a second
   state. benches/channel.inc now sets rshunt=1e12, which converged the
   sample and leaks at most about 1 pA a node, and the clean-clone CI run
   measured all 60 samples.

11. Real-number model
---------------------

11.1 Equations and parameters
   The model in model/ has one SystemVerilog module a block, stepped at
   1 ps by forward Euler. The TIA is an amplifier of gain A0 with one pole
   tau, closed by Rf around an input node of capacitance Cin, with the
   output clipped at the floor seen on a 100 fC pulse, so its two poles
   come from the loop and its charge gain Gq from the response. Each
   discriminator stage has its gain (A1, A2) and one pole tau_d. out is
   asserted t_rise after s2 falls below vtrip, released t_fall after it
   returns, and held for at least t_min, so the delay's dependence on
   overdrive comes from the two stage poles ahead of the threshold. The
   servo integrates s2 against vtarget at k_int, limited to its slew, and
   turns vc into current through gm_out up to its largest output. The
   ladder gives Vp_zero plus Vp_step a code. At rest every state starts at
   the equilibrium that the servo holds.

   The table gives the source of each parameter in the model bench
   (benches/model.tcl), which runs at each corner with the drawn cells
   extracted.

   .. list-table:: Model parameters and their block runs
      :header-rows: 1

      * - Parameter
        - Block run
        - Method
      * - A0, Rf
        - model_tia.sp, ac
        - A0 from v(out)/v(in) at 100 kHz, Rf from the transimpedance z0
          as z0 (1 + A0) / A0
      * - tau, Cin
        - model_tia.sp, 15 fC bench pulse
        - least squares on the leading edge, from the start of the pulse
          to the peak
      * - v_rest, v_floor, vref_bl
        - model_tia.sp, op and 100 fC pulse
        - levels
      * - A1
        - model_disc.sp, ac at the rest level
        - s1p - s1n over inp
      * - A2
        - model_disc.sp, dc
        - Vp at code 5 over A1 and the input step that takes s2 from
          vtarget to vtrip, so that Vp / (A1 A2) is the static threshold
      * - tau_d, t_rise, t_fall
        - model_disc.sp, transient
        - the TIA's 15 fC response scaled to 2.5, 6, 15 and 40 fC at the
          input; tau_d by golden section on the spread of the rise
          residuals, the delays as their means
      * - t_min
        - model_disc.sp, transient
        - out's width for a 0.4 ns pulse 100 mV beyond the rest level
      * - vtrip, Vp_zero, Vp_step
        - model_disc.sp, dc over the codes
        - vtrip at code 5 and a line through vtarget - vtrip
      * - k_int, slew, gm_out, v_offset
        - model_servo.sp
        - vc's slope on a 2 mV and a 0.3 V step of s2, the output
          current's change over vc's, the balance of a dc sweep

   The figures of ``signoff sim signoff/pewtick.toml model -j 5`` (drawn
   cells extracted) are given below. model_toa is the model's leading-edge
   delay at 15 fC and channel_toa that of the transistor channel.

   .. list-table:: Model bench at the five corners (extracted core)
      :header-rows: 1

      * - Corner
        - Gq (mV/fC)
        - A0
        - A1
        - A2
        - tau_d (ps)
        - model_toa (ps)
        - channel_toa (ps)
        - delay_error (ps)
        - qfire (fC)
      * - tt
        - 4.43
        - 32.9
        - 11.55
        - 1.30
        - 706
        - 1443
        - 1437
        - 6.4
        - 1.20
      * - ss_cold
        - 4.17
        - 29.9
        - 10.96
        - 1.43
        - 918
        - 1919
        - 1896
        - 23.2
        - 1.39
      * - ss_hot
        - 4.12
        - 30.1
        - 11.22
        - 1.25
        - 1072
        - 1882
        - 1882
        - 0.4
        - 1.68
      * - ff_cold
        - 4.36
        - 33.0
        - 11.14
        - 0.98
        - 543
        - 1247
        - 1240
        - 6.6
        - 1.46
      * - ff_hot
        - 3.44
        - 27.7
        - 12.40
        - 1.19
        - 658
        - 1300
        - 1300
        - 0.5
        - 1.51

   The model's firing charge at code 5 sits 0.18 fC below the dcshift
   bench's 1.38 fC at tt (extracted). The two stage poles give less of a
   dynamic part near threshold than the transistors, whose first stage is
   no longer linear there, and the fit is made from 2.5 fC up. A slower
   tau_d closes the gap but not the delays: on the tt bench data a tau_d
   of 1.0 ns gives a firing charge of 1.38 fC, while the rise residuals
   over 2.5 to 40 fC spread from -147 to +113 ps, against -13 to +12 ps at
   the fitted 0.71 ns (trial outside the bench).

   With the rebuilt stage 2, the model's stages changed as follows.
   Stage 1 drives its pole with A1 times its input, limited at swing1.
   Stage 2's common-mode loop holds the midpoint of its outputs at
   vtarget, so s2 rests at vtarget with the pair balanced and moves from
   it by A2 times stage 1's output, limited at swing2, half the tail
   current into R2. out is asserted t_rise after s2 falls v_over below
   vtrip. swing1 and swing2 come from a dc sweep of 0.1 V either way in
   model_disc.sp, and v_over from a 1 fC copy of the TIA's response
   bisected in 12 steps there, so that the model fires where the
   discriminator run does. The ac and pulse runs of model_tia.sp hold
   the TIA's output at vref_bl with a found current, as the channel's
   servo does.

11.2 Failures while fitting
   Each was found on the model bench and mended as follows.

   * The first discriminator model fired when the integral of the
     overdrive since the crossing reached a constant, fitted on steps of
     2 to 64 mV at the discriminator's input. The step delays fell as the
     inverse square root of the overdrive (2075 ps at 2 mV, 767 ps at
     64 mV, tt, extracted), as two poles give, and in a trial fit outside
     the bench that model was 90 ps late at 15 fC. Two linear stage poles
     fitted on the same steps were 46 ps late in the same trial, because a
     step starts the stages from rest while the TIA's edge moves them
     before the crossing. The bench now drives the block with the TIA's
     own waveform.
   * The discriminator run was 29 ps faster than the channel at ss_hot at
     15 fC. A 5 fF capacitor stood for the servo on s2, and the channel's
     wire loads were missing. The servo cell with its integrator held and
     the channel top's wire loads brought the run within 2 ps of the
     channel.
   * The discriminator run took 4.6 minutes at tt with a PWL point every
     5 ps, since ngspice cuts its step at each point. A point every 100 ps
     on the pulse and every 1 ns on its tail gave 80 s and moved the
     delays by less than 1 ps.
   * The TIA fit first took the 100 fC pulse's floor as the 15 fC peak.
     The peak is now searched within 10 ns of the pulse.
   * At ss_cold a 0.2 ns input pulse 80 mV beyond the rest level gave no
     output, so t_min could not be read. The pulse is 0.4 ns and 100 mV.
   * ngspice prints each meas result under its own name, so a figure
     echoed under a meas name appeared twice and the reader refused it.
     The meas vectors now have other names.
   * The feedback-resistor fault was first planted at 15 um. The TIA's
     rest then fell 60 mV, and the model's equilibrium asked about 12 uA of
     the servo (46 mV over the TIA run's 3.75 kohm transimpedance) against
     its 8.3 uA. The model fired with no pulse, so the row failed by a
     crash instead of by its figure. At 23 um the fault gives Gq 3.45 mV/fC and a firing
     charge of 1.81 fC at tt, with the model still 4.1 ps from the
     transistors (signoff sim on a patched copy).

11.3 The model's firing-charge rows
   model_firing holds the model's firing charge at code 5 inside the
   threshold_corners window at every corner. With the present cells it
   misses at ff_cold alone, 1.58 fC, where the transistors fire at
   1.59 fC (model and dcshift, extracted), so the row stands in the
   pending list with threshold_corners and its attempts. The model
   follows the discriminator run's own firing charge within 2 %.

   signoff cannot count a fault against a row that fails without it, so
   model_firing_tt, the same window at tt alone, carries the
   feedback-resistor fault. At tt the patch moved the model's firing
   charge from 1.23 to 1.90 fC on the schematic and from 1.29 to 1.99 fC
   extracted, with the model 11.6 and 13.6 ps from the transistors
   (model bench on a patched copy, before the bias cell and the ladder
   were last changed). A run of ``signoff run --only faults`` did not
   finish: that mode simulates the unpatched copy's whole specification
   one run at a time and passed its 60-minute limit in the threshold
   samples. The whole ``signoff run`` of CI reuses its own specification
   runs and judges the fault there.

11.4 Failures while fitting the rebuilt stage 2
   model_delay missed at ss_cold by 39.8 ps on the first run with the
   rebuilt stage 2 (schematic). The TIA run rested at the servo's
   balance, 33.6 mV above vref_bl at ss_cold, while the new stage holds
   the channel's TIA at vref_bl, and the linear stages crossed early at
   2.5 and 40 fC. The TIA run now adds the current that brings its output
   to vref_bl, and each stage's drive is limited at its swing from a dc
   sweep of 0.1 V either way (swing1, swing2). With the limits the
   release depth saturated above 5 fC and the fit gave t_fall -714 ps at
   tt, so the depth is now the drop's peak ahead of the stages over the
   firing level. The model fired at 1.04 fC at tt against the
   discriminator run's 1.18 fC, because the stage poles fired on any
   crossing of vtrip. The deck now bisects its own firing charge on a
   1 fC copy of the TIA's response, and the fit sets the firing level
   v_over from it, 9 to 22 mV below vtrip. Last, the channel's vref_bl
   falls by up to 2.7 mV during a 15 fC pulse through stage 1's input
   pair while the discriminator run held inn fixed, which left that run
   18 ps ahead at ff_cold, so inn now carries vref_bl's kick from the TIA
   run. With the present cells model_delay is 2.3 to 7.6 ps over the
   corners (model, extracted).
