* ----------------------------------------------------------------------
* servo.spice    Baseline servo integrator and current output
* ----------------------------------------------------------------------

.subckt servo s2 vtarget vc iout ib vdd vss

* ----------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------

* Every mirror below is built from unit fingers of one width, and the
* lengths are long enough that the ratios hold at 1.32 V.

* ib diode, 10 uA from the bias cell
xmn_bias      ib          ib          vss         vss  sg13_lv_nmos w=5u   l=2u   ng=5
* 4 uA
xmn_fixed     fixed       ib          vss         vss  sg13_lv_nmos w=2u   l=2u   ng=2
xmp_fixed     fixed       fixed       vdd         vdd  sg13_lv_pmos w=4u   l=4u   ng=4
* sink reference, 4 uA
xmp_copy      sink_ref    fixed       vdd         vdd  sg13_lv_pmos w=4u   l=4u   ng=4
* tail reference, 1 uA
xmp_tail_ref  tail_ref    fixed       vdd         vdd  sg13_lv_pmos w=1u   l=4u   ng=1
xmn_tail_ref  tail_ref    tail_ref    vss         vss  sg13_lv_nmos w=3u   l=8u   ng=6
* tail, a sixth of the reference
xmn_tail      tail        tail_ref    vss         vss  sg13_lv_nmos w=0.5u l=8u   ng=1

* sink reference diode, one finger of the sink
xmn_ref       sink_ref    sink_ref    ref_bottom  vss  sg13_lv_nmos w=4u   l=0.5u ng=1
* 72 kohm, twice the sink's, 0.29 V drop
xr_ref        ref_bottom  vss         vss              rppd         w=0.5u l=138u b=0

* sink gate filter
* The reference branch is not degenerated on its PMOS side, so its noise
* is held off the sink gate above 400 kHz, where the servo loop no longer
* takes it out.
* 200 kohm
xr_filter     sink_ref    sink_gate   vss              rppd         w=0.5u l=385u b=0
* 2 pF
xc_filter     sink_gate   vss         cap_cmim w=36.5u l=36.5u

* ----------------------------------------------------------------------
* Integrating OTA
* ----------------------------------------------------------------------

* input resistor
* 20 kohm keeps the pair's gate capacitance off s2 during a pulse, where
* it slowed the edge at the crossing. A larger resistor or an added
* filter cap smooths the pulse into the linear range of the pair, and
* the kick on vc 25 ns after 100 fC then grows.
xr_input      s2          s2_slow     vss              rppd         w=0.5u l=38u  b=0

* input pair, 50 um2 each, near weak inversion
xmn_target    ota_d       vtarget     tail        vss  sg13_lv_nmos w=2.5u l=20u
* matched to xmn_target
xmn_sense     vc          s2_slow     tail        vss  sg13_lv_nmos w=2.5u l=20u
* mirror load, about half the pair's gm
xmp_load_d    ota_d       ota_d       vdd         vdd  sg13_lv_pmos w=0.5u l=9u
* matched to xmp_load_d
xmp_load_o    vc          ota_d       vdd         vdd  sg13_lv_pmos w=0.5u l=9u

* The integrator returns to vdd, like the source of the output device it
* drives, so that supply ripple does not move the output current.
* 6 pF, sets the slew rate with the tail
xc_int        vc          vdd         cap_cmim w=63.2u l=63.2u

* ----------------------------------------------------------------------
* Current output
* ----------------------------------------------------------------------

* The source is short and wide, so its source capacitance stays near
* 50 fF and its degeneration holds up to the TIA's bandwidth. A device
* of several hundred um2 lost the degeneration above a few MHz, and its
* channel noise reached the input.
* variable source, weak inversion at 10 uA
xmp_out       iout        vc          source_top  vdd  sg13_lv_pmos w=48u  l=0.2u ng=8
* 19 kohm, the most that leaves 2 uA of source at 0.75 V and 1.08 V
xr_source     vdd         source_top  vss              rppd         w=1u   l=72u  b=0
* fixed opposing sink, 8 uA
xmn_sink      iout        sink_gate   sink_bottom vss  sg13_lv_nmos w=8u   l=0.5u ng=2
* 36 kohm, 0.29 V drop
xr_sink       sink_bottom vss         vss              rppd         w=0.5u l=69u  b=0

.ends servo
