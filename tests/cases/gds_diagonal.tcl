# GDS case: a boundary, a path and a box with a diagonal edge

namespace eval ::gds_cases {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable folder [file join $root build tests gds]
}
source [file join $::gds_cases::root pusheet gds.tcl]

namespace eval ::gds_cases::diagonal {
    namespace path ::pusheet::gds

    # Write each shape as given, the writer does not check edges
    foreach {name element} [list \
        boundary [polygon 68 20 {0 0 100 0 150 50 0 50}] \
        path [path 68 20 140 {0 0 100 0 200 100}] \
        box [dict create kind box layer 235 datatype 4 xy {0 0 100 0 120 50 0 50 0 0}]] {
        write [file join $::gds_cases::folder diagonal_$name.gds] \
            [library diagonal [dict create top [list [rect 67 20 0 0 50 50] $element]]]
        puts "gds case: wrote build/tests/gds/diagonal_$name.gds"
    }
}
