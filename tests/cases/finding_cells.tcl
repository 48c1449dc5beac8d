# Finding case: cells whose findings must be true of the layout as written, each beside its just-inside partner

namespace eval ::finding_cases {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable folder [file join $root build tests findings]
}
source [file join $::finding_cases::root pusheet gds.tcl]
source [file join $::finding_cases::root pusheet lef.tcl]

namespace eval ::finding_cases::cells {
    namespace path ::pusheet::gds

    # Draw a three-site cell on the 3.33 um row: outline, rails and nwell
    set frame [rect 235 4 0 0 1440 3330]
    set rails [list [rect 68 20 0 -240 1440 240] [rect 68 16 0 -240 1440 240] [label 68 5 720 0 VGND] \
        [rect 68 20 0 3090 1440 3570] [rect 68 16 0 3090 1440 3570] [label 68 5 720 3330 VPWR]]
    set well [rect 64 20 -190 1665 1630 3520]
    set row [list $frame {*}$rails $well]

    # Give it well pins astride the edges, as the PDK's HD cells draw them
    set well_pins [list [rect 122 16 145 -85 315 85] [label 64 59 230 0 VNB] \
        [rect 64 16 145 3245 315 3415] [label 64 5 230 3330 VPB]]
    variable cells {}
    foreach name {well_pin_shape well_film well_pin_short well_past_film well_nwell_past} {
        dict set cells $name [list {*}$row {*}$well_pins]
    }

    # Draw a two-row cell whose 235/4 is one row, with a VNB label in the upper row's substrate
    proc tall {boundary_top area_top} {
        set shapes [list [rect 235 4 0 0 1440 $boundary_top] [rect 81 4 0 0 1440 $area_top] \
            [rect 68 20 0 -240 1440 240] [rect 68 16 0 -240 1440 240] [label 68 5 720 0 VGND] \
            [rect 64 20 -190 1665 1630 5000] \
            [rect 122 16 145 6400 315 6570] [label 64 59 230 6500 VNB]]
        return $shapes
    }
    dict set cells outline_tall [tall 3330 6660]
    dict set cells outline_short [tall 6660 3330]
    dict set cells outline_agree [list {*}$row [rect 81 4 0 0 1440 3330]]
    dict set cells outline_area_off [list {*}$row [rect 81 4 0 0 1440 3335]]
    dict set cells outline_no_area $row
    dict set cells outline_area_only [list {*}[lrange $row 1 end] [rect 81 4 0 0 1440 3330] {*}$well_pins]
    dict set cells outline_area_only_off [list {*}[lrange $row 1 end] [rect 81 4 0 0 1440 3335] {*}$well_pins]
    dict set cells outline_none [list {*}[lrange $row 1 end] {*}$well_pins]

    # Stack pin A from met1 to met5 through via, via2, via3 and via4
    set stack [list [rect 68 20 620 1400 820 1600] [rect 68 16 620 1400 820 1600] [label 68 5 720 1500 A] \
        [rect 68 44 645 1425 795 1575] [rect 69 20 600 1380 840 1620] \
        [rect 69 44 645 1425 795 1575] [rect 70 20 580 1360 860 1640] \
        [rect 70 44 620 1400 820 1600] [rect 71 20 500 1280 940 1720] \
        [rect 71 44 620 1400 820 1600] [rect 72 20 400 1200 1040 1800]]
    dict set cells net_stack [list {*}$row {*}$stack]
    dict set cells net_stack_short [list {*}$row {*}$stack]
    dict set cells net_no_via4 [list {*}$row {*}[lsearch -all -inline -not -exact $stack [rect 71 44 620 1400 820 1600]]]

    # Run met5 on past a met5 short, which Magic extracts as a resistor between two nets
    set past_short [list {*}$row {*}[lrange $stack 0 end-1] [rect 72 20 400 1200 1300 1800] [rect 72 15 1040 1200 1100 1800]]
    dict set cells net_short $past_short
    dict set cells net_short_joined $past_short

    # Place a leaf with its own pin HI, in a cell whose own pin is A
    dict set cells child_leaf [list [rect 67 20 0 0 200 300] [rect 67 16 0 0 200 300] [label 67 5 100 150 HI]]
    set pin_a [list [rect 67 20 100 400 300 900] [rect 67 16 100 400 300 900] [label 67 5 200 650 A]]
    dict set cells child_parent [list {*}$row {*}$pin_a [ref child_leaf 800 1000]]
    dict set cells child_own_label [list {*}$row {*}$pin_a [ref child_leaf 800 1000] [label 67 5 900 1150 HI]]

