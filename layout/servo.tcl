# ----------------------------------------------------------------------
# servo.tcl    Drawn baseline servo
# ----------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout draw.tcl]

# ----------------------------------------------------------------------
# Device sizes
# ----------------------------------------------------------------------
# w and l in um as in the schematic; w is the total over ng fingers.
# An rppd is checked on its length over its series bars, a cap_cmim on
# its count of equal units.
set sizes {
    xmn_bias      {sg13_lv_nmos    5       2       5}
    xmn_fixed     {sg13_lv_nmos    2       2       2}
    xmp_fixed     {sg13_lv_pmos    4       4       4}
    xmp_copy      {sg13_lv_pmos    4       4       4}
    xmp_tail_ref  {sg13_lv_pmos    1       4       1}
    xmn_tail_ref  {sg13_lv_nmos    3       8       6}
    xmn_tail      {sg13_lv_nmos    0.5     8       1}
    xmn_ref       {sg13_lv_nmos    4       0.5     1}
    xr_ref        {rppd            0.5   138       1}
    xr_filter     {rppd            0.5   385       1}
    xc_filter     {cap_cmim       18.225  18.225   4}
    xr_input      {rppd            0.5    38       1}
    xmn_target    {sg13_lv_nmos    2.5    20       2}
    xmn_sense     {sg13_lv_nmos    2.5    20       2}
    xmp_load_d    {sg13_lv_pmos    0.5     9       2}
    xmp_load_o    {sg13_lv_pmos    0.5     9       2}
    xc_int        {cap_cmim       21.03   21.03    9}
    xmp_out       {sg13_lv_pmos   48       0.2     8}
    xr_source     {rppd            1      72       1}
    xmn_sink      {sg13_lv_nmos    8       0.5     2}
    xr_sink       {rppd            0.5    69       1}
}

# trunks on metal3 between the core and the capacitors, left to right
# s2 is kept clear of source_top, sink_bottom and iout, because a few fF
# from s2 into the output source closes a second loop around the channel.
set trunks {s2 ib fixed tail_ref tail sink_ref ref_bottom sink_bottom iout source_top sink_gate vtarget s2_slow vss vdd vc ota_d}

# ----------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------

proc rect {layer x0 y0 x1 y1} {
    box values [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

# One unit of a device: count fingers of a MOS, count um of an rppd bar,
# or one cap_cmim. A flipped MOS has its source stripe on the right.
proc place {unit device count x y {flip 0}} {
    global sizes geometry placed
    lassign [dict get $sizes $device] type w l ng
    box values [um $x] [um $y] [um $x] [um $y]
    switch $type {
        rppd {
            magic::gencell sg13g2::rppd $unit w $w l $count bar 0 guard 0
            set finger $w
        }
        cap_cmim {
            magic::gencell sg13g2::cap_cmim $unit w $w l $l
            set finger $w
        }
        default {
            set finger [expr {double($w) / $ng}]
            set cover [expr {$finger < 0.45 ? 0 : 40}]
            magic::gencell sg13g2::$type $unit w $finger l $l nf $count \
                conn_gates 1 guard 0 viasrc -$cover viadrn +$cover viagate 0
        }
    }
    if {![dict exists $placed $device]} {
        dict set placed $device 0
    }
    dict set placed $device [expr {[dict get $placed $device] + $count}]
    select cell $unit
    if {$flip} {
        sideways
    }
    lassign [box values] x0 y0 x1 y1
    dict set geometry $unit [list $x0 $y0 $x1 $y1 $finger [string match *pmos $type] $l $count $flip]
    # Narrow fingers take their gate through the diode or a neighbour,
    # so they get no via row where their source leads cross the strip.
    # Under 0.45 um the generator's own vias and a widened strip come
    # closer than the metal1 spacing to the stripes, so both are left out.
    if {[string match sg13_* $type] && $finger >= 0.45} {
        gate $unit gate [expr {$finger >= 2}]
        gate $unit top 0
    }
    return $x1
}

# Metal2 band of a unit: gate strips, source and drain straps, resistor ends.
# The straps are kept narrow, because each one crosses the other terminal's
# stripes. They need fingers of 2 um or more.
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

# drawn width of a MOS unit before it is placed
proc width {device count} {
    global sizes
    lassign [dict get $sizes $device] type w l
    expr {$count * ($l + 0.38) + ($type eq "sg13_lv_pmos" ? 0.92 : 0.3)}
}

# centre lines of the source or drain stripes of a MOS unit
proc stripes {unit kind} {
    global geometry
    lassign [dict get $geometry $unit] x0 y0 x1 y1 finger pmos l count flip
    set first [expr {$x0 + ($pmos ? 0.46 : 0.15)}]
    set xs {}
    for {set i [expr {$kind eq "source" ? 0 : 1}]} {$i <= $count} {incr i 2} {
        set x [expr {$first + $i * ($l + 0.38)}]
        lappend xs [expr {$flip ? $x0 + $x1 - $x : $x}]
    }
    return $xs
}

# Narrow fingers: the source stripes are led down in metal2 to the tap
# strip below the row, the drain stripes up to a lane above it. A diode
# also drops its drain stripes onto its own gate strip.
proc sources {unit y} {
    global geometry
    lassign [dict get $geometry $unit] x0 y0 x1 y1 finger
    foreach x [stripes $unit source] {
        rect m2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$y0 + 0.37 + $finger / 2}]
    }
}

