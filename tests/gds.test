# GDS reader and writer tests

source [file join $root tests klayout.tcl]
source [file join $root pusheet gds.tcl]

namespace eval ::gds_test {
    variable root $::root
    variable cases [file join $root tests cases]
    variable folder [file join $root build tests gds]
    variable pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    variable pdk [expr {[info exists ::env(PDK)] ? $::env(PDK) : "sky130A"}]
    variable hd [file join $pdk_root $pdk libs.ref sky130_fd_sc_hd gds sky130_fd_sc_hd.gds]
    variable inv [file join $root build gds inv_1.gds]

    # The L that the orientation cases place, in each orientation about its origin
    variable oriented {
        {0 0 30 0 30 10 10 10 10 20 0 20 0 0}
        {0 0 0 30 -10 30 -10 10 -20 10 -20 0 0 0}
        {0 0 -30 0 -30 -10 -10 -10 -10 -20 0 -20 0 0}
        {0 0 0 -30 10 -30 10 -10 20 -10 20 0 0 0}
        {0 0 30 0 30 -10 10 -10 10 -20 0 -20 0 0}
        {0 0 0 30 10 30 10 10 20 10 20 0 0 0}
        {0 0 -30 0 -30 10 -10 10 -10 20 0 20 0 0}
        {0 0 0 -30 -10 -30 -10 -10 -20 -10 -20 0 0 0}
    }

    # Count every shape of a cell per layer/datatype with KLayout, and list each with its box or point
    variable klayout_script {
import sys
import klayout.db as db

layout = db.Layout()
layout.read(sys.argv[1])
names = sys.argv[2:] or [cell.name for cell in layout.each_cell()]
for name in names:
    cell = layout.cell(name)
    if cell is None:
        sys.exit("klayout: no cell " + name)
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        pair = "%d/%d" % (info.layer, info.datatype)
        count = 0
        shapes = cell.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text():
                text = shape.text.transformed(shapes.trans())
                print("text", name, pair, text.x, text.y, text.string)
            else:
                box = shape.bbox().transformed(shapes.trans())
                print("shape", name, pair, box.left, box.bottom, box.right, box.top)
            count += 1
            shapes.next()
        if count:
            print("count", name, pair, count)
print("klayout: done")
}

    # Write a stream again with KLayout's own writer
    variable klayout_copy {
import sys
import klayout.db as db

layout = db.Layout()
layout.read(sys.argv[1])
layout.write(sys.argv[2])
print("klayout: done")
}
}

# Run one case script, which writes its streams under build/tests/gds
proc ::gds_test::case {name} {
    variable cases
    source [file join $cases gds_$name.tcl]
}

proc ::gds_test::bytes {path} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    return $data
}

# Return the offset of the nth record with a code, walking the record lengths
proc ::gds_test::where {data code {nth 1}} {
    set offset 0
    set size [string length $data]
    while {$offset + 4 <= $size} {
        binary scan $data @${offset}SuSu length number
        if {$number == $code && [incr nth -1] == 0} {
            return $offset
        }
        if {$length < 4} {
            break
        }
        incr offset $length
    }
    error "no record [format 0x%04x $code] in the stream"
}

# Put names in place of the offsets a message gives
proc ::gds_test::marked {message offsets} {
    foreach {label offset} $offsets {
        regsub -all "offset $offset\\M" $message "offset <$label>" message
    }
    return $message
}

# Read a stream, flatten a cell when one is given, and return the error
proc ::gds_test::refusal {path {cell ""}} {
    puts "gds: reading [file tail $path][expr {$cell eq "" ? "" : " and flattening $cell"}]"
    if {[catch {
        set library [::pusheet::gds::read $path]
        if {$cell ne ""} {
            ::pusheet::gds::flatten $library $cell
        }
    } message]} {
        puts "gds: refused, $message"
        return $message
    }
    return "no error"
}

# Return an element with its offset dropped, its defaults filled in and its numbers alike
proc ::gds_test::normal {element} {
    set element [dict remove $element offset]
    set kind [dict get $element kind]
    set defaults {}
    if {$kind in {sref aref}} {
        set defaults {reflect 0 mag 1 angle 0}
    } elseif {$kind eq "path"} {
        set defaults {pathtype 0 width 0}
    } elseif {$kind eq "text" && [llength [dict filter $element key reflect mag angle]]} {
        set defaults {reflect 0}
    }
    set element [dict merge $defaults $element]
    set out {}
    foreach key [lsort [dict keys $element]] {
        set value [dict get $element $key]
        if {[string is double -strict $value]} {
            set value [expr {double($value)}]
        }
        lappend out $key $value
    }
    return $out
}

