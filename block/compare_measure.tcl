# Cells, area and power of a routed block for the study

package require json

# Stop with a message
proc fail {message} {
    puts stderr "compare_measure: $message"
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

# Return the design's power as internal, switching, leakage and total in W
proc design_power {} {
    sta::redirect_string_begin
    report_power -format json -digits 6
    set text [sta::redirect_string_end]
    if {[catch {json::json2dict $text} power] || ![dict exists $power Total]} {
        fail "report_power gave no total: $text"
    }
    return [lmap part {internal switching leakage total} {dict get $power Total $part}]
}

set odb [setting COMPARE_ODB]
set liberty [setting COMPARE_LIBERTY]
set sdc [setting COMPARE_SDC]
set spef [setting COMPARE_SPEF]
set vcd [setting COMPARE_VCD]
set scope [setting COMPARE_SCOPE]
foreach path [list $odb $liberty $sdc $spef $vcd] {
    if {![file isfile $path] || [file size $path] == 0} {
        fail "$path not found or empty"
    }
}

# Read the routed block
read_db $odb
read_liberty $liberty
read_sdc $sdc
read_spef $spef
set block [ord::get_db_block]
set unit [$block getDbUnitsPerMicron]

# Count the instances of each master with its LEF and Liberty areas
set masters {}
foreach instance [$block getInsts] {
    dict incr masters [[$instance getMaster] getName]
}
foreach name [lsort [dict keys $masters]] {
    set master [[ord::get_db] findMaster $name]
    set width [expr {[$master getWidth] / double($unit)}]
    set height [expr {[$master getHeight] / double($unit)}]
    set cells [get_lib_cells -quiet */$name]
    set area none
    if {[llength $cells] == 1} {
        set area [get_property $cells area]
    }
    puts [format "measure: master %s %s %d %.4f %.4f %s" $name [$master getType] [dict get $masters $name] $width $height $area]
}

# Give the core and OpenROAD's own reading of the design area
set core [$block getCoreArea]
puts [format "measure: core %.4f %.4f %.4f %.4f" {*}[lmap value [list [$core xMin] [$core yMin] [$core xMax] [$core yMax]] {expr {$value / double($unit)}}]]
sta::redirect_string_begin
report_design_area
puts "measure: design_area [string trim [sta::redirect_string_end]]"

# Report the power with the default activities, then with the testbench's
puts "measure: power vectorless [design_power]"
sta::redirect_string_begin
read_vcd -scope $scope $vcd
set annotated [string trim [sta::redirect_string_end]]
if {![regexp {^Annotated (\d+) pin activities\.$} $annotated -> count] || $count == 0} {
    fail "read_vcd annotated no pin from $vcd under $scope: $annotated"
}
puts "measure: annotated $count"
puts "measure: power vcd [design_power]"

# List the load that each instance output drives, for the hand calculation of switching power
set scene [sta::cmd_scene]
foreach instance [get_cells *] {
    foreach pin [get_pins -quiet -of_objects $instance -filter "direction == output"] {
        set net [$pin net]
        if {$net eq "NULL"} {
            continue
        }
        puts [format "measure: load %s %.6e" [get_full_name $pin] [$net capacitance $scene max]]
    }
}
puts "measure: done"
