# LEF abstracts against the GDS sheets

namespace eval ::pusheet::abstract {
    # Conductors, and the cuts that join them, by pair
    variable conductors {
        poly 66/20 diff 65/20 tap 65/44 li1 67/20 met1 68/20
        met2 69/20 met3 70/20 met4 71/20 met5 72/20
    }
    variable cuts {
        66/44 {poly diff tap} {li1}
        67/44 {li1} {met1}
        68/44 {met1} {met2}
        69/44 {met2} {met3}
        70/44 {met3} {met4}
        71/44 {met4} {met5}
    }

    # Layers whose LEF pin is held within its film rather than to it
    variable wells {nwell pwell}

    # Pairs that break each conductor: gates in diffusion, and the resistor bodies and
    # shorts that Magic extracts as devices
    variable breaks {
        poly {66/13 66/15}
        diff {66/20 65/13}
        tap {}
        li1 {67/13 67/15}
        met1 {68/13 68/15}
        met2 {69/13 69/15}
        met3 {70/13 70/15}
        met4 {71/13 71/15}
        met5 {72/13 72/15}
    }

    # Boxes listed in full in one finding
    variable shown 4

    # Bin size in database units for finding the parts a cut overlaps
    variable bin 500

    # Classes of the LEF checks' findings: key, severity, what they hold and the pattern of their text
    variable classes {
        lef_pins {
            label_off_pin_shape error "a label off the pin shape of its own layer, on its conductor" \
                {: label \S+ on \S+ at \([^)]*\) has no \S+ pin shape under it$}
            no_macro error "a cell that the abstract has no macro for" {^\S+: \S+: no macro in the LEF$}
            no_size error "a macro with no SIZE" {: the macro gives no SIZE$}
            size_differs error "a SIZE and ORIGIN that differ from the cell's outline" {: SIZE \S+ BY \S+ at ORIGIN .* differs from the outline }
            pin_without_label error "a LEF pin with no label in the GDS" {: pin \S+ of the LEF has no label in the GDS$}
            pin_lost error "a labelled pin that the abstract has lost" {: label \S+ of the GDS has no pin in the LEF$}
            pin_empty error "a LEF pin that holds no shape" {: pin \S+ of the LEF holds no shape, }
            well_beyond error "a well pin that reaches beyond its well and pin shapes" {beyond the \S+ joined to the pin and its pin shapes$}
            lef_not_drawn error "LEF pin geometry that the pin's drawing does not hold" {: the LEF holds .* that the drawing does not$}
            drawn_as_obs warning "drawing of a pin that the LEF gives as OBS rather than in the pin" \
                {: the drawing holds .* that the LEF gives as OBS, not in the pin$}
            drawn_not_lef error "drawing of a pin that the LEF holds neither in the pin nor as OBS" \
                {: the drawing holds .* that the LEF does not$}
            shape_as_obs warning "a pin shape that the LEF gives as OBS rather than in the pin" \
                {does not hold its \S+ pin shape .*, which the LEF gives as OBS$}
            shape_not_held error "a pin shape that the LEF holds neither in the pin nor as OBS" {does not hold its \S+ pin shape }
        }
        lef_obs {
            no_macro error "a cell that the abstract has no macro for" {^\S+: \S+: no macro in the LEF$}
            met1_extra error "met1 OBS over no met1 of a net without a pin and no met1 blockage" \
                {: OBS on met1: the LEF holds .* that the drawing does not$}
            met1_open error "met1 of a net without a pin, or met1 blockage, that no OBS covers" \
                {: OBS on met1: the drawing holds .* that the LEF does not$}
            li1_open error "li1 of no pin that no OBS covers" {: OBS on li1: li1 of no pin at .* is not covered by OBS$}
            li1_extra error "li1 OBS with no li1 drawn under it" {: OBS on li1: the LEF holds .* with no li1 drawn under it$}
        }
    }
}

