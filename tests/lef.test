# LEF reader tests

source [file join $root tests klayout.tcl]
source [file join $root pusheet lef.tcl]
source [file join $root pusheet region.tcl]

namespace eval ::lef_test {
    variable root $::root
    variable cases [file join $root tests cases]
    variable folder [file join $root build tests lef]
    variable pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    variable pdk [expr {[info exists ::env(PDK)] ? $::env(PDK) : "sky130A"}]
    variable hd [file join $pdk_root $pdk libs.ref sky130_fd_sc_hd lef sky130_fd_sc_hd.lef]
    variable inv [file join $root lef inv_1.lef]
    variable library [lmap cell {buf_2 conb_1 fill_1 inv_1 inv_4 tap tgmux2_1 xnor2_1 xor2_1} {file join $root lef $cell.lef}]

    # Readings by the kit and by KLayout, kept by their list of files
    variable readings
    variable listings

    # List every pin, obstruction and outline shape of each LEF file as KLayout reads it
    variable klayout_script {
import sys
import klayout.db as db

options = db.LoadLayoutOptions()
config = options.lefdef_config
config.pin_property_name = "pin"
options.lefdef_config = config
for path in sys.argv[1:]:
    layout = db.Layout()
    layout.read(path, options)
    print("dbu %g" % layout.dbu)
    for cell in layout.each_cell():
        for index in layout.layer_indexes():
            layer = layout.get_info(index).name
            base, _, purpose = layer.rpartition(".")
            for shape in cell.shapes(index).each():
                if shape.is_text():
                    continue
                points = " ".join("%d %d" % (point.x, point.y) for point in shape.polygon.each_point_hull())
                if layer == "OUTLINE":
                    box = shape.bbox()
                    if box.width() > 0 and box.height() > 0:
                        print("outline", cell.name, box.left, box.bottom, box.right, box.top)
                elif purpose == "PIN":
                    print("pin", cell.name, shape.property("pin"), base, points)
                elif purpose == "OBS":
                    print("obs", cell.name, base, points)
                else:
                    print("other", cell.name, layer, points)
print("klayout: done")
}
}

# Read LEF files and print the time it took
proc ::lef_test::timed_read {args} {
    set start [clock microseconds]
    set library [::pusheet::lef::read {*}$args]
    set took [format %.1f [expr {([clock microseconds] - $start) / 1000.0}]]
    set names [lmap path $args {file tail $path}]
    puts "lef: read [join $names {, }] ([dict size [dict get $library macros]] macros) in $took ms"
    return $library
}

# Read files, return the error with the folders taken out
proc ::lef_test::refusal {args} {
    variable folder
    variable root
    puts "lef: reading [join [lmap path $args {file tail $path}] {, }]"
    if {[catch {::pusheet::lef::read {*}$args} message]} {
        puts "lef: refused, $message"
        return [string map [list "$folder/" "" "$root/" ""] $message]
    }
    return "no error"
}

# Run the KLayout script on some LEF files and return its shapes
proc ::lef_test::klayout {paths} {
    variable klayout_script
    set lines [split [::klayout_run lef $klayout_script {*}$paths] \n]

    # Group the shapes by kind, cell, pin and layer
    set listing [dict create]
    foreach line [lrange $lines 0 end-1] {
        set words [split $line " "]
        switch -- [lindex $words 0] {
            dbu {
                if {[lindex $words 1] != 0.001} {
                    error "KLayout read with a database unit of [lindex $words 1] um"
                }
            }
            outline { dict lappend listing [lrange $words 0 1] [box_points {*}[lrange $words 2 5]] }
            pin { dict lappend listing [lrange $words 0 3] [lrange $words 4 end] }
            obs { dict lappend listing [lrange $words 0 2] [lrange $words 3 end] }
            default { error "KLayout read a shape that is neither pin, obstruction nor outline: $line" }
        }
    }
    return $listing
}

# Return the closed boundary of a box
proc ::lef_test::box_points {x0 y0 x1 y1} {
    return [list $x0 $y0 $x1 $y0 $x1 $y1 $x0 $y1 $x0 $y0]
}

