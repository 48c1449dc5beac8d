# mask_layer_shape and mask_fill_shape are deliberate test bugs. This script
# damages a copy of the project's build so that the QA kit's mask check must
# catch it: a cmm1 rectangle of the given datatype (0 for cmm1.mask, 28 for
# cmm1.fill) is added to xor2_1's GDS.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root pusheet gds.tcl]
if {[llength $argv] != 1 || [lindex $argv 0] ni {0 28}} {
    error "usage: tclsh tests/faults/mask_shape.tcl 0|28"
}
set datatype [lindex $argv 0]
set path [file join $root build gds xor2_1.gds]
set library [::pusheet::gds::read $path]

# Add the rectangle inside the cell
set elements [dict get $library cells xor2_1]
lappend elements [::pusheet::gds::rect 36 $datatype 1000 1000 1500 1500]
dict set library cells xor2_1 $elements
::pusheet::gds::write $path $library
puts "mask_shape: added a 36/$datatype rectangle to xor2_1"
