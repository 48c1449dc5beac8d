# Resized cells against sky130_fd_sc_hs

source [file join [file dirname [file dirname [file normalize [info script]]]] char compare.tcl]

namespace eval ::resize {}

# Return a device line's nodes, model and parameters
proc ::resize::device {line} {
    set words [regexp -all -inline {\S+} $line]
    set at [lsearch -regexp $words {^sky130_fd_pr__}]
    if {$at != 5} {
        error "resize: '$line' is no four-terminal device"
    }
    set parameters {}
    foreach word [lrange $words 6 end] {
        if {![regexp {^(\w+)=(\S+)$} $word -> key value] || ![string is double -strict $value]} {
            error "resize: garbled parameter '$word' in '$line'"
        }
        dict set parameters $key $value
    }
    return [dict create name [lindex $words 0] drain [lindex $words 1] gate [lindex $words 2] \
        source [lindex $words 3] body [lindex $words 4] model [lindex $words 5] parameters $parameters]
}

# Return a device as a netlist line
proc ::resize::line {device} {
    dict with device {}
    set words [list $name $drain $gate $source $body $model]
    dict for {key value} $parameters {
        lappend words $key=[format %.6g $value]
    }
    return [join $words " "]
}

# Set a device's width, scaling its diffusion areas and growing its perimeters with it
proc ::resize::widen {device width} {
    set old [dict get $device parameters w]
    if {$width <= 0} {
        error "resize: width $width is not positive"
    }
    set parameters [dict get $device parameters]
    foreach key {ad as} {
        if {[dict exists $parameters $key]} {
            dict set parameters $key [expr {[dict get $parameters $key] * $width / $old}]
        }
    }
    foreach key {pd ps} {
        if {[dict exists $parameters $key]} {
            dict set parameters $key [expr {[dict get $parameters $key] + 2 * ($width - $old)}]
        }
    }
    dict set parameters w $width
    return [dict replace $device parameters $parameters]
}

# Return whether a device is the one that a change names as GATE:NET:TYPE, NET being its drain or source
proc ::resize::matches {device gate net type} {
    set kind [expr {[string match *pfet* [dict get $device model]] ? "p" : "n"}]
    return [expr {[dict get $device gate] eq $gate && $kind eq $type
        && $net in [list [dict get $device drain] [dict get $device source]]}]
}

# Return a netlist with the subcircuit renamed, widths changed and models swapped
# Each change of width must name a device, and it sets every finger that it names.
proc ::resize::netlist {text cell label widths models} {
    set lines {}
    set found {}
    set inside 0
    foreach line [::compare::lines $text] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            if {$name ne $cell} {
                error "resize: the netlist holds $name, not $cell"
            }
            set line [regsub {^(\.subckt\s+)\S+} $line "\\1$label"]
            set inside 1
        } elseif {[regexp -nocase {^\.ends} $line]} {
            set line ".ends $label"
            set inside 0
        } elseif {$inside && [regexp -nocase {^x} $line]} {
            set device [device $line]
            foreach {change width} $widths {
                lassign [split $change :] gate net type
                if {[matches $device $gate $net $type]} {
                    dict lappend found $change [dict get $device name]
                    set device [widen $device $width]
                }
            }
            dict for {from to} $models {
                if {[dict get $device model] eq $from} {
                    dict set device model $to
                }
            }
            set line [line $device]
        }
        lappend lines $line
    }
    foreach {change width} $widths {
        set names [expr {[dict exists $found $change] ? [dict get $found $change] : {}}]
        if {![llength $names]} {
            error "resize: $change names no device"
        }
    }
    return [join $lines \n]
}

# Return one summary line for each corner and load
proc ::resize::summary {jobs logs corners label hs} {
    set lines {}
    foreach corner [lmap corner $corners {dict get $corner name}] {
        set own [::compare::arcs $jobs $logs $corner $label]
        set other [::compare::arcs $jobs $logs $corner $hs]
        for {set j 0} {$j < [llength $::compare::loads]} {incr j} {
            lassign [::compare::worst $own $j] arc delay
            lassign [::compare::worst $other $j] other_arc other_delay
            lassign [::compare::largest_ratio $own $other $j] ratio_arc ratio
            lappend lines [format "%s %s %g fF: worst %.1f ps against %.1f (%.2f), largest arc ratio %.2f (%s), energy ratio %.2f" \
                $label $corner [expr {[lindex $::compare::loads $j] * 1e3}] [expr {$delay * 1e12}] [expr {$other_delay * 1e12}] \
                [::compare::ratio $delay $other_delay] $ratio [::compare::label $ratio_arc] \
                [::compare::ratio [::compare::energy $own $j] [::compare::energy $other $j]]]
        }
    }
    return $lines
}

# Simulate one resized cell beside its hs counterpart
proc ::resize::main {argv} {
    set usage "usage: tclsh char/resize.tcl CELL \[-hs\] \[-width GATE:NET:TYPE=UM\]... \[-model FROM=TO\]... \[-name LABEL\] \[-jobs N\]"
    set cell ""
    set own 1
    set widths {}
    set models {}
    set label ""
    set workers [exec nproc]
    while {[llength $argv]} {
        set argv [lassign $argv word]
        switch -glob -- $word {
            -hs { set own 0 }
            -width {
                set argv [lassign $argv change]
                if {![regexp {^([^:=]+:[^:=]+:[np])=(\S+)$} $change -> key width] || ![string is double -strict $width]} {
                    error "resize: can't read -width '$change'"
                }
                lappend widths $key $width
            }
            -model {
                set argv [lassign $argv change]
                if {![regexp {^(\S+)=(\S+)$} $change -> from to]} {
                    error "resize: can't read -model '$change'"
                }
                dict set models $from $to
            }
            -name { set argv [lassign $argv label] }
            -jobs { set argv [lassign $argv workers] }
            -* { error $usage }
            default {
                if {$cell ne ""} { error $usage }
                set cell $word
            }
        }
    }
    if {![string is integer -strict $workers] || $workers < 1} {
        error "resize: -jobs must be a positive count"
    }
    if {![dict exists $::compare::pairs $cell]} {
        error "resize: no cell '$cell' in the study"
    }
    set hs [dict get $::compare::pairs $cell]
    if {$label eq ""} {
        set label ${cell}_resized
    }

    # Write the resized netlist from the extracted one
    set source [expr {$own ? $cell : $hs}]
    set text [::compare::read_text [::char::netlist {} $source]]
    set folder [file join $::compare::root build compare resize]
    file mkdir $folder
    set path [file join $folder $label.spice]
    set handle [open $path w]
    puts $handle [netlist $text $source $label $widths $models]
    close $handle
    puts "resize: wrote $path"

    # Simulate it with the study's bench, beside the hs cell
    set ::compare::pairs [list $cell $hs]
    set library [::compare::library]
    dict set library cells $label [dict get $library cells $cell]
    dict unset library cells $cell
    dict set library folder $folder
    set corners [::pusheet::corners [file join $::compare::root signoff pusheet.limits.toml]]
    rename ::char::netlist ::char::extracted
    proc ::char::netlist {library cell} [string map [list LABEL [list $label] PATH [list $path]] {
        if {$cell eq "LABEL"} {
            return PATH
        }
        return [::char::extracted $library $cell]
    }]
    set jobs [::compare::jobs $library $corners]
    set logs [::char::run $library $jobs $workers]
    foreach line [summary $jobs $logs $corners $label $hs] {
        puts "resize: $line"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::resize::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
