Pewtick tia operating-point bench

* ----------------------------------------------------------------------
* block_tia_op.sp    TIA input device and output resistance at rest
* ----------------------------------------------------------------------

.options method=gear reltol=1e-4

* ----------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------
vdd      vdd      0        {vdd}
vss      vss      0        0
iref     vdd      iref     10u

xbias    iref  ib  ib_s1  ib_s2  ib_srv  ibn_lad  ibp_lad  vdd  vss  bias

* stage 2 and ladder bias diodes
xload_s2   ib_s2    ib_s2    vss  vss  sg13_lv_nmos w=10u l=1u ng=2
xload_ln   ibn_lad  ibn_lad  vss  vss  sg13_lv_nmos w=5u  l=1u ng=2
xload_lp   ibp_lad  ibp_lad  vdd  vdd  sg13_lv_pmos w=32u l=4u ng=8

* ----------------------------------------------------------------------
* Amplifier and its loads, as in block_tia
* ----------------------------------------------------------------------
xdut     in       out      out      vref_bl  rep  rep  ib  vdd  vss  tia
csensor  in       vss      3.5p
xs1      out      vref_bl  s1p      s1n      ib_s1  vdd  vss  disc_stage1

* servo inputs held level
vs2      s2       vss      0.65
vtarget  vtarget  vss      0.65
xsrv     s2       vtarget  vc       in       ib_srv  vdd  vss  servo

.control
op

* input device against Rf
* The constant-gm core holds gm1 x Rf only while the input device follows it.
let gm1     = @n.xdut.xn1.nsg13_lv_nmos[gm]
let id1     = @n.xdut.xn1.nsg13_lv_nmos[ids]
let rf      = @n.xdut.xrf.nr1[r_ac]
let id1_ma  = 1e3*id1
let gm1_ms  = 1e3*gm1
let gm1_rf  = gm1*rf
echo "id1_ma = $&id1_ma"
echo "gm1_ms = $&gm1_ms"
echo "gm1_rf = $&gm1_rf"

* cascoded sides, each ro1 + ro2 + (gm2 + gmb2) ro1 ro2
let ro_n1   = 1/@n.xdut.xn1.nsg13_lv_nmos[gds]
let ro_n2   = 1/@n.xdut.xn2.nsg13_lv_nmos[gds]
let gm_n2   = @n.xdut.xn2.nsg13_lv_nmos[gm] + @n.xdut.xn2.nsg13_lv_nmos[gmb]
let ro_p1   = 1/@n.xdut.xp1.nsg13_lv_pmos[gds]
let ro_p2   = 1/@n.xdut.xp2.nsg13_lv_pmos[gds]
let gm_p2   = @n.xdut.xp2.nsg13_lv_pmos[gm] + @n.xdut.xp2.nsg13_lv_pmos[gmb]
let r_nmos  = ro_n1 + ro_n2 + gm_n2*ro_n1*ro_n2
let r_pmos  = ro_p1 + ro_p2 + gm_p2*ro_p1*ro_p2
let r_trans = r_nmos*r_pmos/(r_nmos + r_pmos)

* RL || Rf from the cell's own bars
let r_load  = 1/(1/@n.xdut.xrlu.nr1[r_ac] + 1/@n.xdut.xrld.nr1[r_ac] + 1/rf)

let r_nmos_kohm = 1e-3*r_nmos
let r_pmos_kohm = 1e-3*r_pmos
let r_load_kohm = 1e-3*r_load
let rout_ratio  = r_trans/r_load
echo "r_nmos_kohm = $&r_nmos_kohm"
echo "r_pmos_kohm = $&r_pmos_kohm"
echo "r_load_kohm = $&r_load_kohm"
echo "rout_ratio = $&rout_ratio"

* drain voltages of the NMOS stack
let vds_n1_v = v(xdut.x)
let vds_n2_v = v(out) - v(xdut.x)
let in_v     = v(in)
let out_v    = v(out)
echo "vds_n1_v = $&vds_n1_v"
echo "vds_n2_v = $&vds_n2_v"
echo "in_v = $&in_v"
echo "out_v = $&out_v"
.endc

.end
