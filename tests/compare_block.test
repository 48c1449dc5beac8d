# Block study tests

source [file join $root block compare.tcl]
source [file join $root tests cases compare_block.tcl]
source [file join $root tests cases sta_block.tcl]

namespace eval ::compare_block_test {
    variable root $::root
    variable folder [file join $::root build tests compare_block]
    variable liberty [file join $::root liberty pusheet__tt_025C_1v80.lib]
}

# Write a case's text into the test folder and return its path
proc ::compare_block_test::file_of {name text} {
    variable folder
    set path [file join $folder $name]
    ::blockcmp::write_text $path $text
    return $path
}

# Return a probe whose slack is the period less a threshold, rounded to 1 fs as OpenSTA would print it
proc ::compare_block_test::threshold {limit period} {
    return [format %.6f [expr {$period - $limit}]]
}

# Return whether a script fails with a message that matches a pattern
proc ::compare_block_test::fails {script pattern} {
    set failed [catch {uplevel 1 $script} message]
    if {!$failed} {
        return "passed"
    }
    if {![string match $pattern $message]} {
        return "failed with: $message"
    }
    return 1
}

# Return the SDC of the block with the given period
proc ::compare_block_test::sdc {period} {
    variable root
    return [::blockcmp::sdc_with_period [::blockcmp::read_text [file join $root block secded_decoder.sdc]] $period]
}

# Time the one-buffer case at a period and return its slack
proc ::compare_block_test::case_slack {name period {netlist ""} {spef ""} {path_file ""}} {
    variable root
    variable folder
    variable liberty
    if {$netlist eq ""} {
        set netlist [file join $root tests cases sta_block.v]
    }
    if {$spef eq ""} {
        set spef [file_of case.spef $::sta_cases::spef]
    }
    ::blockcmp::slack [file join $folder $name] $liberty $netlist $spef [sdc 10] $path_file $period
}

test compare-block-sdc-period "the block's SDC gives its period, and a changed SDC the new one" {
    puts "compare_block: clk_period of the block's SDC"
    set text [::blockcmp::read_text [file join $root block secded_decoder.sdc]]
    list [expr {[::blockcmp::sdc_period $text] > 0}] [::blockcmp::sdc_period [::blockcmp::sdc_with_period $text 4.19]]
} {1 4.19}

test compare-block-sdc-none "an SDC without a clk_period line fails" {
    puts "compare_block: SDC without clk_period"
    ::compare_block_test::fails {::blockcmp::sdc_period "create_clock -period 5 \[get_ports clk\]\n"} "*0 lines that set clk_period*"
} 1

test compare-block-sdc-twice "an SDC that sets clk_period twice fails" {
    puts "compare_block: SDC with two clk_period lines"
    ::compare_block_test::fails {::blockcmp::sdc_period "set clk_period 5\nset clk_period 6\n"} "*2 lines that set clk_period*"
} 1

test compare-block-sdc-garbled "an SDC whose clk_period is no number fails" {
    puts "compare_block: SDC with clk_period \$period"
    ::compare_block_test::fails {::blockcmp::sdc_period "set clk_period \$period\n"} "*which is no period"
} 1

test compare-block-scope "the testbench's scope is its module and the instance of the design" {
    puts "compare_block: scope of block/secded_decoder_tb.v"
    ::blockcmp::testbench_scope [::blockcmp::read_text [file join $root block secded_decoder_tb.v]] secded_decoder
} secded_decoder_tb/dut

test compare-block-scope-parameters "an instance with parameters is found" {
    puts "compare_block: scope of an instance with parameters"
    ::blockcmp::testbench_scope "module bench;\n    secded_decoder #(.WIDTH(32)) unit (.codeword(word));\nendmodule\n" secded_decoder
} bench/unit

test compare-block-scope-twice "a testbench that places the design twice fails" {
    puts "compare_block: two instances of the design"
    ::compare_block_test::fails {::blockcmp::testbench_scope "module bench;\n secded_decoder a (.x(1));\n secded_decoder b (.x(1));\nendmodule\n" secded_decoder} "*places secded_decoder 2 times*"
} 1

