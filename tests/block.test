# SECDED decoder simulation tests

namespace eval ::block_test {
    variable root $::root
    variable results [file join $root build block results pusheet secded_decoder base]
}

# Simulate the testbench on a design netlist with Icarus and return the last result line
proc ::block_test::simulate {name settle design args} {
    variable root
    if {[auto_execok iverilog] eq ""} {
        error "iverilog is not installed"
    }
    foreach path [list $design {*}$args] {
        if {![file isfile $path]} {
            error "$path not found"
        }
    }
    set folder [file join $root build tests block]
    file mkdir $folder
    set image [file join $folder $name.vvp]
    set models [lsort [glob -directory [file join $root verilog] *.v]]
    exec iverilog -g2012 -gspecify -P secded_decoder_tb.SETTLE=$settle -o $image \
        $design {*}$args {*}$models [file join $root block secded_decoder_tb.v] 2>@1
    catch {exec vvp -n $image 2>@1} output
    set lines [regexp -all -inline -line {^(?:PASS|FAIL) .*$} $output]
    if {[llength $lines] != 1} {
        error "the testbench printed no single result line:\n$output"
    }
    return [lindex $lines 0]
}

test block-rtl "the testbench passes on the RTL with the library's cell models" {
    puts "block: RTL with the cell models"
    ::block_test::simulate rtl 10 [file join $root block secded_decoder.v]
} {PASS 5210 checks}

test block-routed "the testbench passes on the routed netlist with the library's cell models and their delays" {
    puts "block: routed netlist, 5 ns settle"
    ::block_test::simulate routed 5 [file join $::block_test::results 6_final.v]
} {PASS 5210 checks}

test block-routed-short-settle "the routed netlist read after 0.5 ns fails, so the cell delays are in the run" {
    puts "block: routed netlist, 0.5 ns settle"
    string match "FAIL *" [::block_test::simulate routed_short 0.5 [file join $::block_test::results 6_final.v]]
} 1
