Pewtick power bench

* ----------------------------------------------------------------------
* power.sp    Quiescent supply power from a transient
* ----------------------------------------------------------------------

.include cells/pewtick.spice
.include benches/channel.inc

xchan  in iref thr0 thr1 thr2 thr3 out vdd vss  pewtick

isensor  vss  in  0

.control
save v(vdd) i(vsupply)
tran 100p 200n
meas tran current avg i(vsupply) from=100n to=200n
let power_mw = abs(current)*v(vdd)[0]*1e3
let current_ma = abs(current)*1e3
echo "current_ma = $&current_ma"
echo "power_mw = $&power_mw"
.endc

.end
