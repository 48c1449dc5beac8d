# GDS case: a path with round ends

namespace eval ::gds_cases {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable folder [file join $root build tests gds]
}
source [file join $::gds_cases::root pusheet gds.tcl]

namespace eval ::gds_cases::round_path {
    namespace path ::pusheet::gds

    variable library [library round_path [dict create top [list \
        [rect 67 20 0 0 50 50] \
        [path 68 20 140 {0 0 300 0} 1]]]]
    write [file join $::gds_cases::folder round_path.gds] $library
    puts "gds case: wrote build/tests/gds/round_path.gds"
}
