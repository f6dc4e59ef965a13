# ----------------------------------------------------------------------
# disc_stage1.tcl    Drawn first discriminator stage
# ----------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout draw.tcl]

# ----------------------------------------------------------------------
# Device sizes
# ----------------------------------------------------------------------
# w and l in um as in the schematic; w is the total over ng fingers
set sizes {
    xm_bias     {sg13_lv_nmos   40     2      8}
    xm_refpair  {sg13_lv_nmos    8     0.3    2}
    xm_tail     {sg13_lv_nmos  640     2    128}
    xm_cbn      {sg13_lv_nmos   20     2      4}
    xm_cbp      {sg13_lv_pmos    2     0.5    1}
    xm_cbc      {sg13_lv_pmos    2     0.5    1}
    xm_cdiode   {sg13_lv_nmos    2     0.13   1}
    xr_cbias    {rppd            0.5  65      1}
    xm_inp      {sg13_lv_nmos   56     0.3   14}
    xm_inn      {sg13_lv_nmos   56     0.3   14}
    xm_casc_n   {sg13_lv_nmos   32     0.13   8}
    xm_casc_p   {sg13_lv_nmos   32     0.13   8}
    xr_outn     {rppd            1    34      1}
    xr_outp     {rppd            1    34      1}
    xm_bleed_n  {sg13_lv_pmos   15     0.5    2}
    xm_bleed_p  {sg13_lv_pmos   15     0.5    2}
}

# trunks on metal3 at the right edge, left to right
set trunks {casc cmid tail refd cbp ib vdd vss}

# ----------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------

