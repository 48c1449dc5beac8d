# Liberty characteriser

namespace eval ::char {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Largest output load in pF for each drive class, the last index_2 point of sky130_fd_sc_hd's inv_1, buf_2 and inv_4 tables
    variable largest_load {1 0.1812843 2 0.3158668 4 0.5630591}

    # Input transition range in ns, 20% to 80%
    variable slew_range {0.01 1.5}

    # Grid point at which pin capacitance is taken
    variable capacitance_point {3 0}
}
source [file join $::char::root template pusheet.tcl]
source [file join $::char::root cells cells.tcl]
source [file join $::char::root cells logic.tcl]
source [file join $::char::root scripts models.tcl]
source [file join $::char::root char kitref.tcl]
source [file join $::char::root char sequential.tcl]

# Return n points spaced evenly on a log scale from low to high
proc ::char::geometric {low high count} {
    set points {}
    for {set k 0} {$k < $count} {incr k} {
        lappend points [expr {$low * pow($high / double($low), $k / double($count - 1))}]
    }
    return $points
}

# Return the cells, netlists, corners, grids and output of a library
proc ::char::library {name} {
    variable root
    switch -- $name {
        pusheet {
            set site_area [expr {[::pusheet::tval site_width] * [::pusheet::tval row_height]}]
            set cells {}
            dict for {cell fields} $::pusheet::cells {
                dict set fields area [expr {[dict get $fields sites] * $site_area}]
                dict set cells $cell $fields
            }
            set corners [::pusheet::corners [file join $root signoff pusheet.limits.toml]]
            set folder [file join $root build liberty]
            set prefix pusheet
        }
        kitref {
            set corners [::pusheet::corners [file join $root signoff kitref.toml]]
            set cells {}
            dict for {cell fields} $::char::kitref {
                dict set fields area [kit_area $cell [dict get [lindex $corners 0] name]]
                dict set cells $cell $fields
            }
            set folder [file join $root build kitref]
            set prefix kitref
        }
        default {
            error "characterise: no library '$name'"
        }
    }
    return [dict create name $name cells $cells corners $corners folder $folder prefix $prefix]
}

# Return the input transition and load grids of a cell at a corner
proc ::char::grid {library cell corner} {
    variable largest_load
    variable slew_range
    set fields [dict get $library cells $cell]
    if {[dict get $library name] eq "kitref"} {
        return [kit_grid $cell [dict get $corner name]]
    }
    set drive [dict get $fields drive]
    if {![dict exists $largest_load $drive]} {
        error "characterise: no largest load for drive class '$drive' of $cell"
    }
    return [list [geometric {*}$slew_range 7] [geometric 0.0005 [dict get $largest_load $drive] 7]]
}

# Return the side states under which an input decides an output, with their sense
proc ::char::arcs {inputs function input} {
    set others [lsearch -all -inline -exact -not $inputs $input]
    set states {}
    for {set vector 0} {$vector < (1 << [llength $others])} {incr vector} {
        set side [::pusheet::levels $others $vector]
        set low [::pusheet::evaluate $function [dict replace $side $input 0]]
        set high [::pusheet::evaluate $function [dict replace $side $input 1]]
        if {$low != $high} {
            lappend states [list $side [expr {$high ? "positive_unate" : "negative_unate"}]]
        }
    }
    return $states
}

# Write a Liberty condition for side states
proc ::char::condition {states} {
    set terms {}
    foreach side $states {
        set literals {}
        dict for {input level} $side {
            lappend literals [expr {$level ? $input : "!$input"}]
        }
        lappend terms [join $literals &]
    }
    if {[llength $terms] == 1} {
        return [lindex $terms 0]
    }
    return "([join $terms ") | ("])"
}

