# mask_fill_shape is a deliberate test bug. It damages a copy of the project's build so
# that the QA kit's mask check must catch it: a 36/28 rectangle is added to
# xor2_1's GDS.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root pusheet gds.tcl]
set path [file join $root build gds xor2_1.gds]
set library [::pusheet::gds::read $path]

# Add the rectangle inside the cell
set elements [dict get $library cells xor2_1]
lappend elements [::pusheet::gds::rect 36 28 1000 1000 1500 1500]
dict set library cells xor2_1 $elements
::pusheet::gds::write $path $library
puts "mask_fill_shape: added a 36/28 rectangle to xor2_1"
