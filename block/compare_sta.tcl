# Setup slack of a routed block for the study

# Stop with a message
proc fail {message} {
    puts stderr "compare_sta: $message"
    exit 1
}

# Return a setting from the environment
proc setting {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
    return $env($name)
}

set liberty [setting COMPARE_LIBERTY]
set netlist [setting COMPARE_NETLIST]
set spef [setting COMPARE_SPEF]
set sdc [setting COMPARE_SDC]
set design [setting COMPARE_DESIGN]
set path_file ""
if {[info exists env(COMPARE_PATH)]} {
    set path_file $env(COMPARE_PATH)
}
foreach path [list $liberty $netlist $spef $sdc] {
    if {![file isfile $path] || [file size $path] == 0} {
        fail "$path not found or empty"
    }
}

# Read the Liberty and the routed netlist
read_liberty $liberty
read_verilog $netlist
link_design $design
set unmapped {}
foreach instance [get_cells *] {
    if {[get_property $instance liberty_cell] in {"" NULL}} {
        lappend unmapped [get_full_name $instance]
    }
}
if {[llength $unmapped]} {
    fail "[llength $unmapped] instances have no cell in $liberty, first [lindex $unmapped 0]"
}

# Read the constraints and the parasitics
read_sdc $sdc
set clocks [all_clocks]
if {![llength $clocks]} {
    fail "$sdc defines no clock"
}
set periods [lsort -unique -real [lmap clock $clocks {get_property $clock period}]]
if {[llength $periods] != 1} {
    fail "$sdc defines clocks of [llength $periods] periods"
}
read_spef $spef

# Check that every driven net took its parasitics from the SPEF
# A pin that drives no net, such as an unused output of a tie cell, has nothing to annotate.
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
set missing {}
foreach line [split $annotation \n] {
    set name [string trim $line]
    if {$name eq "" || [string match "Found *" $name]} {
        continue
    }
    set pin [get_pins -quiet $name]
    if {[llength $pin] == 1} {
        if {[$pin net] ne "NULL"} {
            lappend missing $name
        }
    } elseif {[llength [get_ports -quiet $name]] == 1} {
        lappend missing $name
    } else {
        fail "the parasitic annotation report names $name, which is neither one pin nor one port"
    }
}
if {[llength $missing]} {
    fail "[llength $missing] driven nets have no parasitics in $spef, first at [lindex $missing 0]"
}

# Report the worst setup slack
set slack [worst_slack -max]
if {![string is double -strict $slack] || abs($slack) >= 1e6} {
    fail "no finite worst setup slack ($slack)"
}
puts [format "compare_sta: slack %.6f ns at a period of %.6f ns" $slack [lindex $periods 0]]

# Write the worst path for the report
if {$path_file ne ""} {
    sta::redirect_string_begin
    report_checks -path_delay max -format json -digits 6
    set text [sta::redirect_string_end]
    set handle [open $path_file w]
    puts $handle $text
    close $handle
    puts "compare_sta: wrote the worst path to $path_file"
}
