# Layer audit checks

namespace eval ::pusheet::checks {
    # Findings written in full in a report section
    variable shown 50
}

# Return the mcon size in um from the gdsii style of the PDK's Magic technology file
proc ::pusheet::checks::mcon_size {{path ""}} {
    global env
    if {$path eq ""} {
        if {![info exists env(PDK_ROOT)] || ![info exists env(PDK)]} {
            error "checks: PDK_ROOT and PDK must be set to find the Magic technology file"
        }
        set path [file join $env(PDK_ROOT) $env(PDK) libs.tech magic $env(PDK).tech]
    }
    if {![file isfile $path]} {
        error "checks: no Magic technology file at $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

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
proc ::pusheet::checks::cut_on_metal {cell shapes size_db unit_um} {
    set cuts {}
    set squares {}
    foreach shape $shapes {
        if {[dict get $shape kind] eq "text"} {
            continue
        }
        set pair [dict get $shape layer]/[dict get $shape datatype]
        if {$pair ni {67/44 68/20}} {
            continue
        }
        set box [::pusheet::region::rectangle [dict get $shape xy]]
        if {$pair eq "67/44"} {
            lappend cuts [expr {$box eq "" ? [::pusheet::region::bbox [dict get $shape xy]] : $box}]
        } elseif {$box ne ""} {
            lassign $box x0 y0 x1 y1
            if {$x1 - $x0 == $size_db && $y1 - $y0 == $size_db} {
                lappend squares $box
            }
        }
    }
    set findings {}
    foreach square $squares {
        set covered 0
        foreach cut $cuts {
            if {[::pusheet::region::contains $cut $square]} {
                set covered 1
                break
            }
        }
        if {!$covered} {
            lassign $square x0 y0
            lappend findings [format "%s: 68/20 square of the mcon size at (%.3f, %.3f) with no 67/44 under it" \
                $cell [expr {$x0 * $unit_um}] [expr {$y0 * $unit_um}]]
        }
    }
    return $findings
}
