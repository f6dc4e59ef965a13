* ----------------------------------------------------------------------
* bisect_pass.inc    One bisection of the firing charge
* ----------------------------------------------------------------------
* Control lines of bisect.inc. Before them set pass_low, pass_high and
* pass_steps; after them pass_q holds the firing charge, or -1 where it
* lies within two final intervals of either end.
set lo = $pass_low
set hi = $pass_high
set peak_lo = -1
set peak_hi = -1
set count = 0
while $count lt $pass_steps
  let mid = ($lo + $hi)/2
  set charge = "$&mid"
  .include benches/fire.inc
  if $outmax gt $halfway
    set hi = $charge
    set peak_hi = $outmax
  else
    set lo = $charge
    set peak_lo = $outmax
  end
  destroy all
  let next = $count + 1
  set count = "$&next"
end

* final estimate
* Near the firing charge the peak of out rises smoothly with the charge,
* about 30 V/fC at tt. Where both ends of the last interval lie between
* 10 and 90 % of the supply, the charge that puts the peak at half supply
* is interpolated; elsewhere the midpoint stands.
let result = ($lo + $hi)/2
let inside = ($peak_lo gt 0.2*$halfway) and ($peak_hi lt 1.8*$halfway) and ($peak_hi gt $peak_lo)
if inside
  let result = $lo + ($halfway - $peak_lo)/($peak_hi - $peak_lo)*($hi - $lo)
end

* bracket check
let resolution = ($pass_high - $pass_low)/2^$pass_steps
if (result - $pass_low) lt 2*resolution
  let result = -1
end
if ($pass_high - result) lt 2*resolution
  let result = -1
end
set pass_q = "$&result"
destroy all
