Pewtick model discriminator run

* ----------------------------------------------------------------------
* model_disc.sp    Discriminator threshold, gains, delay and ladder codes
* ----------------------------------------------------------------------

* vbase, the TIA's baseline, comes with the input waveform from
* tia_drop.inc, which the model bench writes from the TIA run.

.options method=gear reltol=1e-4 noinit

* ----------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------
vsupply  vdd  0  {vdd}
vground  vss  0  0
iref     vdd  iref  10u
xbias    iref  ib_tia  ib_s1  ib_s2  ib_srv  ibn  ibp  vdd  vss  bias

* TIA bias into one load finger, as in the TIA
xdio_tia  ib_tia  ib_tia  vdd  vdd  sg13_lv_pmos w=7.5u l=0.5u ng=1

* ----------------------------------------------------------------------
* Input
* ----------------------------------------------------------------------
* inp carries the TIA's 15 fC response scaled to 2.5, 6, 15 and 40 fC,
* 20 ns apart from 10 ns on, then a 0.4 ns pulse at 90 ns for the
* shortest output, and inn carries vref_bl's kick from the same run. The
* offset source plays the servo. The model bench writes the waveforms
* into tia_drop.inc from the TIA run, and the same responses at 1 fC from
* 0.5 ns on, which the firing search scales.
vbase      base        vss      {vbase}
voffset    shifted     base     0
.include tia_drop.inc
vnear_fc   near_scale  vss      0
bdrop      inp         shifted  v = v(wave) + v(near)*v(near_scale)
bkick      inn         base     v = v(wave_ref) + v(near_ref)*v(near_scale)

* ----------------------------------------------------------------------
* Both stages and the ladder at code 5
* ----------------------------------------------------------------------
xs1       inp  inn  s1p  s1n  ib_s1  vdd  vss                    disc_stage1
xs2       s1p  s1n  vtarget  s2  out  vtrip  cmg  cmg  ib_s2  vdd  vss  disc_stage2
xlad      vtrip  thr0  thr1  thr2  thr3  vtarget  ibn  ibp  vdd  vss  ladder

* code pins from one source, swept for the ladder's codes
vcode     code  vss  5
bthr0     thr0  vss  v = {vdd}*(floor(v(code)+0.01) - 2*floor(v(code)/2+0.01))
bthr1     thr1  vss  v = {vdd}*(floor(v(code)/2+0.01) - 2*floor(v(code)/4+0.01))
bthr2     thr2  vss  v = {vdd}*(floor(v(code)/4+0.01) - 2*floor(v(code)/8+0.01))
bthr3     thr3  vss  v = {vdd}*floor(v(code)/8+0.01)

* ----------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------
* Wire loads as on the channel top, the servo's input on s2 and the next
* gate on out. The servo's integrator is held, since it cannot move over
* a pulse and has no rest level without its loop.
cw_s1p      s1p      vss  5f
cw_s1n      s1n      vss  5f
cw_s2       s2       vss  10f
cw_s2_srv   s2       vss  5f
xsrv        s2  vtarget  vc_hold  in_hold  ib_srv  vdd  vss  servo
vvc         vc_hold  vss  0.6
vin_hold    in_hold  vss  0.45
cw_vtrip    vtrip    vss  15f
cw_vtarget  vtarget  vss  10f
cw_out      out      vss  20f
cload       out      vss  50f

.control
set noaskquit
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(inp) v(out) v(s2) v(vtrip) v(vtarget) v(s1p) v(s1n) v(vdd) v(near)
op
set supply = $&v(vdd)

* The waveform source stays at zero for the dc and ac runs.
* ----------------------------------------------------------------------
* Threshold at the input and the stages' swings
* ----------------------------------------------------------------------
* The rest level is where s2 meets vtarget, with stage 2's pair at
* balance, and the threshold is the further drop at the input that brings
* s2 to vtrip.
* At the ends of the sweep both stages steer their whole tail current.
dc voffset -0.1 0.1 0.25m
let s2_above  = v(s2) - v(vtrip)
let s2_target = v(s2) - v(vtarget)
meas dc offset_target when s2_target=0
meas dc offset_trip   when s2_above=0
let vth_in   = offset_target - offset_trip
let s1_swing = vecmax(abs(v(s1p) - v(s1n)))
let s2_swing = vecmax(v(vtarget) - v(s2))
echo "vth_in_v = $&vth_in"
echo "s1_swing_v = $&s1_swing"
echo "s2_swing_v = $&s2_swing"
set rest_offset = $&offset_target
set vth_in      = $&vth_in

* ----------------------------------------------------------------------
* Gains at the rest level
* ----------------------------------------------------------------------
alter voffset dc = $rest_offset
alter vdrop acmag=1
ac dec 10 100k 1meg
let s1d    = v(s1p) - v(s1n)
let a1_vec = mag(s1d)/mag(v(inp))
let a2_vec = mag(v(s2))/mag(s1d)
let a1    = a1_vec[0]
let a2_ac = a2_vec[0]
echo "a1 = $&a1"
echo "a2_ac = $&a2_ac"
alter vdrop acmag=0

* ----------------------------------------------------------------------
* Ladder codes
* ----------------------------------------------------------------------
dc vcode 0 15 1
let vp = v(vtarget) - v(vtrip)
let index = 0
while index lt 16
  let value = vp[index]
  echo "vp_code_$&index = $&value"
  let index = index + 1
end
let vtrip_code5 = v(vtrip)[5]
echo "vtrip_v = $&vtrip_code5"

* ----------------------------------------------------------------------
* Delay against overdrive
* ----------------------------------------------------------------------
* The fit finds the crossings in disc_pulses.txt.
tran 5p 100n 0 50p
let near_peak = -vecmin(v(near))
set near_peak = "$&near_peak"
linearize v(inp) v(out)
wrdata disc_pulses.txt v(inp) v(out)
destroy all

* ----------------------------------------------------------------------
* Firing charge
* ----------------------------------------------------------------------
* The 1 fC pulse is scaled between the static threshold and four times
* it, and fires when out crosses half the supply before the slots begin.
let bound = $vth_in/$near_peak
set fire_low  = "$&bound"
let bound = 4*$vth_in/$near_peak
set fire_high = "$&bound"
set fire_top  = "$&bound"
set count = 0
while $count lt 12
  let middle = ($fire_low + $fire_high)/2
  set fire_mid = "$&middle"
  alter vnear_fc dc = $fire_mid
  tran 5p 9.5n 0 50p
  let fired = vecmax(v(out)) gt v(vdd)[0]/2
  if fired
    set fire_high = $fire_mid
  else
    set fire_low = $fire_mid
  end
  destroy all
  let next = $count + 1
  set count = "$&next"
end
let qfire_block = ($fire_low + $fire_high)/2
if $fire_high ge $fire_top
  let qfire_block = -1
end
echo "qfire_block_fc = $&qfire_block"
.endc

.end
