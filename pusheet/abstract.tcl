# LEF abstracts against the GDS sheets

namespace eval ::pusheet::abstract {
    # Conductors, and the cuts that join them, by pair
    # Diffusion conducts only outside poly, so a gate does not join its source and drain.
    variable conductors {poly 66/20 diff 65/20 tap 65/44 li1 67/20 met1 68/20}
    variable cuts {
        66/44 {poly diff tap} {li1}
        67/44 {li1} {met1}
    }

    # Boxes listed in full in one finding
    variable shown 4
}

# Return the merged region of some pairs of a cell's sheets
proc ::pusheet::abstract::merged {sheets pairs} {
    set boxes {}
    foreach pair $pairs {
        if {[dict exists $sheets $pair]} {
            lappend boxes {*}[dict get $sheets $pair]
        }
    }
    return [::pusheet::region::boxes $boxes]
}

# Return the connectivity of one cell: its conductor parts and what joins them
proc ::pusheet::abstract::netlist {sheets} {
    variable conductors
    variable cuts
    set poly [merged $sheets 66/20]
    set parts {}
    set layers {}
    dict for {name pair} $conductors {
        set region [merged $sheets $pair]
        if {$name eq "diff"} {
            set region [::pusheet::region::difference $region $poly]
        }
        foreach part [::pusheet::region::components $region] {
            set id [dict size $parts]
            dict set parts $id [dict create layer $name region $part box [::pusheet::region::extent $part]]
            dict lappend layers $name $id
        }
    }

    # Join the parts that each cut overlaps from below and from above
    set links {}
    dict for {id part} $parts {
        dict set links $id {}
    }
    foreach {pair below above} $cuts {
        if {![dict exists $sheets $pair]} {
            continue
        }
        foreach cut [::pusheet::region::rects [merged $sheets $pair]] {
            set lower [touching $parts $layers $below $cut]
            set upper [touching $parts $layers $above $cut]
            foreach a $lower {
                foreach b $upper {
                    dict lappend links $a $b
                    dict lappend links $b $a
                }
            }
        }
    }
    return [dict create parts $parts layers $layers links $links]
}

# Return the parts of some layers that overlap a box by some area
proc ::pusheet::abstract::touching {parts layers names box} {
    lassign $box x0 y0 x1 y1
    set found {}
    foreach name $names {
        if {![dict exists $layers $name]} {
            continue
        }
        foreach id [dict get $layers $name] {
            lassign [dict get $parts $id box] px0 py0 px1 py1
            if {$px0 >= $x1 || $x0 >= $px1 || $py0 >= $y1 || $y0 >= $py1} {
                continue
            }
            if {[llength [::pusheet::region::clip [dict get $parts $id region] $box]]} {
                lappend found $id
            }
        }
    }
    return $found
}

# Return the parts reached from a set of parts through the cuts
proc ::pusheet::abstract::reach {netlist start} {
    set seen {}
    set queue $start
    while {[llength $queue]} {
        set id [lindex $queue 0]
        set queue [lrange $queue 1 end]
        if {[dict exists $seen $id]} {
            continue
        }
        dict set seen $id 1
        lappend queue {*}[dict get $netlist links $id]
    }
    return [dict keys $seen]
}

# Format boxes in um, the first few in full
proc ::pusheet::abstract::boxes_text {region unit_um} {
    variable shown
    set boxes [::pusheet::region::rects $region]
    set text [join [lmap box [lrange $boxes 0 [expr {$shown - 1}]] {
        lassign $box x0 y0 x1 y1
        format "(%.3f, %.3f)-(%.3f, %.3f)" [expr {$x0 * $unit_um}] [expr {$y0 * $unit_um}] \
            [expr {$x1 * $unit_um}] [expr {$y1 * $unit_um}]
    }] ", "]
    if {[llength $boxes] > $shown} {
        append text " and [expr {[llength $boxes] - $shown}] more boxes"
    }
    return $text
}

