# Tap pitch tests

source [file join $root block tapcell.tcl]

namespace eval ::tapcell_test {
    variable root $::root
    variable results [file join $root build block results pusheet secded_decoder base]
}

# Return a Magic technology text whose tap reaches grow by the given steps in nm
proc ::tapcell_test::tech {ptap ntap} {
    set lines {"# latch-up reach for a test" " templayer ptap_reach psc,mvpsc" " and-not dnwell"}
    foreach step $ptap {
        lappend lines " grow $step" " and-not nwell,dnwell"
    }
    lappend lines "" " templayer ptap_missing *ndiff,*mvndiff" " templayer ntap_reach nsc,mvnsc"
    foreach step $ntap {
        lappend lines " grow $step" " and nwell,pnp"
    }
    lappend lines "" " templayer ntap_missing *pdiff,*mvpdiff"
    return [join $lines \n]
}

# Write a test technology file and return the reach read from it
proc ::tapcell_test::reach_of {ptap ntap} {
    variable root
    set path [file join $root build tests tapcell test.tech]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle [tech $ptap $ntap]
    close $handle
    return [::tapcell::contact_reach $path]
}

test tapcell-hand "the derived reach and pitch equal the hand calculation of the template document" {
    set reach [::tapcell::contact_reach]
    set sites [::tapcell::largest_pitch $reach]
    puts "tapcell: reach $reach um, pitch $sites sites, tapcell -distance [::tapcell::distance $sites $reach]"
    list $reach $sites [format %.2f [expr {$sites * 0.48}]] [::tapcell::distance $sites $reach]
} {15.0 62 29.76 14.880}

test tapcell-one-site-beyond "a row one site beyond the derived pitch is rejected" {
    set reach [::tapcell::contact_reach]
    puts "tapcell: 62 and 63 sites at a reach of $reach um"
    list [::tapcell::covered 62 $reach] [::tapcell::covered 63 $reach] \
        [catch {::tapcell::distance 63 $reach}]
} {1 0 1}

test tapcell-shorter-reach "the smaller of the two reaches sets the pitch, in both orders" {
    puts "tapcell: one reach 10 nm short of 62 sites, on the P-tap side and then the N-tap side"
    set ptap [lrepeat 17 840]
    set ntap [lrepeat 11 1270]
    list [::tapcell::largest_pitch [::tapcell_test::reach_of [concat $ptap 505] [concat $ntap 945]]] \
        [::tapcell::largest_pitch [::tapcell_test::reach_of [concat $ptap 635] [concat $ntap 815]]]
} {61 61}

test tapcell-reach-just-inside "a reach of exactly half of 62 sites still allows 62 sites" {
    puts "tapcell: a reach of 14.88 um from the contact centre"
    ::tapcell::largest_pitch [::tapcell_test::reach_of [concat [lrepeat 17 840] 515] [concat [lrepeat 11 1270] 945]]
} 62

test tapcell-missing-rule "a technology file without a tap reach stops the derivation" {
    puts "tapcell: a technology file with no ntap_reach"
    set path [file join $root build tests tapcell broken.tech]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle " templayer ptap_reach psc\n grow 840\n"
    close $handle
    list [catch {::tapcell::contact_reach $path} message] [string match "*no templayer ntap_reach*" $message]
} {1 1}

# Return the rows and the tap positions of a routed DEF, in um
proc ::tapcell_test::def_taps {path} {
    if {![file isfile $path]} {
        error "$path not found; run make block"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp {UNITS DISTANCE MICRONS (\d+)} $text -> unit]} {
        error "no units in $path"
    }
    set rows {}
    foreach {line y count step} [regexp -all -inline -line {^ROW \S+ \S+ \d+ (\d+) \S+ DO (\d+) BY 1 STEP (\d+) 0} $text] {
        dict set rows $y [list $count $step]
    }
    set starts {}
    set orients {}
    foreach {line x y orient} [regexp -all -inline -line {^ROW \S+ \S+ (\d+) (\d+) (\S+) } $text] {
        dict set starts $y $x
        dict set orients $y $orient
    }
    set taps {}
    foreach {line x y} [regexp -all -inline -line {^\s*- \S+ tap (?:\+ SOURCE \S+ )?\+ (?:PLACED|FIXED) \( (\d+) (\d+) \)} $text] {
        dict lappend taps $y [expr {$x / double($unit)}]
    }
    return [list $unit $rows $starts $taps $orients]
}

# Return the taps that reach each well half of a row: its own, and those of the row that shares that well
# A row in orientation N has its pwell below and shares it with the row under it; a flipped row the reverse.
proc ::tapcell_test::reaching {ys orients taps index well} {
    set y [lindex $ys $index]
    set xs [expr {[dict exists $taps $y] ? [dict get $taps $y] : {}}]
    set below [expr {([dict get $orients $y] eq "N") == ($well eq "pwell")}]
    set partner [expr {$below ? $index - 1 : $index + 1}]
    if {$partner >= 0 && $partner < [llength $ys]} {
        set other [lindex $ys $partner]
        if {[dict exists $taps $other]} {
            lappend xs {*}[dict get $taps $other]
        }
    }
    return $xs
}

test tapcell-routed-rows "every diffusion of the routed block lies within reach of a tap that shares its well" {
    lassign [::tapcell_test::def_taps [file join $::tapcell_test::results 6_final.def]] unit rows starts taps orients
    set reach [::tapcell::contact_reach]
    set misses {}
    puts "tapcell: [dict size $rows] rows, [llength [concat {*}[dict values $taps]]] taps in the routed block"
    if {![dict size $rows]} {
        lappend misses "no rows"
    }
    set ys [lsort -integer [dict keys $rows]]
    for {set index 0} {$index < [llength $ys]} {incr index} {
        set y [lindex $ys $index]
        lassign [dict get $rows $y] count step
        set start [expr {[dict get $starts $y] / double($unit)}]
        foreach well {pwell nwell} {
            set xs [::tapcell_test::reaching $ys $orients $taps $index $well]

            # Walk the row in site steps and find the nearest tap contact to each diffusion edge
            for {set site 0} {$site < $count} {incr site} {
                set left [expr {$start + $site * $step / double($unit)}]
                set nearest 1e9
                foreach x $xs {
                    set contact [expr {$x + 0.24}]
                    foreach edge [list [expr {$left + 0.135}] [expr {$left + 0.345}]] {
                        set nearest [expr {min($nearest, abs($edge - $contact))}]
                    }
                }
                if {$nearest > $reach + 1e-6} {
                    lappend misses "$well of the row at $y: site $site is [format %.3f $nearest] um from a tap contact"
                    break
                }
            }
        }
    }
    set misses
} {}
