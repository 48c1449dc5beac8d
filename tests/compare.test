# Cell study tests

source [file join $root char compare.tcl]

namespace eval ::compare_test {
    variable cases [file join $::root tests cases]
}

# Return arcs whose delays and energies at the two loads are given by name
proc ::compare_test::arcs {args} {
    set arcs {}
    foreach {name delays energies} $args {
        dict set arcs $name [dict create delays $delays energies $energies]
    }
    return $arcs
}

# Return the log of one arc run with a result line for each load, or fewer
proc ::compare_test::log {count garble} {
    set lines {}
    for {set j 0} {$j < $count} {incr j} {
        set line "result 0 $j 8e-11 6e-11 9e-11 5e-11 -2e-14 1e-16 -5e-15 5e-15 -1e-12 -1e-12 8.3e-11 2.5e-9"
        if {$j == $garble} {
            set line "result 0 $j 8e-11 6e-11 9e-11 5e-11 -2e-14 1e-16 -5e-15 5e-15 -1e-12 -1e-12 8.3e-11"
        }
        lappend lines $line
    }
    lappend lines done
    return [join $lines \n]
}

# Return one arc job of inv_1 at tt on the study's loads
proc ::compare_test::job {} {
    return [dict create kind arc cell inv_1 corner_name tt_025C_1v80 input A output Y side {} \
        sense negative_unate slews {0.05} loads {0.005 0.010} vdd 1.8 key {arc tt_025C_1v80 inv_1 Y A {}}]
}

test compare-worst-first "the slower arc is taken when it comes first" {
    puts "compare: worst of two arcs, the slower first"
    ::compare::worst [::compare_test::arcs {Y A {} rise} {8.2e-11 9e-11} {0 0} {Y A {} fall} {5.5e-11 6e-11} {0 0}] 1
} {{Y A {} rise} 9e-11}

test compare-worst-last "the slower arc is taken when it comes last" {
    puts "compare: worst of two arcs, the slower last"
    ::compare::worst [::compare_test::arcs {Y A {} fall} {5.5e-11 6e-11} {0 0} {Y A {} rise} {8.2e-11 9e-11} {0 0}] 1
} {{Y A {} rise} 9e-11}

test compare-worst-load "the worst arc is taken at the given load" {
    puts "compare: worst of two arcs whose order changes between the loads"
    set arcs [::compare_test::arcs {Y A {} rise} {5e-11 9e-11} {0 0} {Y A {} fall} {6e-11 8e-11} {0 0}]
    list [lindex [::compare::worst $arcs 0] 0] [lindex [::compare::worst $arcs 1] 0]
} {{Y A {} fall} {Y A {} rise}}

test compare-worst-none "a cell with no arc fails" {
    puts "compare: worst of no arcs"
    list [catch {::compare::worst {} 0} message] [string match "*no arc*" $message]
} {1 1}

test compare-worst-garbled "an arc with no delay at the load fails" {
    puts "compare: worst of two arcs, one with no delay at 10 fF"
    set arcs [::compare_test::arcs {Y A {} rise} {5e-11 9e-11} {0 0} {Y A {} fall} {6e-11} {0 0}]
    list [catch {::compare::worst $arcs 1} message] [string match "*no delay for A to Y fall*" $message]
} {1 1}

test compare-ratio "the ratio of the review's inv_1 delays" {
    puts "compare: 81.6 ps over 81.3 ps"
    format %.4f [::compare::ratio 81.6e-12 81.3e-12]
} 1.0037

test compare-ratio-zero "a ratio to zero fails" {
    puts "compare: a delay over a zero delay"
    list [catch {::compare::ratio 81.6e-12 0} message] [string match "*no ratio*" $message]
} {1 1}

test compare-ratio-garbled "a ratio to a value that is no number fails" {
    puts "compare: a delay over an unexpanded measure"
    list [catch {::compare::ratio {$&delay_a} 81.3e-12} message] [string match "*no ratio*" $message]
} {1 1}

