TIA open-loop gain on its own, biased by the bias block

* ----------------------------------------------------------------------
* tia_gain.sp    Low-frequency open-loop gain of the TIA
* ----------------------------------------------------------------------

.include cells/bias.spice
.include cells/disc_stage1.spice

.options method=gear reltol=1e-4

* supply and reference
vsupply   vdd   0     {vdd}
vground   vss   0     0
iref      vdd   iref  10u

* bias block
* The outputs that the TIA and stage 1 do not use are returned to the rails.
xbias     iref  ib_tia  ib_s1  ib_s2  ib_srv  ibn_lad  ibp_lad  vdd  vss  bias
vs2       ib_s2  vss     0
vsrv      ib_srv vss     0
vladn     ibn_lad vss    0
vladp     vdd   ibp_lad  0

* device under test, with both loops closed as on the channel
xdut      in  out  out  vref_bl  rep  rep  ib_tia  vdd  vss  tia

* sensor and stage 1 as loads
csensor   in    vss   3.5p
isensor   vss   in    dc 0  ac 1
xs1       out  vref_bl  s1p  s1n  ib_s1  vdd  vss  disc_stage1
cs1p      s1p   vss   15f
cs1n      s1n   vss   15f

.control
set noaskquit
ac dec 10 10k 10meg
let gain = mag(v(out)/v(in))
meas ac a0 find gain at=100k
echo "a0 = $&a0"
.endc

.end
