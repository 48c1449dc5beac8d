# One run of the kit on a library

namespace eval ::pusheet::kit {
    # What the run read, in the order the report gives it
    variable reading_order {
        description "library description" commit commit map "layer map" checksum "layer map SHA-256"
        technology "PDK technology file" gds gds lef lef manifests manifests template template cells cells
    }
}

# Forget every reading of an earlier run
proc ::pusheet::kit::reset {} {
    foreach name {readings header library map shapes sizes frames built sources unit_um} {
        variable $name {}
    }
    variable blocker "no step ran"
    foreach name {regions outlines framed drawn roles netlists obstructions} {
        variable $name
        array unset $name
    }
    foreach name {readable template abstracts_read} {
        variable $name
        unset -nocomplain $name
    }
    ::pusheet::sheets::forget
}

# Show a path relative to the project, or to PDK_ROOT or FLOW_HOME, so that no machine's folders are written
proc ::pusheet::kit::shown {path} {
    global env
    foreach {variable base} [list PDK_ROOT [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : ""}] \
            FLOW_HOME [expr {[info exists env(FLOW_HOME)] ? $env(FLOW_HOME) : ""}] "" $::root] {
        if {$base ne "" && [string first $base/ $path] == 0} {
            set rest [string range $path [string length $base/] end]
            return [expr {$variable eq "" ? $rest : "\$$variable/$rest"}]
        }
    }
    return $path
}

# Return the report's lines on what the run read, each item or "not read"
proc ::pusheet::kit::read_lines {} {
    variable readings
    variable reading_order
    set lines {}
    foreach {key label} $reading_order {
        if {![dict exists $readings $key]} {
            lappend lines "$label: not read"
            continue
        }
        foreach value [dict get $readings $key] {
            lappend lines "$label: $value"
        }
    }
    return $lines
}

# Return the commit of the project, or none
proc ::pusheet::kit::commit {} {
    if {[catch {exec git -C $::root describe --always --dirty --abbrev=7 2>/dev/null} commit]} {
        return none
    }
    return $commit
}

# Read a library description into a dict
proc ::pusheet::kit::describe {path} {
    if {![file isfile $path]} {
        error "no library description at $path"
    }
    set interpreter [interp create]
    interp eval $interpreter [list set root $::root]
    interp eval $interpreter [list array set env [array get ::env]]
    set status [catch {interp eval $interpreter [list source $path]} message]
    if {!$status && [catch {interp eval $interpreter {set library}} library]} {
        set status 1
        set message "$path sets no library"
    }
    interp delete $interpreter
    if {$status} {
        error "library description $path: $message"
    }
    foreach key {name gds cells} {
        if {![dict exists $library $key]} {
            error "library description $path has no $key"
        }
    }
    return $library
}

# Stop loading with the reason the checks did not run
proc ::pusheet::kit::stop {reason args} {
    variable header
    variable blocker
    lappend header {*}$args
    set blocker $reason
    return -code error -errorcode {PUSHEET STOP} $reason
}

