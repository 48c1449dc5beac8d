# Audit check tests

foreach part {gds layermap region checks sheets} {
    source [file join $root pusheet $part.tcl]
}

namespace eval ::checks_test {
    variable root $::root
    variable folder [file join $root build tests checks]
}

# Build the test cells once
puts "checks: [exec [info nameofexecutable] [file join $root tests cases check_cells.tcl]]"

# Return the flattened shapes of one test cell
proc ::checks_test::cell {name} {
    variable folder
    set library [::pusheet::gds::read [file join $folder check_cells.gds]]
    return [::pusheet::gds::flatten $library $name]
}

# Write the manifest of every test cell, as the cells stand
proc ::checks_test::manifests {gds folder} {
    set library [::pusheet::gds::read $gds]
    file mkdir $folder
    foreach cell [dict keys [dict get $library cells]] {
        set handle [open [file join $folder $cell.cuts] w]
        puts -nonewline $handle [::pusheet::sheets::manifest_text $cell [::pusheet::gds::flatten $library $cell] tests/checks.test]
        close $handle
    }
}
::checks_test::manifests [file join $::checks_test::folder check_cells.gds] [file join $::checks_test::folder manifest]

# Return a test library description of some cells of one GDS
proc ::checks_test::describe {name gds cells} {
    variable folder
    return [list $name "set library {name $name gds $gds cells {$cells} manifests [file join $folder manifest] boundary 235/4}"]
}

# Return the installed layer map
proc ::checks_test::map {} {
    return [::pusheet::layermap::read [::pusheet::layermap::locate]]
}

# Run the cut_on_metal check on one test cell, with the mcon size of the Magic technology file
proc ::checks_test::cut_on_metal {name} {
    set size [expr {round([::pusheet::checks::mcon_size] * 1000)}]
    return [llength [::pusheet::checks::cut_on_metal $name [cell $name] $size 0.001]]
}

test checks-mcon-size "the mcon size comes from the Magic technology file" {
    puts "checks: mcon size from the gdsii style"
    ::pusheet::checks::mcon_size
} 0.17

test checks-cut-covered "a met1 square covered exactly by an mcon passes" {
    puts "checks: cut_on_metal on an mcon under its met1 square"
    ::checks_test::cut_on_metal covered
} 0

test checks-cut-shifted "an mcon one grid step off its met1 square is flagged" {
    puts "checks: cut_on_metal on an mcon shifted 5 nm"
    ::checks_test::cut_on_metal shifted
} 1

test checks-cut-missing "a met1 square of the mcon size with no mcon is flagged" {
    puts "checks: cut_on_metal on a lone met1 square"
    ::checks_test::cut_on_metal missing
} 1

test checks-cut-larger "a met1 square one grid step larger than an mcon is no cut" {
    puts "checks: cut_on_metal on a 175 nm met1 square"
    ::checks_test::cut_on_metal larger
} 0

test checks-cut-pad "landing pads over mcons pass, whatever their size" {
    puts "checks: cut_on_metal on two met1 pads over mcons"
    ::checks_test::cut_on_metal pad
} 0

foreach {name count about} {
    halves_side 1 "two 85 nm halves side by side inside a rail, with no mcon"
    halves_stacked 1 "two 85 nm halves stacked inside a rail, with no mcon"
    halves_overlap 1 "two overlapping pieces that make the square, with no mcon"
    halves_side_covered 0 "the side-by-side halves over an mcon"
    halves_stacked_covered 0 "the stacked halves over an mcon"
    halves_cut_pieces 0 "the halves over an mcon that is itself written in halves"
    halves_larger 0 "halves that make a 175 nm square, which is not the mcon size"
    collinear 1 "one boundary with a fifth vertex in an edge, with no mcon"
    collinear_covered 0 "the five-vertex boundary over an mcon"
    collinear_larger 0 "a five-vertex boundary of 175 nm"
    repeated 1 "one boundary with a repeated vertex, with no mcon"
    square_path 1 "a flush-ended path of the mcon size, with no mcon"
    strap 0 "a met1 strap laid over a rail with an mcon under it"
} {
    test checks-cut-$name "cut_on_metal on $about finds $count" [list apply {{name} {
        puts "checks: cut_on_metal on $name"
        ::checks_test::cut_on_metal $name
    }} $name] $count
}

# Write the library's cells with one mcon replaced by met1 in pieces
puts "checks: [exec [info nameofexecutable] [file join $root tests cases cut_pieces.tcl]]"

