# Keeper study of the GDI cells

namespace eval ::pusheet::keeper {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable corner ss_100C_1v60
    variable load 5

    # Each run changes the extracted netlist and is named by its keeper
    # A change is {drop GATE:NET:TYPE}, {width GATE:NET:TYPE UM} or {rename NET NET}, on every device it names.
    # The weak level is high in and2_1 and low in or2_1, so the writes against the keeper raise X in and2_1
    # and lower it in or2_1.
    variable cells {
        and2_1 {
            against rise
            runs {
                "none" {{drop X:pass:p}}
                "0.42 um, as drawn" {}
                "0.84 um" {{width X:pass:p 0.84}}
                "1.26 um" {{width X:pass:p 1.26}}
                "1.68 um" {{width X:pass:p 1.68}}
                "3.36 um" {{width X:pass:p 3.36}}
            }
        }
        or2_1 {
            against fall
            runs {
                "none" {{drop X:mid:n} {drop B:mid:n}}
                "0.42 um gated by X and B, as drawn" {}
                "1.68 um gated by X and B" {{width X:mid:n 1.68} {width B:mid:n 1.68}}
                "0.42 um gated by X alone" {{drop B:mid:n} {rename mid pass}}
            }
        }
    }
}
source [file join $::pusheet::keeper::root char resize.tcl]
source [file join $::pusheet::keeper::root benches arcs.tcl]

# Return a netlist with the changes of one run
# A capacitor on a net that no device keeps is dropped too, since a net of capacitors alone has no DC path.
proc ::pusheet::keeper::edit {text cell changes} {
    set lines {}
    set found {}
    set ports {}
    set nets {}
    set inside 0
    foreach line [::compare::lines $text] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            if {$name ne $cell} {
                error "keeper: the netlist holds $name, not $cell"
            }
            set ports [lrange $line 2 end]
            set inside 1
        } elseif {[regexp -nocase {^\.ends} $line]} {
            set inside 0
        } elseif {$inside && [regexp -nocase {^x} $line]} {
            set device [::resize::device $line]
            set keep 1
            foreach change $changes {
                lassign $change action target value
                switch -- $action {
                    drop - width {
                        lassign [split $target :] gate net type
                        if {![::resize::matches $device $gate $net $type]} {
                            continue
                        }
                        dict lappend found $change [dict get $device name]
                        if {$action eq "drop"} {
                            set keep 0
                        } else {
                            set device [::resize::widen $device $value]
                        }
                    }
                    rename {
                        foreach terminal {drain gate source body} {
                            if {[dict get $device $terminal] eq $target} {
                                dict set device $terminal $value
                                dict lappend found $change [dict get $device name]
                            }
                        }
                    }
                    default {
                        error "keeper: unknown change '$change'"
                    }
                }
            }
            if {!$keep} {
                continue
            }
            foreach terminal {drain gate source body} {
                dict set nets [dict get $device $terminal] 1
            }
            set line [::resize::line $device]
        } elseif {$inside && [regexp -nocase {^c} $line]} {
            set words [regexp -all -inline {\S+} $line]
            foreach change $changes {
                lassign $change action target value
                if {$action eq "rename"} {
                    set words [lreplace $words 1 2 {*}[lmap net [lrange $words 1 2] {expr {$net eq $target ? $value : $net}}]]
                }
            }
            set line [join $words " "]
        }
        lappend lines $line
    }
    foreach change $changes {
        if {![dict exists $found $change]} {
            error "keeper: '$change' names no device of $cell"
        }
    }

    # Drop capacitors on nets that no device or port keeps
    foreach port $ports {
        dict set nets $port 1
    }
    set kept {}
    set inside 0
    foreach line $lines {
        if {[regexp -nocase {^\.subckt} $line]} {
            set inside 1
        } elseif {[regexp -nocase {^\.ends} $line]} {
            set inside 0
        } elseif {$inside && [regexp -nocase {^c} $line]} {
            lassign [regexp -all -inline {\S+} $line] name first second
            if {![dict exists $nets $first] || ![dict exists $nets $second]} {
                continue
            }
        }
        lappend kept $line
    }
    return [join $kept \n]
}