# Group the kit's shapes of some macros like the KLayout listing, in database units
proc ::lef_test::kit {library {names ""}} {
    set listing [dict create]
    dict for {cell macro} [dict get $library macros] {
        if {[llength $names] && $cell ni $names} {
            continue
        }

        # Place the outline as KLayout does, with the origin's lower left at minus ORIGIN
        if {[dict exists $macro size]} {
            lassign [::pusheet::lef::to_db [dict get $macro size] 0.001] width height
            lassign {0 0} x y
            if {[dict exists $macro origin]} {
                lassign [::pusheet::lef::to_db [dict get $macro origin] 0.001] x y
            }
            dict lappend listing [list outline $cell] [box_points [expr {-$x}] [expr {-$y}] \
                [expr {$width - $x}] [expr {$height - $y}]]
        }

        dict for {pin entry} [dict get $macro pins] {
            foreach shape [dict get $entry shapes] {
                dict lappend listing [list pin $cell $pin [dict get $shape layer]] \
                    [::pusheet::lef::to_db [dict get $shape xy] 0.001]
            }
        }
        foreach shape [dict get $macro obs] {
            dict lappend listing [list obs $cell [dict get $shape layer]] \
                [::pusheet::lef::to_db [dict get $shape xy] 0.001]
        }
    }
    return $listing
}

# Return a rectangle as its box, any other boundary as it stands
proc ::lef_test::canonical {xy} {
    if {[lrange $xy 0 1] eq [lrange $xy end-1 end]} {
        set xy [lrange $xy 0 end-2]
    }
    if {[llength $xy] == 8} {
        lassign $xy ax ay bx by cx cy dx dy
        if {($ax == $bx && $by == $cy && $cx == $dx && $dy == $ay) ||
            ($ay == $by && $bx == $cx && $cy == $dy && $dx == $ax)} {
            if {$ax != $cx && $ay != $cy} {
                return [list box [expr {min($ax, $cx)}] [expr {min($ay, $cy)}] \
                    [expr {max($ax, $cx)}] [expr {max($ay, $cy)}]]
            }
        }
    }
    return [list polygon {*}$xy]
}

# Compare two listings key by key, as sorted rectangles or, with polygons, as merged regions
proc ::lef_test::differences {ours theirs} {
    set misses {}
    set shapes 0
    foreach key [lsort -unique [list {*}[dict keys $ours] {*}[dict keys $theirs]]] {
        set mine [expr {[dict exists $ours $key] ? [dict get $ours $key] : {}}]
        set other [expr {[dict exists $theirs $key] ? [dict get $theirs $key] : {}}]
        incr shapes [llength $mine]
        if {[llength $mine] != [llength $other]} {
            lappend misses "$key: [llength $mine] shapes against KLayout [llength $other]"
            continue
        }
        set sorted_mine [lsort [lmap xy $mine {canonical $xy}]]
        set sorted_other [lsort [lmap xy $other {canonical $xy}]]
        if {$sorted_mine eq $sorted_other} {
            continue
        }
        if {![string match *polygon* "$sorted_mine $sorted_other"]} {
            lappend misses "$key: $sorted_mine against KLayout $sorted_other"
            continue
        }
        set mine [::pusheet::region::shapes [lmap xy $mine {list xy $xy}]]
        set other [::pusheet::region::shapes [lmap xy $other {list xy $xy}]]
        if {$mine ne $other} {
            lappend misses "$key: [::pusheet::region::rects $mine] against KLayout [::pusheet::region::rects $other]"
        }
    }
    puts "lef: [dict size $ours] groups and $shapes shapes, [llength $misses] differ from KLayout"
    return [lrange $misses 0 19]
}

# Compare the kit's reading of some files, or of some macros in them, with KLayout's
proc ::lef_test::compare {paths {names ""}} {
    variable readings
    if {![info exists readings($paths)]} {
        set readings($paths) [timed_read {*}$paths]
    }
    set library $readings($paths)
    if {[llength $names]} {
        foreach name $names {
            if {![dict exists $library macros $name]} {
                error "no macro $name in [join $paths {, }]"
            }
        }
    }
    variable listings
    if {![info exists listings($paths)]} {
        set listings($paths) [klayout $paths]
    }
    set theirs $listings($paths)
    if {[llength $names]} {
        set theirs [dict filter $theirs script {key value} {expr {[lindex $key 1] in $names}}]
    }
    differences [kit $library $names] $theirs
}

# Statements with no geometry

