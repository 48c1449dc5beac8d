# Template case: cells on the project's template, each just past or just inside one limit

namespace eval ::template_cases {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable folder [file join $root build tests template]
}
source [file join $::template_cases::root pusheet gds.tcl]

namespace eval ::template_cases::cells {
    namespace path ::pusheet::gds

    # Draw a clean three-site logic cell on the 3.33 um row
    set frame [rect 235 4 0 0 1440 3330]
    set ground [list [rect 68 20 0 -240 1440 240] [rect 68 16 0 -240 1440 240] [label 68 5 720 0 VGND]]
    set power [list [rect 68 20 0 3090 1440 3570] [rect 68 16 0 3090 1440 3570] [label 68 5 720 3330 VPWR]]
    set straps [list [rect 67 20 0 -85 1440 85] [rect 67 20 0 3245 1440 3415]]
    set well [rect 64 20 -190 1665 1630 3520]
    set nsdm [rect 93 44 0 190 1440 1665]
    set psdm [rect 94 20 0 1665 1440 3140]
    set wells [list [rect 64 16 0 2850 480 3330] [label 64 5 240 3000 VPB] \
        [rect 122 16 0 0 480 480] [label 64 59 240 240 VNB]]
    set row [list $frame {*}$ground {*}$power {*}$straps $well {*}$wells]

    # Give it pin A as a li1 strip over tracks 2 (y 0.925) and 3 (y 1.295), exactly the minimum
    proc strip {x0 y0 x1 y1} {
        return [list [rect 67 20 $x0 $y0 $x1 $y1] [rect 67 16 $x0 $y0 $x1 $y1] \
            [label 67 5 [expr {($x0 + $x1) / 2}] [expr {($y0 + $y1) / 2}] A]]
    }
    set logic [list {*}$row $nsdm $psdm]
    set template_clean [list {*}$logic {*}[strip 100 840 270 1380]]

    # Move the strip's top or its width by one unit either way
    set access_one_fewer [list {*}$logic {*}[strip 100 840 270 1379]]
    set access_spare [list {*}$logic {*}[strip 100 840 271 1380]]
    set access_narrow [list {*}$logic {*}[strip 100 840 269 1380]]
    set access_off_grid [list {*}$logic {*}[strip 101 840 271 1380]]

    # Put met1 beside the track 2 landing, at 0.14 or 0.135 um in both orientations or in one
    # The mcon sits at x 0.185. Met1 to its right faces the 0.29 wide landing and met1
    # below faces the 0.29 tall one, so each blocks one orientation only.
    proc landing_right {gap} {
        set x [expr {185 + 145 + $gap}]
        return [rect 68 20 $x 810 [expr {$x + 230}] 1040]
    }
    proc landing_below {gap} {
        set y [expr {925 - 145 - $gap}]
        return [rect 68 20 70 [expr {$y - 240}] 300 $y]
    }
    set landing_clear [list {*}$template_clean [landing_right 140] [landing_below 140]]
    set landing_near [list {*}$template_clean [landing_right 135] [landing_below 135]]
    set landing_right_near [list {*}$template_clean [landing_right 135]]
    set landing_below_near [list {*}$template_clean [landing_below 135]]

    # Narrow or widen the lower rail by one unit
    set rail_narrow [list $frame [rect 68 20 0 -240 1440 239] {*}[lrange $template_clean 2 end]]
    set rail_wide [list $frame [rect 68 20 0 -240 1440 241] {*}[lrange $template_clean 2 end]]

    # Put a shape of each layer at its setback and 5 nm inside it
    set setback_shapes {
        li1 {67 20 {85 2000 255 2200} {80 2000 250 2200}}
        met1 {68 20 {1140 2000 1370 2300} {1145 2000 1375 2300}}
        poly {66 20 {105 2000 255 2200} {100 2000 250 2200}}
        diff {65 20 {135 2400 555 2800} {130 2400 550 2800}}
        tap {65 44 {1020 1000 1305 1300} {1025 1000 1310 1300}}
        npc {95 20 {135 2000 555 2200} {130 2000 550 2200}}
        nsdm {93 44 {500 190 700 400} {500 185 700 400}}
        psdm {94 20 {500 3000 700 3140} {500 3000 700 3145}}
    }
    dict for {layer entry} $setback_shapes {
        lassign $entry number datatype at inside
        set setback_${layer}_at [list {*}$template_clean [rect $number $datatype {*}$at]]
        set setback_${layer}_inside [list {*}$template_clean [rect $number $datatype {*}$inside]]
    }