# Write the deck of one arc, which sweeps the whole grid in one ngspice process
proc ::char::arc_deck {job} {
    dict with job {}
    set lines [list "* $cell arc $input to $output, [side_label $side], at $corner_name" {*}[::pusheet::models $process]]
    lappend lines ".temp $temp" ".param vdd=$vdd" ".include \"$netlist\"" ""
    lappend lines "Vpwr vpwr 0 {vdd}"
    lappend lines "Vin [::pusheet::node $input] 0 pulse(0 {vdd} 0.2n 10p 10p 1n 2.02n)"
    dict for {pin level} $side {
        lappend lines "V[::pusheet::node $pin] [::pusheet::node $pin] 0 [expr {$level ? "{vdd}" : 0}]"
    }
    lappend lines "Xdut [lmap port $ports {::pusheet::node $port}] $cell"
    lappend lines "Cload [::pusheet::node $output] 0 1f" ""

    # Name the output edges that follow the input's rise and fall
    if {$sense eq "positive_unate"} {
        lassign {rise fall} after_rise after_fall
    } else {
        lassign {fall rise} after_rise after_fall
    }
    set in [::pusheet::node $input]
    set out [::pusheet::node $output]

    # Pad each index with its last value, because ngspice 45 returns nothing when it indexes a one-element vector
    set ramps [lmap slew $slews {format %.6e [expr {$slew * 1e-9 / 0.6}]}]
    set capacitances [lmap load $loads {format %.6e [expr {$load * 1e-12}]}]
    lappend lines ".control" "set num_threads=1"
    lappend lines "compose ramps values $ramps [lindex $ramps end]"
    lappend lines "compose loads values $capacitances [lindex $capacitances end]"
    lappend lines "let supply = $vdd" "let half = supply / 2" "let lower = 0.2 * supply" "let upper = 0.8 * supply"
    lappend lines {let i = 0} "while i < [llength $ramps]" {  let j = 0} "  while j < [llength $capacitances]"

    # Hold each input level long enough for the slowest output to settle
    # Cap the time step at about a tenth of the output edge, near 20 ps at the smallest load. The input ramp needs no
    # cap, because its corners are breakpoints of the pulse source, where ngspice cuts its step to a tenth of the ramp.
    lappend lines \
        {    let ramp = ramps[i]} \
        {    let load = loads[j]} \
        {    let hold = 2e-9 + 6e4 * load + 2 * ramp} \
        {    let start = 2e-10} \
        {    let period = 2 * (ramp + hold)} \
        {    let falling = start + ramp + hold} \
        {    let stop = start + period} \
        {    let settled_a = falling - 5e-10} \
        {    let settled_b = stop - 5e-10} \
        {    let step = 2e-12 + 200 * load} \
        {    alter cload = $&load} \
        {    alter @vin[pulse] = [ 0 $&supply $&start $&ramp $&ramp $&hold $&period ]} \
        {    tran $&step $&stop 0 $&step}
    lappend lines \
        "    meas tran delay_a trig v($in) val=\$&half rise=1 targ v($out) val=\$&half $after_rise=1" \
        "    meas tran delay_b trig v($in) val=\$&half fall=1 targ v($out) val=\$&half $after_fall=1" \
        "    meas tran slew_rise trig v($out) val=\$&lower rise=1 targ v($out) val=\$&upper rise=1" \
        "    meas tran slew_fall trig v($out) val=\$&upper fall=1 targ v($out) val=\$&lower fall=1" \
        {    meas tran supply_a integ i(vpwr) from=$&start to=$&falling} \
        {    meas tran supply_b integ i(vpwr) from=$&falling to=$&stop} \
        {    meas tran input_a integ i(vin) from=$&start to=$&falling} \
        {    meas tran input_b integ i(vin) from=$&falling to=$&stop} \
        {    meas tran static_a avg i(vpwr) from=$&settled_a to=$&falling} \
        {    meas tran static_b avg i(vpwr) from=$&settled_b to=$&stop} \
        {    echo "result $&i $&j $&delay_a $&delay_b $&slew_rise $&slew_fall $&supply_a $&supply_b $&input_a $&input_b $&static_a $&static_b $&ramp $&hold"} \
        {    setplot const} \
        {    destroy all} \
        {    let j = j + 1} \
        {  end} \
        {  let i = i + 1} \
        {end} \
        {echo "done"} \
        ".endc" ".end"
    return [join $lines \n]
}

