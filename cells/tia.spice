* ----------------------------------------------------------------------
* tia.spice    Shunt-feedback transimpedance amplifier
* ----------------------------------------------------------------------

.subckt tia in out fb vref_bl ib vdd vss

* ----------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------
* one finger of the load at 20 uA, sets the 1:40 load mirror
xpb     ib       ib       vdd      vdd  sg13_lv_pmos w=2.5u  l=0.7u  ng=1
* same finger, copies 20 uA into the cascode bias
xpc     cb       pg       vdd      vdd  sg13_lv_pmos w=2.5u  l=0.7u  ng=1
* 1/40 of the cascode, so its Vgs matches the cascode's
xncb    cb       cb       xc       vss  sg13_lv_nmos w=1.2u  l=0.2u  ng=1
* 20 uA into about 11 kOhm holds the input device drain near 0.23 V
xrcb    xc       vss      vss           rppd         w=0.5u  l=22u
* 1.9 pF holds the cascode gate still up to the loop crossover
xccb    cb       vss                    cap_cmim     w=36u   l=36u
* load gate filter
* The bias cell's own noise reached the output through the load mirror
* and was 5 mV rms of the 13 mV at s2, so the load gates sit behind an
* RC of about 100 ns; the servo takes out what is left below 200 kHz.
* about 50 kOhm
xrpg    ib       pg       vss           rppd         w=0.5u  l=96u
* 1.9 pF to vdd, with the resistor a corner near 1.7 MHz
xcib    pg       vdd                    cap_cmim     w=36u   l=36u

* ----------------------------------------------------------------------
* Output level shift
* ----------------------------------------------------------------------
* A fixed sink of 10 uA from the input raises the output rest level by
* about 0.1 V through Rf, which the cascode needs at 125 C. It follows
* the bias current, so the shift is largest in the fast hot corner, where
* the input drain sits highest.

* same finger as the reference, copies 20 uA into the sink diode
xps     sg       pg       vdd      vdd  sg13_lv_pmos w=2.5u  l=0.7u  ng=1
* sixteen long units at 1.25 uA, strong inversion for low noise
xnsd    sg       sg       vss      vss  sg13_lv_nmos w=8u    l=4u    ng=16
* eight units, 10 uA out of the input
xns     in       sg       vss      vss  sg13_lv_nmos w=4u    l=4u    ng=8
* one unit, the replica's 1/8 share
xnsr    gr       sg       vss      vss  sg13_lv_nmos w=0.5u  l=4u    ng=1
* 0.94 pF puts the sink noise corner near 10 MHz
xcsg    sg       vss                    cap_cmim     w=25u   l=25u

* ----------------------------------------------------------------------
* Amplifier
* ----------------------------------------------------------------------
* short channel keeps Vgs above 0.45 V in the slow hot corner at 10 mS
xn1     x        in       vss      vss  sg13_lv_nmos w=96u   l=0.15u ng=8
* narrow enough to keep the output node near 0.05 pF of its own
xn2     out      cb       x        vss  sg13_lv_nmos w=48u   l=0.2u  ng=8
* 40 fingers of the reference, long enough to hold A0 near 30 when hot
xp1     out      pg       vdd      vdd  sg13_lv_pmos w=100u  l=0.7u  ng=40
* about 12 kOhm, for Gq near 4.5 mV/fC with stage 1 on the output
xrf     fb       in       vss           rppd         w=1u    l=46u
* smallest cmim, a few fF across the feedback resistor
xcf     fb       in                     cap_cmim     w=1u    l=1u

* ----------------------------------------------------------------------
* Output damping
* ----------------------------------------------------------------------
* Stage 1 puts about 0.25 pF on the output, which leaves 42 deg of loop
* phase margin in the fast cold corner. The RC lowers the output
* resistance above 12 MHz only, so the DC gain and the baseline stay.

* about 13 kOhm, sets the damping near 0.55 in the fast cold corner
xrs     out      snub     vss           rppd         w=1u    l=50u
* 1 pF, corner near 12 MHz, well below the loop crossover
xcs     snub     vss                    cap_cmim     w=26u   l=26u

* ----------------------------------------------------------------------
* Baseline replica
* ----------------------------------------------------------------------
* The replica runs at 1/8 of the amplifier current with its gate tied to
* its output through 8 Rf, so vref_bl carries the same level shift.

* one finger of the input device, matched to it
xn1r    xr       gr       vss      vss  sg13_lv_nmos w=12u   l=0.15u ng=1
* one finger of the cascode
xn2r    rep      cb       xr       vss  sg13_lv_nmos w=6u    l=0.2u  ng=1
* five fingers of the load
xp1r    rep      pg       vdd      vdd  sg13_lv_pmos w=12.5u l=0.7u  ng=5
* eight times Rf at the same width, carries the 1/8 shift current
xrfr    rep      gr       vss           rppd         w=1u    l=368u

* reference filter
* The replica has almost no capacitance at its gate, so it amplifies the
* noise of its own sink and resistor over the whole signal band, which
* was 8.6 mV rms of the 13 mV at s2. vref_bl only needs to follow the
* temperature, so it sits behind an RC of about 135 ns.
* about 100 kOhm
xrbl    rep      vref_bl  vss           rppd         w=0.5u  l=192u
* 1.35 pF, with the resistor a corner near 1.2 MHz
xcd     vref_bl  vss                    cap_cmim     w=30u   l=30u

.ends tia
