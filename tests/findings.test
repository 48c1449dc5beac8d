# Findings true of the layout as written: outlines, well pins, nets, labels and obstructions

source [file join $root cells cells.tcl]
foreach part {gds layermap region checks sheets lef abstract template access kit report} {
    source [file join $root pusheet $part.tcl]
}

namespace eval ::findings_test {
    variable root $::root
    variable folder [file join $root build tests findings]
    variable gds [file join $folder finding_cells.gds]
    variable lef [file join $folder finding_cells.lef]
}

# Build the test cells once, and the abutment cases' tap and fill
puts "findings: [exec [info nameofexecutable] [file join $root tests cases finding_cells.tcl]]"
puts "findings: [exec [info nameofexecutable] [file join $root tests cases abutment_cells.tcl]]"

# Return the installed layer map and the test abstract, each read once
proc ::findings_test::map {} {
    variable map
    if {![info exists map]} {
        set map [::pusheet::layermap::read [::pusheet::layermap::locate]]
    }
    return $map
}

proc ::findings_test::macros {} {
    variable lef
    variable macros
    if {![info exists macros]} {
        set macros [dict get [::pusheet::lef::read $lef] macros]
    }
    return $macros
}

# Return the shapes and sheets of one test cell
proc ::findings_test::cell {name} {
    variable gds
    variable library
    if {![info exists library]} {
        set library [::pusheet::gds::read $gds]
    }
    ::pusheet::sheets::forget
    set shapes [::pusheet::gds::flatten $library $name]
    return [list $shapes [::pusheet::sheets::sheets $shapes]]
}

# Return the outline of one test cell and the findings on it, against its macro where it has one
proc ::findings_test::outline {name} {
    lassign [cell $name] shapes sheets
    set macros {}
    if {[dict exists [macros] $name]} {
        set macros [dict create test [dict get [macros] $name]]
    }
    return [::pusheet::templates::outline $name $sheets 235/4 $macros 0.001]
}

# Return what the drawing gives one test cell's pins: the drawn pins, the drawing's problems and the outline
proc ::findings_test::drawn {name} {
    lassign [outline $name] box
    lassign [cell $name] shapes sheets
    return [list [::pusheet::abstract::drawn_pins $name $shapes $sheets [map] $box 0.001] $sheets $box]
}

# Return the drawing's problems and the lef_pins and lef_obs findings of one test cell against its macro
proc ::findings_test::abstract {name} {
    lassign [drawn $name] drawn sheets box
    set macro [dict get [macros] $name]
    set found [list [lindex $drawn 1] [::pusheet::abstract::lef_pins $name $drawn $sheets $box $macro 0.001] \
        [::pusheet::abstract::lef_obs $name $drawn $sheets $macro 0.001]]
    foreach finding [concat {*}$found] {
        puts "findings:   $finding"
    }
    return $found
}

test findings-lef-writer "the kit's LEF writer reads back through its reader with every rectangle" {
    puts "findings: read back the test abstract"
    set macro [dict get [::findings_test::macros] net_stack_short]
    set met5 [lmap shape [dict get $macro pins A shapes] {
        expr {[dict get $shape layer] eq "met5" ? [dict get $shape xy] : [continue]}
    }]
    list [dict size [::findings_test::macros]] [dict get $macro size] [lsort [dict keys [dict get $macro pins]]] $met5
} {34 {1.440 3.330} {A VGND VPWR} {{0.400 1.200 1.035 1.200 1.035 1.800 0.400 1.800 0.400 1.200}}}

# Well pins: held within their film and pin shapes, whichever way a writer gives them

foreach {name count about} {
    well_pin_shape 0 "VNB and VPB written as their pin shapes alone, as the PDK's HD LEF writes them"
    well_film 0 "VNB and VPB written as their whole film, as Magic writes them"
    well_pin_short 1 "a VNB one grid step short of its pin shape"
    well_past_film 1 "a VNB one grid step past the substrate into nwell"
    well_nwell_past 1 "a VPB one grid step past its nwell"
} {
    test findings-$name "lef_pins on $about finds $count" [list apply {{name} {
        puts "findings: lef_pins on $name"
        llength [lindex [::findings_test::abstract $name] 1]
    }} $name] $count
}

