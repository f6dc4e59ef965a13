Pewtick model servo run

* ----------------------------------------------------------------------
* model_servo.sp    Servo integrator gain, slew and output range
* ----------------------------------------------------------------------

.options method=gear reltol=1e-4 noinit

* ----------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------
vsupply  vdd  0  {vdd}
vground  vss  0  0
iref     vdd  iref  10u
xbias    iref  ib_tia  ib_s1  ib_s2  ib_srv  ibn  ibp  vdd  vss  bias

* other bias outputs into diodes like their own loads
xdio_tia  ib_tia  ib_tia  vdd  vdd  sg13_lv_pmos w=7.5u l=0.5u ng=1
xdio_s1   ib_s1   ib_s1   vss  vss  sg13_lv_nmos w=10u  l=1u   ng=2
xdio_s2   ib_s2   ib_s2   vss  vss  sg13_lv_nmos w=10u  l=1u   ng=2
xdio_n    ibn     ibn     vss  vss  sg13_lv_nmos w=5u   l=1u   ng=2
xdio_p    ibp     ibp     vdd  vdd  sg13_lv_pmos w=32u  l=4u   ng=8

* ----------------------------------------------------------------------
* Servo with its output on a held TIA input
* ----------------------------------------------------------------------
* s2 sits at the balance that the dc run finds, then steps 2 mV above
* vtarget at 2 us and 0.3 V below it at 12 us.
vtarget  vtarget  vss  0.65
vs2      s2_rest  vss  0.65
vstep    s2       s2_rest  pwl(0 0  2u 0  2.001u 0.002  12u 0.002  12.001u -0.3)
xsrv     s2  vtarget  vc  in  ib_srv  vdd  vss  servo
vin      in_hold  vss  0.47
vsense   in_hold  in  0

.control
set noaskquit
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(vc) i(vsense) v(s2)

* balance
* The integrator has no DC path, so the dc run gives the s2 at which the
* output carries no current.
dc vs2 0.6 0.7 0.02m
meas dc s2_balance when i(vsense)=0
let offset = s2_balance - 0.65
echo "servo_offset_v = $&offset"
alter vs2 dc = $&s2_balance

* steps
tran 10n 30u 0 10n
linearize v(vc) i(vsense)
wrdata servo_steps.txt v(vc) i(vsense)
.endc

.end
