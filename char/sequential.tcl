# Flip-flop characterisation

namespace eval ::char {
    # Index points of the setup, hold and pulse-width tables over the input transition range
    variable constraint_points 4

    # Bisection steps of each constraint search, and the growth of CLK to Q that marks the limit
    variable search_steps 11
    variable pushout 1.1

    # Largest time step of a constraint search in s
    variable search_step 1e-11

    # Edge of the D and CLK moves that only lead up to a measurement, in ns from 0 to 100%
    variable quick_ramp 0.02

    # High phase of the CLK pulse that stores the first state of a setup or hold run, and the low
    # phase after it up to the capturing edge, in ns between 50% crossings
    variable clock_phase 4
}

# Return the jobs of one flip-flop at one corner
proc ::char::ff_jobs {library corner cell base} {
    set fields [dict get $library cells $cell]
    set corner_name [dict get $corner name]
    lassign [grid $library $cell $corner] slews loads
    set constraint_slews [constraint_grid]
    set base [dict merge $base [dict get $fields ff] [dict create output [lindex [dict get $fields outputs] 0] \
        pass_nodes [dict get $fields pass_nodes]]]
    set jobs [list [dict replace $base kind ff_leakage key [list ff_leakage $corner_name $cell]]]
    lappend jobs [dict replace $base kind ff_clock slews $slews loads $loads key [list ff_clock $corner_name $cell]]
    lappend jobs [dict replace $base kind ff_quiet slews $slews loads [lrange $loads 0 0] \
        key [list ff_quiet $corner_name $cell]]
    foreach check {setup hold} {
        foreach edge {rise fall} {
            lappend jobs [dict replace $base kind ff_constraint check $check edge $edge \
                clock_slews $constraint_slews data_slews $constraint_slews load [lindex $loads 0] \
                key [list ff_constraint $corner_name $cell $check $edge]]
        }
    }
    foreach level {high low} {
        lappend jobs [dict replace $base kind ff_pulse level $level clock_slews $constraint_slews \
            load [lindex $loads 0] key [list ff_pulse $corner_name $cell $level]]
    }
    return $jobs
}

# Return the index points of the constraint tables
proc ::char::constraint_grid {} {
    variable constraint_points
    variable slew_range
    return [geometric {*}$slew_range $constraint_points]
}

# Return the lines that every flip-flop deck starts with
proc ::char::ff_header {job title} {
    dict with job {}
    set lines [list "* $cell $title at $corner_name" {*}[::pusheet::models $process]]
    lappend lines ".temp $temp" ".param vdd=$vdd" ".include \"$netlist\"" ""
    lappend lines "Vpwr vpwr 0 {vdd}"
    foreach pin [list $clocked_on $next_state] {
        lappend lines "V[::pusheet::node $pin] [::pusheet::node $pin] 0 pwl(0 0 1 0)"
    }
    lappend lines "Xdut [lmap port $ports {::pusheet::node $port}] $cell"
    lappend lines "Cload [::pusheet::node $output] 0 1f" ""
    lappend lines ".control" "set num_threads=1" "let supply = $vdd" "let half = supply / 2" \
        "let lower = 0.2 * supply" "let upper = 0.8 * supply"
    return $lines
}

# Format a list of ns as a vector of full ramps in s
proc ::char::ramps {slews} {
    set ramps [lmap slew $slews {format %.6e [expr {$slew * 1e-9 / 0.6}]}]
    return "[join $ramps] [lindex $ramps end]"
}

