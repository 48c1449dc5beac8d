# Abutment of row cells by edge profiles

namespace eval ::pusheet::abutment {
    # Implants, which join or keep their spacing at an edge and never overlap each other
    variable implants {nsdm psdm}

    # Spacing rules of the layers that join at the side edges, by map name
    variable rule_names {nsdm nsd.2 psdm psd.2 npc npc.2}

    # Orientations of a cell in a row, and in the flipped row above or below
    variable row_orientations {N FN}
    variable flipped_orientations {FS S}

    # Classes of the abutment check's findings: key, severity, what they hold and the pattern of their text
    variable classes {
        abutment {
            rail error "a rail that does not continue across the shared edge" {: the \S+ rail does not continue: }
            nwell error "nwell that does not join across the shared edge, or stops nearer than nwell.2a across a shared rail" \
                {: nwell break: }
            approach error "shapes of a held layer nearer than twice its setback across the shared edge" {less than twice the setback of }
            overlap error "nsdm over psdm across the shared edge or rail" {: \S+ of .* overlaps \S+ of }
            spacing error "implants or joining layers that stop nearer than their spacing" {, less than [a-z]+\.\d\w* \(}
        }
    }
}

# Judge every pair of row cells, in every flip, through the profiles of their edges
proc ::pusheet::abutment::run_abutment {} {
    lassign [::pusheet::kit::loaded] library map shapes unit_um
    upvar #0 ::pusheet::kit::regions regions
    set start [clock microseconds]
    ::pusheet::kit::needs boundary
    set prepared [prepare [::pusheet::kit::template] $unit_um]
    set abstracts [::pusheet::kit::abstracts]
    set drawings [::pusheet::sheets::drawings $map]
    set layers [list met1 li1 nwell {*}[dict keys [dict get $prepared joins]]]
    dict for {key entry} [dict get $prepared held] {
        lappend layers {*}[dict get $entry names]
    }
    set findings {}
    set cells {}
    set off {}
    set framed_films {}
    dict for {cell flat} $shapes {
        set macros [::pusheet::kit::macros $abstracts $cell]
        lassign [::pusheet::kit::framed $cell $macros [dict get $prepared height]] frame reason
        if {$reason ne ""} {
            lappend off "$cell, which is no row cell, as $reason"
            continue
        }
        lassign $frame x0 y0 x1 y1
        set films {}
        foreach layer [lsort -unique $layers] {
            dict set films $layer [shift \
                [lindex [::pusheet::sheets::film $cell $layer $regions($cell) $drawings $frame] 0] [expr {-$x0}] [expr {-$y0}]]
        }
        lappend framed_films $cell [list [expr {$x1 - $x0}] $films]
    }

    # Reach as far as the held layers of any cell reach past their own edges, then profile every edge
    set prepared [windows $prepared [dict values $framed_films]]
    foreach {cell entry} $framed_films {
        lassign $entry width films
        lappend cells [list $cell [profiles $films $width $prepared]]
    }
    if {![llength $cells]} {
        error "no cell is a row cell of [::pusheet::templates::um [dict get $prepared height] $unit_um] um, so no pair can be judged"
    }
    set judged [judge $cells $prepared $unit_um]
    set breaks 0
    foreach item [dict get $judged findings] {
        lassign $item kind text
        lappend findings $text
        incr breaks [expr {$kind eq "nwell"}]
    }
    set row_count [llength $cells]
    lassign [dict get $judged rail_pairs] top_pairs top_profiles bottom_pairs bottom_profiles
    set lines [list \
        "side edges: [dict get $judged edges] edges of $row_count row cells in [dict get $judged side_profiles] profiles\
            for [expr {4 * $row_count * $row_count}] ordered junctions in N and FN; their rails, nwell and joining layers\
            in [dict get $judged joined_profiles] profiles, [dict get $judged side_pairs] pairs judged; the shapes near the edge\
            of [dict get $judged held_layers] held layers in [dict get $judged approach_values] profiles, judged in order of\
            their nearest approach" \
        "shared rails: $top_profiles top and $bottom_profiles bottom profiles, $top_pairs and $bottom_pairs pairs judged\
            for [expr {$row_count * $row_count}] cell pairs across each rail in N or FN below FS or S" \
        "nwell continuity: [expr {[dict get $judged side_pairs] + $top_pairs + $bottom_pairs}] pairs judged, $breaks nwell breaks"]
    lappend lines [format "time: %.2f s" [expr {([clock microseconds] - $start) / 1e6}]]
    return [dict create scope "$row_count row cells" findings $findings note [join [dict get $prepared sources] "; "] \
        lines $lines unjudged $off]
}

# Return a spacing rule in um and its source, the Magic technology file or the template where the file states none
proc ::pusheet::abutment::rule {name fallback about} {
    if {![catch {::pusheet::checks::rule $name} value]} {
        return [list $value "the Magic technology file"]
    }
    if {![string match "checks: no rule $name in the drc section*" $value]} {
        error $value
    }
    return [list $fallback $about]
}

# Return the values the abutment check needs, in database units, with a text that gives their sources
proc ::pusheet::abutment::prepare {template unit_um} {
    variable implants
    variable rule_names
    set prepared {}
    foreach {key name} {row_height height rail_width rail strap_width strap nwell_overhang overhang} {
        dict set prepared $name [::pusheet::templates::units [::pusheet::templates::value $template $key] $key $unit_um]
    }
    set setback [::pusheet::templates::value $template setback]
    set joins [::pusheet::templates::value $template side_joins]
    set sources {}

    # Read the spacing of each layer that joins at the side edges
    set spacing {}
    set spacing_um [::pusheet::templates::value $template implant_spacing]
    foreach layer $implants {
        set name [dict get $rule_names $layer]
        lassign [rule $name $spacing_um "the template's implant_spacing, as the Magic technology file states none"] value source
        dict set spacing $layer [list [::pusheet::templates::units $value "$name spacing" $unit_um] $name]
        dict lappend sources $source "$name [format %.3f $value] um"
    }
    foreach layer $joins {
        if {$layer in $implants} {
            continue
        }
        set key ""
        dict for {candidate names} $::pusheet::templates::setback_layers {
            if {$layer in $names} {
                set key $candidate
            }
        }
        if {$key eq "" || ![dict exists $setback $key]} {
            error "the template's side_joins names $layer, which has no setback"
        }
        set name [expr {[dict exists $rule_names $layer] ? [dict get $rule_names $layer] : "$layer spacing"}]
        set twice [expr {2 * [dict get $setback $key]}]
        lassign [rule $name $twice "twice the template's setback of $key, as the Magic technology file states none"] value source
        dict set spacing $layer [list [::pusheet::templates::units $value "$name spacing" $unit_um] $name]
        dict lappend sources $source "$name [format %.3f $value] um"
    }
    dict set prepared joins $spacing

    # Hold every other setback layer to twice its setback, summed over both sides of an edge
    set held {}
    dict for {key names} $::pusheet::templates::setback_layers {
        if {$key eq "implant"} {
            continue
        }
        set kept [lmap name $names {expr {$name in $joins ? [continue] : $name}}]
        if {![llength $kept]} {
            continue
        }
        if {![dict exists $setback $key]} {
            error "the template gives no setback $key"
        }
        set distance [::pusheet::templates::units [dict get $setback $key] "setback of $key" $unit_um]
        dict set held $key [dict create names $kept spacing [expr {2 * $distance}]]
    }
    dict set prepared held $held

    # Take the nwell spacing from the Magic technology file
    if {[catch {::pusheet::checks::rule nwell.2a} value]} {
        error "rule nwell.2a could not be read: $value"
    }
    dict set prepared nwell_space [::pusheet::templates::units $value "nwell.2a spacing" $unit_um]
    dict lappend sources "the Magic technology file" "nwell.2a [format %.3f $value] um"
    dict set prepared sources [lmap {source rules} $sources {string cat [join $rules ", "] " from " $source}]
    return $prepared
}

# Return why a framed cell is no row cell, or "" when it is one
# The first abstract that gives a SIZE is the one a placer reads, so its height counts as well as the frame's.
proc ::pusheet::abutment::off_row {frame macros height unit_um} {
    lassign $frame x0 y0 x1 y1
    if {$y1 - $y0 != $height} {
        return "its height is [::pusheet::templates::um [expr {$y1 - $y0}] $unit_um] um"
    }
    dict for {abstract macro} $macros {
        if {[dict size $macro] && [dict exists $macro size]} {
            lassign [::pusheet::lef::to_db [dict get $macro size] $unit_um] size_x size_y
            if {$size_y != $height} {
                return "abstract $abstract gives a height of [::pusheet::templates::um $size_y $unit_um] um"
            }
            break
        }
    }
    return ""
}

# Return a region moved by dx and dy
proc ::pusheet::abutment::shift {region dx dy} {
    if {$dx == 0 && $dy == 0} {
        return $region
    }
    return [lmap slab $region {
        lassign $slab y0 y1 intervals
        list [expr {$y0 + $dy}] [expr {$y1 + $dy}] [lmap x $intervals {expr {$x + $dx}}]
    }]
}

# Return a region mirrored about x = 0
proc ::pusheet::abutment::mirror {region} {
    return [lmap slab $region {
        lassign $slab y0 y1 intervals
        set mirrored {}
        foreach {a b} $intervals {
            set mirrored [linsert $mirrored 0 [expr {-$b}] [expr {-$a}]]
        }
        list $y0 $y1 $mirrored
    }]
}

# Return the part of a region within a distance of one side edge, with x measured outward from that edge
proc ::pusheet::abutment::near_edge {region side width distance height} {
    if {$side eq "right"} {
        set part [::pusheet::region::clip $region [list [expr {$width - $distance}] [expr {-$height}] \
            [expr {$width + $distance}] [expr {2 * $height}]]]
        return [shift $part [expr {-$width}] 0]
    }
    return [mirror [::pusheet::region::clip $region [list [expr {-$distance}] [expr {-$height}] $distance [expr {2 * $height}]]]]
}

# Return the distinct extents of a region past the top or bottom edge at each x of the cell's width
# A value is how far the topmost (or lowest) part at some x lies beyond the edge, negative where it stops short.
proc ::pusheet::abutment::skyline {region side width height} {
    set region [::pusheet::region::clip $region [list 0 [expr {-$height}] $width [expr {2 * $height}]]]
    if {$side eq "top"} {
        set region [lreverse $region]
    }
    set covered {}
    set values {}
    set whole [list 0 $width]
    foreach slab $region {
        lassign $slab y0 y1 intervals
        if {[llength [::pusheet::region::combine_intervals minus $intervals $covered]]} {
            lappend values [expr {$side eq "top" ? $y1 - $height : -$y0}]
        }
        set covered [::pusheet::region::combine_intervals or $covered $intervals]
        if {$covered eq $whole} {
            break
        }
    }
    return [lsort -integer -unique $values]
}

# Return the prepared values with a window for each held layer: its spacing, plus the
# furthest that any cell's shapes of the layer reach past its own side edges
# Cells is a list of {width films}. A profile that holds every shape within the window
# of its edge holds every shape that can come nearer than the spacing to a neighbour's.
proc ::pusheet::abutment::windows {prepared cells} {
    dict for {key entry} [dict get $prepared held] {
        set reach 0
        foreach cell $cells {
            lassign $cell width films
            foreach name [dict get $entry names] {
                foreach slab [dict get $films $name] {
                    set past [expr {max(-[lindex $slab 2 0], [lindex $slab 2 end] - $width)}]
                    if {$past > $reach} {
                        set reach $past
                    }
                }
            }
        }
        dict set prepared held $key window [expr {[dict get $entry spacing] + $reach}]
    }
    return $prepared
}

# Return boxes {distance y0 y1} sorted by y, with boxes of one distance that meet in y joined
proc ::pusheet::abutment::joined_spans {boxes} {
    set spans {}
    foreach box [lsort -integer -index 1 [lsort -integer -index 0 $boxes]] {
        lassign $box distance y0 y1
        set last [lindex $spans end]
        if {[llength $last] && [lindex $last 0] == $distance && [lindex $last 2] == $y0} {
            lset spans end 2 $y1
        } else {
            lappend spans $box
        }
    }
    return [lsort -integer -index 1 $spans]
}

# Return the edge profiles of one cell, {left P right P top V bottom V}, from its films moved to a frame at the origin
# Films is a dict of layer name and merged region. A side profile holds the rail
# met1 at the edge, nwell and the joining layers near it, and the shapes of every
# held layer within its window of the edge as {distance y0 y1}, the distance measured
# inward from the edge. A top or bottom profile holds the skyline of nwell and the implants.
proc ::pusheet::abutment::profiles {films width prepared} {
    variable implants
    dict with prepared {}
    set half [expr {$rail / 2}]
    set bands [list bottom [list [expr {-$half}] $half] top [list [expr {$height - $half}] [expr {$height + $half}]]]

    # Take the rails and the li1 straps under them as joined, so that only what lies past the edge there counts
    set strap_half [expr {$strap / 2}]
    set exempt(met1) [list -$half $half [expr {$height - $half}] [expr {$height + $half}]]
    set exempt(li1) [list -$strap_half $strap_half [expr {$height - $strap_half}] [expr {$height + $strap_half}]]

    # Take the shapes of every held layer near each side edge, slab by slab
    # The first and last interval of a slab are its nearest to the edges, so the others are left out.
    set near {left {} right {}}
    dict for {key entry} $held {
        set window [expr {[dict exists $entry window] ? [dict get $entry window] : [dict get $entry spacing]}]
        set close(left) {}
        set close(right) {}
        foreach name [dict get $entry names] {
            set joined_bands [expr {[info exists exempt($name)] ? $exempt($name) : {}}]
            foreach slab [dict get $films $name] {
                lassign $slab y0 y1 intervals
                set banded 0
                foreach {b0 b1} $joined_bands {
                    if {$y0 >= $b0 && $y1 <= $b1} {
                        set banded 1
                        break
                    }
                }
                set left [lindex $intervals 0]
                set right [expr {$width - [lindex $intervals end]}]
                if {$left < $window && (!$banded || $left < 0)} {
                    lappend close(left) [list $left $y0 $y1]
                }
                if {$right < $window && (!$banded || $right < 0)} {
                    lappend close(right) [list $right $y0 $y1]
                }
            }
        }
        foreach side {left right} {
            dict set near $side $key [joined_spans $close($side)]
        }
    }

    set met1 [dict get $films met1]
    set nwell [dict get $films nwell]
    set profiles {}
    foreach side {left right} {
        set column [expr {$side eq "left" ? 0 : $width - 1}]

        # Rails at the edge column
        set rails {}
        foreach {band span} $bands {
            lassign $span b0 b1
            set found [::pusheet::region::clip $met1 [list $column [expr {$b0 - 1}] [expr {$column + 1}] [expr {$b1 + 1}]]]
            dict set rails $band [concat {*}[lmap slab $found {lrange $slab 0 1}]]
        }

        # Nwell within the overhang and each joining layer within its spacing
        set window [near_edge $nwell $side $width [expr {$overhang + 1}] $height]
        set joined [dict create nwell [list [expr {[llength $nwell] > 0}] $window]]
        dict for {layer entry} $joins {
            dict set joined $layer [near_edge [dict get $films $layer] $side $width [lindex $entry 0] $height]
        }

        dict set profiles $side [dict create rails $rails joined $joined approach [dict get $near $side]]
    }
    foreach side {top bottom} {
        set values {}
        foreach layer [list nwell {*}$implants] {
            dict set values $layer [skyline [dict get $films $layer] $side $width $height]
        }
        dict set profiles $side $values
    }
    return $profiles
}

# Tell whether two boxes overlap or share an edge of some length
proc ::pusheet::abutment::joined {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    set dx [expr {min($ax1, $bx1) - max($ax0, $bx0)}]
    set dy [expr {min($ay1, $by1) - max($ay0, $by0)}]
    return [expr {$dx >= 0 && $dy >= 0 && ($dx > 0 || $dy > 0)}]
}

# Return the squared distance between two boxes
proc ::pusheet::abutment::distance2 {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    set dx [expr {max(0, $bx0 - $ax1, $ax0 - $bx1)}]
    set dy [expr {max(0, $by0 - $ay1, $ay0 - $by1)}]
    return [expr {$dx * $dx + $dy * $dy}]
}

# Return the group of each box of a list, joining boxes that overlap or share an edge
proc ::pusheet::abutment::grouped {boxes} {
    set count [llength $boxes]
    set parent {}
    for {set i 0} {$i < $count} {incr i} {
        lappend parent $i
    }
    for {set i 0} {$i < $count} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            if {![joined [lindex $boxes $i] [lindex $boxes $j]]} {
                continue
            }
            set a $i
            while {[lindex $parent $a] != $a} {
                set a [lindex $parent $a]
            }
            set b $j
            while {[lindex $parent $b] != $b} {
                set b [lindex $parent $b]
            }
            if {$a != $b} {
                lset parent $a $b
            }
        }
    }
    set groups {}
    for {set i 0} {$i < $count} {incr i} {
        set root $i
        while {[lindex $parent $root] != $root} {
            set root [lindex $parent $root]
        }
        lappend groups $root
    }
    return $groups
}

