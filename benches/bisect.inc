* ----------------------------------------------------------------------
* bisect.inc    Firing charge by bisection on the pulse
* ----------------------------------------------------------------------
* Control lines. Before them set qlow and qhigh (fC), the outer bracket,
* steps for it, window, and qstatic from qstatic.inc; after them qth
* holds the firing charge, or is -1 where the outer bracket failed.
* Each pulse of fire.inc starts from the operating point, with the servo
* settled, and counts as fired when out crosses half the supply.

* near bracket
* The dynamic part of the firing charge is 0.3 to 0.4 fC at tt, so the
* bracket from 0.25 fC below to 1.25 fC above the static threshold takes
* 8 steps to the outer bracket's resolution. Where the firing charge is
* not inside, or qstatic failed, the outer bracket is searched as well.
set qth = -1
if $qstatic gt 0
  let near_low  = $qstatic - 0.25
  let near_high = $qstatic + 1.25
  set pass_low   = "$&near_low"
  set pass_high  = "$&near_high"
  set pass_steps = 8
  .include benches/bisect_pass.inc
  set qth = $pass_q
end

* outer bracket
if $qth lt 0
  set pass_low   = $qlow
  set pass_high  = $qhigh
  set pass_steps = $steps
  .include benches/bisect_pass.inc
  set qth = $pass_q
end