    # Put pin A's label on its pin shape, beside it on the same li1, and off the li1
    proc pin_with_label {x} {
        return [list [rect 67 20 100 400 500 1400] [rect 67 16 300 400 500 1400] [label 67 5 $x 650 A]]
    }
    dict set cells label_on_pin [list {*}$row {*}[pin_with_label 400]]
    dict set cells label_beside_pin [list {*}$row {*}[pin_with_label 200]]
    dict set cells label_off_conductor [list {*}$row {*}[pin_with_label 600]]

    # Draw pin B on met1, which the LEF leaves out, obstructed or bare
    set pin_b [list [rect 68 20 600 1000 800 1300] [rect 68 16 600 1000 800 1300] [label 68 5 700 1150 B]]
    dict set cells obs_pin_missing [list {*}$row {*}$pin_b]
    dict set cells obs_pin_missing_bare [list {*}$row {*}$pin_b]

    # Draw pins A and Y on li1, each with a pin shape in its lower half, inner li1 between them,
    # and a second li1 island of A joined to the first through mcon and met1
    proc two_pins {label_a {label_vgnd {720 0}}} {
        variable row
        return [list {*}[lreplace $row 3 3 [label 68 5 {*}$label_vgnd VGND]] \
            [rect 67 20 100 400 300 1400] [rect 67 16 100 400 300 900] [label 67 5 {*}$label_a A] \
            [rect 67 20 1100 400 1300 1400] [rect 67 16 1100 400 1300 900] [label 67 5 1200 650 Y] \
            [rect 67 20 600 400 800 1400] \
            [rect 67 20 100 1800 300 2400] [rect 67 44 115 1215 285 1385] [rect 67 44 115 1815 285 1985] \
            [rect 68 20 100 1200 300 2000]]
    }
    dict set cells label_two_pins [two_pins {200 650}]
    dict set cells label_moved_own [two_pins {200 1200}]
    dict set cells label_moved_joined [two_pins {200 2100}]
    dict set cells label_moved_other [two_pins {1200 1200}]
    dict set cells label_moved_inner [two_pins {700 900}]
    dict set cells label_on_rail_shape [two_pins {200 650} {300 3330}]

    # Draw pin A on li1 beside inner li1 that only OBS can keep a router off
    set obs_cell [list {*}$row [rect 67 20 100 400 300 1400] [rect 67 16 100 400 300 900] [label 67 5 200 650 A] \
        [rect 67 20 600 1000 800 1300]]
    foreach name {obs_li1_equal obs_li1_short obs_li1_missing obs_li1_past obs_li1_over_pin obs_li1_pieces
            pin_part_obs pin_part_open pin_shape_obs pin_all_obs} {
        dict set cells $name $obs_cell
    }

    variable library [library finding_cells $cells]
}

file mkdir $::finding_cases::folder
set path [file join $::finding_cases::folder finding_cells.gds]
::pusheet::gds::write $path $::finding_cases::cells::library
puts "finding case: wrote $path"

# Write the abstracts, each just past or just inside one limit
namespace eval ::finding_cases::abstracts {
    set rails [dict create VGND {use GROUND layers {met1 {{0 -0.24 1.44 0.24}}}} \
        VPWR {use POWER layers {met1 {{0 3.09 1.44 3.57}}}}]
    set vnb_pin {0.145 -0.085 0.315 0.085}
    set vpb_pin {0.145 3.245 0.315 3.415}
    proc wells {vnb vpb} {
        return [dict create VNB [dict create use GROUND layers [dict create pwell $vnb]] \
            VPB [dict create use POWER layers [dict create nwell $vpb]]]
    }
    proc macro {pins {obs {}} {size {1.44 3.33}}} {
        variable rails
        return [dict create size $size pins [dict merge $rails $pins] obs $obs]
    }

    set macros {}
    dict set macros well_pin_shape [macro [wells [list $vnb_pin] [list $vpb_pin]]]
    dict set macros well_film [macro [wells [list {0 0 1.44 1.665} $vnb_pin] {{-0.19 1.665 1.63 3.52}}]]
    dict set macros well_pin_short [macro [wells {{0.145 -0.085 0.31 0.085}} [list $vpb_pin]]]
    dict set macros well_past_film [macro [wells [list {0 0 1.44 1.67} $vnb_pin] [list $vpb_pin]]]
    dict set macros well_nwell_past [macro [wells [list $vnb_pin] {{-0.19 1.665 1.635 3.52}}]]

