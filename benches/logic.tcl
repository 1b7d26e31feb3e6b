#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# logic.tcl   self-checking band_trim bench around the model
# ------------------------------------------------------------------------------

package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches trim_search.tcl]

proc fail {message} {
    puts stderr "logic.tcl: $message"
    exit 1
}

if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
    fail "SIGNOFF_DIR is not set; run this as a signoff command bench"
}
set folder $env(SIGNOFF_DIR)

# The corner cards are those that make trim writes. Another folder of cards
# may be named on the command line.
set cards [file join $root model corners]
if {[llength $argv] == 1} {
    set cards [file normalize [lindex $argv 0]]
} elseif {[llength $argv] > 1} {
    fail "usage: tclsh benches/logic.tcl ?CARD_FOLDER?"
}

# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

# supply (V) and temperature (C) a corner
set corners {
    tt       {1.20   27}
    ss_hot   {1.08  125}
    ss_cold  {1.08  -40}
    ff_cold  {1.32  -40}
}

set vtune       0.6
set target      1295
set above_band  1500
set below_band  1100

# Each of the two counts compared at the end is known to one count (8 MHz
# of VCO frequency), so their distances from the target are compared to
# within two counts.
set pick_margin 0.016

# With the start at 0.15 us, a window opens at 0.55 us and every 1.5 us
# after (10 reference periods counted, 5 for the handshake and decision).
# DIV8 stops, or a second start arrives, in the middle of the second.
set second_window 2.5e-6

# name, corner, target, options, expectation
set cases {}
foreach corner [dict keys $corners] {
    lappend cases [list trim_$corner $corner $target {} nearest]
}
lappend cases [list above_band   tt $above_band {}                             code_0]
lappend cases [list below_band   tt $below_band {}                             code_15]
lappend cases [list div8_flat    tt $target     {-enable low}                   no_clock]
lappend cases [list div8_stops   tt $target     [list -enable [list fall $second_window]] no_clock]
lappend cases [list restart      tt $target     [list -restart $second_window]  restart]

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

proc target_ghz {target} {
    return [expr {$target * 8.0 / 4.0 / 1000.0}]
}

proc nearest_code {freqs goal} {
    set best 0
    for {set code 1} {$code < 16} {incr code} {
        if {abs([lindex $freqs $code] - $goal) < abs([lindex $freqs $best] - $goal)} {
            set best $code
        }
    }
    return $best
}

# Either code of a bracketing pair passes when their distances from the
# target differ by less than the pick margin.
proc pick_ok {code freqs goal} {
    global pick_margin
    set best [nearest_code $freqs $goal]
    if {$code == $best} {
        return 1
    }
    if {abs($code - $best) != 1} {
        return 0
    }
    set extra [expr {abs([lindex $freqs $code] - $goal) - abs([lindex $freqs $best] - $goal)}]
    return [expr {$extra < $pick_margin}]
}

proc flags {result} {
    return [format "done %d, no_clock %d, out_of_range %d" \
        [dict get $result done] [dict get $result no_clock] [dict get $result out_of_range]]
}

# Returns a list of the misses of one case.
proc judge {expectation result target options} {
    set misses {}
    set code  [dict get $result code]
    set freqs [dict get $result freqs]
    set goal  [target_ghz $target]
    if {![dict get $result done]} {
        lappend misses "done low"
    }
    if {abs([dict get $result freq_ghz] - [lindex $freqs $code]) > 0.0005} {
        lappend misses [format "the model runs at %.4f GHz, not at code %d" [dict get $result freq_ghz] $code]
    }
    switch -- $expectation {
        nearest - restart {
            if {[dict get $result no_clock] || [dict get $result out_of_range]} {
                lappend misses "a flag raised"
            }
            if {![pick_ok $code $freqs $goal]} {
                set best [nearest_code $freqs $goal]
                lappend misses [format "code %d, not %d (%.4f GHz)" $code $best [lindex $freqs $best]]
            }
            if {$expectation eq "restart"} {
                # four whole windows must follow the second start
                set restart [dict get $options -restart]
                if {[dict get $result stop_s] < $restart + 4e-6} {
                    lappend misses [format "done at %.3f us, too soon after the restart" \
                        [expr {1e6 * [dict get $result stop_s]}]]
                }
            }
        }
        code_0 - code_15 {
            set edge [expr {$expectation eq "code_0" ? 0 : 15}]
            if {($edge == 0 && [lindex $freqs 0] >= $goal) || ($edge == 15 && [lindex $freqs 15] <= $goal)} {
                lappend misses [format "target %.3f GHz lies inside the band" $goal]
            }
            if {![dict get $result out_of_range]} {
                lappend misses "out_of_range low"
            }
            if {[dict get $result no_clock]} {
                lappend misses "no_clock raised"
            }
            if {$code != $edge} {
                lappend misses "code $code, not $edge"
            }
        }
        no_clock {
            if {![dict get $result no_clock]} {
                lappend misses "no_clock low"
            }
            if {[dict get $result out_of_range]} {
                lappend misses "out_of_range raised"
            }
            if {$code != 8} {
                lappend misses "code $code, not the idle code 8"
            }
        }
    }
    return $misses
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

set failures 0
set errors   0
set cpu      0.0
foreach case $cases {
    lassign $case name corner target options expectation
    lassign [dict get $corners $corner] supply temperature
    set card [file join $cards $corner.model]
    set label [format "%-12s %-7s %.2f V %4d C target %4d" $name $corner $supply $temperature $target]
    if {![file exists $card]} {
        puts "$label  error: no card $card"
        incr errors
        continue
    }
    if {[catch {trim_search::run [file join $folder $name] $card $target $vtune $supply $temperature {*}$options} result]} {
        puts "$label  error: $result"
        incr errors
        continue
    }
    set cpu [expr {$cpu + [dict get $result cpu_s]}]
    set misses [judge $expectation $result $target $options]
    set code [dict get $result code]
    set bracket [join [lmap {bracket_code bracket_ghz} [dict get $result bracket] {
        format "%d at %.4f" $bracket_code $bracket_ghz
    }] " and "]
    set detail [format "code %2d (%.4f GHz), %s, done at %.3f us, %.1f CPU-s, codes about the target %s GHz" \
        $code [dict get $result freq_ghz] [flags $result] \
        [expr {1e6 * [dict get $result stop_s]}] [dict get $result cpu_s] $bracket]
    if {[llength $misses]} {
        incr failures
        puts "$label  miss: [join $misses {; }] ($detail)"
    } else {
        puts "$label  pass: $detail"
    }
}

puts [format "cards from %s, %.1f CPU-s of simulation" $cards $cpu]
puts "failures = [expr {$failures + $errors}]"
if {$errors} {
    fail "$errors case(s) ran no simulation or printed no result"
}
