# GDS case: a NODE element

namespace eval ::gds_cases {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable folder [file join $root build tests gds]
}
source [file join $::gds_cases::root pusheet gds.tcl]

namespace eval ::gds_cases::node {
    namespace path ::pusheet::gds

    # Give NODETYPE by its code, the writer names only the records the reader accepts
    variable library [library node [dict create top [list \
        [rect 68 20 0 0 100 100] \
        [raw {{NODE} {LAYER 68} {0x2a02 0} {XY {0 0}} {ENDEL}}]]]]
    write [file join $::gds_cases::folder node.gds] $library
    puts "gds case: wrote build/tests/gds/node.gds"
}