test lef-header "a LEF with VERSION, comments, SHAPE, ANTENNADIFFAREA and END LIBRARY reads" {
    set library [::lef_test::timed_read [file join $::lef_test::cases lef_header.lef]]
    set macro [dict get $library macros header_inv]
    list [dict keys [dict get $library macros]] [dict get $macro line] [dict keys [dict get $macro pins]] \
        [dict get $macro pins Y direction] [dict get $macro pins VGND use] \
        [dict get $macro pins Y shapes] [llength [dict get $macro obs]]
} {header_inv 8 {A VGND Y} OUTPUT GROUND {{layer li1 xy {0.610 0.255 0.975 0.255 0.975 2.465 0.610 2.465 0.610 0.255} line 39}} 1}

test lef-shapes-macro "the statements of a macro are kept as written, those not given are absent" {
    set library [::lef_test::timed_read [file join $::lef_test::cases lef_shapes.lef]]
    set shifted [dict get $library macros shifted]
    set bare [dict get $library macros bare]
    list [dict remove $shifted pins obs file] [dict keys $bare] \
        [dict remove [dict get $shifted pins A] shapes] [dict keys [dict get $bare pins B]]
} {{line 18 class {CORE WELLTAP} foreign shifted origin {0.100 0.200} size {1.000 2.000} symmetry {X Y} site core_site} {file line pins obs} {line 25 direction {OUTPUT TRISTATE} use SIGNAL} {line shapes}}

test lef-shapes-geometry "RECTs become closed rectangles, POLYGONs are closed, both PORTs feed the pin" {
    set library [::lef_test::timed_read [file join $::lef_test::cases lef_shapes.lef]]
    set shifted [dict get $library macros shifted]
    list [lmap shape [dict get $shifted pins A shapes] {dict get $shape layer}] \
        [dict get [lindex [dict get $shifted pins A shapes] 1] xy] \
        [lmap shape [dict get $shifted obs] {list [dict get $shape layer] [dict get $shape line]}] \
        [dict get [lindex [dict get $shifted obs] 1] xy] \
        [dict get [lindex [dict get $library macros bare pins B shapes] 0] xy]
} {{li1 li1 met1 met1} {0.3 0.3 0.6 0.3 0.6 0.9 0.45 0.9 0.45 0.6 0.3 0.6 0.3 0.3} {{met1 45} {li1 47}} {0.7 0.3 0.8 0.3 0.8 0.5 0.7 0.5 0.7 0.3} {1.0e-1 .2 0.5 .2 0.5 0.70 1.0e-1 0.70 1.0e-1 .2}}

test lef-magic-inv_1 "the library's inv_1 LEF, as Magic writes it, reads with every pin" {
    set library [::lef_test::timed_read $::lef_test::inv]
    set macro [dict get $library macros inv_1]
    list [dict get $macro class] [dict get $macro size] [dict get $macro site] [dict keys [dict get $macro pins]] \
        [llength [dict get $macro pins VGND shapes]] [llength [dict get $macro obs]]
} {CORE {1.440 3.330} pusheet_unit {A VGND VNB VPB VPWR Y} 3 0}

# Whole libraries

test lef-hd-whole "the PDK's HD LEF reads whole" {
    set library [::lef_test::timed_read $::lef_test::hd]
    set ::lef_test::readings([list $::lef_test::hd]) $library
    set shapes 0
    dict for {name macro} [dict get $library macros] {
        incr shapes [llength [dict get $macro obs]]
        dict for {pin entry} [dict get $macro pins] {
            incr shapes [llength [dict get $entry shapes]]
        }
    }
    puts "lef: HD holds $shapes shapes"
    list [dict size [dict get $library macros]] [dict get $library macros sky130_fd_sc_hd__mux2_1 line]
} {437 30450}

test lef-several-files "the library's LEFs, one a cell, read together" {
    set library [::lef_test::timed_read {*}$::lef_test::library]
    set macros [dict get $library macros]
    list [dict keys $macros] [file tail [dict get $macros tap file]]
} {{buf_2 conb_1 fill_1 inv_1 inv_4 tap tgmux2_1 xnor2_1 xor2_1} tap.lef}

test lef-same-macro-twice "a macro in two files read together is refused" {
    ::lef_test::refusal $::lef_test::inv [file join $::lef_test::cases lef_header.lef] $::lef_test::inv
} {lef: lef/inv_1.lef:6: MACRO inv_1 is also in lef/inv_1.lef:6}

# Against KLayout

test lef-klayout-inv_1 "every shape of the library's inv_1 LEF matches KLayout's reading" {
    ::lef_test::compare [list $::lef_test::inv]
} {}