test findings-well-past-text "a well pin past its film names the layer and the box beyond it" {
    lindex [::findings_test::abstract well_past_film] 1 0
} {well_past_film: pin VNB on pwell: the LEF holds (0.000, 1.665)-(1.440, 1.670) beyond the pwell joined to the pin and its pin shapes}

# Outlines: the boundary counts unless 81/4 and the LEF SIZE agree on another, and a disagreement is one finding

foreach {name box count about} {
    outline_agree {0 0 1440 3330} 0 "235/4, 81/4 and SIZE that agree"
    outline_tall {0 0 1440 6660} 1 "a one-row 235/4 under a two-row 81/4 and SIZE"
    outline_short {0 0 1440 3330} 1 "a two-row 235/4 over a one-row 81/4 and SIZE"
    outline_area_off {0 0 1440 3330} 1 "an 81/4 one grid step taller than the 235/4 and SIZE"
    outline_no_area {0 0 1440 3330} 0 "a 235/4 and no 81/4, with a SIZE one step taller"
    outline_area_only {0 0 1440 3330} 1 "no 235/4, and 81/4 and SIZE that agree"
    outline_area_only_off {} 1 "no 235/4, and an 81/4 one step taller than the SIZE"
    outline_none {} 1 "no 235/4, no 81/4 and no macro"
} {
    test findings-$name "the outline of $about is \"$box\" with $count findings" [list apply {{name} {
        puts "findings: outline of $name"
        lassign [::findings_test::outline $name] box found
        foreach finding $found {
            puts "findings:   $finding"
        }
        list $box [llength $found]
    }} $name] [list $box $count]
}

test findings-outline-text "a boundary that disagrees with 81/4 and the SIZE names all three" {
    lindex [::findings_test::outline outline_tall] 1 0
} {outline_tall: the 235/4 outline (0.000, 0.000)-(1.440, 3.330) disagrees with 81/4 and the SIZE of abstract test, which agree on (0.000, 0.000)-(1.440, 6.660), so the cell is judged by theirs}

test findings-outline-labels "a VNB label in the upper row's substrate is on its film by the judged outline, and off it by the boundary" {
    puts "findings: labels on outline_tall by both outlines"
    lassign [::findings_test::cell outline_tall] shapes sheets
    set judged [::pusheet::sheets::labels outline_tall $shapes [::findings_test::map] {0 0 1440 6660} 0.001 $sheets]
    ::pusheet::sheets::forget
    set bounded [::pusheet::sheets::labels outline_tall $shapes [::findings_test::map] {0 0 1440 3330} 0.001 $sheets]
    list [llength $judged] [llength $bounded]
} {0 1}

# Nets: grown through every via to met5, and broken at a met5 short

foreach {name count about} {
    net_stack 0 "pin A from met1 to met5 against a LEF pin of the same stack"
    net_stack_short 1 "a LEF pin whose met5 is one grid step short"
    net_no_via4 1 "a LEF pin on met5 where no via4 joins met5 to the net"
    net_short 0 "met5 run on past a short, against a LEF pin that stops at the short"
    net_short_joined 1 "a LEF pin that runs on past the short"
} {
    test findings-$name "lef_pins on $about finds $count" [list apply {{name} {
        puts "findings: lef_pins on $name"
        llength [lindex [::findings_test::abstract $name] 1]
    }} $name] $count
}

test findings-net-no-via4-text "met5 that no via joins to the net is named as the LEF's alone" {
    lindex [::findings_test::abstract net_no_via4] 1 0
} {net_no_via4: pin A on met5: the LEF holds (0.400, 1.200)-(1.040, 1.800) that the drawing does not}

# Labels of placed cells name the pins of those cells

test findings-child-parent "a cell that places a leaf with its own pin HI has pins A, VGND and VPWR alone" {
    puts "findings: lef_pins on child_parent"
    lassign [::findings_test::abstract child_parent] problems pins obs
    lassign [::findings_test::cell child_parent] shapes
    list [lsort [lmap label [::pusheet::abstract::labels $shapes [::findings_test::map]] {dict get $label name}]] $problems $pins $obs
} {{A VGND VPWR} {} {} {}}

test findings-child-own-label "a label HI of the cell itself, with no pin in the LEF, is flagged" {
    puts "findings: lef_pins on child_own_label"
    lindex [::findings_test::abstract child_own_label] 1
} {{child_own_label: label HI of the GDS has no pin in the LEF}}