# Return the region of LEF shapes on one layer, in database units and moved by the macro's origin
proc ::pusheet::abstract::lef_region {shapes layer origin unit_um} {
    lassign $origin ox oy
    set boxes {}
    foreach shape $shapes {
        lassign $shape name xy
        if {$name ne $layer} {
            continue
        }
        set moved {}
        foreach {x y} $xy {
            lappend moved [expr {$x + $ox}] [expr {$y + $oy}]
        }
        lappend boxes {*}[::pusheet::region::rects [::pusheet::region::polygon [::pusheet::lef::to_db $moved $unit_um]]]
    }
    return [::pusheet::region::boxes $boxes]
}

# Return the labels of a cell on label pairs, as dicts of name, pair, layer name and point
proc ::pusheet::abstract::labels {shapes map} {
    set labels {}
    foreach shape $shapes {
        if {[dict get $shape kind] ne "text"} {
            continue
        }
        set pair [dict get $shape layer]/[dict get $shape texttype]
        set entry [::pusheet::layermap::lookup $map {*}[split $pair /]]
        if {$entry eq "" || [dict get $entry purpose] ne "label"} {
            continue
        }
        lappend labels [dict create name [dict get $shape string] pair $pair \
            layer [dict get $entry name] xy [dict get $shape xy]]
    }
    return $labels
}

# Return the pin pair of a layer name in the map, or ""
proc ::pusheet::abstract::pin_pair {map name} {
    dict for {pair entry} [dict get $map pairs] {
        if {[dict get $entry name] eq $name && [dict get $entry purpose] eq "pin"} {
            return $pair
        }
    }
    return ""
}

# Return the pins a cell's drawing gives: for each label name, its 16-purpose shapes and connected drawing by layer
proc ::pusheet::abstract::drawn_pins {cell shapes sheets map boundary} {
    ::pusheet::sheets::forget
    set drawings [::pusheet::sheets::drawings $map]
    set netlist ""
    set pins {}
    set problems {}
    foreach label [labels $shapes $map] {
        set name [dict get $label name]
        set layer [dict get $label layer]
        lassign [dict get $label xy] x y
        if {![dict exists $pins $name]} {
            dict set pins $name [dict create pin_shapes {} layers {}]
        }

        # Find the 16-purpose shapes under the label
        set pair [pin_pair $map $layer]
        set under {}
        if {$pair ne "" && [dict exists $sheets $pair]} {
            foreach box [dict get $sheets $pair] {
                if {[::pusheet::region::on [::pusheet::region::boxes [list $box]] $x $y]} {
                    lappend under $box
                }
            }
        }
        if {![llength $under]} {
            lappend problems "$cell: label $name on [dict get $label pair] has no $layer pin shape under it"
            continue
        }
        dict with pins $name {
            lappend pin_shapes {*}[lmap box $under {list $layer $box}]
        }

        # Take the well films whole, and grow the conductors through the cuts
        if {$layer in {nwell pwell}} {
            lassign [::pusheet::sheets::film $layer $sheets $drawings $boundary] film
            set reached {}
            foreach part [::pusheet::region::components $film] {
                foreach box $under {
                    if {[llength [::pusheet::region::clip $part $box]]} {
                        set reached [::pusheet::region::union $reached $part]
                        break
                    }
                }
            }
            dict with pins $name {
                set old [expr {[dict exists $layers $layer] ? [dict get $layers $layer] : {}}]
                dict set layers $layer [::pusheet::region::union $old $reached]
            }
            continue
        }
        if {$netlist eq ""} {
            set netlist [netlist $sheets]
        }
        set start {}
        foreach box $under {
            lappend start {*}[touching [dict get $netlist parts] [dict get $netlist layers] [list $layer] $box]
        }
        foreach id [reach $netlist $start] {
            set part [dict get $netlist parts $id]
            set part_layer [dict get $part layer]
            dict with pins $name {
                set old [expr {[dict exists $layers $part_layer] ? [dict get $layers $part_layer] : {}}]
                dict set layers $part_layer [::pusheet::region::union $old [dict get $part region]]
            }
        }
    }
    return [list $pins $problems]
}

