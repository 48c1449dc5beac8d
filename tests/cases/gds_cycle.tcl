# GDS case: two structures that place each other

namespace eval ::gds_cases {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable folder [file join $root build tests gds]
}
source [file join $::gds_cases::root pusheet gds.tcl]

namespace eval ::gds_cases::cycle {
    namespace path ::pusheet::gds

    variable library [library cycle [dict create \
        a [list [rect 68 20 0 0 100 100] [ref b 200 0]] \
        b [list [rect 67 20 0 0 50 50] [ref a 0 200]]]]
    write [file join $::gds_cases::folder cycle.gds] $library
    puts "gds case: wrote build/tests/gds/cycle.gds"
}
