# GDS case: a boundary without ENDEL

namespace eval ::gds_cases {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable folder [file join $root build tests gds]
}
source [file join $::gds_cases::root pusheet gds.tcl]

namespace eval ::gds_cases::missing_endel {
    namespace path ::pusheet::gds

    variable library [library missing_endel [dict create top [list \
        [raw {{BOUNDARY} {LAYER 68} {DATATYPE 20} {XY {0 0 100 0 100 100 0 100 0 0}}}] \
        [rect 67 20 0 0 50 50]]]]
    write [file join $::gds_cases::folder missing_endel.gds] $library
    puts "gds case: wrote build/tests/gds/missing_endel.gds"
}