# Hold each abstract's pins to the sheets
proc ::pusheet::abstract::run_lef_pins {} {
    lassign [::pusheet::kit::loaded] library map shapes
    ::pusheet::kit::needs boundary
    set findings {}
    set unjudged [list "poly, diffusion and tap of every pin, which a LEF pin never carries"]

    # Give the drawing's own problems once, whatever the abstracts hold
    dict for {cell flat} $shapes {
        lassign [::pusheet::kit::drawn $cell] pins problems
        lappend findings {*}$problems
        dict for {name pin} $pins {
            if {[dict exists $pin lost]} {
                lappend unjudged "pin $name of $cell, whose every label lies off its conductor (see labels)"
            }
        }
        if {[lindex [::pusheet::kit::outline $cell] 0] eq ""} {
            lappend unjudged "the SIZE of $cell, as the cell's outline can't be decided"
        }
    }
    lappend findings {*}[against_abstracts lef_pins]
    set abstracts [::pusheet::kit::abstracts]
    return [dict create scope "[::pusheet::kit::count], [dict size $abstracts] abstracts" findings $findings \
        note "abstracts [join [dict keys $abstracts] {, }]" unjudged $unjudged]
}

# Hold each abstract's obstructions to the sheets
proc ::pusheet::abstract::run_lef_obs {} {
    ::pusheet::kit::needs boundary
    set findings [against_abstracts lef_obs]
    set abstracts [::pusheet::kit::abstracts]
    return [dict create scope "[::pusheet::kit::count], [dict size $abstracts] abstracts" findings $findings \
        note "abstracts [join [dict keys $abstracts] {, }]" \
        unjudged [list "OBS on poly and on met2 and above" "li1 OBS over the li1 of a pin, which keeps a router off it"]]
}

