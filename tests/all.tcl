# ----------------------------------------------------------------------
# all.tcl    Runs every unit test file
# ----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

configure -testdir [file dirname [file normalize [info script]]] -file test_*.tcl -singleproc 1
runAllTests
