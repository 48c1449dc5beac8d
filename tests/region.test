# Region geometry tests

source [file join $root tests klayout.tcl]
source [file join $root pusheet gds.tcl]
source [file join $root pusheet region.tcl]

namespace eval ::region_test {
    variable root $::root
    variable folder [file join $root build tests region]
    variable cases [file join $folder region_cases.gds]
    variable results [file join $folder region_results.gds]

    # Each operation with the layer that carries its Tcl result
    variable operations {
        or 10 and 11 a_not_b 12 b_not_a 13 merged_a 14 outside 15 clip 16 beyond 17
    }

    # Do each operation with KLayout's Region booleans and compare it with the Tcl result
    # Both sides are merged by KLayout, so equal lists mean equal merged polygons, holes included.
    variable klayout_script {
import sys
import klayout.db as db

cases = db.Layout()
cases.read(sys.argv[1])
results = db.Layout()
results.read(sys.argv[2])
layers = sys.argv[3:]

def region(layout, cell, layer):
    index = layout.find_layer(layer, 0)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))

def polygons(shapes):
    return " ".join(sorted(db.Polygon.to_s(polygon) for polygon in shapes.merged().each()))

for cell in sorted(cases.each_cell(), key=lambda cell: cell.name):
    other = results.cell(cell.name)
    if other is None:
        sys.exit("klayout: no result cell " + cell.name)
    a = region(cases, cell, 1)
    b = region(cases, cell, 2)
    window = region(cases, cell, 3)
    expected = {
        "or": a | b, "and": a & b, "a_not_b": a - b, "b_not_a": b - a,
        "merged_a": a.merged(), "outside": a - b, "clip": a & window, "beyond": a - window,
    }
    for operation, layer in zip(layers[0::2], layers[1::2]):
        theirs = expected[operation].merged()
        ours = region(results, other, int(layer)).merged()
        print("\t".join(str(field) for field in [
            "result", cell.name, operation, theirs.area(), ours.area(), theirs.count(),
            "same" if polygons(theirs) == polygons(ours) else "differ",
            "empty" if (theirs ^ ours).is_empty() else "xor",
            polygons(theirs), polygons(ours)]))
print("klayout: done")
}
}

# Write the case layouts and return the names of their cells
proc ::region_test::case_names {} {
    variable root
    variable cases
    puts "region: [exec [info nameofexecutable] [file join $root tests cases region_cases.tcl]]"
    return [lsort [dict keys [dict get [::pusheet::gds::read $cases] cells]]]
}

# Return the shapes of one layer/datatype pair, texts left out
proc ::region_test::on_layer {shapes layer} {
    set found {}
    foreach shape $shapes {
        if {[dict get $shape kind] ne "text" && [dict get $shape layer] == $layer && [dict get $shape datatype] == 0} {
            lappend found $shape
        }
    }
    return $found
}

# Do every operation in Tcl on one flattened case
proc ::region_test::operate {shapes} {
    set a [::pusheet::region::shapes [on_layer $shapes 1]]
    set b [::pusheet::region::shapes [on_layer $shapes 2]]
    set window [::pusheet::region::extent [::pusheet::region::shapes [on_layer $shapes 3]]]
    if {$window eq ""} {
        error "the case has no window on 3/0"
    }
    return [dict create \
        or [::pusheet::region::union $a $b] \
        and [::pusheet::region::intersect $a $b] \
        a_not_b [::pusheet::region::difference $a $b] \
        b_not_a [::pusheet::region::difference $b $a] \
        merged_a $a \
        outside [::pusheet::region::outside $a $b] \
        clip [::pusheet::region::clip $a $window] \
        beyond [::pusheet::region::beyond $a $window]]
}

# Run a KLayout script
proc ::region_test::python {script args} {
    return [::klayout_run region $script {*}$args]
}

