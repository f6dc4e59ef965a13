Pewtick datasheet
=================

1. Design
---------

Pewtick is the timing front end of one avalanche-photodiode channel of a
lidar receiver, on IHP SG13G2 with sg13_lv MOS, rppd resistors and cap_cmim
capacitors. The photodiode's anode is on ``in`` and its cathode on the
external high-voltage bias, so signal and ambient current flow into ``in``.
A shunt-feedback TIA turns the diode's charge into a falling pulse on
tia_out. A two-stage continuous-time leading-edge discriminator drives
``out`` high while the pulse is over threshold, so the rising edge is the
time of arrival and the width is the time over threshold.

The block diagram shows the signal path and the servo loop around it.

::

    in ──┬────────► TIA ──tia_out──► stage 1 ──► stage 2 ──s2──► inverter ──► out
         │           │ vref_bl ────────►┘                  │
      3.5 pF         │                                     ▼
     (sensor)        └◄── i_servo ◄── servo (OTA + cmim) ◄─┤
                                           ▲               │
                        thr[3:0] ─► ladder ┘ vtarget   vtrip (replica inverter)
                        iref ─────► bias ─► every block (constant-gm core for the gain devices)

The TIA is a cascoded common-source NMOS stage with a cascoded PMOS load and
an rppd feedback resistor Rf of about 12 kohm. Its open-loop gain A0 is set
by RL, two 9.1 kohm rppd from vdd and vss whose Thevenin level sits near the
output's rest level, in parallel with Rf. The input device takes its current
from a constant-gm core, so A0 is close to gm1 x (RL || Rf), a ratio of
rppd resistors, and holds over temperature. A 6.7 uA sink from the input
lifts the output's rest level through Rf. A one-finger replica of the
amplifier, at 1/40 of its current with 4 Rf in feedback, gives vref_bl
behind an RC of about 135 ns.

Stage 1 is an NMOS pair with NMOS cascodes and rppd loads, which compares
tia_out with vref_bl at a gain of at least 10. PMOS bleeds carry about half
of each branch to keep the cascodes in saturation at 1.08 V. The tail
follows the constant-gm core, and the gain is gm x R. Stage 2 is an NMOS
pair on a 0.28 mA constant-gm tail with rppd loads of 1.95 kohm to a common
node, so its gain at s2 is gm x R2 / 2. A slow common-mode loop holds the
midpoint of the two outputs at vtarget by trimming a PMOS in parallel with
the rppd that feeds the loads, so the pair rests at balance at every code
and s2 rests at vtarget. The loop reads vtarget behind an RC of about
1.7 us, which keeps the servo's own signal on vtarget out of s2. s2 drives
the output inverter, whose equal replica with input tied to output makes
vtrip, the output inverter's trip point.

The baseline servo, the technique that sets the design apart, holds the
threshold. A five-transistor OTA with a weak-inversion pair integrates the difference
between s2 and vtarget on a 6 pF cap_cmim, and the integrator drives a
degenerated PMOS source into ``in`` against a fixed 8 uA sink. At rest s2
sits one programmed offset Vp above vtrip, whatever the offsets of the TIA
and both stages, the temperature or the diode's DC current. What remains
is the servo's own offset and the mismatch of the few devices after its
sense point, referred to charge through the chain gain. The servo reads s2 through a 20 kohm rppd, which
keeps the pair's gate capacitance off s2 during a pulse.

The 4-bit ladder is an rppd string from vtrip, fed by a source and an
equal sink whose current is seven tenths a copy of iref and three tenths a
copy of the constant-gm core, with a transmission-gate tree on thr0 to thr3
that selects vtarget. The core's share makes Vp fall at -40 C with the chain
gain, and carries no rppd sheet spread. The bias block holds the
constant-gm core on an rppd resistor, started from iref, which biases the
TIA input device and both stage tails, and cascoded iref mirrors for the
servo and the ladder.

The firing charge is Vp over the chain gain Gq x A1 x A2, plus a dynamic
part that the output inverter needs to switch.

2. Ports
--------

The channel top ``pewtick`` has the following ports.

