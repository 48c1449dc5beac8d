# Template and access check tests

foreach part {gds layermap region checks sheets lef abstract template access} {
    source [file join $root pusheet $part.tcl]
}

namespace eval ::template_test {
    variable root $::root
    variable folder [file join $root build tests template]
    variable gds [file join $folder template_cells.gds]
    variable lef [file join $folder template_cells.lef]
}

# Build the test cells once, and the abutment cases' tap and fill
puts "template check: [exec [info nameofexecutable] [file join $root tests cases template_cells.tcl]]"
puts "template check: [exec [info nameofexecutable] [file join $root tests cases abutment_cells.tcl]]"

# Return the installed layer map, read once
proc ::template_test::map {} {
    variable map
    if {![info exists map]} {
        set map [::pusheet::layermap::read [::pusheet::layermap::locate]]
    }
    return $map
}

# Return the flattened shapes of one test cell
proc ::template_test::cell {name} {
    variable gds
    variable library
    if {![info exists library]} {
        set library [::pusheet::gds::read $gds]
    }
    return [::pusheet::gds::flatten $library $name]
}

# Return the macro that the clean cell's abstract gives, with a SIZE of the caller's
proc ::template_test::macro {{size {1.440 3.330}}} {
    return [dict create size $size origin {0.000 0.000} \
        pins {A {use SIGNAL} VGND {use GROUND} VNB {use GROUND} VPB {use POWER} VPWR {use POWER}}]
}

# Run the template check on one test cell against the project's template, with some of its keys changed
proc ::template_test::template {name {kind logic} {macro ""} {changes {}}} {
    variable root
    if {$macro eq ""} {
        set macro [macro]
    }
    ::pusheet::sheets::forget
    set shapes [cell $name]
    set sheets [::pusheet::sheets::sheets $shapes]
    set template [dict merge [::pusheet::templates::read [file join $root template pusheet.tcl]] $changes]
    set prepared [::pusheet::templates::prepare $template 0.001]
    lassign [::pusheet::templates::outline $name $sheets 235/4 [dict create test $macro] 0.001] box findings
    lappend findings {*}[::pusheet::templates::cell $name $shapes $sheets [map] $box [dict create test $macro] $kind $prepared 0.001]
    set roles [::pusheet::templates::roles $shapes [map] [list $macro]]
    lappend findings {*}[::pusheet::templates::pin_layers $name $roles [dict get $prepared pin_layer]]
    foreach finding $findings {
        puts "template check:   $finding"
    }
    return $findings
}

# Return the rules of the access check from the Magic technology file
proc ::template_test::rules {} {
    set rules {}
    foreach rule {mcon.1 met1.4 met1.5 met1.2} {
        dict set rules $rule [::pusheet::checks::rule $rule]
    }
    return $rules
}

# Run the access check on one cell of a GDS file, and return its findings and report lines
proc ::template_test::access {name {path ""}} {
    variable root
    if {$path eq ""} {
        set shapes [cell $name]
    } else {
        set shapes [::pusheet::gds::flatten [::pusheet::gds::read $path] $name]
    }
    set sheets [::pusheet::sheets::sheets $shapes]
    set prepared [::pusheet::access::prepare [::pusheet::templates::read [file join $root template pusheet.tcl]] [rules] 0.001]
    ::pusheet::sheets::forget
    set box [lindex [::pusheet::templates::outline $name $sheets 235/4 {} 0.001] 0]
    set drawn [::pusheet::abstract::drawn_pins $name $shapes $sheets [map] $box 0.001]
    set roles [::pusheet::templates::roles $shapes [map] [list [macro]]]
    set result [::pusheet::access::cell $name $drawn $roles $sheets $prepared]
    foreach line [concat {*}$result] {
        puts "template check:   $line"
    }
    return $result
}

# Rules read from the Magic technology file

test template-rules "mcon.1, met1.4, met1.5 and met1.2 come from the Magic technology file" {
    puts "template check: rules from the drc section"
    ::template_test::rules
} {mcon.1 0.17 met1.4 0.03 met1.5 0.06 met1.2 0.14}

# Write a copy of the installed Magic technology file changed by a script, and return its path
proc ::template_test::tech_copy {name script} {
    variable folder
    set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set pdk [expr {[info exists ::env(PDK)] ? $::env(PDK) : "sky130A"}]
    set handle [open [file join $pdk_root $pdk libs.tech magic $pdk.tech]]
    set text [read $handle]
    close $handle
    set path [file join $folder $name.tech]
    file mkdir $folder
    set handle [open $path w]
    puts -nonewline $handle [apply [list text $script] $text]
    close $handle
    return $path
}