test lef-klayout-hd-mux2_1 "every shape of sky130_fd_sc_hd__mux2_1 in the PDK's LEF matches KLayout's reading" {
    ::lef_test::compare [list $::lef_test::hd] sky130_fd_sc_hd__mux2_1
} {}

test lef-klayout-shapes "polygons, an origin and two ports match KLayout's reading" {
    ::lef_test::compare [list [file join $::lef_test::cases lef_shapes.lef]]
} {}

test lef-klayout-library "every shape of the library's LEFs matches KLayout's reading" {
    ::lef_test::compare $::lef_test::library
} {}

test lef-klayout-hd "every shape of every macro of the PDK's HD LEF matches KLayout's reading" {
    set start [clock microseconds]
    set misses [::lef_test::compare [list $::lef_test::hd]]
    puts "lef: HD compared with KLayout in [expr {([clock microseconds] - $start) / 1000}] ms"
    set misses
} {}

# Refused abstracts

source [file join $::lef_test::cases lef_snippets.tcl]

test lef-refuse-missing-file "a LEF file that does not exist is refused" {
    ::lef_test::refusal [file join $::lef_test::folder absent.lef]
} {lef: absent.lef does not exist}

namespace eval ::lef_test {
    foreach {name expected} {
        empty {lef: empty.lef is empty}
        comments_only {lef: comments_only.lef holds no statement}
        no_macro {lef: no_macro.lef holds no MACRO}
        garbled_number {lef: garbled_number.lef:6: RECT: "0.O85" is not a number}
        port_unknown {lef: port_unknown.lef:4: CLASS is not read inside the PORT of PIN A}
        port_via {lef: port_via.lef:5: VIA is not read inside the PORT of PIN A}
        obs_path {lef: obs_path.lef:4: PATH is not read inside the OBS of MACRO obs_path}
        obs_width {lef: obs_width.lef:4: WIDTH is not read inside the OBS of MACRO obs_width}
        rect_mask {lef: rect_mask.lef:4: RECT MASK is not read, a standard-cell abstract has no mask colours}
        rect_outside_layer {lef: rect_outside_layer.lef:4: RECT in the PORT of PIN A comes before any LAYER}
        rect_in_pin {lef: rect_in_pin.lef:3: RECT is not read inside PIN A}
        rect_three_numbers {lef: rect_three_numbers.lef:4: RECT takes 4 values, not 3 (0.000 0.000 0.170)}
        rect_five_numbers {lef: rect_five_numbers.lef:4: RECT takes 4 values, not 5 (0.000 0.000 0.170 0.170 0.170)}
        polygon_two_points {lef: polygon_two_points.lef:4: POLYGON takes three or more x y points, not 0.000 0.000 0.170 0.170}
        polygon_odd {lef: polygon_odd.lef:4: POLYGON takes three or more x y points, not 0.000 0.000 0.170 0.000 0.170}
        missing_macro_end {lef: missing_macro_end.lef:4: MACRO inside MACRO first from line 1, END first missing}
        unclosed_macro {lef: unclosed_macro.lef:4: file ends inside MACRO unclosed from line 1, END unclosed missing}
        wrong_macro_end {lef: wrong_macro_end.lef:3: END wrong does not close MACRO right from line 1}
        library_end_in_macro {lef: library_end_in_macro.lef:3: END LIBRARY does not close MACRO open from line 1}
        wrong_pin_end {lef: wrong_pin_end.lef:4: END B does not close PIN A from line 2}
        missing_pin_end {lef: missing_pin_end.lef:4: PIN inside PIN A from line 2, END A missing}
        missing_port_end {lef: missing_port_end.lef:6: END A inside the PORT of PIN A from line 3, END of the PORT missing}
        missing_semicolon {lef: missing_semicolon.lef:3: LAYER has no ; before RECT on line 4}
        semicolon_against_word {lef: semicolon_against_word.lef:4: the ; of "0.170;" must be set apart by a space}
        missing_last_semicolon {lef: missing_last_semicolon.lef:2: CLASS has no ;}
        unknown_library {lef: unknown_library.lef:2: CLEARANCEMEASURE is not read outside a MACRO}
        unknown_macro {lef: unknown_macro.lef:2: EEQ is not read inside MACRO unknown_macro}
        unknown_pin {lef: unknown_pin.lef:3: MUSTJOIN is not read inside PIN A}
        size_without_by {lef: size_without_by.lef:2: SIZE takes a width BY a height, not 0.480 3.330}
        size_twice {lef: size_twice.lef:3: SIZE given twice in MACRO size_twice}
        foreign_offset {lef: foreign_offset.lef:2: FOREIGN with an offset or orientation is not read (foreign_offset 0.100 0.000)}
        symmetry_unknown {lef: symmetry_unknown.lef:2: SYMMETRY Z is not X, Y or R90}
        direction_three_words {lef: direction_three_words.lef:3: DIRECTION OUTPUT TRISTATE INPUT is not one of INPUT, OUTPUT, OUTPUT TRISTATE, INOUT, FEEDTHRU}
        use_unknown {lef: use_unknown.lef:3: USE DATA is not one of SIGNAL, ANALOG, POWER, GROUND, CLOCK}
        class_unknown {lef: class_unknown.lef:2: CLASS CELL is not a macro class}
        pin_twice {lef: pin_twice.lef:4: PIN A given twice in MACRO pin_twice, first at line 2}
        macro_twice {lef: macro_twice.lef:3: MACRO twice given twice, first at line 1}
        unclosed_units {lef: unclosed_units.lef:3: MACRO inside UNITS from line 1, END UNITS missing}
        after_library {lef: after_library.lef:4: MACRO after END LIBRARY}
        unterminated_string {lef: unterminated_string.lef:1: unterminated string}
    } {
        test lef-refuse-$name "the abstract $name is refused with its line" [list \
            ::lef_test::refusal [file join $::lef_test::folder $name.lef]] $expected
    }
}

