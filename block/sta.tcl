# Setup timing of the routed block at one corner

set root [file dirname [file dirname [file normalize [info script]]]]

# Stop with a message
proc fail {message} {
    puts stderr "sta: $message"
    exit 1
}

# Return a setting from the environment, or its default
proc setting {name default} {
    global env
    if {[info exists env($name)] && $env($name) ne ""} {
        return $env($name)
    }
    if {$default eq ""} {
        fail "$name is not set"
    }
    return $default
}

set corner [setting BLOCK_CORNER ""]
set margin [setting BLOCK_MARGIN 0]
if {![string is double -strict $margin] || $margin < 0 || $margin >= 1} {
    fail "BLOCK_MARGIN $margin is no share of the period"
}
set results [setting BLOCK_RESULTS [file join $root build block results pusheet secded_decoder base]]
set sdc [setting BLOCK_SDC [file join $root block secded_decoder.sdc]]
set liberty [file join $root liberty pusheet__$corner.lib]
set netlist [file join $results 6_final.v]
set spef [file join $results 6_final.spef]
foreach path [list $liberty $netlist $spef $sdc] {
    if {![file isfile $path] || [file size $path] == 0} {
        fail "$path not found or empty"
    }
}

# Read the corner's Liberty and the routed netlist
read_liberty $liberty
read_verilog $netlist
link_design secded_decoder
set unmapped {}
foreach instance [get_cells *] {
    if {[get_property $instance liberty_cell] in {"" NULL}} {
        lappend unmapped [get_full_name $instance]
    }
}
if {[llength $unmapped]} {
    fail "[llength $unmapped] instances have no cell in $liberty, first [lindex $unmapped 0]"
}

# Read the constraints and the extracted parasitics
read_sdc $sdc
set clocks [get_clocks *]
if {[llength $clocks] != 1} {
    fail "$sdc defines [llength $clocks] clocks, not one"
}
set period [get_property [lindex $clocks 0] period]
read_spef $spef

# Check that every driven net took its parasitics from the SPEF
# A pin that drives no net, such as an unused HI output of a tie cell, has nothing to annotate and is not counted.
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

# Report the worst setup path and its slack
report_checks -path_delay max -fields {slew cap} -digits 4
set slack [worst_slack -max]
if {![string is double -strict $slack] || abs($slack) >= 1e6} {
    fail "$corner gives no finite worst setup slack ($slack)"
}
puts [format "sta: %s worst setup slack %+.4f ns at a period of %.4f ns" $corner $slack $period]
if {$slack < 0} {
    fail "$corner misses the period of [format %.4f $period] ns by [format %.4f [expr {-$slack}]] ns"
}
if {$slack < $margin * $period} {
    fail "$corner leaves [format %.4f $slack] ns, less than the margin of [format %.4f [expr {$margin * $period}]] ns ([format %g [expr {$margin * 100}]]% of the period)"
}