# Return the differences between a written library and its reading
proc ::gds_test::differences {written read} {
    set misses {}
    foreach key {name user_unit db_unit_m} {
        if {[dict get $written $key] != [dict get $read $key]} {
            lappend misses "$key [dict get $written $key] read as [dict get $read $key]"
        }
    }
    set cells [dict get $read cells]
    if {[dict keys $cells] ne [dict keys [dict get $written cells]]} {
        lappend misses "structures [dict keys $cells]"
    }
    dict for {cell elements} [dict get $written cells] {
        if {![dict exists $cells $cell]} {
            continue
        }
        set found [dict get $cells $cell]
        if {[llength $found] != [llength $elements]} {
            lappend misses "$cell holds [llength $found] elements, not [llength $elements]"
            continue
        }
        foreach element $elements other $found {
            if {[normal $element] ne [normal $other]} {
                lappend misses "$cell: [normal $element] read as [normal $other]"
            }
        }
    }
    return $misses
}

# Read a stream and print the time it took
proc ::gds_test::timed_read {path} {
    if {![file isfile $path]} {
        error "$path not found"
    }
    set start [clock microseconds]
    set library [::pusheet::gds::read $path]
    set took [format %.1f [expr {([clock microseconds] - $start) / 1000.0}]]
    puts "gds: read [file tail $path] ([file size $path] bytes, [dict size [dict get $library cells]] structures) in $took ms"
    return $library
}

# Return every shape of a flattened cell as KLayout lists it, with its box or point
proc ::gds_test::listing {cell shapes} {
    set lines {}
    foreach shape $shapes {
        if {[dict get $shape kind] eq "text"} {
            lappend lines "text $cell [dict get $shape layer]/[dict get $shape texttype] [join [dict get $shape xy]] [dict get $shape string]"
            continue
        }
        set xs {}
        set ys {}
        foreach {x y} [dict get $shape xy] {
            lappend xs $x
            lappend ys $y
        }
        lappend lines "shape $cell [dict get $shape layer]/[dict get $shape datatype]\
            [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]"
    }
    return $lines
}

# Run a KLayout script
proc ::gds_test::python {script args} {
    return [::klayout_run gds $script {*}$args]
}

# Run the KLayout script on a stream and return its counts and its listing
proc ::gds_test::klayout {path args} {
    variable klayout_script
    set lines [split [python $klayout_script $path {*}$args] \n]
    set counts {}
    set listing {}
    foreach line [lrange $lines 0 end-1] {
        set words [split $line " "]
        switch -- [lindex $words 0] {
            count { dict set counts [lindex $words 1] [lindex $words 2] [lindex $words 3] }
            shape - text { lappend listing $line }
            default { error "the KLayout script printed an unexpected line: $line" }
        }
    }
    return [list $counts $listing]
}

# Compare the pairs of one cell with KLayout's counts
proc ::gds_test::compare_pairs {path cell} {
    set library [timed_read $path]
    set ours [::pusheet::gds::pairs [::pusheet::gds::flatten $library $cell]]
    lassign [klayout $path $cell] counts
    if {![dict exists $counts $cell]} {
        error "KLayout counted no shapes in $cell"
    }
    set theirs [dict get $counts $cell]
    set misses {}
    foreach pair [lsort -unique [list {*}[dict keys $ours] {*}[dict keys $theirs]]] {
        set mine [expr {[dict exists $ours $pair] ? [dict get $ours $pair] : 0}]
        set other [expr {[dict exists $theirs $pair] ? [dict get $theirs $pair] : 0}]
        if {$mine != $other} {
            lappend misses "$pair $mine against KLayout $other"
        }
    }
    puts "gds: $cell has [dict size $ours] pairs and [tcl::mathop::+ {*}[dict values $ours]] shapes, [llength $misses] differ from KLayout"
    return $misses
}

