# Abutment case: row cells on the project's template, each just past or just inside one limit

namespace eval ::abutment_cases {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable folder [file join $root build tests abutment]
}
source [file join $::abutment_cases::root pusheet gds.tcl]

namespace eval ::abutment_cases::cells {
    namespace path ::pusheet::gds

    # Draw the outline, rails, straps and nwell of a cell of a number of sites
    proc row {sites} {
        set width [expr {$sites * 480}]
        return [list [rect 235 4 0 0 $width 3330] \
            [rect 68 20 0 -240 $width 240] [rect 68 16 0 -240 $width 240] [label 68 5 [expr {$width / 2}] 0 VGND] \
            [rect 68 20 0 3090 $width 3570] [rect 68 16 0 3090 $width 3570] [label 68 5 [expr {$width / 2}] 3330 VPWR] \
            [rect 67 20 0 -85 $width 85] [rect 67 20 0 3245 $width 3415] \
            [rect 64 20 -190 1665 [expr {$width + 190}] 3520]]
    }

    # Give a logic cell its implants, nsdm below and psdm above the well edge
    proc implants {sites} {
        set width [expr {$sites * 480}]
        return [list [rect 93 44 0 190 $width 1665] [rect 94 20 0 1665 $width 3140]]
    }

    # Draw a one-site tap, psdm around a ptap under VGND and nsdm around an ntap under VPWR
    proc tap {psdm_top} {
        return [list {*}[row 1] [rect 94 20 0 190 480 $psdm_top] [rect 93 44 0 2045 480 3140] \
            [rect 65 44 155 315 325 735] [rect 66 44 155 435 325 605] [rect 67 20 155 0 325 685] \
            [rect 65 44 155 2595 325 3015] [rect 66 44 155 2725 325 2895] [rect 67 20 155 2645 325 3330]]
    }
    set abut_tap [tap 1285]
    set abut_fill [row 1]

    # Draw a two-site logic cell whose diffusion spans it within the setbacks
    set abut_logic [list {*}[row 2] {*}[implants 2] [rect 65 20 135 315 825 1055] [rect 65 20 135 1895 825 3015]]

    # Bring the tap's psdm 5 nm nearer the logic cells' psdm, 0.375 um below it
    set abut_tap_375 [tap 1290]

    # Swap the tap's implants, so that its ptap is nsdm in the substrate and its ntap psdm in nwell
    set abut_tap_swapped [list {*}[row 1] [rect 93 44 0 190 480 1285] [rect 94 20 0 2045 480 3140] \
        {*}[lrange $abut_tap end-5 end]]

    # End nwell flush with both side edges, or 5 nm short of the right one
    proc plain {sites well} {
        set cell [lsearch -all -inline -not -glob [row $sites] {*layer 64 *}]
        return [list {*}$cell {*}[implants $sites] [rect 64 20 {*}$well]]
    }
    set abut_nwell_flush [plain 1 {0 1665 480 3520}]
    set abut_nwell_short [plain 1 {0 1665 475 3520}]

    # Pull the nwell of a logic cell in by 0.4 um from its right edge, past the neighbour's overhang
    set abut_nwell_gap [list {*}[lsearch -all -inline -not -glob [row 2] {*layer 64 *}] {*}[implants 2] \
        [rect 64 20 -190 1665 560 3520]]

    # End the lower rail 5 nm short of the right edge
    set abut_rail_short [list {*}[lsearch -all -inline -not -exact [row 1] [rect 68 20 0 -240 480 240]] \
        {*}[implants 1] [rect 68 20 0 -240 475 240]]

    # Stop psdm 0.185 um below the top edge, 0.375 um from a logic cell's psdm across the rail
    set abut_psdm_375 [list {*}[row 1] [rect 93 44 0 190 480 1665] [rect 94 20 0 1665 480 3145]]

    # Leave out the outline
    set abut_no_outline [lrange [row 1] 1 end]

    # Run met1 0.2 um past the right edge at y = 1.5 to 1.7 um, and put met1 0.07 um from the
    # left edge of other cells, 0.2 um above it, 0.14 um or one step less, or 0.1 um diagonally
    proc met1_beside {x0 y0 x1 y1} {
        return [list {*}[row 2] {*}[implants 2] [rect 68 20 $x0 $y0 $x1 $y1]]
    }
    set abut_stub [met1_beside 860 1500 1160 1700]
    set abut_met1_far [met1_beside 70 1900 300 2100]
    set abut_met1_at [met1_beside 70 1840 300 2040]
    set abut_met1_near [met1_beside 70 1835 300 2035]
    set abut_met1_diagonal [met1_beside 300 1800 500 2000]
    set abut_met1_diagonal_near [met1_beside 300 1795 500 1995]

    variable library [library abutment_cells [dict create \
        abut_tap $abut_tap abut_fill $abut_fill abut_logic $abut_logic abut_tap_375 $abut_tap_375 \
        abut_tap_swapped $abut_tap_swapped \
        abut_nwell_flush $abut_nwell_flush abut_nwell_short $abut_nwell_short abut_nwell_gap $abut_nwell_gap \
        abut_rail_short $abut_rail_short abut_psdm_375 $abut_psdm_375 abut_no_outline $abut_no_outline \
        abut_stub $abut_stub abut_met1_far $abut_met1_far abut_met1_at $abut_met1_at abut_met1_near $abut_met1_near \
        abut_met1_diagonal $abut_met1_diagonal abut_met1_diagonal_near $abut_met1_diagonal_near]]
}

file mkdir $::abutment_cases::folder
set path [file join $::abutment_cases::folder abutment_cells.gds]
::pusheet::gds::write $path $::abutment_cases::cells::library
puts "abutment case: wrote $path"

# Write the abstracts, all but the cell without an outline
# Every cell's li1 straps join no rail, and neither do the tap's li1, so all of them are obstructions.
proc ::abutment_cases::macro {name sites} {
    set width [format %.3f [expr {$sites * 0.48}]]
    set obs "        RECT 0.000 -0.085 $width 0.085 ;\n        RECT 0.000 3.245 $width 3.415 ;"
    if {[string match abut_tap* $name]} {
        append obs "\n        RECT 0.155 0.000 0.325 0.685 ;\n        RECT 0.155 2.645 0.325 3.330 ;"
    }
    return [string map [list @NAME@ $name @WIDTH@ $width @OBS@ $obs] {MACRO @NAME@
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE @WIDTH@ BY 3.330 ;
  SITE pusheet_unit ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 @WIDTH@ 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 @WIDTH@ 3.570 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
@OBS@
  END
END @NAME@
}]
}
set text "VERSION 5.7 ;\n"
foreach {name sites} {abut_tap 1 abut_fill 1 abut_logic 2 abut_tap_375 1 abut_tap_swapped 1 abut_nwell_flush 1 abut_nwell_short 1
        abut_nwell_gap 2 abut_rail_short 1 abut_psdm_375 1} {
    append text [::abutment_cases::macro $name $sites]
}
append text "END LIBRARY\n"
set path [file join $::abutment_cases::folder abutment_cells.lef]
set handle [open $path w]
puts -nonewline $handle $text
close $handle
puts "abutment case: wrote $path"
