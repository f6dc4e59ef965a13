* ----------------------------------------------------------------------
* servo.spice    Baseline servo integrator and current output
* ----------------------------------------------------------------------

.subckt servo s2 vtarget vc iout ib vdd vss

* ----------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------

* ib diode, 10 uA from the bias cell
xmn_bias      ib          ib          vss         vss  sg13_lv_nmos w=5u   l=1u   ng=2
* sink reference current, a quarter of ib
xmn_fixed     fixed       ib          vss         vss  sg13_lv_nmos w=2.5u l=1u
* sink reference mirror diode
xmp_fixed     fixed       fixed       vdd         vdd  sg13_lv_pmos w=4u   l=2u
* sink reference mirror output
xmp_copy      sink_ref    fixed       vdd         vdd  sg13_lv_pmos w=4u   l=2u
* tail reference, 0.6 uA
xmp_tail_ref  tail_ref    fixed       vdd         vdd  sg13_lv_pmos w=1.05u l=2u
* tail reference diode, at the tail's length so that the mirror holds over temperature
xmn_tail_ref  tail_ref    tail_ref    vss         vss  sg13_lv_nmos w=2.5u l=8u
* tail, a fifth of the tail reference
xmn_tail      tail        tail_ref    vss         vss  sg13_lv_nmos w=0.5u l=8u

* sink reference diode, degenerated like the sink
xmn_ref       sink_ref    sink_ref    ref_bottom  vss  sg13_lv_nmos w=1u   l=2u
* 120 kohm degeneration, 0.3 V drop
xr_ref        ref_bottom  vss         vss              rppd         w=0.5u l=230u b=0

* The sink gate is filtered so that the noise of the reference branch does
* not reach iout at the servo's noise frequency.
* 200 kohm gate filter
xr_filter     sink_ref    sink_gate   vss              rppd         w=0.5u l=385u b=0
* 2 pF gate filter
xc_filter     sink_gate   vss         cap_cmim w=36.5u l=36.5u

* ----------------------------------------------------------------------
* Integrating OTA
* ----------------------------------------------------------------------

* input filter
* A pulse swings s2 by up to 0.45 V for 10 ns. Through the pair's 0.2 pF
* of gate capacitance that pushes about 80 fC into the tail and the
* mirror, which kicks vc by 15 mV. The filter keeps the fast swing off the
* gate, and its pole at 1.6 MHz leaves the loop's phase margin above 60 deg.
* 100 kohm
xr_input      s2          s2_slow     vss              rppd         w=0.5u l=190u b=0
* 1 pF, with the resistor a 100 ns time constant
xc_input      s2_slow     vss         cap_cmim w=26u l=26u

* input pair, narrow and long for a high gate voltage at the top of the range
xmn_target    ota_d       vtarget     tail        vss  sg13_lv_nmos w=1u   l=24u
* matched to xmn_target
xmn_sense     vc          s2_slow     tail        vss  sg13_lv_nmos w=1u   l=24u
* mirror load, wide for headroom above the pair at 0.9 V common mode
xmp_load_d    ota_d       ota_d       vdd         vdd  sg13_lv_pmos w=3u   l=5u
* matched to xmp_load_d
xmp_load_o    vc          ota_d       vdd         vdd  sg13_lv_pmos w=3u   l=5u

* The integrator returns to vdd, like the source of the output device it
* drives, so that supply ripple does not move the output current.
* 6 pF sets the slew rate with the 0.2 uA tail
xc_int        vc          vdd         cap_cmim w=63.2u l=63.2u

* ----------------------------------------------------------------------
* Current output
* ----------------------------------------------------------------------

* The source runs at the mirror load's current density at rest, so that vc
* rests at the mirror diode's voltage and the OTA has no systematic offset.
* variable source, 48 mirror devices
xmp_out       iout        vc          source_top  vdd  sg13_lv_pmos w=144u l=5u   ng=12
* 20 kohm degeneration, which holds the channel's servo loop near
* 320 kHz at ff_cold, where Rf x A1 x A2 is about 190 kohm
xr_source     vdd         source_top  vss              rppd         w=1u   l=76u b=0
* fixed opposing sink, 7.5 uA, degenerated for low noise
xmn_sink      iout        sink_gate   sink_bottom vss  sg13_lv_nmos w=3u   l=2u
* 40 kohm degeneration, a third of the reference's
xr_sink       sink_bottom vss         vss              rppd         w=0.5u l=85u  b=0

.ends servo