# Write the deck that takes the leakage of every input state
proc ::char::leakage_deck {job} {
    dict with job {}
    set lines [list "* $cell leakage at $corner_name" {*}[::pusheet::models $process]]
    lappend lines ".temp $temp" ".param vdd=$vdd" ".include \"$netlist\"" ""
    lappend lines "Vpwr vpwr 0 {vdd}"
    foreach pin $inputs {
        lappend lines "V[::pusheet::node $pin] [::pusheet::node $pin] 0 0"
    }
    lappend lines "Xdut [lmap port $ports {::pusheet::node $port}] $cell" ""
    lappend lines ".control" "set num_threads=1"
    for {set vector 0} {$vector < (1 << [llength $inputs])} {incr vector} {
        dict for {pin level} [::pusheet::levels $inputs $vector] {
            lappend lines "alter v[::pusheet::node $pin] = [expr {$level ? $vdd : 0}]"
        }
        lappend lines "op" "let power = -i(vpwr) * $vdd" "echo \"leakage $vector \$&power\"" "destroy all"
    }
    lappend lines {echo "done"} ".endc" ".end"
    return [join $lines \n]
}

# Return the side state as text
proc ::char::side_label {side} {
    if {![dict size $side]} {
        return "no side inputs"
    }
    set words {}
    dict for {pin level} $side {
        lappend words $pin=$level
    }
    return [join $words " "]
}

# Return the jobs of one library
proc ::char::jobs {library corners cells} {
    set jobs {}
    foreach corner $corners {
        foreach cell $cells {
            set fields [dict get $library cells $cell]
            set netlist [netlist $library $cell]
            set base [dict create cell $cell ports [dict get $fields ports] inputs [dict get $fields inputs] \
                corner_name [dict get $corner name] process [dict get $corner process] \
                vdd [dict get $corner vdd] temp [dict get $corner temp] netlist $netlist]
            if {[dict exists $fields ff]} {
                lappend jobs {*}[ff_jobs $library $corner $cell $base]
                continue
            }
            lappend jobs [dict replace $base kind leakage key [list leakage [dict get $corner name] $cell]]
            if {![llength [dict get $fields inputs]]} {
                continue
            }
            lassign [grid $library $cell $corner] slews loads
            foreach {output function} [dict get $fields outputs] {
                foreach input [dict get $fields inputs] {
                    set states [arcs [dict get $fields inputs] $function $input]
                    if {![llength $states]} {
                        error "characterise: $input of $cell does not decide $output"
                    }
                    foreach state $states {
                        lassign $state side sense
                        lappend jobs [dict replace $base kind arc output $output input $input side $side \
                            sense $sense slews $slews loads $loads \
                            key [list arc [dict get $corner name] $cell $output $input $side]]
                    }
                }
            }
        }
    }
    return $jobs
}

# Return the extracted netlist of a cell
proc ::char::netlist {library cell} {
    variable root
    set path [file join $root build extracted $cell.spice]
    if {![file isfile $path]} {
        error "characterise: no extracted netlist $path; run signoff extract first"
    }
    return $path
}

# Return the folder of a job
proc ::char::folder {library job} {
    set words [list [dict get $job kind] [dict get $job corner_name] [dict get $job cell]]
    switch -- [dict get $job kind] {
        arc {
            lappend words [dict get $job input]
            dict for {pin level} [dict get $job side] {
                lappend words $pin$level
            }
        }
        ff_constraint { lappend words [dict get $job check] [dict get $job edge] }
        ff_pulse { lappend words [dict get $job level] }
    }
    return [file join [dict get $library folder] runs [join $words _]]
}

# Run the jobs, one ngspice process a core, and return their logs by key
proc ::char::run {library jobs workers} {
    variable state
    set state(queue) $jobs
    set state(running) 0
    set state(done) 0
    set state(total) [llength $jobs]
    set state(logs) {}
    set state(failed) {}
    while {[llength $state(queue)] || $state(running)} {
        while {$state(running) < $workers && [llength $state(queue)]} {
            set state(queue) [lassign $state(queue) job]
            start $library $job
        }
        vwait ::char::state(tick)
    }
    if {[llength $state(failed)]} {
        error "characterise: [llength $state(failed)] runs failed, first: [lindex $state(failed) 0]"
    }
    return $state(logs)
}

