# GDS case: labels with the magnifications of the PDK's HD labels

namespace eval ::gds_cases {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable folder [file join $root build tests gds]
}
source [file join $::gds_cases::root pusheet gds.tcl]

namespace eval ::gds_cases::labels {
    namespace path ::pusheet::gds

    variable library [library labels [dict create labels [list \
        [rect 67 20 0 0 170 500] \
        [label 67 5 85 250 A -mag 0.1] \
        [label 67 5 85 100 B -mag 0.17 -angle 90] \
        [label 83 44 0 0 labels -mag 0.1 -angle 90 -presentation 5]]]]
    write [file join $::gds_cases::folder labels.gds] $library
    puts "gds case: wrote build/tests/gds/labels.gds"
}