test findings-child-placed "the leaf's label reaches the flattened cell marked as placed" {
    lassign [::findings_test::cell child_parent] shapes
    lmap shape $shapes {
        expr {[dict get $shape kind] eq "text" ? [list [dict get $shape string] [dict exists $shape placed]] : [continue]}
    }
} {{VGND 0} {VPWR 0} {A 0} {HI 1}}

# Labels: one off its pin shape is one finding, and one off its conductor is left to the labels check

# Return the counts of one label case: drawing problems, lef_pins, lef_obs, labels and access findings, and its access line
proc ::findings_test::label_case {name} {
    variable root
    lassign [abstract $name] problems pins obs
    lassign [cell $name] shapes sheets
    set labels [::pusheet::sheets::labels $name $shapes [map] {0 0 1440 3330} 0.001 $sheets]
    set rules {}
    foreach rule {mcon.1 met1.4 met1.5 met1.2} {
        dict set rules $rule [::pusheet::checks::rule $rule]
    }
    set prepared [::pusheet::access::prepare [::pusheet::templates::read [file join $root template pusheet.tcl]] $rules 0.001]
    set roles [::pusheet::templates::roles $shapes [map] [list [dict get [macros] $name]]]
    lassign [::pusheet::access::cell $name [lindex [drawn $name] 0] $roles $sheets $prepared] access lines
    foreach finding [concat $labels $access $lines] {
        puts "findings:   $finding"
    }
    return [list [llength $problems] [llength $pins] [llength $obs] [llength $labels] [llength $access] [lindex $lines 0]]
}

test findings-label-on-pin "a label on its pin shape gives no finding, and its pin three crossings" {
    puts "findings: label_on_pin in every check that reads it"
    ::findings_test::label_case label_on_pin
} {0 0 0 0 0 {pin label_on_pin A: 3 crossings, tracks 1 2 3}}

test findings-label-beside-pin "a label beside its pin shape on the same li1 is one finding, and its pin is still judged" {
    puts "findings: label_beside_pin in every check that reads it"
    ::findings_test::label_case label_beside_pin
} {1 0 0 0 0 {pin label_beside_pin A: 3 crossings, tracks 1 2 3}}

test findings-label-beside-text "a label off its pin shape is reported where it is" {
    lindex [::findings_test::abstract label_beside_pin] 0
} {{label_beside_pin: label A on 67/5 at (0.200, 0.650) has no li1 pin shape under it}}

test findings-label-off-conductor "a label off its conductor is one finding of labels, and its pin is no other check's" {
    puts "findings: label_off_conductor in every check that reads it"
    ::findings_test::label_case label_off_conductor
} {0 0 0 1 0 {pin label_off_conductor A: its label lies off its conductor, crossings not counted}}

# Obstructions: met1 of a pin that the macro leaves out must be obstructed

foreach {name counts about} {
    obs_pin_missing {1 0} "pin B's met1 obstructed in a LEF without pin B"
    obs_pin_missing_bare {1 1} "pin B's met1 neither a pin nor obstructed"
} {
    test findings-$name "lef_pins and lef_obs on $about find $counts" [list apply {{name} {
        puts "findings: lef_pins and lef_obs on $name"
        lassign [::findings_test::abstract $name] problems pins obs
        list [llength $pins] [llength $obs]
    }} $name] $counts
}

# Return the class and severity that the report gives each finding of a check
proc ::findings_test::classes {check findings} {
    ::pusheet::report::begin {labels ::pusheet::sheets lef_pins ::pusheet::abstract lef_obs ::pusheet::abstract}
    set found {}
    foreach class [::pusheet::report::sort $check $findings] {
        foreach finding [dict get $class findings] {
            lappend found [list [dict get $class key] [dict get $class severity]]
        }
    }
    return $found
}

# Labels: a label belongs on the conductor that carries its own pin shape

# Return the labels findings of one test cell and what the check left out
proc ::findings_test::labels {name} {
    lassign [cell $name] shapes sheets
    set unjudged {}
    set found [::pusheet::sheets::labels $name $shapes [map] {0 0 1440 3330} 0.001 $sheets unjudged]
    foreach finding [concat $found $unjudged] {
        puts "findings:   $finding"
    }
    return [list $found $unjudged]
}

