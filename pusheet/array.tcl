# Tap-bounded arrays of row cells

namespace eval ::pusheet::array {
    # Classes of the array check's findings: key, severity, what they hold and the pattern of their text
    variable classes {
        array {
            no_row error "a cell whose row between two taps can't be built" \
                {^\S+: (\S+ is \d+ sites wide, more than the \d+ sites between the taps|no fill cell makes up )}
            untapped_well error "a well region of a row that holds no tap contact of its kind" {, holds no \S+ contact$}
            beyond_reach error "diffusion beyond the latch-up reach of every tap contact of its well" { lies beyond the \S+ um reach of every }
        }
    }
}

# Build a tap-bounded row of every row cell and hold its wells and diffusion to the taps
proc ::pusheet::array::run_array {} {
    lassign [::pusheet::kit::loaded] library map shapes unit_um
    upvar #0 ::pusheet::kit::regions regions
    set start [clock microseconds]
    ::pusheet::kit::needs boundary
    set tap [::pusheet::kit::needs tap]
    set kinds [::pusheet::kit::needs kinds]
    set prepared [prepare [::pusheet::kit::template] $unit_um]
    set abstracts [::pusheet::kit::abstracts]
    set drawings [::pusheet::sheets::drawings $map]
    if {![dict exists $shapes $tap]} {
        error "the tap cell $tap is not among the library's cells"
    }
    set findings {}
    set cell_parts {}
    set widths {}
    set rows {}
    set fills {}
    set off {}
    dict for {cell flat} $shapes {
        set macros [::pusheet::kit::macros $abstracts $cell]
        lassign [::pusheet::kit::framed $cell $macros [dict get $prepared height]] frame reason
        if {$reason ne ""} {
            lappend off "$cell, which is no row cell, as $reason"
            continue
        }
        lassign $frame x0 y0 x1 y1
        dict set widths $cell [expr {$x1 - $x0}]
        set films {}
        foreach layer {nwell diff tap nsdm psdm} {
            lappend films [lindex [::pusheet::sheets::film $cell $layer $regions($cell) $drawings $frame] 0]
        }
        set licon [expr {[dict exists $regions($cell) 66/44] ? [dict get $regions($cell) 66/44] : {}}]
        dict set cell_parts $cell [parts {*}$films $licon [expr {$x1 - $x0}] [expr {-$x0}] [expr {-$y0}]]
        lappend rows $cell
        if {[::pusheet::templates::kind $cell $kinds] eq "fill"} {
            lappend fills $cell
        }
    }
    if {![dict exists $cell_parts $tap]} {
        error "the tap cell $tap is no row cell"
    }

    # Build and judge each row, and place it in the library's layout
    foreach cell $rows {
        try {
            row $cell $tap $fills $widths [dict get $prepared pitch] [dict get $prepared site]
        } trap {PUSHEET ROW} {reason} {
            lappend findings "$cell: $reason"
            continue
        } on ok {built} {}
        lassign $built placements copies
        lappend findings {*}[judge $cell $placements $copies $cell_parts $prepared $unit_um]
        dict set ::pusheet::kit::built array__$cell [references $placements $copies]
    }
    set lines [list "rows: [llength $rows] rows, placed as array__CELL in build/reports/[set ::pusheet::kit::report_name].gds"]
    lappend lines [format "time: %.2f s" [expr {([clock microseconds] - $start) / 1e6}]]
    return [dict create scope "[llength $rows] row cells" findings $findings note "tap $tap, [dict get $prepared note]" \
        lines $lines unjudged $off]
}

# Return the tap pitch and the latch-up reach in database units
# The pitch is the one block/tapcell.tcl derives, on the library's site and cut.
proc ::pusheet::array::prepare {template unit_um {path ""}} {
    lassign [::pusheet::checks::tech_text $path] path text
    set site_um [::pusheet::templates::value $template site_width]
    set cut_um [::pusheet::templates::value $template cut_size]
    set prepared [dict create \
        site [::pusheet::templates::units $site_um site_width $unit_um] \
        height [::pusheet::templates::units [::pusheet::templates::value $template row_height] row_height $unit_um]]
    foreach {name layer rule} {ptap ptap_reach LU.2 ntap ntap_reach LU.3} {
        if {[catch {::tapcell::reach $text $layer} grown]} {
            error "the $rule reach could not be read: $grown"
        }
        dict set prepared $name [::pusheet::templates::units $grown "$layer growth" $unit_um]
    }
    set reach [::tapcell::contact_reach $path $cut_um]
    set sites [::tapcell::largest_pitch $reach $site_um]
    dict set prepared pitch $sites
    dict set prepared reach $reach
    dict set prepared note "tap pitch $sites sites ([format %.2f [expr {$sites * $site_um}]] um) from LU.2 and LU.3,\
        [format %.3f $reach] um from a [format %.2f $cut_um] um contact's centre, grown by\
        [format %.3f [expr {[dict get $prepared ptap] * $unit_um}]] um from P-tap and\
        [format %.3f [expr {[dict get $prepared ntap] * $unit_um}]] um from N-tap contacts in the Magic technology file"
    return $prepared
}

