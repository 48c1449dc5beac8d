# Template tests

source [file join $root template pusheet.tcl]
source [file join $root cells cells.tcl]

proc near {a b} {
    return [expr {abs($a - $b) < 1e-9}]
}

test row-height "the row is nine met1 pitches" {
    near [::pusheet::tval row_height] [expr {9 * [::pusheet::tval met1_pitch]}]
} 1

test tracks-mirror "each track lands on a track in a flipped row" {
    set height [::pusheet::tval row_height]
    set misses {}
    for {set k 0} {$k < [::pusheet::tval track_count]} {incr k} {
        set mirror [expr {[::pusheet::tval track_count] - 1 - $k}]
        if {![near [expr {$height - [::pusheet::track_y $k]}] [::pusheet::track_y $mirror]]} {
            lappend misses $k
        }
    }
    set misses
} {}

test tracks-under-rails "tracks 0 and 8 lie under the rails" {
    set half [expr {[::pusheet::tval rail_width] / 2.0}]
    set last [expr {[::pusheet::tval track_count] - 1}]
    list [expr {abs([::pusheet::track_y 0]) <= $half}] \
        [expr {abs([::pusheet::track_y $last] - [::pusheet::tval row_height]) <= $half}]
} {1 1}

test implants-clear-top-and-bottom "every implant span keeps the implant setback from the top and bottom edges" {
    set setback [dict get [::pusheet::tval setback] implant]
    set height [::pusheet::tval row_height]
    set misses {}
    dict for {kind spans} [::pusheet::tval implants] {
        foreach {implant span} $spans {
            lassign $span bottom top
            if {$bottom < $setback - 1e-9 || $top > $height - $setback + 1e-9} {
                lappend misses $kind/$implant
            }
        }
    }
    set misses
} {}

test tap-implants-clear-logic-corners "a tap implant meets the same implant of a logic cell no nearer than twice the setback" {
    set gap [expr {2 * [dict get [::pusheet::tval setback] implant]}]
    set logic [dict get [::pusheet::tval implants] logic]
    set tap [dict get [::pusheet::tval implants] tap]
    set misses {}
    foreach implant {nsdm psdm} {
        lassign [dict get $logic $implant] logic_bottom logic_top
        lassign [dict get $tap $implant] tap_bottom tap_top
        # Spans on one side edge are either apart by the gap or overlap fully in y
        set apart [expr {max($logic_bottom - $tap_top, $tap_bottom - $logic_top)}]
        if {$apart < $gap - 1e-9} {
            lappend misses $implant
        }
    }
    set misses
} {}

test lef-matches-cells "each committed LEF has the size and pins that cells/cells.tcl gives" {
    set misses {}
    dict for {name fields} $::pusheet::cells {
        set handle [open [file join $root lef $name.lef]]
        set text [read $handle]
        close $handle
        if {![regexp {SIZE ([0-9.]+) BY ([0-9.]+) ;} $text -> width height]} {
            error "$name.lef has no SIZE"
        }
        set pins [regexp -all -inline -line {^  PIN (\S+)} $text]
        set names {}
        foreach {line pin} $pins { lappend names $pin }
        if {![near $width [expr {[dict get $fields sites] * [::pusheet::tval site_width]}]]
            || ![near $height [::pusheet::tval row_height]]
            || [lsort $names] ne [lsort [dict get $fields ports]]} {
            lappend misses $name
        }
    }
    set misses
} {}