foreach {name count about} {
    label_two_pins 0 "labels A and Y on their own pin shapes"
    label_moved_own 0 "label A moved off its pin shape within its own li1"
    label_moved_joined 0 "label A moved onto a second li1 island joined to its own through mcon and met1"
    label_moved_other 1 "label A moved onto pin Y's li1"
    label_moved_inner 1 "label A moved onto inner li1 that carries no pin shape"
    label_on_rail_shape 1 "label VGND moved onto the VPWR rail and its pin shape"
} {
    test findings-$name "labels on $about finds $count, and leaves no label unjudged" [list apply {{name} {
        puts "findings: labels on $name"
        lassign [::findings_test::labels $name] found unjudged
        list [llength $found] [llength $unjudged]
    }} $name] [list $count 0]
}

test findings-label-conductor-text "a label on another conductor names the pins whose shapes that conductor carries, and is an error" {
    set found {}
    foreach name {label_moved_other label_moved_inner label_on_rail_shape} {
        lappend found {*}[lindex [::findings_test::labels $name] 0]
    }
    list $found [::findings_test::classes labels $found]
} {{{label_moved_other: label A on 67/5 (li1.label) at (1.200, 1.200) is on a conductor of 67/20 that carries the pin shape of Y, and none of its own} {label_moved_inner: label A on 67/5 (li1.label) at (0.700, 0.900) is on a conductor of 67/20 that carries no 67/16 pin shape} {label_on_rail_shape: labels VGND at (0.300, 3.330) and VPWR at (0.720, 3.330) on 68/5 lie on pin shapes of one conductor of 68/20}} {{other_pin error} {no_pin_shape error} {two_pins error}}}

test findings-label-no-pin-shape "a label in a cell with no pin shape of its layer is not judged, and gives no finding" {
    puts "findings: labels on label_moved_inner with its pin shapes taken away"
    lassign [::findings_test::cell label_moved_inner] shapes sheets
    dict unset sheets 67/16
    set unjudged {}
    set found [::pusheet::sheets::labels label_moved_inner $shapes [::findings_test::map] {0 0 1440 3330} 0.001 $sheets unjudged]
    list $found $unjudged
} {{} {{label_moved_inner: label A on 67/5 (li1.label) at (0.700, 0.900), as the cell gives no pin shape of 67/16 that it may belong to} {label_moved_inner: label Y on 67/5 (li1.label) at (1.200, 0.650), as the cell gives no pin shape of 67/16 that it may belong to}}}

test findings-label-moves "labels of the library's cells moved onto another net are flagged, and moved along their own net are not" {
    source [file join $::root tests cases label_moves.tcl]
    set map [::findings_test::map]
    set found {}
    foreach {cell name from to about} $label_moves {
        puts "findings: labels on $cell with $about"
        set shapes [::pusheet::gds::flatten [::pusheet::gds::read [file join $::root build gds $cell.gds]] $cell]
        set moved 0
        set shapes [lmap shape $shapes {
            if {[dict get $shape kind] eq "text" && [dict get $shape string] eq $name && [dict get $shape xy] eq $from} {
                dict set shape xy $to
                incr moved
            }
            set shape
        }]
        ::pusheet::sheets::forget
        set box [list 0 0 [dict get {tgmux2_1 3840 xnor2_1 3360} $cell] 3330]
        set findings [::pusheet::sheets::labels $cell $shapes $map $box 0.001]
        foreach finding $findings {
            puts "findings:   $finding"
        }
        lappend found $moved [::findings_test::classes labels $findings]
    }
    set found
} {1 {{no_pin_shape error}} 1 {} 1 {{two_pins error}} 1 {}}

# Obstructions: li1 of no pin under OBS, and li1 OBS over drawn li1

foreach {name counts about} {
    obs_li1_equal {0 0} "li1 OBS equal to the inner li1"
    obs_li1_pieces {0 0} "li1 OBS over the inner li1 in two touching pieces"
    obs_li1_over_pin {0 0} "li1 OBS over the inner li1 and over pin A's own li1"
    obs_li1_short {0 1} "li1 OBS one grid step short of the inner li1"
    obs_li1_missing {0 1} "no li1 OBS over the inner li1"
    obs_li1_past {0 1} "li1 OBS one grid step past the inner li1"
} {
    test findings-$name "lef_pins and lef_obs on $about find $counts" [list apply {{name} {
        puts "findings: lef_pins and lef_obs on $name"
        lassign [::findings_test::abstract $name] problems pins obs
        list [llength $pins] [llength $obs]
    }} $name] $counts
}

