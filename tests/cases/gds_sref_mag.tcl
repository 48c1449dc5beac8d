# GDS case: an SREF with magnification 2

namespace eval ::gds_cases {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable folder [file join $root build tests gds]
}
source [file join $::gds_cases::root pusheet gds.tcl]

namespace eval ::gds_cases::sref_mag {
    namespace path ::pusheet::gds

    variable library [library sref_mag [dict create \
        leaf [list [rect 68 20 0 0 100 100]] \
        top [list [rect 67 20 0 0 50 50] [ref leaf 200 0 -mag 2]]]]
    write [file join $::gds_cases::folder sref_mag.gds] $library
    puts "gds case: wrote build/tests/gds/sref_mag.gds"
}