foreach {name script pattern} {
    missing {regsub {\n[^\n]*\(met1\.2\)"[^\n]*} $text ""} "no rule met1.2 in the drc section*"
    twice {regsub {\n( width mcon/m1 170 [^\n]*)} $text "\n\\1\n width mcon/m1 180 \"mcon.width < %d (mcon.1)\""} "rule mcon.1 * is given as 170 and 180"
    no_scale {regsub {(\n style drc[^\n]*\n) scalefactor 10 *\n} $text {\1}} "no scalefactor in the drc section*"
} {
    test template-rules-$name "a technology file with the rule $name stops the read" [list apply {{name script pattern} {
        puts "template check: rule read from a technology file with the rule $name"
        set path [::template_test::tech_copy rules_$name $script]
        set rule [expr {$name eq "twice" ? "mcon.1" : "met1.2"}]
        set status [catch {::pusheet::checks::rule $rule $path} message]
        list $status [string match "checks: $pattern" $message]
    }} $name $script $pattern] {1 1}
}

# Template: the clean cell, and one step past each limit

test template-clean "the clean logic cell is on the template" {
    puts "template check: template on template_clean"
    ::template_test::template template_clean
} {}

foreach {name kind pattern} {
    rail_narrow logic "the bottom rail lacks met1 at (0.000, 0.239)-(1.440, 0.240)"
    rail_wide logic "the bottom rail at the left edge spans y = -0.240 to 0.241, not -0.240 to 0.240"
    nwell_short logic "nwell is missing where it joins the neighbours' at (-0.190, 1.665)-(-0.189, 3.520)"
    nwell_low logic "nwell lies outside the template's nwell (-0.190, 1.665)-(1.630, 3.520) at (-0.190, 1.664)-(1.630, 1.665)"
    implant_edge_off logic "nsdm at the left edge spans y = 0.190 to 1.660, not 0.190 to 1.665"
    height_off logic "height 3.335 um, not the row height of 3.330 um; the rest is not held"
    width_off logic "width 1.445 um is not a whole number of 0.480 um sites"
    origin_off logic "the outline's lower left corner is at (-0.005, 0.000), not at the origin"
    pin_on_met1 logic "signal pin B is labelled on met1, not on li1"
    fill_implant fill "fill cells draw no nsdm, but it has (0.000, 0.190)-(1.440, 1.665)"
    template_clean tap "psdm at the left edge spans y = 1.665 to 3.140, not 0.190 to 1.285"
} {
    test template-$name "template on $name finds: $pattern" [list apply {{name kind pattern} {
        puts "template check: template on $name as a $kind cell"
        set findings [::template_test::template $name $kind]
        expr {"$name: $pattern" in $findings}
    }} $name $kind $pattern] 1
}

foreach {name kind} {fill_clean fill tap_clean tap} {
    test template-$name "the $kind cell $name is on the template" [list apply {{name kind} {
        puts "template check: template on $name as a $kind cell"
        ::template_test::template $name $kind
    }} $name $kind] {}
}

test template-pin-layers "a signal pin labelled on met1 alone, or on met1 as well as li1, is flagged as it is labelled" {
    puts "template check: pin layers of a pin on met1, and of one on met1 and li1"
    list [::pusheet::templates::pin_layers cell {B {role signal layers met1}} li1] \
        [::pusheet::templates::pin_layers cell {B {role signal layers {li1 met1}}} li1] \
        [::pusheet::templates::pin_layers cell {B {role signal layers li1}} li1]
} {{{cell: signal pin B is labelled on met1, not on li1}} {{cell: signal pin B is labelled on met1 as well as on li1}} {}}

test template-size "an abstract whose SIZE is one grid step wider than the outline is flagged" {
    puts "template check: template on template_clean with SIZE 1.445 BY 3.330"
    ::template_test::template template_clean logic [::template_test::macro {1.445 3.330}]
} {{template_clean: abstract test gives SIZE 1.445 BY 3.330 at ORIGIN 0.000 0.000, not the outline 1.440 BY 3.330 at the origin}}

foreach layer {li1 met1 poly diff tap npc nsdm psdm} {
    test template-setback-$layer-at "$layer exactly at its setback passes" [list apply {{layer} {
        puts "template check: template on setback_${layer}_at"
        ::template_test::template setback_${layer}_at
    }} $layer] {}

    test template-setback-$layer-inside "$layer 5 nm inside its setback is flagged" [list apply {{layer} {
        puts "template check: template on setback_${layer}_inside"
        set findings [::template_test::template setback_${layer}_inside]
        list [llength $findings] [string match "setback_${layer}_inside: *$layer* within the * um setback of the *" [lindex $findings 0]]
    }} $layer] {1 1}
}

# A layer that joins at the side edges keeps its setback at the top and bottom only

test template-side-joins "an npc band across the width is held to its setback unless side_joins names npc" {
    puts "template check: template on npc_band, without and with npc in side_joins"
    list [::template_test::template npc_band] [::template_test::template npc_band logic "" {side_joins npc}]
} {{{npc_band: npc within the 0.135 um setback of the edges at (0.000, 0.975)-(0.135, 1.345), (1.305, 0.975)-(1.440, 1.345)}} {}}

test template-side-joins-top "npc 5 nm inside the top setback is flagged when side_joins names npc" {
    puts "template check: template on npc_band_top with npc in side_joins"
    ::template_test::template npc_band_top logic "" {side_joins npc}
} {{npc_band_top: npc within the 0.135 um setback of the top or bottom edge at (0.500, 3.195)-(0.700, 3.200)}}

test template-kind-order "the first pattern that matches a cell gives its kind, in either order" {
    puts "template check: kinds of template_clean from two orders of patterns"
    list [::pusheet::templates::kind template_clean {template_* tap * logic}] \
        [::pusheet::templates::kind template_clean {* logic template_* tap}]
} {tap logic}

test template-kind-missing "a cell that no pattern matches stops the check" {
    puts "template check: kind of a cell that no pattern matches"
    list [catch {::pusheet::templates::kind template_clean {tap_* tap}} message] $message
} {1 {no pattern of the library's kinds matches cell template_clean}}

# Access: exactly the minimum, one fewer, an mcon one unit either way, a landing at 0.14 and 0.135 um

foreach {name count about} {
    template_clean 2 "a strip over exactly tracks 2 and 3, the minimum"
    access_one_fewer 1 "the strip one unit short of track 3's mcon"
    access_spare 2 "a strip one unit wider than the mcon"
    access_narrow 0 "a strip one unit narrower than the mcon"
    access_off_grid 0 "a strip of the mcon's width whose centre is off the 5 nm grid"
    landing_clear 2 "met1 0.14 um from the track 2 landing in both orientations"
    landing_near 1 "met1 0.135 um from the track 2 landing in both orientations"
    landing_right_near 2 "met1 0.135 um from the wide landing only, so the tall one clears"
    landing_below_near 2 "met1 0.135 um from the tall landing only, so the wide one clears"
} {
    test access-$name "access on $about finds $count crossings" [list apply {{name count} {
        puts "template check: access on $name"
        lassign [::template_test::access $name] findings lines
        regexp {: (\d+) crossing} [lindex $lines 0] -> found
        list $found [llength $findings]
    }} $name $count] [list $count [expr {$count < 2}]]
}

test access-finding "an access finding names the pin, its tracks and the minimum" {
    lindex [::template_test::access access_one_fewer] 0
} {{access_one_fewer: pin A has 1 reachable crossing (track 2), fewer than the minimum of 2}}

test access-landing-tracks "the blocked landing takes track 2 away and leaves track 3" {
    lindex [::template_test::access landing_near] 1
} {{pin landing_near A: 1 crossing, track 3, landing blocked on track 2}}

test access-clearance "the landing clearance is the least whole distance that keeps the spacing" {
    puts "template check: clearance of 140 at offsets 0, 99 and 100"
    list [::pusheet::access::clearance 140 0] [::pusheet::access::clearance 140 99] [::pusheet::access::clearance 140 100] \
        [::pusheet::access::clearance 140 139]
} {140 99 98 17}

test access-inv-1 "inv_1 A reaches tracks 1 to 6, as the worked calculation of the template document gives" {
    puts "template check: access on the library's inv_1"
    lassign [::template_test::access inv_1 [file join $root build gds inv_1.gds]] findings lines
    list $findings [lsearch -inline $lines "pin inv_1 A:*"]
} {{} {pin inv_1 A: 6 crossings, tracks 1 2 3 4 5 6}}

# Kit runs: a clean library, a pin one short, and a template or a library that can't be read

# Run bin/pusheet on a library description of some template cells and return its exit status and report
proc ::template_test::kit {name description} {
    variable root
    variable folder
    set path [file join $folder $name.tcl]
    set handle [open $path w]
    puts $handle $description
    close $handle
    set status [catch {exec [file join $root bin pusheet] check $path 2>@1} output options]
    if {$status && [lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
        error "bin/pusheet did not run: $output"
    }
    return [list [expr {$status ? [lindex [dict get $options -errorcode] 2] : 0}] $output]
}

# Return a library description of some template cells, with the keys of the caller's changed
# The tap and fill of the abutment cases join the library, so that its rows can be built.
proc ::template_test::describe {cells args} {
    variable root
    variable folder
    variable gds
    variable lef
    set manifests [file join $folder manifest]
    file mkdir $manifests
    set abutment [file join $root build tests abutment]
    foreach path [list $gds [file join $abutment abutment_cells.gds]] names [list $cells {abut_tap abut_fill}] {
        set library [::pusheet::gds::read $path]
        foreach cell $names {
            set handle [open [file join $manifests $cell.cuts] w]
            puts -nonewline $handle [::pusheet::sheets::manifest_text $cell [::pusheet::gds::flatten $library $cell] tests/template_check.test]
            close $handle
        }
    }
    set description [dict create name template_cells gds [list $gds [file join $abutment abutment_cells.gds]] \
        cells [concat $cells abut_tap abut_fill] manifests $manifests boundary 235/4 \
        abstracts [list test [list $lef [file join $abutment abutment_cells.lef]]] template [file join $root template pusheet.tcl] \
        tap abut_tap kinds {abut_tap tap abut_fill fill * logic}]
    foreach {key value} $args {
        if {$value eq "-"} {
            dict unset description $key
        } else {
            dict set description $key $value
        }
    }
    return "set library {$description}"
}

test access-kit-clean "the kit exits 0 on the clean cell and lists its pin's crossings" {
    puts "template check: bin/pusheet on template_clean"
    lassign [::template_test::kit clean [::template_test::describe template_clean]] code output
    list $code [regexp -line {^template: ran on 3 cells, 0 findings} $output] \
        [regexp -line {^access: ran on 3 cells, 0 findings \(0 errors, 0 warnings, 0 conventions\), 1 signal pins} $output] \
        [regexp -line {^  pin template_clean A: 2 crossings, tracks 2 3$} $output]
} {0 1 1 1}

test access-kit-short "the kit exits 1 and reports the pin one crossing short under access" {
    puts "template check: bin/pusheet on access_one_fewer"
    lassign [::template_test::kit short [::template_test::describe access_one_fewer]] code output
    list $code [regexp -line {^access: ran on 3 cells, 1 findings \(0 errors, 1 warnings, 0 conventions\)} $output] \
        [regexp -line {^  warning below_minimum: access_one_fewer: pin A has 1 reachable crossing \(track 2\), fewer than the minimum of 2$} $output]
} {1 1 1}

# Write a copy of the project's template without one key, or garbled
proc ::template_test::template_copy {name key} {
    variable root
    variable folder
    set handle [open [file join $root template pusheet.tcl]]
    set text [read $handle]
    close $handle
    if {$key eq "garbled"} {
        set text [string map {"set ::pusheet::template" "set ::pusheet::template \{"} $text]
    } else {
        set count [regsub -line "^    $key .*\\\\\$\n" $text "" text]
        if {$count != 1} {
            error "the template holds $count lines of $key"
        }
    }
    set path [file join $folder $name.template.tcl]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

foreach {name key stopped ran pattern} {
    no_rail_width rail_width template access "the template gives no rail_width"
    no_min_crossings min_crossings access template "the template gives no min_crossings"
    no_setback setback template access "the template gives no setback diff"
    garbled garbled {template access} {} {template .*garbled\.template\.tcl: missing close-brace}
} {
    test access-kit-template-$name "the kit exits 2 and names the reason when the template is $name" \
            [list apply {{name key stopped ran pattern} {
        puts "template check: bin/pusheet with a template file $name"
        set path [::template_test::template_copy template_$name $key]
        lassign [::template_test::kit template_$name [::template_test::describe template_clean template $path]] code output
        set results [list $code]
        foreach check $stopped {
            lappend results [regexp -line "^$check: did not run, because $pattern" $output]
        }
        foreach check $ran {
            lappend results [regexp -line "^$check: ran on 3 cells, 0 findings" $output]
        }
        set results
    }} $name $key $stopped $ran $pattern] {2 1 1}
}

foreach {key check} {template template template access kinds template abstracts template} {
    test access-kit-no-$key-$check "the kit exits 2 and runs no $check check on a library with no $key" [list apply {{key check} {
        puts "template check: bin/pusheet on a library with no $key"
        lassign [::template_test::kit no_$key [::template_test::describe template_clean $key -]] code output
        list $code [regexp -line "^$check: did not run, because the library description gives no $key\$" $output]
    }} $key $check] {2 1}
}

test access-kit-missing-template "the kit exits 2 when the template file is missing" {
    puts "template check: bin/pusheet with a template path that holds no file"
    lassign [::template_test::kit missing_template [::template_test::describe template_clean \
        template [file join $::template_test::folder none.tcl]]] code output
    list $code [regexp -line {^template: did not run, because no template at .*none\.tcl$} $output] \
        [regexp -line {^access: did not run, because no template at .*none\.tcl$} $output]
} {2 1 1}