# Run cut_on_metal on one copy of a library cell
proc ::checks_test::cut_copy {name cell} {
    variable folder
    set size [expr {round([::pusheet::checks::mcon_size] * 1000)}]
    set library [::pusheet::gds::read [file join $folder pieces $name.gds]]
    return [::pusheet::checks::cut_on_metal $cell [::pusheet::gds::flatten $library $cell] $size 0.001]
}

foreach {name cell} {
    halves_tap tap halves_conb_1 conb_1 halves_inv_1 inv_1 halves_xor2_1 xor2_1
    halves_conb_1_top conb_1 collinear_xor2_1 xor2_1 collinear_tgmux2_1 tgmux2_1
} {
    test checks-cut-$name-damaged "$cell with an mcon written as met1 pieces is flagged" [list apply {{name cell} {
        puts "checks: cut_on_metal on ${name}_damaged"
        set findings [::checks_test::cut_copy ${name}_damaged $cell]
        list [llength $findings] [string match "$cell: 68/20 square of the mcon size at *" [lindex $findings 0]]
    }} $name $cell] {1 1}

    test checks-cut-$name-covered "$cell with the same pieces over its mcon is clean" [list apply {{name cell} {
        puts "checks: cut_on_metal on ${name}_covered"
        llength [::checks_test::cut_copy ${name}_covered $cell]
    }} $name $cell] 0

    test checks-cut-$name-larger "$cell with pieces of a 175 nm square in place of its mcon is clean" [list apply {{name cell} {
        puts "checks: cut_on_metal on ${name}_larger"
        llength [::checks_test::cut_copy ${name}_larger $cell]
    }} $name $cell] 0
}

test checks-mask-layer "a 36/0 shape is a mask-level shape" {
    puts "checks: mask on a cmm1.mask rectangle"
    set map [::checks_test::map]
    ::pusheet::checks::mask mask_layer [::pusheet::gds::pairs [::checks_test::cell mask_layer]] [::pusheet::layermap::masks $map] $map
} {{mask_layer: 1 shapes on 36/0 (cmm1.mask), a mask-level pair}}

test checks-mask-fill "a 36/28 shape beside the 36/0 one is also mask-level" {
    puts "checks: mask on a cmm1.fill rectangle"
    set map [::checks_test::map]
    ::pusheet::checks::mask mask_fill [::pusheet::gds::pairs [::checks_test::cell mask_fill]] [::pusheet::layermap::masks $map] $map
} {{mask_fill: 1 shapes on 36/28 (cmm1.fill), a mask-level pair}}

test checks-mask-drawn "drawn li1 and met1 and a label are no mask-level shapes" {
    puts "checks: mask on drawn shapes"
    set map [::checks_test::map]
    ::pusheet::checks::mask drawn [::pusheet::gds::pairs [::checks_test::cell drawn]] [::pusheet::layermap::masks $map] $map
} {}

test checks-unknown-held "a shape on 235/0, a map entry with no purpose, is known" {
    puts "checks: unknown on 235/0"
    ::pusheet::checks::unknown held [::pusheet::gds::pairs [::checks_test::cell held]] [::checks_test::map]
} {}

test checks-unknown-unheld "a shape on 235/1, which the map does not hold, is flagged" {
    puts "checks: unknown on 235/1"
    ::pusheet::checks::unknown unheld [::pusheet::gds::pairs [::checks_test::cell unheld]] [::checks_test::map]
} {{unheld: 1 shapes on 235/1, which the layer map does not hold}}

