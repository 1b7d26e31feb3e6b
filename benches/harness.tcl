# ------------------------------------------------------------------------------
# harness.tcl   macro harness resolved against a signoff netlist
# ------------------------------------------------------------------------------

package require Tcl 8.6

set harness_measure [file join [file dirname [file dirname [file normalize [info script]]]] tools measure.tcl]

# Logical lines, lower case, with comments and continuations folded.
proc spice_lines {path} {
    if {[catch {open $path r} channel]} {
        error "$path cannot be read ($channel)"
    }
    set text [read $channel]
    close $channel
    set lines {}
    foreach line [split $text "\n"] {
        set line [string tolower [string trim [regsub {[;$].*$} $line ""]]]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Subcircuits as name -> {ports {...} instances {{name nodes model} ...}}.
# Only X instances matter here: the kit devices are subcircuits too.
proc read_subcircuits {path} {
    set subcircuits {}
    set current {}
    foreach line [spice_lines $path] {
        set words [regexp -all -inline {\S+} $line]
        switch -glob -- [lindex $words 0] {
            .subckt {
                set current [lindex $words 1]
                set ports [lmap word [lrange $words 2 end] {
                    if {[string first = $word] >= 0} continue
                    set word
                }]
                dict set subcircuits $current [dict create ports $ports instances {} nets $ports]
            }
            .ends {
                set current {}
            }
            x* {
                if {$current eq ""} continue
                set nodes [lmap word [lrange $words 1 end] {
                    if {[string first = $word] >= 0} break
                    set word
                }]
                set model [lindex $nodes end]
                set nodes [lrange $nodes 0 end-1]
                dict with subcircuits $current {
                    lappend instances [list [lindex $words 0] $nodes $model]
                    lappend nets {*}$nodes
                }
            }
            [crl]* {
                if {$current eq ""} continue
                dict with subcircuits $current {
                    lappend nets {*}[lrange $words 1 2]
                }
            }
        }
    }
    return $subcircuits
}

# Body of a harness deck with its block includes resolved. The configuration's
# netlist carries the listed cells (extracted where a layout exists), so an
# include is kept only for subcircuits that the netlist lacks, as signoff does
# for a plain deck. Returns {body subcircuits}.
proc harness_body {harness netlist} {
    set known [read_subcircuits $netlist]
    set body {}
    set folder [file dirname $harness]
    if {[catch {open $harness r} channel]} {
        error "$harness cannot be read ($channel)"
    }
    set text [read $channel]
    close $channel
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*\.include\s+(\S+)} $line -> included]} {
            set path [file normalize [file join $folder $included]]
            set defined [read_subcircuits $path]
            set missing [lmap name [dict keys $defined] {
                if {[dict exists $known $name]} continue
                set name
            }]
            if {[llength $missing] == 0} {
                continue
            }
            if {[llength $missing] != [dict size $defined]} {
                error "$path defines [dict keys $defined], of which the netlist already has some"
            }
            set known [dict merge $known $defined]
            lappend body ".include $path"
        } else {
            lappend body $line
        }
    }
    return [list [known_nodesets [flat_names [join $body "\n"] $known] $known] $known]
}

# The deck's top-level instances of known subcircuits, name -> subcircuit
proc top_instances {body known} {
    set instances {}
    foreach line [split $body "\n"] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[string match x* [lindex $words 0]] && [dict exists $known [lindex $words end]]} {
            dict set instances [lindex $words 0] [lindex $words end]
        }
    }
    return $instances
}

# A nodeset on a node that the netlist lacks stops ngspice. Where a layout
# fault leaves the macro's inner nets unnamed, the nodesets on them are
# dropped, so the run starts from Newton's own guess there.
proc known_nodesets {body known} {
    set instances [top_instances $body $known]
    set result {}
    set in_nodeset 0
    foreach line [split $body "\n"] {
        set lower [string tolower [string trim $line]]
        if {[string match .nodeset* $lower]} {
            set in_nodeset 1
        } elseif {![string match +* $lower]} {
            set in_nodeset 0
        }
        if {$in_nodeset} {
            set kept [regsub -all {\s+} [string trim $line] " "]
            foreach {term node} [regexp -all -inline -nocase {v\((x[a-z0-9_]*\.[a-z0-9_.]+)\)=\S+} $line] {
                set parts [split [string tolower $node] .]
                set top [lindex $parts 0]
                if {![dict exists $instances $top] || [llength $parts] != 2} continue
                set model [dict get $instances $top]
                if {[lindex $parts 1] ni [dict get $known $model nets]} {
                    set kept [string map [list $term ""] $kept]
                }
            }
            if {[string trim [string trimleft $kept +]] eq "" || [string trim $kept] eq ".nodeset"} {
                continue
            }
            lappend result $kept
        } else {
            lappend result $line
        }
    }
    return [join $result "\n"]
}

