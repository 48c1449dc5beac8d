# Pass-node swing bench tests

source [file join $root cells cells.tcl]
source [file join $root benches swing.tcl]

namespace eval ::swing_test {
    variable root $::root
    variable cases [file join $root tests cases]
    variable corner tt_025C_1v80
}

# Run a deck through scripts/sim.tcl and return its exit status and output
proc ::swing_test::simulate {deck args} {
    variable root
    variable corner
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not installed"
    }
    set command [list [info nameofexecutable] [file join $root scripts sim.tcl] -corner $corner]
    foreach netlist $args {
        if {![file isfile $netlist]} {
            error "$netlist not found"
        }
        lappend command -netlist $netlist
    }
    set status [catch {exec {*}$command $deck 2>@1} output]
    return [list $status $output]
}

# Return the figures that a run printed, as a dict
proc ::swing_test::figures {output} {
    set found {}
    foreach {line name value} [regexp -all -inline -line {^(high|low) = (\S+)$} $output] {
        dict set found $name $value
    }
    return $found
}

# Return high and low of a stand-in netlist, rounded to 1e-3
proc ::swing_test::picked {netlist} {
    variable root
    lassign [simulate [file join $root benches swing_tgmux2_1.sp] $netlist] status output
    set found [figures $output]
    if {$status || [dict size $found] != 2} {
        error "the bench gave no figures on [file tail $netlist]:\n$output"
    }
    return [list [format %.3f [dict get $found high]] [format %.3f [dict get $found low]]]
}

# Return the pass-node share of VDD in a DC operating point at one vector
proc ::swing_test::operating_point {name levels {probe pass}} {
    variable root
    set folder [file join $root build tests swing]
    file mkdir $folder
    set deck [file join $folder op_$name.sp]
    set lines [list "* op_$name: pass node with the inputs held" "Vpwr vpwr 0 {vdd}"]
    dict for {input level} $levels {
        set node [::pusheet::node $input]
        lappend lines "V$node $node 0 [expr {$level ? "{vdd}" : 0}]"
    }
    lappend lines "Xdut [lmap port [::pusheet::cell $name ports] {::pusheet::node $port}] $name"
    lappend lines ".control" "set num_threads=1" "op" "let share = v(xdut.$probe) / v(vpwr)" \
        "echo \"operating point pass \$&share\"" ".endc" ".end"
    set handle [open $deck w]
    puts $handle [join $lines \n]
    close $handle
    lassign [simulate $deck [file join $root build schematic $name.spice]] status output
    if {$status || ![regexp -line {^operating point pass (\S+)$} $output -> share]} {
        error "the operating point of $name failed:\n$output"
    }
    return $share
}

# Compare the bench's levels at one vector with an operating point
# A flip-flop's levels name its stored state too, which the operating point leaves out, so the node must not read it.
proc ::swing_test::vector_check {name levels {node pass}} {
    variable root
    set netlist [file join $root build schematic $name.spice]
    puts "swing: $name bench and operating point at [::pusheet::swing::label $levels]"
    lassign [simulate [file join $root benches swing_$name.sp] $netlist] status output
    if {$status} {
        error "the bench of $name failed:\n$output"
    }
    set expected [expr {[::pusheet::evaluate [dict get [::pusheet::cell $name pass_nodes] $node] $levels] ? "high" : "low"}]
    set label [::pusheet::swing::label $levels]
    set lines [regexp -all -inline -line "^step \\d+ $label $node (high|low) (\\S+) moved \\S+$" $output]
    if {![llength $lines]} {
        error "the bench of $name printed no level at $label"
    }
    set share [operating_point $name [dict filter $levels key {*}[::pusheet::cell $name inputs]] $node]
    puts "swing: $name operating point [format %.4f $share] of VDD, expected $expected"
    set misses {}
    if {($expected eq "high") != ($share > 0.5)} {
        lappend misses "operating point $share is not $expected"
    }
    foreach {line side level} $lines {
        if {$side ne $expected} {
            lappend misses "bench calls it $side"
        }
        if {abs($level - $share) > 0.01} {
            lappend misses "bench $level against operating point $share"
        }
    }
    return $misses
}

test swing-pick-lower-high-at-s1 "the bench takes the lowest high and the highest low, both at S=1" {
    puts "swing: stand-in levels 0.97/0.93 high and 0.02/0.06 low, extremes at S=1"
    ::swing_test::picked [file join $::swing_test::cases tgmux2_1_levels_a.spice]
} {0.930 0.060}

