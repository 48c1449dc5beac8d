# Keeper study tests

source [file join $root benches keeper.tcl]

namespace eval ::keeper_test {
    variable root $::root
    variable netlist {* gdi, extracted by Magic
.subckt gdi A B VGND VNB VPB VPWR X
X0 pass A b_n VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.2 as=0.1 ps=1.2 w=0.5 l=0.15
X1 VPWR X mid VPB sky130_fd_pr__pfet_01v8 ad=0.1 pd=1.2 as=0.1 ps=1.2 w=0.5 l=0.15
X2 mid B pass VPB sky130_fd_pr__pfet_01v8 ad=0.1 pd=1.2 as=0.1 ps=1.2 w=0.5 l=0.15
Cw0 mid VGND 1e-16
Cw1 pass X 2e-16
.ends gdi}
}

# Write a deck into the tests' folder and run it at the study's corner, returning the value that it echoes
proc ::keeper_test::run {name netlist lines word} {
    variable root
    set folder [file join $root build tests keeper]
    file mkdir $folder
    set deck [file join $folder $name.sp]
    set handle [open $deck w]
    puts $handle [join $lines \n]
    close $handle
    set output [::pusheet::keeper::simulate $deck $netlist "^$word "]
    regexp -line "^$word (\\S+)\$" $output -> value
    return $value
}

# Return the pass node's share of VDD 5 ns after one write from one input state to another, from a deck of its own
proc ::keeper_test::write_level {cell netlist from to} {
    set lines [list "* write_$cell: one write of the pass node" "Vpwr vpwr 0 {vdd}"]
    foreach input {A B} {
        set before [expr {[dict get $from $input] ? "{vdd}" : 0}]
        set after [expr {[dict get $to $input] ? "{vdd}" : 0}]
        lappend lines "V[string tolower $input] [string tolower $input] 0 pwl(0 $before 5n $before 5.1n $after)"
    }
    lappend lines "Xdut a b 0 0 vpwr vpwr x $cell" ".options method=gear" ".control" "set num_threads=1" "tran 20p 10.1n" \
        "let share = v(xdut.pass)\[length(v(xdut.pass)) - 1\] / v(vpwr)\[0\]" "echo \"written \$&share\"" ".endc" ".end"
    return [run write_$cell $netlist $lines written]
}

# Return the delay of one arc into 5 fF with the study's edge, from a deck of its own
proc ::keeper_test::arc_delay {cell netlist arc} {
    set input [lindex $arc 0]
    set node [string tolower $input]
    set lines [list "* arc_$cell: [join $arc " "] into 5 fF" "Vpwr vpwr 0 {vdd}"]
    foreach pair [lrange $arc 2 end] {
        lassign [split $pair =] pin level
        lappend lines "V[string tolower $pin] [string tolower $pin] 0 [expr {$level ? "{vdd}" : 0}]"
    }
    set ramp [format %.6g [expr {1.0 + $::pusheet::arcs::edge / 1000.0}]]
    if {[lindex $arc 1] eq "rise"} {
        lappend lines "V$node $node 0 pwl(0 0 1n 0 ${ramp}n {vdd})"
    } else {
        lappend lines "V$node $node 0 pwl(0 {vdd} 1n {vdd} ${ramp}n 0)"
    }
    lappend lines "Xdut a b 0 0 vpwr vpwr x $cell" "Cload x 0 5f" ".control" "set num_threads=1" "tran 1p 4n" \
        "let half = v(vpwr)\[0\] / 2" \
        "meas tran delay trig v($node) val=\$&half [lindex $arc 1]=1 targ v(x) val=\$&half cross=1" \
        "let ps = delay * 1e12" "echo \"delay \$&ps\"" ".endc" ".end"
    return [run arc_$cell $netlist $lines delay]
}

test keeper-edit-width "a change of width sets the keeper and scales its areas" {
    regexp -inline -line {^X1 .*$} [::pusheet::keeper::edit $::keeper_test::netlist gdi {{width X:mid:p 1.0}}]
} {{X1 VPWR X mid VPB sky130_fd_pr__pfet_01v8 ad=0.2 pd=2.2 as=0.2 ps=2.2 w=1 l=0.15}}

