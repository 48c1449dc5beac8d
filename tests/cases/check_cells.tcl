# Check case: cells just past and just inside each audit check's limit

namespace eval ::check_cases {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable folder [file join $root build tests checks]
}
source [file join $::check_cases::root pusheet gds.tcl]

namespace eval ::check_cases::cells {
    namespace path ::pusheet::gds

    # Put a met1 square of the mcon size (170 nm) over an mcon, exactly or one grid step off
    set covered [list [rect 68 20 0 0 170 170] [rect 67 44 0 0 170 170]]
    set shifted [list [rect 68 20 0 0 170 170] [rect 67 44 5 0 175 170]]
    set missing [list [rect 68 20 0 0 170 170]]
    set larger [list [rect 68 20 0 0 175 175]]
    set pad [list [rect 68 20 -30 -30 200 200] [rect 67 44 0 0 170 170] [rect 68 20 400 0 570 170] [rect 67 44 400 0 570 170]]

    # Write the square in pieces inside a rail, with and without an mcon under it
    set rail [rect 68 20 0 -240 1440 240]
    set side [list [rect 68 20 155 -85 240 85] [rect 68 20 240 -85 325 85]]
    set stacked [list [rect 68 20 155 -85 325 0] [rect 68 20 155 0 325 85]]
    set halves_side [list $rail {*}$side]
    set halves_stacked [list $rail {*}$stacked]
    set halves_side_covered [list $rail {*}$side [rect 67 44 155 -85 325 85]]
    set halves_stacked_covered [list $rail {*}$stacked [rect 67 44 155 -85 325 85]]
    set halves_larger [list $rail [rect 68 20 155 -85 240 90] [rect 68 20 240 -85 330 90]]
    set halves_overlap [list $rail [rect 68 20 155 -85 250 85] [rect 68 20 230 -85 325 85]]
    set halves_cut_pieces [list $rail {*}$side [rect 67 44 155 -85 240 85] [rect 67 44 240 -85 325 85]]

    # Write the square as one boundary with a fifth vertex, or a repeated one
    set collinear [list [polygon 68 20 {425 1210 510 1210 595 1210 595 1380 425 1380}]]
    set collinear_covered [list {*}$collinear [rect 67 44 425 1210 595 1380]]
    set collinear_larger [list [polygon 68 20 {425 1210 510 1210 600 1210 600 1385 425 1385}]]
    set repeated [list [polygon 68 20 {425 1210 595 1210 595 1210 595 1380 425 1380}]]
    set square_path [list [path 68 20 170 {425 1295 595 1295}]]

    # Lay a strap over existing met1, which is no square
    set strap [list $rail [rect 68 20 155 -85 325 400] [rect 67 44 155 -85 325 85]]

    # Put shapes on mask-level pairs and on plain drawn pairs
    set mask_layer [list [rect 36 0 0 0 500 500] [rect 68 20 0 0 500 500]]
    set mask_fill [list [rect 36 28 0 0 500 500] [rect 68 20 0 0 500 500]]
    set drawn [list [rect 68 20 0 0 500 500] [rect 67 20 0 0 500 500] [label 67 5 100 100 A -mag 0.1]]

    # Put labels on the edge of their film and one unit off it
    set frame [rect 235 4 0 0 1440 3330]
    set well [rect 64 20 -190 1665 1630 3520]
    set label_edge [list $frame [rect 67 20 100 400 300 900] [label 67 5 300 900 A]]
    set label_off [list $frame [rect 67 20 100 400 300 900] [label 67 5 301 900 A]]
    set label_gap [list $frame [rect 67 20 100 400 300 900] [rect 67 20 301 400 500 900] [label 67 5 300 600 A]]
    set label_substrate [list $frame $well [label 64 59 240 1665 VNB] [label 64 5 240 1665 VPB]]
    set label_substrate_off [list $frame $well [label 64 59 240 1666 VNB]]
    set label_no_frame [list $well [label 64 59 240 240 VNB]]
    set label_outside_frame [list $frame $well [label 64 59 240 -1 VNB]]
    set label_on_pin [list $frame [rect 67 16 100 400 300 900] [label 67 5 200 600 A]]

    # Put pins exactly on their drawing and one unit past it
    set pin_edge [list $frame [rect 67 20 100 400 300 900] [rect 67 16 100 400 300 900]]
    set pin_past [list $frame [rect 67 20 100 400 300 900] [rect 67 16 100 400 301 900]]
    set pin_pieces [list $frame [rect 67 20 100 400 300 650] [rect 67 20 100 650 300 900] [rect 67 16 100 400 300 900]]
    set pin_nwell [list $frame $well [rect 64 16 0 2850 480 3330] [rect 122 16 0 0 480 480]]
    set pin_pwell_over_nwell [list $frame $well [rect 122 16 0 1600 480 2080]]
    set pin_pwell_at_edge [list $frame $well [rect 122 16 0 1185 480 1665]]
    set pin_pwell_below_frame [list $frame $well [rect 122 16 0 -1 480 480]]
    set pin_nwell_past [list $frame $well [rect 64 16 0 2850 480 3521]]
    set pin_met1_on_li1 [list $frame [rect 67 20 100 400 300 900] [rect 68 16 100 400 300 900]]

