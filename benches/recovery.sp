Pewtick recovery bench

* ----------------------------------------------------------------------
* recovery.sp    Baseline 25 ns after a 100 fC pulse
* ----------------------------------------------------------------------

.include cells/pewtick.spice
.include benches/channel.inc

xchan  in iref thr0 thr1 thr2 thr3 out vdd vss  pewtick

* pulse
.param qin = 100
isensor  vss  in  pwl(0 0 5n 0 5.5n {2*qin*1f/1n} 6n 0)

.control
save v(xchan.s2) v(xchan.tia_out) v(xchan.xcore.s1p) v(xchan.xcore.s1n)

* response per fC
* A 1 fC pulse stays below the threshold and in the linear range.
alterparam qin = 1
reset
tran 10p 40n
let rest  = v(xchan.s2)[0]
let small = rest - vecmin(v(xchan.s2))
set per_fc = "$&small"
let tia_small = v(xchan.tia_out)[0] - vecmin(v(xchan.tia_out))
let gq_mv_per_fc = tia_small*1e3
let s1_diff = v(xchan.xcore.s1p) - v(xchan.xcore.s1n)
let s1_small = abs(vecmax(s1_diff - s1_diff[0]) - vecmin(s1_diff - s1_diff[0]))
let a1 = s1_small/tia_small
let a2 = small/s1_small
echo "gq_mv_per_fc = $&gq_mv_per_fc"
echo "a1 = $&a1"
echo "a2 = $&a2"
destroy all

* baseline after 100 fC
alterparam qin = 100
reset
tran 10p 40n
let rest = v(xchan.s2)[0]
meas tran late find v(xchan.s2) at=30n
let error_fc = abs(late - rest)/$per_fc
let gain_mv_per_fc = $per_fc*1e3
echo "s2_mv_per_fc = $&gain_mv_per_fc"
echo "error_fc = $&error_fc"
.endc

.end