# Compare every shape of every cell of a stream with KLayout's listing
proc ::gds_test::compare_shapes {path} {
    set library [timed_read $path]
    set start [clock microseconds]
    set ours {}
    foreach cell [dict keys [dict get $library cells]] {
        lappend ours {*}[listing $cell [::pusheet::gds::flatten $library $cell]]
    }
    puts "gds: flattened and listed every structure of [file tail $path], [llength $ours] shapes, in [expr {([clock microseconds] - $start) / 1000}] ms"
    lassign [klayout $path] counts theirs
    set ours [lsort $ours]
    set theirs [lsort $theirs]
    set misses {}
    if {$ours ne $theirs} {
        foreach line $ours {
            set mine($line) [expr {[info exists mine($line)] ? $mine($line) + 1 : 1}]
        }
        foreach line $theirs {
            set other($line) [expr {[info exists other($line)] ? $other($line) + 1 : 1}]
        }
        foreach line [lsort -unique [list {*}$ours {*}$theirs]] {
            set a [expr {[info exists mine($line)] ? $mine($line) : 0}]
            set b [expr {[info exists other($line)] ? $other($line) : 0}]
            if {$a != $b && [llength $misses] < 20} {
                lappend misses "$line: $a against KLayout $b"
            }
        }
    }
    puts "gds: [llength $theirs] shapes from KLayout, [llength $misses] listed differences"
    return $misses
}

# Round trip

test gds-roundtrip-read "a written library of every element kind reads back equal" {
    ::gds_test::case roundtrip
    set path [file join $::gds_test::folder roundtrip.gds]
    set library [::gds_test::timed_read $path]
    ::gds_test::differences $::gds_cases::roundtrip::library $library
} {}

test gds-roundtrip-offsets "each element's offset is that of its first record" {
    puts "gds: element offsets of roundtrip.gds against its record chain"
    set path [file join $::gds_test::folder roundtrip.gds]
    set data [::gds_test::bytes $path]
    set starts {}
    foreach code {0x0800 0x0900 0x0a00 0x0b00 0x0c00 0x2d00} {
        for {set nth 1} {![catch {::gds_test::where $data $code $nth} offset]} {incr nth} {
            lappend starts $offset
        }
    }
    set offsets {}
    dict for {cell elements} [dict get [::pusheet::gds::read $path] cells] {
        foreach element $elements {
            lappend offsets [dict get $element offset]
        }
    }
    set written 0
    dict for {cell elements} [dict get $::gds_cases::roundtrip::library cells] {
        incr written [llength $elements]
    }
    list [expr {[lsort -integer $starts] eq $offsets}] [llength $offsets] $written
} {1 25 25}

test gds-flatten-orientations "an L placed in each of the eight orientations" {
    puts "gds: flattening the eight orientations of the L in roundtrip.gds"
    set shapes [::pusheet::gds::flatten [::pusheet::gds::read [file join $::gds_test::folder roundtrip.gds]] top]
    set found {}
    for {set index 0} {$index < 8} {incr index} {
        set xy [dict get [lindex $shapes $index] xy]
        lappend found [::pusheet::gds::transform $xy [list 1 0 0 1 [expr {-1000 * $index}] -2000]]
    }
    expr {$found eq [lrange $::gds_test::oriented 0 end] ? "all eight" : $found}
} {all eight}

test gds-flatten-nested "a rotated placement inside a reflected one" {
    puts "gds: flattening the L turned by 90 inside a reflected placement"
    set shapes [::pusheet::gds::flatten [::pusheet::gds::read [file join $::gds_test::folder roundtrip.gds]] top]
    dict get [lindex $shapes 8] xy
} {5100 0 5100 -30 5090 -30 5090 -10 5080 -10 5080 0 5100 0}

test gds-flatten-arrays "a 3 by 2 array and a 2 by 1 array turned by 90" {
    puts "gds: flattening the two arrays of roundtrip.gds"
    set shapes [::pusheet::gds::flatten [::pusheet::gds::read [file join $::gds_test::folder roundtrip.gds]] top]
    set origins {}
    set shifted {}
    foreach shape [lrange $shapes 9 14] {
        lassign [dict get $shape xy] x y
        lappend origins [list $x $y]
        lappend shifted [::pusheet::gds::transform [dict get $shape xy] [list 1 0 0 1 [expr {-$x}] [expr {-$y}]]]
    }
    list [lsort $origins] [lsort -unique $shifted] [dict get [lindex $shapes 15] xy] [dict get [lindex $shapes 16] xy] [llength $shapes]
} {{{0 4000} {0 4200} {100 4000} {100 4200} {200 4000} {200 4200}} {{0 0 30 0 30 10 10 10 10 20 0 20 0 0}} {0 6000 0 6030 -10 6030 -10 6010 -20 6010 -20 6000 0 6000} {100 6000 100 6030 90 6030 90 6010 80 6010 80 6000 100 6000} 28}

