* ----------------------------------------------------------------------
* bias.spice    Constant-gm core and cascoded iref mirrors
* ----------------------------------------------------------------------

.subckt bias iref ib_tia ib_s1 ib_s2 ib_srv ibn_lad ibp_lad vdd vss

* ----------------------------------------------------------------------
* Reference input and cascode biases
* ----------------------------------------------------------------------

* iref diode, 64 um2 against the ladder's current mismatch
xmn_ref       ref_m    iref     vss      vss   sg13_lv_nmos w=32u  l=2u   ng=16
* reference cascode, biased from the core so that no loop can hold it off
xmn_ref_c     iref     casc_n   ref_m    vss   sg13_lv_nmos w=16u  l=0.5u ng=8

* pmos reference sink, half of iref
xmn_pref      pref_m   iref     vss      vss   sg13_lv_nmos w=16u  l=2u   ng=8
* pmos reference sink cascode
xmn_pref_c    pref     casc_n   pref_m   vss   sg13_lv_nmos w=8u   l=0.5u ng=4
* pmos reference diode, 32 um2 for matching to its copies
xmp_pref      pref_p   pref     vdd      vdd   sg13_lv_pmos w=16u  l=2u   ng=8
* pmos reference cascode
xmp_pref_c    pref     casc_p   pref_p   vdd   sg13_lv_pmos w=4u   l=0.5u ng=2

* nmos cascode bias current, 2 uA from the core
* The nmos cascode bias is fed from the core, because a feed from the iref
* mirrors would pass through the cascodes it biases and could stay off.
xmp_cn        casc_n   core_p   vdd      vdd   sg13_lv_pmos w=25.6u l=2u   ng=8
* Two short diodes in series track the core diode, so that the constant-gm
* sinks see the core diode's drain voltage at every corner, which their
* drain-induced barrier lowering needs.
* lower diode, a little below the core diode's density
xmn_cn_low    casc_mid casc_mid vss      vss   sg13_lv_nmos w=64u  l=1u   ng=16
* upper diode, at the cascodes' density
xmn_cn_high   casc_n   casc_n   casc_mid vss   sg13_lv_nmos w=1.6u l=0.5u

* pmos cascode bias current, a fifth of iref
xmn_cp        casc_p   iref     vss      vss   sg13_lv_nmos w=6.4u l=2u   ng=4
* narrow long diode sets one overdrive below the mirror gates
xmp_cp        casc_p   casc_p   vdd      vdd   sg13_lv_pmos w=1u   l=3u

* ----------------------------------------------------------------------
* Constant-gm core
* ----------------------------------------------------------------------

* core diode, 64 um2, so that the TIA sink copies it within 2 % at -40 C
xmn_core1     core_n   core_n   vss      vss   sg13_lv_nmos w=64u  l=1u   ng=16
* eight times the core diode, source on the resistor
xmn_core2     core_p   core_n   core_r   vss   sg13_lv_nmos w=512u l=1u   ng=128
* sets the core current and the gm of every device it biases
xr_core       core_r   vss      vss            rppd         w=1u   l=60u  b=0

* core pmos pair, 128 um2 each for matching to the stage tail copies
xmp_core1     core_a   core_p   vdd      vdd   sg13_lv_pmos w=64u  l=2u   ng=16
* matched to xmp_core1
xmp_core2     core_b   core_p   vdd      vdd   sg13_lv_pmos w=64u  l=2u   ng=16
* core pmos cascodes keep the pair at equal drain voltage over the supply range
xmp_core1_c   core_n   casc_p   core_a   vdd   sg13_lv_pmos w=4u   l=0.5u
* matched to xmp_core1_c
xmp_core2_c   core_p   casc_p   core_b   vdd   sg13_lv_pmos w=4u   l=0.5u

* ----------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------

* Kicks the core from the pmos diode into the nmos diode while core_n is low.
* The pull-up comes from iref alone, so it is defined at every supply level.
* pull-up, a tenth of the pmos cascode bias current
xmp_start     start    casc_p   vdd      vdd   sg13_lv_pmos w=0.3u l=6u
* detector, four units so that it still beats the pull-up at the wider
* core diode's lower gate voltage
xmn_detect    start    core_n   vss      vss   sg13_lv_nmos w=16u  l=0.5u ng=4
* kick device, off with negative gate drive in normal operation
xmn_kick      core_p   start    core_n   vss   sg13_lv_nmos w=0.5u l=0.5u

* ----------------------------------------------------------------------
* Constant-gm outputs
* ----------------------------------------------------------------------

* tia sink, four core diodes
xmn_tia       tia_m    core_n   vss      vss   sg13_lv_nmos w=256u l=1u   ng=64
* tia sink cascode
xmn_tia_c     ib_tia   casc_n   tia_m    vss   sg13_lv_nmos w=16u  l=0.5u ng=4

* stage 1 source, two core pmos
xmp_s1        s1_m     core_p   vdd      vdd   sg13_lv_pmos w=128u l=2u   ng=32
* stage 1 source cascode
xmp_s1_c      ib_s1    casc_p   s1_m     vdd   sg13_lv_pmos w=8u   l=0.5u ng=2

* stage 2 source, two core pmos
xmp_s2        s2_m     core_p   vdd      vdd   sg13_lv_pmos w=128u l=2u   ng=32
* stage 2 source cascode
xmp_s2_c      ib_s2    casc_p   s2_m     vdd   sg13_lv_pmos w=8u   l=0.5u ng=2

* ----------------------------------------------------------------------
* Reference outputs
* ----------------------------------------------------------------------

* servo source, two pmos references
xmp_srv       srv_m    pref     vdd      vdd   sg13_lv_pmos w=32u  l=2u   ng=16
* servo source cascode
xmp_srv_c     ib_srv   casc_p   srv_m    vdd   sg13_lv_pmos w=8u   l=0.5u ng=2

* ladder source, seven tenths from iref and three tenths from the core
* Vp then falls with the core's T / R at -40 C, where the chain gain
* falls too, and rppd's sheet spread cancels in the core's share.
xmp_ladn      ladn_m   pref     vdd      vdd   sg13_lv_pmos w=22u  l=2u   ng=11
* core share, ten fingers of the core pmos pair, 3.1 uA at tt
xmp_ladn_k    ladn_m   core_p   vdd      vdd   sg13_lv_pmos w=40u  l=2u   ng=10
* ladder source cascode
xmp_ladn_c    ibn_lad  casc_p   ladn_m   vdd   sg13_lv_pmos w=8u   l=0.5u ng=2

* ladder sink, seven tenths from iref, as the source
xmn_ladp      ladp_m   iref     vss      vss   sg13_lv_nmos w=22u  l=2u   ng=11
* core share, ten fingers of the core diode, 3.1 uA at tt
xmn_ladp_k    ladp_m   core_n   vss      vss   sg13_lv_nmos w=40u  l=1u   ng=10
* ladder sink cascode
xmn_ladp_c    ibp_lad  casc_n   ladp_m   vss   sg13_lv_nmos w=16u  l=0.5u ng=8

.ends bias
