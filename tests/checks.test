# Audit check tests

source [file join $root cells cells.tcl]
source [file join $root tests klayout.tcl]
foreach part {gds layermap region checks sheets lef abstract template access abutment array kit report} {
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

# Build the template test cells too, for the library that must come out clean
puts "checks: [exec [info nameofexecutable] [file join $root tests cases template_cells.tcl]]"
set ::checks_test::template_gds [file join $root build tests template template_cells.gds]
::checks_test::manifests $::checks_test::template_gds [file join $::checks_test::folder manifest]

# Build the abutment test cells, whose tap and fill bound every test library's rows
puts "checks: [exec [info nameofexecutable] [file join $root tests cases abutment_cells.tcl]]"
set ::checks_test::abutment_gds [file join $root build tests abutment abutment_cells.gds]
::checks_test::manifests $::checks_test::abutment_gds [file join $::checks_test::folder manifest]

# Return a test library description of some cells of the test GDS files, on the project's template
# The tap and fill of the abutment cases join every library, so that its rows can be built.
proc ::checks_test::describe {name gds cells} {
    variable folder
    variable root
    variable abutment_gds
    set abstracts [list test [list [file join $folder check_cells.lef] [file join $root build tests template template_cells.lef] \
        [file join $root build tests abutment abutment_cells.lef]]]
    set template [file join $root template pusheet.tcl]
    return [list $name "set library {name $name gds {$gds $abutment_gds} cells {$cells abut_tap abut_fill}\
        manifests [file join $folder manifest] boundary 235/4 abstracts {$abstracts} template $template tap abut_tap\
        kinds {abut_tap tap abut_fill fill * logic}}"]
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

# Return the outline a test cell is judged by, from its sheets and some macros
proc ::checks_test::outline {name sheets {macros {}}} {
    return [lindex [::pusheet::templates::outline $name $sheets 235/4 $macros 0.001] 0]
}

# Run the labels or pins check on one test cell and return its findings
proc ::checks_test::sheet {check name} {
    ::pusheet::sheets::forget
    set shapes [cell $name]
    set sheets [::pusheet::sheets::sheets $shapes]
    return [::pusheet::sheets::$check $name $shapes [map] [outline $name $sheets] 0.001 $sheets]
}

foreach {check name count about} {
    labels label_edge 0 "a label exactly on the corner of its li1"
    labels label_off 1 "a label one unit right of its li1"
    labels label_gap 0 "a label on the edge of one li1 shape beside a one-unit gap"
    labels label_substrate 0 "a pwell label and an nwell label on the well edge, which bounds both films"
    labels label_substrate_off 1 "a pwell label one unit inside nwell"
    labels label_no_frame 1 "a pwell label in a cell with no boundary, whose substrate can't be found"
    labels label_outside_frame 1 "a pwell label one unit below the boundary"
    labels label_on_pin 1 "a label on a 67/16 pin shape with no 67/20 drawing"
    pins pin_edge 0 "a li1 pin exactly on its drawing"
    pins pin_past 1 "a li1 pin one unit past its drawing"
    pins pin_pieces 0 "a li1 pin over a drawing written in two pieces"
    pins pin_nwell 0 "an nwell pin inside nwell and a pwell pin on the substrate"
    pins pin_pwell_over_nwell 1 "a pwell pin reaching over nwell"
    pins pin_pwell_at_edge 0 "a pwell pin that ends exactly at the well edge"
    pins pin_pwell_below_frame 1 "a pwell pin one unit below the boundary"
    pins pin_nwell_past 1 "an nwell pin one unit past the top of nwell"
    pins pin_met1_on_li1 1 "a met1 pin over li1 with no met1"
} {
    test checks-$check-$name "$check on $about finds $count" [list apply {{check name} {
        puts "checks: $check on $name"
        set findings [::checks_test::sheet $check $name]
        foreach finding $findings {
            puts "checks:   $finding"
        }
        llength $findings
    }} $check $name] $count
}

test checks-label-finding "a label finding names the cell, the label, its pair, its point and its film" {
    lindex [::checks_test::sheet labels label_off] 0
} {label_off: label A on 67/5 (li1.label) at (0.301, 0.900) is not on 67/20}

test checks-pin-finding "a pin finding gives the box of what lies outside the film" {
    lindex [::checks_test::sheet pins pin_pwell_over_nwell] 0
} {pin_pwell_over_nwell: pin shape on 122/16 (pwell.pin) at (0.000, 1.600)-(0.480, 2.080) reaches outside the substrate (the outline outside 64/20) at (0.000, 1.665)-(0.480, 2.080)}

# Run lef_pins or lef_obs on one test cell against its macro in the test abstract
proc ::checks_test::abstract {check name} {
    variable folder
    set macros [dict get [::pusheet::lef::read [file join $folder check_cells.lef]] macros]
    ::pusheet::sheets::forget
    set shapes [cell $name]
    set sheets [::pusheet::sheets::sheets $shapes]
    set macro [dict get $macros $name]
    set box [outline $name $sheets [dict create test $macro]]
    set drawn [::pusheet::abstract::drawn_pins $name $shapes $sheets [map] $box 0.001]
    if {$check eq "lef_pins"} {
        return [::pusheet::abstract::lef_pins $name $drawn $sheets $box $macro 0.001]
    }
    return [::pusheet::abstract::lef_obs $name $drawn $sheets $macro 0.001]
}

foreach {check name count about} {
    lef_pins lef_clean 0 "a pin of three touching li1 boxes against one LEF rectangle"
    lef_obs lef_clean 0 "inner met1 against an OBS of two overlapping rectangles"
    lef_pins lef_pin_short 2 "a LEF pin one grid step short of its li1, which then misses part of its pin shape"
    lef_pins lef_pin_shape_outside 2 "a pin shape on li1 that the LEF pin does not reach"
    lef_obs lef_obs_short 1 "a met1 OBS one grid step short of the met1 it covers"
    lef_obs lef_blockage 1 "a 68/10 blockage with no OBS over it"
    lef_obs lef_blockage_covered 0 "a 68/10 blockage that the OBS covers"
    lef_pins lef_no_label 1 "a LEF pin B with no label in the GDS"
    lef_pins lef_no_label_gds 1 "a label B in the GDS with no pin in the LEF"
    lef_pins lef_size 1 "a SIZE one grid step short of the outline"
} {
    test checks-$check-$name "$check on $about finds $count" [list apply {{check name} {
        puts "checks: $check on $name"
        set findings [::checks_test::abstract $check $name]
        foreach finding $findings {
            puts "checks:   $finding"
        }
        llength $findings
    }} $check $name] $count
}

test checks-lef-pins-finding "a lef_pins finding gives the pin, the layer and the box of the difference" {
    lindex [::checks_test::abstract lef_pins lef_pin_short] 0
} {lef_pin_short: pin A on li1: the drawing holds (0.100, 0.895)-(0.300, 0.900) that the LEF does not}

test checks-lef-library "every cell of the library compares equal with the LEF that Magic writes, supply straps and wells included" {
    puts "checks: lef_pins and lef_obs on the library's own cells"
    set findings {}
    set count 0
    foreach cell [dict keys $::pusheet::cells] {
        set library [::pusheet::gds::read [file join $root build gds $cell.gds]]
        set shapes [::pusheet::gds::flatten $library $cell]
        set sheets [::pusheet::sheets::sheets $shapes]
        set macro [dict get [::pusheet::lef::read [file join $root build lef $cell.lef]] macros $cell]
        set box [::checks_test::outline $cell $sheets [dict create magic $macro]]
        ::pusheet::sheets::forget
        set drawn [::pusheet::abstract::drawn_pins $cell $shapes $sheets [::checks_test::map] $box 0.001]
        lappend findings {*}[::pusheet::abstract::lef_pins $cell $drawn $sheets $box $macro 0.001]
        lappend findings {*}[::pusheet::abstract::lef_obs $cell $drawn $sheets $macro 0.001]
        incr count [dict size [lindex $drawn 0]]
    }
    list [expr {$count >= 30}] $findings
} {1 {}}

# Cut counts against manifests one above and one below
proc ::checks_test::manifest_case {name text} {
    variable folder
    set path [file join $folder manifests $name.cuts]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

foreach {name licon mcon count} {exact 0 2 0 above 0 3 1 below 0 1 1 both 1 1 2} {
    test checks-cuts-$name "the pad cell against a manifest of $licon licon and $mcon mcon gives $count findings" [list apply {{name licon mcon} {
        puts "checks: cuts on pad against the manifest $name"
        set path [::checks_test::manifest_case $name "cell pad\n66/44 licon1 $licon\n67/44 mcon $mcon\n"]
        set findings [::pusheet::sheets::cuts pad [::checks_test::cell pad] [::pusheet::sheets::manifest_read $path pad]]
        foreach finding $findings {
            puts "checks:   $finding"
        }
        llength $findings
    }} $name $licon $mcon] $count
}

test checks-cuts-finding "a cut finding names the cell, the pair and both counts" {
    set path [::checks_test::manifest_case above "cell pad\n66/44 licon1 0\n67/44 mcon 3\n"]
    ::pusheet::sheets::cuts pad [::checks_test::cell pad] [::pusheet::sheets::manifest_read $path pad]
} {{pad: 67/44 (mcon) count 2 in the GDS, 3 in the manifest}}

foreach {name text pattern} {
    missing "" "*no manifest for pad*"
    garbled "cell pad\n66/44 licon1 zero\n67/44 mcon 2\n" "*line 2 does not parse*"
    short "cell pad\n67/44 mcon 2\n" "*gives no count for 66/44*"
    repeated "cell pad\n66/44 licon1 0\n66/44 licon1 0\n67/44 mcon 2\n" "*gives 66/44 a second time*"
    renamed "cell pad\n66/44 licon 0\n67/44 mcon 2\n" "*no cut of the manifest*"
    other_cell "cell inv_1\n66/44 licon1 0\n67/44 mcon 2\n" "*names cell inv_1, not pad*"
    no_cell "66/44 licon1 0\n67/44 mcon 2\n" "*names no cell*"
} {
    test checks-manifest-$name "a $name manifest stops the read" [list apply {{name text pattern} {
        puts "checks: manifest read of a $name manifest"
        set path [file join $::checks_test::folder manifests $name.cuts]
        file delete $path
        if {$name ne "missing"} {
            set path [::checks_test::manifest_case $name [subst -nocommands -novariables $text]]
        }
        set status [catch {::pusheet::sheets::manifest_read $path pad} message]
        list $status [string match $pattern $message]
    }} $name $text $pattern] {1 1}
}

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
    puts "checks: bin/pusheet on the clean template test cell"
    lindex [::checks_test::kit [::checks_test::describe clean $::checks_test::template_gds {template_clean}]] 0
} 0

test checks-exit-findings "the kit exits 1 on findings and reports them" {
    puts "checks: bin/pusheet on the 36/0 and lone-square test cells"
    set gds [file join $::checks_test::folder check_cells.gds]
    lassign [::checks_test::kit [::checks_test::describe findings $gds {mask_layer missing}]] code output
    list $code [regexp -line {^mask: ran on 4 cells, 1 findings} $output] [regexp -line {^cut_on_metal: ran on 4 cells, 1 findings} $output]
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
    lassign [::checks_test::kit [list empty "set library {name empty gds {$gds} cells * manifests [file join $::checks_test::folder manifest]\
        boundary 235/4}"]] code output
    list $code [regexp -line {^error: the GDS files hold no cell} $output] [regexp -line {^unknown: did not run} $output]
} {2 1 1}

test checks-exit-no-manifest "the kit exits 2 when a cell has no manifest, and the other checks still run" {
    puts "checks: bin/pusheet on a library whose manifest folder is empty"
    set gds [file join $::checks_test::folder check_cells.gds]
    file mkdir [file join $::checks_test::folder empty_manifests]
    lassign [::checks_test::kit [list no_manifest "set library {name no_manifest gds $gds cells {drawn} manifests [file join $::checks_test::folder empty_manifests] boundary 235/4}"]] code output
    list $code [regexp -line {^cuts: did not run, because no manifest for drawn at } $output] [regexp -line {^labels: ran on 1 cells, 0 findings} $output]
} {2 1 1}

test checks-manifest-folder "bin/pusheet manifest names an absolute manifest folder by where it lies, not by cutting its path" {
    puts "checks: bin/pusheet manifest with an absolute manifest folder spelled through its parent"
    set parent [file dirname $root]
    set folder "$parent/../[file tail $parent]/[file tail $root]/build/tests/checks/manifest_absolute"
    file delete -force [file join $root build tests checks manifest_absolute]
    set gds [file join $::checks_test::folder check_cells.gds]
    set path [file join $::checks_test::folder manifest_absolute.tcl]
    set handle [open $path w]
    puts $handle "set library {name manifest_absolute gds $gds cells {drawn pad} manifests $folder boundary 235/4}"
    close $handle
    set status [catch {exec [file join $root bin pusheet] manifest $path 2>@1} output]
    list $status [regexp -line {^pusheet: wrote 2 manifests in build/tests/checks/manifest_absolute$} $output] \
        [file isfile [file join $root build tests checks manifest_absolute pad.cuts]]
} {0 1 1}

test checks-exit-no-boundary "the kit exits 2 when the library description names no boundary" {
    puts "checks: bin/pusheet on a library description without a boundary"
    set gds [file join $::checks_test::folder check_cells.gds]
    lassign [::checks_test::kit [list no_boundary "set library {name no_boundary gds $gds cells {drawn} manifests [file join $::checks_test::folder manifest]}"]] code output
    list $code [regexp -line {^labels: did not run, because the library description gives no boundary$} $output] \
        [regexp -line {^pins: did not run, because the library description gives no boundary$} $output]
} {2 1 1}

foreach {name text pattern} {
    missing "" {no LEF file matches .*missing\.lef of abstract test}
    garbled "VERSION 5.7 ;\nMACRO lef_clean\n  SIZE 1.440 BY zero ;\nEND lef_clean\nEND LIBRARY\n" {garbled\.lef:3}
    unknown "VERSION 5.7 ;\nMACRO lef_clean\n  SIZE 1.440 BY 3.330 ;\n  PIN A\n    PORT\n      LAYER li1 ;\n      SPACING 0.1 ;\n    END\n  END A\nEND lef_clean\nEND LIBRARY\n" {unknown\.lef:7}
} {
    test checks-exit-lef-$name "the kit exits 2 and runs no LEF check on a $name LEF" [list apply {{name text pattern} {
        puts "checks: bin/pusheet with a $name LEF"
        set gds [file join $::checks_test::folder check_cells.gds]
        set path [file join $::checks_test::folder $name.lef]
        file delete $path
        if {$text ne ""} {
            set handle [open $path w]
            puts -nonewline $handle [subst -nocommands -novariables $text]
            close $handle
        }
        set description "set library {name lef_$name gds $gds cells {lef_clean} manifests [file join $::checks_test::folder manifest] boundary 235/4 abstracts {test $path}}"
        lassign [::checks_test::kit [list lef_$name $description]] code output
        list $code [regexp -line "^lef_pins: did not run, because .*$pattern" $output] \
            [regexp -line "^lef_obs: did not run, because .*$pattern" $output] \
            [regexp -line {^pins: ran on 1 cells, 0 findings} $output]
    }} $name $text $pattern] {2 1 1 1}
}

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

# Write a test library with findings in every check but map, and its manifests
proc ::checks_test::display_library {} {
    variable folder
    set manifests [file join $folder display_manifests]
    file delete -force $manifests
    file copy [file join $folder manifest] $manifests
    set path [file join $manifests pad.cuts]
    set handle [open $path]
    set text [read $handle]
    close $handle
    set handle [open $path w]
    puts -nonewline $handle [string map {"67/44 mcon 2" "67/44 mcon 3"} $text]
    close $handle
    set gds [list [file join $folder check_cells.gds] $::checks_test::abutment_gds]
    set abstracts [list test [list [file join $folder check_cells.lef] [file join $::root build tests abutment abutment_cells.lef]]]
    set template [file join $::root template pusheet.tcl]
    set cells {unheld mask_layer missing pad label_off pin_past pin_pwell_over_nwell lef_pin_short lef_obs_short abut_nwell_gap
        abut_tap abut_fill}
    return [list display "set library {name display gds {$gds} cells {$cells} manifests $manifests boundary 235/4\
        abstracts {$abstracts} template $template tap abut_tap kinds {abut_tap tap abut_fill fill * logic}}"]
}

# Return the report lines of a kit run that do not name the layer map or give a run time
proc ::checks_test::unmapped_report {description setting} {
    lassign [kit $description $setting] code output
    return [list $code [lmap line [split $output \n] {
        expr {[regexp {^(layer map(:| SHA-256:)|pusheet: wrote|  time: )} $line] ? [continue] : $line}
    }]]
}

# Each display setting a user can change in the layer map
set ::checks_test::displays {
    hidden {
        regsub -all {<visible>true</visible>} $text {<visible>false</visible>}
    }
    colours {
        set text [regsub -all {<(frame|fill)-color>#[0-9a-fA-F]+</(frame|fill)-color>} $text {<\1-color>#123456</\2-color>}]
        regsub -all {<(frame|fill)-brightness>[^<]*</} $text {<\1-brightness>-40</}
    }
    patterns {
        set text [regsub -all {<dither-pattern>[^<]*</dither-pattern>} $text {<dither-pattern>I1</dither-pattern>}]
        set text [regsub -all {<line-style>[^<]*</line-style>} $text {<line-style>I2</line-style>}]
        set text [regsub -all {<width>[^<]*</width>} $text {<width>3</width>}]
        regsub -all {<(xfill|transparent|marked)>false</} $text {<\1>true</}
    }
    hidden_labels {
        regsub -all {<visible>true</visible>(\s*<transparent>[^<]*</transparent>\s*<width>[^<]*</width>\s*<marked>[^<]*</marked>\s*<xfill>[^<]*</xfill>\s*<animation>[^<]*</animation>\s*<name>[^<]*\.label )} $text {<visible>false</visible>\1}
    }
    invalid {
        set text [string map {<valid>true</valid> <valid>swap</valid>} $text]
        set text [string map {<valid>false</valid> <valid>true</valid>} $text]
        string map {<valid>swap</valid> <valid>false</valid>} $text
    }
}

foreach {display script} $::checks_test::displays {
    test checks-display-$display "the $display layer map leaves every check's report unchanged but for the map's path" [list apply {{display script} {
        puts "checks: bin/pusheet with the $display copy of the layer map"
        set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
        set fake [::checks_test::fake_root display_$display $script]
        set description [::checks_test::display_library]
        lassign [::checks_test::unmapped_report $description PDK_ROOT=$pdk_root] code_installed installed
        lassign [::checks_test::unmapped_report $description PDK_ROOT=$fake] code_changed changed

        # Every check must have run and found something, so that an unchanged report means something
        set found 0
        foreach check {unknown mask cut_on_metal cuts labels pins lef_pins lef_obs template access abutment array} {
            incr found [expr {[lsearch -regexp $installed "^$check: ran on \\d+ (row )?cells(, 1 abstracts)?, \[1-9\]\\d* findings"] >= 0}]
        }
        list $code_installed $code_changed $found [expr {$installed eq $changed}]
    }} $display $script] {1 1 12 1}
}

test checks-display-changed "each display copy of the layer map differs from the installed map" {
    set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set pdk [expr {[info exists ::env(PDK)] ? $::env(PDK) : "sky130A"}]
    set installed [::pusheet::layermap::read [file join $pdk_root $pdk libs.tech klayout tech $pdk.lyp]]
    set same {}
    foreach {display script} $::checks_test::displays {
        set copy [::pusheet::layermap::read [file join $::checks_test::folder display_$display $pdk libs.tech klayout tech $pdk.lyp]]
        if {[dict get $copy checksum] eq [dict get $installed checksum]} {
            lappend same $display
        }
    }
    set same
} {}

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

# Read a marker database and a layout back with KLayout: items per category, and cells
proc ::checks_test::markers {base} {
    set script {
import sys
import klayout.db as db
import klayout.rdb as rdb
database = rdb.ReportDatabase("markers")
database.load(sys.argv[1] + ".lyrdb")
for category in database.each_category():
    print("category", category.name(), category.num_items())
for item in database.each_item():
    path = database.category_by_id(item.category_id()).path().split(".")
    print("item", path[0], database.cell_by_id(item.cell_id()).name())
import os
if os.path.exists(sys.argv[1] + ".gds"):
    layout = db.Layout()
    layout.read(sys.argv[1] + ".gds")
    print("top", " ".join(cell.name for cell in layout.top_cells()))
    print("cells", layout.cells())
else:
    print("top none")
    print("cells 0")
print("klayout: done")
}
    set counts {}
    set top ""
    set cells 0
    set placed {}
    foreach line [split [::klayout_run checks $script $base] \n] {
        switch -- [lindex $line 0] {
            category { dict set counts [lindex $line 1] [lindex $line 2] }
            item { dict lappend placed [lindex $line 1] [lindex $line 2] }
            top { set top [lrange $line 1 end] }
            cells { set cells [lindex $line 1] }
        }
    }
    return [list $counts $top $cells $placed]
}

# Return each check's finding count from a report
proc ::checks_test::report_counts {output} {
    set counts {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+): ran on .*?, (\d+) findings} $line -> check count]} {
            dict set counts $check $count
        } elseif {[regexp {^(\w+): did not run} $line -> check]} {
            dict set counts $check 0
        }
    }
    return $counts
}

