* ----------------------------------------------------------------------
* bisect.inc    Firing charge by bisection on the pulse
* ----------------------------------------------------------------------
* Control lines. Before them set qlow and qhigh (fC) and the steps;
* after them qth holds the firing charge, or is -1 where the bracket
* failed. Each pulse starts from the operating point, with the servo
* settled, and counts as fired when out crosses half the supply.
set lo = $qlow
set hi = $qhigh
repeat $steps
  let mid = ($lo + $hi)/2
  set midpoint = "$&mid"
  alterparam qin = $midpoint
  reset
  tran 20p 30n
  let half = v(vdd)[0]/2
  let outmax = vecmax(v(out))
  if outmax gt half
    set hi = $midpoint
  else
    set lo = $midpoint
  end
  destroy all
end

* bracket check
let resolution = ($qhigh - $qlow)/2^$steps
let result = ($lo + $hi)/2
if (result - $qlow) lt 2*resolution
  let result = -1
end
if ($qhigh - result) lt 2*resolution
  let result = -1
end
set qth = "$&result"
destroy all
