# ------------------------------------------------------------------------------
# harness.tcl   macro harness resolved against a signoff netlist
# ------------------------------------------------------------------------------

package require Tcl 8.6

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
                dict set subcircuits $current [dict create ports $ports instances {}]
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
    return [list [join $body "\n"] $known]
}

# A kick-started macro run that writes the drains to RECORD and prints the
# temperature and supply that it saw. PARAMETERS are the harness's.
proc macro_deck {title header netlist body parameters record stop from} {
    join [list $title \
        ".include $header" \
        ".include $netlist" \
        ".param $parameters" \
        $body \
        ".save v(xdut.outp) v(xdut.outn) v(vdd) v(temp_node)" \
        ".tran 3p $stop 0 3p" \
        ".control" \
        "set num_threads=1" \
        "run" \
        "let outp = v(xdut.outp)" \
        "let outn = v(xdut.outn)" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "wrdata $record outp outn" \
        "meas tran seen_temp_c avg v(temp_node)" \
        "meas tran seen_vdd_v avg v(vdd) from=$from" \
        "echo \"seen_temp_c = \$&seen_temp_c\"" \
        "echo \"seen_vdd_v = \$&seen_vdd_v\"" \
        ".endc" \
        ".end"] "\n"
}