test compare-largest-ratio-first "the arc with the greatest ratio is taken when it comes first" {
    puts "compare: largest ratio of two arcs, the greater first"
    set own [::compare_test::arcs {X B {A 1} fall} {2e-10 2.2e-10} {0 0} {X B {A 1} rise} {2.1e-10 2.3e-10} {0 0}]
    set reference [::compare_test::arcs {X B {A 1} rise} {1.2e-10 1.7e-10} {0 0} {X B {A 1} fall} {5.5e-11 7.5e-11} {0 0}]
    set found [::compare::largest_ratio $own $reference 1]
    list [lindex $found 0] [format %.3f [lindex $found 1]]
} {{X B {A 1} fall} 2.933}

test compare-largest-ratio-last "the arc with the greatest ratio is taken when it comes last" {
    puts "compare: largest ratio of two arcs, the greater last"
    set own [::compare_test::arcs {X B {A 1} rise} {2.1e-10 2.3e-10} {0 0} {X B {A 1} fall} {2e-10 2.2e-10} {0 0}]
    set reference [::compare_test::arcs {X B {A 1} rise} {1.2e-10 1.7e-10} {0 0} {X B {A 1} fall} {5.5e-11 7.5e-11} {0 0}]
    set found [::compare::largest_ratio $own $reference 1]
    list [lindex $found 0] [format %.3f [lindex $found 1]]
} {{X B {A 1} fall} 2.933}

test compare-largest-ratio-missing "a reference without the same arc fails" {
    puts "compare: largest ratio with a side state that the reference lacks"
    set own [::compare_test::arcs {X B {A 1} fall} {2e-10 2.2e-10} {0 0}]
    set reference [::compare_test::arcs {X B {A 0} fall} {5.5e-11 7.5e-11} {0 0}]
    list [catch {::compare::largest_ratio $own $reference 0} message] \
        [string match "*no arc B to X fall with A=1*" $message]
} {1 1}

test compare-energy "the energy is the mean over arcs and edges at the given load" {
    puts "compare: energy of two arcs"
    set arcs [::compare_test::arcs {Y A {} rise} {0 0} {4e-15 5e-15} {Y A {} fall} {0 0} {2e-15 1e-15}]
    list [format %.1e [::compare::energy $arcs 0]] [format %.1e [::compare::energy $arcs 1]]
} {3.0e-15 3.0e-15}

test compare-energy-garbled "an energy that is no number fails" {
    puts "compare: energy with an unexpanded measure"
    set arcs [::compare_test::arcs {Y A {} rise} {0 0} {4e-15 {$&supply_a}} {Y A {} fall} {0 0} {2e-15 1e-15}]
    list [catch {::compare::energy $arcs 1} message] [string match "*garbled energy*" $message]
} {1 1}

test compare-arcs-read "both loads of a run are read into rise and fall arcs" {
    puts "compare: arcs of inv_1 from a log of two loads"
    set job [::compare_test::job]
    set arcs [::compare::arcs [list $job] [dict create [dict get $job key] [::compare_test::log 2 -1]] tt_025C_1v80 inv_1]
    list [dict keys $arcs] [dict get $arcs {Y A {} fall} delays] [dict get $arcs {Y A {} rise} delays]
} {{{Y A {} rise} {Y A {} fall}} {8e-11 8e-11} {6e-11 6e-11}}

test compare-arcs-short "a run that printed one load of two fails" {
    puts "compare: arcs from a log with one result line"
    set job [::compare_test::job]
    list [catch {::compare::arcs [list $job] [dict create [dict get $job key] [::compare_test::log 1 -1]] \
        tt_025C_1v80 inv_1} message] [string match "*1 of 2 grid points*" $message]
} {1 1}

test compare-arcs-nothing "a measure that printed nothing fails" {
    puts "compare: arcs from a log whose second line lacks a field"
    set job [::compare_test::job]
    list [catch {::compare::arcs [list $job] [dict create [dict get $job key] [::compare_test::log 2 1]] \
        tt_025C_1v80 inv_1} message] [string match "*garbled result line*" $message]
} {1 1}

test compare-arcs-no-run "an arc with no run fails" {
    puts "compare: arcs with no log for the job"
    list [catch {::compare::arcs [list [::compare_test::job]] {} tt_025C_1v80 inv_1} message] \
        [string match "*no run of*" $message]
} {1 1}

