* ----------------------------------------------------------------------
* disc_stage2.spice    Second discriminator stage and matched inverters
* ----------------------------------------------------------------------

.subckt disc_stage2 inp inn s2 out vtrip ib vdd vss

* ----------------------------------------------------------------------
* Bias input
* ----------------------------------------------------------------------
* The tail copies the replica inverter's current instead of ib. The
* stage gain is the pair's gm over the load inverter's, so a tail that
* follows the inverters holds the gain over process and supply. The
* diode only terminates the bias output.
* two 5 um units at 10 uA
xm_bias    ib      ib      vss     vss  sg13_lv_nmos  w=10u   l=1u    ng=2

* ----------------------------------------------------------------------
* Tail
* ----------------------------------------------------------------------
* 4x the replica NMOS, about 0.3 mA at 27 C
xm_tail    tail    vtrip   vss     vss  sg13_lv_nmos  w=12u   l=0.6u  ng=2

* ----------------------------------------------------------------------
* Input pair and 1:3 mirror load
* ----------------------------------------------------------------------
* The inn side and the mirror output are three times the inp side, so
* s2 can be pulled up by three times the tail current. At 1.08 V and
* -40 C the load inverter needs about 0.25 mA at vtrip + 0.33 V, which
* a 1:1 pair cannot source from its 0.1 mA tail.
* one unit, sets the gain near 1.4 with the 1:3 split
xm_inp     sb      inp     tail    vss  sg13_lv_nmos  w=2.6u  l=0.3u  ng=1
* three units of xm_inp
xm_inn     s2      inn     tail    vss  sg13_lv_nmos  w=7.8u  l=0.3u  ng=3
* wide for a low saturation voltage at the full tail current
xm_mir_in  sb      sb      vdd     vdd  sg13_lv_pmos  w=10u   l=0.3u  ng=2
* three units of xm_mir_in
xm_mir_out s2      sb      vdd     vdd  sg13_lv_pmos  w=30u   l=0.3u  ng=6

* ----------------------------------------------------------------------
* Matched inverters
* ----------------------------------------------------------------------
* The load, output and replica inverters are equal, so s2 sits at vtrip
* at balance and the output inverter trips at the replica's voltage.
* Each has 11 um2 of gate on a 0.6 um channel against trip mismatch,
* which loads s2 with an estimated 0.2 pF from the gate capacitances.
* load on s2, about 75 uA and 1 mS at 27 C
xm_load_n  s2      s2      vss     vss  sg13_lv_nmos  w=3u    l=0.6u  ng=1
* five times the NMOS width puts vtrip near 0.51 V at 1.08 V
xm_load_p  s2      s2      vdd     vdd  sg13_lv_pmos  w=15u   l=0.6u  ng=2
* output inverter, equal to the load
xm_inv_n   trip    s2      vss     vss  sg13_lv_nmos  w=3u    l=0.6u  ng=1
* equal to xm_load_p
xm_inv_p   trip    s2      vdd     vdd  sg13_lv_pmos  w=15u   l=0.6u  ng=2
* replica, equal to the load
xm_rep_n   vtrip   vtrip   vss     vss  sg13_lv_nmos  w=3u    l=0.6u  ng=1
* equal to xm_load_p
xm_rep_p   vtrip   vtrip   vdd     vdd  sg13_lv_pmos  w=15u   l=0.6u  ng=2

* ----------------------------------------------------------------------
* Output buffers
* ----------------------------------------------------------------------
* small first buffer keeps the load on the trip node light
xm_buf1_n  drive   trip    vss     vss  sg13_lv_nmos  w=1u    l=0.13u ng=1
* twice the NMOS width
xm_buf1_p  drive   trip    vdd     vdd  sg13_lv_pmos  w=2u    l=0.13u ng=1
* drives the output wire
xm_buf2_n  out     drive   vss     vss  sg13_lv_nmos  w=3u    l=0.13u ng=1
* twice the NMOS width
xm_buf2_p  out     drive   vdd     vdd  sg13_lv_pmos  w=6u    l=0.13u ng=2

.ends disc_stage2