test compare-block-scope-modules "a testbench of two modules fails" {
    puts "compare_block: two testbench modules"
    ::compare_block_test::fails {::blockcmp::testbench_scope "module a;\n secded_decoder d (.x(1));\nendmodule\nmodule b;\nendmodule\n" secded_decoder} "*defines 2 modules*"
} 1

test compare-block-slack-line "a slack line is read with its period" {
    puts "compare_block: slack line"
    ::blockcmp::parse_slack "banner\ncompare_sta: slack -0.000353 ns at a period of 4.180000 ns\n"
} {-0.000353 4.180000}

test compare-block-slack-missing "a run without a slack line fails" {
    puts "compare_block: no slack line"
    ::compare_block_test::fails {::blockcmp::parse_slack "banner\n"} "*0 slack lines*"
} 1

test compare-block-slack-garbled "a slack line that can't be read fails" {
    puts "compare_block: slack line with INF"
    ::compare_block_test::fails {::blockcmp::parse_slack "compare_sta: slack INF ns at a period of 4.18 ns\n"} "*unreadable line*"
} 1

test compare-block-bisect-inside "a threshold just inside a grid period is met there" {
    puts "compare_block: bisection, threshold 0.0001 ns below 4.19 ns"
    set probes [::blockcmp::bisect {::compare_block_test::threshold 4.1899} 1 960 0.01 40]
    lrange [::blockcmp::smallest_met $probes 0.01] 0 2
} {4.19 0.000100 4.18}

test compare-block-bisect-past "a threshold just past a grid period moves to the next" {
    puts "compare_block: bisection, threshold 0.0001 ns above 4.19 ns"
    set probes [::blockcmp::bisect {::compare_block_test::threshold 4.1901} 1 960 0.01 40]
    lrange [::blockcmp::smallest_met $probes 0.01] 0 2
} {4.2 0.009900 4.19}

test compare-block-bisect-exact "a slack of exactly zero is met" {
    puts "compare_block: bisection, threshold on 4.19 ns"
    set probes [::blockcmp::bisect {::compare_block_test::threshold 4.19} 1 960 0.01 40]
    lrange [::blockcmp::smallest_met $probes 0.01] 0 2
} {4.19 0.000000 4.18}

test compare-block-bisect-raise "an upper end that fails is doubled until it meets" {
    puts "compare_block: bisection from 2 ns with a threshold of 5.555 ns"
    set probes [::blockcmp::bisect {::compare_block_test::threshold 5.555} 1 200 0.01 40]
    list [lrange [::blockcmp::smallest_met $probes 0.01] 0 2] [dict exists $probes 4] [dict exists $probes 8]
} {{5.56 0.005000 5.55} 1 1}

test compare-block-bisect-count "the bisection takes a count of runs fixed by the grid" {
    puts "compare_block: runs of a bisection over 960 steps"
    dict size [::blockcmp::bisect {::compare_block_test::threshold 4.1899} 1 960 0.01 40]
} 12

test compare-block-bisect-limit "a sweep that needs more runs than its limit fails" {
    puts "compare_block: bisection with a limit of 5 runs"
    ::compare_block_test::fails {::blockcmp::bisect {::compare_block_test::threshold 4.1899} 1 960 0.01 5} "*more than 5 timing runs"
} 1

test compare-block-bisect-low-met "a lower end that already meets fails" {
    puts "compare_block: bisection whose lower end meets"
    ::compare_block_test::fails {::blockcmp::bisect {::compare_block_test::threshold 0.001} 1 960 0.01 40} "*lower end of the sweep, 0.01 ns, already meets"
} 1

test compare-block-bisect-garbled "a timing run that gives no number fails" {
    puts "compare_block: bisection with a run that gives INF"
    ::compare_block_test::fails {::blockcmp::bisect {apply {{period} {return INF}}} 1 960 0.01 40} "*gave INF, which is no slack"
} 1

test compare-block-smallest-ascending "the smallest met period is picked from probes in ascending order" {
    puts "compare_block: smallest met, probes ascending"
    ::blockcmp::smallest_met {4.17 -0.0064 4.18 -0.0004 4.19 0.0056 4.2 0.0116} 0.01
} {4.19 0.0056 4.18 -0.0004}