# Start one ngspice run in its own folder
proc ::char::start {library job} {
    variable state
    set folder [folder $library $job]
    file delete -force $folder
    file mkdir $folder
    switch -- [dict get $job kind] {
        arc { set deck [arc_deck $job] }
        leakage { set deck [leakage_deck $job] }
        ff_clock { set deck [ff_clock_deck $job] }
        ff_quiet { set deck [ff_quiet_deck $job] }
        ff_leakage { set deck [ff_leakage_deck $job] }
        ff_constraint { set deck [ff_constraint_deck $job] }
        ff_pulse { set deck [ff_pulse_deck $job] }
        deck { set deck [dict get $job deck] }
        default { error "characterise: no deck for a job of kind [dict get $job kind]" }
    }
    set handle [open [file join $folder run.sp] w]
    puts $handle $deck
    close $handle
    ::pusheet::spiceinit $folder

    # Start ngspice in the run folder, away from the user's start-up file
    set here [pwd]
    cd $folder
    set pipe [open "|ngspice -b run.sp 2>@1" r]
    cd $here
    fconfigure $pipe -blocking 0
    set begun [clock milliseconds]
    fileevent $pipe readable [list ::char::collect $pipe $job $folder $begun ""]
    incr state(running)
}

# Gather a run's output and judge it when it ends
proc ::char::collect {pipe job folder begun text} {
    variable state
    append text [read $pipe]
    if {![eof $pipe]} {
        fileevent $pipe readable [list ::char::collect $pipe $job $folder $begun $text]
        return
    }
    fconfigure $pipe -blocking 1
    set status [catch {close $pipe} message]
    set handle [open [file join $folder run.log] w]
    puts -nonewline $handle $text
    close $handle
    incr state(running) -1
    incr state(done)
    set seconds [format %.1f [expr {([clock milliseconds] - $begun) / 1000.0}]]
    set label "[dict get $job kind] [dict get $job cell] at [dict get $job corner_name]"
    switch -- [dict get $job kind] {
        arc {
            set label "arc [dict get $job cell] [dict get $job input] ([side_label [dict get $job side]]) at [dict get $job corner_name]"
        }
        ff_constraint {
            set label "[dict get $job check] [dict get $job cell] [dict get $job edge] at [dict get $job corner_name]"
        }
        ff_pulse {
            set label "[dict get $job level] pulse [dict get $job cell] at [dict get $job corner_name]"
        }
    }
    if {$status} {
        lappend state(failed) "$label: ngspice failed: $message"
    } elseif {![regexp -line {^done$} $text]} {
        lappend state(failed) "$label: ngspice stopped before the end, log in $folder"
    } else {
        dict set state(logs) [dict get $job key] $text
    }
    puts "characterise: \[$state(done)/$state(total)\] $label in $seconds s"
    set state(tick) 1
}