# Return the findings of lef_pins or lef_obs on every cell against every abstract, each named by its abstract
proc ::pusheet::abstract::against_abstracts {check} {
    lassign [::pusheet::kit::loaded] library map shapes unit_um
    upvar #0 ::pusheet::kit::regions regions
    set findings {}
    dict for {abstract macros} [::pusheet::kit::abstracts] {
        dict for {cell flat} $shapes {
            if {![dict exists $macros $cell]} {
                lappend findings "$abstract: $cell: no macro in the LEF"
                continue
            }
            set drawn_pins [::pusheet::kit::drawn $cell]
            set macro [dict get $macros $cell]
            set obstructed [::pusheet::kit::obstructed $abstract $cell $macro]
            if {$check eq "lef_pins"} {
                set box [lindex [::pusheet::kit::outline $cell] 0]
                set found [lef_pins $cell $drawn_pins $regions($cell) $box $macro $unit_um $obstructed]
            } else {
                set found [lef_obs $cell $drawn_pins $regions($cell) $macro $unit_um $obstructed]
            }
            foreach finding $found {
                lappend findings "$abstract: $finding"
            }
        }
    }
    return $findings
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
# A tap joins the well it lies in, nwell or the substrate outside it, as in Magic.
# The substrate is the outline {x0 y0 x1 y1} less nwell, and there is none where the outline is "".
proc ::pusheet::abstract::netlist {sheets outline} {
    variable conductors
    variable cuts
    set nwell [merged $sheets 64/20]

    # Take each conductor's boxes as drawn, less the gates and resistor bodies that break it
    # Sheets are taken with if rather than expr, which would build the string form of a whole sheet.
    variable breaks
    set regions {}
    dict for {name pair} $conductors {
        set boxes {}
        if {[dict exists $sheets $pair]} {
            set boxes [dict get $sheets $pair]
        }
        set cutters {}
        foreach cutter [dict get $breaks $name] {
            if {[dict exists $sheets $cutter]} {
                lappend cutters {*}[dict get $sheets $cutter]
            }
        }
        if {[llength $cutters]} {
            set pieces {}
            foreach box $boxes {
                lassign $box x0 y0 x1 y1
                set over {}
                foreach cutter $cutters {
                    lassign $cutter cx0 cy0 cx1 cy1
                    if {$cx0 < $x1 && $x0 < $cx1 && $cy0 < $y1 && $y0 < $cy1} {
                        lappend over $cutter
                    }
                }
                if {![llength $over]} {
                    lappend pieces $box
                    continue
                }
                lappend pieces {*}[::pusheet::region::rects [::pusheet::region::difference \
                    [::pusheet::region::boxes [list $box]] [::pusheet::region::boxes $over]]]
            }
            set boxes $pieces
        }
        dict set regions $name $boxes
    }
    dict set regions nwell {}
    if {[dict exists $sheets 64/20]} {
        dict set regions nwell [dict get $sheets 64/20]
    }
    if {$outline ne ""} {
        dict set regions pwell [::pusheet::region::rects [::pusheet::region::difference \
            [::pusheet::region::boxes [list $outline]] $nwell]]
    }

    # Split every conductor into its parts
    set parts {}
    set layers {}
    dict for {name boxes} $regions {
        foreach group [::pusheet::region::groups $boxes] {
            set id [dict size $parts]
            dict set parts $id [dict create layer $name boxes $group]
            dict lappend layers $name $id
        }
    }

    # Bin every part's boxes by layer, to find what a cut overlaps
    variable bin
    set index {}
    dict for {id part} $parts {
        set name [dict get $part layer]
        foreach box [dict get $part boxes] {
            lassign $box x0 y0 x1 y1
            for {set bx [expr {$x0 / $bin}]} {$bx <= $x1 / $bin} {incr bx} {
                for {set by [expr {$y0 / $bin}]} {$by <= $y1 / $bin} {incr by} {
                    dict lappend index $name,$bx,$by [list $id {*}$box]
                }
            }
        }
    }
    set netlist [dict create parts $parts layers $layers index $index]

    # Join the parts that each cut overlaps from below and from above, and each tap to its well
    dict for {id part} $parts {
        set parent($id) $id
    }
    foreach {pair below above} $cuts {
        if {![dict exists $sheets $pair]} {
            continue
        }
        foreach cut [dict get $sheets $pair] {
            join_parts parent [touching $netlist $below $cut] [touching $netlist $above $cut]
        }
    }
    if {[dict exists $layers tap]} {
        foreach id [dict get $layers tap] {
            foreach box [dict get $parts $id boxes] {
                join_parts parent [list $id] [touching $netlist {nwell pwell} $box]
            }
        }
    }

    # Gather the parts of each net under its root
    set nets {}
    set roots {}
    dict for {id part} $parts {
        set root $id
        while {$parent($root) != $root} {
            set root $parent($root)
        }
        dict set roots $id $root
        dict lappend nets $root $id
    }
    dict set netlist roots $roots
    dict set netlist nets $nets
    return $netlist
}

# Join the parts of one list with those of another, where both hold some, in the caller's union-find array
proc ::pusheet::abstract::join_parts {variable lower upper} {
    upvar 1 $variable parent
    if {![llength $lower] || ![llength $upper]} {
        return
    }
    foreach id [list {*}$lower {*}$upper] {
        while {$parent($id) != $id} {
            set id $parent($id)
        }
        lappend roots $id
    }
    set first [lindex $roots 0]
    foreach root [lrange $roots 1 end] {
        if {$root != $first} {
            set parent($root) $first
        }
    }
}

# Return the parts of some layers that overlap a box by some area
proc ::pusheet::abstract::touching {netlist names box} {
    variable bin
    lassign $box x0 y0 x1 y1
    set index [dict get $netlist index]
    set found {}
    foreach name $names {
        for {set bx [expr {$x0 / $bin}]} {$bx <= $x1 / $bin} {incr bx} {
            for {set by [expr {$y0 / $bin}]} {$by <= $y1 / $bin} {incr by} {
                if {![dict exists $index $name,$bx,$by]} {
                    continue
                }
                foreach entry [dict get $index $name,$bx,$by] {
                    lassign $entry id bx0 by0 bx1 by1
                    if {$bx0 < $x1 && $x0 < $bx1 && $by0 < $y1 && $y0 < $by1} {
                        dict set found $id 1
                    }
                }
            }
        }
    }
    return [dict keys $found]
}

# Return the parts of one layer whose boxes hold a point, edges included
proc ::pusheet::abstract::at {netlist name x y} {
    variable bin
    set key $name,[expr {$x / $bin}],[expr {$y / $bin}]
    set found {}
    if {[dict exists $netlist index $key]} {
        foreach entry [dict get $netlist index $key] {
            lassign $entry id x0 y0 x1 y1
            if {$x >= $x0 && $x <= $x1 && $y >= $y0 && $y <= $y1} {
                dict set found $id 1
            }
        }
    }
    return [dict keys $found]
}

# Return every part of the nets of a set of parts
proc ::pusheet::abstract::reach {netlist start} {
    set found {}
    foreach id $start {
        set root [dict get $netlist roots $id]
        if {![dict exists $found $root]} {
            dict set found $root [dict get $netlist nets $root]
        }
    }
    return [concat {*}[dict values $found]]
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

# Return the region of LEF shapes on one layer, in database units
# LEF shapes share the cell's own coordinates, and ORIGIN only places the outline, as KLayout reads it.
proc ::pusheet::abstract::lef_region {shapes layer unit_um} {
    set boxes {}
    foreach shape $shapes {
        if {[dict get $shape layer] ne $layer} {
            continue
        }

        # Convert the two corners of a RECT alone, which hold every value of its outline
        set xy [dict get $shape xy]
        lassign $xy ax ay bx by cx cy dx dy ex ey
        if {[llength $xy] == 10 && $bx eq $cx && $dx eq $ax && $ex eq $ax && $by eq $ay && $cy eq $dy && $ey eq $ay} {
            lassign [::pusheet::lef::to_db [list $ax $ay $cx $cy] $unit_um] x0 y0 x1 y1
            if {$x0 > $x1} {
                lassign [list $x1 $x0] x0 x1
            }
            if {$y0 > $y1} {
                lassign [list $y1 $y0] y0 y1
            }
            lappend boxes [list $x0 $y0 $x1 $y1]
            continue
        }
        set xy [::pusheet::lef::to_db $xy $unit_um]
        lappend boxes {*}[::pusheet::region::rects [::pusheet::region::polygon $xy]]
    }
    return [::pusheet::region::boxes $boxes]
}

# Return the labels of a cell on label pairs, as dicts of name, pair, layer name and point
proc ::pusheet::abstract::labels {shapes map} {
    set labels {}
    foreach {shape pair entry} [::pusheet::sheets::of_purpose $shapes $map label] {
        lappend labels [dict create name [dict get $shape string] pair $pair \
            layer [dict get $entry name] xy [dict get $shape xy]]
    }
    return $labels
}

# Return the pin pair of a layer name in the map, or ""
proc ::pusheet::abstract::pin_pair {map name} {
    variable pin_pairs
    set key [dict get $map checksum]
    if {![info exists pin_pairs($key)]} {
        set pin_pairs($key) {}
        dict for {pair entry} [dict get $map pairs] {
            if {[dict get $entry purpose] eq "pin" && ![dict exists $pin_pairs($key) [dict get $entry name]]} {
                dict set pin_pairs($key) [dict get $entry name] $pair
            }
        }
    }
    if {[dict exists $pin_pairs($key) $name]} {
        return [dict get $pin_pairs($key) $name]
    }
    return ""
}

# Return the pins a cell's drawing gives: for each label name, its 16-purpose shapes and connected drawing by layer
# A label off its pin shape but on its conductor is a problem once, and its net is grown
# from that conductor, so that nothing else is flagged for it. A label off its conductor, or
# on the substrate of a cell with no outline, is left to the labels and template checks, and
# its pin is marked lost where no other label of its name finds the net. The caller may give
# the cell's netlist, which is otherwise found here.
proc ::pusheet::abstract::drawn_pins {cell shapes sheets map outline unit_um {netlist ""}} {
    set drawings [::pusheet::sheets::drawings $map]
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
                lassign $box x0 y0 x1 y1
                if {$x1 > $x0 && $y1 > $y0 && $x >= $x0 && $x <= $x1 && $y >= $y0 && $y <= $y1} {
                    lappend under $box
                }
            }
        }
        if {$netlist eq ""} {
            set netlist [netlist $sheets $outline]
        }
        set start {}
        if {[llength $under]} {
            dict with pins $name {
                lappend pin_shapes {*}[lmap box $under {list $layer $box}]
            }
            foreach box $under {
                lappend start {*}[touching $netlist [list $layer] $box]
            }
        } else {

            # Grow the net from the conductor under a label that is off its pin shape
            if {[catch {::pusheet::sheets::film $cell $layer $sheets $drawings $outline} film]
                    || ![::pusheet::region::on [lindex $film 0] $x $y]} {
                set off_conductor($name) 1
                continue
            }
            lappend problems [format "%s: label %s on %s at (%.3f, %.3f) has no %s pin shape under it" \
                $cell $name [dict get $label pair] [expr {$x * $unit_um}] [expr {$y * $unit_um}] $layer]
            set start [at $netlist $layer $x $y]
        }
        set found($name) 1
        foreach id [reach $netlist $start] {
            set part [dict get $netlist parts $id]
            dict lappend reached($name) [dict get $part layer] {*}[dict get $part boxes]
            dict set ids($name) $id 1
        }
    }

    # Mark the pins whose every label lies off its conductor
    foreach name [array names off_conductor] {
        if {![info exists found($name)]} {
            dict set pins $name lost 1
        }
    }

    # Merge what each pin reached, layer by layer, and take every pin shape that overlaps one of its parts
    foreach name [array names reached] {
        set found_shapes {}
        dict for {layer boxes} $reached($name) {
            dict set pins $name layers $layer [::pusheet::region::boxes $boxes]
            set pair [pin_pair $map $layer]
            if {$pair eq "" || ![dict exists $sheets $pair]} {
                continue
            }
            foreach box [dict get $sheets $pair] {
                if {![info exists under_box($layer,$box)]} {
                    set under_box($layer,$box) [touching $netlist [list $layer] $box]
                }
                foreach id $under_box($layer,$box) {
                    if {[dict exists $ids($name) $id]} {
                        dict set found_shapes [list $layer $box] 1
                        break
                    }
                }
            }
        }
        dict with pins $name {
            set pin_shapes [lsort -unique [concat $pin_shapes [dict keys $found_shapes]]]
        }
    }
    return [list $pins $problems]
}