proc drains {unit y diode} {
    global geometry
    lassign [dict get $geometry $unit] x0 y0 x1 y1 finger
    set from [expr {$diode ? $y0 + 0.04 : $y0 + 0.37 + $finger / 2}]
    foreach x [stripes $unit drain] {
        rect m2 [expr {$x - 0.1}] $from [expr {$x + 0.1}] $y
        if {$diode} {
            rect m1 [expr {$x - 0.2}] [expr {$y0 + 0.04}] [expr {$x + 0.2}] [expr {$y0 + 0.26}]
            rect via1 [expr {$x - 0.15}] [expr {$y0 + 0.04}] [expr {$x + 0.15}] [expr {$y0 + 0.26}]
        }
    }
    return [lindex [stripes $unit drain] 0]
}

# metal1 between the gate strips of two neighbouring units
proc link {first second} {
    lassign [band $first gate] ya yb
    rect m1 [expr {[right $first] - 0.5}] $ya [expr {[left $second] + 0.5}] $yb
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

# Capacitor array of abutted units. The bottom plates merge in metal5,
# and one topmetal1 sheet joins the top plates, because the 1.6 um gap
# between neighbouring top plates is under the topmetal1 spacing. The
# sheet overhangs the units' own plates by 0.1 um to leave no notch.
proc capacitors {name device side x y} {
    global sizes
    set pitch [expr {[lindex [dict get $sizes $device] 1] + 1.2}]
    for {set row 0} {$row < $side} {incr row} {
        for {set column 0} {$column < $side} {incr column} {
            place ${name}_${row}_${column} $device 1 [expr {$x + $column * $pitch}] [expr {$y + $row * $pitch}]
        }
    }
    set far [expr {$side * $pitch - 0.7}]
    rect m6 [expr {$x + 0.7}] [expr {$y + 0.7}] [expr {$x + $far}] [expr {$y + $far}]
}

# metal4 from a metal5 shape at x to the net's trunk
proc drop {net x y} {
    global trunk reach
    set xt [dict get $trunk $net]
    via via4 $x $y
    via via3 $xt $y
    rect m4 [expr {min($x, $xt) - 0.15}] [expr {$y - 0.15}] [expr {max($x, $xt) + 0.15}] [expr {$y + 0.15}]
    dict lappend reach $net [expr {$y - 0.15}] [expr {$y + 0.15}]
}

# Plates to their trunks from the array's edge at x, outwards on the side
# given (-1 left, 1 right): the bottom plate through a metal5 tab at y, the
# top plate through a topmetal1 tongue onto a metal5 island 5 um higher.
proc plates {x y side bottom top} {
    rect m5 [expr {$x + $side * 3.0}] $y [expr {$x - $side * 0.1}] [expr {$y + 1.0}]
    drop $bottom [expr {$x + $side * 2.5}] [expr {$y + 0.5}]
    set yt [expr {$y + 5.0}]
    rect m6 [expr {$x + $side * 6.5}] $yt [expr {$x - $side * 2.0}] [expr {$yt + 2.5}]
    rect m5 [expr {$x + $side * 9.0}] $yt [expr {$x + $side * 3.5}] [expr {$yt + 2.5}]
    rect via5 [expr {$x + $side * 6.0}] [expr {$yt + 0.5}] [expr {$x + $side * 4.0}] [expr {$yt + 2.0}]
    drop $top [expr {$x + $side * 8.3}] [expr {$yt + 1.25}]
}

# metal4 from a unit's gate strip to the net's trunk
proc lift {net unit kind} {
    lassign [band $unit $kind] ya yb
    set x [centre $unit]
    rect via1 [expr {$x - 0.15}] $ya [expr {$x + 0.15}] $yb
    rect m2 [expr {$x - 0.2}] [expr {$ya - 0.04}] [expr {$x + 0.8}] [expr {$yb + 0.04}]
    jump $net [expr {$x + 0.5}] [expr {($ya + $yb) / 2}]
}

# Narrow PMOS fingers have no via of their own. Two facing stripes of one
# net are joined in metal1 across the gap, with a pad in the gap wide
# enough for a via, kept clear of the generator's gate contacts.
proc joint {first second} {
    set xa [expr {[right $first] - 0.46}]
    set xb [expr {[left $second] + 0.46}]
    set yc [expr {([bottom $first] + [top $first]) / 2}]
    rect m1 $xa [expr {$yc - 0.08}] $xb [expr {$yc + 0.08}]
    rect m1 [expr {$xa + 0.36}] [expr {$yc - 0.45}] [expr {$xb - 0.36}] [expr {$yc + 0.45}]
    return [list [expr {($xa + $xb) / 2}] $yc]
}

# ----------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------
cellname create servo
load servo
set geometry [dict create]
set placed [dict create]
set reach [dict create]
set gap 0.6
set core 46.0
set trunk [dict create]
foreach net $trunks {
    dict set trunk $net [expr {$core + 1.5 + [lsearch $trunks $net] * 1.0}]
}
set caps [expr {[dict get $trunk vc] + 12.0}]

# ----------------------------------------------------------------------
# Resistor bank
# ----------------------------------------------------------------------
# Every terminal is led down in metal3 to a bus under the bank, s2 on the
# top one behind vdd. The reference and sink bars are interleaved as
# R R S S R R, so the 2:1 ratio that sets the sink current has a common
# centroid.
set buses {sink_ref sink_gate ref_bottom sink_bottom source_top vdd s2}
set vss_band [tap psc 0 30 0]
tie vss 0 $vss_band
set bus [dict create]
foreach net $buses {
    dict set bus $net [expr {0.9 + [lsearch $buses $net] * 0.6}]
}
set y 5.4
set x 1.0
for {set i 1} {$i <= 10} {incr i} {
    set x [expr {[place filter$i xr_filter 38.5 $x $y] + 1.0}]
}
foreach unit {ref1 ref2 sink1 sink2 ref3 ref4} {
    set device [expr {[string match ref* $unit] ? "xr_ref" : "xr_sink"}]
    set x [expr {[place $unit $device 34.5 $x $y] + 1.0}]
}
foreach unit {source1 source2} {
    set x [expr {[place $unit xr_source 36 $x $y] + 1.0}]
}
place input xr_input 38 $x $y

for {set i 1} {$i < 10} {incr i} {
    bridge filter$i filter[expr {$i + 1}] [expr {$i % 2 ? "high" : "low"}]
}
bridge ref1 ref2 high
bridge ref3 ref4 high
bridge sink1 sink2 high
bridge source1 source2 high
over [centre ref2] [centre ref3] [strap ref2 low]
strap ref3 low
foreach {unit net} {filter1 sink_ref filter10 sink_gate ref1 ref_bottom sink1 sink_bottom source1 vdd source2 source_top input s2} {
    set y_bus [dict get $bus $net]
    stub [centre $unit] [strap $unit low] $y_bus
    dict set start $net [centre $unit]
}
foreach net $buses {
    tie $net [expr {[dict get $start $net] - 0.15}] [list [expr {[dict get $bus $net] - 0.15}] [expr {[dict get $bus $net] + 0.15}]]
}
foreach unit {ref4 sink2} {
    stub [centre $unit] [strap $unit low] [expr {[lindex $vss_band 0] + 0.15}]
}
tie s2_slow [left input] [band input high]
set y [expr {[top filter1] + 1.5}]

# ----------------------------------------------------------------------
# Sink and its reference diode
# ----------------------------------------------------------------------
tie vss 0 [tap psc 0 $core $y]
set y [expr {$y + 0.9}]
place ref xmn_ref 1 3.0 $y
place sink xmn_sink 2 [expr {[right ref] + 2.0}] $y
foreach kind {gate drain} {
    lassign [band ref $kind] ya yb
    rect m2 [expr {[left ref] - 1.5}] $ya [right ref] $yb
}
stub [expr {[left ref] - 1.2}] [expr {[lindex [band ref gate] 0] + 0.11}] [expr {[lindex [band ref drain] 1] - 0.2}]
jump sink_ref [centre ref] [expr {([lindex [band ref drain] 0] + [lindex [band ref drain] 1]) / 2}]
jump ref_bottom [centre ref] [strap ref source]
tie sink_gate [left sink] [band sink gate]
tie sink_bottom [left sink] [band sink source]
tie iout [left sink] [band sink drain]
set y [expr {[top sink] + 1.5}]

# ----------------------------------------------------------------------
# Output source
# ----------------------------------------------------------------------
set well_bottom $y
set y [expr {$y + 0.6}]
tie vdd 2.0 [tap nsc 2.0 12.0 $y]
set y [expr {$y + 0.9}]
place out xmp_out 8 3.0 $y
tie vc [left out] [band out gate]
tie source_top [left out] [band out source]
tie iout [left out] [band out drain]
rect nwell 1.4 $well_bottom 12.6 [expr {[top out] + 0.4}]
set y [expr {[top out] + 1.9}]

# ----------------------------------------------------------------------
# Bias mirror and tail
# ----------------------------------------------------------------------
# Each row is tapped below, where the sources land, and each drain has a
# lane above, the leftmost highest, so no lane crosses another unit's
# drain lead.
foreach {row devices} {
    bias  {xmn_bias 5 ib xmn_fixed 2 fixed}
    tail  {xmn_tail_ref 3 tail_ref xmn_tail 1 tail}
    diode {xmn_tail_ref 3 tail_ref}
} {
    set tap_band [tap psc 0 $core $y]
    tie vss 0 $tap_band
    set y [expr {$y + 0.9}]
    set x 2.0
    set units {}
    foreach {device count net} $devices {
        set unit ${row}_[expr {[llength $units] / 2}]
        set x [expr {[place $unit $device $count $x $y] + $gap}]
        lappend units $unit $net
    }
    set lane [expr {[top $unit] + 0.3 + ([llength $units] / 2 - 1) * 0.6}]
    foreach {unit net} $units {
        sources $unit [lindex $tap_band 0]
        set xd [drains $unit [expr {$lane + 0.3}] [expr {$unit eq [lindex $units 0]}]]
        tie $net [expr {$xd - 0.1}] [list $lane [expr {$lane + 0.3}]]
        set lane [expr {$lane - 0.6}]
    }
    foreach {first -} [lrange $units 0 end-2] {second -} [lrange $units 2 end] {
        link $first $second
    }
    set y [expr {[top [lindex $units 0]] + 0.3 + [llength $units] / 2 * 0.6 + 0.6}]
}

# ----------------------------------------------------------------------
# PMOS mirror
# ----------------------------------------------------------------------
set well_bottom [expr {$y + 0.9}]
set y [expr {$well_bottom + 0.6}]
set tap_band [tap nsc 2.0 [expr {$core - 1.0}] $y]
tie vdd 2.0 $tap_band
set y [expr {$y + 0.9}]
set x 2.0
foreach unit {fixed copy tail_ref} device {xmp_fixed xmp_copy xmp_tail_ref} count {4 4 1} {
    set x [expr {[place $unit $device $count $x $y] + $gap}]
}
set lane [expr {[top fixed] + 0.3 + 2 * 0.6}]
foreach unit {fixed copy tail_ref} net {fixed sink_ref tail_ref} {
    sources $unit [lindex $tap_band 0]
    set xd [drains $unit [expr {$lane + 0.3}] [expr {$unit eq "fixed"}]]
    tie $net [expr {$xd - 0.1}] [list $lane [expr {$lane + 0.3}]]
    set lane [expr {$lane - 0.6}]
}
link fixed copy
link copy tail_ref
rect nwell 1.4 $well_bottom [expr {$core - 0.4}] [expr {[top fixed] + 0.4}]
set y [expr {[top fixed] + 0.3 + 3 * 0.6 + 1.5}]

# ----------------------------------------------------------------------
# Input pair, cross-coupled in two rows
# ----------------------------------------------------------------------
# Each row is mirrored about its shared source, with the target on the
# left below and on the right above, so the pair has a common centroid.
# A single row of four 20 um fingers would run under the trunks.
set axis [expr {$core / 2}]
foreach {row left right} {1 target sense 2 sense target} {
    tie vss 0 [tap psc 0 $core $y]
    set y [expr {$y + 0.9}]
    place $left$row xmn_$left 1 [expr {$axis - 0.3 - [width xmn_$left 1]}] $y 1
    place $right$row xmn_$right 1 [expr {$axis + 0.3}] $y
    set y0 [bottom $left$row]

    # sources
    set xa [lindex [stripes $left$row source] 0]
    set xb [lindex [stripes $right$row source] 0]
    rect m2 [expr {$xa - 0.1}] [expr {$y0 + 0.55}] [expr {$xb + 0.1}] [expr {$y0 + 0.85}]
    jump tail $axis [expr {$y0 + 0.7}]

    # gates
    set gates {target vtarget sense s2_slow}
    lift [dict get $gates $left] $left$row gate
    lift [dict get $gates $right] $right$row top

    # drains
    # The left drain takes metal4 over the row, the right one metal2.
    set drains {target ota_d sense vc}
    set x [lindex [stripes $left$row drain] 0]
    set yd [expr {$y0 + 1.3}]
    rect m2 [expr {$x - 0.2}] [expr {$yd - 0.15}] [expr {$x + 0.2}] [expr {$yd + 0.15}]
    jump [dict get $drains $left] $x $yd
    set x [lindex [stripes $right$row drain] 0]
    tie [dict get $drains $right] [expr {$x - 0.1}] [band $right$row drain]
    set y [expr {[top $left$row] + 1.5}]
}

# ----------------------------------------------------------------------
# Mirror load, ABBA
# ----------------------------------------------------------------------
# Neighbours face each other with stripes of one net, the diodes at the
# ends. Every gate is led up to one ota_d lane above the row.
set well_bottom $y
set y [expr {$y + 0.6}]
set tap_band [tap nsc 2.0 [expr {$core - 1.0}] $y]
tie vdd 2.0 $tap_band
set y [expr {$y + 0.9}]
set x 1.5
set loads {load_d1 xmp_load_d 1 load_o1 xmp_load_o 0 load_o2 xmp_load_o 1 load_d2 xmp_load_d 0}
foreach {unit device flip} $loads {
    set x [expr {[place $unit $device 1 $x $y $flip] + $gap}]
}

# sources and output
foreach {first second} {load_d1 load_o1 load_o2 load_d2} {
    lassign [joint $first $second] x yc
    via via1 $x $yc
    rect m2 [expr {$x - 0.2}] [lindex $tap_band 0] [expr {$x + 0.2}] [expr {$yc + 0.2}]
}
lassign [joint load_o1 load_o2] x yc
via via1 $x [expr {$yc - 0.2}]
rect m2 [expr {$x - 0.2}] [expr {$yc - 0.38}] [expr {$x + 0.2}] [expr {$yc + 0.4}]
jump vc $x [expr {$yc + 0.22}]

# diodes
foreach unit {load_d1 load_d2} {
    set x [lindex [stripes $unit drain] 0]
    rect m1 [expr {$x - 0.13}] [expr {[bottom $unit] + 0.07}] [expr {$x + 0.13}] [expr {[top $unit] - 0.07}]
}

# gates
set lane [expr {[top load_d1] + 0.3}]
foreach {unit - -} $loads {
    lassign [band $unit top] ya yb
    set x [centre $unit]
    rect m1 [expr {$x - 0.4}] $ya [expr {$x + 0.4}] $yb
    rect via1 [expr {$x - 0.15}] $ya [expr {$x + 0.15}] $yb
    rect m2 [expr {$x - 0.2}] [expr {$ya - 0.04}] [expr {$x + 0.2}] [expr {$lane + 0.3}]
}
tie ota_d [expr {[centre load_d1] - 0.2}] [list $lane [expr {$lane + 0.3}]]
rect nwell 0.9 $well_bottom [expr {$core - 0.4}] [expr {[top load_d1] + 0.4}]

# ----------------------------------------------------------------------
# Capacitors
# ----------------------------------------------------------------------
# The filter array sits under the resistor bank and the integrator beside
# the trunks, which keeps the cell near square.
capacitors int xc_int 3 $caps 0
plates $caps 1.0 -1 vdd vc
set span [expr {2 * ([lindex [dict get $sizes xc_filter] 1] + 1.2)}]
set bottom [expr {-2.0 - $span}]
capacitors filter xc_filter 2 2.0 $bottom
plates [expr {2.0 + $span}] [expr {$bottom + 1.0}] 1 vss sink_gate

# ----------------------------------------------------------------------
# Trunks and pins
# ----------------------------------------------------------------------
foreach net $trunks {
    set xt [dict get $trunk $net]
    set ys [lsort -real [dict get $reach $net]]
    rect m3 [expr {$xt - 0.25}] [lindex $ys 0] [expr {$xt + 0.25}] [lindex $ys end]
}
foreach net {s2 vtarget vc iout ib vdd vss} {
    set ys [lsort -real [dict get $reach $net]]
    pin $net m3 [dict get $trunk $net] [expr {([lindex $ys 0] + [lindex $ys end]) / 2}]
}

# ----------------------------------------------------------------------
# Size check and output
# ----------------------------------------------------------------------
# Every device must be drawn with exactly its fingers, its length for an
# rppd, or its units for a cap_cmim.
foreach {device size} $sizes {
    lassign $size type w l ng
    set wanted [expr {$type eq "rppd" ? $l : $ng}]
    if {![dict exists $placed $device] || abs([dict get $placed $device] - $wanted) > 1e-6} {
        puts stderr "servo: $device drawn with [expr {[dict exists $placed $device] ? [dict get $placed $device] : 0}] of $wanted"
        exit 1
    }
}
select top cell
file mkdir [file join $root build gds]
gds write [file join $root build gds servo.gds]
quit -noprompt