# Read the result lines of an arc run into grid tables
proc ::char::read_arc {job log} {
    set slews [dict get $job slews]
    set loads [dict get $job loads]
    set vdd [dict get $job vdd]
    set points {}
    foreach line [split $log \n] {
        if {![string match "result *" $line]} {
            continue
        }
        set fields [lrange $line 1 end]
        if {[llength $fields] != 14} {
            error "characterise: garbled result line '$line'"
        }
        foreach value $fields {
            if {![string is double -strict $value]} {
                error "characterise: garbled result line '$line'"
            }
        }
        lassign $fields i j delay_a delay_b slew_rise slew_fall supply_a supply_b input_a input_b static_a static_b ramp hold
        set i [expr {int($i)}]
        set j [expr {int($j)}]
        if {$i < 0 || $i >= [llength $slews] || $j < 0 || $j >= [llength $loads]} {
            error "characterise: point $i,$j lies outside the grid in '$line'"
        }
        if {[dict exists $points $i,$j]} {
            error "characterise: point $i,$j given twice"
        }
        set load [expr {[lindex $loads $j] * 1e-12}]
        set window [expr {$ramp + $hold}]

        # Take the supply energy less leakage, and less the load's CV2 where the supply charges it
        set energy_a [expr {$vdd * (-$supply_a + $static_a * $window)}]
        set energy_b [expr {$vdd * (-$supply_b + $static_b * $window)}]
        if {[dict get $job sense] eq "positive_unate"} {
            set energy_a [expr {$energy_a - $load * $vdd * $vdd}]
            set point [dict create cell_rise $delay_a cell_fall $delay_b rise_power $energy_a fall_power $energy_b]
        } else {
            set energy_b [expr {$energy_b - $load * $vdd * $vdd}]
            set point [dict create cell_fall $delay_a cell_rise $delay_b fall_power $energy_a rise_power $energy_b]
        }
        dict set point rise_transition $slew_rise
        dict set point fall_transition $slew_fall
        dict set point rise_capacitance [expr {-$input_a / $vdd}]
        dict set point fall_capacitance [expr {$input_b / $vdd}]
        dict set points $i,$j $point
    }
    if {[dict size $points] != [llength $slews] * [llength $loads]} {
        error "characterise: [dict size $points] of [expr {[llength $slews] * [llength $loads]}] grid points in the arc of [dict get $job cell] [dict get $job input]"
    }
    return $points
}

# Read the leakage lines of a leakage run
proc ::char::read_leakage {job log} {
    set states {}
    foreach line [split $log \n] {
        if {![string match "leakage *" $line]} {
            continue
        }
        if {[llength $line] != 3 || ![string is integer -strict [lindex $line 1]]
            || ![string is double -strict [lindex $line 2]]} {
            error "characterise: garbled leakage line '$line'"
        }
        dict set states [lindex $line 1] [lindex $line 2]
    }
    set count [expr {1 << [llength [dict get $job inputs]]}]
    if {[dict size $states] != $count} {
        error "characterise: [dict size $states] of $count leakage states of [dict get $job cell]"
    }
    return $states
}

# Merge the side states of one sense, taking at each point the slowest state for each output edge
proc ::char::slowest {tables} {
    set merged {}
    foreach key [dict keys [lindex $tables 0]] {
        set worst {}
        foreach table $tables {
            set point [dict get $table $key]
            foreach {delay slew} {cell_rise rise_transition cell_fall fall_transition} {
                if {![dict exists $worst $delay] || [dict get $point $delay] > [dict get $worst $delay]} {
                    dict set worst $delay [dict get $point $delay]
                    dict set worst $slew [dict get $point $slew]
                }
            }
        }
        dict set merged $key $worst
    }
    return $merged
}

# Average a field over the side states of an input
proc ::char::mean {tables key field} {
    set sum 0.0
    foreach table $tables {
        set sum [expr {$sum + [dict get $table $key $field]}]
    }
    return [expr {$sum / [llength $tables]}]
}

# Format a list of numbers for a Liberty index or row
proc ::char::row {values scale} {
    return "\"[join [lmap value $values {format %.7f [expr {$value * $scale}]}] ", "]\""
}

# Write one table group
proc ::char::table {indent name template slews loads points field scale} {
    set pad [string repeat " " $indent]
    set lines [list "$pad$name (\"$template\") \{"]
    lappend lines "$pad    index_1([row $slews 1]);" "$pad    index_2([row $loads 1]);"
    set rows {}
    for {set i 0} {$i < [llength $slews]} {incr i} {
        set values {}
        for {set j 0} {$j < [llength $loads]} {incr j} {
            lappend values [dict get $points $i,$j $field]
        }
        lappend rows [row $values $scale]
    }
    lappend lines "$pad    values([join $rows ", \\\n$pad        "]);" "$pad\}"
    return $lines
}