test checks-markers-findings "the marker database holds one item for each finding, in one category for each check" {
    puts "checks: marker database of the test library with findings in every check but map"
    set description [::checks_test::display_library]
    lassign [::checks_test::kit $description] code output
    set base [file join $::root build reports display]
    lassign [::checks_test::markers $base] counts top cells placed
    set reported [::checks_test::report_counts $output]

    # Abutment findings of a pair lie on that pair of cells, which the layout holds beside a row of each row cell
    set pairs [regexp -all -line {^  error \w+: \S+ \(\w+\) (?:then|under|over) \S+ \(\w+\): } $output]
    set on_pairs [expr {$pairs > 0 && [llength [lsearch -all [dict get $placed abutment] pair__*]] == $pairs}]
    list $code [expr {$counts eq $reported}] [expr {[dict size $counts] >= 13}] \
        [expr {[tcl::mathop::+ {*}[dict values $counts]] > 10}] $top [expr {$cells > 12}] \
        [expr {[dict get $counts abutment] > 0}] $on_pairs
} {1 1 1 1 display_layout 1 1 1}

test checks-markers-clean "a clean library's marker database still holds every category, with no item" {
    puts "checks: marker database of a clean library"
    lassign [::checks_test::kit [::checks_test::describe clean $::checks_test::template_gds {template_clean}]] code output
    lassign [::checks_test::markers [file join $::root build reports clean]] counts top
    list $code [expr {[dict keys $counts] eq [dict keys [::checks_test::report_counts $output]]}] \
        [expr {[dict size $counts] >= 11}] [tcl::mathop::+ {*}[dict values $counts]] $top
} {0 1 1 0 clean_layout}