test compare-missing-netlist "a cell without an extracted netlist fails" {
    puts "compare: jobs for a cell that was never extracted"
    set library [dict create name compare folder /nonexistent cells [dict create nocell \
        [dict create ports {A VGND VPWR Y} inputs {A} outputs {Y !A}]]]
    set corner [dict create name tt_025C_1v80 process tt vdd 1.8 temp 25]
    list [catch {::compare::jobs $library [list $corner]} message] [string match "*no extracted netlist*" $message]
} {1 1}

test compare-library "the pool's library holds both halves of every pair, the hs cell with its row cell's ports" {
    puts "compare: cells of the study"
    set cells [dict get [::compare::library] cells]
    list [dict size $cells] [dict get $cells sky130_fd_sc_hs__mux2_1 ports] [dict get $cells sky130_fd_sc_hs__mux2_1 outputs]
} {18 {A0 A1 S VGND VNB VPB VPWR X} {X {(A0&!S) | (A1&S)}}}

test compare-schematic "the ports are reordered, Magic's marks dropped and only w, l and m kept" {
    puts "compare: schematic from a plain extraction of a test inverter"
    set text [::compare::read_text [file join $::compare_test::cases compare_plain_inv.spice]]
    lrange [split [::compare::schematic $text test_inv {A VGND VNB VPB VPWR Y}] \n] 1 end
} {{.subckt test_inv A VGND VNB VPB VPWR Y} {X0 a_40_80 A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15} {X1 a_40_80 A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.74 l=0.15} {X2 Y a_40_80 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15} {X3 Y a_40_80 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.74 l=0.15 m=2} .ends}

test compare-schematic-port "an extraction whose ports differ from the cell's fails" {
    puts "compare: schematic of a cell whose extraction lacks port A"
    set text [string map {" Y A\n" " Y\n"} [::compare::read_text [file join $::compare_test::cases compare_plain_inv.spice]]]
    list [catch {::compare::schematic $text test_inv {A VGND VNB VPB VPWR Y}} message] \
        [string match "*has ports VNB VPB VPWR VGND Y in the extraction*" $message]
} {1 1}

test compare-schematic-cell "an extraction of another cell fails" {
    puts "compare: schematic of a cell that the extraction does not hold"
    set text [::compare::read_text [file join $::compare_test::cases compare_plain_inv.spice]]
    list [catch {::compare::schematic $text test_buf {A VGND VNB VPB VPWR Y}} message] \
        [string match "*no subcircuit test_buf*" $message]
} {1 1}

test compare-schematic-ends "an extraction cut short before .ends fails" {
    puts "compare: schematic of an extraction with no .ends"
    set text [string map {.ends ""} [::compare::read_text [file join $::compare_test::cases compare_plain_inv.spice]]]
    list [catch {::compare::schematic $text test_inv {A VGND VNB VPB VPWR Y}} message] [string match "*no .ends*" $message]
} {1 1}

test compare-schematic-garbled "a device with a width that is no number fails" {
    puts "compare: schematic with w=1.12u"
    set text [string map {w=1.12 w=1.12u} [::compare::read_text [file join $::compare_test::cases compare_plain_inv.spice]]]
    list [catch {::compare::schematic $text test_inv {A VGND VNB VPB VPWR Y}} message] \
        [string match "*garbled parameter 'w=1.12u'*" $message]
} {1 1}

test compare-schematic-empty "an extraction with no device fails" {
    puts "compare: schematic of a subcircuit with no device"
    list [catch {::compare::schematic ".subckt test_inv A VGND VNB VPB VPWR Y\n.ends\n" test_inv \
        {A VGND VNB VPB VPWR Y}} message] [string match "*no device*" $message]
} {1 1}

test compare-devices "the devices of an extraction are counted by model" {
    puts "compare: device counts of the test inverter"
    ::compare::devices [::compare::read_text [file join $::compare_test::cases compare_plain_inv.spice]]
} {nfet_01v8_lvt 2 pfet_01v8 2}

