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
* Drawn as four 34.5 um bars in series (138 um in all), so that the
* bar ends add to it as they do in the layout.
xr_ref1       ref_bottom  ref_1       vss              rppd         w=0.5u l=34.5u b=0
xr_ref2       ref_1       ref_2       vss              rppd         w=0.5u l=34.5u b=0
xr_ref3       ref_2       ref_3       vss              rppd         w=0.5u l=34.5u b=0
xr_ref4       ref_3       vss         vss              rppd         w=0.5u l=34.5u b=0

* sink gate filter
* The reference branch is not degenerated on its PMOS side, so its noise
* is held off the sink gate above 400 kHz, where the servo loop no longer
* takes it out.
* 200 kohm, ten 38.5 um bars in series (385 um in all)
xr_filter1    sink_ref    filter_1    vss              rppd         w=0.5u l=38.5u b=0
xr_filter2    filter_1    filter_2    vss              rppd         w=0.5u l=38.5u b=0
xr_filter3    filter_2    filter_3    vss              rppd         w=0.5u l=38.5u b=0
xr_filter4    filter_3    filter_4    vss              rppd         w=0.5u l=38.5u b=0
xr_filter5    filter_4    filter_5    vss              rppd         w=0.5u l=38.5u b=0
xr_filter6    filter_5    filter_6    vss              rppd         w=0.5u l=38.5u b=0
xr_filter7    filter_6    filter_7    vss              rppd         w=0.5u l=38.5u b=0
xr_filter8    filter_7    filter_8    vss              rppd         w=0.5u l=38.5u b=0
xr_filter9    filter_8    filter_9    vss              rppd         w=0.5u l=38.5u b=0
xr_filter10   filter_9    sink_gate   vss              rppd         w=0.5u l=38.5u b=0
* 2 pF, four equal units in parallel
* A 36.5 um square is past the generator's 30 um limit. Each unit is
* 18.225 um square, which keeps the total with the perimeter term.
xc_filter1    sink_gate   vss         cap_cmim w=18.225u l=18.225u
xc_filter2    sink_gate   vss         cap_cmim w=18.225u l=18.225u
xc_filter3    sink_gate   vss         cap_cmim w=18.225u l=18.225u
xc_filter4    sink_gate   vss         cap_cmim w=18.225u l=18.225u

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
xmn_target    ota_d       vtarget     tail        vss  sg13_lv_nmos w=2.5u l=20u  ng=2
* matched to xmn_target
xmn_sense     vc          s2_slow     tail        vss  sg13_lv_nmos w=2.5u l=20u  ng=2
* mirror load, about half the pair's gm
xmp_load_d    ota_d       ota_d       vdd         vdd  sg13_lv_pmos w=0.5u l=9u   ng=2
* matched to xmp_load_d
xmp_load_o    vc          ota_d       vdd         vdd  sg13_lv_pmos w=0.5u l=9u   ng=2

* The integrator returns to vdd, like the source of the output device it
* drives, so that supply ripple does not move the output current.
* 6 pF, sets the slew rate with the tail
* Nine equal units of 21.03 um square in parallel, the same total as
* one 63.2 um square with the perimeter term.
xc_int1       vc          vdd         cap_cmim w=21.03u l=21.03u
xc_int2       vc          vdd         cap_cmim w=21.03u l=21.03u
xc_int3       vc          vdd         cap_cmim w=21.03u l=21.03u
xc_int4       vc          vdd         cap_cmim w=21.03u l=21.03u
xc_int5       vc          vdd         cap_cmim w=21.03u l=21.03u
xc_int6       vc          vdd         cap_cmim w=21.03u l=21.03u
xc_int7       vc          vdd         cap_cmim w=21.03u l=21.03u
xc_int8       vc          vdd         cap_cmim w=21.03u l=21.03u
xc_int9       vc          vdd         cap_cmim w=21.03u l=21.03u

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
* two 36 um bars in series (72 um in all)
xr_source1    vdd         source_mid  vss              rppd         w=1u   l=36u  b=0
xr_source2    source_mid  source_top  vss              rppd         w=1u   l=36u  b=0
* fixed opposing sink, 8 uA
xmn_sink      iout        sink_gate   sink_bottom vss  sg13_lv_nmos w=8u   l=0.5u ng=2
* 36 kohm, 0.29 V drop, two 34.5 um bars in series (69 um in all)
xr_sink1      sink_bottom sink_mid    vss              rppd         w=0.5u l=34.5u b=0
xr_sink2      sink_mid    vss         vss              rppd         w=0.5u l=34.5u b=0

.ends servo