test gds-flatten-leaf "a box becomes a closed rectangle and each path its outline" {
    puts "gds: flattening the box, the three paths and the labels of the leaf"
    set shapes [::pusheet::gds::flatten [::pusheet::gds::read [file join $::gds_test::folder roundtrip.gds]] leaf]
    lrange $shapes 3 end
} {{kind box layer 235 datatype 4 xy {0 0 460 0 460 2720 0 2720 0 0}} {kind path layer 68 datatype 20 xy {0 70 230 70 230 200 370 200 370 -70 0 -70 0 70}} {kind path layer 67 datatype 20 xy {-85 315 -85 685 285 685 285 515 85 515 85 315 -85 315}} {kind path layer 66 datatype 20 xy {925 -20 925 340 1075 340 1075 -20 925 -20}} {kind text layer 67 texttype 5 xy {100 100} string A} {kind text layer 68 texttype 5 xy {300 100} string Y} {kind text layer 83 texttype 44 xy {0 0} string leaf} {kind text layer 68 texttype 5 xy {50 50} string Z}}

test gds-pairs-leaf "the leaf's shapes counted per layer/datatype, texts under their texttype" {
    puts "gds: counting the pairs of the leaf"
    ::pusheet::gds::pairs [::pusheet::gds::flatten [::pusheet::gds::read [file join $::gds_test::folder roundtrip.gds]] leaf]
} {65/20 1 66/20 2 67/5 1 67/20 2 68/5 2 68/20 1 83/44 1 235/4 1}

# Reals and labels

test gds-reals "stream reals decode exactly and encode to the same bytes" {
    puts "gds: decoding and encoding the UNITS, MAG and ANGLE values of Magic and the PDK"
    set misses {}
    foreach {hex value} {
        3e4189374bc6a7f0 0.001 3944b82fa09b5a54 1e-9 401999999999999a 0.1 402b851eb851eb86 0.17
        4033333333333334 0.2 425a000000000000 90.0 42b4000000000000 180.0 c110000000000000 -1.0
        0000000000000000 0.0
    } {
        set decoded [::pusheet::gds::real [binary format H* $hex]]
        binary scan [::pusheet::gds::real8 $value] H* encoded
        if {$decoded != $value || $encoded ne $hex} {
            lappend misses "$hex decodes to $decoded and $value encodes to $encoded"
        }
    }
    set misses
} {}

test gds-labels-mag "texts with MAG 0.1 and 0.17 read back with their MAG, ANGLE and PRESENTATION" {
    ::gds_test::case labels
    set path [file join $::gds_test::folder labels.gds]
    set library [::gds_test::timed_read $path]
    set found {}
    foreach element [dict get $library cells labels] {
        if {[dict get $element kind] eq "text"} {
            lappend found [dict get $element string] [dict get $element mag] \
                [expr {[dict exists $element angle] ? [dict get $element angle] : "-"}] \
                [expr {[dict exists $element presentation] ? [dict get $element presentation] : "-"}]
        }
    }
    set found
} {A 0.1 - - B 0.17 90.0 - labels 0.1 90.0 5}

test gds-magic-inv_1 "Magic's GDS of inv_1 reads with its units and labels" {
    set library [::gds_test::timed_read $::gds_test::inv]
    set texts 0
    set magnified 0
    foreach element [dict get $library cells inv_1] {
        if {[dict get $element kind] eq "text"} {
            incr texts
            incr magnified [dict exists $element mag]
        }
    }
    puts "gds: inv_1 holds $texts texts, $magnified with MAG"
    list [dict keys [dict get $library cells]] [dict get $library user_unit] [dict get $library db_unit_m] \
        [expr {$texts > 0 && $magnified == $texts}]
} {inv_1 0.001 1e-9 1}

test gds-pdk-hd "the PDK's HD library reads and every structure flattens" {
    set library [::gds_test::timed_read $::gds_test::hd]
    set texts 0
    set magnified 0
    set start [clock microseconds]
    dict for {cell elements} [dict get $library cells] {
        foreach element $elements {
            if {[dict get $element kind] eq "text"} {
                incr texts
                incr magnified [dict exists $element mag]
            }
        }
        ::pusheet::gds::flatten $library $cell
    }
    puts "gds: HD holds $texts texts, $magnified with MAG, flattened in [expr {([clock microseconds] - $start) / 1000}] ms"
    list [dict exists $library cells sky130_fd_sc_hd__inv_1] [dict get $library user_unit] [dict get $library db_unit_m] \
        [expr {$magnified > 0}]
} {1 0.001 1e-9 1}