# Return the least distance between two lists of boxes, in um
proc ::pusheet::abutment::um_between {first second unit_um} {
    set nearest [tcl::mathfunc::min {*}[lmap box $first {
        tcl::mathfunc::min {*}[lmap other $second {distance2 $box $other}]
    }]]
    return [::pusheet::templates::um [expr {sqrt($nearest)}] $unit_um]
}

# Format a y span of database units as um
proc ::pusheet::abutment::span {y0 y1 unit_um} {
    return "y = [::pusheet::templates::um $y0 $unit_um] to [::pusheet::templates::um $y1 $unit_um]"
}

# Return the findings of one side junction, as {kind text} with @A@ for the left cell and @B@ for the right
# Left is the right edge profile of the left cell and right the left edge profile of the right cell.
proc ::pusheet::abutment::side {left right prepared unit_um} {
    return [list {*}[side_joined [dict get $left rails] [dict get $left joined] \
        [dict get $right rails] [dict get $right joined] $prepared $unit_um] \
        {*}[side_held [dict get $left approach] [dict get $right approach] $prepared $unit_um]]
}

# Return the findings of the rails, nwell and joining layers of one side junction
proc ::pusheet::abutment::side_joined {left_rails left right_rails right prepared unit_um} {
    variable implants
    set findings {}

    # Hold the rails to each other at the shared edge
    foreach band {bottom top} {
        set a [dict get $left_rails $band]
        set b [dict get $right_rails $band]
        if {$a eq $b && ![llength $a]} {
            lappend findings [list rail "the $band rail does not continue: neither @A@ nor @B@ has its met1 at the shared edge"]
        } elseif {$a ne $b} {
            set texts {}
            foreach spans [list $a $b] {
                lappend texts [expr {[llength $spans] ? [join [lmap {y0 y1} $spans {span $y0 $y1 $unit_um}] ", "] : "nothing"}]
            }
            lappend findings [list rail "the $band rail does not continue: its met1 at the shared edge spans\
                [lindex $texts 0] in @A@ and [lindex $texts 1] in @B@"]
        }
    }

    # Join every piece of nwell near the edge to the other cell's
    lassign [dict get $left nwell] has_a window_a
    lassign [dict get $right nwell] has_b window_b
    set boxes_a [::pusheet::region::rects $window_a]
    set boxes_b [::pusheet::region::rects [mirror $window_b]]
    if {($has_a || $has_b) && ![llength $boxes_a] && ![llength $boxes_b]} {
        if {$has_a && $has_b} {
            set text "neither the nwell of @A@ nor that of @B@ reaches the shared edge"
        } else {
            set text "the nwell of [expr {$has_a ? "@A@" : "@B@"}] does not reach the shared edge, and\
                [expr {$has_a ? "@B@" : "@A@"}] draws none"
        }
        lappend findings [list nwell "nwell break: $text"]
    }
    set boxes [concat $boxes_a $boxes_b]
    set tags [concat [lrepeat [llength $boxes_a] a] [lrepeat [llength $boxes_b] b]]
    set groups [grouped $boxes]
    set sides {}
    foreach group $groups tag $tags {
        dict lappend sides $group $tag
    }
    set alone(a) {}
    set alone(b) {}
    foreach box $boxes group $groups tag $tags {
        if {[llength [lsort -unique [dict get $sides $group]]] == 1} {
            lappend alone($tag) $box
        }
    }
    set spans {}
    foreach tag {a b} {
        if {[llength $alone($tag)]} {
            set y0 [tcl::mathfunc::min {*}[lmap box $alone($tag) {lindex $box 1}]]
            set y1 [tcl::mathfunc::max {*}[lmap box $alone($tag) {lindex $box 3}]]
            dict set spans $tag [span $y0 $y1 $unit_um]
        }
    }
    if {[dict size $spans] == 2} {
        set apart [um_between $alone(a) $alone(b) $unit_um]
        lappend findings [list nwell "nwell break: the nwells of @A@ ([dict get $spans a]) and @B@ ([dict get $spans b])\
            stop $apart um apart at the shared edge"]
    } elseif {[dict size $spans] == 1} {
        set own [dict keys $spans]
        lassign [expr {$own eq "a" ? {@A@ @B@ b} : {@B@ @A@ a}}] name other other_tag
        set facing [expr {$other_tag eq "a" ? $boxes_a : $boxes_b}]
        if {[llength $facing]} {
            lappend findings [list nwell "nwell break: the nwell of $name at [dict get $spans $own] stops\
                [um_between $alone($own) $facing $unit_um] um short of the nwell of $other at the shared edge"]
        } else {
            lappend findings [list nwell "nwell break: the nwell of $name at [dict get $spans $own] meets no nwell of $other,\
                which draws none within [::pusheet::templates::um [expr {[dict get $prepared overhang] + 1}] $unit_um] um\
                of the shared edge"]
        }
    }

    # Keep nsdm off psdm across the edge
    foreach {first second} [concat $implants [lreverse $implants]] {
        set boxes_first [::pusheet::region::rects [dict get $left $first]]
        set boxes_second [::pusheet::region::rects [mirror [dict get $right $second]]]
        set overlap {}
        foreach a $boxes_first {
            lassign $a ax0 ay0 ax1 ay1
            foreach b $boxes_second {
                lassign $b bx0 by0 bx1 by1
                if {min($ax1, $bx1) > max($ax0, $bx0) && min($ay1, $by1) > max($ay0, $by0)} {
                    lappend overlap [list [expr {max($ax0, $bx0)}] [expr {max($ay0, $by0)}] \
                        [expr {min($ax1, $bx1)}] [expr {min($ay1, $by1)}]]
                }
            }
        }
        if {[llength $overlap]} {
            set region [::pusheet::region::boxes $overlap]
            lassign [::pusheet::region::extent $region] x0 y0 x1 y1
            lappend findings [list overlap "$first of @A@ overlaps $second of @B@ at [span $y0 $y1 $unit_um],\
                from [::pusheet::templates::um $x0 $unit_um] to [::pusheet::templates::um $x1 $unit_um] um about the shared edge"]
        }
    }

    # Join each joining layer to the other cell's or keep it its spacing away
    dict for {layer entry} [dict get $prepared joins] {
        lassign $entry spacing name
        set boxes_a [::pusheet::region::rects [dict get $left $layer]]
        set boxes_b [::pusheet::region::rects [mirror [dict get $right $layer]]]
        set count_a [llength $boxes_a]
        set groups [grouped [concat $boxes_a $boxes_b]]
        set worst ""
        foreach a $boxes_a group_a [lrange $groups 0 $count_a-1] {
            foreach b $boxes_b group_b [lrange $groups $count_a end] {
                if {$group_a == $group_b} {
                    continue
                }
                set gap [distance2 $a $b]
                if {$gap < $spacing * $spacing && ($worst eq "" || $gap < [lindex $worst 0])} {
                    set worst [list $gap $a $b]
                }
            }
        }
        if {$worst ne ""} {
            lassign $worst gap a b
            lappend findings [list spacing "$layer of @A@ at [span [lindex $a 1] [lindex $a 3] $unit_um] and of @B@ at\
                [span [lindex $b 1] [lindex $b 3] $unit_um] are [::pusheet::templates::um [expr {sqrt($gap)}] $unit_um] um apart\
                across the shared edge, less than $name ([::pusheet::templates::um $spacing $unit_um] um)"]
        }
    }
    return $findings
}

