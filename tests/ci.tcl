# ----------------------------------------------------------------------
# ci.tcl    Unit tests, layouts, then every sign-off configuration
# ----------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set passed 0
set failed 0

proc report {verdict what} {
    global passed failed
    if {$verdict} {
        incr passed
        puts "PASS $what"
    } else {
        incr failed
        puts "FAIL $what"
    }
}

# unit tests
if {[catch {exec tclsh tests/all.tcl 2>@1} output]} {
    puts $output
    report 0 "unit tests: the runner stopped"
} elseif {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total ok skipped bad]} {
    puts $output
    report 0 "unit tests: no summary line"
} else {
    puts $output
    incr passed $ok
    incr failed $bad
    if {$skipped > 0} {
        puts "unit tests: $skipped skipped"
        incr failed $skipped
    }
    if {$total == 0} {
        report 0 "unit tests: none ran"
    }
}

# drawn cells
# The configurations read the GDS from build/gds, so it is built first.
if {[catch {exec make layout 2>@1} output]} {
    puts $output
    report 0 "make layout"
} else {
    puts $output
    report 1 "make layout"
}

# sign-off runs
# Every configuration in signoff/ runs whole; only PASS and OPEN pass.
set configurations [lsort [glob -nocomplain signoff/*.toml]]
set configurations [lsearch -all -inline -not $configurations *.limits.toml]
if {[llength $configurations] == 0} {
    report 0 "sign-off: no configuration in signoff/"
}
foreach configuration $configurations {
    set log [file join build [file rootname [file tail $configuration]].signoff.log]
    file mkdir build
    set status [catch {exec signoff run $configuration >$log 2>@1} message]
    set handle [open $log r]
    set lines [split [string trimright [read $handle]] "\n"]
    close $handle
    puts [join $lines "\n"]
    set last [lindex $lines end]
    if {[regexp {^SIGNOFF (PASS|OPEN)\M} $last]} {
        report 1 "signoff run $configuration: $last"
    } else {
        report 0 "signoff run $configuration: [expr {$last eq {} ? $message : $last}]"
    }
}

# open items
puts "\nsignoff/pending:"
if {[file readable signoff/pending]} {
    set handle [open signoff/pending r]
    puts [string trimright [read $handle]]
    close $handle
} else {
    puts "(none)"
}

puts "\n$passed passed, $failed failed"
exit [expr {$failed > 0}]
