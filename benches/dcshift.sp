Pewtick dcshift bench

* ----------------------------------------------------------------------
* dcshift.sp    Firing charge with and without 1 uA into in
* ----------------------------------------------------------------------

.include cells/pewtick.spice
.include benches/channel.inc
.include benches/pulse.inc

xchan  in iref thr0 thr1 thr2 thr3 out vdd vss  pewtick

.control

* ----------------------------------------------------------------------
* Inner nodes of the cells
* ----------------------------------------------------------------------
set s2_node     = xchan.s2
set vtrip_node  = xchan.xcore.vtrip

save v(out) v(vdd) v($s2_node) v($vtrip_node)
set window = 12n
set qsmall = 0.5
set steps  = 10

* ----------------------------------------------------------------------
* Code 5
* ----------------------------------------------------------------------
set qlow  = 0.2
set qhigh = 4.2
alterparam code = 5
alterparam idc = 0
reset
.include benches/qstatic.inc
set q5static = $qstatic
.include benches/bisect.inc
set q5 = $qth
alterparam idc = 1u
reset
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
if ($q5 gt 0) and ($q5static gt 0)
  let dynamic = $q5 - $q5static
  echo "qstatic_fc = $q5static"
  echo "qdyn_fc = $&dynamic"
else
  echo "dcshift: no static threshold at code 5 from a $qsmall fC pulse"
end

* ----------------------------------------------------------------------
* Code 15
* ----------------------------------------------------------------------
* Printed beside the row's figure and judged by no row, so a failed
* bracket here leaves the code 5 figures standing.
set qlow  = 1.0
set qhigh = 13.0
alterparam code = 15
alterparam idc = 0
reset
.include benches/qstatic.inc
.include benches/bisect.inc
set q15 = $qth
alterparam idc = 1u
reset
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
