* Made up for the tests of the plot collectors
* tia, extracted by Magic
.subckt tia in out vdd vss
c1 in out 1f
.ends
* disc_stage2, schematic
.subckt disc_stage2 inp inn s2 vdd vss
r1 inp s2 1k
.ends
* servo, extracted by Magic
.subckt servo s2 vc vdd vss
c1 s2 vc 1f
.ends
