# SECDED decoder simulation tests

namespace eval ::block_test {
    variable root $::root
    variable results [file join $root build block results pusheet secded_decoder base]
}
source [file join $::block_test::root tests cases flow_logs.tcl]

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

# Return every file below a folder
proc ::block_test::files {folder} {
    set found [glob -nocomplain -directory $folder -types f *]
    foreach child [glob -nocomplain -directory $folder -types d *] {
        lappend found {*}[files $child]
    }
    return [lsort $found]
}

# Return the undefined-layer warnings of the flow's logs below a folder, each with its file's name
proc ::block_test::undefined_layers {folder} {
    set files [files $folder]
    if {![llength [lsearch -all -glob $files *.log]]} {
        error "no flow logs below $folder"
    }
    set found {}
    foreach path $files {
        set handle [open $path]
        set text [read $handle]
        close $handle
        foreach line [regexp -all -inline -line {^.*ODB-0176.*$} $text] {
            lappend found "[file tail $path]: $line"
        }
    }
    return $found
}

# Write a flow log case into a folder of its own and return the folder
proc ::block_test::log_case {name} {
    variable root
    set folder [file join $root build tests block logs_$name]
    file delete -force $folder
    file mkdir $folder
    if {$name ne "none"} {
        set handle [open [file join $folder 1_synth.log] w]
        puts -nonewline $handle [dict get $::flow_log_cases::logs $name]
        close $handle
    }
    return $folder
}

test block-well-layers "the flow's logs hold no undefined-layer warning" {
    puts "block: ODB-0176 in the flow's logs"
    ::block_test::undefined_layers [file join $root build block logs]
} {}

test block-well-layers-warned "a log with the undefined-layer warnings is caught" {
    puts "block: ODB-0176 in a log case"
    ::block_test::undefined_layers [::block_test::log_case warned]
} {{1_synth.log: [WARNING ODB-0176] error: undefined layer (nwell) referenced} {1_synth.log: [WARNING ODB-0176] error: undefined layer (pwell) referenced}}

test block-well-layers-clean "a log without the warning passes" {
    puts "block: clean log case"
    ::block_test::undefined_layers [::block_test::log_case clean]
} {}

test block-well-layers-no-logs "a folder without flow logs fails" {
    puts "block: no flow logs"
    set folder [::block_test::log_case none]
    list [catch {::block_test::undefined_layers $folder} message] [string match "no flow logs below *" $message]
} {1 1}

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
