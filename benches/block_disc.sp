Discriminator stages 1 and 2 in series
* ----------------------------------------------------------------------
* block_disc.sp    Block bench of both discriminator stages
* ----------------------------------------------------------------------

.param vcm        = 0.55
.param bias_scale = 1
.param rsense_nom = 6.799k

.options method=gear reltol=1e-4

* ----------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------
vdd        vdd     0       {vdd}

* ----------------------------------------------------------------------
* Constant-gm bias currents
* ----------------------------------------------------------------------
* The tail references follow T / R of an rppd sense resistor, as a
* constant-gm core in weak inversion would. bias_scale covers the core's
* 0.7x to 1.4x spread.
vsense     sense   0       0.5
xr_sense   sense   0       0    rppd  w=1u  l=26u  b=0
bib_s1     0       ib_s1   i={10u*bias_scale*(temper+273.15)/300.15*(-i(vsense))*rsense_nom/0.5}
bib_s2     0       ib_s2   i={10u*bias_scale*(temper+273.15)/300.15*(-i(vsense))*rsense_nom/0.5}

* ----------------------------------------------------------------------
* Input
* ----------------------------------------------------------------------
* inp is vcm plus the searched offset plus the pulse, through the TIA's
* 1 kohm output impedance.
vbase      base    0       {vcm}
vservo     shifted base    0
vpulse     src     shifted pwl(0 0 20n 0 21n -0.02 22n -0.02 23n 0) ac 1
rsource    src     inp     1k
vinn       inn     base    0
itest      0       vtrip   0  ac 0

* ladder tap at code 5, 80 mV above the replica's trip point
bvtarget   vtarget 0       v=v(vtrip)+0.08

* ----------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------
xs1        inp  inn  s1p  s1n  ib_s1  vdd  0              disc_stage1
xs2        s1p  s1n  vtarget  s2  out  vtrip  cmg  cmg  ib_s2  vdd  0   disc_stage2

* ----------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------
* servo OTA input and ladder gate on s2 and vtrip, next gate on out
cs2        s2      0       10f
cvtrip     vtrip   0       10f
cvtarget   vtarget 0       10f
cout       out     0       20f

* ----------------------------------------------------------------------
* Probes
* ----------------------------------------------------------------------
bs1d       s1d     0       v=v(s1p)-v(s1n)
bs2rel     s2rel   0       v=v(s2)-v(vtrip)
binvrel    invrel  0       v=v(xs2.trip)-v(s2)

.control
set noaskquit

* offset search
* The sweep spans the whole stage 1 input range, so the target is found
* whatever the offsets and the corner.
dc vservo -0.3 0.3 0.1m
meas dc voff_target when v(s2rel)=0.08
meas dc voff_trip   when v(s2rel)=0
meas dc offset_v    find v(s1d) when v(s2rel)=0.08
meas dc inv_trip    find v(s2) when v(invrel)=0
meas dc vtrip_dc    find v(vtrip) when v(s2rel)=0
meas dc s2_balance find v(s2rel) when v(s1d)=0
let s2_max_above = vecmax(s2rel)
let threshold_in = voff_target - voff_trip
let offset_needed_mv = 1000*offset_v
let trip_offset_mv = 1000*(inv_trip - vtrip_dc)
echo "offset_needed_mv = $&offset_needed_mv"
let threshold_in_mv = 1000*threshold_in
echo "threshold_in_mv = $&threshold_in_mv"
echo "trip_offset_mv = $&trip_offset_mv"
let s2_balance_mv = 1000*s2_balance
let s2_max_above_mv = 1000*s2_max_above
echo "s2_balance_mv = $&s2_balance_mv"
echo "s2_max_above_mv = $&s2_max_above_mv"
let drop1 = -(threshold_in + 0.01)
let drop2 = -(threshold_in + 0.1)
set drop1 = $&drop1
set drop2 = $&drop2
set voff_target = $&voff_target
set threshold_in = $&threshold_in