test compare-same-devices "an extracted netlist with a device kind other than its schematic's fails" {
    puts "compare: a standard-Vt nFET in the extraction against lvt in the schematic"
    set drawn [::compare::read_text [file join $::compare_test::cases compare_plain_inv.spice]]
    set extracted [string map {"VNB sky130_fd_pr__nfet_01v8_lvt ad=0.2109 pd=2.05 as=0.2627 ps=2.19 w=0.74 l=0.15 m=2"
        "VNB sky130_fd_pr__nfet_01v8 ad=0.2109 pd=2.05 as=0.2627 ps=2.19 w=0.74 l=0.15 m=2"} $drawn]
    list [::compare::same_devices test_inv $drawn $drawn] \
        [catch {::compare::same_devices test_inv $extracted $drawn} message] [string match "*its schematic*" $message]
} {{nfet_01v8_lvt 2 pfet_01v8 2} 1 1}

test compare-delay-inside "a delay 0.99 ps from the review's agrees, above and below" {
    puts "compare: 82.59 ps and 80.61 ps against 81.6 ps"
    list [lindex [::compare::delay_reading inv_1 tt_025C_1v80 0.010 82.59 81.6 1.0] 0] \
        [lindex [::compare::delay_reading inv_1 tt_025C_1v80 0.010 80.61 81.6 1.0] 0]
} {1 1}

test compare-delay-past "a delay 1.01 ps from the review's differs, above and below" {
    puts "compare: 82.61 ps and 80.59 ps against 81.6 ps"
    list [lindex [::compare::delay_reading inv_1 tt_025C_1v80 0.010 82.61 81.6 1.0] 0] \
        [lindex [::compare::delay_reading inv_1 tt_025C_1v80 0.010 80.59 81.6 1.0] 0]
} {0 0}

test compare-capacitance-inside "a capacitance 4.9% from the Liberty's agrees, above and below" {
    puts "compare: 3.0945 fF and 2.8055 fF against 2.95 fF"
    list [lindex [::compare::capacitance_reading hs_inv A tt 3.0945e-15 2.95e-15 0.05] 0] \
        [lindex [::compare::capacitance_reading hs_inv A tt 2.8055e-15 2.95e-15 0.05] 0]
} {1 1}

test compare-capacitance-past "a capacitance 5.1% from the Liberty's differs, above and below" {
    puts "compare: 3.1005 fF and 2.7995 fF against 2.95 fF"
    list [lindex [::compare::capacitance_reading hs_inv A tt 3.1005e-15 2.95e-15 0.05] 0] \
        [lindex [::compare::capacitance_reading hs_inv A tt 2.7995e-15 2.95e-15 0.05] 0]
} {0 0}

# Return the energy reading for a supply energy that grows by a share more or less than C·VDD² between 5 and 10 fF
proc ::compare_test::energy {share} {
    set internal_small 3e-15
    set added [expr {5e-15 * 1.8 * 1.8}]
    set internal_large [expr {$internal_small + $share * $added}]
    return [lindex [::compare::energy_reading inv_1 tt 1.8 {0.005 0.010} [list $internal_small $internal_large] 0.05] 0]
}

test compare-energy-inside "a growth 4.9% off C·VDD² agrees, above and below" {
    puts "compare: supply energy growth of 1.049 and 0.951 times C·VDD²"
    list [::compare_test::energy 0.049] [::compare_test::energy -0.049]
} {1 1}

test compare-energy-past "a growth 5.1% off C·VDD² differs, above and below" {
    puts "compare: supply energy growth of 1.051 and 0.949 times C·VDD²"
    list [::compare_test::energy 0.051] [::compare_test::energy -0.051]
} {0 0}

test compare-area-reading "an hs area that differs from the Liberty's differs" {
    puts "compare: 4.7952 um² against 4.7952 and 4.7953 um²"
    list [lindex [::compare::area_reading hs_inv 4.7952 4.7952] 0] [lindex [::compare::area_reading hs_inv 4.7952 4.7953] 0]
} {1 0}

test compare-liberty-missing "a pin that the hs Liberty does not hold fails" {
    puts "compare: capacitance of pin B of hs inv_1"
    list [catch {::compare::liberty_value sky130_fd_sc_hs__inv_1 B capacitance} message] \
        [string match "*no pin B*" $message]
} {1 1}