# Return the lowest high and the highest low of the pass node over the steps of a swing run, settled or not
proc ::pusheet::keeper::levels {output} {
    set high ""
    set low ""
    foreach {line level value} [regexp -all -inline -line {^step \d+ .* pass (high|low) (\S+) moved \S+$} $output] {
        if {![string is double -strict $value]} {
            error "keeper: garbled level in '$line'"
        }
        if {$level eq "high" && ($high eq "" || $value < $high)} {
            set high $value
        }
        if {$level eq "low" && ($low eq "" || $value > $low)} {
            set low $value
        }
    }
    if {$high eq "" || $low eq ""} {
        error "keeper: the swing run printed no high and low levels of the pass node"
    }
    return [list $high $low]
}

# Return the slowest arc at the load whose output moves the given way, or "blocked" where one never arrives
# ngspice keeps the last value of a variable whose measure failed, so an arc echoed after a failed measure is blocked.
proc ::pusheet::keeper::weakest {output edge load} {
    set worst ""
    set count 0
    set failed 0
    foreach line [split $output \n] {
        if {[regexp {^Error: (measure\s+d\d+|RHS "d\d+ )} $line]} {
            set failed 1
            continue
        }
        if {![regexp {^arc (\S+ (?:rise|fall)(?: \S+=\d)*) (\d+) fF (\S*) ps \S+ fJ$} $line -> arc arc_load delay]} {
            continue
        }
        set blocked $failed
        set failed 0
        if {$arc_load != $load || [lindex $arc 1] ne $edge} {
            continue
        }
        incr count
        if {$delay ne "" && ![string is double -strict $delay]} {
            error "keeper: garbled delay in '$line'"
        }
        if {$blocked || $delay eq "" || $delay > $::pusheet::arcs::hold} {
            return [list blocked $arc]
        }
        if {$worst eq "" || $delay > [lindex $worst 0]} {
            set worst [list $delay $arc]
        }
    }
    if {!$count} {
        error "keeper: the arc run printed no arc with X $edge at $load fF"
    }
    return $worst
}

# Run one deck on a netlist at the study's corner and return its output
# A write that never arrives fails the deck's own checks, so the output is taken whenever it holds the expected lines.
proc ::pusheet::keeper::simulate {deck netlist expected} {
    variable root
    variable corner
    catch {exec [info nameofexecutable] [file join $root scripts sim.tcl] -corner $corner -netlist $netlist $deck 2>@1} output
    if {![regexp -line $expected $output]} {
        error "keeper: [file tail $deck] printed no line '$expected' on $netlist:\n$output"
    }
    return $output
}

# Run every keeper of one cell and return a line for each
proc ::pusheet::keeper::study {cell} {
    variable root
    variable cells
    variable load
    set fields [dict get $cells $cell]
    set source [::char::netlist {} $cell]
    set text [::compare::read_text $source]
    set folder [file join $root build keeper]
    file mkdir $folder
    set lines {}
    set index 0
    foreach {label changes} [dict get $fields runs] {
        set path [file join $folder ${cell}_[incr index].spice]
        set handle [open $path w]
        puts $handle [edit $text $cell $changes]
        close $handle

        lassign [levels [simulate [file join $root benches swing_$cell.sp] $path {^step \d+ }]] high low
        lassign [weakest [simulate [file join $root benches arcs_$cell.sp] $path {^arc }] [dict get $fields against] $load] \
            delay arc
        set write [expr {$delay eq "blocked" ? "blocked" : [format "%.1f ps" $delay]}]
        set line [format "%s keeper %s: weakest write %s (%s), high %.4f, low %.4f" $cell $label $write $arc $high $low]
        puts "keeper: $line"
        lappend lines $line
    }
    return $lines
}

# Write the study's report
proc ::pusheet::keeper::main {argv} {
    variable root
    variable cells
    variable corner
    variable load
    set chosen [expr {[llength $argv] ? $argv : [dict keys $cells]}]
    foreach cell $chosen {
        if {![dict exists $cells $cell]} {
            error "keeper: no study of '$cell'"
        }
    }
    set commit [string trim [exec git -C $root rev-parse --short HEAD]]
    set lines [list "# Generated by tclsh benches/keeper.tcl at commit $commit, on the extracted netlists at $corner" \
        "# The weakest write is the slowest arc against the keeper at $load fF. High and low are shares of VDD after each 5 ns step."]
    foreach cell $chosen {
        lappend lines {*}[study $cell]
    }
    set path [file join $root reports keeper.txt]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    puts "keeper: wrote reports/keeper.txt"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::pusheet::keeper::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
