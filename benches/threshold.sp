Pewtick threshold bench

* ----------------------------------------------------------------------
* threshold.sp    Firing charge at the 1.3 fC setting
* ----------------------------------------------------------------------

.include cells/pewtick.spice
.include benches/channel.inc

xchan  in iref thr0 thr1 thr2 thr3 out vdd vss  pewtick

* pulse
.param qin = 1.3
isensor  vss  in  pwl(0 0 5n 0 5.5n {2*qin*1f/1n} 6n 0)

.control
save v(out) v(vdd)
set qlow  = 0.2
set qhigh = 3.2
set steps = 9
.include benches/bisect.inc
if $qth lt 0
  echo "threshold: no firing charge between $qlow and $qhigh fC"
else
  echo "qth_fc = $qth"
end
.endc

.end
