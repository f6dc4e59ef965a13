Pewtick jitter against charge bench

* ----------------------------------------------------------------------
* jitter_charge.sp    Leading-edge jitter from 2.5 to 100 fC
* ----------------------------------------------------------------------

.include cells/pewtick.spice
.include benches/channel.inc

xchan  in iref thr0 thr1 thr2 thr3 out vdd vss  pewtick

* pulse, set before each transient
isensor  vss  in  pwl(0 0 5n 0 5.5n 0 6n 0) ac 1

.control
set s2_node    = xchan.s2
set vtrip_node = xchan.xcore.vtrip

* noise at the decision node
* The noise does not depend on the pulse, so it is run once.
noise v($s2_node) isensor dec 20 1k 10g 1
setplot noise2
let noise = onoise_total*1e3
set noise_mv = "$&noise"
echo "noise_mv = $noise_mv"
destroy all

* slope at the crossing, one transient a charge
* The triangle of 1 ns starts at 5 ns and peaks at 2 Q / 1 ns, as in the
* jitter bench. alter changes it without reading the models again.
save v($s2_node) v($vtrip_node)
* The charges and the labels below pair by position.
set charges = ( 2.5 5 10 15 30 60 100 )
set index   = 1
foreach label 2p5 5 10 15 30 60 100
  let peak = 2*$charges[$index]*1e-6
  alter @isensor[pwl] = [ 0 0 5n 0 5.5n $&peak 6n 0 ]
  tran 5p 30n
  let margin = v($s2_node) - v($vtrip_node)
  meas tran tcross when margin=0 fall=1
  let rate = deriv(margin)
  meas tran slope find rate at=$&tcross
  let slope_mv_per_ns = abs(slope)*1e-6
  let jitter_ps = $noise_mv/slope_mv_per_ns*1e3
  echo "slope_mv_per_ns_$label = $&slope_mv_per_ns"
  echo "jitter_ps_$label = $&jitter_ps"
  destroy all
  let next = $index + 1
  set index = "$&next"
end
.endc

.end
