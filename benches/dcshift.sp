Pewtick dcshift bench

* ----------------------------------------------------------------------
* dcshift.sp    Firing charge with and without 1 uA into in
* ----------------------------------------------------------------------

.include cells/pewtick.spice
.include benches/channel.inc

xchan  in iref thr0 thr1 thr2 thr3 out vdd vss  pewtick

* pulse
.param qin = 1.3
isensor  vss  in  pwl(0 0 5n 0 5.5n {2*qin*1f/1n} 6n 0)

.control
save v(out) v(vdd)
set steps = 10

* code 5
set qlow  = 0.2
set qhigh = 4.2
alterparam code = 5
alterparam idc = 0
.include benches/bisect.inc
set q5 = $qth
alterparam idc = 1u
.include benches/bisect.inc
set q5dc = $qth

if ($q5 lt 0) or ($q5dc lt 0)
  echo "dcshift: no firing charge at code 5 between $qlow and $qhigh fC: $q5 $q5dc"
else
  let shift = abs($q5dc - $q5)
  echo "qth_fc = $q5"
  echo "qth_dc_fc = $q5dc"
  echo "shift_fc = $&shift"
end

* code 15
* Printed beside the row's figure and judged by no row, so a failed
* bracket here leaves the code 5 figures standing.
set qlow  = 1.0
set qhigh = 13.0
alterparam code = 15
alterparam idc = 0
.include benches/bisect.inc
set q15 = $qth
alterparam idc = 1u
.include benches/bisect.inc
set q15dc = $qth

if ($q15 lt 0) or ($q15dc lt 0)
  echo "dcshift: no firing charge at code 15 between $qlow and $qhigh fC: $q15 $q15dc"
else
  let shift15 = abs($q15dc - $q15)
  echo "qth15_fc = $q15"
  echo "qth15_dc_fc = $q15dc"
  echo "shift15_fc = $&shift15"
end
.endc

.end