# A subcircuit extracted whole names its inner nets by their schematic paths
# joined by underscores, as signoff does for a plain deck, so a probe such as
# xdut.xbufp.gate becomes xdut.xbufp_gate where the macro has no xbufp.
proc flat_names {body known} {
    set instances [top_instances $body $known]
    set result {}
    set rest $body
    while {[regexp -indices -nocase {\m(x[a-z0-9_]*)\.([a-z0-9_]+)\.([a-z0-9_.]+)} $rest match top child tail]} {
        set top_name [string tolower [string range $rest {*}$top]]
        set child_name [string tolower [string range $rest {*}$child]]
        append result [string range $rest 0 [expr {[lindex $match 0] - 1}]]
        set text [string range $rest {*}$match]
        if {[dict exists $instances $top_name]} {
            set model [dict get $instances $top_name]
            set children [lmap entry [dict get $known $model instances] {lindex $entry 0}]
            if {$child_name ni $children} {
                set text "$top_name.[string map {. _} [string range $text [expr {[string length $top_name] + 1}] end]]"
            }
        }
        append result $text
        set rest [string range $rest [expr {[lindex $match 1] + 1}] end]
    }
    return [string cat $result $rest]
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

# The signoff variables of a command bench as a dict, short names as keys.
proc signoff_environment {names} {
    set values {}
    foreach name $names {
        if {![info exists ::env(SIGNOFF_$name)] || $::env(SIGNOFF_$name) eq ""} {
            error "SIGNOFF_$name is not set; run this as a signoff command bench"
        }
        dict set values [string tolower $name] $::env(SIGNOFF_$name)
    }
    return $values
}

# Writes FOLDER/NAME.sp, runs it and returns its standard output. Standard
# error goes to a file of its own, because its notes would otherwise land in
# the middle of echoed lines. Any error in either fails the run.
proc run_ngspice {folder name text} {
    set deck [file join $folder $name.sp]
    set log  [file join $folder $name.log]
    set err  [file join $folder $name.err]
    set channel [open $deck w]
    puts -nonewline $channel $text
    close $channel
    if {[catch {exec ngspice -b $deck > $log 2> $err} message]} {
        error "ngspice failed on $name ($message), see $log and $err"
    }
    set output {}
    foreach path [list $log $err] {
        set channel [open $path r]
        lappend output [read $channel]
        close $channel
    }
    if {[regexp -nocase -line {^.*(error|no such vector|not found|singular matrix|timestep too small).*$} \
            [join $output "\n"] line]} {
        error "ngspice reported on $name: [string trim $line], see $log and $err"
    }
    return [lindex $output 0]
}

# A figure printed as "name = number".
proc printed {text name} {
    if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)" $text -> value] || ![string is double -strict $value]} {
        error "no figure $name in: [string range $text 0 200]"
    }
    return $value
}

# A kick-started macro run, as the function bench but shorter, measured over
# whole cycles from 2 ns. PARAMETERS give the harness's code and vtune_v.
# Returns freq_ghz, amp_diff_v, seen_temp_c and seen_vdd_v.
proc macro_tone {folder name header netlist body parameters} {
    set stop    4.5n
    set from    2n
    set fixed   {trim=4 vsup_v={vdd} en_idle=1 en_time=1n kick_a=15m}
    set record  [file join $folder $name.dat]
    file delete $record
    set deck [join [list "vco_macro $name run" \
        ".include $header" \
        ".include $netlist" \
        ".param $parameters $fixed" \
        $body \
        ".save v(outp) v(outn) v(vdd) v(temp_node)" \
        ".tran 3p $stop 0 3p" \
        ".control" \
        "set num_threads=1" \
        "run" \
        "let outp = v(outp)" \
        "let outn = v(outn)" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "wrdata $record outp outn" \
        "meas tran seen_temp_c avg v(temp_node)" \
        "meas tran seen_vdd_v avg v(vdd) from=$from" \
        "echo \"seen_temp_c = \$&seen_temp_c\"" \
        "echo \"seen_vdd_v = \$&seen_vdd_v\"" \
        ".endc" \
        ".end"] "\n"]
    set log [run_ngspice $folder $name $deck]
    if {[catch {exec [info nameofexecutable] $::harness_measure tone $record -from $from 2>@1} tone]} {
        error "measure.tcl tone failed on $name ($tone)"
    }
    dict create \
        freq_ghz    [printed $tone freq_ghz] \
        amp_diff_v  [printed $tone amp_diff_v] \
        seen_temp_c [printed $log seen_temp_c] \
        seen_vdd_v  [printed $log seen_vdd_v]
}
