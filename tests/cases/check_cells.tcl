# Check case: cells just past and just inside each audit check's limit

namespace eval ::check_cases {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable folder [file join $root build tests checks]
}
source [file join $::check_cases::root pusheet gds.tcl]

namespace eval ::check_cases::cells {
    namespace path ::pusheet::gds

    # Put a met1 square of the mcon size (170 nm) over an mcon, exactly or one grid step off
    set covered [list [rect 68 20 0 0 170 170] [rect 67 44 0 0 170 170]]
    set shifted [list [rect 68 20 0 0 170 170] [rect 67 44 5 0 175 170]]
    set missing [list [rect 68 20 0 0 170 170]]
    set larger [list [rect 68 20 0 0 175 175]]
    set pad [list [rect 68 20 -30 -30 200 200] [rect 67 44 0 0 170 170] [rect 68 20 400 0 570 170] [rect 67 44 400 0 570 170]]

    # Put shapes on mask-level pairs and on plain drawn pairs
    set mask_layer [list [rect 36 0 0 0 500 500] [rect 68 20 0 0 500 500]]
    set mask_fill [list [rect 36 28 0 0 500 500] [rect 68 20 0 0 500 500]]
    set drawn [list [rect 68 20 0 0 500 500] [rect 67 20 0 0 500 500] [label 67 5 100 100 A -mag 0.1]]

    # Put shapes on a pair the map holds and on one it does not
    set held [list [rect 235 0 0 0 500 500]]
    set unheld [list [rect 235 1 0 0 500 500]]

    variable library [library check_cells [dict create \
        covered $covered shifted $shifted missing $missing larger $larger pad $pad \
        mask_layer $mask_layer mask_fill $mask_fill drawn $drawn held $held unheld $unheld]]
}

file mkdir $::check_cases::folder
set path [file join $::check_cases::folder check_cells.gds]
::pusheet::gds::write $path $::check_cases::cells::library
puts "check case: wrote $path"
