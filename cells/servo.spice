* ----------------------------------------------------------------------
* servo.spice    Baseline servo integrator and current output
* ----------------------------------------------------------------------

.subckt servo s2 vtarget vc iout ib vdd vss

* ----------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------

* ib diode, 10 uA from the bias cell
xmn_bias      ib          ib          vss         vss  sg13_lv_nmos w=5u   l=1u   ng=2
* tail, a fiftieth of ib, long for a flat slew rate
xmn_tail      tail        ib          vss         vss  sg13_lv_nmos w=0.5u l=8u
* source reference sink, 2.7 uA
xmn_fixed     fixed       ib          vss         vss  sg13_lv_nmos w=1.5u l=1u
* source reference diode, degenerated like the source
xmp_fixed     fixed       fixed       fixed_top   vdd  sg13_lv_pmos w=2u   l=2u
* 60 kohm degeneration, 0.16 V drop
xr_fixed      vdd         fixed_top   vss              rppd         w=0.5u l=115u b=0

* The source gate is filtered, 100 kohm and 1.35 pF, so that the noise of
* the reference branch does not reach iout at the servo's noise frequency.
* 100 kohm gate filter
xr_filter     fixed       source_gate vss              rppd         w=0.5u l=200u b=0
* 1.35 pF gate filter
xc_filter     vdd         source_gate cap_cmim w=30u l=30u

* ----------------------------------------------------------------------
* Integrating OTA
* ----------------------------------------------------------------------

* input filter
* A pulse swings s2 by up to 0.45 V for 10 ns. Through the pair's 0.2 pF
* of gate capacitance that pushes about 80 fC into the tail and the
* mirror, which kicks vc by 15 mV. The filter keeps the fast swing off the
* gate, and its pole at 1.6 MHz leaves the loop's phase margin near 70 deg.
* 100 kohm
xr_input      s2          s2_slow     vss              rppd         w=0.5u l=190u b=0
* 1 pF, with the resistor a 100 ns time constant
xc_input      s2_slow     vss         cap_cmim w=26u l=26u

* input pair, narrow and long so that vc reaches 0.45 V at ff_hot
xmn_target    ota_d       vtarget     tail        vss  sg13_lv_nmos w=1u   l=24u
xmn_sense     vc          s2_slow     tail        vss  sg13_lv_nmos w=1u   l=24u
* mirror load, long so that its gm and offset share stay small
xmp_load_d    ota_d       ota_d       vdd         vdd  sg13_lv_pmos w=1u   l=10u
xmp_load_o    vc          ota_d       vdd         vdd  sg13_lv_pmos w=1u   l=10u

* The integrator returns to the ib diode, not to a rail, so that a discharged
* cap starts vc one gate voltage up, 0.25 to 0.47 V against a rest of 0.64
* to 0.75 V.
* 6 pF sets the slew rate with the 0.2 uA tail
xc_int        vc          ib          cap_cmim w=63.2u l=63.2u

* ----------------------------------------------------------------------
* Current output
* ----------------------------------------------------------------------

* The sink's degeneration returns to a divider floor at 0.21 of vdd, not to
* vss, so that the sink is cut off at the OTA's lowest vc in the hot corners.
* sink, wide for 10 uA at ss_cold with vc near vdd
xmn_out       iout        vc          floor       vss  sg13_lv_nmos w=4u   l=1u
* floor lower leg, 18 kohm
xr_bottom     floor       vss         vss              rppd         w=1u   l=70u  b=0
* floor upper leg, 68 kohm
xr_top        vdd         floor       vss              rppd         w=0.5u l=130u b=0
* fixed opposing source, 2.7 uA, degenerated for low noise
xmp_source    iout        source_gate source_top  vdd  sg13_lv_pmos w=2u   l=2u
* 60 kohm degeneration, matched to the reference
xr_source     vdd         source_top  vss              rppd         w=0.5u l=115u b=0

.ends servo
