# Pin access on met1 tracks

namespace eval ::pusheet::access {
    # Classes of the access check's findings: key, severity, what they hold and the pattern of their text
    # A pin on which no via can land is an error, and one with fewer crossings than the template's minimum is a warning.
    variable classes {
        access {
            no_li1 error "a signal pin with no li1 joined to its pin shape, whose crossings can't be counted" \
                {: pin \S+ has no li1 joined to its pin shape}
            no_crossing error "a signal pin with no reachable crossing, on which no via can land" {: pin \S+ has no reachable crossing, }
            below_minimum warning "a signal pin with fewer reachable crossings than the template's minimum, but at least one" \
                {: pin \S+ has \d+ reachable crossings? \(tracks? [\d ]+\), fewer than the minimum of }
        }
    }
}

# Count the reachable met1 track crossings of every signal pin
proc ::pusheet::access::run_access {} {
    lassign [::pusheet::kit::loaded] library map shapes unit_um
    upvar #0 ::pusheet::kit::regions regions
    ::pusheet::kit::needs boundary
    set rules {}
    foreach rule {mcon.1 met1.4 met1.5 met1.2} {
        if {[catch {::pusheet::checks::rule $rule} value]} {
            error "rule $rule could not be read: $value"
        }
        dict set rules $rule $value
    }
    set template [::pusheet::kit::template]
    set prepared [prepare $template $rules $unit_um]
    set abstracts [::pusheet::kit::abstracts]
    set findings {}
    set lines {}
    set unjudged {}
    dict for {cell flat} $shapes {
        set macros [::pusheet::kit::macros $abstracts $cell]
        lassign [cell $cell [::pusheet::kit::drawn $cell] [::pusheet::kit::roles $cell $macros] $regions($cell) $prepared] \
            found listed
        lappend findings {*}$found
        lappend lines {*}$listed
        foreach line $listed {
            if {[regexp {^pin (\S+) (\S+): (.*), crossings not counted$} $line -> name pin why]} {
                lappend unjudged "pin $pin of $name, $why"
            }
        }
    }
    set reachable [dict get $template track_reachable]
    set note "[llength $lines] signal pins, at least [dict get $prepared minimum] crossings on tracks\
        [join $reachable { to }] at y = [dict get $template track_first] + [dict get $template met1_pitch] k um,\
        [join [lmap {rule value} $rules {list $rule $value}] {, }] um from the Magic technology file,\
        mcon centres on a [format %.3f [expr {[dict get $prepared grid] * $unit_um}]] um grid"
    return [dict create scope [::pusheet::kit::count] findings $findings note $note lines $lines unjudged $unjudged]
}

# Return the rules and tracks the access check needs, in database units
# Rules are mcon.1, met1.4, met1.5 and met1.2, each in um.
proc ::pusheet::access::prepare {template rules unit_um} {
    set pin_layer [::pusheet::templates::value $template pin_layer]
    if {$pin_layer ne "li1"} {
        error "the access check counts mcons on li1 pins, and the template's pin layer is $pin_layer"
    }
    set pitch [::pusheet::templates::units [::pusheet::templates::value $template met1_pitch] met1_pitch $unit_um]
    set first [::pusheet::templates::units [::pusheet::templates::value $template track_first] track_first $unit_um]
    set reachable [::pusheet::templates::value $template track_reachable]
    set minimum [::pusheet::templates::value $template min_crossings]
    if {[llength $reachable] != 2 || ![string is integer -strict [lindex $reachable 0]]
            || ![string is integer -strict [lindex $reachable 1]] || [lindex $reachable 1] < [lindex $reachable 0]} {
        error "the template's track_reachable \"$reachable\" is not a first and a last track"
    }
    if {![string is integer -strict $minimum] || $minimum < 1} {
        error "the template's min_crossings \"$minimum\" is not a whole number above 0"
    }
    set tracks {}
    for {set k [lindex $reachable 0]} {$k <= [lindex $reachable 1]} {incr k} {
        lappend tracks $k [expr {$first + $k * $pitch}]
    }

    # Convert the rules and the 5 nm grid of mcon centres
    set prepared [dict create tracks $tracks minimum $minimum]
    foreach {name rule} {cut mcon.1 all met1.4 two met1.5 space met1.2} {
        if {![dict exists $rules $rule]} {
            error "no value for rule $rule"
        }
        dict set prepared $name [::pusheet::templates::units [dict get $rules $rule] "rule $rule" $unit_um]
    }
    if {[dict get $prepared cut] % 2} {
        error "the mcon size is an odd number of database units, so its centre is off the grid"
    }
    dict set prepared grid [::pusheet::templates::units 0.005 "mcon grid" $unit_um]
    return $prepared
}

# Return the x intervals over which a region covers the whole band from y0 to y1
proc ::pusheet::access::covered {region y0 y1} {
    set covered ""
    set reached $y0
    foreach slab $region {
        lassign $slab bottom top intervals
        if {$top <= $y0} {
            continue
        }
        if {$bottom >= $y1} {
            break
        }
        if {$bottom > $reached} {
            return {}
        }
        if {$covered eq ""} {
            set covered $intervals
        } else {
            set covered [::pusheet::region::combine_intervals and $covered $intervals]
        }
        if {![llength $covered]} {
            return {}
        }
        set reached $top
    }
    if {$reached < $y1} {
        return {}
    }
    return $covered
}

