Pewtick tia block bench

* ----------------------------------------------------------------------
* block_tia.sp    Block testbench of the transimpedance amplifier
* ----------------------------------------------------------------------

* extra sink on ib, for runs at a scaled bias current
.param ib_extra = 0
* DC current pulled out of the input besides the servo's
.param i_servo  = 0

* ----------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------
vdd      vdd      0        {vdd}
vss      vss      0        0
iref     vdd      iref     10u
iextra   ib       vss      {ib_extra}

xbias    iref  ib  ib_s1  ib_s2  ib_srv  ibn_lad  ibp_lad  vdd  vss  bias

* stage 2 and ladder bias diodes
xload_s2   ib_s2    ib_s2    vss  vss  sg13_lv_nmos w=10u l=1u ng=2
xload_ln   ibn_lad  ibn_lad  vss  vss  sg13_lv_nmos w=5u  l=1u ng=2
xload_lp   ibp_lad  ibp_lad  vdd  vdd  sg13_lv_pmos w=32u l=4u ng=8

* ----------------------------------------------------------------------
* Amplifier and its loads
* ----------------------------------------------------------------------
* supply current of the amplifier alone
vcell    vdd      vdd_tia  0
xdut     in       out      fb       vref_bl  rep  rep  ib  vdd_tia  vss  tia

csensor  in       vss      3.5p

* stage 1 on the output and the baseline
xs1      out      vref_bl  s1p      s1n      ib_s1  vdd  vss  disc_stage1

* The servo's inputs are held level, so its integrator settles where its
* own mirror balances and its output current is what the channel sees at rest.
vs2      s2       vss      0.65
vtarget  vtarget  vss      0.65
vservo   in       in_servo 0
xsrv     s2       vtarget  vc       in_servo ib_srv  vdd  vss  servo

* wire loads as on the channel top
cw_in    in       vss      20f
cw_out   out      vss      10f
cw_fb    fb       vss      5f
cw_ref   vref_bl  vss      10f

* Tian probe at the driven end of the feedback resistor. Both sources
* stay at zero outside the loop-gain runs.
vprobe   out      fb       dc 0  ac 0
iprobe   vss      out      dc 0  ac 0

* Sensor pulses of 15 fC at 10 ns and 100 fC at 200 ns, triangles of 1 ns
isensor  vss      in       dc 0  ac 0  pwl(0 0  10n 0  10.5n 30u  11n 0
+                                      200n 0  200.5n 200u  201n 0)

* extra DC current out of the input, for the level check
iservo   in       vss      {i_servo}

.options method=gear reltol=1e-4

.control

* Rest levels and supply current
tran 20p 230n
meas tran out_rest   avg v(out)     from=150n to=199n
meas tran in_v       avg v(in)      from=150n to=199n
meas tran vref_bl_v  avg v(vref_bl) from=150n to=199n
meas tran supply     avg i(vcell)    from=150n to=199n
meas tran servo      avg i(vservo)   from=150n to=199n
meas tran out_before avg v(out)     from=5n   to=10n
meas tran out_min    min v(out)     from=10n  to=60n
meas tran out_late   find v(out)    at=220n
let out_v          = out_rest
let gq_mv_per_fc   = 1e3*(out_before - out_min)/15
let supply_ma      = 1e3*supply
let recovery_mv    = 1e3*abs(out_late - out_rest)
let servo_ua       = 1e6*servo
echo "out_v = $&out_v"
echo "in_v = $&in_v"
echo "vref_bl_v = $&vref_bl_v"
echo "supply_ma = $&supply_ma"
echo "gq_mv_per_fc = $&gq_mv_per_fc"
echo "recovery_mv = $&recovery_mv"
echo "servo_ua = $&servo_ua"

* Closed-loop transimpedance
* a0 is |v(out)/v(in)| with the loop closed, which is the gain from the
* gate to the output with Rf as its load. f0 is taken where the phase has
* turned by 90 degrees and the damping from the response there, which is
* exact for a pure second-order response.
alter isensor acmag=1
ac dec 50 10k 10g
set closed_loop = $curplot
let zt    = v(out)
let phase = 180*cph(zt)/pi
let gain  = mag(v(out)/v(in))
meas ac z0    find vm(zt)      at=100k
meas ac a0    find gain        at=100k
meas ac f0    when phase=90
meas ac z_f0  find vm(zt)      at=f0
meas ac z_1meg find vm(zt)     at=1meg
let f0_mhz  = 1e-6*f0
let damping = z0/(2*z_f0)
echo "a0 = $&a0"
echo "f0_mhz = $&f0_mhz"
echo "damping = $&damping"

* Loop gain by the Tian method
alter isensor acmag=0
alter vprobe acmag=1
ac dec 50 10k 10g
let vx_v = v(out)
let ip_v = i(vprobe)
set tian_v = $curplot
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 50 10k 10g
let vx_i = v(out)
let ip_i = i(vprobe)
let loop = -1/(1-1/(2*({$tian_v}.ip_v*vx_i-{$tian_v}.vx_v*ip_i)+{$tian_v}.vx_v+ip_i))
let loop_db    = db(loop)
let loop_phase = 180*cph(loop)/pi
meas ac f_unity  when loop_db=0
meas ac ph_unity find loop_phase at=f_unity
let pm_deg  = 180 + ph_unity
let fc_mhz  = 1e-6*f_unity
echo "pm_deg = $&pm_deg"
echo "fc_mhz = $&fc_mhz"
alter iprobe acmag=0

* Output noise up to 2 GHz
alter isensor acmag=1
noise v(out) isensor dec 50 1k 2g 1
let noise_uv = 1e6*onoise_total
echo "noise_uv = $&noise_uv"

* Feedback resistor share at 1 MHz against 4kT/R times the transimpedance
setplot previous
let rf_ohm       = {$closed_loop}.z0*(1 + {$closed_loop}.a0)/{$closed_loop}.a0
let kelvin       = $temp + 273.15
let rf_expected  = sqrt(4*1.380649e-23*kelvin/rf_ohm)*{$closed_loop}.z_1meg
let rf_noise     = onoise_n.xdut.xrf.nr1[150]
let rf_noise_nv  = 1e9*rf_noise
let rf_noise_ratio = rf_noise/rf_expected
echo "rf_noise_nv = $&rf_noise_nv"
echo "rf_noise_ratio = $&rf_noise_ratio"
.endc

.end