test checks-markers-place "a finding goes on its cell with its boxes and points, and one of no cell on the top cell" {
    set cells {inv_1 {1440 3330}}
    list [::pusheet::report::place "inv_1: label A on 67/5 (li1.label) at (0.340, 0.535) is not on 67/20" $cells] \
        [::pusheet::report::place "magic: inv_1: pin A on li1: the LEF holds (0.100, 0.895)-(0.300, 0.900) that the drawing does not" $cells] \
        [::pusheet::report::place "map: 67/44, relied on as drawing, is not in the layer map" $cells]
} {{inv_1 {} {{0.340 0.535}}} {inv_1 {{0.100 0.895 0.300 0.900}} {}} {{} {} {}}}

test checks-markers-map "a map finding is an item on the top cell with its text and no box, and no layout is written without a GDS" {
    puts "checks: marker database of a run whose map check failed"
    set fake [file join $::checks_test::folder no_mcon_root]
    set gds [file join $::checks_test::folder check_cells.gds]
    lassign [::checks_test::kit [::checks_test::describe map_failed $gds {drawn}] PDK_ROOT=$fake] code output
    lassign [::checks_test::markers [file join $::root build reports map_failed]] counts top cells placed
    list $code [dict get $counts map] [tcl::mathop::+ {*}[dict values $counts]] [dict get $placed map] $top \
        [regexp -line {^pusheet: wrote \S+ with 1 markers and no layout, because no GDS was read$} $output]
} {2 1 1 map_failed_layout none 1}

