# GDS case: round trip of every element kind and the eight orientations

namespace eval ::gds_cases {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable folder [file join $root build tests gds]
}
source [file join $::gds_cases::root pusheet gds.tcl]

namespace eval ::gds_cases::roundtrip {
    namespace path ::pusheet::gds

    # Place an L on met1 in each orientation, reflected ones last
    set top {}
    for {set index 0} {$index < 8} {incr index} {
        lappend top [ref mark [expr {1000 * $index}] 2000 -reflect [expr {$index >= 4}] -angle [expr {$index % 4 * 90}]]
    }

    # Nest one rotation in a reflection, then add two arrays and the leaf
    lappend top [ref pair 5000 0 -reflect 1]
    lappend top [aref mark 0 4000 3 100 2 200]
    lappend top [aref mark 0 6000 2 100 1 50 -angle 90]
    lappend top [ref leaf 0 8000]

    set leaf [list \
        [rect 66 20 0 0 400 200] \
        [rect 65 20 0 300 400 500] \
        [rect 67 20 500 0 700 200] \
        [box 235 4 0 0 460 2720] \
        [path 68 20 140 {0 0 300 0 300 200}] \
        [path 67 20 170 {0 400 0 600 200 600} 2] \
        [dict replace [path 66 20 150 {1000 0 1000 300} 4] bgnextn 20 endextn 40] \
        [label 67 5 100 100 A -mag 0.1 -angle 90 -presentation 5] \
        [label 68 5 300 100 Y -mag 0.17] \
        [label 83 44 0 0 leaf] \
        [label 68 5 50 50 Z -reflect 1 -angle 180]]

    variable library [library roundtrip [dict create \
        mark [list [polygon 68 20 {0 0 30 0 30 10 10 10 10 20 0 20}]] \
        pair [list [ref mark 100 0 -angle 90]] \
        leaf $leaf \
        top $top]]
    write [file join $::gds_cases::folder roundtrip.gds] $library
    puts "gds case: wrote build/tests/gds/roundtrip.gds"
}
