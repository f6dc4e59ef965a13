Pewtick threshold bench

* ----------------------------------------------------------------------
* threshold.sp    Firing charge at the 1.3 fC setting
* ----------------------------------------------------------------------

.include cells/pewtick.spice
.include benches/channel.inc
.include benches/pulse.inc

xchan  in iref thr0 thr1 thr2 thr3 out vdd vss  pewtick

.control

* ----------------------------------------------------------------------
* Inner nodes of the cells
* ----------------------------------------------------------------------
* The servo's output current is estimated from the drops on its two
* degeneration resistors at their nominal values (18.6 and 35.1 kohm at
* 27 C, 170 ppm/K), so mismatch in them is not seen.
set s2_node      = xchan.s2
set vtrip_node   = xchan.xcore.vtrip
set source_node  = xchan.xcore.xsrv.source_top
set sink_node    = xchan.xcore.xsrv.sink_bottom
set source_ohm   = 18.6e3
set sink_ohm     = 35.1e3

* ----------------------------------------------------------------------
* Servo current at rest
* ----------------------------------------------------------------------
* Positive where the servo sources current into in.
save v(vdd) v($source_node) v($sink_node)
op
let heat      = 1 + 170e-6*($temp - 27) + 0.4e-6*($temp - 27)^2
let sourced   = (v(vdd) - v($source_node))/($source_ohm*heat)
let sunk      = v($sink_node)/($sink_ohm*heat)
let servo     = (sourced - sunk)*1e6
set servo_ua  = "$&servo"
destroy all

* ----------------------------------------------------------------------
* Firing charge
* ----------------------------------------------------------------------
.include benches/threshold.inc
echo "servo_ua = $servo_ua"
.endc

.end
