# Layer audit checks

namespace eval ::pusheet::checks {
    # Classes of the layer audit's findings: key, severity, what they hold and the pattern of their text
    variable classes {
        unknown {
            unmapped error "a shape on a pair that the layer map does not hold" {, which the layer map does not hold$}
        }
        mask {
            mask_level error "a shape on a mask-level pair" {, a mask-level pair$}
        }
        cut_on_metal {
            square error "a met1 square of the mcon size with no mcon under it" {: 68/20 square of the mcon size at }
        }
    }
}

# Run the layer audit checks on every cell
proc ::pusheet::checks::run_unknown {} {
    lassign [::pusheet::kit::loaded] library map shapes
    set findings {}
    dict for {cell flat} $shapes {
        lappend findings {*}[unknown $cell [::pusheet::gds::pairs $flat] $map]
    }
    return [dict create scope [::pusheet::kit::count] findings $findings]
}

proc ::pusheet::checks::run_mask {} {
    lassign [::pusheet::kit::loaded] library map shapes
    set masks [::pusheet::layermap::masks $map]
    set findings {}
    dict for {cell flat} $shapes {
        lappend findings {*}[mask $cell [::pusheet::gds::pairs $flat] $masks $map]
    }
    return [dict create scope [::pusheet::kit::count] findings $findings note "[llength $masks] mask-level pairs in the map"]
}

proc ::pusheet::checks::run_cut_on_metal {} {
    lassign [::pusheet::kit::loaded] library map shapes unit_um
    if {[catch {mcon_size} size]} {
        error "the mcon size could not be read: $size"
    }
    set size_db [expr {round($size / $unit_um)}]
    set findings {}
    dict for {cell flat} $shapes {
        lappend findings {*}[cut_on_metal $cell $flat $size_db $unit_um]
    }
    return [dict create scope [::pusheet::kit::count] findings $findings \
        note "mcon size $size um from the Magic technology file" \
        unjudged [list "68/20 shapes larger than the mcon square, which a rail over an mcon would otherwise hide"]]
}

# Return the path of the PDK's Magic technology file
proc ::pusheet::checks::technology_file {} {
    global env
    if {![info exists env(PDK_ROOT)] || ![info exists env(PDK)]} {
        error "checks: PDK_ROOT and PDK must be set to find the Magic technology file"
    }
    return [file join $env(PDK_ROOT) $env(PDK) libs.tech magic $env(PDK).tech]
}

# Return the text of the PDK's Magic technology file, read once
proc ::pusheet::checks::tech_text {{path ""}} {
    variable tech_texts
    if {$path eq ""} {
        set path [technology_file]
    }
    if {[info exists tech_texts($path)]} {
        return [list $path $tech_texts($path)]
    }
    if {![file isfile $path]} {
        error "checks: no Magic technology file at $path"
    }
    set handle [open $path]
    set tech_texts($path) [read $handle]
    close $handle
    return [list $path $tech_texts($path)]
}

# Return the mcon size in um from the gdsii style of the PDK's Magic technology file
proc ::pusheet::checks::mcon_size {{path ""}} {
    lassign [tech_text $path] path text

    # Take the first MCON layer of the gdsii output style; its lengths are in nm
    set start [string first "\nstyle gdsii" $text]
    if {$start < 0} {
        error "checks: no gdsii style in $path"
    }
    if {![regexp -start $start -line {^\s*layer\s+MCON\s+\S+\s*\n\s*squares(?:-grid)?\s+\d+\s+(\d+)\s+\d+} $text -> size]} {
        error "checks: no MCON squares in the gdsii style of $path"
    }
    return [expr {$size / 1000.0}]
}