proc rect {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

# One unit of a device: count fingers of a MOS, or count um of an rppd bar.
# Each MOS gets a via row on its lower gate strip.
proc place {unit device count x y} {
    global sizes geometry placed
    lassign [dict get $sizes $device] type w l ng
    box values [um $x] [um $y] [um $x] [um $y]
    if {$type eq "rppd"} {
        magic::gencell sg13g2::rppd $unit w $w l $count bar 0 guard 0
        set finger $w
    } else {
        set finger [expr {double($w) / $ng}]
        magic::gencell sg13g2::$type $unit w $finger l $l nf $count \
            conn_gates 1 guard 0 viasrc -40 viadrn +40 viagate 0
    }
    if {![dict exists $placed $device]} {
        dict set placed $device 0
    }
    dict set placed $device [expr {[dict get $placed $device] + $count}]
    select cell $unit
    lassign [box values] x0 y0 x1 y1
    dict set geometry $unit [list $x0 $y0 $x1 $y1 $finger [string match *pmos $type]]
    if {$type ne "rppd"} {
        gate $unit gate 1
        gate $unit top 0
    }
    return $x1
}

# Metal2 band of a unit: gate strips, source and drain straps, resistor ends.
# The straps are kept narrow, because each one crosses the other terminal's
# stripes.
proc band {unit kind} {
    global geometry
    lassign [dict get $geometry $unit] x0 y0 x1 y1 finger
    switch $kind {
        gate   {return [list [expr {$y0 + 0.04}] [expr {$y0 + 0.26}]]}
        source {return [list [expr {$y0 + 0.67}] [expr {$y0 + 1.07}]]}
        drain  {return [list [expr {$y0 + $finger - 0.33}] [expr {$y0 + $finger + 0.07}]]}
        top    {return [list [expr {$y0 + $finger + 0.48}] [expr {$y0 + $finger + 0.70}]]}
        low    {return [list [expr {$y0 + 0.005}] [expr {$y0 + 0.375}]]}
        high   {return [list [expr {$y1 - 0.375}] [expr {$y1 - 0.005}]]}
    }
}

# The generator leaves the gate strips in narrow metal1, so they are
# widened, with a via row to metal2 where one is wanted.
proc gate {unit kind cut} {
    global geometry
    lassign [dict get $geometry $unit] x0 y0 x1 y1 finger pmos
    lassign [band $unit $kind] ya yb
    set inset [expr {$pmos ? 0.46 : 0.15}]
    rect m1 [expr {$x0 + $inset}] $ya [expr {$x1 - $inset}] $yb
    if {$cut} {
        rect via1 [expr {$x0 + $inset + 0.05}] $ya [expr {$x1 - $inset - 0.05}] $yb
    }
}

# metal4 from a metal2 band at x to the net's trunk
proc jump {net x y} {
    global trunk reach
    set xt [dict get $trunk $net]
    stack $x $y
    via via3 $xt $y
    rect m4 [expr {min($x, $xt) - 0.15}] [expr {$y - 0.15}] [expr {max($x, $xt) + 0.15}] [expr {$y + 0.15}]
    dict lappend reach $net [expr {$y - 0.15}] [expr {$y + 0.15}]
}

# ----------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------
cellname create disc_stage1
load disc_stage1
set geometry [dict create]
set placed [dict create]
set reach [dict create]
set gap 0.6
set core 12.0
set core_width 22.0
# two units of eight fingers at the 2.38 um pitch of an l = 2 um device
set mirror_width [expr {2 * (0.3 + 8 * 2.38) + $gap}]
set trunk [dict create]
foreach net $trunks {
    dict set trunk $net [expr {$mirror_width + 1.5 + [lsearch $trunks $net] * 1.0}]
}

# ----------------------------------------------------------------------
# Tail mirror
# ----------------------------------------------------------------------
# Sixteen tail units of eight fingers, with the bias diode and the
# cascode bias device in the middle row.
set y 0
set row 0
foreach pair {
    {xm_tail 8 xm_tail 8} {xm_tail 8 xm_tail 8} {xm_tail 8 xm_tail 8} {xm_tail 8 xm_tail 8}
    {xm_bias 8 xm_cbn 4}
    {xm_tail 8 xm_tail 8} {xm_tail 8 xm_tail 8} {xm_tail 8 xm_tail 8} {xm_tail 8 xm_tail 8}
} {
    tie vss 0 [tap psc 0 $mirror_width $y]
    set y [expr {$y + 0.9}]
    lassign $pair first first_count second second_count
    set a [place mirror${row}a $first $first_count 0 $y]
    place mirror${row}b $second $second_count [expr {$a + $gap}] $y
    tie ib 0 [band mirror${row}a gate]
    tie vss 0 [band mirror${row}a source]
    if {$first eq "xm_tail"} {
        tie tail 0 [band mirror${row}a drain]
    } else {
        jump refd [centre mirror${row}a] [strap mirror${row}a drain]
        tie cbp [left mirror${row}b] [band mirror${row}b drain]
    }
    set y [expr {$y + 5.74 + 0.6}]
    incr row
}

# ----------------------------------------------------------------------
# Pair reference and cascode diode
# ----------------------------------------------------------------------
tie vss $core [tap psc $core [expr {$core + $core_width}] $y]
set y [expr {$y + 0.9}]
set x [place refpair xm_refpair 2 $core $y]
place cdiode xm_cdiode 1 [expr {$x + 1.5}] $y
jump ib [centre refpair] [strap refpair drain]
jump refd [centre refpair] [strap refpair source]
tie casc [left cdiode] [band cdiode gate]
tie casc [left cdiode] [band cdiode drain]
tie cmid [left cdiode] [band cdiode source]
set y [expr {[lindex [band refpair top] 1] + 0.6}]

# ----------------------------------------------------------------------
# Input pair, ABBA
# ----------------------------------------------------------------------
set inn_bus [expr {$y + 0.15}]
set inp_bus [expr {$y + 1.05}]
set y [expr {$y + 1.8}]
set x $core
foreach unit {pair_a1 pair_b1 pair_b2 pair_a2} device {xm_inp xm_inn xm_inn xm_inp} {
    set x [expr {[place $unit $device 7 $x $y] + 0.8}]
}
bus $core [right pair_a2] $inn_bus
bus $core [right pair_a2] $inp_bus
gate refpair top 1
stub [expr {[left refpair] + 0.3}] [strap refpair top] $inn_bus
foreach unit {pair_a1 pair_a2} {
    stub [expr {[left $unit] + 1.0}] [strap $unit gate] $inp_bus
}
foreach unit {pair_b1 pair_b2} {
    stub [expr {[left $unit] + 1.0}] [strap $unit gate] $inn_bus
}
tie tail $core [band pair_a1 source]
pin inp m2 [expr {[right pair_a2] - 0.3}] $inp_bus
pin inn m2 [expr {[right pair_a2] - 0.3}] $inn_bus
set y [expr {[lindex [band pair_a1 top] 1] + 0.6}]

# ----------------------------------------------------------------------
# Cascodes, ABBA over the pair
# ----------------------------------------------------------------------
set dn_bus [expr {$y + 0.15}]
set dp_bus [expr {$y + 0.75}]
set y [expr {$y + 1.5}]
foreach unit {casc_a1 casc_b1 casc_b2 casc_a2} device {xm_casc_n xm_casc_p xm_casc_p xm_casc_n} below {pair_a1 pair_b1 pair_b2 pair_a2} {
    place $unit $device 4 [expr {[centre $below] - 1.17}] $y
}
bus $core [right pair_a2] $dn_bus
bus $core [right pair_a2] $dp_bus
foreach unit {casc_a1 casc_b1 casc_b2 casc_a2} below {pair_a1 pair_b1 pair_b2 pair_a2} bus [list $dn_bus $dp_bus $dp_bus $dn_bus] {
    stub [centre $below] [strap $below drain] $bus
    stub [centre $below] $bus [strap $unit source]
}
tie casc [left casc_a1] [band casc_a1 gate]
set y [expr {[lindex [band casc_a1 top] 1] + 0.6}]

# ----------------------------------------------------------------------
# Output buses
# ----------------------------------------------------------------------
set outn_bus [expr {$y + 0.15}]
set outp_bus [expr {$y + 1.05}]
bus $core [right casc_a2] $outn_bus
bus $core [right casc_a2] $outp_bus
foreach unit {casc_a1 casc_b1 casc_b2 casc_a2} bus [list $outn_bus $outp_bus $outp_bus $outn_bus] {
    stub [expr {[centre $unit] + 0.6}] [strap $unit drain] $bus
}
pin outn m2 [expr {$core + 0.3}] $outn_bus
pin outp m2 [expr {$core + 0.3}] $outp_bus
set y [expr {$y + 1.8}]

# ----------------------------------------------------------------------
# Bleeds and cascode bias, PMOS
# ----------------------------------------------------------------------
set x $core
foreach unit {bleed_a1 bleed_b1 cbp bleed_b2 bleed_a2 cbc} device {xm_bleed_n xm_bleed_p xm_cbp xm_bleed_p xm_bleed_n xm_cbc} {
    set x [expr {[place $unit $device 1 $x $y] + $gap}]
}
foreach unit {bleed_a1 bleed_b1 bleed_b2 bleed_a2} bus [list $outn_bus $outp_bus $outp_bus $outn_bus] {
    stub [centre $unit] [strap $unit drain] $bus
}
stub [centre cbp] [strap cbp drain] [strap cbp gate]
tie cbp $core [band cbp gate]
# the narrow units' source band fits every unit of the row
tie vdd $core [band cbp source]
tie casc [left cbc] [band cbc drain]
set well_top [expr {[lindex [band bleed_a1 top] 1] + 1.2}]
tie vdd $core [tap nsc $core [right cbc] [expr {$well_top - 0.7}]]
rect nwell [expr {$core - 0.6}] [expr {$y + 0.06}] [expr {[right cbc] + 0.6}] $well_top
set y [expr {$well_top + 1.5}]

# ----------------------------------------------------------------------
# Loads ABBA and cascode bias resistor
# ----------------------------------------------------------------------
# Each load is two 17 um bars in series, joined at the top. The bias
# resistor is four bars in a snake, raised 1 um so that the loads' vdd
# ends can pass under it.
set x [expr {[centre bleed_a1] + 1.2 - 0.5}]
foreach unit {load_a2 load_b2 load_b1 load_a1} device {xr_outn xr_outp xr_outp xr_outn} {
    place $unit $device 17 $x $y
    set x [expr {$x + 2.4}]
}
set x [expr {$x + 0.5}]
foreach unit {bias_r1 bias_r2 bias_r3 bias_r4} {
    place $unit xr_cbias 16.25 $x [expr {$y + 1.0}]
    set x [expr {$x + 1.5}]
}
bridge load_b2 load_b1 high
strap load_a1 high
over [centre load_a2] [centre load_a1] [strap load_a2 high]
stub [centre load_a2] [strap load_a2 low] $outn_bus
stub [centre load_b2] [strap load_b2 low] $outp_bus
tie vdd [left load_b1] [band load_b1 low]
bridge bias_r1 bias_r2 high
bridge bias_r2 bias_r3 low
bridge bias_r3 bias_r4 high
jump tail [centre bias_r1] [strap bias_r1 low]
tie cmid [left bias_r4] [band bias_r4 low]

# ----------------------------------------------------------------------
# Trunks and supply pins
# ----------------------------------------------------------------------
foreach net $trunks {
    set xt [dict get $trunk $net]
    set ys [lsort -real [dict get $reach $net]]
    rect m3 [expr {$xt - 0.25}] [lindex $ys 0] [expr {$xt + 0.25}] [lindex $ys end]
}
foreach net {ib vdd vss} {
    pin $net m3 [dict get $trunk $net] [lindex [lsort -real [dict get $reach $net]] end-1]
}

# ----------------------------------------------------------------------
# Size check and output
# ----------------------------------------------------------------------
# Every device must be drawn with exactly its fingers, or its length for an rppd.
foreach {device size} $sizes {
    lassign $size type w l ng
    set wanted [expr {$type eq "rppd" ? $l : $ng}]
    if {![dict exists $placed $device] || abs([dict get $placed $device] - $wanted) > 1e-6} {
        puts stderr "disc_stage1: $device drawn with [expr {[dict exists $placed $device] ? [dict get $placed $device] : 0}] of $wanted"
        exit 1
    }
}
select top cell
file mkdir [file join $root build gds]
gds write [file join $root build gds disc_stage1.gds]
quit -noprompt