test compare-block-smallest-descending "the smallest met period is picked from probes in descending order" {
    puts "compare_block: smallest met, probes descending"
    ::blockcmp::smallest_met {4.2 0.0116 4.19 0.0056 4.18 -0.0004 4.17 -0.0064} 0.01
} {4.19 0.0056 4.18 -0.0004}

test compare-block-smallest-gap "probes that leave more than one step undecided fail" {
    puts "compare_block: smallest met with 4.18 ns not timed"
    ::compare_block_test::fails {::blockcmp::smallest_met {4.17 -0.0064 4.19 0.0056} 0.01} "*not one step of 0.01 ns"
} 1

test compare-block-smallest-unmet "probes that never meet fail" {
    puts "compare_block: smallest met with no met probe"
    ::compare_block_test::fails {::blockcmp::smallest_met {4.17 -0.0064 4.18 -0.0004} 0.01} "*no period of the sweep meets"
} 1

test compare-block-smallest-unfailed "probes that never fail leave the period undecided" {
    puts "compare_block: smallest met with no failing probe"
    ::compare_block_test::fails {::blockcmp::smallest_met {4.19 0.0056 4.2 0.0116} 0.01} "*undecided"
} 1

test compare-block-smallest-monotonic "a failing period above a met one fails" {
    puts "compare_block: smallest met with slack that is not monotonic"
    ::compare_block_test::fails {::blockcmp::smallest_met {4.18 -0.0004 4.19 0.0056 4.2 -0.001} 0.01} "*not monotonic*"
} 1

test compare-block-measure "a measurement is read among the tool's own lines" {
    puts "compare_block: measurement case"
    set figures [::blockcmp::parse_measure $::compare_block_cases::measure]
    list [lsort [dict keys [dict get $figures masters]]] [dict get $figures core] [dict get $figures design_area] \
        [dict get $figures power vcd] [dict get $figures annotated] [dict size [dict get $figures loads]]
} {{buf_2 fill_1 inv_1 tap xor2_1} {4.3200 6.6600 24.3200 26.6600} {53 13} {2.0e-05 1.0e-05 1.0e-08 3.001e-05} 12 2}

test compare-block-measure-unfinished "a measurement without its last line fails" {
    puts "compare_block: measurement cut before done"
    ::compare_block_test::fails {::blockcmp::parse_measure [string map {"measure: done" ""} $::compare_block_cases::measure]} "*did not finish"
} 1

test compare-block-measure-no-power "a measurement without the VCD's power fails" {
    puts "compare_block: measurement without its vcd power"
    ::compare_block_test::fails {::blockcmp::parse_measure [regsub -line {^measure: power vcd .*$} $::compare_block_cases::measure ""]} "*no vcd power"
} 1

test compare-block-measure-garbled "a master line with a count that is no number fails" {
    puts "compare_block: measurement with a garbled master line"
    ::compare_block_test::fails {::blockcmp::parse_measure [string map {"inv_1 CORE 2 " "inv_1 CORE two "} $::compare_block_cases::measure]} "*unreadable line: measure: master inv_1*"
} 1

test compare-block-measure-after "a line after the last fails" {
    puts "compare_block: measurement line after done"
    ::compare_block_test::fails {::blockcmp::parse_measure "$::compare_block_cases::measure\nmeasure: annotated 3\n"} "*after its last line*"
} 1

test compare-block-cells "cells, taps and fill are counted apart, and utilisation is the cell area with taps over the core" {
    puts "compare_block: cell figures of the measurement case"
    set cells [::blockcmp::cell_figures [::blockcmp::parse_measure $::compare_block_cases::measure]]
    list [dict get $cells count] [dict get $cells tap_count] [dict get $cells fill_count] \
        [format %.4f [dict get $cells area]] [format %.1f [dict get $cells core]] [format %.3f [dict get $cells utilisation]]
} {6 4 10 52.7472 400.0 13.187}

