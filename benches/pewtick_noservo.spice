* ----------------------------------------------------------------------
* pewtick_noservo.spice    Channel copy with a fixed threshold, no servo
* ----------------------------------------------------------------------

.subckt pewtick_noservo in iref thr0 thr1 thr2 thr3 out vdd vss

* blocks
* The ladder stays so that vtrip carries the same load as in the channel.
xtia    in tia_out tia_out vref_bl rep rep ib_tia vdd vss          tia
xs1     tia_out vref_fixed s1p s1n ib_s1 vdd vss                    disc_stage1
xs2     s1p s1n vtarget s2 out vtrip cmg cmg ib_s2 vdd vss          disc_stage2
xlad    vtrip thr0 thr1 thr2 thr3 vtarget ibn_lad ibp_lad vdd vss   ladder
xbias   iref ib_tia ib_s1 ib_s2 ib_fixed ibn_lad ibp_lad vdd vss    bias

* ----------------------------------------------------------------------
* Fixed threshold
* ----------------------------------------------------------------------
* A small copy of the bias cell's 10 uA servo current flows from a PMOS
* mirror through the step resistor and the TIA's own 100 kohm reference
* filter into the replica output, so stage 1 compares tia_out with a fixed
* level set against the baseline. Without the servo, s2 rests at vtarget
* plus the chain gain times stage 1's input difference, so the level is
* held near tia_out's rest, which lies 7 mV above the replica's. Code 5
* then fires at 1.19 fC at tt and 27 C without mismatch, with the TIA and
* stage 1 extracted.
* servo bias termination, as in the servo
xmn_fixed_bias  ib_fixed    ib_fixed    vss  vss  sg13_lv_nmos w=5u    l=1u   ng=2
* long and narrow, about 250 nA, 1/40 of the bias
xmn_fixed_copy  pmirror     ib_fixed    vss  vss  sg13_lv_nmos w=0.5u  l=8u
* PMOS mirror diode
xmp_fixed_diode pmirror     pmirror     vdd  vdd  sg13_lv_pmos w=1u    l=2u
* a quarter of the diode, 62 nA, lifts vref_fixed 6.5 mV above rep
xmp_fixed_src   vref_fixed  pmirror     vdd  vdd  sg13_lv_pmos w=0.56u l=5.1u
* step resistor, 5.2 kohm
xr_fixed        vref_bl     vref_fixed  vss       rppd         w=0.5u  l=10u  b=0

* wire loads
cw_in          in          vss  20f
cw_tia_out     tia_out     vss  10f
cw_vref_bl     vref_bl     vss  10f
cw_vref_fixed  vref_fixed  vss   5f
cw_s1p         s1p         vss   5f
cw_s1n         s1n         vss   5f
cw_s2          s2          vss  10f
cw_vtrip       vtrip       vss  15f
cw_vtarget     vtarget     vss  10f
cw_out         out         vss  20f
cw_ib_tia      ib_tia      vss  30f
cw_ib_s1       ib_s1       vss  30f
cw_ib_s2       ib_s2       vss  30f
cw_ib_fixed    ib_fixed    vss  30f
cw_pmirror     pmirror     vss   5f
cw_ibn_lad     ibn_lad     vss  30f
cw_ibp_lad     ibp_lad     vss  30f
.ends pewtick_noservo