# Read the library description, the layer map and the cells, adding to the header
# The map check runs here, because no other check can run without it.
proc ::pusheet::kit::load {path {check_map 1}} {
    variable readings
    variable sources
    variable unit_um
    variable library
    variable map
    variable shapes
    variable report_name
    reset
    set report_name [file rootname [file tail $path]]
    dict set readings description [shown $path]
    dict set readings commit [commit]

    # Read the library description and the conventions it names
    if {[catch {describe $path} library]} {
        stop "the library description could not be read" "error: $library"
    }
    if {[catch {::pusheet::report::conventions $library} message]} {
        stop "the library description's conventions could not be read" "error: $message"
    }

    # Read the layer map
    if {[catch {::pusheet::layermap::read [::pusheet::layermap::locate]} map]} {
        stop "the layer map could not be read" "layer map: $map"
    }
    dict set readings map [shown [dict get $map path]]
    dict set readings checksum [dict get $map checksum]
    dict set readings technology [shown [::pusheet::checks::technology_file]]
    if {$check_map} {
        set problems [::pusheet::layermap::check $map]
        ::pusheet::report::ran map [dict create scope "[llength [::pusheet::layermap::relied]] relied-on pairs" \
            findings $problems note "named in the map [join [::pusheet::layermap::names $map] {, }]"]
        if {[llength $problems]} {
            stop "the map check failed"
        }
    }

    # Read the cells
    set unit_um ""
    foreach file [dict get $library gds] {
        dict lappend readings gds [shown $file]
        if {[catch {::pusheet::gds::read $file} gds]} {
            stop "[shown $file] could not be read" "error: $gds"
        }
        set scale [expr {[dict get $gds db_unit_m] * 1e6}]
        if {$unit_um ne "" && abs($scale - $unit_um) > 1e-12} {
            stop "the GDS files disagree on the database unit" \
                "error: [shown $file] has a database unit of $scale um, the others $unit_um um"
        }
        set unit_um $scale
        set cells [dict get $library cells]
        if {$cells eq "*"} {
            set cells [lsort [dict keys [dict get $gds cells]]]
        }
        foreach cell $cells {
            if {![dict exists $gds cells $cell]} {
                continue
            }
            if {[catch {::pusheet::gds::flatten $gds $cell} flat]} {
                stop "cell $cell could not be flattened" "error: $cell: $flat"
            }
            dict set shapes $cell $flat
        }
        lappend sources [list $file [::pusheet::gds::closure $gds $cells]]
    }
    if {![dict size $shapes]} {
        stop "the GDS files hold no cell" "error: the GDS files hold no cell to check"
    }
    set wanted [dict get $library cells]
    if {$wanted ne "*"} {
        foreach cell $wanted {
            if {![dict exists $shapes $cell]} {
                stop "cell $cell is not in the GDS files" "error: no cell $cell in the GDS files"
            }
        }
    }
    dict set readings cells [dict size $shapes]
}