test compare-block-rank-order "cells of equal area rank by name whichever comes first" {
    puts "compare_block: rank of cells, both orders"
    list [::blockcmp::rank {{b 1 8.0} {a 2 8.0} {c 1 9.0}}] [::blockcmp::rank {{c 1 9.0} {a 2 8.0} {b 1 8.0}}]
} {{{c 1 9.0} {a 2 8.0} {b 1 8.0}} {{c 1 9.0} {a 2 8.0} {b 1 8.0}}}

test compare-block-cells-none "a block with no logic cell fails" {
    puts "compare_block: cell figures of taps and fill alone"
    ::compare_block_test::fails {::blockcmp::cell_figures [dict create masters {tap {type CORE_WELLTAP count 1 width 0.48 height 3.33 area none}} core {0 0 1 1}]} "*no logic cell"
} 1

# Return the area readings of the measurement case with OpenROAD's design area and utilisation replaced
proc ::compare_block_test::area_flags {area share {liberty 7.992000}} {
    set figures [::blockcmp::parse_measure $::compare_block_cases::measure]
    dict set figures design_area [list $area $share]
    dict set figures masters buf_2 area $liberty
    return [lmap reading [::blockcmp::area_readings case $figures [::blockcmp::cell_figures $figures]] {lindex $reading 0}]
}

test compare-block-area-inside "a design area 0.49 um² off on either side agrees" {
    puts "compare_block: design area 52.7472 ± 0.49 um²"
    list [::compare_block_test::area_flags 53.2372 13] [::compare_block_test::area_flags 52.2572 13]
} {{1 1 1} {1 1 1}}

test compare-block-area-past "a design area 0.51 um² off on either side differs" {
    puts "compare_block: design area 52.7472 ± 0.51 um²"
    list [::compare_block_test::area_flags 53.2572 13] [::compare_block_test::area_flags 52.2372 13]
} {{0 1 1} {0 1 1}}

test compare-block-utilisation "a utilisation 0.45 points off on either side agrees and 0.55 points off differs" {
    puts "compare_block: utilisation 13.187% against 12.737%, 13.637%, 12.637% and 13.737%"
    lmap share {12.737 13.637 12.637 13.737} {::compare_block_test::area_flags 53 $share}
} {{1 1 1} {1 1 1} {1 0 1} {1 0 1}}

test compare-block-liberty-area "a Liberty area just inside and just past its bound" {
    puts "compare_block: buf_2 Liberty area 7.992 times 1 ± 0.00009 and 1 ± 0.00011"
    list [::compare_block_test::area_flags 53 13 7.9927] [::compare_block_test::area_flags 53 13 7.9913] \
        [::compare_block_test::area_flags 53 13 7.9929] [::compare_block_test::area_flags 53 13 7.9911]
} {{1 1 1} {1 1 1} {1 1 0} {1 1 0}}

test compare-block-liberty-area-missing "a logic cell without a Liberty area fails" {
    puts "compare_block: buf_2 with no Liberty area"
    ::compare_block_test::fails {::compare_block_test::area_flags 53 13 none} "*cell buf_2 has no area in its Liberty"
} 1

test compare-block-vcd "transitions are counted as read_vcd counts them, under the scope only" {
    puts "compare_block: VCD case"
    set activity [::blockcmp::vcd_toggles [::compare_block_test::file_of case.vcd $::compare_block_cases::vcd] tb/dut]
    list [dict get $activity span] [lsort -stride 2 [dict get $activity toggles]]
} {4e-9 {n1 2.0 {u[3].cell/A} 2.0 {u[3].cell/X} 2.0}}

test compare-block-vcd-undefined "a VCD without the end of its definitions fails" {
    puts "compare_block: VCD cut in its header"
    set text [string range $::compare_block_cases::vcd 0 [string first {$enddefinitions} $::compare_block_cases::vcd]-1]
    ::compare_block_test::fails {::blockcmp::vcd_toggles [::compare_block_test::file_of undefined.vcd $text] tb/dut} "*no \$enddefinitions"
} 1

test compare-block-vcd-garbled "a VCD with a line that is no value change fails" {
    puts "compare_block: VCD with the value 7"
    set text [string map {"0\$\n" "7\$\n"} $::compare_block_cases::vcd]
    ::compare_block_test::fails {::blockcmp::vcd_toggles [::compare_block_test::file_of garbled.vcd $text] tb/dut} "*is no value change"
} 1

