# Characteriser tests

source [file join $root char characterise.tcl]

namespace eval ::char_test {
    variable root $::root
    variable corner_name tt_025C_1v80
}

# Return the corner of the specification by name
proc ::char_test::corner {name} {
    variable root
    foreach corner [::pusheet::corners [file join $root signoff pusheet.limits.toml]] {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    error "no corner $name"
}

# Return one table of a cell's timing group from a Liberty file
proc ::char_test::liberty_table {path cell related field} {
    if {![file isfile $path]} {
        error "$path not found; run make liberty"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set begin [string first "cell (\"$cell\")" $text]
    if {$begin < 0} {
        error "no cell $cell in $path"
    }
    set end [string first "\n    cell (" $text [expr {$begin + 1}]]
    set group [string range $text $begin [expr {$end < 0 ? "end" : $end}]]
    set start [string first "related_pin : \"$related\";\n                timing_sense" $group]
    set start [string first "$field (" $group $start]
    if {$start < 0 || ![regexp -start $start {index_1\("([^"]+)"\);\s*index_2\("([^"]+)"\);\s*values\(([^;]+)\);} \
            $group -> slews loads values]} {
        error "no $field table of $related in $cell"
    }
    set rows [regexp -all -inline {"[^"]+"} $values]
    set rows [lmap row $rows {split [string map {\" "" " " ""} $row] ,}]
    return [list [split [string map {" " ""} $slews] ,] [split [string map {" " ""} $loads] ,] $rows]
}

# Interpolate a table linearly in both indices, as a timing tool does
proc ::char_test::interpolate {table slew load} {
    lassign $table slews loads rows
    set i [expr {[llength $slews] - 2}]
    while {$i > 0 && [lindex $slews $i] > $slew} {
        incr i -1
    }
    set j [expr {[llength $loads] - 2}]
    while {$j > 0 && [lindex $loads $j] > $load} {
        incr j -1
    }
    set u [expr {($slew - [lindex $slews $i]) / ([lindex $slews $i+1] - [lindex $slews $i])}]
    set v [expr {($load - [lindex $loads $j]) / ([lindex $loads $j+1] - [lindex $loads $j])}]
    set a [lindex $rows $i $j]
    set b [lindex $rows $i [expr {$j + 1}]]
    set c [lindex $rows [expr {$i + 1}] $j]
    set d [lindex $rows [expr {$i + 1}] [expr {$j + 1}]]
    return [expr {(1 - $u) * (1 - $v) * $a + (1 - $u) * $v * $b + $u * (1 - $v) * $c + $u * $v * $d}]
}

# Return a grid table whose points carry the given delays and slews
proc ::char_test::fake {rise fall rise_slew fall_slew} {
    return [dict create 0,0 [dict create cell_rise $rise cell_fall $fall rise_transition $rise_slew fall_transition $fall_slew]]
}

test characterise-slowest-first "the slower side state is taken when it comes first" {
    puts "characterise: two side states, the slower first"
    set merged [::char::slowest [list [::char_test::fake 2.0 1.0 0.5 0.6] [::char_test::fake 1.5 1.2 0.7 0.8]]]
    dict get $merged 0,0
} {cell_rise 2.0 rise_transition 0.5 cell_fall 1.2 fall_transition 0.8}

test characterise-slowest-last "the slower side state is taken when it comes last" {
    puts "characterise: two side states, the slower last"
    set merged [::char::slowest [list [::char_test::fake 1.5 1.2 0.7 0.8] [::char_test::fake 2.0 1.0 0.5 0.6]]]
    dict get $merged 0,0
} {cell_rise 2.0 rise_transition 0.5 cell_fall 1.2 fall_transition 0.8}

test characterise-arcs "side states and senses follow the function" {
    puts "characterise: side states of tgmux2_1 and xor2_1"
    list [::char::arcs {A0 A1 S} {(A0&!S) | (A1&S)} S] [::char::arcs {A B} {(A&!B) | (!A&B)} A] \
        [::char::arcs {A0 A1 S} {(A0&!S) | (A1&S)} A0]
} {{{{A0 0 A1 1} positive_unate} {{A0 1 A1 0} negative_unate}} {{{B 0} positive_unate} {{B 1} negative_unate}} {{{A1 0 S 0} positive_unate} {{A1 1 S 0} positive_unate}}}

test characterise-missing-netlist "a cell without an extracted netlist stops the run" {
    puts "characterise: a library naming a cell that was never extracted"
    set library [dict create name pusheet cells [dict create nocell [dict create ports {A VGND VPWR Y} \
        inputs {A} outputs {Y !A} drive 1 area 1.0]] folder /nonexistent prefix pusheet]
    list [catch {::char::jobs $library [list [::char_test::corner tt_025C_1v80]] nocell} message] \
        [string match "*no extracted netlist*" $message]
} {1 1}

# Return the result lines of a whole 7 by 7 grid
proc ::char_test::grid_log {skip garble} {
    set lines {}
    for {set i 0} {$i < 7} {incr i} {
        for {set j 0} {$j < 7} {incr j} {
            if {"$i,$j" eq $skip} {
                continue
            }
            set line "result $i $j 1e-10 1.2e-10 3e-11 2.5e-11 -1e-14 2e-16 -5e-15 5e-15 -1e-12 -1e-12 1e-11 2e-9"
            if {"$i,$j" eq $garble} {
                set line "result $i $j 1e-10 1.2e-10 \$&slew_rise 2.5e-11 -1e-14 2e-16 -5e-15 5e-15 -1e-12 -1e-12 1e-11 2e-9"
            }
            lappend lines $line
        }
    }
    return [join $lines \n]
}

proc ::char_test::grid_job {} {
    lassign [::char::grid [::char::library pusheet] inv_1 [corner tt_025C_1v80]] slews loads
    return [dict create cell inv_1 input A sense negative_unate slews $slews loads $loads vdd 1.8]
}

test characterise-full-grid "a log with all 49 points is read" {
    puts "characterise: a log with every grid point"
    dict size [::char::read_arc [::char_test::grid_job] [::char_test::grid_log "" ""]]
} 49

test characterise-point-short "a log one point short of the grid stops the run" {
    puts "characterise: a log with 48 of 49 points"
    list [catch {::char::read_arc [::char_test::grid_job] [::char_test::grid_log 3,3 ""]} message] \
        [string match "*48 of 49*" $message]
} {1 1}

test characterise-point-outside "a result line outside the grid stops the run, even with 49 lines" {
    puts "characterise: a log whose point 3,3 is given as 7,3"
    set log [string map {"result 3 3 " "result 7 3 "} [::char_test::grid_log "" ""]]
    list [catch {::char::read_arc [::char_test::grid_job] $log} message] [string match "*outside the grid*" $message]
} {1 1}

test characterise-garbled "a garbled measure line stops the run" {
    puts "characterise: a log where one measure printed no number"
    list [catch {::char::read_arc [::char_test::grid_job] [::char_test::grid_log "" 2,4]} message] \
        [string match "*garbled result line*" $message]
} {1 1}

test characterise-garbled-leakage "a garbled leakage line stops the run" {
    puts "characterise: a leakage log with an unexpanded value"
    list [catch {::char::read_leakage [dict create cell inv_1 inputs A] "leakage 0 1e-12\nleakage 1 \$&power"} message] \
        [string match "*garbled leakage line*" $message]
} {1 1}

# Simulate the midpoint of a table's middle cell and compare it with the table
proc ::char_test::midpoint {cell input side sense related} {
    variable root
    set library [::char::library pusheet]
    set corner [corner tt_025C_1v80]
    lassign [::char::grid $library $cell $corner] slews loads
    set slew [expr {sqrt([lindex $slews 3] * [lindex $slews 4])}]
    set load [expr {sqrt([lindex $loads 3] * [lindex $loads 4])}]
    set fields [dict get $library cells $cell]
    set output [lindex [dict get $fields outputs] 0]
    set job [dict create kind arc cell $cell ports [dict get $fields ports] inputs [dict get $fields inputs] \
        corner_name [dict get $corner name] process [dict get $corner process] vdd [dict get $corner vdd] \
        temp [dict get $corner temp] netlist [::char::netlist $library $cell] output $output input $input \
        side $side sense $sense slews [list $slew] loads [list $load] key midpoint]
    dict set library folder [file join $root build tests characterise]
    puts "characterise: $cell $input midpoint at [format %.4f $slew] ns and [format %.5f $load] pF"
    set logs [::char::run $library [list $job] 1]
    set point [dict get [::char::read_arc $job [dict get $logs midpoint]] 0,0]
    set path [file join $root build liberty pusheet__tt_025C_1v80.lib]
    set misses {}
    foreach field {cell_rise cell_fall rise_transition fall_transition} {
        set table [interpolate [liberty_table $path $cell $related $field] $slew $load]
        set simulated [expr {[dict get $point $field] * 1e9}]
        set error [expr {abs($table - $simulated)}]
        puts "characterise: $field table [format %.4f $table] ns, simulated [format %.4f $simulated] ns"
        if {$error > 0.002 && $error > 0.05 * $simulated} {
            lappend misses "$field table $table simulated $simulated"
        }
    }
    return $misses
}

test characterise-midpoint "one midpoint of each table of inv_1 is within 5% or 2 ps of the table" {
    ::char_test::midpoint inv_1 A {} negative_unate A
} {}

# Return the last load index point of a cell's tables in the PDK's sky130_fd_sc_hd typical Liberty
proc ::char_test::hd_largest_load {cell} {
    set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set pdk [expr {[info exists ::env(PDK)] ? $::env(PDK) : "sky130A"}]
    set path [file join $pdk_root $pdk libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
    set handle [open $path]
    set text [read $handle]
    close $handle
    set begin [string first "cell (\"sky130_fd_sc_hd__$cell\")" $text]
    if {$begin < 0 || ![regexp -start $begin {index_2\("([^"]+)"\)} $text -> loads]} {
        error "no load index of $cell in $path"
    }
    return [lindex [split $loads ", "] end]
}

test characterise-drive-classes "each drive class ends its loads at the largest load of the PDK's inv_1, buf_2 and inv_4" {
    set misses {}
    foreach {drive cell} {1 inv_1 2 buf_2 4 inv_4} {
        set listed [::char_test::hd_largest_load $cell]
        set ours [dict get $::char::largest_load $drive]
        puts "characterise: drive class $drive ends at $ours pF, sky130_fd_sc_hd__$cell at $listed pF"
        if {$ours != $listed} {
            lappend misses "drive $drive: $ours against $listed"
        }
    }
    set misses
} {}

test characterise-inv_4-grid "inv_4's load index runs from 0.5 fF to the largest load of drive class 4" {
    lassign [::char::grid [::char::library pusheet] inv_4 [::char_test::corner tt_025C_1v80]] slews loads
    list [llength $loads] [format %.7f [lindex $loads 0]] [format %.7f [lindex $loads end]]
} {7 0.0005000 0.5630591}

test characterise-unknown-drive "a cell of a drive class with no largest load stops the run" {
    set library [dict create name pusheet cells [dict create odd_1 [dict create kind logic ports {A Y} \
        inputs {A} outputs {Y !A} drive 3 area 1.0]] folder /nonexistent prefix pusheet]
    list [catch {::char::grid $library odd_1 [::char_test::corner tt_025C_1v80]} message] $message
} {1 {characterise: no largest load for drive class '3' of odd_1}}
