# GDS case: streams cut inside a record and before ENDLIB

namespace eval ::gds_cases {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable folder [file join $root build tests gds]
}
source [file join $::gds_cases::root pusheet gds.tcl]

namespace eval ::gds_cases::truncated {
    namespace path ::pusheet::gds

    # Cut 16 bytes, so the last XY loses its last 4 with ENDEL, ENDSTR and ENDLIB
    variable library [library truncated [dict create \
        leaf [list [rect 68 20 0 0 100 100]] \
        top [list [ref leaf 0 0] [rect 67 20 0 0 50 50]]]]
    write [file join $::gds_cases::folder truncated_whole.gds] $library
    puts "gds case: wrote build/tests/gds/truncated_whole.gds"
    write [file join $::gds_cases::folder truncated.gds] $library -truncate 16
    puts "gds case: wrote build/tests/gds/truncated.gds"
    write [file join $::gds_cases::folder truncated_endlib.gds] $library -truncate 4
    puts "gds case: wrote build/tests/gds/truncated_endlib.gds"
}
