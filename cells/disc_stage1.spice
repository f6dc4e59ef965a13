* ----------------------------------------------------------------------
* disc_stage1.spice    Cascoded first discriminator stage with rppd loads
* ----------------------------------------------------------------------

.subckt disc_stage1 inp inn outp outn ib vdd vss

* ----------------------------------------------------------------------
* Tail mirror
* ----------------------------------------------------------------------
* The mirror runs in weak inversion, where drain-induced barrier lowering
* moves the copied current by several percent per 0.1 V of tail voltage.
* A replica pair device holds the reference drain at the tail voltage, so
* the pair current stays a fixed multiple of ib over temperature.
* eight 5 um units at 10 uA, long channel against barrier lowering
xm_bias    refd    ib      vss     vss  sg13_lv_nmos  w=40u   l=2u    ng=8
* pair current density at 10 uA, so refd sits at the tail voltage
xm_refpair ib      inn     refd    vss  sg13_lv_nmos  w=8u   l=0.3u  ng=2
* 16x the bias diode for a 160 uA tail, 5 uA of it into the cascode bias
xm_tail    tail    ib      vss     vss  sg13_lv_nmos  w=640u  l=2u    ng=128

* ----------------------------------------------------------------------
* Cascode and bleed bias
* ----------------------------------------------------------------------
* half the bias diode for 5 uA
xm_cbn     cbp     ib      vss     vss  sg13_lv_nmos  w=20u   l=2u    ng=4
* PMOS reference for the cascode bias and the bleeds
xm_cbp     cbp     cbp     vdd     vdd  sg13_lv_pmos  w=2u    l=0.5u  ng=1
* equal copy, 5 uA into the cascode bias stack
xm_cbc     casc    cbp     vdd     vdd  sg13_lv_pmos  w=2u    l=0.5u  ng=1

* The stack sits on the tail node, so the cascode gate follows the input
* common mode. Its 5 uA returns through the tail source.
* cascode current density at 5 uA, so it copies the cascode gate-source voltage
xm_cdiode  casc    casc    cmid    vss  sg13_lv_nmos  w=2u    l=0.13u ng=1
* 34 kohm in four bars, 0.17 V of pair drain-source voltage at 27 C, rising with T as the pair needs
xr_cbias_1 cmid    cb1     vss     rppd  w=0.5u  l=16.25u  b=0
xr_cbias_2 cb1     cb2     vss     rppd  w=0.5u  l=16.25u  b=0
xr_cbias_3 cb2     cb3     vss     rppd  w=0.5u  l=16.25u  b=0
xr_cbias_4 cb3     tail    vss     rppd  w=0.5u  l=16.25u  b=0

* ----------------------------------------------------------------------
* Input pair and cascodes
* ----------------------------------------------------------------------
* 17 um2 each keeps the load on tia_out under 0.1 pF; the servo cancels its offset
xm_inp     dn      inp     tail    vss  sg13_lv_nmos  w=56u   l=0.3u  ng=14
* matched to xm_inp
xm_inn     dp      inn     tail    vss  sg13_lv_nmos  w=56u   l=0.3u  ng=14
* short and wide, so its drain keeps headroom above the pair
xm_casc_n  outn    casc    dn      vss  sg13_lv_nmos  w=32u   l=0.13u ng=8
* matched to xm_casc_n
xm_casc_p  outp    casc    dp      vss  sg13_lv_nmos  w=32u   l=0.13u ng=8

* ----------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------
* The bleeds carry about half of each branch current, so the output
* common mode keeps the cascodes saturated at 1.08 V and 125 C in both
* the slow and the fast process, where the constant-gm current is highest.
* The gain stays gm x R.
* 8.9 kohm for a gain of 10 to 12 with the constant-gm pair
xr_outn    vdd     outn    vss     rppd  w=1u  l=34u  b=0
* matched to xr_outn
xr_outp    vdd     outp    vss     rppd  w=1u  l=34u  b=0
* 7.5x the PMOS reference at its length, about 38 uA at 27 C
xm_bleed_n outn    cbp     vdd     vdd  sg13_lv_pmos  w=15u   l=0.5u  ng=2
* matched to xm_bleed_n
xm_bleed_p outp    cbp     vdd     vdd  sg13_lv_pmos  w=15u   l=0.5u  ng=2

.ends disc_stage1