# Refused streams

test gds-refuse-sref-mag "an SREF with MAG 2 is refused at its MAG record" {
    ::gds_test::case sref_mag
    set path [file join $::gds_test::folder sref_mag.gds]
    set data [::gds_test::bytes $path]
    ::gds_test::marked [::gds_test::refusal $path] \
        [list MAG [::gds_test::where $data 0x1b05] SREF [::gds_test::where $data 0x0a00]]
} {gds: MAG at offset <MAG> is 2.0 in the SREF at offset <SREF>, references must have MAG 1}

test gds-refuse-truncated "a stream cut inside its last XY is refused at that XY" {
    ::gds_test::case truncated
    set whole [::gds_test::bytes [file join $::gds_test::folder truncated_whole.gds]]
    set xy [::gds_test::where $whole 0x1003 3]
    ::gds_test::marked [::gds_test::refusal [file join $::gds_test::folder truncated.gds]] [list XY $xy]
} {gds: XY at offset <XY> runs past the end of the stream (44 bytes, 40 left)}

test gds-refuse-no-endlib "a stream without ENDLIB is refused at its end" {
    set path [file join $::gds_test::folder truncated_endlib.gds]
    ::gds_test::marked [::gds_test::refusal $path] [list END [file size $path]]
} {gds: stream ends at offset <END> without ENDLIB}

test gds-padding-after-endlib "zero padding after ENDLIB is read, other bytes after it are refused" {
    puts "gds: a stream with 8 zero bytes after ENDLIB, then one with 8 other bytes"
    set results {}
    foreach {name tail} [list padded [string repeat \x00 8] trailing [string repeat A 8]] {
        set path [file join $::gds_test::folder $name.gds]
        ::pusheet::gds::write $path [::pusheet::gds::library $name [dict create top [list [::pusheet::gds::rect 68 20 0 0 170 170]]]]
        set handle [open $path ab]
        puts -nonewline $handle $tail
        close $handle
        lappend results [catch {::pusheet::gds::read $path} message]
    }
    lappend results [string match "*8 bytes after ENDLIB*are not zero padding" $message]
} {0 1 1}

test gds-refuse-diagonal-boundary "a boundary with a diagonal edge is refused at its XY" {
    ::gds_test::case diagonal
    set path [file join $::gds_test::folder diagonal_boundary.gds]
    set data [::gds_test::bytes $path]
    ::gds_test::marked [::gds_test::refusal $path] \
        [list XY [::gds_test::where $data 0x1003 2] BOUNDARY [::gds_test::where $data 0x0800 2]]
} {gds: XY at offset <XY> has a non-Manhattan edge (100,0)-(150,50) in the BOUNDARY at offset <BOUNDARY>}

test gds-refuse-diagonal-path "a path with a diagonal segment is refused at its XY" {
    set path [file join $::gds_test::folder diagonal_path.gds]
    set data [::gds_test::bytes $path]
    ::gds_test::marked [::gds_test::refusal $path] \
        [list XY [::gds_test::where $data 0x1003 2] PATH [::gds_test::where $data 0x0900]]
} {gds: XY at offset <XY> has a non-Manhattan edge (100,0)-(200,100) in the PATH at offset <PATH>}

test gds-refuse-diagonal-box "a box that is not a rectangle is refused at its XY" {
    set path [file join $::gds_test::folder diagonal_box.gds]
    set data [::gds_test::bytes $path]
    ::gds_test::marked [::gds_test::refusal $path] \
        [list XY [::gds_test::where $data 0x1003 2] BOX [::gds_test::where $data 0x2d00]]
} {gds: XY at offset <XY> has a non-Manhattan edge (100,0)-(120,50) in the BOX at offset <BOX>}

test gds-refuse-node "a NODE element is refused at its first record" {
    ::gds_test::case node
    set path [file join $::gds_test::folder node.gds]
    ::gds_test::marked [::gds_test::refusal $path] [list NODE [::gds_test::where [::gds_test::bytes $path] 0x1500]]
} {gds: NODE element at offset <NODE> in structure top is not supported}

test gds-refuse-unknown-record "an unknown record type is refused by its code" {
    ::gds_test::case unknown_record
    set path [file join $::gds_test::folder unknown_record.gds]
    ::gds_test::marked [::gds_test::refusal $path] [list RECORD [::gds_test::where [::gds_test::bytes $path] 0x3e02]]
} {gds: unknown record 0x3e02 at offset <RECORD>}