# Do every case in Tcl, write the results as rectangles and read KLayout's comparison, once
proc ::region_test::compared {} {
    variable compared
    variable cases
    variable results
    variable operations
    variable klayout_script
    if {[info exists compared]} {
        return $compared
    }

    # Do the operations in Tcl
    set start [clock microseconds]
    set library [::pusheet::gds::read $cases]
    set ours {}
    set cells {}
    foreach cell [dict keys [dict get $library cells]] {
        set regions [operate [::pusheet::gds::flatten $library $cell]]
        dict set ours $cell $regions
        set elements {}
        foreach {operation layer} $operations {
            foreach box [::pusheet::region::rects [dict get $regions $operation]] {
                lappend elements [::pusheet::gds::rect $layer 0 {*}$box]
            }
        }
        dict set cells $cell $elements
    }
    ::pusheet::gds::write $results [::pusheet::gds::library region_results $cells]
    puts "region: did [llength [dict keys $operations]] operations on [dict size $cells] cases in [expr {([clock microseconds] - $start) / 1000}] ms"

    # Read KLayout's line for each case and operation
    set theirs {}
    foreach line [lrange [split [python $klayout_script $cases $results {*}$operations] \n] 0 end-1] {
        set fields [split $line \t]
        if {[lindex $fields 0] ne "result" || [llength $fields] != 10} {
            error "the KLayout script printed an unexpected line: $line"
        }
        dict set theirs [lindex $fields 1] [lindex $fields 2] [lrange $fields 3 end]
    }
    set compared [list $ours $theirs]
    return $compared
}

# Compare one case's Tcl results with KLayout's and return the differences
proc ::region_test::compare {cell} {
    variable operations
    lassign [compared] ours theirs
    if {![dict exists $theirs $cell]} {
        error "KLayout gave no result for $cell"
    }
    set misses {}
    set summary {}
    foreach operation [dict keys $operations] {
        if {![dict exists $theirs $cell $operation]} {
            lappend misses "$operation: no result from KLayout"
            continue
        }
        lassign [dict get $theirs $cell $operation] area merged count same xor listing written
        set area_tcl [::pusheet::region::area [dict get $ours $cell $operation]]
        if {$area_tcl != $area} {
            lappend misses "$operation: Tcl area $area_tcl against KLayout $area"
        }
        if {$merged != $area} {
            lappend misses "$operation: the Tcl rectangles merge to area $merged against KLayout $area"
        }
        if {$same ne "same"} {
            lappend misses "$operation: merged polygons {$written} against KLayout {$listing}"
        }
        if {$xor ne "empty"} {
            lappend misses "$operation: the XOR with KLayout's result is not empty"
        }
        lappend summary "$operation $area_tcl/$count"
    }
    puts "region: $cell area/polygons [join $summary {, }], [llength $misses] differ from KLayout"
    return $misses
}

# Against KLayout

set ::region_test::names {}
catch {set ::region_test::names [::region_test::case_names]} ::region_test::failure
puts "region: [llength $::region_test::names] cases"

test region-cases "every case layout is written" {
    expr {[llength $::region_test::names] ? $::region_test::names : $::region_test::failure}
} {apart collinear corner empty_b l_u meet orientation overlap path path_fold random ring_cut ring_rects self_overlap sliver touching}

foreach name $::region_test::names {
    test region-klayout-$name "$name: or, and, both differences, merged A, outside, clip and beyond match KLayout" \
        [list ::region_test::compare $name] {}
}

# Points and containment

test region-on-square "a point on an edge or at a corner is on, one unit outside is not" {
    puts "region: on, points about the square 0 0 100 100"
    set square [::pusheet::region::boxes {{0 0 100 100}}]
    lmap point {{50 0} {100 100} {0 0} {50 50} {101 50} {50 -1} {101 101} {-1 0} {100 101}} {
        ::pusheet::region::on $square {*}$point
    }
} {1 1 1 1 0 0 0 0 0}

test region-on-ring "a point in a ring's hole is not on, a point on the hole's edge is" {
    puts "region: on, points about the hole 20 20 80 80 of a ring"
    set ring [::pusheet::region::boxes {{0 0 100 20} {0 80 100 100} {0 20 20 80} {80 20 100 80}}]
    lmap point {{50 50} {20 50} {21 50} {19 50} {80 80} {79 79}} {
        ::pusheet::region::on $ring {*}$point
    }
} {0 1 0 1 1 0}

test region-on-l "points about the concave corner and the arm ends of an L" {
    puts "region: on, points about an L of two slabs"
    set l [::pusheet::region::polygon {0 0 30 0 30 10 10 10 10 20 0 20}]
    lmap point {{10 10} {20 10} {20 11} {11 11} {10 20} {11 20} {30 10} {31 10}} {
        ::pusheet::region::on $l {*}$point
    }
} {1 1 0 0 1 0 1 0}