# Sort every cell's shapes into sheets once, and size each cell for the layout
proc ::pusheet::kit::sort {} {
    variable shapes
    variable library
    variable regions
    variable sizes
    dict for {cell flat} $shapes {
        if {[catch {::pusheet::sheets::sheets $flat} regions($cell)]} {
            stop "the sheets of cell $cell could not be read" "error: $cell: $regions($cell)"
        }
    }

    # Size a cell by its outline, or by all its shapes where it has none
    set outline [expr {[dict exists $library boundary] ? [dict get $library boundary] : ""}]
    dict for {cell flat} $shapes {
        set boxes [expr {[dict exists $regions($cell) $outline] ? [dict get $regions($cell) $outline] : [concat {*}[dict values $regions($cell)]]}]
        set box [::pusheet::region::extent [::pusheet::region::boxes $boxes]]
        if {$box eq ""} {
            set box {0 0 0 0}
        }
        lassign $box x0 y0 x1 y1
        dict set sizes $cell [list [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
    }
}

# Return the library description, the map, the cells' shapes and the database unit of the run
proc ::pusheet::kit::loaded {} {
    variable library
    variable map
    variable shapes
    variable unit_um
    return [list $library $map $shapes $unit_um]
}

# Return the scope of a check that reads every cell
proc ::pusheet::kit::count {} {
    variable shapes
    return "[dict size $shapes] cells"
}

# Return a value of the library description that a check needs
proc ::pusheet::kit::needs {key} {
    variable library
    if {![dict exists $library $key]} {
        error "the library description gives no $key"
    }
    return [dict get $library $key]
}

# Return a cell's frame {x0 y0 x1 y1}, its outline, and why it is no row cell, or "" for either, found once
proc ::pusheet::kit::framed {cell macros height} {
    variable framed
    variable regions
    variable unit_um
    variable frames
    if {![info exists framed($cell)]} {
        set frame [lindex [outline $cell] 0]
        if {$frame eq ""} {
            set reason "its outline can't be decided"
        } else {
            set reason [::pusheet::abutment::off_row $frame $macros $height $unit_um]
            dict set frames $cell $frame
        }
        set framed($cell) [list $frame $reason]
    }
    return $framed($cell)
}

# Return the outline a cell is judged by, or "", with the findings on it, found once
# The abstracts are read where they can be, so that labels and pins still run on a LEF that
# can't be read, and every check then judges a cell by the same outline.
proc ::pusheet::kit::outline {cell} {
    variable outlines
    variable readable
    variable regions
    variable unit_um
    if {![info exists outlines($cell)]} {
        set boundary [needs boundary]
        if {![info exists readable] && [catch {abstracts} readable]} {
            set readable {}
        }
        set outlines($cell) [::pusheet::templates::outline $cell $regions($cell) $boundary [macros $readable $cell] $unit_um]
    }
    return $outlines($cell)
}

# Return the drawn pins of a cell, found once for every check that reads them
proc ::pusheet::kit::drawn {cell} {
    variable drawn
    variable shapes
    variable regions
    variable map
    variable unit_um
    variable netlists
    if {![info exists drawn($cell)]} {
        set box [lindex [outline $cell] 0]
        set drawn($cell) [::pusheet::abstract::drawn_pins $cell [dict get $shapes $cell] $regions($cell) $map $box $unit_um \
            [netlist $cell]]
        unset netlists($cell)
    }
    return $drawn($cell)
}

# Return the netlist of a cell, kept from the labels check until its pins are drawn, which that check does next
proc ::pusheet::kit::netlist {cell} {
    variable netlists
    variable regions
    if {![info exists netlists($cell)]} {
        set netlists($cell) [::pusheet::abstract::netlist $regions($cell) [lindex [outline $cell] 0]]
    }
    return $netlists($cell)
}

# Return the li1 and met1 OBS of a cell's macro in one abstract, found once for both LEF checks
proc ::pusheet::kit::obstructed {abstract cell macro} {
    variable obstructions
    variable unit_um
    if {![info exists obstructions($abstract,$cell)]} {
        set obstructions($abstract,$cell) [dict create \
            li1 [::pusheet::abstract::obstruction $macro li1 $unit_um] met1 [::pusheet::abstract::obstruction $macro met1 $unit_um]]
    }
    return $obstructions($abstract,$cell)
}

# Return a dict of each abstract and its macro of a cell, empty where it has none
proc ::pusheet::kit::macros {abstracts cell} {
    set macros {}
    dict for {abstract cells} $abstracts {
        if {[dict exists $cells $cell]} {
            dict set macros $abstract [dict get $cells $cell]
        } else {
            dict set macros $abstract {}
        }
    }
    return $macros
}

# Return the roles of a cell's labels, found once for the template and access checks
proc ::pusheet::kit::roles {cell macros} {
    variable roles
    variable shapes
    variable map
    if {![info exists roles($cell)]} {
        set present {}
        foreach macro [dict values $macros] {
            if {[dict size $macro]} {
                lappend present $macro
            }
        }
        set roles($cell) [::pusheet::templates::roles [dict get $shapes $cell] $map $present]
    }
    return $roles($cell)
}

# Read the template the library names, once
proc ::pusheet::kit::template {} {
    variable template
    variable readings
    if {![info exists template]} {
        set template [::pusheet::templates::read [file join $::root [needs template]]]
        dict set readings template [needs template]
    }
    return $template
}

# Read the LEF abstracts the library names, once, into a dict of abstract name and macros
proc ::pusheet::kit::abstracts {} {
    variable readings
    variable abstracts_read
    if {[info exists abstracts_read]} {
        return $abstracts_read
    }
    set abstracts {}
    if {![dict size [needs abstracts]]} {
        error "the library description names no abstract"
    }
    dict for {abstract patterns} [needs abstracts] {
        set files {}
        foreach pattern $patterns {
            set matched [lsort [glob -nocomplain -types f [file join $::root $pattern]]]
            if {![llength $matched]} {
                error "no LEF file matches $pattern of abstract $abstract"
            }
            lappend files {*}$matched
        }
        dict lappend readings lef "$abstract: [join [lmap pattern $patterns {shown $pattern}] {, }] ([llength $files] files)"
        dict set abstracts $abstract [dict get [::pusheet::lef::read {*}$files] macros]
    }
    set abstracts_read $abstracts
    return $abstracts
}

# Record that the run read something
proc ::pusheet::kit::reading {key value} {
    variable readings
    dict set readings $key $value
}