# Run bin/pusheet report on a library description whose signoff configuration has the given report.json
proc ::checks_test::verdict {name json} {
    variable folder
    set gds [file join $folder check_cells.gds]
    set description [::checks_test::describe $name $gds {lef_clean}]
    lset description 1 [string map [list "boundary 235/4" "boundary 235/4 signoff $name"] [lindex $description 1]]
    ::checks_test::kit $description
    set path [file join $::root build signoff $name report.json]
    file delete -force [file dirname $path]
    if {$json ne "missing"} {
        file mkdir [file dirname $path]
        set handle [open $path w]
        puts -nonewline $handle $json
        close $handle
    }
    set status [catch {exec [file join $::root bin pusheet] report [file join $folder $name.tcl] 2>@1} output options]
    set code [expr {$status ? [lindex [dict get $options -errorcode] 2] : 0}]
    set handle [open [file join $::root build reports $name.txt]]
    set report [read $handle]
    close $handle
    return [list $code $report]
}

foreach {name json pattern} {
    verdict_missing missing {signoff: did not run, because build/signoff/verdict_missing/report.json is missing}
    verdict_empty "" {signoff: did not run, because build/signoff/verdict_empty/report.json does not parse}
    verdict_none {{"name": "x", "checks": {}}} {signoff: did not run, because .* does not parse: it has no verdict}
} {
    test checks-$name "bin/pusheet report exits 2 and says signoff did not run when report.json is [string range $name 8 end]" \
        [list apply {{name json pattern} {
            puts "checks: bin/pusheet report with report.json [string range $name 8 end]"
            lassign [::checks_test::verdict $name $json] code report
            list $code [regexp -line $pattern $report]
        }} $name $json $pattern] {2 1}
}

test checks-verdict-open "bin/pusheet report adds the verdict and every failing or open item, once however often it runs" {
    puts "checks: bin/pusheet report on an open report.json"
    set json {{"verdict": "OPEN", "name": "verdict_open", "checks": {
        "drc": {"status": "pass", "items": [{"name": "inv_1", "status": "pass", "text": "clean"}]},
        "spec": {"status": "open", "items": [{"name": "row_a", "status": "pass"}, {"name": "row_b", "status": "fail", "text": "no bench yet"}]}}}}
    ::checks_test::verdict verdict_open $json
    lassign [::checks_test::verdict verdict_open $json] code report
    list $code [regexp -all -line {^signoff: SIGNOFF OPEN verdict_open} $report] \
        [regexp -line {^  spec: open, 1 of 2 items passed$} $report] [regexp -line {^    row_b: fail: no bench yet$} $report] \
        [regexp -line {drc} $report]
} {0 1 1 1 0}

test checks-report-first-line "the report's first line names the command and the commit" {
    set handle [open [file join $::root build reports clean.txt]]
    set first [gets $handle]
    close $handle
    regexp {^# Generated by bin/pusheet: bin/pusheet check \S+clean\.tcl, at commit [0-9a-f]+(-dirty)?$} $first
} 1
