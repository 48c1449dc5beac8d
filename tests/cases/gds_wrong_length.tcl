# GDS case: a LAYER record of the wrong length

namespace eval ::gds_cases {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable folder [file join $root build tests gds]
}
source [file join $::gds_cases::root pusheet gds.tcl]

namespace eval ::gds_cases::wrong_length {
    namespace path ::pusheet::gds

    variable library [library wrong_length [dict create top [list \
        [rect 67 20 0 0 50 50] \
        [raw {{BOUNDARY} {LAYER {68 20}} {DATATYPE 20} {XY {0 0 100 0 100 100 0 100 0 0}} {ENDEL}}]]]]
    write [file join $::gds_cases::folder wrong_length.gds] $library
    puts "gds case: wrote build/tests/gds/wrong_length.gds"
}
