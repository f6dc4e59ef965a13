Pewtick waveforms bench

* ----------------------------------------------------------------------
* waveforms.sp    Pulses at 2.5, 15 and 100 fC, with arrival and width
* ----------------------------------------------------------------------

.include cells/pewtick.spice
.include benches/channel.inc

xchan  in iref thr0 thr1 thr2 thr3 out vdd vss  pewtick

* pulses
* Triangles of 1 ns with peak 2 Q / 1 ns. The starts are read by the
* control lines through .csparam, so they are set here alone.
.param start_2p5 = 20n
.param start_15  = 120n
.param start_100 = 220n
.csparam start_2p5 = {start_2p5}
.csparam start_15  = {start_15}
.csparam start_100 = {start_100}

isensor  vss  in  pwl(0 0
+  {start_2p5} 0  {start_2p5+0.5n} 5u    {start_2p5+1n} 0
+  {start_15}  0  {start_15+0.5n}  30u   {start_15+1n}  0
+  {start_100} 0  {start_100+0.5n} 200u  {start_100+1n} 0)

.control
set tia_node   = xchan.tia_out
set s2_node    = xchan.s2
set vtrip_node = xchan.xcore.vtrip

* The largest step is 50 ps, which ngspice shortens at the edges itself.
* Against a 10 ps step and pulses 200 ns apart the arrivals moved by at
* most 3.2 ps (tt, extracted).
save v(out) v(vdd) v($tia_node) v($s2_node) v($vtrip_node)
tran 10p 320n 0 50p

* waveforms for the plots
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata waveforms.dat v($tia_node) v($s2_node) v($vtrip_node) v(out) v(vdd)

* arrival and width of each pulse
* Each edge must fall inside its pulse's own 200 ns window, or the meas
* has found the next pulse's edge and the figure is void.
let half = v(vdd)[0]/2
foreach label 2p5 15 100
  let start = start_$label
  let stop  = start + 199n
  meas tran rise_$label when v(out)=$&half rise=1 td=$&start
  meas tran fall_$label when v(out)=$&half fall=1 td=rise_$label
  if (rise_$label gt stop) or (fall_$label gt stop)
    echo "waveforms: out edge outside the window of the $label fC pulse"
  else
    let start_ns = start*1e9
    let toa = (rise_$label - start)*1e12
    let tot = (fall_$label - rise_$label)*1e9
    echo "start_ns_$label = $&start_ns"
    echo "toa_ps_$label = $&toa"
    echo "tot_ns_$label = $&tot"
  end
end
.endc

.end
