Pewtick model TIA run

* ----------------------------------------------------------------------
* model_tia.sp    TIA pulse response and gain for the model
* ----------------------------------------------------------------------

.options method=gear reltol=1e-4 noinit

* ----------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------
vsupply  vdd  0  {vdd}
vground  vss  0  0
iref     vdd  iref  10u
xbias    iref  ib_tia  ib_s1  ib_s2  ib_srv  ibn  ibp  vdd  vss  bias

* unused bias outputs into diodes like their own loads
xdio_s2  ib_s2  ib_s2  vss  vss  sg13_lv_nmos w=10u l=1u ng=2
xdio_n   ibn    ibn    vss  vss  sg13_lv_nmos w=5u  l=1u ng=2
xdio_p   ibp    ibp    vdd  vdd  sg13_lv_pmos w=32u l=4u ng=8

* ----------------------------------------------------------------------
* Amplifier, stage 1 on its output, servo at rest
* ----------------------------------------------------------------------
xtia     in  tia_out  tia_out  vref_bl  rep  rep  ib_tia  vdd  vss  tia
csensor  in  vss  3.5p
xs1      tia_out  vref_bl  s1p  s1n  ib_s1  vdd  vss  disc_stage1

* The servo's inputs are held level, so its output current is what the
* channel sees at rest.
vs2      s2      vss  0.65
vtarget  target  vss  0.65
xsrv     s2  target  vc  in  ib_srv  vdd  vss  servo

* In the channel the servo holds s2 at vtarget, where stage 2's pair is
* balanced, so stage 1 rests at balance too and the TIA output at
* vref_bl. This source adds the current that takes it there, found below.
irest    vss  in  dc 0

* 15 fC at 10 ns, 100 fC at 45 ns
isensor  vss  in  dc 0 ac 0  pwl(0 0  10n 0  10.5n 30u  11n 0
+                               45n 0  45.5n 200u  46n 0)

.control
set noaskquit
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(tia_out) v(in) v(vref_bl)

* rest levels
op
echo "tia_rest_v = $&v(tia_out)"
echo "vref_bl_v = $&v(vref_bl)"

* the channel's rest
* The ac and pulse runs below are made with the output at vref_bl.
* -10 to 10 uA holds the feedback-resistor fault's rest current; 50 nA
* steps, because at ff_hot gmin stepping fails near 10 uA and 10 nA steps
* took 18 minutes (design note 10.10).
dc irest -10u 10u 50n
let tia_above = v(tia_out) - v(vref_bl)
meas dc rest_current when tia_above=0
let rest_current_ua = rest_current * 1e6
echo "rest_current_ua = $&rest_current_ua"
alter irest dc = $&rest_current
op
echo "tia_channel_rest_v = $&v(tia_out)"

* transimpedance and open-loop gain
alter isensor acmag=1
ac dec 10 10k 1meg
let gain = vm(tia_out)/vm(in)
meas ac z0 find vm(tia_out) at=100k
meas ac gain_100k find gain at=100k
echo "z0_ohm = $&z0"
echo "a0 = $&gain_100k"
alter isensor acmag=0

* pulse response
* The 15 fC waveform goes to the fit, which takes Gq and the poles from it,
* and with vref_bl to the discriminator run.
tran 5p 70n 0 50p
meas tran tia_floor min v(tia_out) from=45n to=70n
echo "tia_floor_v = $&tia_floor"
linearize v(tia_out) v(vref_bl)
wrdata tia_pulse.txt v(tia_out) v(vref_bl)
.endc

.end
