#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# logic_reset.tcl   Icarus reset test of band_trim
# ------------------------------------------------------------------------------

package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]

proc fail {message} {
    puts stderr "logic_reset.tcl: $message"
    exit 1
}

if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
    fail "SIGNOFF_DIR is not set; run this as a signoff command bench"
}
set folder $env(SIGNOFF_DIR)
file mkdir $folder

set sources [list [file join $root rtl band_trim.sv] [file join $root benches logic_reset.sv]]
set image   [file join $folder logic_reset.vvp]
set log     [file join $folder logic_reset.log]

# compile
if {[catch {exec iverilog -g2012 -Wall -Wno-timescale -o $image {*}$sources 2>@1} message]} {
    fail "iverilog failed:\n$message"
}

# run
set status [catch {exec vvp -n $image 2>@1} output]
set channel [open $log w]
puts $channel $output
close $channel
puts $output
if {$status} {
    fail "vvp failed (log in $log)"
}
if {[regexp -line {^(FATAL|ERROR)} $output]} {
    fail "the testbench reported an error (log in $log)"
}

set figures [regexp -all -line -inline {^unknown_outputs = (\d+)$} $output]
if {[llength $figures] != 2} {
    fail "expected one unknown_outputs line, found [expr {[llength $figures] / 2}] (log in $log)"
}