.. list-table:: Ports
   :header-rows: 1
   :widths: 14 16 70

   * - Port
     - Direction
     - Description
   * - vdd
     - supply
     - 1.08 to 1.32 V
   * - vss
     - ground
     - ground and substrate
   * - in
     - analog input
     - photodiode anode, current into the pin
   * - iref
     - analog input
     - reference current, 10 uA into the pin
   * - thr0 to thr3
     - CMOS input
     - threshold code, static, thr3 is the MSB
   * - out
     - CMOS output
     - high while the pulse is over threshold

The core subcircuit ``pewtick_core`` also brings out tia_out, fb, rep,
rep_fb, s2 and s2_servo, so that the loop bench can break the TIA, replica
and servo loops. The top ties fb to tia_out, rep_fb to rep and s2_servo to
s2.

3. Operating conditions
-----------------------

The channel is specified and simulated under the following conditions.

.. list-table:: Operating conditions
   :header-rows: 1
   :widths: 30 70

   * - Quantity
     - Value
   * - supply vdd
     - 1.08 to 1.32 V, 1.2 V typical
   * - temperature
     - -40 to 125 C
   * - iref
     - 10 uA into the pin
   * - sensor
     - 3.5 pF from ``in`` to vss
   * - signal pulse
     - triangular current of 1 ns into ``in``, 2.5 to 100 fC
   * - diode DC current
     - 0 to 1 uA into ``in``
   * - load on ``out``
     - 50 fF
   * - code pins
     - static, 0 or vdd through 1 kohm

The sensor pulse and iref are ideal sources, because both stand outside the
channel. Every row is run at the five corners of the locked limits, listed
below, unless it names fewer.

.. list-table:: Corners
   :header-rows: 1

   * - Corner
     - MOS
     - vdd (V)
     - Temperature (C)
     - rppd, cap_cmim, HBT
   * - tt
     - tt
     - 1.20
     - 27
     - typical
   * - ss_cold
     - ss
     - 1.08
     - -40
     - wcs
   * - ss_hot
     - ss
     - 1.08
     - 125
     - wcs
   * - ff_cold
     - ff
     - 1.32
     - -40
     - bcs
   * - ff_hot
     - ff
     - 1.32
     - 125
     - bcs

The function row is also run with fast devices at 125 C and 1.08 V with bcs
passives (function_fast_low), a crossing outside the five corners.

4. Threshold codes
------------------

The code on thr3 to thr0 sets vtarget in steps of 8.4 mV above vtrip. The
firing charge is the step times the code over the chain gain, plus the
dynamic part that the output inverter needs, so one code is about
0.20 fC. Code 5 is the 1.3 fC setting. The table gives the firing charge
at tt and 27 C without mismatch. Codes 5 and 15 are the dcshift bench's
figures (1.22 and 3.25 fC, ``signoff run``, extracted), and the other
codes are drawn on the straight line through them, not measured; codes
0 and 1 fire well below this line. At -40 and 125 C code 5 fires at
1.32 and 1.31 fC on average over mismatch (section 6).

.. list-table:: Threshold codes (tt, 27 C, extracted)
   :header-rows: 1

   * - Code
     - thr3 to thr0
     - Firing charge (fC)
   * - 0
     - 0000
     - 0.20, for baseline scans
   * - 1
     - 0001
     - 0.41
   * - 2
     - 0010
     - 0.61
   * - 3
     - 0011
     - 0.81
   * - 4
     - 0100
     - 1.02
   * - 5
     - 0101
     - 1.22
   * - 6
     - 0110
     - 1.42
   * - 7
     - 0111
     - 1.63
   * - 8
     - 1000
     - 1.83
   * - 9
     - 1001
     - 2.03
   * - 10
     - 1010
     - 2.24
   * - 11
     - 1011
     - 2.44
   * - 12
     - 1100
     - 2.64
   * - 13
     - 1101
     - 2.84
   * - 14
     - 1110
     - 3.05
   * - 15
     - 1111
     - 3.25

The channel benches run codes 5 and 15 only. The firing charge measured at
code 5 over the corners and with mismatch is in sections 5 and 6.

5. Results
----------

The figure shows the channel's response at code 5.

