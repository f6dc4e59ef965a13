Pewtick bias block bench

* ----------------------------------------------------------------------
* block_bias.sp    Bias cell currents, compliance and start-up
* ----------------------------------------------------------------------

.options method=gear reltol=1e-4

* ----------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------

vsupply  vdd       0        {vdd}
vss      vss       0        0
vcell    vdd       vdd_cell 0
iref     vdd       iref     10u

* ----------------------------------------------------------------------
* Cell on its real loads
* ----------------------------------------------------------------------

xdut  iref tia s1 s2 srv ladn ladp vdd_cell vss  bias

vm_tia   tia_d    tia      0
vm_s1    s1       s1_d     0
vm_s2    s2       s2_d     0
vm_srv   srv      srv_d    0
vm_ladn  ladn     ladn_d   0
vm_ladp  ladp_d   ladp     0

* tia input-device bias diode
xload_tia   tia_d  tia_d  vdd  vdd  sg13_lv_pmos w=4u l=0.5u
* stage tail and servo bias diodes
xload_s1    s1_d   s1_d   vss  vss  sg13_lv_nmos w=4u l=1u
xload_s2    s2_d   s2_d   vss  vss  sg13_lv_nmos w=4u l=1u
xload_srv   srv_d  srv_d  vss  vss  sg13_lv_nmos w=5u l=1u
xload_ladn  ladn_d ladn_d vss  vss  sg13_lv_nmos w=5u l=1u
* ladder pmos mirror diode
xload_ladp  ladp_d ladp_d vdd  vdd  sg13_lv_pmos w=8u l=2u

ctia   tia   0  10f
cs1    s1    0  10f
cs2    s2    0  10f
csrv   srv   0  10f
cladn  ladn  0  10f
cladp  ladp  0  10f

* ----------------------------------------------------------------------
* Compliance copies
* ----------------------------------------------------------------------

* Outputs held at the low and the high end of their ranges.
iref_low   vdd  iref_low   10u
iref_high  vdd  iref_high  10u
xlow   iref_low  tia_low  s1_low  s2_low  srv_low  ladn_low  ladp_low  vdd vss bias
xhigh  iref_high tia_high s1_high s2_high srv_high ladn_high ladp_high vdd vss bias

vtia_low    tia_low    0  {vdd-0.7}
vs1_low     s1_low     0  0.3
vs2_low     s2_low     0  0.3
vsrv_low    srv_low    0  0.3
vladn_low   ladn_low   0  0.3
vladp_low   ladp_low   0  {vdd-0.7}
vtia_high   tia_high   0  {vdd-0.4}
vs1_high    s1_high    0  0.55
vs2_high    s2_high    0  0.55
vsrv_high   srv_high   0  0.55
vladn_high  ladn_high  0  0.55
vladp_high  ladp_high  0  {vdd-0.4}

* ----------------------------------------------------------------------
* Slow supply ramp
* ----------------------------------------------------------------------

* The bench reference follows the supply, as a real source cannot drive its pin above it.
vramp      vdd_ramp  0  pwl(0 0 50u {vdd})
iref_ramp  vdd_ramp  iref_ramp  pwl(0 0 50u 10u)
xramp  iref_ramp tia_ramp s1_ramp s2_ramp srv_ramp ladn_ramp ladp_ramp vdd_ramp vss bias
* ramp loads, same as the main copy
xramp_tia   tia_ramp  tia_ramp  vdd_ramp vdd_ramp sg13_lv_pmos w=4u l=0.5u
xramp_s1    s1_ramp   s1_ramp   vss vss sg13_lv_nmos w=4u l=1u
xramp_s2    s2_ramp   s2_ramp   vss vss sg13_lv_nmos w=4u l=1u
xramp_srv   srv_ramp  srv_ramp  vss vss sg13_lv_nmos w=5u l=1u
xramp_ladn  ladn_ramp ladn_ramp vss vss sg13_lv_nmos w=5u l=1u
xramp_ladp  ladp_ramp ladp_ramp vdd_ramp vdd_ramp sg13_lv_pmos w=8u l=2u

.control
save all

* ----------------------------------------------------------------------
* Operating point
* ----------------------------------------------------------------------

op
let tia_ua  = i(vm_tia)*1e6
let s1_ua   = i(vm_s1)*1e6
let s2_ua   = i(vm_s2)*1e6
let srv_ua  = i(vm_srv)*1e6
let ladn_ua = i(vm_ladn)*1e6
let ladp_ua = i(vm_ladp)*1e6
let idd_ua  = i(vcell)*1e6
let core_n_mv = v(xdut.core_n)*1e3
let core_r_mv = v(xdut.core_r)*1e3
echo "ib_tia_ua = $&tia_ua"
echo "ib_s1_ua = $&s1_ua"
echo "ib_s2_ua = $&s2_ua"
echo "ib_srv_ua = $&srv_ua"
echo "ibn_lad_ua = $&ladn_ua"
echo "ibp_lad_ua = $&ladp_ua"
echo "idd_ua = $&idd_ua"
echo "core_n_mv = $&core_n_mv"
echo "core_r_mv = $&core_r_mv"
set core_op = $&core_r_mv
let tia_v = v(tia)
let s1_v = v(s1)
let srv_v = v(srv)
let ladp_v = v(ladp)
let casc_n = v(xdut.casc_n)
let casc_p = v(xdut.casc_p)
let core_p = v(xdut.core_p)
let iref_v = v(iref)
print tia_v s1_v srv_v ladp_v casc_n casc_p core_p iref_v v(xdut.start) v(xdut.tia_m) v(xdut.ladp_m) v(xdut.ref_m) v(xdut.pref_m) v(xdut.pref_p) v(xdut.s1_m) v(xdut.srv_m)

* ----------------------------------------------------------------------
* Compliance
* ----------------------------------------------------------------------

let low  = abs(vector(6))
let high = abs(vector(6))
let low[0]  = abs(-i(vtia_low)/i(vm_tia) - 1)
let high[0] = abs(-i(vtia_high)/i(vm_tia) - 1)
let low[1]  = abs(i(vs1_low)/i(vm_s1) - 1)
let high[1] = abs(i(vs1_high)/i(vm_s1) - 1)
let low[2]  = abs(i(vs2_low)/i(vm_s2) - 1)
let high[2] = abs(i(vs2_high)/i(vm_s2) - 1)
let low[3]  = abs(i(vsrv_low)/i(vm_srv) - 1)
let high[3] = abs(i(vsrv_high)/i(vm_srv) - 1)
let low[4]  = abs(i(vladn_low)/i(vm_ladn) - 1)
let high[4] = abs(i(vladn_high)/i(vm_ladn) - 1)
let low[5]  = abs(-i(vladp_low)/i(vm_ladp) - 1)
let high[5] = abs(-i(vladp_high)/i(vm_ladp) - 1)
let compliance_pct = 100*max(vecmax(low), vecmax(high))
echo "compliance_pct = $&compliance_pct"
print low high

* ----------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------

tran 0.2u 60u
meas tran core_r_end find v(xramp.core_r) at=59u
let startup_ratio = core_r_end/$core_op*1e3
echo "startup_ratio = $&startup_ratio"
.endc

.end
