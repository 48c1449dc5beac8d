# GDS case: an AREF turned by 45 degrees

namespace eval ::gds_cases {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable folder [file join $root build tests gds]
}
source [file join $::gds_cases::root pusheet gds.tcl]

namespace eval ::gds_cases::aref_angle {
    namespace path ::pusheet::gds

    variable library [library aref_angle [dict create \
        leaf [list [rect 68 20 0 0 100 100]] \
        top [list [aref leaf 0 0 2 200 2 200 -angle 45]]]]
    write [file join $::gds_cases::folder aref_angle.gds] $library
    puts "gds case: wrote build/tests/gds/aref_angle.gds"
}
