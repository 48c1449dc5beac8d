# Cut count tests

source [file join $root tests klayout.tcl]
source [file join $root pusheet gds.tcl]
source [file join $root pusheet sheets.tcl]

namespace eval ::sheets_test {
    variable root $::root
    variable pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    variable pdk [expr {[info exists ::env(PDK)] ? $::env(PDK) : "sky130A"}]
    variable hd [file join $pdk_root $pdk libs.ref sky130_fd_sc_hd gds sky130_fd_sc_hd.gds]
    variable manifests [file join $root manifest sky130_fd_sc_hd]

    # Count each cut pair of the named cells through the hierarchy, with the cells each one places
    variable klayout_script {
import sys
import klayout.db as db

layout = db.Layout()
layout.read(sys.argv[1])
pairs = [(66, 44), (67, 44)]
for name in sys.argv[2:]:
    cell = layout.cell(name)
    if cell is None:
        sys.exit("klayout: no cell " + name)
    print("children", name, cell.child_cells())
    for layer, datatype in pairs:
        count = 0
        index = layout.find_layer(layer, datatype)
        if index is not None:
            shapes = cell.begin_shapes_rec(index)
            while not shapes.at_end():
                count += 1
                shapes.next()
        print("count", name, "%d/%d" % (layer, datatype), count)
print("klayout: done")
}
}

# Run a KLayout script
proc ::sheets_test::python {script args} {
    return [::klayout_run sheets $script {*}$args]
}

# Return KLayout's cut counts and child cell counts of some cells of a stream
proc ::sheets_test::klayout {path cells} {
    variable klayout_script
    set counts {}
    set children {}
    foreach line [lrange [split [python $klayout_script $path {*}$cells] \n] 0 end-1] {
        lassign [split $line " "] kind cell pair count
        switch -- $kind {
            children { dict set children $cell $pair }
            count { dict set counts $cell $pair $count }
            default { error "the KLayout script printed an unexpected line: $line" }
        }
    }
    return [list $counts $children]
}

# Read the PDK's HD library and KLayout's counts once
proc ::sheets_test::hd {} {
    variable hd
    variable hd_read
    if {![info exists hd_read]} {
        if {![file isfile $hd]} {
            error "$hd not found"
        }
        set start [clock microseconds]
        set library [::pusheet::gds::read $hd]
        puts "sheets: read [file tail $hd] in [expr {([clock microseconds] - $start) / 1000}] ms"
        set hd_read [list $library {*}[klayout $hd {sky130_fd_sc_hd__macro_sparecell sky130_fd_sc_hd__mux2_1}]]
    }
    return $hd_read
}

# Compare one HD cell's cut counts from the kit, from KLayout and from its committed manifest
proc ::sheets_test::compare_cuts {cell} {
    variable manifests
    lassign [hd] library counts children
    set ours [::pusheet::gds::pairs [::pusheet::gds::flatten $library $cell]]
    set manifest [::pusheet::sheets::manifest_read [file join $manifests $cell.cuts] $cell]
    set misses {}
    set summary {}
    foreach pair {66/44 67/44} {
        set kit [expr {[dict exists $ours $pair] ? [dict get $ours $pair] : 0}]
        set other [dict get $counts $cell $pair]
        set listed [dict get $manifest $pair]
        if {$kit != $other} {
            lappend misses "$pair kit $kit against KLayout $other"
        }
        if {$listed != $other} {
            lappend misses "$pair manifest $listed against KLayout $other"
        }
        lappend summary "$pair $kit/$other/$listed"
    }
    puts "sheets: $cell places [dict get $children $cell] cells, cuts kit/KLayout/manifest [join $summary {, }]"
    return [list $misses [dict get $children $cell]]
}

test sheets-cuts-hd-sparecell "the cuts of the PDK's macro_sparecell, found through its 4 child cells, match KLayout and the manifest" {
    ::sheets_test::compare_cuts sky130_fd_sc_hd__macro_sparecell
} {{} 4}

test sheets-cuts-hd-mux2_1 "the cuts of the PDK's flat mux2_1 match KLayout and the manifest" {
    ::sheets_test::compare_cuts sky130_fd_sc_hd__mux2_1
} {{} 0}

test sheets-cuts-klayout-no-cell "KLayout's count of a cell that is not in the stream fails" {
    puts "sheets: KLayout counts the cuts of a cell named sky130_fd_sc_hd__none"
    list [catch {::sheets_test::klayout $::sheets_test::hd sky130_fd_sc_hd__none} message] \
        [string match "*klayout: no cell sky130_fd_sc_hd__none*" $message]
} {1 1}