# Return the nearest distance of one held layer's shapes of two cells across their shared edge, and the two shapes
# Each list holds {distance y0 y1} of one side profile. The value is negative by the width
# of an overlap where the shapes overlap in y, and otherwise the Euclidean distance.
proc ::pusheet::abutment::nearest {left right} {
    set worst ""
    foreach a $left {
        lassign $a da ay0 ay1
        foreach b $right {
            lassign $b db by0 by1
            set gap [expr {$da + $db}]
            set shared [expr {min($ay1, $by1) - max($ay0, $by0)}]
            if {$gap < 0 && $shared > 0} {
                set value $gap
            } else {
                set value [expr {sqrt(max($gap, 0) ** 2 + max(-$shared, 0) ** 2)}]
            }
            if {$worst eq "" || $value < [lindex $worst 0]} {
                set worst [list $value $a $b]
            }
        }
    }
    return $worst
}

# Return the findings of the held layers of one side junction, whose shapes must keep twice the setback apart
proc ::pusheet::abutment::side_held {left right prepared unit_um} {
    set findings {}
    dict for {key entry} [dict get $prepared held] {
        set a [dict get $left $key]
        set b [dict get $right $key]
        if {![llength $a] || ![llength $b]} {
            continue
        }
        set spacing [dict get $entry spacing]
        lassign [nearest $a $b] value box_a box_b
        if {$value >= $spacing} {
            continue
        }
        lassign $box_a da ay0 ay1
        lassign $box_b db by0 by1
        set apart [expr {$value < 0 ? "overlap by [::pusheet::templates::um [expr {-$value}] $unit_um] um" :
            "come [::pusheet::templates::um $value $unit_um] um apart"}]
        lappend findings [list approach "[join [dict get $entry names] { and }] of @A@ at [span $ay0 $ay1 $unit_um] and of @B@\
            at [span $by0 $by1 $unit_um] $apart across the shared edge ([::pusheet::templates::um $da $unit_um] and\
            [::pusheet::templates::um $db $unit_um] um from it), less than twice the setback of $key\
            ([::pusheet::templates::um $spacing $unit_um] um)"]
    }
    return $findings
}