.. figure:: waveforms.png
   :width: 90 %

   tia_out and s2 on pulses of 2.5, 15 and 100 fC at code 5 (waveforms
   bench of benches/plots.toml, tt, extracted core; ``make plots``).

The table gives every row of the locked limits and of the channel's own
sign-off configuration at its worst corner, with the range over the five
corners unless the row names fewer. The schematic column comes from
``signoff sim signoff/pewtick.toml --schematic`` over every bench, with
estimated wire loads between the cells. The extracted column comes from the
whole ``signoff run signoff/pewtick.toml`` that CI makes, in which the TIA,
stage 1 and the servo are simulated from their extracted layouts
(capacitance only) and the other cells from their schematics. Note that
signoff's report labels every figure of the extracted run ``schematic``,
while its netlists show the extracted cells. Both runs are of the present
cells. The whole run was made before the benches gained the 1 Tohm node
shunt of benches/channel.inc and before the model's refit for the rebuilt
stage 2, so the model rows' extracted figures come from
``signoff sim signoff/pewtick.toml model`` on the present model.

.. list-table:: Channel results
   :header-rows: 1
   :widths: 24 12 24 24 16

   * - Row
     - Limit
     - Schematic
     - Extracted
     - Bench
   * - missed or extra events, 0.8 to 100 fC, code 5, tt (function_tt)
     - 0
     - 0
     - 0
     - function
   * - missed or extra events, code 5, every corner (function)
     - 0
     - 0 at every corner
     - 0 at every corner
     - function
   * - missed or extra events, code 15 (function_code15)
     - 0
     - 0 at every corner
     - 0 at every corner
     - function at code 15
   * - missed or extra events, ff, 125 C, 1.08 V (function_fast_low)
     - 0
     - 0
     - 0
     - function at ff_hot, 1.08 V
   * - leading-edge jitter at 15 fC (jitter)
     - 30 ps
     - 25.4 to 32.2 ps, worst at ff_cold, not met
     - 26.9 to 34.2 ps, worst at ff_cold, not met
     - jitter
   * - firing charge at code 5, mean and 3 sigma of 30 samples (threshold)
     - 1.0 to 1.6 fC
     - 1.02 to 1.56 at -40 C, 1.07 to 1.40 at 125 C
     - 1.08 to 1.56 at -40 C, 1.11 to 1.50 at 125 C; the mismatch run
       is at tt only, and with mismatch the row fails at ff_cold
     - threshold, tt
   * - firing charge at code 5 without mismatch (threshold_corners)
     - 1.11 to 1.49 fC
     - 1.16 to 1.54 fC, worst at ff_cold, not met
     - 1.22 to 1.59 fC, worst at ff_cold, not met
     - dcshift
   * - threshold shift with 1 uA of DC input (dc_shift)
     - 0.2 fC
     - 0.010 to 0.018 fC, worst at ss_hot
     - 0.010 to 0.019 fC, worst at ss_hot
     - dcshift
   * - baseline error 25 ns after 100 fC (recovery)
     - 0.2 fC
     - 0.006 to 0.132 fC, worst at ff_hot
     - 0.014 to 0.145 fC, worst at ff_hot
     - recovery
   * - TIA loop phase margin (tia_phase_margin)
     - 50 deg
     - 71.1 to 77.7 deg, worst at ss_cold
     - 70.2 to 77.9 deg, worst at ss_cold
     - loop
   * - TIA replica loop phase margin (replica_phase_margin)
     - 50 deg
     - 69.1 to 75.8 deg, worst at ff_hot
     - 67.3 to 70.7 deg, worst at ff_hot
     - loop
   * - servo loop phase margin (servo_phase_margin)
     - 60 deg
     - 77.4 to 80.7 deg, worst at ff_hot
     - 75.5 to 79.2 deg, worst at ff_hot
     - loop
   * - stage 2 common-mode loop phase margin (cm_phase_margin)
     - 60 deg
     - 88.6 to 90.3 deg, worst at ff_cold
     - 88.6 to 90.2 deg, worst at ff_cold
     - loop
   * - start-up to 1 mV of the settled TIA output (startup)
     - 50 us
     - 13.2 to 31.7 us, worst at ss_cold
     - 13.1 to 31.7 us, worst at ss_cold
     - startup
   * - s2 against vtarget after start-up (startup_target)
     - 10 mV
     - 0.08 to 1.38 mV, worst at ss_cold
     - 0.08 to 1.38 mV, worst at ss_cold
     - startup
   * - events wrong on a 2.5 fC pulse after start-up (startup_fires)
     - 0
     - 0 at every corner
     - 0 at every corner
     - startup
   * - core current after start-up (startup_core)
     - 2.5 to 10 uA
     - 3.43 to 6.99 uA
     - 3.43 to 6.99 uA
     - startup
   * - power at 1.2 V and 27 C (power)
     - 2.4 mW
     - 1.929 mW
     - 1.929 mW
     - power, tt
   * - leading-edge delay at 15 fC, model against transistors (model_delay)
     - 30 ps
     - 3.2 to 5.9 ps, worst at ss_hot
     - 2.3 to 7.6 ps, worst at tt
     - model
   * - model's firing charge at code 5 (model_firing)
     - 1.11 to 1.49 fC
     - 1.15 to 1.54 fC, worst at ff_cold, not met
     - 1.21 to 1.58 fC, worst at ff_cold, not met
     - model
   * - model's firing charge at code 5, tt (model_firing_tt)
     - 1.11 to 1.49 fC
     - 1.15 fC
     - 1.21 fC
     - model, tt

