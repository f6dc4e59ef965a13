Pewtick servo block bench

* ----------------------------------------------------------------------
* block_servo.sp    Servo loop, range, noise and start-up
* ----------------------------------------------------------------------

* noinit keeps the initial transient listing out of the run log.
.options method=gear reltol=1e-4 noinit

.param rloop = 120k

* ----------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------

vsupply  vdd    0      {vdd}
vss      vss    0      0
ib       vdd    ib     10u
vtarget  vtarget 0     0.63

* ----------------------------------------------------------------------
* Closed loop
* ----------------------------------------------------------------------

xdut  s2_in vtarget vc iout ib vdd vss  servo

* TIA input held at 0.6 V; the sensed sink current returns as s2 through
* the gain of the channel, with a 10 MHz pole for its bandwidth. s2 is
* clamped to the supply like the real stage 2, since an unbounded s2 lets
* the operating point settle in a false state far below vss.
vinput   input  0      0.6
vsense   input  iout   0
hchannel s2_raw 0      vsense {rloop}
bbase    s2_base 0     v = min(max(v(s2_raw) + 0.27, 0), {vdd})
rpole    s2_base s2    1k
cpole    s2     0      16p
vprobe   s2_in  s2     dc 0 ac 1
hnoise   inoise 0      vsense 1
vnoise_in noise_in 0   dc 0 ac 1
rnoise_in noise_in 0   1k

* ----------------------------------------------------------------------
* Output range
* ----------------------------------------------------------------------

ib_sink    vdd  ib_sink    10u
ib_source  vdd  ib_source  10u
vs2_sink   s2_sink    0  0.58
vs2_source s2_source  0  0.68
vout_sink   out_sink   0  0.45
vout_source out_source 0  0.75
xsink    s2_sink   vtarget vc_sink   out_sink   ib_sink   vdd vss  servo
xsource  s2_source vtarget vc_source out_source ib_source vdd vss  servo

* ----------------------------------------------------------------------
* Output sign over the range of vc
* ----------------------------------------------------------------------

ib_sweep   vdd  ib_sweep   10u
vc_force   vc_sweep   0  0.6
vout_sweep out_sweep  0  0.6
xsweep   vtarget   vtarget vc_sweep  out_sweep  ib_sweep  vdd vss  servo

* ----------------------------------------------------------------------
* Slew
* ----------------------------------------------------------------------

* s2 steps by 0.4 V, far past the pair's linear range, so vc slews.
ib_slew    vdd  ib_slew    10u
vs2_slew   s2_slew    0  pwl(0 0.83 20u 0.83 20.01u 0.43)
xslew    s2_slew   vtarget vc_slew   out_slew  ib_slew   vdd vss  servo
vout_slew  out_slew   0  0.6

* ----------------------------------------------------------------------
* Start-up from a discharged integrator
* ----------------------------------------------------------------------

vramp      vdd_ramp  0  pwl(0 0 1u {vdd})
ib_ramp    vdd_ramp  ib_ramp  pwl(0 0 1u 10u)
vtarget_ramp target_ramp 0 pwl(0 0 1u 0.63)
xramp    s2_ramp   target_ramp vc_ramp iout_ramp ib_ramp vdd_ramp vss  servo
vin_ramp   in_ramp  0      pwl(0 0 1u 0.6)
vsense_ramp in_ramp iout_ramp 0
hramp      ramp_raw 0      vsense_ramp {rloop}
bbase_ramp ramp_base 0     v = min(max(v(ramp_raw) + 0.27, 0), v(vdd_ramp))
rpole_ramp ramp_base s2_ramp 1k
cpole_ramp s2_ramp 0 16p

.control

* ----------------------------------------------------------------------
* Rest point and range
* ----------------------------------------------------------------------