# Write the deck that sweeps CLK to Q over the delay grid
# Each point captures a 0, then a 1 (Q rises), then a 0 (Q falls), each CLK edge held until Q settles.
proc ::char::ff_clock_deck {job} {
    variable quick_ramp
    dict with job {}
    set lines [ff_header $job "CLK to $output"]
    set clock v([::pusheet::node $clocked_on])
    set out v([::pusheet::node $output])
    set capacitances [lmap load $loads {format %.6e [expr {$load * 1e-12}]}]
    lappend lines "compose ramps values [ramps $slews]" \
        "compose loads values $capacitances [lindex $capacitances end]" \
        "let quick = [format %.6e [expr {$quick_ramp * 1e-9}]]" \
        {let i = 0} "while i < [llength $slews]" {  let j = 0} "  while j < [llength $loads]"

    # Cap the time step at about a tenth of the output edge, as in the combinational arcs
    lappend lines \
        {    let ramp = ramps[i]} \
        {    let load = loads[j]} \
        {    let hold = 2e-9 + 6e4 * load + 2 * ramp} \
        {    let c1 = 2e-10} \
        {    let c1e = c1 + ramp} \
        {    let f1 = c1e + hold} \
        {    let f1e = f1 + ramp} \
        {    let d1 = f1e + 1e-10} \
        {    let d1e = d1 + quick} \
        {    let c2 = d1e + 5e-10} \
        {    let c2e = c2 + ramp} \
        {    let f2 = c2e + hold} \
        {    let f2e = f2 + ramp} \
        {    let d2 = f2e + 1e-10} \
        {    let d2e = d2 + quick} \
        {    let c3 = d2e + 5e-10} \
        {    let c3e = c3 + ramp} \
        {    let f3 = c3e + hold} \
        {    let f3e = f3 + ramp} \
        {    let stop = f3e + 2e-10} \
        {    let settled_a = f2 - 5e-10} \
        {    let settled_b = f3 - 5e-10} \
        {    let step = 2e-12 + 200 * load} \
        {    alter cload = $&load} \
        "    alter @v[::pusheet::node $clocked_on]\[pwl\] = \[ 0 0 \$&c1 0 \$&c1e \$&supply \$&f1 \$&supply \$&f1e 0 \$&c2 0 \$&c2e \$&supply \$&f2 \$&supply \$&f2e 0 \$&c3 0 \$&c3e \$&supply \$&f3 \$&supply \$&f3e 0 \]" \
        "    alter @v[::pusheet::node $next_state]\[pwl\] = \[ 0 0 \$&d1 0 \$&d1e \$&supply \$&d2 \$&supply \$&d2e 0 \]" \
        {    tran $&step $&stop 0 $&step} \
        "    meas tran delay_a trig $clock val=\$&half rise=1 td=\$&c2 targ $out val=\$&half rise=1 td=\$&c2" \
        "    meas tran delay_b trig $clock val=\$&half rise=1 td=\$&c3 targ $out val=\$&half fall=1 td=\$&c3" \
        "    meas tran slew_rise trig $out val=\$&lower rise=1 td=\$&c2 targ $out val=\$&upper rise=1 td=\$&c2" \
        "    meas tran slew_fall trig $out val=\$&upper fall=1 td=\$&c3 targ $out val=\$&lower fall=1 td=\$&c3" \
        {    meas tran supply_a integ i(vpwr) from=$&c2 to=$&f2} \
        {    meas tran supply_b integ i(vpwr) from=$&c3 to=$&f3} \
        {    meas tran static_a avg i(vpwr) from=$&settled_a to=$&f2} \
        {    meas tran static_b avg i(vpwr) from=$&settled_b to=$&f3} \
        {    let window = f2 - c2} \
        {    echo "result $&i $&j $&delay_a $&delay_b $&slew_rise $&slew_fall $&supply_a $&supply_b $&static_a $&static_b $&window"} \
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

# Write the deck of the edges that move no output: D with CLK low, then CLK with D equal to Q
proc ::char::ff_quiet_deck {job} {
    variable quick_ramp
    dict with job {}
    set lines [ff_header $job "edges that leave $output alone"]
    set clock [::pusheet::node $clocked_on]
    set data [::pusheet::node $next_state]
    lappend lines "compose ramps values [ramps $slews]" \
        "let quick = [format %.6e [expr {$quick_ramp * 1e-9}]]" \
        "alter cload = [format %.6e [expr {[lindex $loads 0] * 1e-12}]]" \
        {let i = 0} "while i < [llength $slews]" \
        {  let ramp = ramps[i]} \
        {  let hold = 1e-9 + 2 * ramp} \
        {  let c1 = 2e-10} \
        {  let c1e = c1 + quick} \
        {  let f1 = c1e + 1e-9} \
        {  let f1e = f1 + quick} \
        {  let a1 = f1e + 5e-10} \
        {  let a1e = a1 + ramp} \
        {  let a2 = a1e + hold} \
        {  let a2e = a2 + ramp} \
        {  let b1 = a2e + hold} \
        {  let b1e = b1 + ramp} \
        {  let b2 = b1e + hold} \
        {  let b2e = b2 + ramp} \
        {  let stop = b2e + hold} \
        "  alter @v$clock\[pwl\] = \[ 0 0 \$&c1 0 \$&c1e \$&supply \$&f1 \$&supply \$&f1e 0 \$&b1 0 \$&b1e \$&supply \$&b2 \$&supply \$&b2e 0 \]" \
        "  alter @v$data\[pwl\] = \[ 0 0 \$&a1 0 \$&a1e \$&supply \$&a2 \$&supply \$&a2e 0 \]" \
        {  tran 5e-12 $&stop 0 1e-11} \
        {  meas tran data_rise integ i(vpwr) from=$&a1 to=$&a2} \
        {  meas tran data_fall integ i(vpwr) from=$&a2 to=$&b1} \
        {  meas tran clock_rise integ i(vpwr) from=$&b1 to=$&b2} \
        {  meas tran clock_fall integ i(vpwr) from=$&b2 to=$&stop} \
        "  meas tran data_in_rise integ i(v$data) from=\$&a1 to=\$&a2" \
        "  meas tran data_in_fall integ i(v$data) from=\$&a2 to=\$&b1" \
        "  meas tran clock_in_rise integ i(v$clock) from=\$&b1 to=\$&b2" \
        "  meas tran clock_in_fall integ i(v$clock) from=\$&b2 to=\$&stop" \
        {  let settled = a1 - 1e-10} \
        {  meas tran static avg i(vpwr) from=$&settled to=$&a1} \
        {  let window = a2 - a1} \
        {  echo "quiet $&i $&data_rise $&data_fall $&clock_rise $&clock_fall $&data_in_rise $&data_in_fall $&clock_in_rise $&clock_in_fall $&static $&window"} \
        {  setplot const} \
        {  destroy all} \
        {  let i = i + 1} \
        {end} \
        {echo "done"} \
        ".endc" ".end"
    return [join $lines \n]
}

# Write the deck that takes the leakage of every level of D, CLK and the stored state
# Each state has its own copy of the cell and supply. The operating point is taken with each storage
# node held at its level by .ic, then a short transient lets them go. A nodeset does not hold at
# ff_n40C_1v95, where source stepping sends a latch to its other state, and a transient from an
# edge would take microseconds to settle the inner stack nodes.
proc ::char::ff_leakage_deck {job} {
    dict with job {}
    set lines [list "* $cell leakage at $corner_name" {*}[::pusheet::models $process]]
    lappend lines ".temp $temp" ".param vdd=$vdd" ".include \"$netlist\"" ""
    set held {}
    for {set vector 0} {$vector < 8} {incr vector} {
        set levels [::pusheet::levels [list $next_state $clocked_on $state] $vector]
        lappend lines "Vpwr$vector vpwr$vector 0 {vdd}"
        foreach pin [list $next_state $clocked_on] {
            set node [::pusheet::node $pin]$vector
            lappend lines "V$node $node 0 [expr {[dict get $levels $pin] ? "{vdd}" : 0}]"
        }
        set nodes [lmap port $ports {
            set node [::pusheet::node $port]
            expr {$node eq "0" ? 0 : "$node$vector"}
        }]
        lappend lines "Xdut$vector $nodes $cell"
        foreach {node function} $pass_nodes {
            lappend held "v(xdut$vector.$node)=[expr {[::pusheet::evaluate $function $levels] ? $vdd : 0}]"
        }
    }
    lappend lines ".ic [join $held]" "" ".control" "set num_threads=1" "tran 1e-11 2e-9"
    for {set vector 0} {$vector < 8} {incr vector} {
        lappend lines "meas tran current$vector avg i(vpwr$vector) from=1.5e-9 to=2e-9" \
            "let power = -current$vector * $vdd" "echo \"leakage $vector \$&power\""
    }
    lappend lines {echo "done"} ".endc" ".end"
    return [join $lines \n]
}

# Write the deck that searches one setup or hold table, each point by a fixed count of bisection steps
# A point's limit is the gap between the 50% crossings of D and CLK at which CLK to Q has grown by
# the push-out over its value with D long settled, with Q still at the captured level at the end.
proc ::char::ff_constraint_deck {job} {
    variable search_steps
    variable search_step
    variable pushout
    variable clock_phase
    dict with job {}

    # Set the captured level: setup captures D's new level, hold the level D leaves
    set captured [expr {($check eq "setup") == ($edge eq "rise")}]
    set lines [ff_header $job "$check of $next_state $edge against $clocked_on"]
    set clock [::pusheet::node $clocked_on]
    set data [::pusheet::node $next_state]
    set out v([::pusheet::node $output])

    set other_level [expr {$captured ? 0 : $vdd}]
    set captured_level [expr {$captured ? $vdd : 0}]
    set q_edge [expr {$captured ? "rise" : "fall"}]
    set compare [expr {$captured ? "gt" : "lt"}]

    # The limit lies between high, where D is settled well before CLK reaches half, and low,
    # where D moves against the other level well after CLK, or before it for hold.
    lappend lines "compose clock_ramps values [ramps $clock_slews]" \
        "compose data_ramps values [ramps $data_slews]" \
        "alter cload = [format %.6e [expr {$load * 1e-12}]]" \
        {let i = 0} "while i < [llength $clock_slews]" {  let j = 0} "  while j < [llength $data_slews]" \
        {    let rc = clock_ramps[i]} \
        {    let rd = data_ramps[j]}

    # Store the other level with one CLK pulse at the table's transition, then hold CLK low up to the capturing edge
    # An operating point would leave the stack nodes of the master's clocked inverter near a rail, where no
    # clocked use leaves them, and would make the setup of D falling short.
    set phase [format %.6e [expr {$clock_phase * 1e-9}]]
    lappend lines \
        {    let s1 = 2e-10} \
        {    let s1e = s1 + rc} \
        "    let f1 = s1 + $phase" \
        {    let f1e = f1 + rc} \
        "    let c2 = f1 + $phase" \
        {    let c2e = c2 + rc} \
        {    let center = c2 + rc / 2}

    # D holds the other level through the storing pulse; for hold it moves to the captured level 0.5 ns after that edge
    if {$check eq "setup"} {
        lappend lines \
            {    let high = 5e-10 + rd / 2} \
            {    let low = -(2e-10 + rc / 2 + rd / 2)}
    } else {
        lappend lines \
            {    let high = 4e-10 + rc / 2 + rd / 2} \
            {    let low = -(3e-10 + rd / 2)} \
            {    let a1 = s1e + 5e-10} \
            {    let a1e = a1 + rd}
    }

    # A setup run ends once Q has settled after CLK, and a hold run once Q has settled after D leaves
    if {$check eq "setup"} {
        lappend lines {    let stop = center + rc / 2 + 6e-10}
    } else {
        lappend lines {    let stop = center + rc / 2 + high + rd / 2 + 6e-10}
    }
    lappend lines \
        {    let last = stop - 1e-11} \
        "    alter @v$clock\[pwl\] = \[ 0 0 \$&s1 0 \$&s1e \$&supply \$&f1 \$&supply \$&f1e 0 \$&c2 0 \$&c2e \$&supply \]"

    # Run one gap, set in the vector gap
    # Results go into shell variables, because each run's vectors go with its plot.
    if {$check eq "setup"} {
        set run [list {    let start = center - gap - rd / 2} {    let finish = start + rd} \
            "    alter @v$data\[pwl\] = \[ 0 $other_level \$&start $other_level \$&finish $captured_level \]"]
    } else {
        set run [list {    let start = center + gap - rd / 2} {    let finish = start + rd} \
            "    alter @v$data\[pwl\] = \[ 0 $other_level \$&a1 $other_level \$&a1e $captured_level \$&start $captured_level \$&finish $other_level \]"]
    }
    lappend run "    tran [format %g [expr {$search_step / 2}]] \$&stop 0 [format %g $search_step]"

    # Pass a run when Q has reached the captured level by the deadline and keeps it to the end
    set judge [list \
        "    meas tran at_deadline find $out at=\$&deadline" \
        "    meas tran at_end find $out at=\$&last" \
        "    let reached = (at_deadline $compare half) * (at_end $compare half)" \
        {    set passed = "$&reached"} \
        {    setplot const} {    destroy all}]

    # Take CLK to Q with D long settled, then check that the low end fails
    lappend lines {    let gap = high} {*}$run \
        "    meas tran clock_to_q trig v($clock) val=\$&half rise=1 td=\$&c2 targ $out val=\$&half $q_edge=1 td=\$&c2" \
        {    set reference = "$&clock_to_q"} \
        {    setplot const} {    destroy all} \
        {    let reference = $reference} \
        "    let deadline = center + reference * $pushout" \
        {    if deadline + 3e-10 gt stop} {      let stop = deadline + 3e-10} {      let last = stop - 1e-11} {    end} \
        {    let gap = low} {*}$run {*}$judge \
        {    let low_passed = $passed}

    # Bisect between the failing low end and the passing high end
    lappend lines {    let failing = low} {    let passing = high} "    repeat $search_steps" \
        {    let gap = (failing + passing) / 2} {*}$run {*}$judge \
        {    if $passed > 0} {      let passing = gap} {    else} {      let failing = gap} {    end} \
        {    end} \
        {    echo "limit $&i $&j $&passing $&reference $&low_passed $&failing"} \
        {    let j = j + 1} \
        {  end} \
        {  let i = i + 1} \
        {end} \
        {echo "done"} \
        ".endc" ".end"
    return [join $lines \n]
}

# Write the deck that searches the narrowest CLK pulse of one level, by a fixed count of bisection steps
# A high pulse captures a 1 at its rising edge and must hold it when CLK falls again; a low pulse
# must write the master with a 1 before CLK rises.
proc ::char::ff_pulse_deck {job} {
    variable search_steps
    variable search_step
    variable pushout
    variable quick_ramp
    dict with job {}
    set lines [ff_header $job "$level pulse of $clocked_on"]
    set clock [::pusheet::node $clocked_on]
    set data [::pusheet::node $next_state]
    set out v([::pusheet::node $output])
    lappend lines "compose clock_ramps values [ramps $clock_slews]" \
        "let quick = [format %.6e [expr {$quick_ramp * 1e-9}]]" \
        "alter cload = [format %.6e [expr {$load * 1e-12}]]" \
        {let i = 0} "while i < [llength $clock_slews]" \
        {  let rc = clock_ramps[i]} \
        {  let c1 = 2e-10} \
        {  let c1e = c1 + quick} \
        {  let high = rc + 6e-10} \
        {  let low = 0}
    if {$level eq "high"} {
        # CLK falls after the capture, and D rises while CLK is low
        lappend lines \
            {  let f1 = c1e + 6e-10} \
            {  let f1e = f1 + quick} \
            {  let d1 = f1e + 1e-10} \
            {  let d1e = d1 + quick} \
            {  let center = d1e + 5e-10 + rc / 2} \
            "  alter @v$data\[pwl\] = \[ 0 0 \$&d1 0 \$&d1e \$&supply \]"
    } else {
        # CLK stays high after the capture, and D rises while it is high
        lappend lines \
            {  let d1 = c1e + 1e-10} \
            {  let d1e = d1 + quick} \
            {  let center = d1e + 5e-10 + high + rc} \
            "  alter @v$data\[pwl\] = \[ 0 0 \$&d1 0 \$&d1e \$&supply \]"
    }
    lappend lines \
        {  let stop = center + high + rc / 2 + 6e-10} \
        {  let last = stop - 1e-11}

    # Draw the pulse of width gap between its 50% crossings, cut to a triangle where it is shorter than its ramp
    # The capturing edge is centred on center; a high pulse follows it and a low pulse comes before it.
    set run [list {    if gap < rc} {      let peak = supply * (0.5 + gap / (2 * rc))} \
        {      let a = center - rc / 2} {      let b = center + gap / 2} {      let c = center + gap + rc / 2}]
    if {$level eq "high"} {
        lappend run "      alter @v$clock\[pwl\] = \[ 0 0 \$&c1 0 \$&c1e \$&supply \$&f1 \$&supply \$&f1e 0 \$&a 0 \$&b \$&peak \$&c 0 \]" \
            {    else} {      let a = center - rc / 2} {      let b = center + rc / 2} \
            {      let c = center + gap - rc / 2} {      let e = center + gap + rc / 2} \
            "      alter @v$clock\[pwl\] = \[ 0 0 \$&c1 0 \$&c1e \$&supply \$&f1 \$&supply \$&f1e 0 \$&a 0 \$&b \$&supply \$&c \$&supply \$&e 0 \]" \
            {    end}
    } else {
        set run [list {    if gap < rc} {      let trough = supply * (0.5 - gap / (2 * rc))} \
            {      let a = center - gap - rc / 2} {      let b = center - gap / 2} {      let c = center + rc / 2} \
            "      alter @v$clock\[pwl\] = \[ 0 0 \$&c1 0 \$&c1e \$&supply \$&a \$&supply \$&b \$&trough \$&c \$&supply \]" \
            {    else} {      let a = center - gap - rc / 2} {      let b = center - gap + rc / 2} \
            {      let c = center - rc / 2} {      let e = center + rc / 2} \
            "      alter @v$clock\[pwl\] = \[ 0 0 \$&c1 0 \$&c1e \$&supply \$&a \$&supply \$&b 0 \$&c 0 \$&e \$&supply \]" \
            {    end}]
    }
    lappend run "    tran [format %g [expr {$search_step / 2}]] \$&stop 0 [format %g $search_step]"
    set judge [list \
        "    meas tran at_deadline find $out at=\$&deadline" \
        "    meas tran at_end find $out at=\$&last" \
        "    let reached = (at_deadline gt half) * (at_end gt half)" \
        {    set passed = "$&reached"} \
        {    setplot const} {    destroy all}]

    # Take CLK to Q after a long pulse, check that no pulse fails to store, then bisect
    set td [expr {$level eq "high" ? "center - rc" : "center - rc / 2"}]
    lappend lines {  let gap = high} "  let from = $td" {*}$run \
        "    meas tran clock_to_q trig v($clock) val=\$&half rise=1 td=\$&from targ $out val=\$&half rise=1 td=\$&from" \
        {    set reference = "$&clock_to_q"} \
        {    setplot const} {    destroy all} \
        {  let reference = $reference} \
        "  let deadline = center + reference * $pushout" \
        {  if deadline + 3e-10 gt stop} {    let stop = deadline + 3e-10} {    let last = stop - 1e-11} {  end} \
        {  let gap = low} {*}$run {*}$judge {  let low_passed = $passed} \
        {  let failing = low} {  let passing = high} "  repeat $search_steps" \
        {    let gap = (failing + passing) / 2} {*}$run {*}$judge \
        {    if $passed > 0} {      let passing = gap} {    else} {      let failing = gap} {    end} \
        {  end} \
        {  echo "limit $&i 0 $&passing $&reference $&low_passed $&failing"} \
        {  let i = i + 1} \
        {end} \
        {echo "done"} \
        ".endc" ".end"
    return [join $lines \n]
}

# Check that a line holds a word and then count numbers, and return the numbers
proc ::char::numbers_of {line word count} {
    if {[lindex $line 0] ne $word || [llength $line] != $count + 1} {
        error "characterise: garbled $word line '$line'"
    }
    foreach value [lrange $line 1 end] {
        if {![string is double -strict $value]} {
            error "characterise: garbled $word line '$line'"
        }
    }
    return [lrange $line 1 end]
}

# Read the result lines of the CLK to Q sweep into grid tables
proc ::char::read_ff_clock {job log} {
    set slews [dict get $job slews]
    set loads [dict get $job loads]
    set vdd [dict get $job vdd]
    set points {}
    foreach line [split $log \n] {
        if {![string match "result *" $line]} {
            continue
        }
        lassign [numbers_of $line result 11] i j delay_a delay_b slew_rise slew_fall supply_a supply_b \
            static_a static_b window
        set i [expr {int($i)}]
        set j [expr {int($j)}]
        if {$i < 0 || $i >= [llength $slews] || $j < 0 || $j >= [llength $loads]} {
            error "characterise: point $i,$j lies outside the grid in '$line'"
        }
        if {[dict exists $points $i,$j]} {
            error "characterise: point $i,$j given twice"
        }
        set load [expr {[lindex $loads $j] * 1e-12}]

        # Take the supply energy of each capturing edge less leakage, and less the load's CV2 where Q rises
        set rise_power [expr {$vdd * (-$supply_a + $static_a * $window) - $load * $vdd * $vdd}]
        set fall_power [expr {$vdd * (-$supply_b + $static_b * $window)}]
        dict set points $i,$j [dict create cell_rise $delay_a cell_fall $delay_b rise_transition $slew_rise \
            fall_transition $slew_fall rise_power $rise_power fall_power $fall_power]
    }
    if {[dict size $points] != [llength $slews] * [llength $loads]} {
        error "characterise: [dict size $points] of [expr {[llength $slews] * [llength $loads]}] grid points in CLK to Q of [dict get $job cell]"
    }
    return $points
}

# Read the quiet edges into one entry for each input transition
proc ::char::read_ff_quiet {job log} {
    set slews [dict get $job slews]
    set vdd [dict get $job vdd]
    set points {}
    foreach line [split $log \n] {
        if {![string match "quiet *" $line]} {
            continue
        }
        lassign [numbers_of $line quiet 11] i data_rise data_fall clock_rise clock_fall \
            data_in_rise data_in_fall clock_in_rise clock_in_fall static window
        set i [expr {int($i)}]
        if {$i < 0 || $i >= [llength $slews]} {
            error "characterise: point $i lies outside the grid in '$line'"
        }
        if {[dict exists $points $i]} {
            error "characterise: point $i given twice"
        }
        set leak [expr {$static * $window}]
        dict set points $i [dict create \
            data_rise_power [expr {$vdd * (-$data_rise + $leak)}] data_fall_power [expr {$vdd * (-$data_fall + $leak)}] \
            clock_rise_power [expr {$vdd * (-$clock_rise + $leak)}] clock_fall_power [expr {$vdd * (-$clock_fall + $leak)}] \
            data_rise_capacitance [expr {-$data_in_rise / $vdd}] data_fall_capacitance [expr {$data_in_fall / $vdd}] \
            clock_rise_capacitance [expr {-$clock_in_rise / $vdd}] clock_fall_capacitance [expr {$clock_in_fall / $vdd}]]
    }
    if {[dict size $points] != [llength $slews]} {
        error "characterise: [dict size $points] of [llength $slews] points in the quiet edges of [dict get $job cell]"
    }
    return $points
}

# Read a constraint search into a table of limits in s
# A search whose low end already passed, or that found no CLK to Q, has no limit inside its range.
proc ::char::read_ff_limits {job log} {
    set rows [llength [dict get $job clock_slews]]
    set columns [expr {[dict exists $job data_slews] ? [llength [dict get $job data_slews]] : 1}]
    set what [expr {[dict get $job kind] eq "ff_pulse" ? "[dict get $job level] pulse" : "[dict get $job check] [dict get $job edge]"}]
    set limits {}
    foreach line [split $log \n] {
        if {![string match "limit *" $line]} {
            continue
        }
        lassign [numbers_of $line limit 6] i j passing reference low_passed failing
        set i [expr {int($i)}]
        set j [expr {int($j)}]
        if {$i < 0 || $i >= $rows || $j < 0 || $j >= $columns} {
            error "characterise: point $i,$j lies outside the $what table in '$line'"
        }
        if {[dict exists $limits $i,$j]} {
            error "characterise: point $i,$j of the $what table given twice"
        }
        if {$low_passed != 0} {
            error "characterise: the $what search of [dict get $job cell] at point $i,$j passed at its low end, so its limit lies outside the range"
        }
        if {$reference <= 0} {
            error "characterise: the $what search of [dict get $job cell] at point $i,$j has no CLK to Q"
        }
        dict set limits $i,$j [dict create limit $passing reference $reference failing $failing]
    }
    if {[dict size $limits] != $rows * $columns} {
        error "characterise: [dict size $limits] of [expr {$rows * $columns}] points in the $what table of [dict get $job cell]"
    }
    return $limits
}

# Read the leakage lines of the flip-flop's eight states
proc ::char::read_ff_leakage {job log} {
    set states {}
    foreach line [split $log \n] {
        if {![string match "leakage *" $line]} {
            continue
        }
        lassign [numbers_of $line leakage 2] vector power
        dict set states [expr {int($vector)}] $power
    }
    if {[dict size $states] != 8} {
        error "characterise: [dict size $states] of 8 leakage states of [dict get $job cell]"
    }
    return $states
}

# Write a one-dimensional table group over the input transition
proc ::char::row_table {indent name template slews values scale} {
    set pad [string repeat " " $indent]
    return [list "$pad$name (\"$template\") \{" "$pad    index_1([row $slews 1]);" \
        "$pad    values([row $values $scale]);" "$pad\}"]
}

# Write a constraint table over CLK's and D's transitions
proc ::char::constraint_table {indent name template clock_slews data_slews limits} {
    set pad [string repeat " " $indent]
    set lines [list "$pad$name (\"$template\") \{" "$pad    index_1([row $clock_slews 1]);"]
    if {[llength $data_slews]} {
        lappend lines "$pad    index_2([row $data_slews 1]);"
    }

    # Write a table over CLK alone as one row
    set rows {}
    if {[llength $data_slews]} {
        for {set i 0} {$i < [llength $clock_slews]} {incr i} {
            set values {}
            for {set j 0} {$j < [llength $data_slews]} {incr j} {
                lappend values [dict get $limits $i,$j limit]
            }
            lappend rows [row $values 1e9]
        }
    } else {
        set values {}
        for {set i 0} {$i < [llength $clock_slews]} {incr i} {
            lappend values [dict get $limits $i,0 limit]
        }
        lappend rows [row $values 1e9]
    }
    lappend lines "$pad    values([join $rows ", \\\n$pad        "]);" "$pad\}"
    return $lines
}

# Write the group of a flip-flop
proc ::char::ff_group {library corner cell logs} {
    set corner_name [dict get $corner name]
    set vdd [dict get $corner vdd]
    set fields [dict get $library cells $cell]
    dict with fields ff {}
    set ports [dict get $fields ports]
    lassign [dict get $fields outputs] output function
    lassign [grid $library $cell $corner] slews loads
    set constraint_slews [constraint_grid]
    set base [dict create cell $cell vdd $vdd slews $slews loads $loads clock_slews $constraint_slews]

    set lines [list "    cell (\"$cell\") \{" "        area : [format %.10f [dict get $fields area]];" \
        "        ff (\"$state\", \"${state}_N\") \{" "            clocked_on : \"$clocked_on\";" \
        "            next_state : \"$next_state\";" "        \}"]

    # Leakage of every level of D, CLK and the stored state
    set leakage [read_ff_leakage $base [dict get $logs [list ff_leakage $corner_name $cell]]]
    set sum 0.0
    dict for {vector power} $leakage {
        set sum [expr {$sum + $power * 1e9}]
        set literals {}
        dict for {pin level} [::pusheet::levels [list $next_state $clocked_on $state] $vector] {
            lappend literals [expr {$level ? $pin : "!$pin"}]
        }
        lappend lines "        leakage_power () \{" "            value : [format %.10f [expr {$power * 1e9}]];" \
            "            when : \"[join $literals &]\";" "        \}"
    }
    lappend lines "        cell_leakage_power : [format %.10f [expr {$sum / [dict size $leakage]}]];"

    # Supply pins
    foreach {pin type} {VGND primary_ground VNB pwell VPB nwell VPWR primary_power} {
        lappend lines "        pg_pin (\"$pin\") \{" "            pg_type : \"$type\";" "            voltage_name : \"$pin\";"
        switch -- $type {
            primary_ground { lappend lines "            related_bias_pin : \"VNB\";" }
            primary_power { lappend lines "            related_bias_pin : \"VPB\";" }
            default { lappend lines "            physical_connection : \"device_layer\";" }
        }
        lappend lines "        \}"
    }

    # Read the runs
    set clock [read_ff_clock $base [dict get $logs [list ff_clock $corner_name $cell]]]
    set quiet [read_ff_quiet [dict replace $base loads [lrange $loads 0 0]] [dict get $logs [list ff_quiet $corner_name $cell]]]
    variable capacitance_point
    set point [lindex $capacitance_point 0]

    # CLK with its quiet energy and its pulse widths
    set clock_rise [expr {[dict get $quiet $point clock_rise_capacitance] * 1e12}]
    set clock_fall [expr {[dict get $quiet $point clock_fall_capacitance] * 1e12}]
    lappend lines "        pin (\"$clocked_on\") \{" "            direction : \"input\";" "            clock : true;" \
        "            capacitance : [format %.10f [expr {($clock_rise + $clock_fall) / 2}]];" \
        "            rise_capacitance : [format %.10f $clock_rise];" "            fall_capacitance : [format %.10f $clock_fall];" \
        "            max_transition : [format %.10f [lindex $slews end]];" \
        "            related_ground_pin : \"VGND\";" "            related_power_pin : \"VPWR\";" \
        "            internal_power () \{"
    lappend lines {*}[row_table 16 rise_power power_7 $slews [lmap i [dict keys $quiet] {dict get $quiet $i clock_rise_power}] 1e12]
    lappend lines {*}[row_table 16 fall_power power_7 $slews [lmap i [dict keys $quiet] {dict get $quiet $i clock_fall_power}] 1e12]
    lappend lines "            \}" "            timing () \{" "                related_pin : \"$clocked_on\";" \
        "                timing_type : \"min_pulse_width\";"
    foreach {group level} {rise_constraint high fall_constraint low} {
        set job [dict replace $base kind ff_pulse level $level]
        set limits [read_ff_limits $job [dict get $logs [list ff_pulse $corner_name $cell $level]]]
        lappend lines {*}[constraint_table 16 $group pulse_[llength $constraint_slews] $constraint_slews {} $limits]
    }
    lappend lines "            \}" "        \}"

    # D with its quiet energy, setup and hold
    set data_rise [expr {[dict get $quiet $point data_rise_capacitance] * 1e12}]
    set data_fall [expr {[dict get $quiet $point data_fall_capacitance] * 1e12}]
    lappend lines "        pin (\"$next_state\") \{" "            direction : \"input\";" \
        "            capacitance : [format %.10f [expr {($data_rise + $data_fall) / 2}]];" \
        "            rise_capacitance : [format %.10f $data_rise];" "            fall_capacitance : [format %.10f $data_fall];" \
        "            max_transition : [format %.10f [lindex $slews end]];" \
        "            related_ground_pin : \"VGND\";" "            related_power_pin : \"VPWR\";" \
        "            internal_power () \{"
    lappend lines {*}[row_table 16 rise_power power_7 $slews [lmap i [dict keys $quiet] {dict get $quiet $i data_rise_power}] 1e12]
    lappend lines {*}[row_table 16 fall_power power_7 $slews [lmap i [dict keys $quiet] {dict get $quiet $i data_fall_power}] 1e12]
    lappend lines "            \}"
    foreach check {setup hold} {
        lappend lines "            timing () \{" "                related_pin : \"$clocked_on\";" \
            "                timing_type : \"${check}_rising\";"
        foreach edge {rise fall} {
            set job [dict replace $base kind ff_constraint check $check edge $edge data_slews $constraint_slews]
            set limits [read_ff_limits $job [dict get $logs [list ff_constraint $corner_name $cell $check $edge]]]
            set template constraint_[llength $constraint_slews]_[llength $constraint_slews]
            lappend lines {*}[constraint_table 16 ${edge}_constraint $template $constraint_slews $constraint_slews $limits]
        }
        lappend lines "            \}"
    }
    lappend lines "        \}"

    # Q with its CLK to Q arc and the energy of the edges that move it
    lappend lines "        pin (\"$output\") \{" "            direction : \"output\";" \
        "            function : \"$function\";" "            max_capacitance : [format %.10f [lindex $loads end]];" \
        "            related_ground_pin : \"VGND\";" "            related_power_pin : \"VPWR\";" \
        "            power_down_function : \"(!VPWR + VGND)\";" \
        "            internal_power () \{" "                related_pin : \"$clocked_on\";"
    lappend lines {*}[table 16 rise_power power_7_7 $slews $loads $clock rise_power 1e12]
    lappend lines {*}[table 16 fall_power power_7_7 $slews $loads $clock fall_power 1e12]
    lappend lines "            \}" "            timing () \{" "                related_pin : \"$clocked_on\";" \
        "                timing_sense : \"non_unate\";" "                timing_type : \"rising_edge\";"
    foreach field {cell_rise cell_fall rise_transition fall_transition} {
        lappend lines {*}[table 16 $field del_7_7 $slews $loads $clock $field 1e9]
    }
    lappend lines "            \}" "        \}" "    \}"
    return $lines
}