The stretch rows (jitter_stretch at 15 ps and threshold_stretch at 1.15
to 1.45 fC) are printed and gate nothing, and neither is met. The rows not
met are listed with their reasons in section 13.

Each drawn cell has its own sign-off configuration with one row on the cell
alone, run at the five corners from its extracted layout. Stage 1's row is
also run at ff, 125 C and 1.08 V with bcs passives. The table gives the
figures of those runs, each of which ends SIGNOFF PASS.

.. list-table:: Rows of the drawn cells (extracted)
   :header-rows: 1

   * - Cell
     - Row
     - Limit
     - Figure
   * - tia
     - open-loop gain A0 with its real loads (a0)
     - at least 20
     - 28.8 to 32.1
   * - disc_stage1
     - low-frequency differential gain A1 (a1)
     - at least 10
     - 10.27 to 12.20, six corners
   * - servo
     - source current at 0.75 V with s2 above vtarget (source)
     - at least 2 uA
     - 3.9 to 18.6 uA

These rows have no schematic figure, because a drawn cell's sign-off
simulates its extracted layout.

Over the five corners a 1 fC pulse gives Gq x A1 x A2 of 32.7 to
48.5 mV/fC (recovery bench, schematic), lowest at ff_cold, where the
pulse's A2 is 0.84 against 1.10 at tt, and highest at ff_hot.

6. Threshold over temperature and mismatch
------------------------------------------

Without mismatch the firing charge at code 5 follows the chain gain, Vp
and the dynamic part, which runs from 0.16 to 0.37 fC over the corners
(dcshift, schematic). The table gives the dcshift bench's figures from the
schematic run of section 5 and from the extracted run.

.. list-table:: Firing charge at code 5 without mismatch (dcshift)
   :header-rows: 1

   * - Corner
     - Schematic (fC)
     - Extracted (fC)
   * - tt
     - 1.16
     - 1.22
   * - ss_cold
     - 1.40
     - 1.47
   * - ss_hot
     - 1.33
     - 1.41
   * - ff_cold
     - 1.54
     - 1.59
   * - ff_hot
     - 1.22
     - 1.30

On the schematic the dcshift bench at tt gives 1.27 fC at -40 C, 1.16 fC
at 27 C and 1.23 fC at 125 C. The ladder takes three tenths of its current
from the constant-gm core, so Vp falls at -40 C with the chain gain, and
the step centres the two temperature ends of the threshold row.