test keeper-edit-drop "dropping both devices of the keeper also drops the capacitor of the net left without a device" {
    set text [::pusheet::keeper::edit $::keeper_test::netlist gdi {{drop X:mid:p} {drop B:mid:p}}]
    list [regexp -all -line {^X} $text] [regexp -all -line {^Cw} $text] [regexp -line {^Cw1 pass X} $text]
} {1 1 1}

test keeper-edit-rename "dropping the B device and renaming mid joins the X device and its capacitor to pass" {
    set text [::pusheet::keeper::edit $::keeper_test::netlist gdi {{drop B:mid:p} {rename mid pass}}]
    list [regexp -inline -line {^X1 \S+ \S+ \S+} $text] [regexp -inline -line {^Cw0 .*$} $text]
} {{{X1 VPWR X pass}} {{Cw0 pass VGND 1e-16}}}

test keeper-edit-no-device "a change that names no device fails" {
    list [catch {::pusheet::keeper::edit $::keeper_test::netlist gdi {{width X:pass:n 1.0}}} message] $message
} {1 {keeper: 'width X:pass:n 1.0' names no device of gdi}}

test keeper-edit-other-cell "a netlist of another cell fails" {
    list [catch {::pusheet::keeper::edit $::keeper_test::netlist and2_1 {}} message] $message
} {1 {keeper: the netlist holds gdi, not and2_1}}

test keeper-levels-first "the lowest high and the highest low are taken when they come first" {
    ::pusheet::keeper::levels "step 1 A=1 B=0 pass high 0.61 moved 0.004\nstep 2 A=1 B=1 pass low 0.35 moved 0\nstep 3 A=0 B=0 pass high 0.99 moved 0\nstep 4 A=1 B=1 pass low 0.01 moved 0"
} {0.61 0.35}

test keeper-levels-last "the lowest high and the highest low are taken when they come last" {
    ::pusheet::keeper::levels "step 1 A=0 B=0 pass high 0.99 moved 0\nstep 2 A=1 B=1 pass low 0.01 moved 0\nstep 3 A=1 B=0 pass high 0.61 moved 0.004\nstep 4 A=1 B=1 pass low 0.35 moved 0"
} {0.61 0.35}

test keeper-levels-garbled "a garbled level fails" {
    list [catch {::pusheet::keeper::levels "step 1 A=0 B=0 pass high 0.9x9 moved 0\nstep 2 A=1 B=1 pass low 0.01 moved 0"} message] $message
} {1 {keeper: garbled level in 'step 1 A=0 B=0 pass high 0.9x9 moved 0'}}

test keeper-levels-missing "a run with no low level fails" {
    list [catch {::pusheet::keeper::levels "step 1 A=0 B=0 pass high 0.99 moved 0"} message] $message
} {1 {keeper: the swing run printed no high and low levels of the pass node}}

test keeper-weakest-first "the slowest rising arc at 5 fF is taken when it comes first, and falling arcs and 10 fF are passed over" {
    ::pusheet::keeper::weakest "arc B rise A=1 5 fF 187.3 ps 9 fJ\narc B rise A=1 10 fF 240.0 ps 9 fJ\narc B fall A=1 5 fF 758.0 ps 9 fJ\narc A rise B=1 5 fF 175.5 ps 9 fJ" rise 5
} {187.3 {B rise A=1}}

test keeper-weakest-last "the slowest rising arc at 5 fF is taken when it comes last" {
    ::pusheet::keeper::weakest "arc A rise B=1 5 fF 175.5 ps 9 fJ\narc B rise A=1 5 fF 187.3 ps 9 fJ" rise 5
} {187.3 {B rise A=1}}

test keeper-weakest-failed-measure "an arc echoed after a failed measure is blocked, whatever value it repeats" {
    ::pusheet::keeper::weakest "arc A rise B=1 5 fF 175.5 ps 9 fJ\nError: measure  d3  trig(TARG) : out of interval\nError: RHS \"d3 * 1e12\" invalid\narc B rise A=1 5 fF 175.5 ps 9 fJ" rise 5
} {blocked {B rise A=1}}

