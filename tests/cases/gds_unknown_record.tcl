# GDS case: an unknown record type between two elements

namespace eval ::gds_cases {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable folder [file join $root build tests gds]
}
source [file join $::gds_cases::root pusheet gds.tcl]

namespace eval ::gds_cases::unknown_record {
    namespace path ::pusheet::gds

    variable library [library unknown_record [dict create top [list \
        [rect 68 20 0 0 100 100] \
        [raw {{0x3e02 7}}] \
        [rect 67 20 0 0 50 50]]]]
    write [file join $::gds_cases::folder unknown_record.gds] $library
    puts "gds case: wrote build/tests/gds/unknown_record.gds"
}