The mismatch row is run with 30 fixed-seed samples at tt at both ends of
the temperature range. ``make servo-removed`` runs the same bench on the
channel and on a copy of the channel top with the servo removed, in which
stage 1 compares tia_out with a fixed level above vref_bl, centred to fire
at 1.19 fC at tt and 27 C without mismatch. Both runs take the same seeds
and the drawn cells extracted. The copy has no servo devices, so a seed
does not give its other devices the same draws as in the channel. The
table gives the run's figures, from the present cells before the benches
gained the 1 Tohm node shunt.

.. list-table:: Firing charge at code 5 with and without the servo (make servo-removed, tt, extracted, 30 samples)
   :header-rows: 1

   * - Temperature
     - Servo
     - Samples that fire
     - Mean (fC)
     - 3 sigma (fC)
     - s2 at rest, sigma (mV)
   * - -40 C
     - present
     - 30 of 30
     - 1.317
     - 0.239
     - 1.3
   * - -40 C
     - removed
     - 16 of 30
     - 1.88
     - 3.06
     - 69.6
   * - 125 C
     - present
     - 30 of 30
     - 1.305
     - 0.195
     - 1.4
   * - 125 C
     - removed
     - 21 of 30
     - 2.71
     - 3.57
     - 90.2

Without the servo, 14 samples at -40 C and 9 at 125 C either fire with no
pulse, because their offsets put s2 below vtrip, or do not fire within the
search. The copy's 3 sigma is taken over the samples that fire and
understates its spread. The rest level of s2 covers every sample, and the
servo cuts its sigma by a factor of 54 to 65. ``make servo-removed`` exits
1 and lists the samples without a firing charge.

.. figure:: threshold_histograms.png
   :width: 90 %

   Firing charge at code 5 over 30 samples at -40 and 125 C, with and
   without the servo (``make servo-removed``, tt, extracted).

``make mismatch-split`` runs the threshold bench at tt at -40 and 125 C
with 20 samples and mismatch on one block at a time. The table gives the
sigma of the firing charge for each variant at -40 C, from a run on the
rebuilt stage 2 before the bias cell was enlarged and the ladder took its
share of the core current (design notes 3.6, 4.2 and 7.1).

.. list-table:: Threshold sigma by block (make mismatch-split, tt, -40 C, schematic, 20 samples)
   :header-rows: 1

   * - Mismatch on
     - Sigma (fC)
   * - tia
     - 0.014
   * - disc_stage1
     - 0.040
   * - disc_stage2
     - 0.049
   * - servo
     - 0.033
   * - ladder
     - 0.009
   * - bias
     - 0.075
   * - MOS alone
     - 0.096
   * - rppd and cap_cmim alone
     - 0.010

The bias cell led, through the chain gain: its mirrors from the
constant-gm core to the TIA spread s2's response per fC by 4.5 %. On the
present cells the bias variant alone gives 0.035 fC and 2.8 %. Stage 2's
share is mostly its dynamic part, from the output inverter against its
replica.

7. Jitter against charge
------------------------

The jitter is the integrated .noise at s2 divided by the slope of s2 where
it crosses vtrip.

.. figure:: jitter_charge.png
   :width: 90 %

   Leading-edge jitter against pulse charge at code 5 (jitter_charge bench
   of benches/plots.toml, tt, extracted core; ``make plots``).

The table gives the figures of that run, made on the present cells before
the benches gained the 1 Tohm node shunt. The noise at s2 is 6.40 mV rms at
every charge, so the jitter falls with the slope, which stops growing near
360 mV/ns above 60 fC. At 15 fC the figure equals the jitter bench's own
at tt.

.. list-table:: Jitter against charge (tt, extracted core)
   :header-rows: 1

   * - Charge (fC)
     - Jitter (ps)
     - Slope at s2 (mV/ns)
   * - 2.5
     - 95.6
     - 67
   * - 5
     - 51.9
     - 123
   * - 10
     - 35.2
     - 182
   * - 15
     - 29.6
     - 216
   * - 30
     - 23.5
     - 272
   * - 60
     - 19.8
     - 323
   * - 100
     - 17.9
     - 357

8. Charge scan and walk correction
----------------------------------

