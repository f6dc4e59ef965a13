* ----------------------------------------------------------------------
* disc_stage2.spice    Resistively loaded second stage and inverters
* ----------------------------------------------------------------------

.subckt disc_stage2 inp inn vtarget s2 out vtrip cmo cmg ib vdd vss

* ----------------------------------------------------------------------
* Tail
* ----------------------------------------------------------------------
* four 10 um units at 10 uA from the constant-gm core
xm_bias    ib      ib      vss     vss  sg13_lv_nmos  w=40u   l=2u    ng=4
* 56 units, 140 uA, wide for 0.12 V of tail at ss_hot
* The 2 um length keeps the tail current from following stage 1's
* output common mode, which moves after a 100 fC pulse and showed in
* the recovery bench.
xm_tail_p  src     ib      vss     vss  sg13_lv_nmos  w=560u  l=2u    ng=56
* equal to xm_tail_p, 0.28 mA in all
xm_tail_n  src     ib      vss     vss  sg13_lv_nmos  w=560u  l=2u    ng=56

* ----------------------------------------------------------------------
* Input pair
* ----------------------------------------------------------------------
* Seen at s2 alone the gain is gm x R2 / 2. At ff_cold stage 1's outputs
* rest near 1.1 V, so the pair is short enough that its gate-source
* voltage keeps it in saturation there, and wide enough that the tail
* keeps its room at ss_hot.
* 20 um at 0.13 um, 2.6 um2 of gate on stage 1's outputs
xm_inp     s2b     inp     src     vss  sg13_lv_nmos  w=20u   l=0.13u ng=4
* matched to xm_inp
xm_inn     s2      inn     src     vss  sg13_lv_nmos  w=20u   l=0.13u ng=4

* ----------------------------------------------------------------------
* Loads and common-mode feed
* ----------------------------------------------------------------------
* R2, 1.95 kohm, 0.2 V of swing at ss_cold and top below vdd at ss_hot
xr_load_n  top     s2      vss          rppd          w=1u    l=7.5u  b=0
* matched to xr_load_n
xr_load_p  top     s2b     vss          rppd          w=1u    l=7.5u  b=0
* 2.16 kohm feed, enough drop with the trim off at ss_cold and code 0
xr_feed    vdd     top     vss          rppd          w=1u    l=8.3u  b=0
* trim in parallel with the feed, carries 0.4 mA with 0.1 V across at ss_hot
xm_trim    top     cmg     vdd     vdd  sg13_lv_pmos  w=96u   l=0.13u ng=16

* ----------------------------------------------------------------------
* Common-mode loop
* ----------------------------------------------------------------------
* The loop holds the outputs' midpoint at vtarget, so the pair rests at
* balance at every code. The top node carries no signal, since the tail
* current is fixed. The amplifier output cmo reaches the trim gate cmg
* through the channel top, where the loop bench can open it.
* 21 kohm sense resistors, about ten times R2
xr_sense_n s2      cm      vss          rppd          w=0.5u  l=40.5u b=0
* matched to xr_sense_n
xr_sense_p s2b     cm      vss          rppd          w=0.5u  l=40.5u b=0
* a quarter unit, 0.6 uA tail, for a crossover near 1 MHz
xm_cm_tail cm_src  ib      vss     vss  sg13_lv_nmos  w=2.5u  l=2u    ng=1
* Small devices keep the mirror's pole far above the loop's crossover.
* sense side
xm_cm_sns  cm_d    cm      cm_src  vss  sg13_lv_nmos  w=2u    l=0.5u  ng=1
* target side, drives the trim gate
xm_cm_tgt  cmo     vt_slow cm_src  vss  sg13_lv_nmos  w=2u    l=0.5u  ng=1
* mirror diode
xm_cm_dio  cm_d    cm_d    vdd     vdd  sg13_lv_pmos  w=1u    l=0.5u  ng=1
* mirror output
xm_cm_out  cmo     cm_d    vdd     vdd  sg13_lv_pmos  w=1u    l=0.5u  ng=1
* dominant pole of the loop, 6 pF to vdd in six units
* The loop is slow on purpose. A 100 fC pulse drives the pair into
* triode and kicks the loop, and a slow loop takes a smaller kick, which
* the recovery bench sees at 25 ns.
xc_cm_1    cmo     vdd                  cap_cmim      w=22u   l=22u
xc_cm_2    cmo     vdd                  cap_cmim      w=22u   l=22u
xc_cm_3    cmo     vdd                  cap_cmim      w=22u   l=22u
xc_cm_4    cmo     vdd                  cap_cmim      w=22u   l=22u
xc_cm_5    cmo     vdd                  cap_cmim      w=22u   l=22u
xc_cm_6    cmo     vdd                  cap_cmim      w=22u   l=22u

* target filter
* The servo OTA's input pair couples its own signal into vtarget, which
* the loop would carry straight to s2, so the target reaches the loop
* behind an RC of about 1.7 us. Without it the servo loop's phase margin
* fell to 53 deg at ss_cold.
* 480 kohm, four series bars of 230 um
xr_vt_1    vtarget vt_1    vss          rppd          w=0.5u  l=230u  b=0
xr_vt_2    vt_1    vt_2    vss          rppd          w=0.5u  l=230u  b=0
xr_vt_3    vt_2    vt_3    vss          rppd          w=0.5u  l=230u  b=0
xr_vt_4    vt_3    vt_slow vss          rppd          w=0.5u  l=230u  b=0
* 3.6 pF to vss in two units
xc_vt_1    vt_slow vss                  cap_cmim      w=30u   l=30u
xc_vt_2    vt_slow vss                  cap_cmim      w=30u   l=30u

* ----------------------------------------------------------------------
* Matched inverters
* ----------------------------------------------------------------------
* The output and replica inverters are equal, so the output inverter
* trips at vtrip. Each has 11 um2 of gate on a 0.6 um channel against
* trip mismatch.
* output inverter, about 75 uA and 1 mS at 27 C
xm_inv_n   trip    s2      vss     vss  sg13_lv_nmos  w=3u    l=0.6u  ng=1
* five times the NMOS width puts vtrip near 0.51 V at 1.08 V
xm_inv_p   trip    s2      vdd     vdd  sg13_lv_pmos  w=15u   l=0.6u  ng=2
* replica, equal to the output inverter
xm_rep_n   vtrip   vtrip   vss     vss  sg13_lv_nmos  w=3u    l=0.6u  ng=1
* equal to xm_inv_p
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
