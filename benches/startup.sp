Pewtick startup bench

* ----------------------------------------------------------------------
* startup.sp    Supply ramp from zero with the integrator discharged
* ----------------------------------------------------------------------

.include cells/pewtick.spice
.include benches/channel.inc

xchan  in iref thr0 thr1 thr2 thr3 out vdd vss  pewtick

* late test pulse
* 2.5 fC at 90 us, after settling, which must fire the output.
isensor  vss  in  pwl(0 0 90u 0 90.0005u 5u 90.001u 0)

.control
save v(xchan.tia_out) v(xchan.s2) v(xchan.xcore.vtarget) v(xchan.xcore.xbias.core_r) v(out) v(vdd)
alterparam ramp = 1
reset
tran 10n 100u uic

* settling of the TIA output
meas tran final find v(xchan.tia_out) at=89u
let outside = abs(v(xchan.tia_out) - final) gt 1m
let index   = vector(length(outside))
let settled = time[vecmax(outside*index*(time lt 89u))]
let settle_us = settled*1e6

* working state after settling
meas tran s2_end     find v(xchan.s2)             at=89u
meas tran target_end find v(xchan.xcore.vtarget)  at=89u
let s2_error_mv = abs(s2_end - target_end)*1e3
* core current from the drop on its 15.7 kohm nominal resistor
meas tran core_end   find v(xchan.xcore.xbias.core_r)  at=89u
let core_ua = core_end/15.7e3*1e6
let half = v(vdd)[length(outside)-1]/2
meas tran out_before find v(out) at=89.9u
meas tran out_peak   max  v(out) from=90u to=95u
meas tran out_after  find v(out) at=99u
let fire_errors = (out_before gt half) + (out_peak lt half) + (out_after gt half)

echo "s2_error_mv = $&s2_error_mv"
echo "fire_errors = $&fire_errors"
echo "core_ua = $&core_ua"
if (s2_error_mv lt 10) and (fire_errors eq 0) and (core_ua gt 2.5) and (core_ua lt 10)
  echo "settle_us = $&settle_us"
else
  echo "startup: the channel did not reach its working state, so no settling time"
end
.endc

.end
