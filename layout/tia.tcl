# ----------------------------------------------------------------------
# tia.tcl    Drawn transimpedance amplifier
# ----------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout draw.tcl]

# ----------------------------------------------------------------------
# Device sizes
# ----------------------------------------------------------------------
# MOS: w and l in um as in the schematic, w the total over ng fingers.
# rppd: w and l of the whole resistor, drawn as series bars.
# cap_cmim: w and l.
set sizes {
    xpb     {sg13_lv_pmos    7.5    0.5     1}
    xrpg    {rppd            0.5   96       1}
    xcib    {cap_cmim       36     36       1}
    xpc     {sg13_lv_pmos    7.5    0.5     1}
    xncb    {sg13_lv_nmos    2.4    0.4     1}
    xrcb    {rppd            0.5   17       1}
    xccb    {cap_cmim       36     36       1}
    xncp    {sg13_lv_nmos    2.4    0.4     1}
    xrcp    {rppd            0.5   17       1}
    xrbp    {rppd            0.5   36       1}
    xpcd    {sg13_lv_pmos    3.75   0.25    1}
    xccp    {cap_cmim       26     26       1}
    xps     {sg13_lv_pmos    7.5    0.5     1}
    xnsd    {sg13_lv_nmos    6      4      12}
    xns     {sg13_lv_nmos    2      4       4}
    xnsr    {sg13_lv_nmos    0.5    4       1}
    xcsg    {cap_cmim       25     25       1}
    xn1     {sg13_lv_nmos  240      0.13   40}
    xn2     {sg13_lv_nmos   96      0.4    40}
    xp1     {sg13_lv_pmos  300      0.5    40}
    xp2     {sg13_lv_pmos  150      0.25   40}
    xrf     {rppd            1     46       1}
    xrlu    {rppd            1     35       1}
    xrld    {rppd            1     35       1}
    xn1r    {sg13_lv_nmos    6      0.13    1}
    xn2r    {sg13_lv_nmos    2.4    0.4     1}
    xp1r    {sg13_lv_pmos    7.5    0.5     1}
    xp2r    {sg13_lv_pmos    3.75   0.25    1}
    xrfr    {rppd            0.5   92       1}
    xcrep   {cap_cmim       20     20       1}
    xrbl    {rppd            0.5  192       1}
    xcd     {cap_cmim       30     30       1}
}

# metal3 trunks right of the core, left to right
set trunks {vss vdd ib pg cb cbp sg gr rep vref_bl rfb xc xcp cpm}

# ----------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------