``make scan`` runs the model bench at tt, ss_hot and ff_cold for each
corner's own parameters, then scans the model over 32 charges from 2.5 to
100 fC, evenly spaced on a logarithmic scale. For each charge it records
the time of arrival (TOA, from the start of the current pulse to out's
rising edge) and the time over threshold (TOT, out's width). The walk
correction fits TOA against TOT with a third-order polynomial in TOT by
least squares over the scan, the form of the time-walk correction in
"Characterization of the CMS Endcap Timing Layer readout chip prototype
with charge injection", section 3.6. The residual is TOA less that fit.

.. figure:: scan_walk.png
   :width: 90 %

   TOA and TOT against charge from the model at three corners, with the
   transistor channel at tt (``make scan``, ``make plots``).

.. figure:: scan_residual.png
   :width: 90 %

   TOA after walk correction from TOT (``make scan``, ``make plots``).

The table gives the scan's figures (model, parameters from the extracted
core).

.. list-table:: Charge scan of the model, 2.5 to 100 fC
   :header-rows: 1

   * - Corner
     - TOA (ps)
     - TOT (ns)
     - Residual, rms (ps)
     - Residual, largest (ps)
   * - tt
     - 2167 to 923
     - 4.71 to 8.54
     - 24.0
     - 59.5
   * - ss_hot
     - 2589 to 1080
     - 5.06 to 10.90
     - 17.9
     - 48.0
   * - ff_cold
     - 2248 to 908
     - 3.37 to 7.59
     - 19.5
     - 58.5

TOA falls by 1.2 ns over the range at tt, and the correction leaves 24 ps
rms. The residual is largest at the ends, where the TIA nears its floor
and at 100 fC clips, so the cubic must map a small TOT step to a large TOA
step. A finer correction (a table of TOA against TOT, or a cubic over a
narrower range) would leave less.

The scan is checked against the transistor channel at three charges at tt
(waveforms bench of benches/plots.toml, extracted core). The model's TOA
is 28 ps early at 2.5 fC, 9 ps late at 15 fC and 49 ps early at 100 fC,
where the transistors' TIA leaves its floor more slowly than the model's
clipped amplifier. Its TOT is 0.26 ns long at 2.5 fC and within 0.1 ns at
15 and 100 fC. Both runs are of the present cells, made before the benches
gained the 1 Tohm node shunt.

.. list-table:: Model against transistors at tt
   :header-rows: 1

   * - Charge (fC)
     - TOA, model (ps)
     - TOA, transistors (ps)
     - TOT, model (ns)
     - TOT, transistors (ns)
   * - 2.5
     - 2167
     - 2195
     - 4.71
     - 4.45
   * - 15
     - 1322
     - 1313
     - 7.08
     - 7.18
   * - 100
     - 923
     - 972
     - 8.54
     - 8.61

9. Layout of the drawn core
---------------------------

The TIA, stage 1 and the servo are drawn, each by one Magic Tcl script that
places the kit's device generators (sg13_lv_nmos, sg13_lv_pmos, rppd,
cap_cmim) and wires them, with a label on metal for every port. The matched
groups are placed in common-centroid form, as the table gives.

.. list-table:: Drawn cells
   :header-rows: 1
   :widths: 16 54 15 15

   * - Cell
     - Common-centroid groups
     - DRC
     - LVS
   * - tia
     - input device with the replica's finger in the middle, and the level
       shift sink mirror with the replica's sink on the centre line
     - 0 errors
     - match
   * - disc_stage1
     - input pair ABBA, cascodes ABBA over the pair, loads ABBA
     - 0 errors
     - match
   * - servo
     - OTA pair cross-coupled in two mirrored rows, mirror load ABBA,
       sink reference and sink resistor bars interleaved R R S S R R
     - 0 errors
     - match

The DRC and LVS results come from each cell's own sign-off run. Extraction
is capacitance only, and the drawn cells replace their schematics in every
channel bench of the sign-off run, without their estimated wire loads.
Most of the 46 fF on the TIA output is coupling between the metal1 stripes
of the 40-finger cascodes, which the generator fixes. In the servo, s2 runs
behind vdd on its own trunk, which holds its coupling into the output
source's degeneration node to 0.06 fF. Magic's cap_cmim generator stops at
30 um, so the servo's 6 pF integrator and 2 pF sink filter are drawn, and
written in the schematic, as nine and four equal units.