# Write the Liberty file of one corner
proc ::char::liberty {library corner cells logs} {
    set corner_name [dict get $corner name]
    set name [dict get $library prefix]__$corner_name
    set lines [list "/* Generated by char/characterise.tcl from the extracted netlists at $corner_name */" \
        "library (\"$name\") \{"]
    lappend lines {*}[header $corner]

    foreach cell $cells {
        lappend lines {*}[cell_group $library $corner $cell $logs]
    }
    lappend lines "\}"
    return [join $lines \n]
}

# Write the library header of a corner
proc ::char::header {corner} {
    set corner_name [dict get $corner name]
    set vdd [dict get $corner vdd]
    set lines {}
    foreach line {
        {technology ("cmos");}
        {delay_model : "table_lookup";}
        {time_unit : "1ns";}
        {voltage_unit : "1V";}
        {current_unit : "1mA";}
        {leakage_power_unit : "1nW";}
        {pulling_resistance_unit : "1kohm";}
        {capacitive_load_unit (1.0000000000, "pf");}
        {default_max_transition : 1.5000000000;}
        {input_threshold_pct_fall : 50.000000000;}
        {input_threshold_pct_rise : 50.000000000;}
        {output_threshold_pct_fall : 50.000000000;}
        {output_threshold_pct_rise : 50.000000000;}
        {slew_derate_from_library : 1.0000000000;}
        {slew_lower_threshold_pct_fall : 20.000000000;}
        {slew_lower_threshold_pct_rise : 20.000000000;}
        {slew_upper_threshold_pct_fall : 80.000000000;}
        {slew_upper_threshold_pct_rise : 80.000000000;}
        {driver_model : "ramp";}
    } {
        lappend lines "    $line"
    }
    lappend lines "    nom_process : 1.0000000000;" "    nom_temperature : [format %.9f [dict get $corner temp]];" \
        "    nom_voltage : [format %.10f $vdd];" \
        "    operating_conditions (\"$corner_name\") \{" "        voltage : [format %.10f $vdd];" \
        "        process : 1.0000000000;" "        temperature : [format %.9f [dict get $corner temp]];" \
        "        tree_type : \"balanced_tree\";" "    \}" "    default_operating_conditions : \"$corner_name\";"
    foreach {supply level} [list VGND 0 VNB 0 VPB $vdd VPWR $vdd] {
        lappend lines "    voltage_map (\"$supply\", [format %.10f $level]);"
    }
    lappend lines "    lu_table_template (\"del_7_7\") \{" "        variable_1 : \"input_net_transition\";" \
        "        variable_2 : \"total_output_net_capacitance\";" "        index_1 (\"1, 2, 3, 4, 5, 6, 7\");" \
        "        index_2 (\"1, 2, 3, 4, 5, 6, 7\");" "    \}" \
        "    power_lut_template (\"power_7_7\") \{" "        variable_1 : \"input_transition_time\";" \
        "        variable_2 : \"total_output_net_capacitance\";" "        index_1 (\"1, 2, 3, 4, 5, 6, 7\");" \
        "        index_2 (\"1, 2, 3, 4, 5, 6, 7\");" "    \}" \
        "    power_lut_template (\"power_7\") \{" "        variable_1 : \"input_transition_time\";" \
        "        index_1 (\"1, 2, 3, 4, 5, 6, 7\");" "    \}"
    variable constraint_points
    set index [join [lmap k [lsearch -all [lrepeat $constraint_points x] x] {expr {$k + 1}}] ", "]
    lappend lines "    lu_table_template (\"constraint_${constraint_points}_${constraint_points}\") \{" \
        "        variable_1 : \"related_pin_transition\";" "        variable_2 : \"constrained_pin_transition\";" \
        "        index_1 (\"$index\");" "        index_2 (\"$index\");" "    \}" \
        "    lu_table_template (\"pulse_${constraint_points}\") \{" "        variable_1 : \"related_pin_transition\";" \
        "        index_1 (\"$index\");" "    \}"
    return $lines
}

