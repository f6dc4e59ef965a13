# ----------------------------------------------------------------------
# draw.tcl    Wiring helpers shared by the drawn cells
# ----------------------------------------------------------------------
# Sourced at the top of each cell's script. The procs read the geometry
# that the script's own place, band and gate procs record.

proc um {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

# one cut, low enough to fit a gate strip
proc via {layer x y} {
    rect $layer [expr {$x - 0.15}] [expr {$y - 0.13}] [expr {$x + 0.15}] [expr {$y + 0.13}]
}

# unit edges
proc left {unit}   {global geometry; lindex [dict get $geometry $unit] 0}
proc right {unit}  {global geometry; lindex [dict get $geometry $unit] 2}
proc bottom {unit} {global geometry; lindex [dict get $geometry $unit] 1}
proc top {unit}    {global geometry; lindex [dict get $geometry $unit] 3}
proc centre {unit} {expr {([left $unit] + [right $unit]) / 2}}

# metal2 strap across a unit; gives its centre line
proc strap {unit kind} {
    lassign [band $unit $kind] y0 y1
    rect m2 [left $unit] $y0 [right $unit] $y1
    return [expr {($y0 + $y1) / 2}]
}

# metal2 up to metal4
proc stack {x y} {
    via via2 $x $y
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    via via3 $x $y
}

# metal2 across the ends of two neighbouring units
proc bridge {first second kind} {
    lassign [band $first $kind] y0 y1
    rect m2 [left $first] $y0 [right $second] $y1
}

# horizontal metal2 bus
proc bus {x0 x1 y} {
    rect m2 $x0 [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]
}

# metal4 between two metal2 bands at the same height, over whatever lies between
proc over {x0 x1 y} {
    stack $x0 $y
    stack $x1 $y
    rect m4 [expr {min($x0, $x1) - 0.15}] [expr {$y - 0.15}] [expr {max($x0, $x1) + 0.15}] [expr {$y + 0.15}]
}

# metal3 from one metal2 band to another at x
proc stub {x ya yb} {
    via via2 $x $ya
    via via2 $x $yb
    rect m3 [expr {$x - 0.15}] [expr {min($ya, $yb)}] [expr {$x + 0.15}] [expr {max($ya, $yb)}]
}

# metal2 from x along a band to the net's trunk
proc tie {net x band} {
    global trunk reach
    lassign $band y0 y1
    set xt [dict get $trunk $net]
    rect m2 $x $y0 [expr {$xt + 0.15}] $y1
    via via2 $xt [expr {($y0 + $y1) / 2}]
    dict lappend reach $net $y0 $y1
}

# substrate or well tap strip with metal2 over it
proc tap {kind x0 x1 y} {
    set diffusion [dict get {psc psd nsc nsd} $kind]
    rect $kind $x0 $y $x1 [expr {$y + 0.3}]
    rect $diffusion [expr {$x0 - 0.07}] [expr {$y - 0.07}] [expr {$x1 + 0.07}] [expr {$y + 0.37}]
    rect via1 $x0 $y $x1 [expr {$y + 0.3}]
    return [list $y [expr {$y + 0.3}]]
}

proc pin {name layer x y} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
    port make
}