test gds-refuse-missing-structure "a reference to a structure not in the file is refused when flattening" {
    ::gds_test::case missing_structure
    set path [file join $::gds_test::folder missing_structure.gds]
    ::gds_test::marked [::gds_test::refusal $path top] [list SREF [::gds_test::where [::gds_test::bytes $path] 0x0a00 2]]
} {gds: the SREF at offset <SREF> in structure top refers to missing structure ghost}

test gds-refuse-wrong-length "a LAYER record of 8 bytes is refused" {
    ::gds_test::case wrong_length
    set path [file join $::gds_test::folder wrong_length.gds]
    ::gds_test::marked [::gds_test::refusal $path] [list LAYER [::gds_test::where [::gds_test::bytes $path] 0x0d02 2]]
} {gds: LAYER at offset <LAYER> has length 8, expected 6}

test gds-refuse-missing-endel "a boundary without ENDEL is refused at the next element" {
    ::gds_test::case missing_endel
    set path [file join $::gds_test::folder missing_endel.gds]
    set data [::gds_test::bytes $path]
    ::gds_test::marked [::gds_test::refusal $path] \
        [list NEXT [::gds_test::where $data 0x0800 2] OPEN [::gds_test::where $data 0x0800]]
} {gds: BOUNDARY at offset <NEXT> starts inside the BOUNDARY at offset <OPEN>, ENDEL missing}

test gds-refuse-aref-angle "an AREF turned by 45 degrees is refused at its ANGLE" {
    ::gds_test::case aref_angle
    set path [file join $::gds_test::folder aref_angle.gds]
    set data [::gds_test::bytes $path]
    ::gds_test::marked [::gds_test::refusal $path] \
        [list ANGLE [::gds_test::where $data 0x1c05] AREF [::gds_test::where $data 0x0b00]]
} {gds: ANGLE at offset <ANGLE> is 45.0 in the AREF at offset <AREF>, not a multiple of 90}

test gds-refuse-cycle "two structures that place each other are refused when flattening" {
    ::gds_test::case cycle
    set path [file join $::gds_test::folder cycle.gds]
    ::gds_test::marked [::gds_test::refusal $path a] [list SREF [::gds_test::where [::gds_test::bytes $path] 0x0a00 2]]
} {gds: the SREF at offset <SREF> in structure b closes a reference cycle a -> b -> a}

test gds-refuse-round-path "a path with round ends is refused when flattening" {
    ::gds_test::case round_path
    set path [file join $::gds_test::folder round_path.gds]
    ::gds_test::marked [::gds_test::refusal $path top] [list PATH [::gds_test::where [::gds_test::bytes $path] 0x0900]]
} {gds: the PATH at offset <PATH> has PATHTYPE 1, only 0, 2 and 4 are supported}

# Against KLayout

test gds-klayout-inv_1 "the pairs of Magic's inv_1 match KLayout's counts" {
    ::gds_test::compare_pairs $::gds_test::inv inv_1
} {}

test gds-klayout-hd-inv_1 "the pairs of the PDK's sky130_fd_sc_hd__inv_1 match KLayout's counts" {
    ::gds_test::compare_pairs $::gds_test::hd sky130_fd_sc_hd__inv_1
} {}

test gds-klayout-roundtrip "every flattened shape of roundtrip.gds matches KLayout's" {
    ::gds_test::compare_shapes [file join $::gds_test::folder roundtrip.gds]
} {}

test gds-klayout-hd "every flattened shape of the PDK's HD library matches KLayout's" {
    ::gds_test::compare_shapes $::gds_test::hd
} {}

test gds-klayout-written "a stream that KLayout writes reads and flattens to the same shapes" {
    set original [file join $::gds_test::folder roundtrip.gds]
    set copy [file join $::gds_test::folder roundtrip_klayout.gds]
    file delete $copy
    ::gds_test::python $::gds_test::klayout_copy $original $copy
    set ours [::gds_test::timed_read $original]
    set theirs [::gds_test::timed_read $copy]
    set misses {}
    foreach cell [dict keys [dict get $ours cells]] {
        set before [lsort [::gds_test::listing $cell [::pusheet::gds::flatten $ours $cell]]]
        set after [lsort [::gds_test::listing $cell [::pusheet::gds::flatten $theirs $cell]]]
        if {$before ne $after} {
            lappend misses $cell
        }
    }
    set misses
} {}
