* ----------------------------------------------------------------------
* pewtick.spice    Channel top with estimated wire loads
* ----------------------------------------------------------------------

* ----------------------------------------------------------------------
* Channel with its two loops brought out
* ----------------------------------------------------------------------
* The loop bench breaks the TIA loop between out and fb, the replica loop
* between rep and rep_fb, the servo loop between s2 and the servo input,
* and stage 2's common-mode loop between its amplifier and the trim gate,
* so all their ends are ports here.
.subckt pewtick_core in iref thr0 thr1 thr2 thr3 out tia_out fb rep rep_fb s2 s2_servo cmo cmg vdd vss

* blocks
xtia    in tia_out fb vref_bl rep rep_fb ib_tia vdd vss             tia
xs1     tia_out vref_bl s1p s1n ib_s1 vdd vss                       disc_stage1
xs2     s1p s1n vtarget s2 out vtrip cmo cmg ib_s2 vdd vss          disc_stage2
xsrv    s2_servo vtarget vc in ib_srv vdd vss                       servo
xlad    vtrip thr0 thr1 thr2 thr3 vtarget ibn_lad ibp_lad vdd vss   ladder
xbias   iref ib_tia ib_s1 ib_s2 ib_srv ibn_lad ibp_lad vdd vss      bias

* wire loads
* Estimated from a floorplan with the TIA, stage 1 and the servo side by
* side, about 60 um of minimum-width metal at 0.1 fF/um per short net.
* Nets that run only between drawn cells (in, tia_out, fb, vref_bl, vc)
* take their wiring from the extracted cells and carry no estimate here.
cw_s1p      s1p       vss   5f
cw_s1n      s1n       vss   5f
cw_s2       s2        vss  10f
cw_s2_srv   s2_servo  vss   5f
cw_vtrip    vtrip     vss  15f
cw_vtarget  vtarget   vss  10f
cw_out      out       vss  20f
cw_ib_tia   ib_tia    vss  30f
cw_ib_s1    ib_s1     vss  30f
cw_ib_s2    ib_s2     vss  30f
cw_ib_srv   ib_srv    vss  30f
cw_ibn_lad  ibn_lad   vss  30f
cw_ibp_lad  ibp_lad   vss  30f
.ends pewtick_core

* ----------------------------------------------------------------------
* Channel
* ----------------------------------------------------------------------
.subckt pewtick in iref thr0 thr1 thr2 thr3 out vdd vss
xcore   in iref thr0 thr1 thr2 thr3 out tia_out tia_out rep rep s2 s2 cmo cmo vdd vss   pewtick_core
.ends pewtick