# Accepted abstracts just inside the limits

namespace eval ::lef_test {
    foreach {name expected} {
        polygon_three_points {{layer li1 xy {0.000 0.000 0.170 0.000 0.170 0.170 0.000 0.000} line 4}}
        statement_over_lines {{layer li1 xy {0.000 0.000 0.170 0.000 0.170 0.170 0.000 0.170 0.000 0.000} line 4}}
        crlf {{layer li1 xy {0.000 0.000 0.170 0.000 0.170 0.170 0.000 0.170 0.000 0.000} line 4}}
    } {
        test lef-accept-$name "the abstract $name reads" [string map [list NAME $name] {
            set library [::lef_test::timed_read [file join $::lef_test::folder NAME.lef]]
            dict get $library macros NAME obs
        }] $expected
    }
}

test lef-accept-direction_two_words "a DIRECTION of two words reads as both" {
    set library [::lef_test::timed_read [file join $::lef_test::folder direction_two_words.lef]]
    dict get $library macros direction_two_words pins Z direction
} {OUTPUT TRISTATE}

# Database units

test lef-to_db "microns to database units, rounded, with leading zeros taken as decimal" {
    puts "lef: converting micron values on the 0.001 um grid"
    list [::pusheet::lef::to_db {0.085 -0.240 4.140 1.0e-1 .5 0 010 -08} 0.001] \
        [::pusheet::lef::to_db {0.0850009 -0.2399991} 0.001] [::pusheet::lef::to_db {0.005 0.010} 0.005]
} {{85 -240 4140 100 500 0 10000 -8000} {85 -240} {1 2}}

test lef-to_db-off-grid "a value 1.1e-6 um off the grid is refused" {
    puts "lef: converting 0.0850011 um and -0.2400011 um"
    list [catch {::pusheet::lef::to_db {0.0850011} 0.001} first] $first \
        [catch {::pusheet::lef::to_db {0 -0.2400011} 0.001 inv_1.lef:17} second] $second
} {1 {lef: 0.0850011 um is 1.1e-06 um off the 0.001 um grid} 1 {lef: inv_1.lef:17: -0.2400011 um is 1.1e-06 um off the 0.001 um grid}}

test lef-to_db-garbled "a value or a unit that is not a number is refused" {
    puts "lef: converting 0.O85 um, then with units of 0 and x"
    list [catch {::pusheet::lef::to_db {0.O85} 0.001} first] $first \
        [catch {::pusheet::lef::to_db {0.085} 0} second] $second \
        [catch {::pusheet::lef::to_db {0.085} x} third] $third
} {1 {lef: "0.O85" is not a number} 1 {lef: database unit "0" is not a positive number} 1 {lef: database unit "x" is not a positive number}}