    # Draw a small cell whose pin A is three touching li1 boxes and whose inner met1 is an obstruction
    set lef_cell [list $frame \
        [rect 67 20 100 400 300 600] [rect 67 20 100 600 300 800] [rect 67 20 100 800 300 900] \
        [rect 67 16 100 400 300 900] [label 67 5 200 650 A] \
        [rect 68 20 0 -240 1440 240] [rect 68 16 0 -240 1440 240] [label 68 5 720 0 VGND] \
        [rect 68 20 600 1000 800 1300]]
    set lef_clean $lef_cell
    set lef_pin_short $lef_cell
    set lef_pin_shape_outside [list {*}$lef_cell [rect 67 20 100 900 300 1000] [rect 67 16 100 900 300 1000]]
    set lef_obs_short $lef_cell
    set lef_blockage [list {*}$lef_cell [rect 68 10 1000 1500 1200 1700]]
    set lef_blockage_covered $lef_blockage
    set lef_no_label $lef_cell
    set lef_no_label_gds [list {*}$lef_cell [rect 67 20 500 400 700 900] [rect 67 16 500 400 700 900] [label 67 5 600 650 B]]
    set lef_size $lef_cell

    # Put shapes on a pair the map holds and on one it does not
    set held [list [rect 235 0 0 0 500 500]]
    set unheld [list [rect 235 1 0 0 500 500]]

    variable library [library check_cells [dict create \
        covered $covered shifted $shifted missing $missing larger $larger pad $pad \
        halves_side $halves_side halves_stacked $halves_stacked halves_side_covered $halves_side_covered \
        halves_stacked_covered $halves_stacked_covered halves_larger $halves_larger \
        halves_overlap $halves_overlap halves_cut_pieces $halves_cut_pieces \
        collinear $collinear collinear_covered $collinear_covered collinear_larger $collinear_larger \
        repeated $repeated square_path $square_path strap $strap \
        label_edge $label_edge label_off $label_off label_gap $label_gap label_substrate $label_substrate \
        label_substrate_off $label_substrate_off label_no_frame $label_no_frame \
        label_outside_frame $label_outside_frame label_on_pin $label_on_pin \
        pin_edge $pin_edge pin_past $pin_past pin_pieces $pin_pieces pin_nwell $pin_nwell \
        pin_pwell_over_nwell $pin_pwell_over_nwell pin_pwell_at_edge $pin_pwell_at_edge \
        pin_pwell_below_frame $pin_pwell_below_frame pin_nwell_past $pin_nwell_past \
        pin_met1_on_li1 $pin_met1_on_li1 \
        lef_clean $lef_clean lef_pin_short $lef_pin_short lef_pin_shape_outside $lef_pin_shape_outside \
        lef_obs_short $lef_obs_short lef_blockage $lef_blockage lef_blockage_covered $lef_blockage_covered \
        lef_no_label $lef_no_label lef_no_label_gds $lef_no_label_gds lef_size $lef_size \
        mask_layer $mask_layer mask_fill $mask_fill drawn $drawn held $held unheld $unheld]]
}

file mkdir $::check_cases::folder
set path [file join $::check_cases::folder check_cells.gds]
::pusheet::gds::write $path $::check_cases::cells::library
puts "check case: wrote $path"

# Write the abstracts of the LEF cases, each just past or just inside one limit
proc ::check_cases::macro {name pins obs {size "1.440 BY 3.330"}} {
    set text "MACRO $name\n  CLASS CORE ;\n  ORIGIN 0.000 0.000 ;\n  SIZE $size ;\n"
    foreach {pin layer rects} $pins {
        append text "  PIN $pin\n    DIRECTION INOUT ;\n    PORT\n      LAYER $layer ;\n"
        foreach rect $rects {
            append text "        RECT $rect ;\n"
        }
        append text "    END\n  END $pin\n"
    }
    if {[llength $obs]} {
        append text "  OBS\n      LAYER met1 ;\n"
        foreach rect $obs {
            append text "        RECT $rect ;\n"
        }
        append text "  END\n"
    }
    return "${text}END $name\n"
}
set pin_a {A li1 {{0.100 0.400 0.300 0.900}}}
set pin_vgnd {VGND met1 {{0.000 -0.240 1.440 0.240}}}
set obs {{0.600 1.000 0.800 1.200} {0.600 1.100 0.800 1.300}}
set text "VERSION 5.7 ;\n"
append text [::check_cases::macro lef_clean [concat $pin_a $pin_vgnd] $obs]
append text [::check_cases::macro lef_pin_short [concat {A li1 {{0.100 0.400 0.300 0.895}}} $pin_vgnd] $obs]
append text [::check_cases::macro lef_pin_shape_outside [concat $pin_a $pin_vgnd] $obs]
append text [::check_cases::macro lef_obs_short [concat $pin_a $pin_vgnd] {{0.600 1.000 0.800 1.295}}]
append text [::check_cases::macro lef_blockage [concat $pin_a $pin_vgnd] $obs]
append text [::check_cases::macro lef_blockage_covered [concat $pin_a $pin_vgnd] [list {*}$obs {1.000 1.500 1.200 1.700}]]
append text [::check_cases::macro lef_no_label [concat $pin_a $pin_vgnd {B li1 {{0.500 0.400 0.700 0.900}}}] $obs]
append text [::check_cases::macro lef_no_label_gds [concat $pin_a $pin_vgnd] $obs]
append text [::check_cases::macro lef_size [concat $pin_a $pin_vgnd] $obs "1.440 BY 3.325"]
append text "END LIBRARY\n"
set path [file join $::check_cases::folder check_cells.lef]
set handle [open $path w]
puts -nonewline $handle $text
close $handle
puts "check case: wrote $path"