# Return the difference of two regions in both directions as findings
proc ::pusheet::abstract::differ {text lef drawn unit_um} {
    set findings {}
    set extra [::pusheet::region::difference $lef $drawn]
    set missing [::pusheet::region::difference $drawn $lef]
    if {[llength $extra]} {
        lappend findings "$text: the LEF holds [boxes_text $extra $unit_um] that the drawing does not"
    }
    if {[llength $missing]} {
        lappend findings "$text: the drawing holds [boxes_text $missing $unit_um] that the LEF does not"
    }
    return $findings
}

# Return the lef_pins findings of one cell against one macro
# The drawn pins are the result of drawn_pins.
proc ::pusheet::abstract::lef_pins {cell drawn_pins sheets boundary macro unit_um} {
    set origin [expr {[dict exists $macro origin] ? [dict get $macro origin] : {0 0}}]
    lassign $drawn_pins pins findings

    # Hold the SIZE to the outline
    if {![dict exists $macro size]} {
        lappend findings "$cell: the macro gives no SIZE"
    } else {
        lassign [dict get $macro size] width height
        set outline [merged $sheets [list $boundary]]
        set size [::pusheet::region::polygon [::pusheet::lef::to_db [list 0 0 $width 0 $width $height 0 $height] $unit_um]]
        if {$outline ne $size} {
            lappend findings "$cell: SIZE $width BY $height differs from the $boundary outline [expr {[llength $outline] ? [boxes_text $outline $unit_um] : {, which is missing}}]"
        }
    }

    # Pair each LEF pin with a labelled net
    set lef_pins [dict get $macro pins]
    dict for {name pin} $lef_pins {
        if {![dict exists $pins $name]} {
            lappend findings "$cell: pin $name of the LEF has no label in the GDS"
        }
    }
    dict for {name drawn} $pins {
        if {![dict exists $lef_pins $name]} {
            lappend findings "$cell: label $name of the GDS has no pin in the LEF"
            continue
        }
        set shapes_of_pin [dict get $lef_pins $name shapes]

        # Compare layer by layer
        set names [dict keys [dict get $drawn layers]]
        foreach shape $shapes_of_pin {
            lappend names [lindex $shape 0]
        }
        foreach layer [lsort -unique $names] {
            if {$layer in {poly diff tap}} {
                continue
            }
            set lef [lef_region $shapes_of_pin $layer $origin $unit_um]
            set region [expr {[dict exists $drawn layers $layer] ? [dict get $drawn layers $layer] : {}}]
            lappend findings {*}[differ "$cell: pin $name on $layer" $lef $region $unit_um]
        }

        # Hold every 16-purpose shape of the pin
        foreach item [dict get $drawn pin_shapes] {
            lassign $item layer box
            set lef [lef_region $shapes_of_pin $layer $origin $unit_um]
            set region [::pusheet::region::boxes [list $box]]
            if {![::pusheet::region::inside $region $lef]} {
                lappend findings "$cell: pin $name does not hold its $layer pin shape [boxes_text $region $unit_um]"
            }
        }
    }
    return $findings
}

# Return the lef_obs findings of one cell against one macro
proc ::pusheet::abstract::lef_obs {cell drawn_pins sheets macro unit_um} {
    set origin [expr {[dict exists $macro origin] ? [dict get $macro origin] : {0 0}}]
    lassign $drawn_pins pins

    # Take the met1 of no pin, with the met1 blockage
    set pin_metal {}
    dict for {name drawn} $pins {
        if {[dict exists $drawn layers met1]} {
            set pin_metal [::pusheet::region::union $pin_metal [dict get $drawn layers met1]]
        }
    }
    set expected [::pusheet::region::union \
        [::pusheet::region::difference [merged $sheets 68/20] $pin_metal] [merged $sheets 68/10]]
    set obs [lef_region [dict get $macro obs] met1 $origin $unit_um]
    return [differ "$cell: OBS on met1" $obs $expected $unit_um]
}