proc rect {layer x0 y0 x1 y1} {
    box values [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] \
        [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

# One unit of a device: count fingers of a MOS, count um of an rppd bar,
# or one cap_cmim. PMOS units are flipped, with the source pads on top.
proc place {unit device count x y} {
    global sizes geometry placed
    lassign [dict get $sizes $device] type w l ng
    box values [um $x] [um $y] [um $x] [um $y]
    set pmos [string match *pmos $type]
    switch $type {
        rppd {
            magic::gencell sg13g2::rppd $unit w $w l $count bar 0 guard 0
            set finger $w
        }
        cap_cmim {
            # The generator stops at 30 um, the model and the rules do not.
            magic::gencell sg13g2::cap_cmim $unit w $w l $l wmax 40 lmax 40
            set finger $w
        }
        default {
            set finger [expr {double($w) / $ng}]
            set pads [expr {$pmos ? {viasrc +40 viadrn -40} : {viasrc -40 viadrn +40}}]
            magic::gencell sg13g2::$type $unit w $finger l $l nf $count \
                conn_gates 1 guard 0 {*}$pads viagate 0
        }
    }
    if {![dict exists $placed $device]} {
        dict set placed $device 0
    }
    dict set placed $device [expr {[dict get $placed $device] + $count}]
    select cell $unit
    lassign [box values] x0 y0 x1 y1
    dict set geometry $unit [list $x0 $y0 $x1 $y1 $finger $pmos]
    if {[string match sg13* $type]} {
        gate $unit gate 1
        gate $unit top 0
    }
    return $x1
}

# a row of units, left to right, with the anchor unit centred on x
proc row {units anchor x y} {
    set width 0
    foreach {unit device count} $units {
        if {$unit eq $anchor} {
            set offset [expr {$width + [span $device $count] / 2}]
        }
        set width [expr {$width + [span $device $count] + 0.6}]
    }
    set x [expr {$x - $offset}]
    foreach {unit device count} $units {
        set x [expr {[place $unit $device $count $x $y] + 0.6}]
    }
}

# width of a MOS unit from the generator's finger pitch
proc span {device count} {
    global sizes
    lassign [dict get $sizes $device] type w l ng
    set pmos [string match *pmos $type]
    return [expr {$count * ($l + 0.38) + 0.3 + ($pmos ? 0.62 : 0)}]
}

# Metal2 band of a unit: gate strips, source and drain straps, resistor ends.
# The straps are kept narrow, because each one crosses the other terminal's
# stripes. A PMOS unit has its drain pads low and its source pads high.
proc band {unit kind} {
    global geometry
    lassign [dict get $geometry $unit] x0 y0 x1 y1 finger pmos
    if {$pmos && $kind in {source drain}} {
        set kind [expr {$kind eq "source" ? "drain" : "source"}]
    }
    switch $kind {
        gate   {return [list [expr {$y0 + 0.04}] [expr {$y0 + 0.26}]]}
        source {return [list [expr {$y0 + 0.67}] [expr {$y0 + 1.07}]]}
        drain  {return [list [expr {$y0 + $finger - 0.33}] [expr {$y0 + $finger + 0.07}]]}
        top    {return [list [expr {$y0 + $finger + 0.48}] [expr {$y0 + $finger + 0.70}]]}
        low    {return [list [expr {$y0 + 0.005}] [expr {$y0 + 0.375}]]}
        high   {return [list [expr {$y1 - 0.375}] [expr {$y1 - 0.005}]]}
    }
}

proc middle {band} {
    expr {([lindex $band 0] + [lindex $band 1]) / 2}
}

# The generator leaves the gate strips in narrow metal1, so they are
# widened, with a via row to metal2 where one is wanted.
proc gate {unit kind cut} {
    global geometry
    lassign [dict get $geometry $unit] x0 y0 x1 y1 finger pmos
    lassign [band $unit $kind] ya yb
    set inset [expr {$pmos ? 0.46 : 0.15}]
    rect m1 [expr {$x0 + $inset}] $ya [expr {$x1 - $inset}] $yb
    # pads of a finger under 1 um come within 0.2 um of the strip
    if {$cut && $finger >= 1} {
        rect via1 [expr {$x0 + $inset + 0.05}] $ya [expr {$x1 - $inset - 0.05}] $yb
    }
}

# metal3 at x through metal2 bands at the given heights
proc riser {x args} {
    foreach y $args {
        via via2 $x $y
    }
    set ys [lsort -real $args]
    rect m3 [expr {$x - 0.15}] [lindex $ys 0] [expr {$x + 0.15}] [lindex $ys end]
}

# Whether a metal4 run of net from x to its trunk at y keeps clear of the
# others. Runs of one net are kept apart too, to avoid metal4 notches.
proc clear {net x y} {
    global trunk runs
    set xt [dict get $trunk $net]
    set x0 [expr {min($x, $xt) - 0.15}]
    set x1 [expr {max($x, $xt) + 0.15}]
    foreach {other a0 a1 ay} $runs {
        if {$a0 < $x1 + 0.3 && $x0 < $a1 + 0.3 && abs($ay - $y) < 0.6} {
            return 0
        }
    }
    return 1
}

# Metal4 from x to the net's trunk. Every run is kept, and the script
# stops on two runs that touch, because they would short.
proc run4 {net x y} {
    global trunk reach runs
    if {![clear $net $x $y]} {
        puts stderr "tia: metal4 of $net at $y meets another net"
        exit 1
    }
    set xt [dict get $trunk $net]
    set x0 [expr {min($x, $xt) - 0.15}]
    set x1 [expr {max($x, $xt) + 0.15}]
    lappend runs $net $x0 $x1 $y
    via via3 $xt $y
    rect m4 $x0 [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]
    dict lappend reach $net [expr {$y - 0.15}] [expr {$y + 0.15}]
}

# metal4 from a metal2 band at x to the net's trunk
proc jump {net x y} {
    stack $x $y
    run4 $net $x $y
}

# metal2 lane from x to the net's trunk
proc lane {net x y} {
    global trunk reach
    set xt [dict get $trunk $net]
    bus $x [expr {$xt + 0.15}] $y
    via via2 $xt $y
    dict lappend reach $net [expr {$y - 0.15}] [expr {$y + 0.15}]
}

# Plates of a cap_cmim to their trunks, at the lowest free heights from 2 um
# above its edge. The top plate leaves on TopMetal1 past the bottom plate's
# edge and drops to a Metal5 island, and the bottom plate leaves on a
# Metal5 tab.
proc plates {unit upper lower} {
    set x [left $unit]
    set yt [expr {[bottom $unit] + 2.0}]
    while {![clear $upper [expr {$x - 3.25}] $yt]} {
        set yt [expr {$yt + 0.5}]
    }
    rect m6 [expr {$x - 2.5}] [expr {$yt - 0.82}] [expr {$x + 1.0}] [expr {$yt + 0.82}]
    rect m5 [expr {$x - 3.6}] [expr {$yt - 0.82}] [expr {$x - 0.96}] [expr {$yt + 0.82}]
    rect via5 [expr {$x - 2.28}] [expr {$yt - 0.5}] [expr {$x - 1.28}] [expr {$yt + 0.5}]
    rect via4 [expr {$x - 3.4}] [expr {$yt - 0.15}] [expr {$x - 3.1}] [expr {$yt + 0.15}]
    run4 $upper [expr {$x - 3.25}] $yt
    set yb [expr {$yt + 1.5}]
    while {![clear $lower [expr {$x - 0.95}] $yb]} {
        set yb [expr {$yb + 0.5}]
    }
    rect m5 [expr {$x - 1.2}] [expr {$yb - 0.25}] [expr {$x + 0.3}] [expr {$yb + 0.25}]
    rect via4 [expr {$x - 1.1}] [expr {$yb - 0.15}] [expr {$x - 0.8}] [expr {$yb + 0.15}]
    run4 $lower [expr {$x - 0.95}] $yb
}

# A unit of 0.5 um fingers: a pad on every stripe, sources down to y_source,
# drains up to y_drain (none when empty), and the gate between the first
# two stripes up to y_gate.
proc mirror {unit y_source y_drain y_gate} {
    global geometry
    lassign [dict get $geometry $unit] x0 y0 x1 y1
    set stripe 0
    for {set x [expr {$x0 + 0.15}]} {$x < $x1} {set x [expr {$x + 4.38}]} {
        rect m2 [expr {$x - 0.15}] [expr {$y0 + 0.37}] [expr {$x + 0.15}] [expr {$y0 + 0.87}]
        if {$stripe % 2 == 0} {
            riser $x [expr {$y0 + 0.62}] $y_source
        } elseif {$y_drain ne ""} {
            riser $x [expr {$y0 + 0.62}] $y_drain
        }
        incr stripe
    }
    rect via1 [expr {$x0 + 0.85}] [expr {$y0 + 0.04}] [expr {$x0 + 3.85}] [expr {$y0 + 0.26}]
    riser [expr {$x0 + 2.35}] [expr {$y0 + 0.15}] $y_gate
}

# ----------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------
cellname create tia
load tia
set geometry [dict create]
set placed [dict create]
set reach [dict create]
set runs {}
# centre line of the matched rows
set xc 0.0
set core_left [expr {$xc - 24.5}]
set trunk [dict create]
foreach net $trunks {
    dict set trunk $net [expr {$xc + 27.0 + [lsearch $trunks $net] * 1.0}]
}

# ----------------------------------------------------------------------
# Sink mirror
# ----------------------------------------------------------------------
# Every finger is 0.5 um wide, so its source and drain pads sit at one
# height and cannot share straps. Each pad has its own riser instead,
# sources down to the tap strip below the row, drains up to a bus above.
set y 0
set tap_low [tap psc $core_left [expr {$xc + 20.0}] $y]
tie vss $core_left $tap_low
set y [expr {$y + 0.9}]
row {mir_a xnsd 3 mir_o xns 2 mir_b xnsd 3} mir_o $xc $y
set sg_low [expr {[top mir_a] + 0.5}]
set in_low [expr {$sg_low + 0.6}]
tie sg [left mir_a] [list [expr {$sg_low - 0.15}] [expr {$sg_low + 0.15}]]
bus [expr {$xc - 25.8}] [right mir_o] $in_low
foreach unit {mir_a mir_o mir_b} bus [list $sg_low $in_low $sg_low] {
    mirror $unit [middle $tap_low] $bus $sg_low
}
set tap_mid [tap psc $core_left [expr {$xc + 20.0}] [expr {$in_low + 0.6}]]
tie vss $core_left $tap_mid

# upper row, with the replica's sink drain on the centre line
set y [expr {[lindex $tap_mid 1] + 0.6}]
row {mir_c xnsd 3 mir_p xns 1 mir_r xnsr 1 mir_q xns 1 mir_d xnsd 3} mir_r [expr {$xc - 2.19}] $y
set sg_high [expr {[top mir_c] + 0.5}]
set in_bus [expr {$sg_high + 0.6}]
tie sg [left mir_c] [list [expr {$sg_high - 0.15}] [expr {$sg_high + 0.15}]]
foreach unit {mir_c mir_p mir_r mir_q mir_d} bus [list $sg_high $in_bus {} $in_bus $sg_high] {
    mirror $unit [middle $tap_mid] $bus $sg_high
}
riser [expr {$xc - 25.5}] $in_low $in_bus

# ----------------------------------------------------------------------
# Input device, replica finger in the middle
# ----------------------------------------------------------------------
set y [expr {$in_bus + 1.2}]
row {in_a xn1 20 in_r xn1r 1 in_b xn1 20} in_r $xc $y
bus [expr {$xc - 26.0}] [right in_b] $in_bus
foreach unit {in_a in_b} {
    set gate_in [strap $unit gate]
    foreach offset {1.0 3.5 6.0 8.5} {
        riser [expr {[left $unit] + $offset}] $in_bus $gate_in
    }
}
set gate_gr [strap in_r gate]
riser $xc [expr {[bottom mir_r] + 0.62}] $gate_gr
jump gr $xc $gate_gr
tie vss [left in_a] [band in_a source]
set x_bus [expr {[top in_a] + 0.45}]
set tap_x [expr {$x_bus + 0.6}]
bus [left in_a] [right in_b] $x_bus

# ----------------------------------------------------------------------
# Cascode and the cascode gate references
# ----------------------------------------------------------------------
tie vss $core_left [tap psc $core_left [expr {$xc + 20.0}] $tap_x]
set y [expr {$tap_x + 1.2}]
row {casc_a xn2 20 casc_r xn2r 1 casc_b xn2 20 ref_cb xncb 1 ref_cp xncp 1} casc_r $xc $y
tie cb [left casc_a] [band casc_a gate]
foreach unit {in_a in_b} upper {casc_a casc_b} {
    set lower [strap $unit drain]
    set upper_source [strap $upper source]
    foreach offset {1.5 4.5 7.5} {
        set x [expr {$unit eq "in_a" ? [right $unit] - $offset : [left $unit] + $offset}]
        riser $x $lower $x_bus $upper_source
    }
}
riser $xc [strap in_r drain] [strap casc_r source]
# source and diode share a 1.08 um unit, so they sit at its two sides
jump xc [expr {[left ref_cb] + 0.25}] [strap ref_cb source]
tie xcp [left ref_cp] [band ref_cp source]
riser [expr {[right ref_cb] - 0.25}] [strap ref_cb drain] [middle [band ref_cb gate]]
tie cbp [left ref_cp] [band ref_cp drain]
set out_bus [expr {[top casc_a] + 0.6}]
bus [expr {$xc - 31.0}] [right casc_b] $out_bus
foreach unit {casc_a casc_b} {
    set drain [strap $unit drain]
    foreach offset {2.0 6.0 10.0 14.0} {
        riser [expr {[left $unit] + $offset}] $drain $out_bus
    }
}

# ----------------------------------------------------------------------
# Load cascode
# ----------------------------------------------------------------------
set y [expr {$out_bus + 1.2}]
set well_bottom [expr {$y + 0.06}]
row {lcas_a xp2 20 lcas_r xp2r 1 lcas_b xp2 20 ref_pcd xpcd 1} lcas_r $xc $y
tie cbp [left lcas_a] [band lcas_a gate]
foreach unit {lcas_a lcas_b} {
    set drain [strap $unit drain]
    foreach offset {1.5 5.0 8.5 12.0} {
        riser [expr {[left $unit] + $offset}] $out_bus $drain
    }
}
# rep leaves the replica's drain riser on metal4 between the bus and the row
riser $xc [strap casc_r drain] [strap lcas_r drain]
set y_rep [expr {$out_bus + 0.65}]
rect m3 [expr {$xc - 0.2}] [expr {$y_rep - 0.2}] [expr {$xc + 0.2}] [expr {$y_rep + 0.2}]
via via3 $xc $y_rep
run4 rep $xc $y_rep
tie cpm [left ref_pcd] [band ref_pcd source]
riser [centre ref_pcd] [strap ref_pcd drain] [middle [band ref_pcd gate]]
set casp_bus [expr {[top lcas_a] + 0.45}]
bus [left lcas_a] [right lcas_b] $casp_bus

# ----------------------------------------------------------------------
# Load and the load references
# ----------------------------------------------------------------------
set y [expr {$casp_bus + 1.0}]
row {load_pb xpb 1 load_a xp1 20 load_r xp1r 1 load_b xp1 20 load_ps xps 1 load_pc xpc 1} load_r $xc $y
tie pg [left load_a] [band load_a gate]
tie vdd [left load_pb] [band load_pb source]
foreach unit {lcas_a lcas_b} upper {load_a load_b} {
    set lower [strap $unit source]
    set upper_drain [strap $upper drain]
    foreach offset {2.0 6.0 10.0} {
        set x [expr {$unit eq "lcas_a" ? [right $unit] - $offset : [left $unit] + $offset}]
        riser $x $lower $casp_bus $upper_drain
    }
}
riser $xc [strap lcas_r source] [strap load_r drain]
set pb_gate [strap load_pb gate]
riser [centre load_pb] $pb_gate [strap load_pb drain]
jump ib [centre load_pb] $pb_gate
jump sg [centre load_ps] [strap load_ps drain]
tie cb [left load_pc] [band load_pc drain]
set well_top [expr {[top load_a] + 1.2}]
tie vdd [left load_pb] [tap nsc [left load_pb] [right load_pc] [expr {$well_top - 0.7}]]
rect nwell [expr {[left load_pb] - 0.6}] $well_bottom [expr {[right load_pc] + 0.6}] $well_top

# ----------------------------------------------------------------------
# Feedback and load resistors
# ----------------------------------------------------------------------
# Rf starts at the input bus and the two load bars at the output bus, so
# that neither signal node leaves metal2.
set x [expr {$xc - 26.3}]
place rf_bar xrf 46 $x [expr {$in_bus - 0.19}]
strap rf_bar low
pin fb m2 [centre rf_bar] [strap rf_bar high]
set x [expr {$x - 2.4}]
place rld_bar xrld 35 $x [expr {$out_bus - 0.19}]
place rlu_bar xrlu 35 [expr {$x - 2.4}] [expr {$out_bus - 0.19}]
bridge rlu_bar rld_bar low
pin in m2 [expr {$xc - 25.0}] $in_bus
pin out m2 [expr {$xc - 25.0}] $out_bus

# ----------------------------------------------------------------------
# Resistor field
# ----------------------------------------------------------------------
# Bars stand on one line, and each end that leaves the field drops to a
# metal2 lane below or rises to one above.
set field_bottom 1.0
set x [expr {[left rlu_bar] - 1.5}]
foreach {unit device length} {
    bl1 xrbl 48  bl2 xrbl 48  bl3 xrbl 48  bl4 xrbl 48
    pg1 xrpg 48  pg2 xrpg 48
    fr1 xrfr 46  fr2 xrfr 46
    bp  xrbp 36  cb  xrcb 17  cp  xrcp 17
} {
    place $unit $device $length $x $field_bottom
    set x [expr {$x - 1.5}]
}
set field_left [expr {$x + 1.0}]
bridge bl2 bl1 high
bridge bl3 bl2 low
bridge bl4 bl3 high
bridge pg2 pg1 high
bridge fr2 fr1 high

set lanes_low {rep vref_bl ib pg rfb gr cpm vss}
set lanes_high {vdd xc xcp vss}
set lane_top [expr {[top rlu_bar] + 0.8}]
foreach net $lanes_low {
    lane $net $field_left [expr {-0.9 - 0.6 * [lsearch $lanes_low $net]}]
}
foreach net $lanes_high {
    lane $net $field_left [expr {$lane_top + 0.6 * [lsearch $lanes_high $net]}]
}
proc down {unit net} {
    global lanes_low
    riser [centre $unit] [strap $unit low] [expr {-0.9 - 0.6 * [lsearch $lanes_low $net]}]
}
proc up {unit net} {
    global lanes_high lane_top
    riser [centre $unit] [strap $unit high] [expr {$lane_top + 0.6 * [lsearch $lanes_high $net]}]
}
down bl1 rep
down bl4 vref_bl
down pg1 ib
down pg2 pg
down fr1 rfb
down fr2 gr
down bp cpm
up bp vdd
down cb vss
up cb xc
down cp vss
up cp xcp
up rlu_bar vdd
up rld_bar vss

# ----------------------------------------------------------------------
# Capacitors
# ----------------------------------------------------------------------
# two rows over the resistor field and the core
set y [expr {$lane_top + 0.6 * [llength $lanes_high] + 1.5}]
foreach line {
    {cap_ib xcib pg vdd  cap_cb xccb cb vss  cap_d xcd vref_bl vss}
    {cap_cp xccp cbp vdd  cap_sg xcsg sg vss  cap_rep xcrep rep vss}
} {
    set x [expr {$field_left + 3.6}]
    set height 0
    foreach {unit device upper lower} $line {
        place $unit $device 1 $x $y
        plates $unit $upper $lower
        set x [expr {[right $unit] + 4.5}]
        set height [expr {max($height, [top $unit] - $y)}]
    }
    set y [expr {$y + $height + 1.5}]
}

# ----------------------------------------------------------------------
# Trunks and pins
# ----------------------------------------------------------------------
foreach net $trunks {
    set xt [dict get $trunk $net]
    set ys [lsort -real [dict get $reach $net]]
    rect m3 [expr {$xt - 0.25}] [lindex $ys 0] [expr {$xt + 0.25}] [lindex $ys end]
}
foreach net {vref_bl rep rfb ib vdd vss} {
    pin $net m3 [dict get $trunk $net] [lindex [lsort -real [dict get $reach $net]] end-1]
}

# ----------------------------------------------------------------------
# Size check and output
# ----------------------------------------------------------------------
# Every device must be drawn with exactly its fingers, its length for an
# rppd, or once for a cap_cmim.
foreach {device size} $sizes {
    lassign $size type w l ng
    set wanted [expr {$type eq "rppd" ? $l : $ng}]
    if {![dict exists $placed $device] || abs([dict get $placed $device] - $wanted) > 1e-6} {
        puts stderr "tia: $device drawn with [expr {[dict exists $placed $device] ? [dict get $placed $device] : 0}] of $wanted"
        exit 1
    }
}
select top cell
file mkdir [file join $root build gds]
gds write [file join $root build gds tia.gds]
quit -noprompt
