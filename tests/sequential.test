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
proc ::sequential_test::job {kind cell netlist words clock_slews {data_slews {}}} {
    set corner [corner]
    set job [dict create kind $kind cell $cell ports [::pusheet::cell dfxtp_1 ports] inputs {CLK D} \
        corner_name [dict get $corner name] process [dict get $corner process] vdd [dict get $corner vdd] \
        temp [dict get $corner temp] netlist $netlist output Q clocked_on CLK next_state D state IQ \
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

# Return one constraint table of dfxtp_1, from the built typical Liberty unless a path is given, as {clock slews, data slews, rows}
proc ::sequential_test::liberty_table {type group {path ""}} {
    variable root
    if {$path eq ""} {
        set path [file join $root build liberty pusheet__tt_025C_1v80.lib]
    }
    if {![file isfile $path]} {
        error "$path not found; run make liberty"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set begin [string first "cell (\"dfxtp_1\")" $text]
    set start [string first "timing_type : \"$type\";" $text $begin]
    set start [string first "$group (" $text $start]
    if {$begin < 0 || $start < 0 || ![regexp -start $start {index_1\("([^"]+)"\);\s*(?:index_2\("([^"]+)"\);\s*)?values\(([^;]+)\);} \
            $text -> first second values]} {
        error "no $group of $type in dfxtp_1"
    }
    set rows [lmap row [regexp -all -inline {"[^"]+"} $values] {split [string map {\" "" " " ""} $row] ,}]
    return [list [split [string map {" " ""} $first] ,] [split [string map {" " ""} $second] ,] $rows]
}

# Interpolate a table linearly on each axis, as a timing tool does
proc ::sequential_test::interpolate {table clock_slew {data_slew ""}} {
    lassign $table clock_slews data_slews rows
    set i [expr {[llength $clock_slews] - 2}]
    while {$i > 0 && [lindex $clock_slews $i] > $clock_slew} {
        incr i -1
    }
    set u [expr {($clock_slew - [lindex $clock_slews $i]) / ([lindex $clock_slews $i+1] - [lindex $clock_slews $i])}]
    if {$data_slew eq ""} {
        set row [lindex $rows 0]
        return [expr {(1 - $u) * [lindex $row $i] + $u * [lindex $row $i+1]}]
    }
    set j [expr {[llength $data_slews] - 2}]
    while {$j > 0 && [lindex $data_slews $j] > $data_slew} {
        incr j -1
    }
    set v [expr {($data_slew - [lindex $data_slews $j]) / ([lindex $data_slews $j+1] - [lindex $data_slews $j])}]
    set a [lindex $rows $i $j]
    set b [lindex $rows $i [expr {$j + 1}]]
    set c [lindex $rows [expr {$i + 1}] $j]
    set d [lindex $rows [expr {$i + 1}] [expr {$j + 1}]]
    return [expr {(1 - $u) * (1 - $v) * $a + (1 - $u) * $v * $b + $u * (1 - $v) * $c + $u * $v * $d}]
}

# Search one point halfway between grid points of every constraint table of dfxtp_1 once
# The point is the middle of the middle cell, as for the delay tables, on a log scale between its index points.
proc ::sequential_test::midpoints {} {
    variable midpoints
    variable root
    if {[info exists midpoints]} {
        return $midpoints
    }
    set grid [::char::constraint_grid]
    set k [expr {([llength $grid] - 1) / 2}]
    set slew [expr {sqrt([lindex $grid $k] * [lindex $grid $k+1])}]
    set netlist [::char::netlist {} dfxtp_1]
    set jobs {}
    foreach check {setup hold} {
        foreach edge {rise fall} {
            lappend jobs [job ff_constraint dfxtp_1 $netlist [list $check $edge] [list $slew] [list $slew]]
        }
    }
    foreach level {high low} {
        lappend jobs [job ff_pulse dfxtp_1 $netlist [list $level] [list $slew]]
    }
    puts "sequential: dfxtp_1 constraints at [format %.4f $slew] ns of CLK and D transition"
    set midpoints [list $slew [limits $jobs]]
    return $midpoints
}

# Compare the midpoint of one table with its interpolation, to 5% or 2 ps
proc ::sequential_test::midpoint_check {type group key} {
    lassign [midpoints] slew found
    set table [liberty_table $type $group]
    if {$type eq "min_pulse_width"} {
        set expected [interpolate $table $slew]
    } else {
        set expected [interpolate $table $slew $slew]
    }
    set simulated [expr {[dict get $found $key 0,0 limit] * 1e9}]
    set error [expr {abs($expected - $simulated)}]
    puts "sequential: $type $group table [format %.4f $expected] ns, simulated [format %.4f $simulated] ns"
    if {$error > 0.002 && $error > 0.05 * abs($simulated)} {
        return "table $expected simulated $simulated"
    }
    return {}
}

test sequential-midpoint-setup "one midpoint of each setup table of dfxtp_1 is within 5% or 2 ps of the table" {
    concat [::sequential_test::midpoint_check setup_rising rise_constraint {ff_constraint dfxtp_1 setup rise}] \
        [::sequential_test::midpoint_check setup_rising fall_constraint {ff_constraint dfxtp_1 setup fall}]
} {}

test sequential-midpoint-hold "one midpoint of each hold table of dfxtp_1 is within 5% or 2 ps of the table" {
    concat [::sequential_test::midpoint_check hold_rising rise_constraint {ff_constraint dfxtp_1 hold rise}] \
        [::sequential_test::midpoint_check hold_rising fall_constraint {ff_constraint dfxtp_1 hold fall}]
} {}

test sequential-midpoint-pulse "one midpoint of each pulse-width table of dfxtp_1 is within 5% or 2 ps of the table" {
    concat [::sequential_test::midpoint_check min_pulse_width rise_constraint {ff_pulse dfxtp_1 high}] \
        [::sequential_test::midpoint_check min_pulse_width fall_constraint {ff_pulse dfxtp_1 low}]
} {}

# Sweep D's arrival before CLK in a plain deck of its own, and return {gap, CLK to Q} pairs in ps
# D rises or falls with gap between its 50% crossing and CLK's, from a stored opposite level, at grid point 0,0.
proc ::sequential_test::sweep {edge gaps} {
    variable root
    variable folder
    set corner [corner]
    set vdd [dict get $corner vdd]
    set ramp [expr {0.01 / 0.6}]
    set captured [expr {$edge eq "rise"}]
    set from [expr {$captured ? 0 : $vdd}]
    set to [expr {$captured ? $vdd : 0}]
    set lines [list "* setup sweep of dfxtp_1, D $edge, written by tests/sequential.test" {*}[::pusheet::models [dict get $corner process]] \
        ".temp [dict get $corner temp]" ".include \"[::char::netlist {} dfxtp_1]\"" \
        "Vpwr vpwr 0 $vdd" "Vclk clk 0 pwl(0 0 0.2n 0 [expr {0.2 + $ramp}]n $vdd 1n $vdd [expr {1 + $ramp}]n 0 3n 0 [expr {3 + $ramp}]n $vdd)" \
        "Vd d 0 pwl(0 $from 1 $from)" "Xdut clk d 0 0 vpwr vpwr q dfxtp_1" "Cload q 0 0.5f" ".control" "set num_threads=1"]
    set center [expr {3 + $ramp / 2}]
    foreach gap $gaps {
        set start [expr {$center - $gap / 1000.0 - $ramp / 2}]
        lappend lines "alter @vd\[pwl\] = \[ 0 $from ${start}n $from [expr {$start + $ramp}]n $to \]" "tran 1p 4.5n" \
            "meas tran delay trig v(clk) val=[expr {$vdd / 2}] rise=1 td=2.9n targ v(q) val=[expr {$vdd / 2}] [expr {$captured ? "rise" : "fall"}]=1 td=2.9n" \
            "echo \"sweep $gap \$&delay\"" "destroy all"
    }
    lappend lines ".endc" ".end"
    file mkdir $folder
    set path [file join $folder sweep_$edge.sp]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    ::pusheet::spiceinit $folder
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $path 2>@1} log]
    cd $here
    set pairs {}
    foreach {line gap delay} [regexp -all -inline -line {^sweep (\S+) (\S+)$} $log] {
        if {[string is double -strict $delay]} {
            lappend pairs $gap [expr {$delay * 1e12}]
        }
    }
    return $pairs
}

test sequential-setup-sweep "a sweep of D's arrival puts the setup of D rising within 3 ps of the table at point 0,0, and apart from D falling" {
    set table [lindex [::sequential_test::liberty_table setup_rising rise_constraint] 2 0 0]
    set other [lindex [::sequential_test::liberty_table setup_rising fall_constraint] 2 0 0]
    set gaps {}
    for {set gap 160} {$gap >= 60} {incr gap -2} {
        lappend gaps $gap
    }
    set pairs [::sequential_test::sweep rise [concat 2000 $gaps]]
    set settled [dict get $pairs 2000]

    # Take the gap where CLK to Q crosses 1.1 times its settled value, between the two sweep points around it
    set found ""
    set previous {}
    foreach gap $gaps {
        set delay [expr {[dict exists $pairs $gap] ? [dict get $pairs $gap] : 1e9}]
        puts [format "sequential: D %d ps before CLK, CLK to Q %.1f ps (%.3f of settled)" $gap $delay [expr {$delay / $settled}]]
        if {$found eq "" && [llength $previous] && $delay > 1.1 * $settled} {
            lassign $previous before before_delay
            set found [expr {$before - ($before - $gap) * (1.1 * $settled - $before_delay) / ($delay - $before_delay)}]
        }
        set previous [list $gap $delay]
    }
    puts [format "sequential: sweep gives a setup of %.1f ps, the table %.1f ps for D rising and %.1f ps for D falling" \
        $found [expr {$table * 1e3}] [expr {$other * 1e3}]]
    list [expr {abs($found - $table * 1e3) <= 3}] [expr {abs($found - $other * 1e3) > 6}]
} {1 1}

# Return one entry of a constraint table of dfxtp_1 in the committed Liberty of a corner
proc ::sequential_test::committed_entry {corner_name type group clock_slew data_slew} {
    variable root
    set table [liberty_table $type $group [file join $root liberty pusheet__$corner_name.lib]]
    lassign $table clock_slews data_slews
    if {[lsearch -exact -real $clock_slews $clock_slew] < 0 || [lsearch -exact -real $data_slews $data_slew] < 0} {
        error "$clock_slew or $data_slew ns is no index point of $group of $type at $corner_name"
    }
    return [interpolate $table $clock_slew $data_slew]
}

# Write a deck that searches the setup of D falling from a clocked start, at one corner and pair of transitions
# One CLK pulse, high for 4 ns between its 50% crossings, stores a 1; CLK is then low for 4 ns before the
# capturing edge. D falls with its 50% crossing gap before CLK's. A gap passes where Q has fallen through half
# VDD by 1.1 times the CLK to Q of a gap of 2 ns and is still low at the end.
proc ::sequential_test::clocked_setup_deck {corner clock_slew data_slew} {
    set vdd [dict get $corner vdd]
    set clock_ramp [expr {$clock_slew / 0.6}]
    set data_ramp [expr {$data_slew / 0.6}]
    set store [expr {0.2 + $clock_ramp / 2}]
    set center [expr {$store + 8.0}]
    set points [list 0 0 [expr {$store - $clock_ramp / 2}] 0 [expr {$store + $clock_ramp / 2}] $vdd \
        [expr {$store + 4 - $clock_ramp / 2}] $vdd [expr {$store + 4 + $clock_ramp / 2}] 0 \
        [expr {$center - $clock_ramp / 2}] 0 [expr {$center + $clock_ramp / 2}] $vdd]
    set clock_wave [join [lmap {time level} $points {format "%.6fn %s" $time $level}]]
    set lines [list "* dfxtp_1 setup of D falling from a clocked start at [dict get $corner name], written by tests/sequential.test" \
        {*}[::pusheet::models [dict get $corner process]] ".temp [dict get $corner temp]" \
        ".include \"[::char::netlist {} dfxtp_1]\"" "Vpwr vpwr 0 $vdd" "Vclk clk 0 pwl($clock_wave)" \
        "Vd d 0 pwl(0 $vdd 1 $vdd)" "Xdut clk d 0 0 vpwr vpwr q dfxtp_1" "Cload q 0 0.5f" \
        ".control" "set num_threads=1" "let half = [expr {$vdd / 2}]" \
        "let stop = [format %.6f [expr {$center + $clock_ramp / 2 + 1.5}]]e-9"]

    # Run one gap in s, and print it with its verdict
    # A run whose verdict could not be taken prints no number, which the reader refuses.
    set run [list "let start = [format %.6f $center]e-9 - gap - [format %.6e [expr {$data_ramp * 1e-9}]] / 2" \
        "let finish = start + [format %.6e [expr {$data_ramp * 1e-9}]]" \
        "alter @vd\[pwl\] = \[ 0 $vdd \$&start $vdd \$&finish 0 \]" {tran 1p $&stop 0 2p}]
    set judge [list "meas tran at_deadline find v(q) at=\$&deadline" "meas tran at_end find v(q) at=\$&last" \
        "let reached = (at_deadline lt half) * (at_end lt half)" {set passed = "$&reached"} \
        {echo "step $&gap $&reached"} "destroy all"]

    # Take CLK to Q with D settled 2 ns before CLK, then check both ends of the search
    lappend lines "let gap = 2e-9" {*}$run \
        "meas tran clock_to_q trig v(clk) val=\$&half rise=2 targ v(q) val=\$&half fall=1" \
        {set reference = "$&clock_to_q"} "destroy all" "let reference = \$reference" \
        "let deadline = [format %.6f $center]e-9 + 1.1 * reference" \
        {if deadline + 3e-10 gt stop} {let stop = deadline + 3e-10} {end} {let last = stop - 1e-11} \
        "let gap = 1e-9" {*}$run {*}$judge {let high_passed = $passed} \
        "let gap = -0.5e-9" {*}$run {*}$judge {let low_passed = $passed}

    # Bisect to a fifth of a ps
    lappend lines "let failing = -0.5e-9" "let passing = 1e-9" "repeat 13" "let gap = (failing + passing) / 2" \
        {*}$run {*}$judge "if \$passed > 0" "let passing = gap" "else" "let failing = gap" "end" "end" \
        {echo "clocked $&reference $&high_passed $&low_passed $&passing $&failing"} {echo "done"} ".endc" ".end"
    return [join $lines \n]
}

# Read a clocked search's log and return the gap in s at which it passed
# Every one of its 15 runs must print a numeric verdict, and the search must pass at its high end and fail at its low end.
proc ::sequential_test::read_clocked {log where} {
    set steps [regexp -all -inline -line {^step .*$} $log]
    foreach step $steps {
        if {[llength $step] != 3 || ![string is double -strict [lindex $step 1]] || [lindex $step 2] ni {0 1}} {
            error "garbled step '$step' in the clocked search at $where"
        }
    }
    if {[llength $steps] != 15} {
        error "[llength $steps] of 15 runs in the clocked search at $where"
    }
    if {![regexp -line {^clocked (\S+) (\S+) (\S+) (\S+) (\S+)$} $log -> reference high_passed low_passed passing failing]
            || ![string is double -strict $reference] || ![string is double -strict $passing]} {
        error "no clocked setup at $where"
    }
    if {$high_passed != 1 || $low_passed != 0} {
        error "the clocked search at $where does not bracket its limit"
    }
    return $passing
}

# Return a clocked search log, with one change
proc ::sequential_test::clocked_log {change} {
    set lines [list "step 1e-09 1" "step -5e-10 0"]
    set gap 2.5e-10
    for {set step 0} {$step < 13} {incr step} {
        lappend lines "step $gap 1"
        set gap [expr {$gap / 2}]
    }
    lappend lines "clocked 2.2e-10 1 0 8.2e-11 8.18e-11" "done"
    return [string map $change [join $lines \n]]
}

test sequential-clocked-read-full "a clocked search log with all 15 runs is read" {
    puts "sequential: a clocked search log with every run"
    ::sequential_test::read_clocked [::sequential_test::clocked_log {}] test
} 8.2e-11

test sequential-clocked-read-short "a clocked search log one run short stops the test" {
    puts "sequential: a clocked search log with 14 of 15 runs"
    list [catch {::sequential_test::read_clocked [::sequential_test::clocked_log {"step -5e-10 0\n" ""}] test} message] \
        [string match "*14 of 15 runs*" $message]
} {1 1}

test sequential-clocked-read-garbled "a clocked run whose verdict printed no number stops the test" {
    puts "sequential: a clocked search log where one verdict is unexpanded"
    list [catch {::sequential_test::read_clocked [::sequential_test::clocked_log {"step -5e-10 0" "step -5e-10 \$&reached"}] test} message] \
        [string match "*garbled step*" $message]
} {1 1}

test sequential-clocked-read-unbracketed "a clocked search whose low end passed stops the test" {
    puts "sequential: a clocked search log that passed at its low end"
    list [catch {::sequential_test::read_clocked [::sequential_test::clocked_log {"1 0 8.2e-11" "1 1 8.2e-11"}] test} message] \
        [string match "*does not bracket*" $message]
} {1 1}

# Search the setup of D falling at each point of the table from a clocked start, and return
# {corner CLK D re-simulated Liberty} rows in ps
proc ::sequential_test::clocked_setups {points} {
    variable folder
    variable root
    set corners {}
    foreach corner [::pusheet::corners [file join $root signoff pusheet.limits.toml]] {
        dict set corners [dict get $corner name] $corner
    }
    set jobs {}
    foreach {corner_name clock_slew data_slew} $points {
        lappend jobs [dict create kind deck cell dfxtp_1_clk${clock_slew}_d$data_slew corner_name $corner_name \
            deck [clocked_setup_deck [dict get $corners $corner_name] $clock_slew $data_slew] \
            key [list $corner_name $clock_slew $data_slew]]
    }
    puts "sequential: searching the setup of D falling at [llength $jobs] points from a clocked start, 2 ps time step"
    set logs [::char::run [dict create name pusheet folder [file join $folder clocked]] $jobs [expr {min(4, [exec nproc])}]]
    set rows {}
    foreach {corner_name clock_slew data_slew} $points {
        set passing [read_clocked [dict get $logs [list $corner_name $clock_slew $data_slew]] \
            "$corner_name, CLK $clock_slew ns, D $data_slew ns"]
        set table [committed_entry $corner_name setup_rising fall_constraint $clock_slew $data_slew]
        lappend rows [list $corner_name $clock_slew $data_slew [expr {$passing * 1e12}] [expr {$table * 1e3}]]
    }
    return $rows
}

test sequential-clocked-setup-fall "the setup of D falling of dfxtp_1, searched from a clocked start, is within 5% or 2 ps of the committed Liberty" {
    set misses {}
    foreach row [::sequential_test::clocked_setups {tt_025C_1v80 1.5 0.01 ff_n40C_1v95 0.01 0.01 ss_100C_1v60 0.01 0.01 tt_025C_1v80 0.01 0.01}] {
        lassign $row corner_name clock_slew data_slew simulated table
        set allowed [expr {max(2.0, 0.05 * abs($simulated))}]
        puts [format "sequential: %s CLK %s ns D %s ns, re-simulated %.1f ps, Liberty %.1f ps, allowed %.1f ps" \
            $corner_name $clock_slew $data_slew $simulated $table $allowed]
        if {abs($simulated - $table) > $allowed} {
            lappend misses [format "%s %s %s: %.1f against %.1f ps" $corner_name $clock_slew $data_slew $simulated $table]
        }
    }
    set misses
} {}
