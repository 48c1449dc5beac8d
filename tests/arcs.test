# Arc delay bench tests

source [file join $root cells cells.tcl]
source [file join $root benches arcs.tcl]

namespace eval ::arcs_test {
    variable root $::root
    variable cases [file join $root tests cases]
    variable corner tt_025C_1v80
}

# Run a deck through scripts/sim.tcl and return its exit status and output
proc ::arcs_test::simulate {deck netlist} {
    variable root
    variable corner
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not installed"
    }
    if {![file isfile $netlist]} {
        error "$netlist not found"
    }
    set status [catch {exec [info nameofexecutable] [file join $root scripts sim.tcl] -corner $corner \
        -netlist $netlist $deck 2>@1} output]
    return [list $status $output]
}

# Return the delay figures that a run printed, rounded to the given digits
proc ::arcs_test::figures {output {digits 1}} {
    set found {}
    foreach {line name value} [regexp -all -inline -line {^(\w+_ps) = (\S+)$} $output] {
        dict set found $name [format %.${digits}f $value]
    }
    return $found
}

# Return the delay of each arc and load that a run printed
proc ::arcs_test::arc_lines {output {digits 1}} {
    set found {}
    foreach {line arc load value} [regexp -all -inline -line {^arc (.+) (\d+) fF (\S+) ps \S+ fJ$} $output] {
        dict set found "$arc $load" [format %.${digits}f $value]
    }
    return $found
}

# Return the energy figures that a run printed
proc ::arcs_test::energies {output} {
    set found {}
    foreach {line load value} [regexp -all -inline -line {^energy_(\d+)f_fj = (\S+)$} $output] {
        dict set found $load $value
    }
    return $found
}

# Write a file and return its path
proc ::arcs_test::write {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle $text
    close $handle
    return $path
}

test arcs-every-xor2_1 "xor2_1 has each input under both side states, both edges" {
    lmap arc [::pusheet::arcs::every_arc xor2_1] {::pusheet::arcs::label $arc}
} {{A rise B=0} {A fall B=0} {A fall B=1} {A rise B=1} {B rise A=0} {B fall A=0} {B fall A=1} {B rise A=1}}

test arcs-every-buf_2 "buf_2 has one arc, rise and fall" {
    lmap arc [::pusheet::arcs::every_arc buf_2] {::pusheet::arcs::label $arc}
} {{A rise} {A fall}}

test arcs-every-inv_4 "inv_4 has one arc, its falling output first" {
    lmap arc [::pusheet::arcs::every_arc inv_4] {::pusheet::arcs::label $arc}
} {{A fall} {A rise}}

test arcs-every-xnor2_1 "xnor2_1 has each input under both side states, both edges" {
    lmap arc [::pusheet::arcs::every_arc xnor2_1] {::pusheet::arcs::label $arc}
} {{A fall B=0} {A rise B=0} {A rise B=1} {A fall B=1} {B fall A=0} {B rise A=0} {B rise A=1} {B fall A=1}}

test arcs-no-held "a cell that is not held gets no deck" {
    set folder [file join $root build tests arcs]
    list [catch {::pusheet::arcs::deck inv_1 [file join $folder arcs_inv_1.sp]} message] $message
} {1 {arcs: no held arc for inv_1}}

test arcs-stand-in "the bench takes the slowest arc and the held arc on a stand-in with 100 and 200 ps paths" {
    puts "arcs: xor2_1 stand-in, A after 100 ps and B after 200 ps"
    lassign [::arcs_test::simulate [file join $root benches arcs_xor2_1.sp] \
        [file join $::arcs_test::cases xor2_1_delays.spice]] status output
    set arcs [::arcs_test::arc_lines $output 0]
    list $status [::arcs_test::figures $output 0] [dict size $arcs] \
        [lsort -unique [lmap {name value} $arcs {expr {[string match A* $name] ? "A $value" : "B $value"}}]]
} {0 {worst_5f_ps 200 worst_10f_ps 200 held_5f_ps 200 held_10f_ps 200} 16 {{A 100} {B 200}}}

test arcs-load-share "a stand-in that draws nothing from its supply gives minus half the load's CV2 as its mean energy" {
    puts "arcs: xor2_1 stand-in with no supply current, half of its output edges rising"
    lassign [::arcs_test::simulate [file join $root benches arcs_xor2_1.sp] \
        [file join $::arcs_test::cases xor2_1_delays.spice]] status output
    list $status [dict map {load value} [::arcs_test::energies $output] {format %.2f $value}]
} {0 {5 -8.10 10 -16.20}}

test arcs-wrong-cell "a netlist of another cell stops the run and gives no figures" {
    puts "arcs: the xor2_1 stand-in under the tgmux2_1 bench"
    lassign [::arcs_test::simulate [file join $root benches arcs_tgmux2_1.sp] \
        [file join $::arcs_test::cases xor2_1_delays.spice]] status output
    list $status [::arcs_test::figures $output]
} {1 {}}