# Return the findings of two cells that face each other across a shared rail, given their top or bottom profiles
# Either cell may sit anywhere along the other, so every value of one is held against every value of the other.
proc ::pusheet::abutment::across {first second rail prepared unit_um} {
    variable implants
    set findings {}

    # Keep the nwells joined or nwell.2a apart
    set space [dict get $prepared nwell_space]
    set worst ""
    foreach a [dict get $first nwell] {
        foreach b [dict get $second nwell] {
            set gap [expr {-($a + $b)}]
            if {$gap > 0 && $gap < $space && ($worst eq "" || $gap < $worst)} {
                set worst $gap
            }
        }
    }
    if {$worst ne ""} {
        lappend findings [list nwell "nwell break: the nwells of @A@ and @B@ stop [::pusheet::templates::um $worst $unit_um] um\
            apart across the $rail rail, less than nwell.2a ([::pusheet::templates::um $space $unit_um] um)"]
    }

    # Keep each implant joined or its spacing apart, and off the other implant
    foreach layer $implants {
        lassign [dict get $prepared joins $layer] spacing name
        set worst ""
        foreach a [dict get $first $layer] {
            foreach b [dict get $second $layer] {
                set gap [expr {-($a + $b)}]
                if {$gap > 0 && $gap < $spacing && ($worst eq "" || $gap < $worst)} {
                    set worst $gap
                }
            }
        }
        if {$worst ne ""} {
            lappend findings [list spacing "$layer of @A@ and @B@ stop [::pusheet::templates::um $worst $unit_um] um apart\
                across the $rail rail, less than $name ([::pusheet::templates::um $spacing $unit_um] um)"]
        }
    }
    foreach {one other} [concat $implants [lreverse $implants]] {
        set worst ""
        foreach a [dict get $first $one] {
            foreach b [dict get $second $other] {
                set depth [expr {$a + $b}]
                if {$depth > 0 && ($worst eq "" || $depth > $worst)} {
                    set worst $depth
                }
            }
        }
        if {$worst ne ""} {
            lappend findings [list overlap "$one of @A@ overlaps $other of @B@ by [::pusheet::templates::um $worst $unit_um] um\
                across the $rail rail"]
        }
    }
    return $findings
}