.. figure:: tia.png
   :width: 80 %

   Drawn TIA (``make layout-png`` from the GDS of ``make layout``).

.. figure:: disc_stage1.png
   :width: 80 %

   Drawn first discriminator stage (``make layout-png``).

.. figure:: servo.png
   :width: 80 %

   Drawn baseline servo (``make layout-png``).

10. Real-number model
---------------------

The channel has a real-number SystemVerilog model in model/, one module a
block, run in Icarus with a step of 1 ps. Its equations are the following.

* TIA: an amplifier of open-loop gain A0 and pole tau, closed by Rf around
  the input node Cin, which holds the sensor. The output clips at the
  floor that a 100 fC pulse reaches. The charge gain Gq follows from these.
* Stage 1 and stage 2: gains A1 and A2, each with one pole tau_d, limited
  at the swings swing1 and swing2. s2 rests at vtarget, where stage 2's
  common-mode loop holds it with the pair balanced.
* Output: out is asserted t_rise after s2 falls v_over below vtrip and
  released t_fall after it returns, and is high for at least t_min. The
  delay's dependence on overdrive comes from the two stage poles.
* Servo: vc integrates s2 against vtarget at k_int, no faster than its
  slew, and drives gm_out times vc into ``in``, up to its largest output.
* Ladder: vtarget is vtrip plus Vp_zero plus Vp_step a code.

The model bench (``model`` in signoff/pewtick.toml, benches/model.tcl) runs
at every corner. It simulates the blocks through the corner's header and
the configured cells (the drawn ones extracted), fits the parameters, runs
the model and the transistor channel on the 15 fC bench pulse, and prints
the difference in leading-edge delay. It also prints every fitted parameter
and the model's firing charge at code 5. The table gives its figures from
``signoff sim signoff/pewtick.toml model -j 5`` with the core extracted, on
the present cells before the benches gained the 1 Tohm node shunt.

.. list-table:: Model bench, extracted core
   :header-rows: 1

   * - Corner
     - Gq (mV/fC)
     - A0
     - A1
     - A2
     - tau_d (ps)
     - Delay, model (ps)
     - Delay, transistors (ps)
     - Difference (ps)
     - Firing charge, model (fC)
   * - tt
     - 4.41
     - 32.1
     - 11.15
     - 1.40
     - 774
     - 1319
     - 1311
     - 7.6
     - 1.21
   * - ss_cold
     - 4.21
     - 29.6
     - 10.69
     - 1.31
     - 1033
     - 1598
     - 1592
     - 6.0
     - 1.45
   * - ss_hot
     - 4.07
     - 29.7
     - 10.94
     - 1.44
     - 948
     - 1541
     - 1534
     - 6.9
     - 1.38
   * - ff_cold
     - 4.36
     - 32.0
     - 10.68
     - 1.05
     - 670
     - 1308
     - 1310
     - 2.3
     - 1.58
   * - ff_hot
     - 3.46
     - 27.9
     - 12.10
     - 1.51
     - 757
     - 1186
     - 1182
     - 3.9
     - 1.37

The model fires within 0.01 fC of the discriminator run's own firing
charge at tt, because the fit sets v_over from it. The row model_firing
holds the model's firing charge inside the threshold_corners window of
1.11 to 1.49 fC at every corner, and misses at ff_cold alone, where the
transistors fire at 1.59 fC (dcshift, extracted). model_firing_tt holds it
at tt and carries the feedback-resistor fault. Section 11 of the design
notes gives the source of every parameter.

11. Logic
---------

The channel has no synthesised logic. The threshold code comes from pins
and the servo is continuous-time, so the specification's logic items (a
self-checking bench, a reset test in Icarus, the OpenROAD flow and a fault
in logic) have nothing to apply to, and none of them is run.

12. Planted faults
------------------

Each planted fault is a patch applied to a copy of the project by the
sign-off run of the configuration that names it. The table gives the three
faults, the check that must catch each and its figure.

