* ----------------------------------------------------------------------
* fire.inc    One sensor pulse from the operating point
* ----------------------------------------------------------------------
* Control lines. Before them set charge (fC) and window; after them the
* transient's plot is current, and outmax and halfway hold the peak of
* out and half the supply.

* The triangle of 1 ns peaks at 2 Q / 1 ns and starts 1 ns after the
* operating point. It is changed with alter, since alterparam needs a
* reset that parses the kit's models again at about 1.5 s a pulse.
let peak = 2*$charge*1e-6
alter @isensor[pwl] = [ 0 0 1n 0 1.5n $&peak 2n 0 ]

* A 60 ps step moves the firing charge by under 0.001 fC against 30 ps
* (extracted cells, tt, -40 C) and halves the run time of a sample.
tran 60p $window
let half = v(vdd)[0]/2
let top  = vecmax(v(out))
set halfway = "$&half"
set outmax  = "$&top"
