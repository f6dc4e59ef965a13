* ----------------------------------------------------------------------
* pulse.inc    Sensor pulse for the firing-charge searches
* ----------------------------------------------------------------------

* fire.inc sets the peak before each transient
isensor  vss  in  pwl(0 0 1n 0 1.5n 0 2n 0)
