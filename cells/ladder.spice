* ----------------------------------------------------------------------
* ladder.spice    Threshold ladder and code selector
* ----------------------------------------------------------------------

.subckt ladder_mux in0 in1 sel selb out vdd vss
* input 0 pass pair, minimum size as the output drives only a gate
xmn_pass0   in0  selb  out  vss  sg13_lv_nmos w=0.3u l=0.13u
* input 0 pass pair, pmos side
xmp_pass0   in0  sel   out  vdd  sg13_lv_pmos w=0.3u l=0.13u
* input 1 pass pair, minimum size as the output drives only a gate
xmn_pass1   in1  sel   out  vss  sg13_lv_nmos w=0.3u l=0.13u
* input 1 pass pair, pmos side
xmp_pass1   in1  selb  out  vdd  sg13_lv_pmos w=0.3u l=0.13u
.ends ladder_mux

.subckt ladder vtrip thr0 thr1 thr2 thr3 vtarget ibn ibp vdd vss

* ----------------------------------------------------------------------
* Code inverters
* ----------------------------------------------------------------------

* thr0 complement, minimum size for a static input
xmp_inv0    thr0b  thr0   vdd   vdd   sg13_lv_pmos w=0.3u l=0.13u
* thr0 complement pull-down
xmn_inv0    thr0b  thr0   vss   vss   sg13_lv_nmos w=0.3u l=0.13u

* thr1 complement, minimum size for a static input
xmp_inv1    thr1b  thr1   vdd   vdd   sg13_lv_pmos w=0.3u l=0.13u
* thr1 complement pull-down
xmn_inv1    thr1b  thr1   vss   vss   sg13_lv_nmos w=0.3u l=0.13u

* thr2 complement, minimum size for a static input
xmp_inv2    thr2b  thr2   vdd   vdd   sg13_lv_pmos w=0.3u l=0.13u
* thr2 complement pull-down
xmn_inv2    thr2b  thr2   vss   vss   sg13_lv_nmos w=0.3u l=0.13u

* thr3 complement, minimum size for a static input
xmp_inv3    thr3b  thr3   vdd   vdd   sg13_lv_pmos w=0.3u l=0.13u
* thr3 complement pull-down
xmn_inv3    thr3b  thr3   vss   vss   sg13_lv_nmos w=0.3u l=0.13u

* ----------------------------------------------------------------------
* Current mirrors
* ----------------------------------------------------------------------

* pmos diode, long for output resistance and wide to stay saturated at 0.2 V
xmp_diode   ibp      ibp      vdd   vdd   sg13_lv_pmos w=32u l=4u ng=8
* source into the string top, a copy of the diode
xmp_source  top      ibp      vdd   vdd   sg13_lv_pmos w=32u l=4u ng=8
* nmos diode, long for output resistance

xmn_diode   ibn      ibn      vss   vss   sg13_lv_nmos w=8u  l=4u ng=2
* sink from the string bottom, 5 % narrower than the diode
* The sink sits at vtrip, above the diode's own drain voltage, and would
* otherwise take 0.5 uA more than the source gives from the replica.
xmn_sink    vtrip    ibn      vss   vss   sg13_lv_nmos w=7.6u l=4u ng=2


* ----------------------------------------------------------------------
* Resistor string
* ----------------------------------------------------------------------
* The step is centred once on the firing charge that the dcshift bench
* measures at tt, with the dynamic overdrive of the output inverter
* included. It puts code 5 near 1.24 fC at -40 and 125 C on the
* schematic, since the drawn cells' wiring adds about 0.06 fC.

* step 1, 8.4 mV at 10 uA
xr_step1   tap1    vtrip   vss  rppd  w=1u l=3.21u b=0
* step 2, 8.4 mV at 10 uA
xr_step2   tap2    tap1    vss  rppd  w=1u l=3.21u b=0
* step 3, 8.4 mV at 10 uA
xr_step3   tap3    tap2    vss  rppd  w=1u l=3.21u b=0
* step 4, 8.4 mV at 10 uA
xr_step4   tap4    tap3    vss  rppd  w=1u l=3.21u b=0
* step 5, 8.4 mV at 10 uA
xr_step5   tap5    tap4    vss  rppd  w=1u l=3.21u b=0
* step 6, 8.4 mV at 10 uA
xr_step6   tap6    tap5    vss  rppd  w=1u l=3.21u b=0
* step 7, 8.4 mV at 10 uA
xr_step7   tap7    tap6    vss  rppd  w=1u l=3.21u b=0
* step 8, 8.4 mV at 10 uA
xr_step8   tap8    tap7    vss  rppd  w=1u l=3.21u b=0
* step 9, 8.4 mV at 10 uA
xr_step9   tap9    tap8    vss  rppd  w=1u l=3.21u b=0
* step 10, 8.4 mV at 10 uA
xr_step10  tap10   tap9    vss  rppd  w=1u l=3.21u b=0
* step 11, 8.4 mV at 10 uA
xr_step11  tap11   tap10   vss  rppd  w=1u l=3.21u b=0
* step 12, 8.4 mV at 10 uA
xr_step12  tap12   tap11   vss  rppd  w=1u l=3.21u b=0
* step 13, 8.4 mV at 10 uA
xr_step13  tap13   tap12   vss  rppd  w=1u l=3.21u b=0
* step 14, 8.4 mV at 10 uA
xr_step14  tap14   tap13   vss  rppd  w=1u l=3.21u b=0
* step 15, 8.4 mV at 10 uA
xr_step15  top     tap14   vss  rppd  w=1u l=3.21u b=0

* ----------------------------------------------------------------------
* Selector tree, thr0 first
* ----------------------------------------------------------------------

xmux0_0   vtrip    tap1     thr0 thr0b sel0_0   vdd vss ladder_mux
xmux0_1   tap2     tap3     thr0 thr0b sel0_1   vdd vss ladder_mux
xmux0_2   tap4     tap5     thr0 thr0b sel0_2   vdd vss ladder_mux
xmux0_3   tap6     tap7     thr0 thr0b sel0_3   vdd vss ladder_mux
xmux0_4   tap8     tap9     thr0 thr0b sel0_4   vdd vss ladder_mux
xmux0_5   tap10    tap11    thr0 thr0b sel0_5   vdd vss ladder_mux
xmux0_6   tap12    tap13    thr0 thr0b sel0_6   vdd vss ladder_mux
xmux0_7   tap14    top      thr0 thr0b sel0_7   vdd vss ladder_mux
xmux1_0   sel0_0   sel0_1   thr1 thr1b sel1_0   vdd vss ladder_mux
xmux1_1   sel0_2   sel0_3   thr1 thr1b sel1_1   vdd vss ladder_mux
xmux1_2   sel0_4   sel0_5   thr1 thr1b sel1_2   vdd vss ladder_mux
xmux1_3   sel0_6   sel0_7   thr1 thr1b sel1_3   vdd vss ladder_mux
xmux2_0   sel1_0   sel1_1   thr2 thr2b sel2_0   vdd vss ladder_mux
xmux2_1   sel1_2   sel1_3   thr2 thr2b sel2_1   vdd vss ladder_mux
xmux3_0   sel2_0   sel2_1   thr3 thr3b vtarget  vdd vss ladder_mux

.ends ladder