# Return whether one first use {cell orientation cell orientation} comes before another
proc ::pusheet::abutment::before {a b} {
    foreach x $a y $b {
        if {$x != $y} {
            return [expr {$x < $y}]
        }
    }
    return 0
}

# Number the distinct profiles of one kind of edge, keeping each one's count and first uses
proc ::pusheet::abutment::number {variable profile uses} {
    upvar 1 $variable numbered
    if {![dict exists $numbered ids $profile]} {
        set id [dict size [dict get $numbered ids]]
        dict set numbered ids $profile $id
        dict lappend numbered profiles $profile
        dict lappend numbered counts 0
        foreach use [dict keys $uses] {
            dict set numbered first $use $id ""
        }
    }
    set id [dict get $numbered ids $profile]
    dict set numbered counts [lreplace [dict get $numbered counts] $id $id [expr {[lindex [dict get $numbered counts] $id] + 1}]]
    dict for {use key} $uses {
        set first [dict get $numbered first $use $id]
        if {$first eq "" || [before $key $first]} {
            dict set numbered first $use $id $key
        }
    }
    return $id
}

# Write a finding of a junction with its first cell pair and the number of pairs it stands for
proc ::pusheet::abutment::finding {found names first_a first_b words count} {
    variable row_orientations
    variable flipped_orientations
    lassign $first_a index_a orientation_a
    lassign $first_b index_b orientation_b
    set name_a [lindex $names $index_a]
    set name_b [lindex $names $index_b]
    lassign $words joining flipped
    set orientations_b [expr {$flipped ? $flipped_orientations : $row_orientations}]
    set pair "$name_a ([lindex $row_orientations $orientation_a]) $joining $name_b ([lindex $orientations_b $orientation_b])"
    set shared [expr {$count == 1 ? "1 cell pair has" : "$count cell pairs share"}]

    # Tell a cell from its own copy by its place
    set text_a $name_a
    set text_b $name_b
    if {$name_a eq $name_b} {
        lassign [dict get {then {"on the left" "on the right"} under {below above} over {above below}} $joining] place_a place_b
        set text_a "$name_a $place_a"
        set text_b "$name_b $place_b"
    }
    return [lmap item $found {
        set text [string map [list @A@ $text_a @B@ $text_b] [lindex $item 1]]
        list [lindex $item 0] "$pair: $text; $shared these edges"
    }]
}