test compare-block-vcd-timescale "a VCD without a timescale fails" {
    puts "compare_block: VCD without a timescale"
    set text [regsub {\$timescale.*?\$end} $::compare_block_cases::vcd ""]
    ::compare_block_test::fails {::blockcmp::vcd_toggles [::compare_block_test::file_of timescale.vcd $text] tb/dut} "*no timescale*"
} 1

test compare-block-vcd-scope "a scope that the VCD does not hold fails" {
    puts "compare_block: VCD read under tb/other"
    ::compare_block_test::fails {::blockcmp::vcd_toggles [::compare_block_test::file_of scope.vcd $::compare_block_cases::vcd] tb/other} "*no scalar variable under tb/other"
} 1

test compare-block-vcd-missing "a missing VCD fails" {
    puts "compare_block: no VCD"
    ::compare_block_test::fails {::blockcmp::vcd_toggles [file join $::compare_block_test::folder none.vcd] tb/dut} "*no VCD*"
} 1

test compare-block-switching "switching power is half C V squared times the transitions over the span" {
    puts "compare_block: 10 fF and 5 fF at 100 and 40 transitions in 1 us"
    format %.4e [::blockcmp::switching_power {u1/X 1e-14 {u\[2\]/Y} 5e-15} {u1/X 100.0 {u[2]/Y} 40.0} 1e-6 1.8]
} 1.9440e-06

test compare-block-switching-missing "a load with no variable in the VCD fails" {
    puts "compare_block: switching power with a pin the VCD lacks"
    ::compare_block_test::fails {::blockcmp::switching_power {u1/X 1e-14 u2/Y 5e-15} {u1/X 100.0} 1e-6 1.8} "*no variable for pin u2/Y"
} 1

test compare-block-switching-reading "OpenSTA's switching power agrees within 2% of the hand calculation on either side, and not past it" {
    puts "compare_block: switching power 1.0199, 0.9801, 1.0201 and 0.9799 against 1"
    lmap listed {1.0199 0.9801 1.0201 0.9799} {lindex [::blockcmp::switching_reading case $listed 1.0] 0}
} {1 1 0 0}

test compare-block-supply "the supply is VPWR's voltage in the Liberty's header" {
    puts "compare_block: supply of the Liberty case"
    ::blockcmp::supply [::compare_block_test::file_of case.lib $::compare_block_cases::liberty]
} 1.8000000000

test compare-block-supply-missing "a Liberty with no voltage for VPWR fails" {
    puts "compare_block: Liberty case without VPWR"
    set text [string map {VPWR VPB} $::compare_block_cases::liberty]
    ::compare_block_test::fails {::blockcmp::supply [::compare_block_test::file_of novpwr.lib $text]} "*maps no voltage to VPWR*"
} 1

test compare-block-cell-energies "the cell study's energies of inv_1 at tt are read from its report" {
    puts "compare_block: inv_1 energies in reports/compare_hs.txt"
    set energies [::blockcmp::cell_study_energies [::blockcmp::read_text [file join $root reports compare_hs.txt]]]
    lmap energy $energies {expr {$energy > 1e-15 && $energy < 1e-14}}
} {1 1}

test compare-block-cell-energies-missing "a report without the energy table fails" {
    puts "compare_block: report without its energy table"
    ::compare_block_test::fails {::blockcmp::cell_study_energies "# Generated by char/compare.tcl\n"} "*no table of energy per transition"
} 1

test compare-block-cell-energies-garbled "an energy row that can't be read fails" {
    puts "compare_block: energy row of inv_1 with no figures"
    ::compare_block_test::fails {::blockcmp::cell_study_energies "\nEnergy per transition, fJ\ntt_025C_1v80  inv_1  n/a  n/a\n"} "*can't be read*"
} 1

