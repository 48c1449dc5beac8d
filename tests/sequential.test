# Flip-flop characterisation tests

source [file join $root char characterise.tcl]

namespace eval ::sequential_test {
    variable root $::root
    variable folder [file join $root build tests sequential]
    variable cases [file join $root tests cases]
}

# Return the typical corner of the specification
proc ::sequential_test::corner {} {
    variable root
    foreach corner [::pusheet::corners [file join $root signoff pusheet.limits.toml]] {
        if {[dict get $corner name] eq "tt_025C_1v80"} {
            return $corner
        }
    }
    error "no corner tt_025C_1v80"
}

# Write a netlist of the stand-in flip-flop with a known window, under the name of a cell
proc ::sequential_test::stand_in {name setup hold {delay 300p}} {
    variable folder
    variable cases
    file mkdir $folder
    set path [file join $folder $name.spice]
    set handle [open $path w]
    puts $handle [join [list "* $name: written by tests/sequential.test, ff_window with setup $setup and hold $hold" \
        ".include \"[file join $cases ff_window.spice]\"" ".subckt $name CLK D VGND VNB VPB VPWR Q" \
        "X1 CLK D VGND VNB VPB VPWR Q ff_window setup=$setup hold=$hold delay=$delay" ".ends"] \n]
    close $handle
    return $path
}

# Return a constraint or pulse job of a netlist at the typical corner
# The stored node of the stand-in is x1.stored, and the cell's own are its pass nodes.
proc ::sequential_test::job {kind cell netlist words clock_slews {data_slews {}}} {
    set corner [corner]
    set nodes [expr {$cell eq "dfxtp_1" ? [::pusheet::cell dfxtp_1 pass_nodes] : {x1.stored IQ}}]
    set job [dict create kind $kind cell $cell ports [::pusheet::cell dfxtp_1 ports] inputs {CLK D} \
        corner_name [dict get $corner name] process [dict get $corner process] vdd [dict get $corner vdd] \
        temp [dict get $corner temp] netlist $netlist output Q clocked_on CLK next_state D state IQ pass_nodes $nodes \
        clock_slews $clock_slews load 0.0005 key [list $kind $cell {*}$words]]
    if {$kind eq "ff_constraint"} {
        lassign $words check edge
        dict set job check $check
        dict set job edge $edge
        dict set job data_slews $data_slews
    } else {
        dict set job level [lindex $words 0]
    }
    return $job
}

# Run jobs in the test folder, with a largest time step in s, and return their limits by key
proc ::sequential_test::limits {jobs {step ""}} {
    variable folder
    set library [dict create name pusheet folder $folder]
    set saved $::char::search_step
    if {$step ne ""} {
        set ::char::search_step $step
    }
    set status [catch {::char::run $library $jobs 3} logs]
    set ::char::search_step $saved
    if {$status} {
        error $logs
    }
    set found {}
    foreach job $jobs {
        dict set found [dict get $job key] [::char::read_ff_limits $job [dict get $logs [dict get $job key]]]
    }
    return $found
}

# Return whether a search brackets a known limit within its resolution, and that resolution in ps
# The stand-in's window edges are exact to 0.05 ps at the smallest slews, well inside the resolution, so the
# known limit may lie that far outside the last step.
proc ::sequential_test::brackets {point known} {
    set passing [expr {[dict get $point limit] * 1e12}]
    set failing [expr {[dict get $point failing] * 1e12}]
    puts "sequential: known [format %.2f $known] ps, search fails at [format %.3f $failing] and passes at [format %.3f $passing] ps"
    return [list [expr {$failing - 0.05 < $known && $known <= $passing + 0.05}] [format %.3f [expr {$passing - $failing}]]]
}

# Search the stand-ins at the smallest slews once
proc ::sequential_test::window_limits {} {
    variable window_limits
    if {![info exists window_limits]} {
        set jobs {}
        foreach {name setup hold} {ff_setup_longer 80p 30p ff_hold_longer 20p 70p} {
            set netlist [stand_in $name $setup $hold]
            foreach check {setup hold} {
                foreach edge {rise fall} {
                    lappend jobs [job ff_constraint $name $netlist [list $check $edge] {0.01} {0.01}]
                }
            }
        }
        puts "sequential: searching two stand-ins with windows of 80/30 ps and 20/70 ps at a 0.5 ps time step"
        set window_limits [limits $jobs 5e-13]
    }
    return $window_limits
}

test sequential-setup-longer "a setup of 80 ps beside a hold of 30 ps lies within one step of the search, on both edges of D" {
    set limits [::sequential_test::window_limits]
    list [::sequential_test::brackets [dict get $limits {ff_constraint ff_setup_longer setup rise} 0,0] 80] \
        [::sequential_test::brackets [dict get $limits {ff_constraint ff_setup_longer setup fall} 0,0] 80] \
        [::sequential_test::brackets [dict get $limits {ff_constraint ff_setup_longer hold rise} 0,0] 30] \
        [::sequential_test::brackets [dict get $limits {ff_constraint ff_setup_longer hold fall} 0,0] 30]
} {{1 0.354} {1 0.354} {1 0.354} {1 0.354}}

