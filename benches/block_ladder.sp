Pewtick ladder block bench

* ----------------------------------------------------------------------
* block_ladder.sp    Ladder offsets, step and vtrip current
* ----------------------------------------------------------------------

.options method=gear reltol=1e-4

* ----------------------------------------------------------------------
* Supplies, bias currents and replica stand-in
* ----------------------------------------------------------------------

vsupply  vdd    0      {vdd}
vss      vss    0      0
ibn      vdd    ibn    10u
ibp      ibp    0      10u

* Replica inverter, 0.55 V behind about 1 kohm.
vreplica trip_src 0     0.55
rreplica trip_src trip_r 1k
vm_trip  trip_r   vtrip 0

* Code pins from one swept source
vcode    code   0      0
bthr0    thr0   0      v = v(vdd)*(floor(v(code)+0.01) - 2*floor(v(code)/2+0.01))
bthr1    thr1   0      v = v(vdd)*(floor(v(code)/2+0.01) - 2*floor(v(code)/4+0.01))
bthr2    thr2   0      v = v(vdd)*(floor(v(code)/4+0.01) - 2*floor(v(code)/8+0.01))
bthr3    thr3   0      v = v(vdd)*floor(v(code)/8+0.01)

xdut  vtrip thr0 thr1 thr2 thr3 vtarget ibn ibp vdd vss  ladder

* servo input device as the load
xload  load_d vtarget load_s vss  sg13_lv_nmos w=10u l=2u
vload_d  load_d 0  0.9
vload_s  load_s 0  0.3
cwire    vtarget 0 10f

* ----------------------------------------------------------------------
* Highest replica level at full code
* ----------------------------------------------------------------------

ibn_high  vdd     ibn_high 10u
ibp_high  ibp_high 0       10u
vtrip_high trip_high 0     0.6
xhigh  trip_high vdd vdd vdd vdd target_high ibn_high ibp_high vdd vss  ladder

.control

* ----------------------------------------------------------------------
* Every code
* ----------------------------------------------------------------------

dc vcode 0 15 1
let offsets = (v(vtarget) - v(vtrip))*1e3
let supply = v(vdd)[0]
let offset_c0_mv  = offsets[0]
let offset_c5_mv  = offsets[5]
let offset_c15_mv = offsets[15]
let step_mv = (offsets[15] - offsets[0])/15
let steps = offsets[1,15] - offsets[0,14]
let dnl_pct = 100*max(vecmax(steps) - step_mv, step_mv - vecmin(steps))/step_mv
let vtrip_current_na = vecmax(abs(i(vm_trip)))*1e9
let headroom_mv = (supply - v(xdut.top)[0])*1e3
let offset_c15_high_mv = (v(target_high)[0] - v(trip_high)[0])*1e3
let headroom_high_mv = (supply - v(xhigh.top)[0])*1e3
echo "offset_c0_mv = $&offset_c0_mv"
echo "offset_c5_mv = $&offset_c5_mv"
echo "offset_c15_mv = $&offset_c15_mv"
echo "step_mv = $&step_mv"
echo "dnl_pct = $&dnl_pct"
echo "vtrip_current_na = $&vtrip_current_na"
echo "headroom_mv = $&headroom_mv"
echo "offset_c15_high_mv = $&offset_c15_high_mv"
echo "headroom_high_mv = $&headroom_high_mv"
.endc

.end