test compare-block-inverter-energy "the library's Liberty gives inv_1 the energy of the cell study's bench within 5%" {
    puts "compare_block: energy of inv_1 at 50 ps and 5 fF from the typical Liberty"
    set listed [::blockcmp::inverter_energy [file join $::compare_block_test::folder energy] $::compare_block_test::liberty inv_1]
    set simulated [lindex [::blockcmp::cell_study_energies [::blockcmp::read_text [file join $root reports compare_hs.txt]]] 0]
    puts [format "compare_block: %.3f fJ against %.3f fJ" [expr {$listed * 1e15}] [expr {$simulated * 1e15}]]
    expr {abs($listed - $simulated) <= 0.05 * $simulated}
} 1

test compare-block-inverter-energy-unknown "an inverter missing from the Liberty fails" {
    puts "compare_block: energy of a cell that the Liberty lacks"
    ::compare_block_test::fails {::blockcmp::inverter_energy [file join $::compare_block_test::folder energy] $::compare_block_test::liberty inv_9} "*sta failed*"
} 1

test compare-block-path "the worst path's stages are its cells, with their delays in ns" {
    puts "compare_block: worst path case"
    set path [::blockcmp::path_stages $::compare_block_cases::path]
    list [dict get $path startpoint] [dict get $path endpoint] [format %.3f [dict get $path through]] \
        [lmap stage [dict get $path stages] {list {*}[lrange $stage 0 2] [format %.3f [lindex $stage 3]]}]
} {{codeword[3]} {data_out[4]} 0.503 {{input33 buf_2 {A to X} 0.200} {_191_ xnor2_1 {B to Y} 0.300}}}

test compare-block-path-garbled "a worst path that is no JSON fails" {
    puts "compare_block: worst path cut short"
    ::compare_block_test::fails {::blockcmp::path_stages [string range $::compare_block_cases::path 0 200]} "*no JSON report*"
} 1

test compare-block-path-no-slack "a worst path without its slack fails" {
    puts "compare_block: worst path without a slack"
    ::compare_block_test::fails {::blockcmp::path_stages [regsub {,\s*"slack": [^\n]*} $::compare_block_cases::path ""]} "*has no slack"
} 1

test compare-block-merge-append "the block section follows the cell study" {
    puts "compare_block: block section after a cell study"
    ::blockcmp::merge_report "# Generated by char/compare.tcl\ncells\n" "# Generated by block/compare.tcl at commit x\nblock\n"
} "# Generated by char/compare.tcl\ncells\n\n# Generated by block/compare.tcl at commit x\nblock\n"

test compare-block-merge-replace "a new block section replaces the old one and keeps the cell study" {
    puts "compare_block: block section replaced"
    ::blockcmp::merge_report "# Generated by char/compare.tcl\ncells\n\n# Generated by block/compare.tcl at commit x\nold\n" \
        "# Generated by block/compare.tcl at commit y\nnew\n"
} "# Generated by char/compare.tcl\ncells\n\n# Generated by block/compare.tcl at commit y\nnew\n"

test compare-block-merge-no-cells "a report with no cell study fails" {
    puts "compare_block: block section with no cell study"
    ::compare_block_test::fails {::blockcmp::merge_report "\n" "# Generated by block/compare.tcl at commit y\nnew\n"} "*no cell study*"
} 1

test compare-block-kept "the cell study keeps the block section that follows it" {
    puts "compare_block: block section read back by the cell study"
    source [file join $root char compare.tcl]
    set path [::compare_block_test::file_of kept.txt "# Generated by char/compare.tcl\ncells\n\n# Generated by block/compare.tcl at commit y\nnew\n"]
    list [::compare::block_section $path] [::compare::block_section [::compare_block_test::file_of none.txt "cells\n"]]
} [list "# Generated by block/compare.tcl at commit y\nnew\n" ""]

test compare-block-sta-inside "the one-buffer case at a period that leaves +0.001 ns meets" {
    puts "compare_block: timing run with +0.001 ns of slack"
    set delay [expr {6.0 - [::compare_block_test::case_slack delay 10]}]
    set slack [::compare_block_test::case_slack inside [format %.6f [expr {($delay + 0.001) / 0.6}]]]
    expr {$slack > 0 && $slack < 0.002}
} 1

