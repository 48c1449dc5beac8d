# Cell template check

namespace eval ::pusheet::templates {
    # Layers held to each setback of the template, by map name
    variable setback_layers {
        diff {diff tap}
        poly {poly}
        npc {npc}
        li1 {li1}
        met1 {met1}
        implant {nsdm psdm}
    }

    # Labels on these layers belong to a well, not to a signal
    variable wells {nwell pwell}

    # Classes of the template check's findings: key, severity, what they hold and the pattern of their text
    # The views of a cell that contradict each other are errors, and a cell off its library's template is a warning.
    variable classes {
        template {
            outline_pieces error "a boundary pair that is not one rectangle" {: the \S+ outline is not one rectangle: }
            area_differs error "an 81/4 that disagrees with the boundary and the LEF SIZE" {: 81/4 spans .*, not the \S+ outline }
            boundary_differs error "a boundary that disagrees with 81/4 and the LEF SIZE, which agree" \
                {: the \S+ outline .* disagrees with 81/4 and the SIZE of abstract .*, so the cell is judged by theirs$}
            no_outline error "a cell whose boundary, 81/4 and LEF SIZE disagree or are all missing, so no outline is decided" \
                {, so the cell is judged by no outline$}
            no_macro error "a cell that an abstract has no macro for, so its SIZE can't be held" {: abstract \S+ has no macro, so its SIZE }
            no_size error "a macro with no SIZE" {: abstract \S+ gives no SIZE$}
            size_differs error "a LEF SIZE or ORIGIN that differs from the outline" {: abstract \S+ gives SIZE .*, not the outline }
            boundary_missing warning "no boundary pair, where 81/4 and the LEF SIZE agree on the outline" \
                {: no \S+ outline, so the cell is judged by .*, on which 81/4 and the SIZE of abstract .* agree$}
            size_only warning "no boundary pair and no 81/4, so the cell is judged by its LEF SIZE" \
                {: no \S+ outline and no 81/4, so the cell is judged by the SIZE of abstract }
            origin warning "an outline whose lower left corner is not at the origin" {: the outline's lower left corner is at }
            height warning "a cell whose height is not the row height, which is not held further" {: height \S+ um, not the row height of }
            width warning "a width that is not a whole number of sites" {: width \S+ um is not a whole number of }
            rail warning "a rail off the template's rail" {: the \S+ rail (lacks met1 at|at the \S+ edge spans) }
            nwell warning "nwell outside the template's nwell, or missing where it joins the neighbours'" \
                {: nwell (lies outside the template's nwell|is missing where it joins) }
            implant warning "an implant off the template's spans at a side edge, past a side edge, or in a kind that draws none" \
                {: (\S+ cells draw no \S+, but it has |\S+ at the \S+ edge spans y = |\S+ reaches past the side edges at )}
            setback warning "a shape within its layer's setback of an edge" {: .* within the \S+ um setback of the }
            pin_layer warning "a signal pin labelled on another layer than the template's pin layer" {: signal pin \S+ is labelled on }
        }
    }
}

# Hold every cell to the library's template
proc ::pusheet::templates::run_template {} {
    lassign [::pusheet::kit::loaded] library map shapes unit_um
    upvar #0 ::pusheet::kit::regions regions
    ::pusheet::kit::needs boundary
    set template_path [::pusheet::kit::needs template]
    set prepared [prepare [::pusheet::kit::template] $unit_um]
    set kinds [::pusheet::kit::needs kinds]
    set abstracts [::pusheet::kit::abstracts]
    set findings {}
    set tally {}
    set unjudged {}
    dict for {cell flat} $shapes {
        set cell_kind [kind $cell $kinds]
        dict incr tally $cell_kind
        set macros [::pusheet::kit::macros $abstracts $cell]
        lassign [::pusheet::kit::outline $cell] box about
        lappend findings {*}$about
        if {$box eq ""} {
            lappend unjudged "$cell, as its outline can't be decided"
        }
        lappend findings {*}[cell $cell $flat $regions($cell) $map $box $macros $cell_kind $prepared $unit_um]
        lappend findings {*}[pin_layers $cell [::pusheet::kit::roles $cell $macros] [dict get $prepared pin_layer]]
    }
    set kinds_text [join [lmap {name number} $tally {list $number $name}] {, }]
    return [dict create scope [::pusheet::kit::count] findings $findings note "template $template_path, $kinds_text cells" \
        unjudged $unjudged]
}

# Read a template file into its dict
# The file runs in its own interpreter and must set ::pusheet::template.
proc ::pusheet::templates::read {path} {
    if {![file isfile $path]} {
        error "no template at $path"
    }
    set interpreter [interp create]
    set status [catch {interp eval $interpreter [list source $path]} message]
    if {!$status && [catch {interp eval $interpreter {set ::pusheet::template}} template]} {
        set status 1
        set message "$path sets no ::pusheet::template"
    }
    interp delete $interpreter
    if {$status} {
        error "template $path: $message"
    }
    if {[catch {dict size $template}]} {
        error "template $path: ::pusheet::template is not a dict"
    }
    return $template
}

# Return a template value, or an error that names the missing key
proc ::pusheet::templates::value {template args} {
    if {![dict exists $template {*}$args]} {
        error "the template gives no [join $args { }]"
    }
    return [dict get $template {*}$args]
}

# Convert a length in um to database units, or stop when it is off the database grid
proc ::pusheet::templates::units {value what unit_um} {
    if {![string is double -strict $value]} {
        error "the template's $what \"$value\" is not a number"
    }
    set count [expr {round($value / $unit_um)}]
    if {abs($value - $count * $unit_um) > 1e-6} {
        error "the template's $what $value um is off the $unit_um um grid"
    }
    return $count
}

# Return the values the template check needs, in database units
proc ::pusheet::templates::prepare {template unit_um} {
    variable setback_layers
    set prepared [dict create pin_layer [value $template pin_layer] side_joins [value $template side_joins]]
    foreach {key name} {
        site_width site row_height height rail_width rail strap_width strap
        well_edge well_edge nwell_overhang overhang
    } {
        dict set prepared $name [units [value $template $key] $key $unit_um]
    }
    foreach key [dict keys $setback_layers] {
        dict set prepared setback $key [units [value $template setback $key] "setback of $key" $unit_um]
    }

    # Read each kind's implant spans as pairs of y from bottom to top
    set implants {}
    dict for {kind spans} [value $template implants] {
        dict set implants $kind {}
        if {[catch {dict size $spans}]} {
            error "the template's implants of $kind are not a dict"
        }
        dict for {layer pairs} $spans {
            if {[llength $pairs] % 2 || ![llength $pairs]} {
                error "the template's $layer span of $kind is not pairs of y"
            }
            set ys {}
            foreach y $pairs {
                lappend ys [units $y "$layer span of $kind" $unit_um]
            }
            foreach {y0 y1} $ys {
                if {$y1 <= $y0} {
                    error "the template's $layer span of $kind runs down from $y0 to $y1"
                }
            }
            dict set implants $kind $layer $ys
        }
    }
    dict set prepared implants $implants
    return $prepared
}

# Return the kind of a cell from the library's list of name patterns and kinds
proc ::pusheet::templates::kind {cell kinds} {
    foreach {pattern kind} $kinds {
        if {[string match $pattern $cell]} {
            return $kind
        }
    }
    error "no pattern of the library's kinds matches cell $cell"
}

# Return each label name of a cell with its role (signal, supply or well) and label layers
# A pin is a supply where any abstract gives it USE POWER or GROUND, and a well
# where it is labelled on nwell or pwell.
proc ::pusheet::templates::roles {shapes map macros} {
    variable wells
    set layers {}
    foreach label [::pusheet::abstract::labels $shapes $map] {
        dict lappend layers [dict get $label name] [dict get $label layer]
    }
    set roles {}
    dict for {name on} $layers {
        set role signal
        foreach macro $macros {
            if {[dict exists $macro pins $name use] && [dict get $macro pins $name use] in {POWER GROUND}} {
                set role supply
            }
        }
        foreach layer $on {
            if {$layer in $wells} {
                set role well
            }
        }
        dict set roles $name [dict create role $role layers [lsort -unique $on]]
    }
    return $roles
}

# Return a box as a region
proc ::pusheet::templates::box {x0 y0 x1 y1} {
    return [::pusheet::region::boxes [list [list $x0 $y0 $x1 $y1]]]
}

# Format a length in database units as um
proc ::pusheet::templates::um {value unit_um} {
    return [format %.3f [expr {$value * $unit_um}]]
}

# Format a box {x0 y0 x1 y1} of database units in um
proc ::pusheet::templates::box_text {box unit_um} {
    lassign $box x0 y0 x1 y1
    return "([um $x0 $unit_um], [um $y0 $unit_um])-([um $x1 $unit_um], [um $y1 $unit_um])"
}

# Return the outline {x0 y0 x1 y1} that a cell is judged by, or "" where it can't be decided, and the findings on it
# The boundary pair counts unless it is missing, or disagrees with an 81/4 that is
# present and with every abstract's SIZE. Then the box on which 81/4 and a SIZE agree
# counts, and the disagreement is a finding. Magic writes 81/4 only where a device is
# drawn, so a cell without 81/4 is judged by its boundary, or by the SIZE where it has
# no boundary either. Macros is a dict of abstract name and the cell's macro in it.
proc ::pusheet::templates::outline {cell sheets boundary macros unit_um} {
    set findings {}
    set drawn [::pusheet::abstract::merged $sheets [list $boundary]]
    set bound [::pusheet::region::extent $drawn]
    if {[llength [::pusheet::region::rects $drawn]] > 1} {
        lappend findings "$cell: the $boundary outline is not one rectangle: [::pusheet::abstract::boxes_text $drawn $unit_um]"
    }
    set marked [::pusheet::region::extent [::pusheet::abstract::merged $sheets {81/4}]]

    # Take the box that each abstract's SIZE and ORIGIN give
    set sized {}
    dict for {abstract macro} $macros {
        if {![dict size $macro] || ![dict exists $macro size]} {
            continue
        }
        lassign [::pusheet::lef::to_db [dict get $macro size] $unit_um] width height
        lassign [expr {[dict exists $macro origin] ? [::pusheet::lef::to_db [dict get $macro origin] $unit_um] : {0 0}}] ox oy
        dict lappend sized [list [expr {-$ox}] [expr {-$oy}] [expr {$width - $ox}] [expr {$height - $oy}]] $abstract
    }
    set sizes [expr {[dict size $sized] ? "the SIZE of [join [lmap {box names} $sized {string cat "abstract [join $names { and }] " [box_text $box $unit_um]}] {, }]" : "no LEF SIZE"}]

    # Decide between the boundary, 81/4 and the SIZE
    if {$bound ne "" && ($marked eq "" || $marked eq $bound)} {
        return [list $bound $findings]
    }
    if {$bound ne ""} {
        if {[dict exists $sized $bound]} {
            lappend findings "$cell: 81/4 spans [box_text $marked $unit_um], not the $boundary outline [box_text $bound $unit_um]\
                that the SIZE of abstract [join [dict get $sized $bound] { and }] gives"
            return [list $bound $findings]
        }
        if {[dict exists $sized $marked]} {
            lappend findings "$cell: the $boundary outline [box_text $bound $unit_um] disagrees with 81/4 and the SIZE of abstract\
                [join [dict get $sized $marked] { and }], which agree on [box_text $marked $unit_um], so the cell is judged by theirs"
            return [list $marked $findings]
        }
        lappend findings "$cell: the $boundary outline [box_text $bound $unit_um], 81/4 [box_text $marked $unit_um] and $sizes\
            disagree, so the cell is judged by no outline"
        return [list "" $findings]
    }
    if {$marked ne "" && [dict exists $sized $marked]} {
        lappend findings "$cell: no $boundary outline, so the cell is judged by [box_text $marked $unit_um], on which 81/4 and\
            the SIZE of abstract [join [dict get $sized $marked] { and }] agree"
        return [list $marked $findings]
    }
    if {$marked eq "" && [dict size $sized] == 1} {
        lassign $sized box names
        lappend findings "$cell: no $boundary outline and no 81/4, so the cell is judged by the SIZE of abstract\
            [join $names { and }], [box_text $box $unit_um]"
        return [list $box $findings]
    }
    if {$marked eq "" && ![dict size $sized]} {
        lappend findings "$cell: no $boundary outline, no 81/4 and no LEF SIZE, so the cell is judged by no outline"
    } elseif {$marked eq ""} {
        lappend findings "$cell: no $boundary outline and no 81/4, and $sizes disagree, so the cell is judged by no outline"
    } else {
        lappend findings "$cell: no $boundary outline, and 81/4 [box_text $marked $unit_um] and $sizes disagree,\
            so the cell is judged by no outline"
    }
    return [list "" $findings]
}

# Return the findings of one cell against the template
# Macros is a dict of abstract name and the cell's macro in it, empty where it has none.
# The outline {x0 y0 x1 y1} is the one that outline returns, and nothing is held where it is "".
proc ::pusheet::templates::cell {cell shapes sheets map outline macros kind prepared unit_um} {
    variable setback_layers
    set drawings [::pusheet::sheets::drawings $map]
    dict with prepared {}
    set findings {}
    if {$outline eq ""} {
        return {}
    }

    # Merge each layer the check reads once
    set implant_layers [lsort -unique [concat {*}[lmap {name pattern} $implants {dict keys $pattern}]]]
    foreach name [lsort -unique [concat met1 nwell $implant_layers {*}[dict values $setback_layers]]] {
        set merged($name) [lindex [::pusheet::sheets::film $cell $name $sheets $drawings $outline] 0]
    }

    # Hold the outline to the origin
    lassign $outline x0 y0 x1 y1
    if {$x0 != 0 || $y0 != 0} {
        lappend findings "$cell: the outline's lower left corner is at ([um $x0 $unit_um], [um $y0 $unit_um]), not at the origin"
    }
    set width [expr {$x1 - $x0}]
    set cell_height [expr {$y1 - $y0}]
    if {$cell_height != $height} {
        lappend findings "$cell: height [um $cell_height $unit_um] um, not the row height of [um $height $unit_um] um; the rest is not held"
        return $findings
    }
    if {$width <= 0 || $width % $site} {
        lappend findings "$cell: width [um $width $unit_um] um is not a whole number of [um $site $unit_um] um sites"
    }

    # Hold each abstract's SIZE and ORIGIN to the outline
    dict for {abstract macro} $macros {
        if {![dict size $macro]} {
            lappend findings "$cell: abstract $abstract has no macro, so its SIZE can't be held"
            continue
        }
        if {![dict exists $macro size]} {
            lappend findings "$cell: abstract $abstract gives no SIZE"
            continue
        }
        lassign [::pusheet::lef::to_db [dict get $macro size] $unit_um] size_x size_y
        set origin [expr {[dict exists $macro origin] ? [::pusheet::lef::to_db [dict get $macro origin] $unit_um] : {0 0}}]
        if {$size_x != $width || $size_y != $cell_height || $origin ne {0 0}} {
            lappend findings "$cell: abstract $abstract gives SIZE [join [dict get $macro size] { BY }] at ORIGIN\
                [join [lmap value $origin {um $value $unit_um}]], not the outline [um $width $unit_um] BY [um $cell_height $unit_um] at the origin"
        }
    }

    # Hold the rails on both edges, across the full width
    set met1 $merged(met1)
    set half [expr {$rail / 2}]
    set exempt(met1) {}
    foreach edge [list 0 $height] name {bottom top} {
        set band_box [list 0 [expr {$edge - $half}] $width [expr {$edge + $half}]]
        set band [box {*}$band_box]
        set exempt(met1) [::pusheet::region::union $exempt(met1) $band]
        set missing [::pusheet::region::difference $band [::pusheet::region::clip $met1 $band_box]]
        if {[llength $missing]} {
            lappend findings "$cell: the $name rail lacks met1 at [::pusheet::abstract::boxes_text $missing $unit_um]"
        }
        foreach x [list 0 [expr {$width - 1}]] side {left right} {
            set column [list $x [expr {$edge - $half - 1}] [expr {$x + 1}] [expr {$edge + $half + 1}]]
            set found [::pusheet::region::clip $met1 $column]
            if {$found ne [::pusheet::region::clip $band $column]} {
                set spans [join [lmap slab $found {format "%s to %s" [um [lindex $slab 0] $unit_um] [um [lindex $slab 1] $unit_um]}] ", "]
                lappend findings "$cell: the $name rail at the $side edge spans y = [expr {$spans eq "" ? "nothing" : $spans}],\
                    not [um [expr {$edge - $half}] $unit_um] to [um [expr {$edge + $half}] $unit_um]"
            }
        }
    }

    # Take the li1 straps under the rails as joined
    set half [expr {$strap / 2}]
    set exempt(li1) [::pusheet::region::union [box 0 -$half $width $half] \
        [box 0 [expr {$height - $half}] $width [expr {$height + $half}]]]

    # Hold nwell to its template rectangle where it meets the neighbours
    set nwell $merged(nwell)
    set template_well [box -$overhang $well_edge [expr {$width + $overhang}] [expr {$height + $overhang}]]
    set beyond [::pusheet::region::difference $nwell $template_well]
    if {[llength $beyond]} {
        lappend findings "$cell: nwell lies outside the template's nwell [::pusheet::abstract::boxes_text $template_well $unit_um]\
            at [::pusheet::abstract::boxes_text $beyond $unit_um]"
    }
    set joins [::pusheet::region::union [box -$overhang $well_edge $overhang [expr {$height + $overhang}]] \
        [box [expr {$width - $overhang}] $well_edge [expr {$width + $overhang}] [expr {$height + $overhang}]]]
    set joins [::pusheet::region::union $joins [box -$overhang $height [expr {$width + $overhang}] [expr {$height + $overhang}]]]
    set missing [::pusheet::region::difference $joins $nwell]
    if {[llength $missing]} {
        lappend findings "$cell: nwell is missing where it joins the neighbours' at [::pusheet::abstract::boxes_text $missing $unit_um]"
    }

    # Hold the implants to the kind's spans at both side edges
    if {![dict exists $implants $kind]} {
        error "the template gives no implants for kind $kind"
    }
    set spans [dict get $implants $kind]
    foreach layer $implant_layers {
        set region $merged($layer)
        if {![dict exists $spans $layer]} {
            if {[llength $region]} {
                lappend findings "$cell: $kind cells draw no $layer, but it has [::pusheet::abstract::boxes_text $region $unit_um]"
            }
            continue
        }
        set wanted {}
        foreach {bottom top} [dict get $spans $layer] {
            lappend wanted [list $bottom $top]
        }
        foreach x [list 0 [expr {$width - 1}]] side {left right} {
            set column [list $x -$height [expr {$x + 1}] [expr {2 * $height}]]
            set found [lmap slab [::pusheet::region::clip $region $column] {lrange $slab 0 1}]
            if {$found ne $wanted} {
                set text [join [lmap span $found {format "%s to %s" [um [lindex $span 0] $unit_um] [um [lindex $span 1] $unit_um]}] ", "]
                set text_wanted [join [lmap span $wanted {format "%s to %s" [um [lindex $span 0] $unit_um] [um [lindex $span 1] $unit_um]}] ", "]
                lappend findings "$cell: $layer at the $side edge spans y = [expr {$text eq "" ? "nothing" : $text}], not $text_wanted"
            }
        }
        set outside [::pusheet::region::beyond $region [list 0 -$height $width [expr {2 * $height}]]]
        if {[llength $outside]} {
            lappend findings "$cell: $layer reaches past the side edges at [::pusheet::abstract::boxes_text $outside $unit_um]"
        }
    }

    # Hold every shape that does not join its neighbour's to its setback from the edges
    # The implants, and the layers the template names in side_joins, join at the side edges and are held at the top and bottom only.
    dict for {key names} $setback_layers {
        set distance [dict get $setback $key]
        foreach group [list [lmap name $names {expr {$name in $side_joins ? [continue] : $name}}] \
                [lmap name $names {expr {$name in $side_joins ? $name : [continue]}}]] joined {0 1} {
            if {$key eq "implant"} {
                set joined 1
            }
            set region {}
            foreach name $group {
                if {![llength $region]} {
                    set region $merged($name)
                } elseif {[llength $merged($name)]} {
                    set region [::pusheet::region::union $region $merged($name)]
                }
            }
            if {![llength $region]} {
                continue
            }
            if {$joined} {
                lassign [::pusheet::region::extent $region] left bottom right top
                set inner [list [expr {$left - 1}] $distance [expr {$right + 1}] [expr {$height - $distance}]]
                set edges "top or bottom edge"
            } else {
                set inner [list $distance $distance [expr {$width - $distance}] [expr {$height - $distance}]]
                set edges "edges"
            }
            set near [::pusheet::region::beyond $region $inner]
            if {[info exists exempt([lindex $group 0])]} {
                set near [::pusheet::region::difference $near $exempt([lindex $group 0])]
            }
            if {[llength $near]} {
                lappend findings "$cell: [join $group { and }] within the [um $distance $unit_um] um setback of the $edges at\
                    [::pusheet::abstract::boxes_text $near $unit_um]"
            }
        }
    }
    return $findings
}

# Return the findings on the layers of a cell's signal pins
proc ::pusheet::templates::pin_layers {cell roles pin_layer} {
    set findings {}
    dict for {name pin} $roles {
        if {[dict get $pin role] ne "signal"} {
            continue
        }
        set others [lsearch -all -inline -not -exact [dict get $pin layers] $pin_layer]
        if {[llength $others]} {
            set also [expr {$pin_layer in [dict get $pin layers] ? " as well as" : ", not"}]
            lappend findings "$cell: signal pin $name is labelled on [join $others { and }]$also on $pin_layer"
        }
    }
    return $findings
}
