Pewtick jitter bench

* ----------------------------------------------------------------------
* jitter.sp    Leading-edge jitter at 15 fC from .noise and slope
* ----------------------------------------------------------------------

.include cells/pewtick.spice
.include benches/channel.inc

xchan  in iref thr0 thr1 thr2 thr3 out vdd vss  pewtick

* pulse
isensor  vss  in  pwl(0 0 5n 0 5.5n 30u 6n 0) ac 1

.control

* ----------------------------------------------------------------------
* Inner nodes of the cells
* ----------------------------------------------------------------------
set s2_node     = xchan.s2
set vtrip_node  = xchan.xcore.vtrip
set tia_node    = xchan.tia_out

* noise at the decision node
* The summary of every source goes to noise_sources.txt, from which the
* servo's share and the largest sources are taken after the run.
noise v($s2_node) isensor dec 20 1k 10g 1
setplot noise2
let noise = onoise_total*1e3
set noise_mv = "$&noise"
print all > noise_sources.txt
destroy all

* slope at the crossing
save v($s2_node) v($vtrip_node) v($tia_node)
tran 5p 30n
let rest_tia = v($tia_node)[0]
let low_tia  = vecmin(v($tia_node))
let gq       = (rest_tia - low_tia)/15*1e3
let margin   = v($s2_node) - v($vtrip_node)
meas tran tcross when margin=0 fall=1
let rate = deriv(margin)
meas tran slope find rate at=$&tcross
let slope_mv_per_ns = abs(slope)*1e-6
let rate_tia = deriv(v($tia_node))
meas tran slope_tia find rate_tia at=$&tcross
let slope_tia_mv_per_ns = abs(slope_tia)*1e-6
let jitter_ps = $noise_mv/slope_mv_per_ns*1e3
echo "noise_mv = $noise_mv"
echo "slope_mv_per_ns = $&slope_mv_per_ns"
echo "slope_tia_mv_per_ns = $&slope_tia_mv_per_ns"
echo "gq_mv_per_fc = $&gq"
echo "jitter_ps = $&jitter_ps"
.endc

.end
