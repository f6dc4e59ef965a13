* ----------------------------------------------------------------------
* tia.spice    Shunt-feedback transimpedance amplifier
* ----------------------------------------------------------------------

.subckt tia in out fb vref_bl rep rfb ib vdd vss

* ----------------------------------------------------------------------
* Load gate
* ----------------------------------------------------------------------
* one finger of the load at 20 uA, sets the 1:40 load mirror
xpb     ib       ib       vdd      vdd  sg13_lv_pmos w=7.5u  l=0.5u  ng=1
* load gate filter
* The bias cell's own noise reaches the output through the load mirror,
* so the load gates sit behind an RC of about 100 ns.
* about 50 kOhm, 96 um drawn as two series bars of 48 um
xrpg_1  ib       pg_fold  vss           rppd         w=0.5u  l=48u   b=0
xrpg_2  pg_fold  pg       vss           rppd         w=0.5u  l=48u   b=0
* 1.9 pF to vdd
xcib    pg       vdd                    cap_cmim     w=36u   l=36u

* ----------------------------------------------------------------------
* NMOS cascode gate
* ----------------------------------------------------------------------
* same finger as the load reference, 20 uA
xpc     cb       pg       vdd      vdd  sg13_lv_pmos w=7.5u  l=0.5u  ng=1
* one cascode finger, so its Vgs matches the cascode's
xncb    cb       cb       xc       vss  sg13_lv_nmos w=2.4u  l=0.4u  ng=1
* 20 uA into about 9 kOhm holds the input drain near 0.18 to 0.23 V
xrcb    xc       vss      vss           rppd         w=0.5u  l=17u   b=0
* 1.9 pF holds the cascode gate still up to the loop crossover
xccb    cb       vss                    cap_cmim     w=36u   l=36u

* ----------------------------------------------------------------------
* PMOS cascode gate
* ----------------------------------------------------------------------
* copy of the NMOS cascode reference, sinks 20 uA
xncp    cbp      cb       xcp      vss  sg13_lv_nmos w=2.4u  l=0.4u  ng=1
* equal to xrcb
xrcp    xcp      vss      vss           rppd         w=0.5u  l=17u   b=0
* about 19 kOhm at 20 uA sets the load's drain voltage near 0.3 V at tt
xrbp    vdd      cpm      vss           rppd         w=0.5u  l=36u   b=0
* one cascode finger at the load current density
xpcd    cbp      cbp      cpm      vdd  sg13_lv_pmos w=3.75u l=0.25u ng=1
* 1 pF to vdd
xccp    cbp      vdd                    cap_cmim     w=26u   l=26u

* ----------------------------------------------------------------------
* Input level shift
* ----------------------------------------------------------------------
* A sink of about 7 uA from the input lifts the output rest level through
* Rf, which stage 1's tail needs, and follows the bias current with T.
* same finger as the load reference, 20 uA into the sink diode
xps     sg       pg       vdd      vdd  sg13_lv_pmos w=7.5u  l=0.5u  ng=1
* twelve long units, strong inversion for low noise
xnsd    sg       sg       vss      vss  sg13_lv_nmos w=6u    l=4u    ng=12
* four units, 6.7 uA out of the input
xns     in       sg       vss      vss  sg13_lv_nmos w=2u    l=4u    ng=4
* one unit, the replica's quarter share
xnsr    gr       sg       vss      vss  sg13_lv_nmos w=0.5u  l=4u    ng=1
* 0.94 pF puts the sink noise corner near 10 MHz
xcsg    sg       vss                    cap_cmim     w=25u   l=25u

* ----------------------------------------------------------------------
* Amplifier
* ----------------------------------------------------------------------
* forty 6 um fingers near weak inversion; one more forms the replica
xn1     x        in       vss      vss  sg13_lv_nmos w=240u  l=0.13u ng=40
* long cascode, so the NMOS side stays well above RL || Rf when hot
xn2     out      cb       x        vss  sg13_lv_nmos w=96u   l=0.4u  ng=40
* load, wide for 0.2 V of drain voltage at 800 uA
xp1     casp     pg       vdd      vdd  sg13_lv_pmos w=300u  l=0.5u  ng=40
* load cascode
xp2     out      cbp      casp     vdd  sg13_lv_pmos w=150u  l=0.25u ng=40
* about 12 kOhm feedback
xrf     fb       in       vss           rppd         w=1u    l=46u   b=0

* open-loop gain
* The divider is RL, about 4.6 kOhm to a level near the output's rest,
* so A0 is gm1 x (RL || Rf), a ratio of rppd through the constant-gm core.
* 9.1 kOhm to vdd
xrlu    vdd      out      vss           rppd         w=1u    l=35u   b=0
* 9.1 kOhm to vss
xrld    out      vss      vss           rppd         w=1u    l=35u   b=0

* ----------------------------------------------------------------------
* Baseline replica
* ----------------------------------------------------------------------
* The replica runs at 1/40 of the amplifier current with its gate tied to
* its output through 4 Rf, which carries a quarter of the shift current.

* one finger of the input device
xn1r    xr       gr       vss      vss  sg13_lv_nmos w=6u    l=0.13u ng=1
* one finger of the cascode
xn2r    rep      cb       xr       vss  sg13_lv_nmos w=2.4u  l=0.4u  ng=1
* one finger of the load
xp1r    caspr    pg       vdd      vdd  sg13_lv_pmos w=7.5u  l=0.5u  ng=1
* one finger of the load cascode
xp2r    rep      cbp      caspr    vdd  sg13_lv_pmos w=3.75u l=0.25u ng=1
* four times Rf, 92 um drawn as two series bars of 46 um
xrfr_1  rfb      gr_fold  vss           rppd         w=0.5u  l=46u   b=0
xrfr_2  gr_fold  gr       vss           rppd         w=0.5u  l=46u   b=0
* dominant pole of the replica loop
xcrep   rep      vss                    cap_cmim     w=20u   l=20u

* reference filter
* vref_bl only follows temperature, so it sits behind an RC of about 135 ns
* to keep the replica's own noise off the comparison.
* about 100 kOhm, 192 um drawn as four series bars of 48 um
xrbl_1  rep      bl_fold1 vss           rppd         w=0.5u  l=48u   b=0
xrbl_2  bl_fold1 bl_fold2 vss           rppd         w=0.5u  l=48u   b=0
xrbl_3  bl_fold2 bl_fold3 vss           rppd         w=0.5u  l=48u   b=0
xrbl_4  bl_fold3 vref_bl  vss           rppd         w=0.5u  l=48u   b=0
* 1.35 pF
xcd     vref_bl  vss                    cap_cmim     w=30u   l=30u

.ends tia