test region-inside-edge "a region on its container's edge is inside, one unit past it is not" {
    puts "region: inside, boxes against the container 0 0 100 100"
    set container [::pusheet::region::boxes {{0 0 100 100}}]
    lmap box {{0 0 100 50} {0 0 101 50} {-1 0 50 50} {0 50 100 101} {0 -1 100 50} {0 0 100 100}} {
        ::pusheet::region::inside [::pusheet::region::boxes [list $box]] $container
    }
} {1 0 0 0 0 1}

test region-inside-ring "a region on a ring's hole edge is inside, one unit into the hole is not" {
    puts "region: inside, boxes against a ring with the hole 20 20 80 80"
    set ring [::pusheet::region::boxes {{0 0 100 20} {0 80 100 100} {0 20 20 80} {80 20 100 80}}]
    lmap box {{0 0 20 100} {0 0 21 100} {20 20 80 80} {0 0 100 20} {0 0 100 21}} {
        ::pusheet::region::inside [::pusheet::region::boxes [list $box]] $ring
    }
} {1 0 0 1 0}

test region-inside-order "of two unequal boxes only the smaller is inside the larger" {
    puts "region: inside, 0 0 10 10 and 0 0 20 20 in both orders"
    set small [::pusheet::region::boxes {{0 0 10 10}}]
    set large [::pusheet::region::boxes {{0 0 20 20}}]
    list [::pusheet::region::inside $small $large] [::pusheet::region::inside $large $small]
} {1 0}

test region-extent-order "the extent takes the left and right ends from different slabs in both orders" {
    puts "region: extent of two stacked boxes, offset both ways"
    list [::pusheet::region::extent [::pusheet::region::boxes {{10 0 50 10} {0 10 40 20}}]] \
        [::pusheet::region::extent [::pusheet::region::boxes {{0 0 40 10} {10 10 50 20}}]] \
        [::pusheet::region::extent {}]
} {{0 0 50 20} {0 0 50 20} {}}

test region-beyond-inverted "a box with its corners swapped takes nothing away" {
    puts "region: beyond of 0 0 100 10 and 60 0 40 10"
    set region [::pusheet::region::boxes {{0 0 100 10}}]
    list [::pusheet::region::beyond $region {60 0 40 10}] [::pusheet::region::beyond $region {40 0 60 10}]
} {{{0 10 {0 100}}} {{0 10 {0 40 60 100}}}}

test region-clip-inverted "a clip box with its corners swapped holds nothing" {
    puts "region: clip of 0 0 100 10 to 60 0 40 10 and to 40 10 60 0"
    set region [::pusheet::region::boxes {{0 0 100 10}}]
    list [::pusheet::region::clip $region {60 0 40 10}] [::pusheet::region::clip $region {40 10 60 0}]
} {{} {}}

# Refused boundaries

test region-polygon-diagonal "a boundary with a non-Manhattan edge is refused" {
    puts "region: polygon with an edge from (100,100) to (50,150)"
    list [catch {::pusheet::region::polygon {0 0 100 0 100 100 50 150 0 100}} message] $message
} {1 {region: a non-Manhattan edge from (100,100) to (50,150)}}

test region-polygon-diagonal-closing "a boundary whose closing edge is not Manhattan is refused" {
    puts "region: polygon closed from (50,100) to (0,0)"
    list [catch {::pusheet::region::polygon {0 0 100 0 100 100 50 100}} message] $message
} {1 {region: a non-Manhattan edge from (50,100) to (0,0)}}

test region-polygon-two-points "a boundary of two points is refused" {
    puts "region: polygon of two points, then of two and a half"
    list [catch {::pusheet::region::polygon {0 0 100 0}} message] $message \
        [catch {::pusheet::region::polygon {0 0 100 0 100}}]
} {1 {region: a polygon needs at least three points} 1}

test region-polygon-three-points "a boundary of three points along one line is taken and is empty" {
    puts "region: polygon 0 0 100 0 0 0"
    list [catch {::pusheet::region::polygon {0 0 100 0 0 0}} region] $region
} {0 {}}
