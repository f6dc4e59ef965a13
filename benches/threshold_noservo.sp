Pewtick threshold bench without the servo

* ----------------------------------------------------------------------
* threshold_noservo.sp    Firing charge of the fixed-threshold copy
* ----------------------------------------------------------------------

.include benches/pewtick_noservo.spice
.include benches/channel.inc
.include benches/pulse.inc

xchan  in iref thr0 thr1 thr2 thr3 out vdd vss  pewtick_noservo

.control

* ----------------------------------------------------------------------
* Inner nodes of the cells
* ----------------------------------------------------------------------
set s2_node     = xchan.s2
set vtrip_node  = xchan.vtrip

* ----------------------------------------------------------------------
* Firing charge
* ----------------------------------------------------------------------
.include benches/threshold.inc
.endc

.end
