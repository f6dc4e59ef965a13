Pewtick model channel run

* ----------------------------------------------------------------------
* model_channel.sp    Transistor channel on the bench pulse
* ----------------------------------------------------------------------

* The model bench puts the corner's header, the cells, the channel top and
* benches/channel.inc in front of this deck, and sets the charge.

.param charge = 15f

xchan  in iref thr0 thr1 thr2 thr3 out vdd vss  pewtick

* triangle of 1 ns from 10 ns
isensor  vss  in  pwl(0 0  10n 0  10.5n {2*charge/1n}  11n 0)

.control
set noaskquit
save v(out) v(vdd)
tran 5p 30n 0 50p
let half = v(vdd)[0]/2
meas tran rise when v(out)=$&half rise=1
meas tran fall when v(out)=$&half fall=1
let toa_ps = (rise - 10n)*1e12
let tot_ns = (fall - rise)*1e9
echo "channel_toa_ps = $&toa_ps"
echo "channel_tot_ns = $&tot_ns"
.endc

.end