* operating point at the target
alter vservo dc = $voff_target
op
let level = v(inn) + $voff_target - $threshold_in
set level = $&level
let tail1_v = v(xs1.tail)
let tail2_v = v(xs2.src)
let vtrip_v = v(vtrip)
let s2_v = v(s2)
let s2_above_mv = 1000*(v(s2) - v(vtrip))
let s1cm_v = (v(s1p) + v(s1n))/2
let s2_swing_v = v(xs2.top) - (v(s2) + v(xs2.s2b))/2
let trim_gate_v = v(cmg)
echo "s2_swing_v = $&s2_swing_v"
echo "trim_gate_v = $&trim_gate_v"
echo "tail1_v = $&tail1_v"
echo "tail2_v = $&tail2_v"
echo "vtrip_v = $&vtrip_v"
echo "s2_v = $&s2_v"
echo "s2_above_mv = $&s2_above_mv"
echo "s1cm_v = $&s1cm_v"

* least input common mode for 0.12 V at the stage 1 tail
dc vbase 0.3 0.8 2m
meas dc cm_min when v(xs1.tail)=0.12
let cm_min_v = cm_min
echo "cm_min_v = $&cm_min_v"

* small signal
ac dec 40 1meg 10g
let a1_vec = mag(v(s1d))
let a2_vec = mag(v(s2))/mag(v(s1d))
let a1 = a1_vec[0]
let a2 = a2_vec[0]
let s1_edge = a1/sqrt(2)
meas ac s1_bw when a1_vec=s1_edge fall=1
let s1_bw_mhz = s1_bw/1e6
let s2_edge = a2/sqrt(2)
meas ac s2_bw when a2_vec=s2_edge fall=1
let s2_bw_mhz = s2_bw/1e6
let s2_tau_ns = 1e9/(2*pi*s2_bw)
echo "a1 = $&a1"
echo "a2 = $&a2"
echo "s2_bw_mhz = $&s2_bw_mhz"
echo "s2_tau_ns = $&s2_tau_ns"
echo "s1_bw_mhz = $&s1_bw_mhz"
let input_current = -i(vpulse)
let cin_vec = imag(input_current/v(inp))/(2*pi*frequency)
meas ac cin find cin_vec at=10meg
let cin_ff = 1e15*cin
echo "cin_ff = $&cin_ff"

* output inverter gm from the replica's impedance
alter vpulse ac = 0
alter itest ac = 1
ac lin 1 1meg 1meg
let inv_gm_ms = 1000/mag(v(vtrip))
echo "inv_gm_ms = $&inv_gm_ms"

* pulses 10 mV, 100 mV and 0.5 V beyond the threshold
alter @vpulse[pwl] = [ 0 0 20n 0 21n $drop1 22n $drop1 23n 0 60n 0 61n $drop2 62n $drop2 63n 0 100n 0 101n -0.5 102n -0.5 103n 0 ]
tran 10p 140n
let half = v(vdd)/2
meas tran t_in1  when v(inp)=$level fall=1
meas tran t_out1 when v(out)=half rise=1
meas tran t_in2  when v(inp)=$level fall=2
meas tran t_out2 when v(out)=half rise=2
meas tran t_back3 when v(out)=half fall=3
meas tran out_rest  find v(out) at=15n
meas tran out_after1 find v(out) at=55n
meas tran out_after3 find v(out) at=135n
meas tran idd avg i(vdd) from=5n to=15n
let s2_slope = deriv(v(s2))
meas tran s2_fastest min s2_slope from=100n to=104n
let s2_slew_v_per_ns = -1e-9*s2_fastest
let delay_10mv_ps = 1e12*(t_out1 - t_in1)
let delay_100mv_ps = 1e12*(t_out2 - t_in2)
let recovery_500mv_ns = 1e9*(t_back3 - 103n)
let low_limit = 0.05*v(vdd)[0]
let out_returns_low = (out_rest lt low_limit) * (out_after1 lt low_limit) * (out_after3 lt low_limit)
let supply_ma = -1000*idd
echo "delay_10mv_ps = $&delay_10mv_ps"
echo "delay_100mv_ps = $&delay_100mv_ps"
echo "recovery_500mv_ns = $&recovery_500mv_ns"
echo "out_returns_low = $&out_returns_low"
echo "supply_ma = $&supply_ma"
echo "s2_slew_v_per_ns = $&s2_slew_v_per_ns"
.endc

.end