# Return the distance in um of one design rule of the PDK's Magic technology file
# The rule is found by the name at the end of its message, such as (met1.2). The
# drc section gives distances in lambda over its scalefactor, and the gdsii style
# gives lambda in nanometres.
proc ::pusheet::checks::rule {name {path ""}} {
    lassign [tech_text $path] path text

    # Take lambda from the gdsii style
    set start [string first "\nstyle gdsii" $text]
    if {$start < 0 || ![regexp -start $start -line {^\s*scalefactor\s+(\d+)\s+nanometers\s*$} $text -> lambda_nm]} {
        error "checks: no scalefactor in nanometers in the gdsii style of $path"
    }

    # Cut out the drc section and join its continued lines
    if {![regexp -line -indices {^drc\s*$} $text section_start]} {
        error "checks: no drc section in $path"
    }
    set from [lindex $section_start 1]
    if {![regexp -start $from -line -indices {^end\s*$} $text section_end]} {
        error "checks: the drc section of $path has no end"
    }
    set section [string range $text $from [lindex $section_end 0]]
    set section [regsub -all {\\\n\s*} $section " "]
    if {![regexp -line {^\s*scalefactor\s+(\d+)\s*$} $section -> scale]} {
        error "checks: no scalefactor in the drc section of $path"
    }

    # Find every statement whose message ends with the rule's name
    set values {}
    foreach line [split $section \n] {
        if {[string first "($name)\"" $line] < 0} {
            continue
        }
        set words [regexp -inline -all {\S+} [string range $line 0 [string first \" $line]-1]]
        switch -- [lindex $words 0] {
            width { set value [lindex $words 2] }
            spacing - surround { set value [lindex $words 3] }
            default {
                error "checks: rule $name of $path is a [lindex $words 0] statement, which the kit does not read"
            }
        }
        if {![string is digit -strict $value]} {
            error "checks: rule $name of $path gives no distance: [string trim $line]"
        }
        lappend values $value
    }
    set values [lsort -unique $values]
    if {![llength $values]} {
        error "checks: no rule $name in the drc section of $path"
    }
    if {[llength $values] > 1} {
        error "checks: rule $name of $path is given as [join $values { and }]"
    }
    return [expr {$values / double($scale) * $lambda_nm / 1000.0}]
}

# Return the unknown pairs of one cell's shapes as findings
proc ::pusheet::checks::unknown {cell counts map} {
    set findings {}
    foreach pair [lsort -dictionary [dict keys $counts]] {
        if {![dict exists $map pairs $pair]} {
            lappend findings "$cell: [dict get $counts $pair] shapes on $pair, which the layer map does not hold"
        }
    }
    return $findings
}

# Return the shapes of one cell on mask-level pairs as findings
proc ::pusheet::checks::mask {cell counts masks map} {
    set findings {}
    foreach pair [lsort -dictionary [dict keys $counts]] {
        if {$pair in $masks} {
            set entry [dict get $map pairs $pair]
            set name [dict get $entry name]
            if {[dict get $entry purpose] ne ""} {
                append name .[dict get $entry purpose]
            }
            lappend findings "$cell: [dict get $counts $pair] shapes on $pair ($name), a mask-level pair"
        }
    }
    return $findings
}

# Return the met1 squares of the mcon size that no mcon covers, as findings
# A square is found as one 68/20 element, whatever its vertices, or as touching
# 68/20 pieces that each fit in the square and together make it. Larger met1 is
# left out, because a rail would otherwise swallow a square drawn inside it.
proc ::pusheet::checks::cut_on_metal {cell shapes size_db unit_um} {
    set cuts {}
    set squares {}
    set pieces {}
    foreach shape $shapes {
        if {[dict get $shape kind] eq "text"} {
            continue
        }
        set pair [dict get $shape layer]/[dict get $shape datatype]
        if {$pair ni {67/44 68/20}} {
            continue
        }
        set region [::pusheet::region::shape $shape]
        if {$pair eq "67/44"} {
            lappend cuts {*}[::pusheet::region::rects $region]
            continue
        }
        lassign [::pusheet::region::extent $region] x0 y0 x1 y1
        if {$x1 - $x0 > $size_db || $y1 - $y0 > $size_db} {
            continue
        }
        if {$x1 - $x0 == $size_db && $y1 - $y0 == $size_db && [::pusheet::region::area $region] == $size_db * $size_db} {
            lappend squares [list $x0 $y0 $x1 $y1 1]
        } else {
            lappend pieces [list $x0 $y0 $x1 $y1 $region]
        }
    }
    lappend squares {*}[assembled_squares $pieces $size_db]

    # Hold each square to the merged cut sheet
    set cut_region [::pusheet::region::boxes $cuts]
    set findings {}
    foreach square [lsort -unique $squares] {
        lassign $square x0 y0 x1 y1 count
        set box [::pusheet::region::boxes [list [list $x0 $y0 $x1 $y1]]]
        if {[::pusheet::region::inside $box $cut_region]} {
            continue
        }
        set written [expr {$count == 1 ? "" : " written as $count pieces"}]
        lappend findings [format "%s: 68/20 square of the mcon size at (%.3f, %.3f)%s with no 67/44 under it" \
            $cell [expr {$x0 * $unit_um}] [expr {$y0 * $unit_um}] $written]
    }
    return $findings
}

# Return the squares of the mcon size that groups of small touching pieces make
proc ::pusheet::checks::assembled_squares {pieces size_db} {
    set squares {}
    foreach group [touching_groups $pieces] {
        if {[llength $group] < 2} {
            continue
        }

        # Try every square whose lower left corner is a piece's
        set lefts [lsort -integer -unique [lmap piece $group {lindex $piece 0}]]
        set bottoms [lsort -integer -unique [lmap piece $group {lindex $piece 1}]]
        foreach left $lefts {
            foreach bottom $bottoms {
                set right [expr {$left + $size_db}]
                set top [expr {$bottom + $size_db}]
                set inner {}
                foreach piece $group {
                    lassign $piece x0 y0 x1 y1 region
                    if {$x0 >= $left && $y0 >= $bottom && $x1 <= $right && $y1 <= $top} {
                        lappend inner {*}[::pusheet::region::rects $region]
                    }
                }
                set merged [::pusheet::region::boxes $inner]
                if {[llength $merged] == 1 && [lindex $merged 0] eq [list $bottom $top [list $left $right]]} {
                    set count 0
                    foreach piece $group {
                        lassign $piece x0 y0 x1 y1
                        incr count [expr {$x0 >= $left && $y0 >= $bottom && $x1 <= $right && $y1 <= $top}]
                    }
                    lappend squares [list $left $bottom $right $top $count]
                }
            }
        }
    }
    return $squares
}

# Split boxes {x0 y0 x1 y1 ...} into groups that touch or overlap, edges included
proc ::pusheet::checks::touching_groups {pieces} {
    set groups {}
    foreach piece $pieces {
        lassign $piece x0 y0 x1 y1
        set joined [list $piece]
        set rest {}
        foreach group $groups {
            set touches 0
            foreach other $group {
                lassign $other ox0 oy0 ox1 oy1
                if {$x0 <= $ox1 && $ox0 <= $x1 && $y0 <= $oy1 && $oy0 <= $y1} {
                    set touches 1
                    break
                }
            }
            if {$touches} {
                lappend joined {*}$group
            } else {
                lappend rest $group
            }
        }
        set groups [list {*}$rest $joined]
    }
    return $groups
}