# Write the group of one cell
proc ::char::cell_group {library corner cell logs} {
    set corner_name [dict get $corner name]
    set fields [dict get $library cells $cell]
    if {[dict exists $fields ff]} {
        return [ff_group $library $corner $cell $logs]
    }
    set inputs [dict get $fields inputs]
    set ports [dict get $fields ports]
    set lines [list "    cell (\"$cell\") \{" "        area : [format %.10f [dict get $fields area]];"]

    # Leakage of every input state
    set job [dict create cell $cell inputs $inputs]
    set leakage [read_leakage $job [dict get $logs [list leakage $corner_name $cell]]]
    set sum 0.0
    dict for {vector power} $leakage {
        set sum [expr {$sum + $power * 1e9}]
        if {[llength $inputs]} {
            set literals {}
            dict for {pin level} [::pusheet::levels $inputs $vector] {
                lappend literals [expr {$level ? $pin : "!$pin"}]
            }
            lappend lines "        leakage_power () \{" "            value : [format %.10f [expr {$power * 1e9}]];" \
                "            when : \"[join $literals &]\";" "        \}"
        }
    }
    lappend lines "        cell_leakage_power : [format %.10f [expr {$sum / [dict size $leakage]}]];"

    # Supply pins
    foreach {pin type} {VGND primary_ground VNB pwell VPB nwell VPWR primary_power} {
        if {$pin ni $ports} {
            continue
        }
        lappend lines "        pg_pin (\"$pin\") \{" "            pg_type : \"$type\";" "            voltage_name : \"$pin\";"
        switch -- $type {
            primary_ground { if {"VNB" in $ports} { lappend lines "            related_bias_pin : \"VNB\";" } }
            primary_power { if {"VPB" in $ports} { lappend lines "            related_bias_pin : \"VPB\";" } }
            default { lappend lines "            physical_connection : \"device_layer\";" }
        }
        lappend lines "        \}"
    }
    # Constant outputs of a tie cell, with no arc
    if {![llength $inputs]} {
        foreach {output function} [dict get $fields outputs] {
            lappend lines "        pin (\"$output\") \{" "            direction : \"output\";" \
                "            function : \"$function\";" \
                "            related_ground_pin : \"VGND\";" "            related_power_pin : \"VPWR\";" \
                "            power_down_function : \"(!VPWR + VGND)\";" "        \}"
        }
        lappend lines "    \}"
        return $lines
    }

    # Gather the arcs of every input
    set groups {}
    lassign [grid $library $cell $corner] slews loads
    foreach {output function} [dict get $fields outputs] {
        foreach input $inputs {
            set by_sense {}
            foreach state [arcs $inputs $function $input] {
                lassign $state side sense
                set key [list arc $corner_name $cell $output $input $side]
                set job [dict create cell $cell input $input sense $sense slews $slews loads $loads vdd [dict get $corner vdd]]
                set table [read_arc $job [dict get $logs $key]]
                dict lappend by_sense $sense [list $side $table]
            }
            dict set groups $output $input $by_sense
        }
    }

    # Input pins with charge-over-swing capacitance, averaged over the side states
    variable capacitance_point
    set point [join $capacitance_point ,]
    foreach input $inputs {
        set output [lindex [dict keys $groups] 0]
        set tables {}
        dict for {sense pairs} [dict get $groups $output $input] {
            foreach pair $pairs {
                lappend tables [lindex $pair 1]
            }
        }
        set rise [expr {[mean $tables $point rise_capacitance] * 1e12}]
        set fall [expr {[mean $tables $point fall_capacitance] * 1e12}]
        lappend lines "        pin (\"$input\") \{" "            direction : \"input\";" \
            "            capacitance : [format %.10f [expr {($rise + $fall) / 2}]];" \
            "            rise_capacitance : [format %.10f $rise];" "            fall_capacitance : [format %.10f $fall];" \
            "            max_transition : [format %.10f [lindex $slews end]];" \
            "            related_ground_pin : \"VGND\";" "            related_power_pin : \"VPWR\";" "        \}"
    }

    # Output pins with their timing and power groups
    foreach {output function} [dict get $fields outputs] {
        lappend lines "        pin (\"$output\") \{" "            direction : \"output\";" \
            "            function : \"$function\";" "            max_capacitance : [format %.10f [lindex $loads end]];" \
            "            related_ground_pin : \"VGND\";" "            related_power_pin : \"VPWR\";" \
            "            power_down_function : \"(!VPWR + VGND)\";"
        foreach input $inputs {
            set by_sense [dict get $groups $output $input]
            set all {}
            dict for {sense pairs} $by_sense {
                foreach pair $pairs {
                    lappend all [lindex $pair 1]
                }
            }

            # Energy, averaged over the side states
            set energy {}
            foreach key [dict keys [lindex $all 0]] {
                dict set energy $key rise_power [mean $all $key rise_power]
                dict set energy $key fall_power [mean $all $key fall_power]
            }
            lappend lines "            internal_power () \{" "                related_pin : \"$input\";"
            lappend lines {*}[table 16 rise_power power_7_7 $slews $loads $energy rise_power 1e12]
            lappend lines {*}[table 16 fall_power power_7_7 $slews $loads $energy fall_power 1e12]
            lappend lines "            \}"

            # Timing, one group a sense, with a condition where the senses differ
            dict for {sense pairs} $by_sense {
                set merged [slowest [lmap pair $pairs {lindex $pair 1}]]
                lappend lines "            timing () \{" "                related_pin : \"$input\";" \
                    "                timing_sense : \"$sense\";" "                timing_type : \"combinational\";"
                if {[dict size $by_sense] > 1} {
                    lappend lines "                when : \"[condition [lmap pair $pairs {lindex $pair 0}]]\";"
                }
                foreach field {cell_rise cell_fall rise_transition fall_transition} {
                    lappend lines {*}[table 16 $field del_7_7 $slews $loads $merged $field 1e9]
                }
                lappend lines "            \}"
            }
        }
        lappend lines "        \}"
    }
    lappend lines "    \}"
    return $lines
}