op
let sink_ua      = -i(vout_sink)*1e6
let source_ua    = i(vout_source)*1e6
let rest_sink_ua = i(vsense)*1e6
let vc_rest_v    = v(vc)
let offset_mv    = abs(v(s2) - v(vtarget))*1e3
let skew_mv      = (v(s2) - v(vtarget))*1e3
let vc_sink_v    = v(vc_sink)
let vc_source_v  = v(vc_source)
set vc_least     = $&v(vc_source)
set vc_most      = $&v(vc_sink)
echo "sink_ua = $&sink_ua"
echo "source_ua = $&source_ua"
echo "rest_sink_ua = $&rest_sink_ua"
echo "vc_rest_v = $&vc_rest_v"
echo "vc_sink_v = $&vc_sink_v"
echo "vc_source_v = $&vc_source_v"
echo "offset_mv = $&offset_mv"
echo "skew_mv = $&skew_mv"

* ----------------------------------------------------------------------
* Offset over the ladder codes
* ----------------------------------------------------------------------

dc vtarget 0.5 0.9 0.01
let skew_span     = abs(v(s2) - v(vtarget))
let offset_max_mv = vecmax(skew_span)*1e3
echo "offset_max_mv = $&offset_max_mv"

* ----------------------------------------------------------------------
* Sign over the range of vc
* ----------------------------------------------------------------------

dc vc_force 0 1.32 0.01
let isink     = -i(vout_sweep)
let slope     = deriv(isink)
let inside    = (v(vc_sweep) ge $vc_least)*(v(vc_sweep) le $vc_most)
let gm_min_us = vecmin(slope*inside + (1 - inside))*1e6
let gm_max_us = vecmax(slope*inside)*1e6
echo "gm_out_min_us = $&gm_min_us"
echo "gm_out_max_us = $&gm_max_us"

* ----------------------------------------------------------------------
* Loop gain and noise
* ----------------------------------------------------------------------

ac dec 20 1k 100Meg
let loop     = -v(s2)/v(s2_in)
let loop_db  = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac ugf when loop_db=0
meas ac phase_at find loop_deg when loop_db=0
let ugf_khz = ugf/1e3
let pm_deg  = 180 + phase_at
echo "ugf_khz = $&ugf_khz"
echo "pm_deg = $&pm_deg"

noise v(inoise) vnoise_in dec 10 10k 10Meg
setplot previous
let noise_pa_rthz = onoise_spectrum[20]*1e12
echo "noise_pa_rthz = $&noise_pa_rthz"

* ----------------------------------------------------------------------
* Slew
* ----------------------------------------------------------------------

* The slew rate is taken between a quarter and three quarters of the
* actual swing of vc, since its end points move with the corner.
tran 0.1u 100u
meas tran vc_low  find v(vc_slew) at=19u
meas tran vc_high find v(vc_slew) at=99u
let quarter = vc_low + 0.25*(vc_high - vc_low)
let three_quarters = vc_low + 0.75*(vc_high - vc_low)
meas tran t_quarter when v(vc_slew)=$&quarter rise=1 td=20u
meas tran t_three_quarters when v(vc_slew)=$&three_quarters rise=1 td=20u
let slew_mv_per_us = 0.5*(vc_high - vc_low)*1e3/((t_three_quarters - t_quarter)*1e6)
echo "slew_mv_per_us = $&slew_mv_per_us"

* ----------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------

* Settling is judged against the loop's own level at the end of the run,
* not against vtarget, so that the OTA's offset does not count; the drift
* over the last 10 us shows that this level is settled.
meas tran vc_start find v(vc_ramp) at=1u
meas tran s2_late  find v(s2_ramp) at=90u
let vc_start_v   = vc_start
let s2_end       = v(s2_ramp)[length(time)-1]
let drift_mv     = abs(s2_end - s2_late)*1e3
let deviation    = abs(v(s2_ramp) - s2_end)
let late         = time*(deviation gt 1e-3)
let settle_us    = vecmax(late)*1e6
echo "vc_start_v = $&vc_start_v"
echo "settle_us = $&settle_us"
echo "drift_mv = $&drift_mv"
.endc

.end
