Servo output range on its own, biased by the bias block

* ----------------------------------------------------------------------
* servo_range.sp    Servo sink and source current at the range ends
* ----------------------------------------------------------------------

.include cells/bias.spice

.options method=gear reltol=1e-4

* supply and reference
vsupply   vdd      0        {vdd}
vground   vss      0        0
iref      vdd      iref     10u
vtarget   vtarget  0        0.63

* bias block
* The outputs that the servo does not use are returned to the rails.
xbias     iref  ib_tia  ib_s1  ib_s2  ib_srv  ibn_lad  ibp_lad  vdd  vss  bias
vtia      vdd      ib_tia   0
vs1       ib_s1    vss      0
vs2       ib_s2    vss      0
vladn     ibn_lad  vss      0
vladp     vdd      ibp_lad  0

* device under test
* s2 sits 50 mV off vtarget, so the integrator rails vc, and the output
* is held at the end of the TIA input's range that it must still reach.
vsense    s2       0        0.58
vout      iout     0        0.45
xdut      s2  vtarget  vc  iout  ib_srv  vdd  vss  servo

.control
set noaskquit

* s2 low, full sink at 0.45 V
op
let sink_ua = -i(vout)*1e6
echo "sink_ua = $&sink_ua"

* s2 high, full source at 0.75 V
alter vsense dc = 0.68
alter vout dc = 0.75
op
let source_ua = i(vout)*1e6
echo "source_ua = $&source_ua"
.endc

.end
