Stage 1 gain on its own, biased by the bias block

* ----------------------------------------------------------------------
* stage1_gain.sp    Low-frequency gain of disc_stage1
* ----------------------------------------------------------------------

.include cells/bias.spice

.param vcm = 0.55

.options method=gear reltol=1e-4

* supply and reference
vsupply   vdd   0     {vdd}
vground   vss   0     0
iref      vdd   iref  10u

* bias block
* The outputs that stage 1 does not use are returned to the rails.
xbias     iref  ib_tia  ib_s1  ib_s2  ib_srv  ibn_lad  ibp_lad  vdd  vss  bias
vtia      vdd   ib_tia   0
vs2       ib_s2  vss     0
vsrv      ib_srv vss     0
vladn     ibn_lad vss    0
vladp     vdd   ibp_lad  0

* input at the TIA's common mode through its 1 kohm output impedance
vbase     base  0     {vcm}
vin       drive base  0  ac 1
rsource   drive inp   1k
vinn      inn   base  0

* device under test, loaded by stage 2's input pair
xs1       inp  inn  outp  outn  ib_s1  vdd  vss  disc_stage1
coutp     outp  vss  15f
coutn     outn  vss  15f

.control
set noaskquit
ac dec 10 1k 10meg
let gain = mag(v(outp) - v(outn))
let a1 = gain[0]
echo "a1 = $&a1"
.endc

.end
