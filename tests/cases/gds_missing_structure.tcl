# GDS case: a reference to a structure that is not in the file

namespace eval ::gds_cases {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable folder [file join $root build tests gds]
}
source [file join $::gds_cases::root pusheet gds.tcl]

namespace eval ::gds_cases::missing_structure {
    namespace path ::pusheet::gds

    variable library [library missing_structure [dict create \
        leaf [list [rect 68 20 0 0 100 100]] \
        top [list [ref leaf 0 0] [ref ghost 500 0]]]]
    write [file join $::gds_cases::folder missing_structure.gds] $library
    puts "gds case: wrote build/tests/gds/missing_structure.gds"
}