    dict set macros outline_tall [macro {} {} {1.44 6.66}]
    dict set macros outline_short [macro {} {} {1.44 3.33}]
    foreach name {outline_agree outline_area_off outline_area_only outline_area_only_off} {
        dict set macros $name [macro {}]
    }
    dict set macros outline_no_area [macro {} {} {1.44 3.335}]

    set stack {met1 {{0.62 1.4 0.82 1.6}} met2 {{0.6 1.38 0.84 1.62}} met3 {{0.58 1.36 0.86 1.64}}
        met4 {{0.5 1.28 0.94 1.72}} met5 {{0.4 1.2 1.04 1.8}}}
    dict set macros net_stack [macro [dict create A [dict create use SIGNAL layers $stack]]]
    dict set macros net_stack_short [macro [dict create A [dict create use SIGNAL layers \
        [dict replace $stack met5 {{0.4 1.2 1.035 1.8}}]]]]
    dict set macros net_no_via4 [macro [dict create A [dict create use SIGNAL layers $stack]]]
    dict set macros net_short [macro [dict create A [dict create use SIGNAL layers $stack]]]
    dict set macros net_short_joined [macro [dict create A [dict create use SIGNAL layers \
        [dict replace $stack met5 {{0.4 1.2 1.3 1.8}}]]]]

    # Obstruct the leaf's li1, which is no pin of the cell that places it
    set pin_a {A {use SIGNAL layers {li1 {{0.1 0.4 0.3 0.9}}}}}
    dict set macros child_parent [macro $pin_a {li1 {{0.8 1.0 1.0 1.3}}}]
    dict set macros child_own_label [macro $pin_a {li1 {{0.8 1.0 1.0 1.3}}}]

    set pin_a {A {use SIGNAL layers {li1 {{0.1 0.4 0.5 1.4}}}}}
    foreach name {label_on_pin label_beside_pin label_off_conductor} {
        dict set macros $name [macro $pin_a]
    }

    dict set macros obs_pin_missing [macro {} {met1 {{0.6 1.0 0.8 1.3}}}]
    dict set macros obs_pin_missing_bare [macro {}]

    # Obstruct the inner li1 exactly, one grid step short, not at all, one step past, and over pin A as well
    set pin_a {A {use SIGNAL layers {li1 {{0.1 0.4 0.3 1.4}}}}}
    set inner {0.6 1.0 0.8 1.3}
    dict set macros obs_li1_equal [macro $pin_a [list li1 [list $inner]]]
    dict set macros obs_li1_short [macro $pin_a {li1 {{0.6 1.0 0.8 1.295}}}]
    dict set macros obs_li1_missing [macro $pin_a]
    dict set macros obs_li1_past [macro $pin_a {li1 {{0.6 1.0 0.8 1.305}}}]
    dict set macros obs_li1_over_pin [macro $pin_a [list li1 [list $inner {0.1 0.4 0.3 1.4}]]]
    dict set macros obs_li1_pieces [macro $pin_a {li1 {{0.6 1.0 0.8 1.15} {0.6 1.15 0.8 1.3}}}]

    # Give pin A its lower half, with the upper half obstructed or left open, or its upper half with the lower obstructed
    set lower {A {use SIGNAL layers {li1 {{0.1 0.4 0.3 0.9}}}}}
    dict set macros pin_part_obs [macro $lower [list li1 [list $inner {0.1 0.9 0.3 1.4}]]]
    dict set macros pin_part_open [macro $lower [list li1 [list $inner]]]
    dict set macros pin_shape_obs [macro {A {use SIGNAL layers {li1 {{0.1 0.9 0.3 1.4}}}}} [list li1 [list $inner {0.1 0.4 0.3 0.9}]]]

    # Give pin A no shape at all, with all of its li1 obstructed
    dict set macros pin_all_obs [macro {A {use SIGNAL layers {}}} [list li1 [list $inner {0.1 0.4 0.3 1.4}]]]
}
set path [file join $::finding_cases::folder finding_cells.lef]
set handle [open $path w]
puts -nonewline $handle [::pusheet::lef::text $::finding_cases::abstracts::macros]
close $handle
puts "finding case: wrote $path"