# Run bin/pusheet on a library description and return its exit status and report
proc ::checks_test::kit {description args} {
    variable root
    variable folder
    file mkdir $folder
    set path [file join $folder [lindex $description 0].tcl]
    set handle [open $path w]
    puts $handle [lindex $description 1]
    close $handle
    set status [catch {exec env {*}$args [file join $root bin pusheet] check $path 2>@1} output options]
    if {$status && [lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
        error "bin/pusheet did not run: $output"
    }
    set code [expr {$status ? [lindex [dict get $options -errorcode] 2] : 0}]
    return [list $code $output]
}

test checks-exit-clean "the kit exits 0 on a clean library" {
    puts "checks: bin/pusheet on the drawn test cell"
    set gds [file join $::checks_test::folder check_cells.gds]
    lindex [::checks_test::kit [::checks_test::describe clean $gds {drawn covered}]] 0
} 0

test checks-exit-findings "the kit exits 1 on findings and reports them" {
    puts "checks: bin/pusheet on the 36/0 and lone-square test cells"
    set gds [file join $::checks_test::folder check_cells.gds]
    lassign [::checks_test::kit [::checks_test::describe findings $gds {mask_layer missing}]] code output
    list $code [regexp -line {^mask: ran on 2 cells, 1 findings} $output] [regexp -line {^cut_on_metal: ran on 2 cells, 1 findings} $output]
} {1 1 1}

test checks-exit-missing-cell "the kit exits 2 when a cell is missing" {
    puts "checks: bin/pusheet on a library naming a cell that is not in the GDS"
    set gds [file join $::checks_test::folder check_cells.gds]
    lassign [::checks_test::kit [::checks_test::describe missing $gds {nocell}]] code output
    list $code [regexp -line {^unknown: did not run} $output]
} {2 1}

test checks-exit-no-cells "the kit exits 2 when the GDS holds no cell, rather than passing on nothing" {
    puts "checks: bin/pusheet on a GDS with no structure"
    set gds [file join $::checks_test::folder empty.gds]
    ::pusheet::gds::write $gds [::pusheet::gds::library empty]
    lassign [::checks_test::kit [::checks_test::describe empty $gds *]] code output
    list $code [regexp -line {^error: the GDS files hold no cell} $output] [regexp -line {^unknown: did not run} $output]
} {2 1 1}

test checks-exit-nokit "the kit runs no check and exits 2 when the kit is not installed" {
    puts "checks: bin/pusheet with PDK=nokit"
    set gds [file join $::checks_test::folder check_cells.gds]
    lassign [::checks_test::kit [::checks_test::describe nokit $gds {drawn}] PDK=nokit] code output
    list $code [regexp -line {^map: did not run} $output] [regexp -line {^mask: did not run} $output]
} {2 1 1}

# Write a PDK root whose layer map is the installed one changed by a script, and return it
proc ::checks_test::fake_root {name script} {
    variable folder
    set pdk [expr {[info exists ::env(PDK)] ? $::env(PDK) : "sky130A"}]
    set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set fake [file join $folder $name]
    file delete -force $fake
    file mkdir [file join $fake $pdk libs.tech klayout tech] [file join $fake $pdk libs.tech magic]
    file link -symbolic [file join $fake $pdk libs.tech magic $pdk.tech] [file join $pdk_root $pdk libs.tech magic $pdk.tech]
    set handle [open [file join $pdk_root $pdk libs.tech klayout tech $pdk.lyp]]
    set text [read $handle]
    close $handle
    set text [apply [list text $script] $text]
    set handle [open [file join $fake $pdk libs.tech klayout tech $pdk.lyp] w]
    puts -nonewline $handle $text
    close $handle
    return $fake
}

test checks-hidden-map "a map with every layer hidden and recoloured leaves the report unchanged but for the map's path" {
    puts "checks: bin/pusheet on the library with a hidden copy of the layer map"
    set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
    set fake [::checks_test::fake_root fake_root {
        set text [regsub -all {<visible>true</visible>} $text {<visible>false</visible>}]
        set text [regsub -all {<(frame|fill)-color>#[0-9a-fA-F]+</(frame|fill)-color>} $text {<\1-color>#123456</\2-color>}]
        regsub -all {<dither-pattern>[^<]*</dither-pattern>} $text {<dither-pattern>I1</dither-pattern>}
    }]

    # Compare every report line but those that name the map
    set reports {}
    foreach setting [list PDK_ROOT=$pdk_root PDK_ROOT=$fake] {
        lassign [::checks_test::kit [list pusheet_copy "source [file join $root libraries pusheet.tcl]"] $setting] code output
        lappend reports [lmap line [split $output \n] {
            expr {[regexp {^(layer map:|pusheet: wrote)} $line] ? [continue] : $line}
        }]
    }
    expr {[lindex $reports 0] eq [lindex $reports 1] && [llength [lindex $reports 0]] > 10}
} 1

test checks-map-failed "with 67/44 missing from the map, the other checks name the map check as the reason they did not run" {
    puts "checks: bin/pusheet with a layer map that lacks 67/44"
    set fake [::checks_test::fake_root no_mcon_root {
        set at [string first "<source>67/44@1</source>" $text]
        set from [string last " <properties>" $text $at]
        set to [string first "</properties>\n" $text $at]
        string replace $text $from [expr {$to + [string length "</properties>\n"] - 1}] ""
    }]
    set gds [file join $::checks_test::folder check_cells.gds]
    lassign [::checks_test::kit [::checks_test::describe map_failed $gds {drawn}] PDK_ROOT=$fake] code output
    list $code [regexp -line {^map: ran on 14 relied-on pairs, 1 findings} $output] \
        [regexp -line {^cut_on_metal: did not run, because the map check failed$} $output] \
        [regexp -line {^unknown: did not run, because the map check failed$} $output]
} {2 1 1 1}