# Return the smallest whole distance d with d * d + offset * offset >= space * space
proc ::pusheet::access::clearance {space offset} {
    set needed [expr {$space * $space - $offset * $offset}]
    set distance [expr {int(ceil(sqrt($needed)))}]
    while {$distance * $distance < $needed} {
        incr distance
    }
    while {$distance > 0 && ($distance - 1) * ($distance - 1) >= $needed} {
        incr distance -1
    }
    return $distance
}

# Tell whether some multiple of the grid lies in one of the intervals [start, end)
proc ::pusheet::access::on_grid {intervals grid} {
    foreach {start end} $intervals {
        set x [expr {-((-$start) / $grid) * $grid}]
        if {$x < $end} {
            return 1
        }
    }
    return 0
}

# Return the tracks on which an mcon fits in a pin's li1, and those of them that are reachable
# A track is reachable where an mcon centred on it, at an x on the grid, lies
# inside the li1 and its met1 landing in either orientation keeps the met1
# spacing from every other met1 box, measured as a Euclidean distance.
proc ::pusheet::access::tracks {li1 obstacles prepared} {
    dict with prepared {}
    set half [expr {$cut / 2}]
    set fits {}
    set reachable {}
    foreach {k y} $tracks {

        # Find the mcon centres that lie inside the li1, as intervals [start, end)
        set centres {}
        foreach {x0 x1} [covered $li1 [expr {$y - $half}] [expr {$y + $half}]] {
            if {$x1 - $x0 >= $cut} {
                lappend centres [expr {$x0 + $half}] [expr {$x1 - $half + 1}]
            }
        }
        if {![on_grid $centres $grid]} {
            continue
        }
        lappend fits $k

        # Take away the centres whose landing comes too near other met1, in each orientation
        foreach {half_x half_y} [list [expr {$half + $two}] [expr {$half + $all}] [expr {$half + $all}] [expr {$half + $two}]] {
            set low [expr {$y - $half_y}]
            set high [expr {$y + $half_y}]
            set blocked {}
            foreach box $obstacles {
                lassign $box ox0 oy0 ox1 oy1
                set offset [expr {$oy0 - $high > $low - $oy1 ? $oy0 - $high : $low - $oy1}]
                if {$offset < 0} {
                    set offset 0
                }
                if {$offset >= $space} {
                    continue
                }
                set distance [clearance $space $offset]
                lappend blocked [list [expr {$ox0 - $half_x - $distance + 1}] [expr {$ox1 + $half_x + $distance}]]
            }
            set free $centres
            if {[llength $blocked]} {
                set free [::pusheet::region::combine_intervals minus $centres \
                    [::pusheet::region::merge_intervals $blocked]]
            }
            if {[on_grid $free $grid]} {
                lappend reachable $k
                break
            }
        }
    }
    return [list $fits $reachable]
}

# Return the findings and the report lines of one cell's signal pins
# Drawn pins are the result of drawn_pins, and roles the result of ::pusheet::templates::roles.
proc ::pusheet::access::cell {cell drawn_pins roles sheets prepared} {
    lassign $drawn_pins pins
    set minimum [dict get $prepared minimum]

    # Take every met1 drawing and blockage of the cell
    set metal [::pusheet::abstract::merged $sheets {68/20 68/10}]
    set findings {}
    set lines {}
    foreach name [lsort -dictionary [dict keys $roles]] {
        set pin [dict get $roles $name]
        if {[dict get $pin role] ne "signal"} {
            continue
        }

        # List a signal pin off li1, which the template check flags, with no count
        if {"li1" ni [dict get $pin layers]} {
            lappend lines "pin $cell $name: labelled on [join [dict get $pin layers] { and }], crossings not counted"
            continue
        }
        if {[dict exists $pins $name lost]} {
            lappend lines "pin $cell $name: its label lies off its conductor, crossings not counted"
            continue
        }
        if {![dict exists $pins $name layers li1]} {
            lappend findings "$cell: pin $name has no li1 joined to its pin shape, so its crossings can't be counted"
            lappend lines "pin $cell $name: no li1"
            continue
        }

        # Keep the pin's own met1 out of the obstacles
        set others $metal
        if {[dict exists $pins $name layers met1]} {
            set others [::pusheet::region::difference $metal [dict get $pins $name layers met1]]
        }
        lassign [tracks [dict get $pins $name layers li1] [::pusheet::region::rects $others] $prepared] fits reachable
        switch [llength $reachable] {
            0 {
                set line "pin $cell $name: 0 crossings"
                set found "no reachable crossing"
            }
            1 {
                set line "pin $cell $name: 1 crossing, track $reachable"
                set found "1 reachable crossing (track $reachable)"
            }
            default {
                set line "pin $cell $name: [llength $reachable] crossings, tracks [join $reachable { }]"
                set found "[llength $reachable] reachable crossings (tracks [join $reachable { }])"
            }
        }

        # Name the tracks on which the mcon fits but its landing comes too near other met1
        set blocked [lmap k $fits {expr {$k in $reachable ? [continue] : $k}}]
        if {[llength $blocked]} {
            append line ", landing blocked on track[expr {[llength $blocked] > 1 ? "s" : ""}] [join $blocked { }]"
        }
        lappend lines $line
        if {[llength $reachable] < $minimum} {
            lappend findings "$cell: pin $name has $found, fewer than the minimum of $minimum"
        }
    }
    return [list $findings $lines]
}