test sequential-hold-longer "a setup of 20 ps beside a hold of 70 ps lies within one step of the search, on both edges of D" {
    set limits [::sequential_test::window_limits]
    list [::sequential_test::brackets [dict get $limits {ff_constraint ff_hold_longer setup rise} 0,0] 20] \
        [::sequential_test::brackets [dict get $limits {ff_constraint ff_hold_longer setup fall} 0,0] 20] \
        [::sequential_test::brackets [dict get $limits {ff_constraint ff_hold_longer hold rise} 0,0] 70] \
        [::sequential_test::brackets [dict get $limits {ff_constraint ff_hold_longer hold fall} 0,0] 70]
} {{1 0.354} {1 0.354} {1 0.354} {1 0.354}}

test sequential-range-inside "a setup of -210 ps, just inside the low end of the search at -216.7 ps, is found" {
    set netlist [::sequential_test::stand_in ff_range_inside -210p 300p 400p]
    puts "sequential: stand-in whose D may arrive 210 ps after CLK"
    set limits [::sequential_test::limits [list [::sequential_test::job ff_constraint ff_range_inside $netlist {setup rise} {0.01} {0.01}]] 5e-13]
    lindex [::sequential_test::brackets [dict get $limits {ff_constraint ff_range_inside setup rise} 0,0] -210] 0
} 1

test sequential-range-past "a setup of -225 ps, past the low end of the search, stops the run" {
    set netlist [::sequential_test::stand_in ff_range_past -225p 300p 400p]
    puts "sequential: stand-in whose D may arrive 225 ps after CLK"
    list [catch {::sequential_test::limits [list [::sequential_test::job ff_constraint ff_range_past $netlist {setup rise} {0.01} {0.01}]] 5e-13} message] \
        [string match "*passed at its low end*" $message]
} {1 1}

# Return the limit lines of a 3 by 3 search, with one line changed
proc ::sequential_test::limit_log {change} {
    set lines {}
    for {set i 0} {$i < 3} {incr i} {
        for {set j 0} {$j < 3} {incr j} {
            lappend lines "limit $i $j 1e-10 2e-10 0 9.9e-11"
        }
    }
    return [string map $change "[join $lines \n]\ndone"]
}

proc ::sequential_test::limit_job {} {
    return [dict create kind ff_constraint cell dfxtp_1 check setup edge rise clock_slews {0.01 0.12 1.5} data_slews {0.01 0.12 1.5}]
}

test sequential-read-full "a search log with all 9 points is read" {
    puts "sequential: a search log with every point"
    dict size [::char::read_ff_limits [::sequential_test::limit_job] [::sequential_test::limit_log {}]]
} 9

test sequential-read-short "a search log one point short stops the run" {
    puts "sequential: a search log with 8 of 9 points"
    list [catch {::char::read_ff_limits [::sequential_test::limit_job] [::sequential_test::limit_log {"limit 2 2 1e-10 2e-10 0 9.9e-11\n" ""}]} message] \
        [string match "*8 of 9 points*" $message]
} {1 1}

test sequential-read-garbled "a search line with an unexpanded value stops the run" {
    puts "sequential: a search log where the reference printed no number"
    list [catch {::char::read_ff_limits [::sequential_test::limit_job] [::sequential_test::limit_log {"limit 1 1 1e-10 2e-10" "limit 1 1 1e-10 \$&reference"}]} message] \
        [string match "*garbled limit line*" $message]
} {1 1}

test sequential-read-outside "a search line outside the table stops the run, even with 9 lines" {
    puts "sequential: a search log whose point 2,2 is given as 2,3"
    list [catch {::char::read_ff_limits [::sequential_test::limit_job] [::sequential_test::limit_log {"limit 2 2 " "limit 2 3 "}]} message] \
        [string match "*outside the setup rise table*" $message]
} {1 1}

test sequential-read-low-passed "a point whose low end passed stops the run" {
    puts "sequential: a search log where point 1,2 passed at its low end"
    list [catch {::char::read_ff_limits [::sequential_test::limit_job] [::sequential_test::limit_log {"limit 1 2 1e-10 2e-10 0" "limit 1 2 1e-10 2e-10 1"}]} message] \
        [string match "*point 1,2 passed at its low end*" $message]
} {1 1}

test sequential-read-leakage-short "a leakage log with 7 of 8 states stops the run" {
    puts "sequential: a leakage log with 7 states"
    set lines {}
    for {set vector 0} {$vector < 7} {incr vector} {
        lappend lines "leakage $vector 1e-9"
    }
    list [catch {::char::read_ff_leakage [dict create cell dfxtp_1] [join $lines \n]} message] [string match "*7 of 8 leakage states*" $message]
} {1 1}