# Return what the array check needs of one row cell, from its merged nwell, diff, tap and implants and its licon boxes
# Each is moved by dx and dy to a frame at the origin. A contact is licon on tap, an N-tap contact
# where the tap lies in nsdm and a P-tap contact where it lies in psdm, as Magic's nsc and psc are.
proc ::pusheet::array::parts {nwell diff tap nsdm psdm licon width dx dy} {
    set over {}
    set taps [::pusheet::region::rects $tap]
    foreach box $licon {
        lassign $box x0 y0 x1 y1
        foreach other $taps {
            lassign $other tx0 ty0 tx1 ty1
            if {$x0 < $tx1 && $tx0 < $x1 && $y0 < $ty1 && $ty0 < $y1} {
                lappend over $box
                break
            }
        }
    }
    set contacts {}
    if {[llength $over]} {
        set contacts [::pusheet::region::intersect [::pusheet::region::boxes $over] $tap]
    }
    set n_contacts [::pusheet::region::intersect $contacts $nsdm]
    set p_contacts [::pusheet::region::intersect $contacts $psdm]
    return [dict create width $width \
        nwell [::pusheet::region::rects [::pusheet::abutment::shift $nwell $dx $dy]] \
        diff [::pusheet::abutment::shift $diff $dx $dy] \
        contacts [dict create \
            n [::pusheet::region::rects [::pusheet::abutment::shift $n_contacts $dx $dy]] \
            p [::pusheet::region::rects [::pusheet::abutment::shift $p_contacts $dx $dy]]]]
}

# Return the placements {cell x} of a tap-bounded row of a cell at a pitch in sites
# A row that can't be built is an error with the code PUSHEET ROW and the reason.
# The cell is repeated as often as fits between the taps and the rest is made up with fill cells, widest first.
proc ::pusheet::array::row {cell tap fills widths pitch site} {
    set tap_width [dict get $widths $tap]
    set width [dict get $widths $cell]
    set space [expr {$pitch * $site - $tap_width}]
    set copies [expr {$space / $width}]
    if {!$copies} {
        return -code error -errorcode {PUSHEET ROW} \
            "$cell is [expr {$width / $site}] sites wide, more than the [expr {$space / $site}] sites between the taps"
    }
    set placements [list [list $tap 0]]
    set x $tap_width
    for {set index 0} {$index < $copies} {incr index} {
        lappend placements [list $cell $x]
        incr x $width
    }
    set rest [expr {$pitch * $site - $x}]
    foreach fill [lsort -command [list apply {{widths a b} {
        set difference [expr {[dict get $widths $b] - [dict get $widths $a]}]
        expr {$difference ? $difference : [string compare $a $b]}
    }} $widths] $fills] {
        set fill_width [dict get $widths $fill]
        while {$rest >= $fill_width} {
            lappend placements [list $fill $x]
            incr x $fill_width
            incr rest -$fill_width
        }
    }
    if {$rest} {
        return -code error -errorcode {PUSHEET ROW} \
            "no fill cell makes up the [format %g [expr {double($rest) / $site}]] sites left beside $copies copies of $cell"
    }
    lappend placements [list $tap $x]
    return [list $placements $copies]
}

# Return the component of a region that holds a point, or -1
proc ::pusheet::array::component {components x y} {
    set index 0
    foreach component $components {
        if {[::pusheet::region::on $component $x $y]} {
            return $index
        }
        incr index
    }
    return -1
}