# Characterise a library
proc ::char::main {argv} {
    variable root
    set name pusheet
    set workers ""
    set only_corners {}
    set only_cells {}
    while {[llength $argv]} {
        set argv [lassign $argv word]
        switch -- $word {
            -library { set argv [lassign $argv name] }
            -jobs { set argv [lassign $argv workers] }
            -corner { set argv [lassign $argv corner]; lappend only_corners $corner }
            -cell { set argv [lassign $argv cell]; lappend only_cells $cell }
            default { error "usage: tclsh char/characterise.tcl \[-library pusheet|kitref\] \[-jobs N\] \[-corner NAME\]... \[-cell NAME\]..." }
        }
    }
    if {$workers eq ""} {
        set workers [exec nproc]
    }
    if {![string is integer -strict $workers] || $workers < 1} {
        error "characterise: -jobs must be a positive count"
    }
    if {[auto_execok ngspice] eq ""} {
        error "characterise: ngspice is not installed"
    }
    set library [library $name]
    set corners [dict get $library corners]
    if {[llength $only_corners]} {
        set corners [lmap corner $corners {expr {[dict get $corner name] in $only_corners ? $corner : [continue]}}]
        if {[llength $corners] != [llength $only_corners]} {
            error "characterise: unknown corner in '$only_corners'"
        }
    }
    set cells [dict keys [dict get $library cells]]
    if {[llength $only_cells]} {
        foreach cell $only_cells {
            if {$cell ni $cells} {
                error "characterise: no cell '$cell' in library $name"
            }
        }
        set cells $only_cells
    }

    # Simulate
    set jobs [jobs $library $corners $cells]
    puts "characterise: $name, [llength $cells] cells at [llength $corners] corners, [llength $jobs] runs on $workers workers"
    set begun [clock milliseconds]
    set logs [run $library $jobs $workers]

    # Write one Liberty file a corner
    file mkdir [dict get $library folder]
    foreach corner $corners {
        set path [file join [dict get $library folder] [dict get $library prefix]__[dict get $corner name].lib]
        set text [liberty $library $corner $cells $logs]
        set handle [open $path w]
        puts $handle $text
        close $handle
        puts "characterise: wrote [string range $path [string length $root]+1 end]"
    }
    puts "characterise: done in [format %.0f [expr {([clock milliseconds] - $begun) / 1000.0}]] s"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::char::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
