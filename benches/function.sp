Pewtick function bench

* ----------------------------------------------------------------------
* function.sp    Pulse train through the whole channel
* ----------------------------------------------------------------------

.include cells/pewtick.spice
.include benches/channel.inc

xchan  in iref thr0 thr1 thr2 thr3 out vdd vss  pewtick

* pulse train
* Triangles of 1 ns with peak 2 Q / 1 ns, 200 ns apart: 0.8, 2.5, 15, 100 fC.
isensor  vss  in  pwl(0 0
+   20n 0   20.5n 1.6u   21n 0
+  220n 0  220.5n 5u    221n 0
+  420n 0  420.5n 30u   421n 0
+  620n 0  620.5n 200u  621n 0)

.control
save v(out) v(vdd) v(thr0_drive) v(thr1_drive) v(thr2_drive) v(thr3_drive)
tran 100p 820n
linearize v(out) v(vdd) v(thr0_drive) v(thr1_drive) v(thr2_drive) v(thr3_drive)

* event count per window
let half    = v(vdd)[0]/2
let high    = v(out) gt half
let points  = length(high)
let later   = high[1,points-1]
let earlier = high[0,points-2]
let rising  = later gt earlier
let step    = 100e-12

* expected events
* A pulse must fire where its charge exceeds the code's nominal
* threshold of 0.26 fC a step.
let code = (v(thr0_drive)[0] + 2*v(thr1_drive)[0] + 4*v(thr2_drive)[0] + 8*v(thr3_drive)[0])/v(vdd)[0]
let threshold = 0.26*code
let charges  = vector(4)
let charges[0] = 0.8
let charges[1] = 2.5
let charges[2] = 15
let charges[3] = 100
let expected = charges gt threshold
let starts   = vector(4)*200e-9 + 10e-9
let errors  = 0
let window = 0
while window lt 4
  let first = floor(starts[window]/step)
  let last  = floor((starts[window] + 199e-9)/step)
  let count = mean(rising[first,last])*(last-first+1)
  let errors = errors + abs(count - expected[window])
  if high[last] gt 0
    let errors = errors + 1
  end
  echo "window $&window: $&count rising edges"
  let window = window + 1
end
echo "errors = $&errors"
.endc

.end
