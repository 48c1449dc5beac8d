# Internal energy of one inverter as OpenSTA takes it from a Liberty

package require json

# Stop with a message
proc fail {message} {
    puts stderr "compare_energy: $message"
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
set slew [setting COMPARE_SLEW]
set load [setting COMPARE_LOAD]
foreach path [list $liberty $netlist] {
    if {![file isfile $path] || [file size $path] == 0} {
        fail "$path not found or empty"
    }
}

# Drive the inverter's input with the slew and load its output
read_liberty $liberty
read_verilog $netlist
link_design inverter
if {[llength [get_cells *]] != 1} {
    fail "$netlist holds [llength [get_cells *]] cells, not one"
}
create_clock -name activity -period 10
set_input_transition $slew [all_inputs]
set_load $load [all_outputs]
set_power_activity -input_ports [all_inputs] -density 0.1 -duty 0.5

# Take the energy of one output transition as the internal power over the switching power times half C·V²
# The output toggles with the input, so the ratio of the two powers holds whatever unit the activity takes.
sta::redirect_string_begin
report_power -format json -digits 6
set text [sta::redirect_string_end]
if {[catch {json::json2dict $text} power] || ![dict exists $power Total internal]} {
    fail "report_power gave no total: $text"
}
set internal [dict get $power Total internal]
set switching [dict get $power Total switching]
if {$switching <= 0} {
    fail "the inverter's output does not switch"
}
puts [format "compare_energy: ratio %.6e" [expr {$internal / $switching}]]
