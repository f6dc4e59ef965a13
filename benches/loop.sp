Pewtick loop bench

* ----------------------------------------------------------------------
* loop.sp    Loop gains of the channel by Tian probes
* ----------------------------------------------------------------------

.include cells/pewtick.spice
.include benches/channel.inc

* channel with every loop opened by probes
xchan  in iref thr0 thr1 thr2 thr3 out tia_out fb rep rep_fb s2 s2_servo cmo cmg vdd vss  pewtick_core

* probes
* Each probe is a zero-volt source in series with the loop and a
* zero-ampere source into its far side; the two runs of each loop
* excite one of them at a time.
.param vtia = 0  itia = 0  vrep = 0  irep = 0  vservo = 0  iservo = 0  isignal = 0
.param vcm  = 0  icm  = 0
vprobe_tia    tia_out   fb        dc 0  ac {vtia}
iprobe_tia    vss       fb        dc 0  ac {itia}
vprobe_rep    rep       rep_fb    dc 0  ac {vrep}
iprobe_rep    vss       rep_fb    dc 0  ac {irep}
vprobe_servo  s2        s2_servo  dc 0  ac {vservo}
iprobe_servo  vss       s2_servo  dc 0  ac {iservo}
vprobe_cm     cmo       cmg       dc 0  ac {vcm}
iprobe_cm     vss       cmg       dc 0  ac {icm}

isensor  vss  in  dc 0  ac {isignal}

.control
* TIA loop
* Probe between the amplifier output and fb, the driven end of Rf.
alterparam vtia = 1
reset
ac dec 40 10k 20g
set voltage_plot = $curplot
alterparam vtia = 0
alterparam itia = 1
reset
ac dec 40 10k 20g
set current_plot = $curplot
alterparam itia = 0
let av = {$voltage_plot}.v(fb)
let bi = {$current_plot}.i(vprobe_tia)
let tv = -(av+1)/av
let ti = -bi/(bi+1)
let ratio = (tv*ti-1)/(tv+ti+2)
let magnitude = db(ratio)
let phase = 180*cph(ratio)/pi
meas ac tia_fc when magnitude=0 fall=1
meas ac tia_phase find phase when magnitude=0 fall=1
* phase margin, wrapped into -180 to 180 degrees
let tia_pm_deg = 180 + tia_phase - 360*floor((180 + tia_phase + 180)/360)
let tia_fc_mhz = tia_fc*1e-6
let tia_dc_db = magnitude[0]
echo "tia_loop_db = $&tia_dc_db"
echo "tia_fc_mhz = $&tia_fc_mhz"
echo "tia_pm_deg = $&tia_pm_deg"
destroy all

* replica loop
* Probe between the replica's output and the driven end of its feedback
* resistor.
alterparam vrep = 1
reset
ac dec 40 10k 20g
set voltage_plot = $curplot
alterparam vrep = 0
alterparam irep = 1
reset
ac dec 40 10k 20g
set current_plot = $curplot
alterparam irep = 0
let av = {$voltage_plot}.v(rep_fb)
let bi = {$current_plot}.i(vprobe_rep)
let tv = -(av+1)/av
let ti = -bi/(bi+1)
let ratio = (tv*ti-1)/(tv+ti+2)
let magnitude = db(ratio)
let phase = 180*cph(ratio)/pi
meas ac rep_fc when magnitude=0 fall=1
meas ac rep_phase find phase when magnitude=0 fall=1
let replica_pm_deg = 180 + rep_phase - 360*floor((180 + rep_phase + 180)/360)
let replica_fc_mhz = rep_fc*1e-6
let replica_dc_db = magnitude[0]
echo "replica_loop_db = $&replica_dc_db"
echo "replica_fc_mhz = $&replica_fc_mhz"
echo "replica_pm_deg = $&replica_pm_deg"
destroy all

* closed-loop transimpedance
alterparam isignal = 1
reset
ac dec 40 10k 20g
* The servo takes the response away below about 1 MHz, so the band is
* judged from the level at 20 MHz.
let zt_db = db(v(tia_out))
meas ac zt_mid find zt_db at=20e6
let zt_corner = zt_mid - 3
meas ac tia_bw when zt_db=zt_corner fall=last
let tia_bw_mhz = tia_bw*1e-6
let zt_kohm = 10^(zt_mid/20)*1e-3
echo "tia_zt_kohm = $&zt_kohm"
echo "tia_bw_mhz = $&tia_bw_mhz"
alterparam isignal = 0
destroy all

* servo loop
alterparam vservo = 1
reset
ac dec 40 10 1g
set voltage_plot = $curplot
alterparam vservo = 0
alterparam iservo = 1
reset
ac dec 40 10 1g
set current_plot = $curplot
alterparam iservo = 0
let av = {$voltage_plot}.v(s2_servo)
let bi = {$current_plot}.i(vprobe_servo)
let tv = -(av+1)/av
let ti = -bi/(bi+1)
let ratio = (tv*ti-1)/(tv+ti+2)
let magnitude = db(ratio)
let phase = 180*cph(ratio)/pi
meas ac servo_fc when magnitude=0 fall=1
meas ac servo_phase find phase when magnitude=0 fall=1
let servo_pm_deg = 180 + servo_phase - 360*floor((180 + servo_phase + 180)/360)
let servo_fc_khz = servo_fc*1e-3
echo "servo_fc_khz = $&servo_fc_khz"
echo "servo_pm_deg = $&servo_pm_deg"
destroy all

* stage 2 common-mode loop
* Probe between the loop amplifier's output and the trim gate.
alterparam vcm = 1
reset
ac dec 40 1k 10g
set voltage_plot = $curplot
alterparam vcm = 0
alterparam icm = 1
reset
ac dec 40 1k 10g
set current_plot = $curplot
alterparam icm = 0
let av = {$voltage_plot}.v(cmg)
let bi = {$current_plot}.i(vprobe_cm)
let tv = -(av+1)/av
let ti = -bi/(bi+1)
let ratio = (tv*ti-1)/(tv+ti+2)
let magnitude = db(ratio)
let phase = 180*cph(ratio)/pi
meas ac cm_fc when magnitude=0 fall=1
meas ac cm_phase find phase when magnitude=0 fall=1
let cm_pm_deg = 180 + cm_phase - 360*floor((180 + cm_phase + 180)/360)
let cm_fc_mhz = cm_fc*1e-6
let cm_dc_db = magnitude[0]
echo "cm_loop_db = $&cm_dc_db"
echo "cm_fc_mhz = $&cm_fc_mhz"
echo "cm_pm_deg = $&cm_pm_deg"
.endc

.end