test arcs-against-characteriser "buf_2's bench delays agree with the characteriser's arc deck within 0.5 ps, and its energies within 1%" {
    set netlist [file join $root build extracted buf_2.spice]
    lassign [::arcs_test::simulate [file join $root benches arcs_buf_2.sp] $netlist] status output
    if {$status} {
        error "the bench failed:\n$output"
    }
    set bench [::arcs_test::arc_lines $output]
    set energies [::arcs_test::energies $output]

    # Run the characteriser's deck at the bench's edge and loads
    set corner [lindex [lsearch -inline -index 1 [lmap entry [::pusheet::corners [file join $root signoff pusheet.limits.toml]] \
        {list $entry [dict get $entry name]}] $::arcs_test::corner] 0]
    set library [dict create name arcs cells {} folder [file join $root build tests arcs]]
    set job [dict create kind arc cell buf_2 ports [::pusheet::cell buf_2 ports] inputs {A} \
        corner_name [dict get $corner name] process [dict get $corner process] vdd [dict get $corner vdd] \
        temp [dict get $corner temp] netlist $netlist slews {0.05} loads {0.005 0.010} \
        output X input A side {} sense positive_unate key {arc buf_2 A}]
    set logs [::char::run $library [list $job] 1]
    set points [::char::read_arc $job [dict get $logs {arc buf_2 A}]]
    set misses {}
    foreach edge {rise fall} {
        foreach j {0 1} load {5 10} {
            set reference [expr {[dict get $points 0,$j cell_$edge] * 1e12}]
            set measured [dict get $bench "A $edge $load"]
            puts "arcs: buf_2 A $edge at $load fF, bench $measured ps, characteriser [format %.1f $reference] ps"
            if {abs($measured - $reference) > 0.5} {
                lappend misses "$edge $load fF: $measured against $reference"
            }
        }
    }
    foreach j {0 1} load {5 10} {
        set reference [expr {([dict get $points 0,$j rise_power] + [dict get $points 0,$j fall_power]) / 2 * 1e15}]
        set measured [dict get $energies $load]
        puts "arcs: buf_2 energy at $load fF, bench [format %.2f $measured] fJ, characteriser [format %.2f $reference] fJ"
        if {abs($measured / $reference - 1) > 0.01} {
            lappend misses "energy $load fF: $measured against $reference"
        }
    }
    set misses
} {}

test arcs-dfxtp_1-against-characteriser "dfxtp_1's bench gives the characteriser's CLK to Q within 1 ps and its setup within 2 ps" {
    set netlist [file join $root build extracted dfxtp_1.spice]
    lassign [::arcs_test::simulate [file join $root benches arcs_dfxtp_1.sp] $netlist] status output
    if {$status} {
        error "the bench failed:\n$output"
    }

    # Run the characteriser's CLK to Q deck and setup searches at the bench's edge and loads
    set corner [lindex [lsearch -inline -index 1 [lmap entry [::pusheet::corners [file join $root signoff pusheet.limits.toml]] \
        {list $entry [dict get $entry name]}] $::arcs_test::corner] 0]
    set library [dict create name arcs cells {} folder [file join $root build tests arcs]]
    set base [dict create cell dfxtp_1 ports [::pusheet::cell dfxtp_1 ports] inputs {CLK D} \
        corner_name [dict get $corner name] process [dict get $corner process] vdd [dict get $corner vdd] \
        temp [dict get $corner temp] netlist $netlist output Q pass_nodes [::pusheet::cell dfxtp_1 pass_nodes] \
        {*}[::pusheet::cell dfxtp_1 ff]]
    set jobs [list [dict replace $base kind ff_clock slews {0.05} loads {0.005 0.010} key clock]]
    foreach edge {rise fall} {
        lappend jobs [dict replace $base kind ff_constraint check setup edge $edge clock_slews {0.05} data_slews {0.05} \
            load 0.005 key $edge]
    }
    set logs [::char::run $library $jobs 3]
    set points [::char::read_ff_clock [lindex $jobs 0] [dict get $logs clock]]
    set misses {}
    foreach j {0 1} load {5 10} {
        if {![regexp -line "^clk_q rise $load fF (\\S+) fall (\\S+)$" $output -> rise fall]} {
            error "the bench printed no CLK to Q at $load fF"
        }
        foreach edge {rise fall} measured [list $rise $fall] {
            set reference [expr {[dict get $points 0,$j cell_$edge] * 1e12}]
            set measured [expr {$measured * 1e12}]
            puts [format "arcs: dfxtp_1 CLK to Q %s at %d fF, bench %.1f ps, characteriser %.1f ps" $edge $load $measured $reference]
            if {abs($measured - $reference) > 1} {
                lappend misses "$edge $load fF: $measured against $reference"
            }
        }
    }
    set setups [lmap edge {rise fall} {
        expr {[dict get [::char::read_ff_limits [dict replace [lindex $jobs 1] edge $edge] [dict get $logs $edge]] 0,0 limit] * 1e12}
    }]
    set reference [tcl::mathfunc::max {*}$setups]
    if {![regexp -line {^setup_ps = (\S+)$} $output -> measured]} {
        error "the bench printed no setup"
    }
    puts [format "arcs: dfxtp_1 setup at 5 fF, bench %.1f ps, characteriser %.1f ps" $measured $reference]
    if {abs($measured - $reference) > 2} {
        lappend misses "setup: $measured against $reference"
    }
    set misses
} {}

test arcs-generated "benches/arcs.tcl writes exactly the committed decks" {
    set folder [file join $root build tests arcs generated]
    file delete -force $folder
    puts "arcs: generating the decks into $folder"
    exec [info nameofexecutable] [file join $root benches arcs.tcl] $folder
    set written [lsort [lmap path [glob -nocomplain -directory $folder *.sp] {file tail $path}]]
    set committed [lsort [lmap path [glob -nocomplain -directory [file join $root benches] arcs_*.sp] {file tail $path}]]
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