    # Draw npc as a band across the full width, as sky130_fd_sc_hd does, and with a shape 5 nm inside the top setback
    set npc_band [list {*}$template_clean [rect 95 20 0 975 1440 1345]]
    set npc_band_top [list {*}$npc_band [rect 95 20 500 3000 700 3200]]

    # Move nwell and the implant edge by one unit
    set nwell_short [list {*}[lsearch -all -inline -not -exact $template_clean $well] [rect 64 20 -189 1665 1630 3520]]
    set nwell_low [list {*}[lsearch -all -inline -not -exact $template_clean $well] [rect 64 20 -190 1664 1630 3520]]
    set implant_edge_off [list {*}[lsearch -all -inline -not -exact $template_clean $nsdm] [rect 93 44 0 190 1440 1660]]

    # Change the outline's height, width and corner
    set height_off [list [rect 235 4 0 0 1440 3335] {*}[lrange $template_clean 1 end]]
    set width_off [list [rect 235 4 0 0 1445 3330] {*}[lrange $template_clean 1 end]]
    set origin_off [list [rect 235 4 -5 0 1435 3330] {*}[lrange $template_clean 1 end]]

    # Label a second signal pin on met1
    set pin_on_met1 [list {*}$template_clean [rect 68 20 700 1200 900 2000] [rect 68 16 700 1200 900 2000] \
        [label 68 5 800 1600 B]]

    # Draw a fill cell, with no implant and with one, and a tap cell with its own implants
    set fill_clean $row
    set fill_implant [list {*}$row $nsdm]
    set tap_clean [list {*}$row [rect 94 20 0 190 1440 1285] [rect 93 44 0 2045 1440 3140]]

    variable library [library template_cells [dict create \
        template_clean $template_clean access_one_fewer $access_one_fewer access_spare $access_spare \
        access_narrow $access_narrow access_off_grid $access_off_grid \
        landing_clear $landing_clear landing_near $landing_near \
        landing_right_near $landing_right_near landing_below_near $landing_below_near \
        rail_narrow $rail_narrow rail_wide $rail_wide \
        {*}[concat {*}[lmap layer [dict keys $setback_shapes] {
            list setback_${layer}_at [set setback_${layer}_at] setback_${layer}_inside [set setback_${layer}_inside]
        }]] \
        nwell_short $nwell_short nwell_low $nwell_low implant_edge_off $implant_edge_off \
        height_off $height_off width_off $width_off origin_off $origin_off pin_on_met1 $pin_on_met1 \
        fill_clean $fill_clean fill_implant $fill_implant tap_clean $tap_clean \
        npc_band $npc_band npc_band_top $npc_band_top]]
}

file mkdir $::template_cases::folder
set path [file join $::template_cases::folder template_cells.gds]
::pusheet::gds::write $path $::template_cases::cells::library
puts "template case: wrote $path"

# Write the abstracts of the clean cell and of the cells one and two crossings short
# The li1 straps join no rail, so they are obstructions.
proc ::template_cases::macro {name pin} {
    return [string map [list @NAME@ $name @PIN@ $pin] {MACRO @NAME@
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.440 BY 3.330 ;
  SITE pusheet_unit ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT @PIN@ ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.440 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.440 1.665 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.665 1.630 3.520 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 1.440 3.570 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 1.440 0.085 ;
        RECT 0.000 3.245 1.440 3.415 ;
  END
END @NAME@
}]
}
set text "VERSION 5.7 ;\n"
append text [::template_cases::macro template_clean "0.100 0.840 0.270 1.380"]
append text [::template_cases::macro access_one_fewer "0.100 0.840 0.270 1.379"]
append text [::template_cases::macro access_narrow "0.100 0.840 0.269 1.380"]
append text "END LIBRARY\n"
set path [file join $::template_cases::folder template_cells.lef]
set handle [open $path w]
puts -nonewline $handle $text
close $handle
puts "template case: wrote $path"