.. list-table:: Planted faults
   :header-rows: 1
   :widths: 40 25 35

   * - Fault
     - Caught by
     - Figure
   * - servo OTA inputs swapped, in the schematic and in the layout script
       alike, so that LVS still matches and the servo rails
     - function_tt
     - 7 errors against 0 (function bench, tt, servo extracted)
   * - the metal2 strap from stage 1's input pair sources to the tail trunk
       left out of the layout script
     - LVS of disc_stage1
     - LVS mismatch
   * - TIA feedback resistor drawn 23 um long instead of 46 um, in the
       schematic and in the layout script alike
     - model_firing_tt
     - Gq 3.41 against 4.49 mV/fC and a firing charge of 1.99 fC against
       1.29 fC at tt, model 13.6 ps from the transistors (model bench on a
       patched copy, extracted, before the bias cell and the ladder were
       last changed). model_firing, over every corner, misses at ff_cold
       without the fault, so the fault is counted at tt.

13. What is open
----------------

The rows below are not met. CI prints each from the pending list. Each row
has three or more recorded attempts and the analysis in the design notes,
so it stands as unmet with its best figure. The table gives the best
figure and the section of the design notes that records the attempts.

.. list-table:: Rows not met
   :header-rows: 1
   :widths: 20 55 25

   * - Row
     - Best figure and reason
     - Attempts
   * - jitter
     - 26.9 to 34.2 ps extracted against 30 ps, worst at ff_cold, where
       stage 1's outputs rest near 1.1 V and leave stage 2's pair 0.15 V,
       so the slope at s2 is lowest there.
     - 8.2
   * - threshold_corners
     - 1.22 to 1.59 fC extracted against 1.11 to 1.49 fC, worst at
       ff_cold. The static part alone takes 0.31 to 0.40 fC of the
       0.38 fC window over the corners, and the dynamic part spreads
       0.17 to 0.38 fC with the output inverter's gm. With mismatch the
       threshold row fails at ff_cold, where the spread alone is over the
       0.3 fC row, so centring the firing charge cannot meet it there.
     - 8.1
   * - model_firing
     - the model fires at 1.21 to 1.58 fC, out of the window at ff_cold,
       where the transistors fire at 1.59 fC. model_firing_tt carries the
       feedback-resistor fault meanwhile.
     - 8.1 and 11.3
   * - chain_gain_corners
     - A2 is 11 % low at ff_cold and 5 % low at -40 C, and Gq 16 % low at
       ff_hot, against the plan's 3 % for each gain.
     - 1.13 and 8.5
   * - stage2_slew_budget
     - stage 2's slew is 0.44 to 1.27 V/ns and R2 x C(s2) 0.21 to
       0.43 ns against the plan's 0.6 V/ns and 0.25 ns.
     - 2.17 and 8.5
   * - dynamic_part_spread
     - the dynamic part spreads 0.17 to 0.38 fC over the corners against
       the plan's 0.02 fC.
     - 2.13 and 2.15
   * - inverter_match_area
     - the output inverter's NMOS has 1.8 um2 against the plan's 8 um2.
     - 2.15
   * - tia_baseline_fast
     - the TIA input rests at 0.374 V at ff_hot and 0.354 to 0.410 V at
       the fast crossings against the plan's 0.45 V floor. Every row holds
       there.
     - 8.4
   * - vtrip_window_slow_high
     - vtrip spans 0.507 to 0.662 V against the plan's 0.50 to 0.60 V,
       above it at 1.32 V. s2 and the ladder keep their headroom.
     - 8.4
   * - stage1_gain_ceiling
     - A1 reaches 12.20 at ff_hot extracted against the plan's 12. The
       specification's 10 holds everywhere.
     - 8.4
   * - servo_offset
     - block_servo's systematic offset is 0.05 to 3.04 mV against the
       plan's 1 mV. It is divided by A1 at the threshold.
     - 8.4
   * - servo_noise_budget
     - block_servo's output noise is 1.25 to 1.85 pA/sqrt(Hz) at 1 MHz
       against the plan's 1. The servo's share of the noise power at s2 is
       7 to 9 %, inside the 10 % allowed.
     - 8.4

The rows from chain_gain_corners on are budgets of the channel plan rather
than limits of the specification, taken from the block benches on the
schematic unless the table says extracted.
