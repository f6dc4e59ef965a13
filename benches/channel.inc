* ----------------------------------------------------------------------
* channel.inc    Bench supply, reference, code pins and sensor
* ----------------------------------------------------------------------

.param code   = 5
.param idc    = 0
.param ramp   = 0

* supply and reference
* With ramp set, both rise from zero over the first microsecond.
vsupply   vdd  0     pwl(0 {vdd*(1-ramp)}  1u {vdd})
vground   vss  0     0
iref      vdd  iref  pwl(0 {10u*(1-ramp)}  1u 10u)

* code pins
* Each pin is driven through 1 kohm, as from a register on the chip.
vthr0  thr0_drive  0  {vdd*(code-2*floor(code/2))}
vthr1  thr1_drive  0  {vdd*(floor(code/2)-2*floor(code/4))}
vthr2  thr2_drive  0  {vdd*(floor(code/4)-2*floor(code/8))}
vthr3  thr3_drive  0  {vdd*(floor(code/8)-2*floor(code/16))}
rthr0  thr0_drive  thr0  1k
rthr1  thr1_drive  thr1  1k
rthr2  thr2_drive  thr2  1k
rthr3  thr3_drive  thr3  1k

* sensor and diode current
csensor   in   vss  3.5p
idiode    vss  in   {idc}

* next stage on out
cload  out  vss  50f

* The extracted servo leaves a few nets that only capacitors touch, and
* one mismatch sample at 125 C then found no operating point. A 1 Tohm
* shunt on every node lets it converge and leaks at most about 1 pA.
.options method=gear reltol=1e-4 rshunt=1e12
