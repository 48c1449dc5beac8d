# Block timing tests

namespace eval ::sta_test {
    variable root $::root
    variable folder [file join $root build tests sta]
    variable cases [file join $root tests cases]
    variable corner tt_025C_1v80
}
source [file join $::sta_test::cases sta_block.tcl]

# Read a whole file
proc ::sta_test::slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Write a whole file
proc ::sta_test::spit {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Write a results folder and an SDC for one case and return the folder
# Each part is the case's text, a script that edits it, or "none" to leave the file out.
proc ::sta_test::prepare {name period {netlist {}} {spef {}} {sdc {}}} {
    variable root
    variable folder
    variable cases
    set work [file join $folder $name]
    file delete -force $work
    file mkdir $work
    set parts [list \
        6_final.v [file join $cases sta_block.v] $netlist \
        6_final.spef {} $spef \
        secded_decoder.sdc [file join $root block secded_decoder.sdc] $sdc]
    foreach {target source edit} $parts {
        if {$edit eq "none"} {
            continue
        }
        if {$source eq ""} {
            set text $::sta_cases::spef
        } else {
            set text [slurp $source]
        }
        if {$target eq "secded_decoder.sdc"} {
            if {![regsub -line {^set clk_period .*$} $text "set clk_period $period" text]} {
                error "the block's SDC sets no clk_period"
            }
        }
        if {$edit ne ""} {
            set text [apply [list text $edit] $text]
        }
        spit [file join $work $target] $text
    }
    return $work
}

# Run the block's timing script on a results folder and return its exit status and its last line
proc ::sta_test::run {work {corner ""} {sdc ""} {margin 0}} {
    variable root
    if {[auto_execok sta] eq ""} {
        error "sta is not installed"
    }
    if {$corner eq ""} {
        set corner $::sta_test::corner
    }
    if {$sdc eq ""} {
        set sdc [file join $work secded_decoder.sdc]
    }
    set status 0
    if {[catch {exec env BLOCK_CORNER=$corner BLOCK_MARGIN=$margin BLOCK_RESULTS=$work \
            BLOCK_SDC=$sdc \
            sta -no_splash -exit [file join $root block sta.tcl] 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind process status
        if {$kind ne "CHILDSTATUS"} {
            error "sta did not run: $output"
        }
        regsub {\nchild process exited abnormally$} $output {} output
    }
    set lines [split [string trim $output] \n]
    return [list $status [lindex $lines end]]
}

# Return the delay inside the case, from its slack at a period of 10 ns
# The inputs and outputs each take 20% of the period, so the slack is 0.6 times the period less the delay.
proc ::sta_test::delay {} {
    lassign [::sta_test::run [::sta_test::prepare delay 10]] status line
    if {$status || ![regexp {worst setup slack ([-+0-9.]+) ns} $line -> slack]} {
        error "the case gives no slack at 10 ns: $line"
    }
    return [expr {6.0 - $slack}]
}

# Return the period that leaves the given slack in the case, beyond the margin's share of that period
proc ::sta_test::period_for {slack {margin 0}} {
    return [format %.6f [expr {([delay] + $slack) / (0.6 - $margin)}]]
}

test sta-just-inside "a slack of +0.001 ns passes" {
    puts "sta: slack +0.001 ns"
    lassign [::sta_test::run [::sta_test::prepare inside [::sta_test::period_for 0.001]]] status line
    list $status [expr {[regexp {worst setup slack \+([0-9.]+) ns} $line -> slack] && $slack < 0.002}]
} {0 1}

test sta-just-past "a slack of -0.001 ns fails" {
    puts "sta: slack -0.001 ns"
    lassign [::sta_test::run [::sta_test::prepare past [::sta_test::period_for -0.001]]] status line
    list $status [expr {[regexp {misses the period of [0-9.]+ ns by ([0-9.]+) ns} $line -> miss] && $miss > 0 && $miss < 0.002}]
} {1 1}

test sta-margin-inside "a slack 0.001 ns above a margin of 5% of the period passes" {
    puts "sta: margin of 5% and 0.001 ns"
    set period [::sta_test::period_for 0.001 0.05]
    lassign [::sta_test::run [::sta_test::prepare margin_inside $period] "" "" 0.05] status line
    list $status [expr {[regexp {worst setup slack \+([0-9.]+) ns} $line -> slack] && $slack >= 0.05 * $period && $slack < 0.05 * $period + 0.002}]
} {0 1}

test sta-margin-past "a slack 0.001 ns below a margin of 5% of the period fails" {
    puts "sta: margin of 5% less 0.001 ns"
    set period [::sta_test::period_for -0.001 0.05]
    lassign [::sta_test::run [::sta_test::prepare margin_past $period] "" "" 0.05] status line
    list $status [regexp {leaves [0-9.]+ ns, less than the margin of [0-9.]+ ns \(5% of the period\)$} $line]
} {1 1}

test sta-margin-garbled "a margin that is no share of the period fails" {
    puts "sta: margin of 1.5"
    lassign [::sta_test::run [::sta_test::prepare margin_garbled 10] "" "" 1.5] status line
    list $status [string match "*BLOCK_MARGIN 1.5 is no share of the period" $line]
} {1 1}

test sta-no-spef "a results folder without SPEF fails" {
    puts "sta: no SPEF"
    lassign [::sta_test::run [::sta_test::prepare no_spef 10 {} none]] status line
    list $status [string match "*6_final.spef not found or empty" $line]
} {1 1}

test sta-no-netlist "a results folder without the netlist fails" {
    puts "sta: no netlist"
    lassign [::sta_test::run [::sta_test::prepare no_netlist 10 none]] status line
    list $status [string match "*6_final.v not found or empty" $line]
} {1 1}

test sta-no-liberty "a corner without Liberty fails" {
    puts "sta: corner nokit"
    lassign [::sta_test::run [::sta_test::prepare no_liberty 10] nokit] status line
    list $status [string match "*pusheet__nokit.lib not found or empty" $line]
} {1 1}

test sta-unknown-cell "a netlist cell missing from the Liberty fails" {
    puts "sta: cell nand2_1"
    lassign [::sta_test::run [::sta_test::prepare unknown_cell 10 {string map {buf_2 nand2_1} $text}]] status line
    list $status [string match "*1 instances have no cell in*" $line]
} {1 1}

test sta-unannotated "a SPEF that leaves out a driven net fails" {
    puts "sta: SPEF without data_out\[0\]"
    set cut {regsub {\*D_NET data_out\[0\].*?\*END\n} $text {}}
    lassign [::sta_test::run [::sta_test::prepare unannotated 10 {} $cut]] status line
    list $status [string match "*1 driven nets have no parasitics in*first at stage/X" $line]
} {1 1}

test sta-unconstrained "constraints that time no path give no slack and fail" {
    puts "sta: no input or output delay"
    set loose {regsub -all -line {^set_(input|output)_delay .*$} $text {}}
    lassign [::sta_test::run [::sta_test::prepare unconstrained 10 {} {} $loose]] status line
    list $status [string match "*gives no finite worst setup slack*" $line]
} {1 1}

test sta-no-clock "constraints without a clock fail" {
    puts "sta: no clock"
    set unclocked {regsub -all -line {^(create_clock|set_input_delay|set_output_delay) .*$} $text {}}
    lassign [::sta_test::run [::sta_test::prepare no_clock 10 {} {} $unclocked]] status line
    list $status [string match "*defines 0 clocks, not one" $line]
} {1 1}

test sta-routed-block "the routed block meets its period at every corner of the specification, with 5% of it to spare at ss_100C_1v60" {
    puts "sta: routed block at every corner"
    source [file join $root scripts models.tcl]
    set results [file join $root build block results pusheet secded_decoder base]
    set outcome {}
    set expected {}
    foreach corner [::pusheet::corners [file join $root signoff pusheet.limits.toml]] {
        set name [dict get $corner name]
        set margin [expr {$name eq "ss_100C_1v60" ? 0.05 : 0}]
        lassign [::sta_test::run $results $name [file join $root block secded_decoder.sdc] $margin] status line
        puts $line
        lappend outcome $name $status [regexp "^sta: $name worst setup slack \\+" $line]
        lappend expected $name 0 1
    }
    expr {[llength $expected] == 9 && $outcome eq $expected ? "met at 3 corners" : $outcome}
} {met at 3 corners}