# Judge every pair of row cells through their profiles, each distinct pair once
# Cells is a list of {name profiles} in library order. A junction of P then Q is
# the mirror image of Q then P, so each unordered pair is judged once and stands
# for both orders. The rails, nwell and joining layers of a side profile are
# judged pair by pair, and the near shapes of the held layers layer by layer, each
# profile against those whose nearest approach falls short of twice the setback with
# its own. Returns the findings as {kind text} and the counts.
proc ::pusheet::abutment::judge {cells prepared unit_um} {
    set names [lmap cell $cells {lindex $cell 0}]

    # Number the profiles and their parts; an edge faces right in N when it is the cell's right edge, and in FN when it is its left
    set empty [dict create ids {} profiles {} counts {} first {}]
    set sides $empty
    set joins $empty
    set tops $empty
    set bottoms $empty
    set held [dict get $prepared held]
    dict for {key entry} $held {
        set approaches($key) $empty
    }
    set index 0
    foreach cell $cells {
        set profiles [lindex $cell 1]
        foreach edge {left right} right_use {1 0} left_use {0 1} {
            set profile [dict get $profiles $edge]
            set uses [dict create right [list $index $right_use] left [list $index $left_use]]
            number sides $profile $uses
            number joins [list [dict get $profile rails] [dict get $profile joined]] $uses
            dict for {key value} [dict get $profile approach] {
                if {$value ne ""} {
                    number approaches($key) $value $uses
                }
            }
        }
        number tops [dict get $profiles top] [dict create any [list $index 0]]
        number bottoms [dict get $profiles bottom] [dict create any [list $index 0]]
        incr index
    }
    set findings {}

    # Judge each pair of the rails, nwell and joining layers of the side profiles
    set profiles [dict get $joins profiles]
    set counts [dict get $joins counts]
    set total [llength $profiles]
    set side_pairs 0
    for {set i 0} {$i < $total} {incr i} {
        set p [lindex $profiles $i]
        for {set j $i} {$j < $total} {incr j} {
            incr side_pairs
            set q [lindex $profiles $j]
            set found [side_joined {*}$p {*}$q $prepared $unit_um]
            if {![llength $found]} {
                continue
            }

            # Name the first cell pair of either order, judged in that order
            set one [concat [dict get $joins first right $i] [dict get $joins first left $j]]
            set two [concat [dict get $joins first right $j] [dict get $joins first left $i]]
            if {$i != $j && [before $two $one]} {
                set found [side_joined {*}$q {*}$p $prepared $unit_um]
                set one $two
            }
            set count [expr {[lindex $counts $i] * [lindex $counts $j] * ($i == $j ? 1 : 2)}]
            lappend findings {*}[finding $found $names [lrange $one 0 1] [lrange $one 2 3] {then 0} $count]
        }
    }

    # Judge each pair of near shapes of every held layer, in order of their nearest approach, until those keep twice the setback
    set values 0
    dict for {key entry} $held {
        set spacing [dict get $entry spacing]
        set numbered $approaches($key)
        set list [dict get $numbered profiles]
        incr values [llength $list]
        set nearest [lmap profile $list {tcl::mathfunc::min {*}[lmap box $profile {lindex $box 0}]}]
        set order [lsort -integer -indices $nearest]
        foreach i $order {
            set a [lindex $nearest $i]
            foreach j $order {
                set b [lindex $nearest $j]
                if {$a + $b >= $spacing} {
                    break
                }
                if {$b < $a || ($b == $a && $j < $i)} {
                    continue
                }
                set one [concat [dict get $numbered first right $i] [dict get $numbered first left $j]]
                set two [concat [dict get $numbered first right $j] [dict get $numbered first left $i]]
                set p [lindex $list $i]
                set q [lindex $list $j]
                set found [side_held [dict create $key $p] [dict create $key $q] [dict create held [dict create $key $entry]] $unit_um]
                if {$i != $j && [before $two $one]} {
                    set found [side_held [dict create $key $q] [dict create $key $p] [dict create held [dict create $key $entry]] $unit_um]
                    set one $two
                }
                if {![llength $found]} {
                    continue
                }
                set counts [dict get $numbered counts]
                set count [expr {[lindex $counts $i] * [lindex $counts $j] * ($i == $j ? 1 : 2)}]
                lappend findings {*}[finding $found $names [lrange $one 0 1] [lrange $one 2 3] {then 0} $count]
            }
        }
    }

    # Judge each pair of top profiles across the top rail, and of bottom profiles across the bottom rail
    set rail_pairs {}
    foreach numbered [list $tops $bottoms] rail {top bottom} words {{under 1} {over 1}} {
        set profiles [dict get $numbered profiles]
        set counts [dict get $numbered counts]
        set total [llength $profiles]
        set pairs 0
        for {set i 0} {$i < $total} {incr i} {
            for {set j $i} {$j < $total} {incr j} {
                incr pairs
                set found [across [lindex $profiles $i] [lindex $profiles $j] $rail $prepared $unit_um]
                if {![llength $found]} {
                    continue
                }
                set one [concat [dict get $numbered first any $i] [dict get $numbered first any $j]]
                set two [concat [dict get $numbered first any $j] [dict get $numbered first any $i]]
                if {$i != $j && [before $two $one]} {
                    set found [across [lindex $profiles $j] [lindex $profiles $i] $rail $prepared $unit_um]
                    set one $two
                }
                set count [expr {[lindex $counts $i] * [lindex $counts $j] * ($i == $j ? 1 : 2)}]
                lappend findings {*}[finding $found $names [lrange $one 0 1] [lrange $one 2 3] $words $count]
            }
        }
        lappend rail_pairs $pairs $total
    }
    return [dict create findings $findings edges [expr {2 * [llength $cells]}] \
        side_profiles [llength [dict get $sides profiles]] joined_profiles [llength [dict get $joins profiles]] \
        side_pairs $side_pairs approach_values $values held_layers [dict size $held] rail_pairs $rail_pairs]
}