test swing-pick-lower-high-at-s0 "the bench takes the lowest high and the highest low, both at S=0" {
    puts "swing: stand-in levels 0.97/0.93 high and 0.02/0.06 low, extremes at S=0"
    ::swing_test::picked [file join $::swing_test::cases tgmux2_1_levels_b.spice]
} {0.930 0.060}

test swing-missing-node "a netlist without the node pass fails and gives no figures" {
    puts "swing: stand-in without the node pass"
    lassign [::swing_test::simulate [file join $root benches swing_tgmux2_1.sp] \
        [file join $::swing_test::cases tgmux2_1_no_pass.spice]] status output
    list $status [::swing_test::figures $output] [regexp -line {^Error: swing_tgmux2_1: no node xdut.pass$} $output]
} {1 {} 1}

test swing-unsettled "a pass node still moving at the end of its steps gives no figures" {
    puts "swing: stand-in whose pass node has a 20 ns time constant"
    lassign [::swing_test::simulate [file join $root benches swing_tgmux2_1.sp] \
        [file join $::swing_test::cases tgmux2_1_slow_pass.spice]] status output
    list $status [::swing_test::figures $output] [expr {[regexp -all -line {^step \d+ pass has not settled$} $output] > 0}]
} {1 {} 1}

test swing-drift-past "a pass node drifting 0.0022 of VDD a ns, just past the settle limit, gives no figures" {
    puts "swing: stand-in whose pass node drifts 0.0022 of VDD a ns"
    lassign [::swing_test::simulate [file join $root benches swing_tgmux2_1.sp] \
        [file join $::swing_test::cases tgmux2_1_drift_past.spice]] status output
    list $status [::swing_test::figures $output] [expr {[regexp -all -line {^step \d+ pass has not settled$} $output] > 0}]
} {1 {} 1}

test swing-drift-inside "a pass node drifting 0.0018 of VDD a ns, just inside the settle limit, gives figures" {
    puts "swing: stand-in whose pass node drifts 0.0018 of VDD a ns"
    lassign [::swing_test::simulate [file join $root benches swing_tgmux2_1.sp] \
        [file join $::swing_test::cases tgmux2_1_drift_inside.spice]] status output
    list $status [dict keys [::swing_test::figures $output]] [regexp -all -line {^step \d+ pass has not settled$} $output]
} {0 {high low} 0}

test swing-tgmux2_1-vector "the bench level of tgmux2_1 at A0=0 A1=1 S=0 matches an operating point" {
    ::swing_test::vector_check tgmux2_1 {A0 0 A1 1 S 0}
} {}

test swing-xor2_1-vector "the bench level of xor2_1 at A=1 B=1 matches an operating point" {
    ::swing_test::vector_check xor2_1 {A 1 B 1}
} {}

test swing-xnor2_1-vector "the bench level of xnor2_1 at A=1 B=0 matches an operating point" {
    ::swing_test::vector_check xnor2_1 {A 1 B 0}
} {}

test swing-and2_1-vector "the bench level of and2_1 at A=1 B=0, its weak high, matches an operating point" {
    ::swing_test::vector_check and2_1 {A 1 B 0}
} {}

test swing-or2_1-vector "the bench level of or2_1 at A=0 B=1, its weak low, matches an operating point" {
    ::swing_test::vector_check or2_1 {A 0 B 1}
} {}

test swing-dfxtp_1-vector "the bench level of dfxtp_1's master at CLK=0 D=1 matches an operating point" {
    ::swing_test::vector_check dfxtp_1 {CLK 0 D 1 IQ 0} master
} {}

test swing-generated "benches/swing.tcl writes exactly the committed decks" {
    set folder [file join $root build tests swing generated]
    file delete -force $folder
    puts "swing: generating the decks into $folder"
    exec [info nameofexecutable] [file join $root benches swing.tcl] $folder
    set written [lsort [lmap path [glob -nocomplain -directory $folder *.sp] {file tail $path}]]
    set committed [lsort [lmap path [glob -nocomplain -directory [file join $root benches] swing_*.sp] {file tail $path}]]
    set misses {}
    if {$written ne $committed || ![llength $written]} {
        lappend misses "written {$written} against committed {$committed}"
    }
    foreach deck $written {
        set texts {}
        foreach path [list [file join $folder $deck] [file join $root benches $deck]] {
            if {[file exists $path]} {
                set handle [open $path]
                lappend texts [read $handle]
                close $handle
            }
        }
        if {[llength $texts] != 2 || [lindex $texts 0] ne [lindex $texts 1]} {
            lappend misses $deck
        }
    }
    set misses
} {}
