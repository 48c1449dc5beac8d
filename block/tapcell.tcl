# Tap pitch from the latch-up rules

namespace eval ::tapcell {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}
source [file join $::tapcell::root template pusheet.tcl]

# Return the growth in um of a templayer of the PDK's Magic technology file
# The file states lengths in nm; the latch-up reach is the sum of its grow steps.
proc ::tapcell::reach {text layer} {
    set start [regexp -indices -inline -line "^\\s*templayer\\s+$layer\\M.*\$" $text]
    if {![llength $start]} {
        error "tapcell: no templayer $layer in the Magic technology file"
    }
    set total 0
    set steps 0
    foreach line [split [string range $text [lindex $start 0 1]+1 end] \n] {
        set line [string trim $line]
        if {[regexp {^templayer\M|^layer\M|^render\M|^end\M} $line]} {
            break
        }
        if {[regexp {^grow\s+(\d+)$} $line -> value]} {
            incr total $value
            incr steps
        }
    }
    if {!$steps} {
        error "tapcell: templayer $layer grows nothing"
    }
    return [expr {$total / 1000.0}]
}

# Return the path of the PDK's Magic technology file
proc ::tapcell::tech_file {} {
    global env
    set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
    set pdk [expr {[info exists env(PDK)] ? $env(PDK) : "sky130A"}]
    return [file join $pdk_root $pdk libs.tech magic $pdk.tech]
}

# Return the latch-up reach in um from a tap contact's centre, the smaller of LU.2 and LU.3
# The contact is the template's cut unless another size is given.
proc ::tapcell::contact_reach {{path ""} {cut ""}} {
    if {$path eq ""} {
        set path [tech_file]
    }
    if {![file isfile $path]} {
        error "tapcell: no Magic technology file at $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set grown [expr {min([reach $text ptap_reach], [reach $text ntap_reach])}]
    if {$cut eq ""} {
        set cut [::pusheet::tval cut_size]
    }
    return [expr {$grown + $cut / 2.0}]
}

# Tell whether taps the given number of sites apart leave no part of the row beyond reach
# The tap contacts sit at site centres, so two reaches meet when the pitch is at most twice the reach.
# The site is the template's unless another width is given.
proc ::tapcell::covered {sites reach {site ""}} {
    if {$site eq ""} {
        set site [::pusheet::tval site_width]
    }
    set pitch [expr {$sites * $site}]
    return [expr {$pitch <= 2.0 * $reach + 1e-9}]
}

# Return the largest tap pitch in sites
proc ::tapcell::largest_pitch {reach {site ""}} {
    set sites 1
    while {[covered [expr {$sites + 1}] $reach $site]} {
        incr sites
    }
    return $sites
}

# Return the OpenROAD tapcell distance in um for a tap pitch in sites
# OpenROAD's tapcell places an inner row's taps twice its distance apart and staggers alternate rows by the
# distance. The first and last rows get a tap at every distance, and every row's first tap is one distance
# from the row's start, so the cell at the start must lie within reach of that tap's contact.
proc ::tapcell::distance {sites reach} {
    set site [::pusheet::tval site_width]
    set distance [format %.3f [expr {$sites * $site / 2.0}]]
    set start [expr {$distance + $site / 2.0 - [dict get [::pusheet::tval setback] diff]}]
    if {$start > $reach + 1e-9} {
        error "tapcell: the first tap of a row would be [format %.3f $start] um from the row's first diffusion, beyond the reach of $reach um"
    }
    return $distance
}

# Place the taps in the flow
proc ::tapcell::place {} {
    set reach [contact_reach]
    set sites [largest_pitch $reach]
    set distance [distance $sites $reach]
    puts "tapcell: reach $reach um, largest pitch $sites sites, tapcell -distance $distance"
    tapcell -distance $distance -tapcell_master $::env(TAP_CELL_NAME)
}