test compare-block-sta-past "the one-buffer case at a period that leaves -0.001 ns fails" {
    puts "compare_block: timing run with -0.001 ns of slack"
    set delay [expr {6.0 - [::compare_block_test::case_slack delay 10]}]
    set slack [::compare_block_test::case_slack past [format %.6f [expr {($delay - 0.001) / 0.6}]]]
    expr {$slack < 0 && $slack > -0.002}
} 1

test compare-block-sta-no-spef "a timing run without SPEF fails" {
    puts "compare_block: timing run without SPEF"
    ::compare_block_test::fails {::compare_block_test::case_slack no_spef 10 "" [file join $::compare_block_test::folder none.spef]} "*none.spef not found or empty*"
} 1

test compare-block-sta-unknown-cell "a netlist cell missing from the Liberty fails" {
    puts "compare_block: timing run with cell nand2_1"
    set netlist [::compare_block_test::file_of unknown.v [string map {buf_2 nand2_1} [::blockcmp::read_text [file join $root tests cases sta_block.v]]]]
    ::compare_block_test::fails {::compare_block_test::case_slack unknown_cell 10 $netlist} "*1 instances have no cell in*"
} 1

test compare-block-sta-unannotated "a SPEF that leaves out a driven net fails" {
    puts "compare_block: timing run with SPEF without data_out\[0\]"
    set spef [::compare_block_test::file_of cut.spef [regsub {\*D_NET data_out\[0\].*?\*END\n} $::sta_cases::spef {}]]
    ::compare_block_test::fails {::compare_block_test::case_slack unannotated 10 "" $spef} "*1 driven nets have no parasitics*"
} 1

test compare-block-sweep "the sweep finds the smallest period on the grid that the hand calculation gives" {
    puts "compare_block: sweep of the one-buffer case"
    set spef [::compare_block_test::file_of case.spef $::sta_cases::spef]
    set delay [expr {6.0 - [::compare_block_test::case_slack delay 10]}]
    set expected [format %.6g [expr {ceil($delay / 0.6 / 0.01 - 1e-6) * 0.01}]]
    set sweep [::blockcmp::sweep [file join $::compare_block_test::folder sweep] $::compare_block_test::liberty \
        [file join $root tests cases sta_block.v] $spef [::compare_block_test::sdc 10]]
    set stages [dict get $sweep path stages]
    list [expr {[dict get $sweep period] == $expected}] [expr {[dict get $sweep slack] >= 0}] \
        [expr {[dict get $sweep below_slack] < 0}] [lrange [lindex $stages 0] 0 2] [llength $stages]
} {1 1 1 {stage buf_2 {A to X}} 1}

test compare-block-power "the routed block's switching power from its testbench's VCD agrees with the hand calculation" {
    puts "compare_block: testbench, VCD and power of the routed block"
    set results [file join $root build block results pusheet secded_decoder base]
    set folder [file join $::compare_block_test::folder power]
    set scope [::blockcmp::testbench_scope [::blockcmp::read_text [file join $root block secded_decoder_tb.v]] secded_decoder]
    set models [::blockcmp::models $::compare_block_test::liberty [file join $folder models.v]]
    lassign [::blockcmp::simulate [file join $folder sim] [file join $results 6_final.v] $models $scope] vcd pass
    set figures [::blockcmp::measure [file join $folder measure.log] [file join $results 6_final.odb] \
        $::compare_block_test::liberty [file join $root block secded_decoder.sdc] [file join $results 6_final.spef] $vcd $scope]
    set activity [::blockcmp::vcd_toggles $vcd $scope]
    set hand [::blockcmp::switching_power [dict get $figures loads] [dict get $activity toggles] [dict get $activity span] \
        [::blockcmp::supply $::compare_block_test::liberty]]
    set readings [::blockcmp::area_readings pusheet $figures [::blockcmp::cell_figures $figures]]
    lappend readings [::blockcmp::switching_reading pusheet [lindex [dict get $figures power vcd] 1] $hand]
    foreach reading $readings {
        puts [lindex $reading 1]
    }
    list $pass [lmap reading $readings {lindex $reading 0}] [expr {[dict get $figures annotated] > 0}]
} {{PASS 5210 checks} {1 1 1 1} 1}