# Return the findings of one tap-bounded row, given the parts of each cell and the placements
proc ::pusheet::array::judge {cell placements copies parts prepared unit_um} {
    set height [dict get $prepared height]
    set total [lindex $placements end 1]
    set total [expr {$total + [dict get $parts [lindex $placements end 0] width]}]
    set about "$cell: in its row of $copies copies between taps [dict get $prepared pitch] sites apart"

    # Merge the row's nwell, and take the substrate as the row less nwell
    set boxes {}
    foreach placement $placements {
        lassign $placement name x
        foreach box [dict get $parts $name nwell] {
            lassign $box x0 y0 x1 y1
            lappend boxes [list [expr {$x0 + $x}] $y0 [expr {$x1 + $x}] $y1]
        }
    }
    set nwell [::pusheet::region::boxes $boxes]
    set wells(n) [::pusheet::region::components $nwell]
    set wells(p) [::pusheet::region::components [::pusheet::region::difference \
        [::pusheet::region::boxes [list [list 0 0 $total $height]]] $nwell]]

    # Give each well region the squares of the tap contacts of its kind whose centre lies in it
    # A contact of the other kind ties nothing, as an nsdm tap in the substrate does not.
    foreach kind {n p} {
        set count [llength $wells($kind)]
        set squares($kind) [lrepeat $count {}]
    }
    foreach placement $placements {
        lassign $placement name x
        foreach kind {n p} grow [list [dict get $prepared ntap] [dict get $prepared ptap]] {
            foreach box [dict get $parts $name contacts $kind] {
                lassign $box x0 y0 x1 y1
                set index [component $wells($kind) [expr {$x + ($x0 + $x1) / 2}] [expr {($y0 + $y1) / 2}]]
                if {$index < 0} {
                    continue
                }
                lset squares($kind) $index [list {*}[lindex $squares($kind) $index] \
                    [list [expr {$x + $x0 - $grow}] [expr {$y0 - $grow}] [expr {$x + $x1 + $grow}] [expr {$y1 + $grow}]]]
            }
        }
    }

    # Find the well regions that no tap of their kind joins
    set findings {}
    foreach kind {n p} name {nwell substrate} tap {N-tap P-tap} {
        foreach well $wells($kind) contacts $squares($kind) {
            if {![llength $contacts]} {
                lappend findings "$about, the $name at [::pusheet::abstract::boxes_text [::pusheet::region::boxes [list [::pusheet::region::extent $well]]] $unit_um]\
                    holds no $tap contact"
            }
        }
    }

    # Hold each diffusion to the reach of the taps in its well
    # Diffusion is sorted into P and N by the row's nwell over the cell, once for each run of neighbours and each such nwell.
    set contexts {}
    set sorted_by {}
    set beyond(n) {}
    set beyond(p) {}
    set previous ""
    foreach placement $placements next [lrange $placements 1 end] {
        lassign $placement name x
        set diff [dict get $parts $name diff]
        if {![llength $diff]} {
            set previous $name
            continue
        }
        set context [list $previous $name [lindex $next 0]]
        set previous $name
        if {![dict exists $contexts $context]} {
            set width [dict get $parts $name width]
            set local [::pusheet::abutment::shift [::pusheet::region::clip $nwell \
                [list $x [expr {-$height}] [expr {$x + $width}] [expr {2 * $height}]]] [expr {-$x}] 0]
            set key [list $name $local]
            if {![dict exists $sorted_by $key]} {
                set sorted {}
                foreach kind {n p} region [list [::pusheet::region::intersect $diff $local] \
                        [::pusheet::region::difference $diff $local]] {
                    dict set sorted $kind [list [::pusheet::region::rects $region] [::pusheet::region::extent $region]]
                }
                dict set sorted_by $key $sorted
            }
            dict set contexts $context [dict get $sorted_by $key]
        }
        set sorted [dict get $contexts $context]
        foreach kind {n p} {
            lassign [dict get $sorted $kind] rects extent
            if {![llength $rects]} {
                continue
            }

            # Pass the whole placement when one square holds it and its well is the only one of its kind
            if {[llength $wells($kind)] == 1} {
                lassign $extent x0 y0 x1 y1
                set x0 [expr {$x0 + $x}]
                set x1 [expr {$x1 + $x}]
                set held 0
                foreach square [lindex $squares($kind) 0] {
                    lassign $square sx0 sy0 sx1 sy1
                    if {$x0 >= $sx0 && $y0 >= $sy0 && $x1 <= $sx1 && $y1 <= $sy1} {
                        set held 1
                        break
                    }
                }
                if {$held} {
                    continue
                }
            }
            foreach rect $rects {
                lassign $rect x0 y0 x1 y1
                set box [list [expr {$x0 + $x}] $y0 [expr {$x1 + $x}] $y1]
                set index [component $wells($kind) [expr {($x0 + $x1) / 2 + $x}] [expr {($y0 + $y1) / 2}]]
                set candidates [expr {$index >= 0 ? [lindex $squares($kind) $index] : {}}]
                set held 0
                foreach square $candidates {
                    if {[::pusheet::region::contains $square $box]} {
                        set held 1
                        break
                    }
                }
                if {$held} {
                    continue
                }
                set rest [::pusheet::region::difference [::pusheet::region::boxes [list $box]] \
                    [::pusheet::region::boxes $candidates]]
                if {[llength $rest]} {
                    lappend beyond($kind) {*}[::pusheet::region::rects $rest]
                }
            }
        }
    }
    foreach kind {n p} diffusion {P-diffusion N-diffusion} tap {N-tap P-tap} rule {LU.3 LU.2} {
        if {![llength $beyond($kind)]} {
            continue
        }
        set region [::pusheet::region::boxes $beyond($kind)]
        lappend findings "$about, $diffusion at [::pusheet::abstract::boxes_text $region $unit_um] lies beyond the\
            [format %.3f [dict get $prepared reach]] um reach of every $tap contact of its well ($rule)"
    }
    return $findings
}

# Return the references that place a row, with the copies of its cell as one AREF
proc ::pusheet::array::references {placements copies} {
    lassign [lindex $placements 0] tap x
    set elements [list [::pusheet::gds::ref $tap $x 0]]
    lassign [lindex $placements 1] cell x
    if {$copies > 1} {
        set step [expr {[lindex $placements 2 1] - $x}]
        lappend elements [::pusheet::gds::aref $cell $x 0 $copies $step 1 1]
    } else {
        lappend elements [::pusheet::gds::ref $cell $x 0]
    }
    foreach placement [lrange $placements [expr {$copies + 1}] end] {
        lassign $placement name x
        lappend elements [::pusheet::gds::ref $name $x 0]
    }
    return $elements
}