test keeper-weakest-empty "an arc with no delay is blocked" {
    ::pusheet::keeper::weakest "arc A fall B=0 5 fF  ps -4.4 fJ" fall 5
} {blocked {A fall B=0}}

test keeper-weakest-past-hold "an arc 1 ps past the bench's hold is blocked, and one 1 ps inside it is not" {
    set hold $::pusheet::arcs::hold
    list [lindex [::pusheet::keeper::weakest "arc A rise B=1 5 fF [expr {$hold + 1}] ps 9 fJ" rise 5] 0] \
        [lindex [::pusheet::keeper::weakest "arc A rise B=1 5 fF [expr {$hold - 1}] ps 9 fJ" rise 5] 0]
} {blocked 1999}

test keeper-weakest-none "a run with no arc of the edge fails" {
    list [catch {::pusheet::keeper::weakest "arc A fall B=1 5 fF 100 ps 9 fJ" rise 5} message] $message
} {1 {keeper: the arc run printed no arc with X rise at 5 fF}}

test keeper-weakest-garbled "a garbled delay fails" {
    list [catch {::pusheet::keeper::weakest "arc A rise B=1 5 fF 1o0 ps 9 fJ" rise 5} message] $message
} {1 {keeper: garbled delay in 'arc A rise B=1 5 fF 1o0 ps 9 fJ'}}

test keeper-sag-and2_1 "the sag of and2_1 without its keeper agrees with a single write of its own deck within 0.01 of VDD" {
    set text [::compare::read_text [file join $root build extracted and2_1.spice]]
    set netlist [file join $root build tests keeper and2_1_none.spice]
    file mkdir [file dirname $netlist]
    set handle [open $netlist w]
    puts $handle [::pusheet::keeper::edit $text and2_1 {{drop X:pass:p}}]
    close $handle
    lassign [::pusheet::keeper::levels [::pusheet::keeper::simulate [file join $root benches swing_and2_1.sp] $netlist {^step \d+ }]] high
    set written [::keeper_test::write_level and2_1 $netlist {A 1 B 1} {A 1 B 0}]
    puts "keeper: and2_1 without keeper, study [format %.4f $high], single write [format %.4f $written] of VDD"
    expr {abs($high - $written) < 0.01 && $high < 0.9}
} 1

test keeper-sag-or2_1 "the sag of or2_1 without its keeper agrees with a single write of its own deck within 0.01 of VDD" {
    set text [::compare::read_text [file join $root build extracted or2_1.spice]]
    set netlist [file join $root build tests keeper or2_1_none.spice]
    file mkdir [file dirname $netlist]
    set handle [open $netlist w]
    puts $handle [::pusheet::keeper::edit $text or2_1 {{drop X:mid:n} {drop B:mid:n}}]
    close $handle
    lassign [::pusheet::keeper::levels [::pusheet::keeper::simulate [file join $root benches swing_or2_1.sp] $netlist {^step \d+ }]] high low
    set written [::keeper_test::write_level or2_1 $netlist {A 0 B 0} {A 0 B 1}]
    puts "keeper: or2_1 without keeper, study [format %.4f $low], single write [format %.4f $written] of VDD"
    expr {abs($low - $written) < 0.01 && $low > 0.1}
} 1

test keeper-write-and2_1 "the weakest write of and2_1 as drawn agrees with a single arc of its own deck within 1 ps" {
    set netlist [file join $root build extracted and2_1.spice]
    lassign [::pusheet::keeper::weakest [::pusheet::keeper::simulate [file join $root benches arcs_and2_1.sp] $netlist {^arc }] rise 5] delay arc
    set single [::keeper_test::arc_delay and2_1 $netlist $arc]
    puts "keeper: and2_1 weakest write $arc, study $delay ps, single arc [format %.1f $single] ps"
    expr {abs($delay - $single) < 1.0}
} 1