test findings-obs-li1-text "li1 OBS findings give the boxes on each side, and are errors" {
    set found [concat [lindex [::findings_test::abstract obs_li1_short] 2] [lindex [::findings_test::abstract obs_li1_past] 2]]
    list $found [::findings_test::classes lef_obs $found]
} {{{obs_li1_short: OBS on li1: li1 of no pin at (0.600, 1.295)-(0.800, 1.300) is not covered by OBS} {obs_li1_past: OBS on li1: the LEF holds (0.600, 1.300)-(0.800, 1.305) with no li1 drawn under it}} {{li1_open error} {li1_extra error}}}

# Return the lef_obs findings of one of the library's built cells against some LEF text
proc ::findings_test::library_obs {cell text} {
    variable root
    variable folder
    set path [file join $folder obs_$cell.lef]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    set macro [dict get [::pusheet::lef::read $path] macros $cell]
    set shapes [::pusheet::gds::flatten [::pusheet::gds::read [file join $root build gds $cell.gds]] $cell]
    ::pusheet::sheets::forget
    set sheets [::pusheet::sheets::sheets $shapes]
    set box [lindex [::pusheet::templates::outline $cell $sheets 235/4 [dict create magic $macro] 0.001] 0]
    set drawn [::pusheet::abstract::drawn_pins $cell $shapes $sheets [map] $box 0.001]
    return [::pusheet::abstract::lef_obs $cell $drawn $sheets $macro 0.001]
}

test findings-obs-li1-library "a li1 OBS deleted from the LEF of buf_2 or xnor2_1 is flagged, and the LEF as Magic writes it is clean" {
    source [file join $::root tests cases obs_deletions.tcl]
    set found {}
    foreach {cell line} $obs_deletions {
        puts "findings: lef_obs on $cell with and without \"$line\""
        set handle [open [file join $::root build lef $cell.lef]]
        set text [read $handle]
        close $handle
        set damaged [string map [list "        $line\n" ""] $text]
        lappend found [expr {$damaged ne $text}] [::findings_test::library_obs $cell $text] [::findings_test::library_obs $cell $damaged]
    }
    set found
} {1 {} {{buf_2: OBS on li1: li1 of no pin at (0.175, 1.175)-(0.345, 2.960) is not covered by OBS}} 1 {} {{xnor2_1: OBS on li1: li1 of no pin at (1.565, 0.555)-(1.735, 2.575) is not covered by OBS}}}

test findings-obs-li1-hd "lef_obs finds nothing in the li1 of sky130_fd_sc_hd__inv_1 against the shipped LEF, which gives its supply li1 as OBS" {
    puts "findings: lef_obs on sky130_fd_sc_hd__inv_1 against the shipped LEF"
    set library [file join $::env(PDK_ROOT) $::env(PDK) libs.ref sky130_fd_sc_hd]
    set cell sky130_fd_sc_hd__inv_1
    set macro [dict get [::pusheet::lef::read [file join $library lef sky130_fd_sc_hd.lef]] macros $cell]
    set shapes [::pusheet::gds::flatten [::pusheet::gds::read [file join $library gds sky130_fd_sc_hd.gds]] $cell]
    ::pusheet::sheets::forget
    set sheets [::pusheet::sheets::sheets $shapes]
    set box [lindex [::pusheet::templates::outline $cell $sheets 236/0 [dict create shipped $macro] 0.001] 0]
    set drawn [::pusheet::abstract::drawn_pins $cell $shapes $sheets [::findings_test::map] $box 0.001]
    set obs [lmap shape [dict get $macro obs] {expr {[dict get $shape layer] eq "li1" ? 1 : [continue]}}]
    list [llength $obs] [::pusheet::abstract::lef_obs $cell $drawn $sheets $macro 0.001]
} {4 {}}