# Return the difference of two regions in both directions as findings
proc ::pusheet::abstract::differ {text lef drawn unit_um} {
    if {$lef eq $drawn} {
        return {}
    }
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
# The drawn pins are the result of drawn_pins, and the outline {x0 y0 x1 y1} is the one the
# cell is judged by, or "" where it can't be decided, which the template check reports. The
# caller may give the macro's OBS regions as a dict by layer, which are otherwise found here.
proc ::pusheet::abstract::lef_pins {cell drawn_pins sheets outline macro unit_um {obstructed {}}} {
    variable wells
    lassign $drawn_pins pins
    set findings {}

    # Hold the outline that SIZE and ORIGIN give to the drawn one
    if {![dict exists $macro size]} {
        lappend findings "$cell: the macro gives no SIZE"
    } elseif {$outline ne ""} {
        lassign [dict get $macro size] width height
        lassign [expr {[dict exists $macro origin] ? [dict get $macro origin] : {0 0}}] ox oy
        set x0 [expr {-$ox}]
        set y0 [expr {-$oy}]
        set x1 [expr {$width - $ox}]
        set y1 [expr {$height - $oy}]
        set size [::pusheet::region::polygon [::pusheet::lef::to_db [list $x0 $y0 $x1 $y0 $x1 $y1 $x0 $y1] $unit_um]]
        set drawn_outline [::pusheet::region::boxes [list $outline]]
        if {$drawn_outline ne $size} {
            lappend findings "$cell: SIZE $width BY $height at ORIGIN $ox $oy differs from the outline [boxes_text $drawn_outline $unit_um]"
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
        if {[dict exists $drawn lost]} {
            continue
        }
        if {![dict exists $lef_pins $name]} {
            lappend findings "$cell: label $name of the GDS has no pin in the LEF"
            continue
        }
        set shapes_of_pin [dict get $lef_pins $name shapes]
        if {![llength $shapes_of_pin]} {
            lappend findings "$cell: pin $name of the LEF holds no shape, so no router can reach it"
            continue
        }

        # Compare layer by layer
        set names [dict keys [dict get $drawn layers]]
        foreach shape $shapes_of_pin {
            lappend names [dict get $shape layer]
        }
        set lef_of {}
        foreach layer [lsort -unique $names] {
            if {$layer in {poly diff tap}} {
                continue
            }
            set lef [lef_region $shapes_of_pin $layer $unit_um]
            dict set lef_of $layer $lef
            set region {}
            if {[dict exists $drawn layers $layer]} {
                set region [dict get $drawn layers $layer]
            }

            # Hold a well pin within its film and pin shapes, not to the film, because Magic
            # writes the whole film and the PDK's HD LEF writes the pin shape alone
            if {$layer in $wells} {
                set allowed $region
                foreach item [dict get $drawn pin_shapes] {
                    if {[lindex $item 0] eq $layer} {
                        set allowed [::pusheet::region::union $allowed [::pusheet::region::boxes [list [lindex $item 1]]]]
                    }
                }
                set beyond [::pusheet::region::difference $lef $allowed]
                if {[llength $beyond]} {
                    lappend findings "$cell: pin $name on $layer: the LEF holds [boxes_text $beyond $unit_um]\
                        beyond the $layer joined to the pin and its pin shapes"
                }
                continue
            }
            if {$lef eq $region} {
                continue
            }
            set text "$cell: pin $name on $layer"
            set extra [::pusheet::region::difference $lef $region]
            if {[llength $extra]} {
                lappend findings "$text: the LEF holds [boxes_text $extra $unit_um] that the drawing does not"
            }

            # Tell the drawing that the LEF obstructs from the drawing it leaves open
            set missing [::pusheet::region::difference $region $lef]
            if {![llength $missing]} {
                continue
            }
            if {![dict exists $obstructed $layer]} {
                dict set obstructed $layer [obstruction $macro $layer $unit_um]
            }
            set obs [dict get $obstructed $layer]
            set covered [::pusheet::region::intersect $missing $obs]
            set open [::pusheet::region::difference $missing $obs]
            if {[llength $open]} {
                lappend findings "$text: the drawing holds [boxes_text $open $unit_um] that the LEF does not"
            }
            if {[llength $covered]} {
                lappend findings "$text: the drawing holds [boxes_text $covered $unit_um] that the LEF gives as OBS, not in the pin"
            }
        }

        # Hold every 16-purpose shape of the pin
        foreach item [dict get $drawn pin_shapes] {
            lassign $item layer box
            if {[dict exists $lef_of $layer]} {
                set lef [dict get $lef_of $layer]
            } else {
                set lef [lef_region $shapes_of_pin $layer $unit_um]
            }
            set region [::pusheet::region::boxes [list $box]]
            if {[::pusheet::region::inside $region $lef]} {
                continue
            }
            set text "$cell: pin $name does not hold its $layer pin shape [boxes_text $region $unit_um]"
            if {![dict exists $obstructed $layer]} {
                dict set obstructed $layer [obstruction $macro $layer $unit_um]
            }
            if {[::pusheet::region::inside $region [::pusheet::region::union $lef [dict get $obstructed $layer]]]} {
                append text ", which the LEF gives as OBS"
            }
            lappend findings $text
        }
    }
    return $findings
}

# Return the region of a macro's OBS on one layer
proc ::pusheet::abstract::obstruction {macro layer unit_um} {
    return [lef_region [dict get $macro obs] $layer $unit_um]
}

# Return the lef_obs findings of one cell against one macro
# The metal of a drawn pin that the macro does not hold is no pin of this LEF, so it must be obstructed.
# met1 OBS must equal the met1 of no pin with the met1 blockage. li1 OBS is held one way in each
# direction: every li1 of no pin must lie under it, and it must lie over drawn li1 or li1 blockage.
# li1 OBS over a pin's own li1 keeps a router off that li1 and is not flagged, because the
# PDK's HD LEF carries the supply li1 that way in every macro. The caller may give the OBS
# regions as for lef_pins.
proc ::pusheet::abstract::lef_obs {cell drawn_pins sheets macro unit_um {obstructed {}}} {
    foreach layer {met1 li1} {
        if {![dict exists $obstructed $layer]} {
            dict set obstructed $layer [obstruction $macro $layer $unit_um]
        }
    }
    lassign $drawn_pins pins

    # Take the LEF li1 of the pins that the drawing lost
    set lef_pins [dict get $macro pins]
    set lost_li1 {}
    dict for {name drawn} $pins {
        if {[dict exists $lef_pins $name] && [dict exists $drawn lost]} {
            set lost_li1 [::pusheet::region::union $lost_li1 [lef_region [dict get $lef_pins $name shapes] li1 $unit_um]]
        }
    }

    # Take the met1 and li1 of no pin that the macro holds, and the drawn li1 and li1 blockage
    # They are kept by cell name and pins until ::pusheet::sheets::forget, since the abstracts
    # of a cell mostly hold the same pins.
    variable no_pin_of
    set key [list $cell [lsort [dict keys $lef_pins]]]
    if {![info exists no_pin_of($key)]} {
        set pin_metal {met1 {} li1 {}}
        dict for {name drawn} $pins {
            if {![dict exists $lef_pins $name]} {
                continue
            }
            foreach layer {met1 li1} {
                if {[dict exists $drawn layers $layer]} {
                    dict set pin_metal $layer [::pusheet::region::union [dict get $pin_metal $layer] [dict get $drawn layers $layer]]
                }
            }
        }
        set no_pin_of($key) [list \
            [::pusheet::region::union [::pusheet::region::difference [merged $sheets 68/20] [dict get $pin_metal met1]] \
                [merged $sheets 68/10]] \
            [::pusheet::region::difference [merged $sheets 67/20] [dict get $pin_metal li1]] \
            [merged $sheets {67/20 67/10}]]
    }
    lassign $no_pin_of($key) expected free drawn_li1

    # Hold met1 OBS to the met1 of no pin, with the met1 blockage
    set findings [differ "$cell: OBS on met1" [dict get $obstructed met1] $expected $unit_um]

    # Hold li1 OBS over the li1 of no pin, and over drawn li1 alone
    # OBS equal to the li1 of no pin, as Magic writes it, lies over drawn li1 and covers all it must.
    set obs [dict get $obstructed li1]
    if {$obs eq $free} {
        return $findings
    }
    if {[llength $lost_li1]} {
        set obs_or_lost [::pusheet::region::union $obs $lost_li1]
    } else {
        set obs_or_lost $obs
    }
    set open [::pusheet::region::difference $free $obs_or_lost]
    if {[llength $open]} {
        lappend findings "$cell: OBS on li1: li1 of no pin at [boxes_text $open $unit_um] is not covered by OBS"
    }
    set bare [::pusheet::region::difference $obs $drawn_li1]
    if {[llength $bare]} {
        lappend findings "$cell: OBS on li1: the LEF holds [boxes_text $bare $unit_um] with no li1 drawn under it"
    }
    return $findings
}
