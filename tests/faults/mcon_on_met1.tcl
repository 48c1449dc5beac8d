# mcon_on_met1 is a deliberate test bug. It damages a copy of the project's
# build so that the QA kit's cut_on_metal check must catch it: one mcon (67/44)
# element of inv_1's GDS is rewritten as a met1 (68/20) element of the same size.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root pusheet gds.tcl]
set path [file join $root build gds inv_1.gds]
set library [::pusheet::gds::read $path]

# Rewrite the first mcon of the cell as met1
set elements [dict get $library cells inv_1]
set index [lsearch -exact -index 0 [lmap element $elements {
    list [expr {[dict get $element kind] eq "boundary" && [dict get $element layer] == 67 && [dict get $element datatype] == 44}]
}] 1]
if {$index < 0} {
    error "mcon_on_met1: inv_1 has no 67/44 boundary"
}
lset elements $index [dict replace [lindex $elements $index] layer 68 datatype 20]
dict set library cells inv_1 $elements
::pusheet::gds::write $path $library
puts "mcon_on_met1: rewrote element $index of inv_1 as 68/20"