test findings-pin-obs "a pin's drawing that the LEF gives as OBS is a warning, and drawing the LEF leaves open, or a pin with no shape, an error" {
    puts "findings: lef_pins on pin_part_obs, pin_part_open, pin_shape_obs and pin_all_obs"
    set found {}
    set obs {}
    foreach name {pin_part_obs pin_part_open pin_shape_obs pin_all_obs} {
        lassign [::findings_test::abstract $name] problems pins obstructions
        lappend found {*}$pins
        lappend obs {*}$obstructions
    }
    list $found [::findings_test::classes lef_pins $found] $obs
} {{{pin_part_obs: pin A on li1: the drawing holds (0.100, 0.900)-(0.300, 1.400) that the LEF gives as OBS, not in the pin} {pin_part_open: pin A on li1: the drawing holds (0.100, 0.900)-(0.300, 1.400) that the LEF does not} {pin_shape_obs: pin A on li1: the drawing holds (0.100, 0.400)-(0.300, 0.900) that the LEF gives as OBS, not in the pin} {pin_shape_obs: pin A does not hold its li1 pin shape (0.100, 0.400)-(0.300, 0.900), which the LEF gives as OBS} {pin_all_obs: pin A of the LEF holds no shape, so no router can reach it}} {{pin_empty error} {drawn_not_lef error} {drawn_as_obs warning} {drawn_as_obs warning} {shape_as_obs warning}} {}}

# Kit runs: a library of outline cases, and the project's own library

# Run bin/pusheet on a library description and return its exit status and report
proc ::findings_test::kit {name description} {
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

# Return a library description of some finding cells, with the abutment cases' tap and fill
proc ::findings_test::describe {cells} {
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
            puts -nonewline $handle [::pusheet::sheets::manifest_text $cell [::pusheet::gds::flatten $library $cell] tests/findings.test]
            close $handle
        }
    }
    return "set library {name finding_cells gds {$gds [file join $abutment abutment_cells.gds]} cells {$cells abut_tap abut_fill}\
        manifests $manifests boundary 235/4 abstracts {test {$lef [file join $abutment abutment_cells.lef]}}\
        template [file join $root template pusheet.tcl] tap abut_tap kinds {abut_tap tap abut_fill fill * logic}}"
}

test findings-kit-outlines "the kit reports each cell's outline once, by severity, and leaves out what it can't judge, naming it" {
    puts "findings: bin/pusheet on outline_tall, outline_area_only and outline_none"
    lassign [::findings_test::kit outlines [::findings_test::describe {outline_tall outline_area_only outline_none}]] code output
    set outline_lines [regexp -all -line {^  (error|warning) \w+: outline_\w+: (the 235/4 outline|no 235/4 outline)} $output]
    list $code $outline_lines \
        [regexp -line {^  error boundary_differs: outline_tall: the 235/4 outline } $output] \
        [regexp -line {^  warning boundary_missing: outline_area_only: no 235/4 outline, } $output] \
        [regexp -line {^  error no_outline: outline_none: no 235/4 outline, no 81/4 and no LEF SIZE} $output] \
        [regexp -line {^  warning height: outline_tall: height 6\.660 um, not the row height of 3\.330 um; the rest is not held$} $output] \
        [regexp -line {^labels: ran on 5 cells, 0 findings} $output] [regexp -line {^pins: ran on 5 cells, 1 findings} $output] \
        [regexp -line {^  not judged: outline_none: label VNB on 64/59 \(pwell\.label\) at \(0\.230, 0\.000\), as the cell's outline can't be decided$} $output] \
        [regexp -line {^  not judged: outline_none: pin shape on 122/16 .*, as the cell's outline can't be decided$} $output] \
        [regexp -all -line {^  not judged: outline_tall, which is no row cell, as its height is 6\.660 um$} $output] \
        [regexp -all -line {^  not judged: outline_none, which is no row cell, as its outline can't be decided$} $output] \
        [regexp -line {^abutment: ran on 3 row cells, } $output]
} {1 3 1 1 1 1 1 1 1 1 2 2 1}

test findings-kit-r31 "the project's library is clean with every check judging tap and fill_1" {
    puts "findings: bin/pusheet on libraries/pusheet.tcl"
    set status [catch {exec [file join $root bin pusheet] check [file join $root libraries pusheet.tcl] 2>@1} output]
    set count [dict size $::pusheet::cells]
    puts "findings: $count cells in cells/cells.tcl"
    list $status [regexp -line {^result: clean$} $output] \
        [regexp -line {^  not judged: (pin |.*which is no row cell|.*outline can't be decided)} $output] \
        [regexp -line "^abutment: ran on $count row cells, 0 findings" $output] [regexp -line "^  rows: $count rows," $output] \
        [regexp -line "^template: ran on $count cells, 0 findings .*1 tap, 1 fill cells\$" $output]
} {0 1 0 1 1 1}
