* ----------------------------------------------------------------------
* disc_stage2.spice    Second discriminator stage and matched inverters
* ----------------------------------------------------------------------

.subckt disc_stage2 inp inn s2 out vtrip ib vdd vss

* ----------------------------------------------------------------------
* Bias input
* ----------------------------------------------------------------------
* The tail copies the replica inverter's current instead of ib. The
* inverter current moves by about 10x over process and supply, and the
* stage gain is the pair's gm over the load inverter's, so a tail that
* follows the inverters holds the gain near 1.3 where a constant-gm tail
* gives 0.45 to 2. The diode only terminates the bias output.
* two 5 um units at 10 uA
xm_bias    ib      ib      vss     vss  sg13_lv_nmos  w=10u   l=1u    ng=2

* ----------------------------------------------------------------------
* Tail
* ----------------------------------------------------------------------
* 6.7x the replica NMOS, about 0.3 mA at 27 C
xm_tail    tail    vtrip   vss     vss  sg13_lv_nmos  w=10u   l=0.2u  ng=2

* ----------------------------------------------------------------------
* Input pair and mirror load
* ----------------------------------------------------------------------
* the inverter NMOS's current density, for a gain near 1.3
xm_inp     sb      inp     tail    vss  sg13_lv_nmos  w=6u    l=0.2u  ng=2
* matched to xm_inp
xm_inn     s2      inn     tail    vss  sg13_lv_nmos  w=6u    l=0.2u  ng=2
* wide, so sb stays near s2 at the fast cold corner's 0.6 mA tail
xm_mir_in  sb      sb      vdd     vdd  sg13_lv_pmos  w=40u   l=0.4u  ng=8
* matched to xm_mir_in
xm_mir_out s2      sb      vdd     vdd  sg13_lv_pmos  w=40u   l=0.4u  ng=8

* ----------------------------------------------------------------------
* Matched inverters
* ----------------------------------------------------------------------
* The load, output and replica inverters are equal, so s2 sits at vtrip
* at balance and the output inverter trips at the replica's voltage.
* load on s2, about 45 uA and 0.75 mS at 27 C
xm_load_n  s2      s2      vss     vss  sg13_lv_nmos  w=1.5u  l=0.2u  ng=1
* three times the NMOS width puts vtrip near 0.53 V at 1.08 V
xm_load_p  s2      s2      vdd     vdd  sg13_lv_pmos  w=4.5u  l=0.2u  ng=1
* output inverter, equal to the load
xm_inv_n   trip    s2      vss     vss  sg13_lv_nmos  w=1.5u  l=0.2u  ng=1
* equal to xm_load_p
xm_inv_p   trip    s2      vdd     vdd  sg13_lv_pmos  w=4.5u  l=0.2u  ng=1
* replica, equal to the load
xm_rep_n   vtrip   vtrip   vss     vss  sg13_lv_nmos  w=1.5u  l=0.2u  ng=1
* equal to xm_load_p
xm_rep_p   vtrip   vtrip   vdd     vdd  sg13_lv_pmos  w=4.5u  l=0.2u  ng=1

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
