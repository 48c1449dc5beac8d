# Abutment and array check tests

source [file join $root cells cells.tcl]
foreach part {gds layermap region checks sheets lef abstract template access abutment array} {
    source [file join $root pusheet $part.tcl]
}
source [file join $root block tapcell.tcl]

namespace eval ::abutment_test {
    variable root $::root
    variable folder [file join $root build tests abutment]
    variable gds [file join $folder abutment_cells.gds]
    variable lef [file join $folder abutment_cells.lef]
}

# Build the test cells once
puts "abutment: [exec [info nameofexecutable] [file join $root tests cases abutment_cells.tcl]]"

# Return the installed layer map, read once
proc ::abutment_test::map {} {
    variable map
    if {![info exists map]} {
        set map [::pusheet::layermap::read [::pusheet::layermap::locate]]
    }
    return $map
}

# Return the abutment values of the project's template
proc ::abutment_test::prepared {} {
    variable root
    return [::pusheet::abutment::prepare [::pusheet::templates::read [file join $root template pusheet.tcl]] 0.001]
}

# Return the flattened shapes and sheets of one cell of a GDS file
proc ::abutment_test::cell {path name} {
    variable read
    if {![info exists read($path)]} {
        set read($path) [::pusheet::gds::read $path]
    }
    set shapes [::pusheet::gds::flatten $read($path) $name]
    return [list $shapes [::pusheet::sheets::sheets $shapes]]
}

# Return the edge profiles of one cell of a GDS file on the project's template
proc ::abutment_test::profiles {name {path ""}} {
    variable gds
    if {$path eq ""} {
        set path $gds
    }
    lassign [framed $name $path] width films
    return [::pusheet::abutment::profiles $films $width [prepared]]
}

# Return the width of one cell of a GDS file and its films moved to a frame at the origin
proc ::abutment_test::framed {name {path ""}} {
    variable gds
    if {$path eq ""} {
        set path $gds
    }
    ::pusheet::sheets::forget
    lassign [cell $path $name] shapes sheets
    set frame [lindex [::pusheet::templates::outline $name $sheets 235/4 {} 0.001] 0]
    if {$frame eq ""} {
        error "$name has no outline"
    }
    lassign $frame x0 y0 x1 y1
    set drawings [::pusheet::sheets::drawings [map]]
    set films {}
    foreach layer {met1 li1 nwell nsdm psdm diff tap poly npc} {
        dict set films $layer [::pusheet::abutment::shift \
            [lindex [::pusheet::sheets::film $name $layer $sheets $drawings $frame] 0] [expr {-$x0}] [expr {-$y0}]]
    }
    return [list [expr {$x1 - $x0}] $films]
}

# Return the findings of the edge of one cell against the edge of another, with the cells named
proc ::abutment_test::side {left left_edge right right_edge} {
    set found [::pusheet::abutment::side [dict get [profiles $left] $left_edge] [dict get [profiles $right] $right_edge] \
        [prepared] 0.001]
    return [lmap item $found {
        set text [string map [list @A@ $left @B@ $right] [lindex $item 1]]
        puts "abutment:   $text"
        list [lindex $item 0] $text
    }]
}

# Return the findings of two cells across a shared rail
proc ::abutment_test::across {first second rail} {
    set found [::pusheet::abutment::across [dict get [profiles $first] $rail] [dict get [profiles $second] $rail] \
        $rail [prepared] 0.001]
    return [lmap item $found {
        set text [string map [list @A@ $first @B@ $second] [lindex $item 1]]
        puts "abutment:   $text"
        list [lindex $item 0] $text
    }]
}

# Judge some cells of a GDS file in the given order, each profile holding shapes as far from its edge as the kit's
proc ::abutment_test::judge {names {path ""}} {
    set framed [lmap name $names {framed $name $path}]
    set prepared [::pusheet::abutment::windows [prepared] $framed]
    set cells [lmap name $names entry $framed {list $name [::pusheet::abutment::profiles [lindex $entry 1] [lindex $entry 0] $prepared]}]
    set judged [::pusheet::abutment::judge $cells $prepared 0.001]
    foreach item [dict get $judged findings] {
        puts "abutment:   [lindex $item 1]"
    }
    return $judged
}

# Implants at a side edge: 0.375 um apart is flagged and 0.38 um passes, in both orders

test abutment-implants-375 "a tap whose psdm stops 0.375 um from a logic cell's is flagged, in both orders" {
    puts "abutment: abut_tap_375 then abut_logic, and abut_logic then abut_tap_375"
    list [::abutment_test::side abut_tap_375 right abut_logic left] [::abutment_test::side abut_logic right abut_tap_375 right]
} [list {{spacing {psdm of abut_tap_375 at y = 0.190 to 1.290 and of abut_logic at y = 1.665 to 3.140 are 0.375 um apart across the shared edge, less than psd.2 (0.380 um)}}} \
    {{spacing {psdm of abut_logic at y = 1.665 to 3.140 and of abut_tap_375 at y = 0.190 to 1.290 are 0.375 um apart across the shared edge, less than psd.2 (0.380 um)}}}]

test abutment-implants-380 "a tap whose implants stop 0.38 um from a logic cell's passes, in both orders" {
    puts "abutment: abut_tap then abut_logic, and abut_logic then abut_tap"
    list [::abutment_test::side abut_tap right abut_logic left] [::abutment_test::side abut_logic right abut_tap left]
} {{} {}}

# Nwell at a side edge: meeting exactly passes, 5 nm short is a break, in both orders

test abutment-nwell-flush "nwells that meet exactly at the shared edge join" {
    puts "abutment: abut_nwell_flush then abut_nwell_flush"
    ::abutment_test::side abut_nwell_flush right abut_nwell_flush left
} {}

test abutment-nwell-short "an nwell 5 nm short of the edge is a break, whichever cell is on the left" {
    puts "abutment: abut_nwell_short then abut_nwell_flush, and abut_nwell_flush then abut_nwell_short in FN"
    list [::abutment_test::side abut_nwell_short right abut_nwell_flush left] \
        [::abutment_test::side abut_nwell_flush right abut_nwell_short right]
} [list {{nwell {nwell break: the nwells of abut_nwell_short (y = 1.665 to 3.520) and abut_nwell_flush (y = 1.665 to 3.520) stop 0.005 um apart at the shared edge}}} \
    {{nwell {nwell break: the nwells of abut_nwell_flush (y = 1.665 to 3.520) and abut_nwell_short (y = 1.665 to 3.520) stop 0.005 um apart at the shared edge}}}]

test abutment-nwell-gap "an nwell pulled 0.4 um in from the edge meets no nwell of its neighbour" {
    puts "abutment: abut_nwell_gap then abut_logic"
    ::abutment_test::side abut_nwell_gap right abut_logic left
} {{nwell {nwell break: the nwell of abut_logic at y = 1.665 to 3.520 meets no nwell of abut_nwell_gap, which draws none within 0.191 um of the shared edge}}}

# Rails at a side edge: 5 nm short is flagged, in both orders, and against itself

test abutment-rail-short "a rail 5 nm short of the edge does not continue, whichever cell is on the left" {
    puts "abutment: abut_rail_short then abut_logic, abut_logic then abut_rail_short in FN, and abut_rail_short then itself in FN"
    list [::abutment_test::side abut_rail_short right abut_logic left] \
        [::abutment_test::side abut_logic right abut_rail_short right] \
        [::abutment_test::side abut_rail_short right abut_rail_short right]
} [list {{rail {the bottom rail does not continue: its met1 at the shared edge spans nothing in abut_rail_short and y = -0.240 to 0.240 in abut_logic}}} \
    {{rail {the bottom rail does not continue: its met1 at the shared edge spans y = -0.240 to 0.240 in abut_logic and nothing in abut_rail_short}}} \
    {{rail {the bottom rail does not continue: neither abut_rail_short nor abut_rail_short has its met1 at the shared edge}}}]

test abutment-rail-full "full rails continue" {
    puts "abutment: abut_logic then abut_fill"
    ::abutment_test::side abut_logic right abut_fill left
} {}

# Across a shared rail: psdm 0.375 um apart is flagged in both orders and 0.38 um passes

test abutment-across-375 "psdm 0.375 um from the flipped row's psdm across the top rail is flagged, in both orders" {
    puts "abutment: abut_psdm_375 under abut_logic, and abut_logic under abut_psdm_375"
    list [::abutment_test::across abut_psdm_375 abut_logic top] [::abutment_test::across abut_logic abut_psdm_375 top]
} [list {{spacing {psdm of abut_psdm_375 and abut_logic stop 0.375 um apart across the top rail, less than psd.2 (0.380 um)}}} \
    {{spacing {psdm of abut_logic and abut_psdm_375 stop 0.375 um apart across the top rail, less than psd.2 (0.380 um)}}}]

test abutment-across-380 "logic cells and taps 0.38 um apart across both rails pass" {
    puts "abutment: abut_logic and abut_tap across the top and bottom rails"
    list [::abutment_test::across abut_logic abut_logic top] [::abutment_test::across abut_logic abut_logic bottom] \
        [::abutment_test::across abut_tap abut_logic top] [::abutment_test::across abut_tap abut_logic bottom]
} {{} {} {} {}}

test abutment-across-worst "the nearer of two psdm spans across the rail is the one reported, whichever comes first" {
    puts "abutment: psdm 0.185 and 0.3 um short of the top edge, in both orders, against psdm 0.19 um short"
    set prepared [::abutment_test::prepared]
    set other {nwell {} nsdm {} psdm {-190}}
    lmap values {{-185 -300} {-300 -185}} {
        set found [::pusheet::abutment::across [dict create nwell {} nsdm {} psdm $values] $other top $prepared 0.001]
        set swapped [::pusheet::abutment::across $other [dict create nwell {} nsdm {} psdm $values] top $prepared 0.001]
        list [regexp {stop 0\.375 um apart} [lindex $found 0 1]] [regexp {stop 0\.375 um apart} [lindex $swapped 0 1]]
    }
} {{1 1} {1 1}}

# Held layers: approaches that sum to exactly twice the setback pass, and one step less is flagged

test abutment-held "diffusion of two cells 0.27 um apart across the edge passes, 0.265 um is flagged, in both orders" {
    puts "abutment: diff approaches of 0.135 and 0.135 um, then 0.13 and 0.135 um, each way round"
    set prepared [::abutment_test::prepared]
    set none [dict map {key entry} [dict get $prepared held] {string cat}]
    set results {}
    foreach {left right} {135 135 130 135 135 130} {
        set found [::pusheet::abutment::side_held [dict replace $none diff [list [list $left 315 1055]]] \
            [dict replace $none diff [list [list $right 315 1055]]] $prepared 0.001]
        foreach item $found {
            puts "abutment:   [lindex $item 1]"
        }
        lappend results [llength $found]
    }
    set results
} {0 1 1}

# Held layers in two dimensions: a shape past one cell's edge is held to the other cell's shapes by their distance

test abutment-held-2d-far "met1 0.2 um past an edge beside met1 0.2 um above it passes, and the stub still meets its own copy" {
    puts "abutment: judge abut_stub and abut_met1_far"
    set findings [lmap item [dict get [::abutment_test::judge {abut_stub abut_met1_far}] findings] {lindex $item 1}]
    list [llength $findings] [string match "abut_stub (N) then abut_stub (FN): met1 of abut_stub on the left at y = 1.500 to 1.700\
        and of abut_stub on the right at y = 1.500 to 1.700 overlap by 0.400 um across the shared edge*" [lindex $findings 0]]
} {1 1}

foreach {other found about} {
    abut_met1_at 0 "0.14 um above the stub, exactly twice the setback"
    abut_met1_near 1 "0.135 um above the stub, one step less"
    abut_met1_diagonal 0 "0.1 um across and 0.1 um above the stub's corner, 0.141 um away"
    abut_met1_diagonal_near 1 "0.1 um across and 0.095 um above the stub's corner, 0.138 um away"
} {
    test abutment-held-2d-$other "met1 $about is [expr {$found ? "flagged" : "clean"}] beside the stub, in both orders" \
            [list apply {{other} {
        puts "abutment: judge abut_stub and $other, in both orders"
        lmap names [list [list abut_stub $other] [list $other abut_stub]] {
            llength [lsearch -all [lmap item [dict get [::abutment_test::judge $names] findings] {lindex $item 1}] "*$other*"]
        }
    }} $other] [list $found $found]
}

test abutment-held-2d-text "met1 0.135 um above the stub is named with both spans and the distance" {
    set findings [lmap item [dict get [::abutment_test::judge {abut_stub abut_met1_near}] findings] {lindex $item 1}]
    lsearch -inline $findings "*abut_met1_near*"
} {abut_stub (N) then abut_met1_near (N): met1 of abut_stub at y = 1.500 to 1.700 and of abut_met1_near at y = 1.835 to 2.035 come 0.135 um apart across the shared edge (-0.200 and 0.070 um from it), less than twice the setback of met1 (0.140 um); 2 cell pairs share these edges}

test abutment-held-nearest "the nearest pair of shapes is found whichever order either cell lists them in" {
    puts "abutment: nearest of two shapes against one, in both orders"
    set near {70 1835 2035}
    set far {300 1000 1100}
    set stub {-200 1500 1700}
    list [::pusheet::abutment::nearest [list $near $far] [list $stub]] [::pusheet::abutment::nearest [list $far $near] [list $stub]] \
        [::pusheet::abutment::nearest [list $stub] [list $far $near]]
} {{135.0 {70 1835 2035} {-200 1500 1700}} {135.0 {70 1835 2035} {-200 1500 1700}} {135.0 {-200 1500 1700} {70 1835 2035}}}

# Judging the library: the first cell pair follows the library order, and the pair count covers both orders

test abutment-first-pair "a finding names the first cell pair of its profiles in the library's order" {
    puts "abutment: judge abut_logic and abut_rail_short, in both orders"
    set first [lindex [dict get [::abutment_test::judge {abut_logic abut_rail_short}] findings] 0 1]
    set second [lindex [dict get [::abutment_test::judge {abut_rail_short abut_logic}] findings] 0 1]
    list [string match "abut_logic (N) then abut_rail_short (FN): *; 6 cell pairs share these edges" $first] \
        [string match "abut_rail_short (N) then abut_rail_short (N): *; 6 cell pairs share these edges" $second]
} {1 1}

test abutment-counts "every ordered junction in N and FN is stood for once" {
    puts "abutment: judge abut_tap, abut_fill and abut_logic"
    set judged [::abutment_test::judge {abut_tap abut_fill abut_logic}]
    list [dict get $judged edges] [llength [dict get $judged findings]] [dict get $judged side_pairs] \
        [dict get $judged joined_profiles]
} {6 0 6 3}

# Design review R8: the project's tap, fill and logic cells abut cleanly in every pair and flip

test abutment-r8 "the project's tap, fill and logic cells abut cleanly in every pair and flip" {
    set names [dict keys $::pusheet::cells]
    puts "abutment: judge the library's cells [join $names {, }]"
    set cells {}
    foreach name $names {
        lappend cells [list $name [::abutment_test::profiles $name [file join $root build gds $name.gds]]]
    }
    set judged [::pusheet::abutment::judge $cells [::abutment_test::prepared] 0.001]
    lassign [dict get $judged rail_pairs] top_pairs top_profiles bottom_pairs bottom_profiles
    puts "abutment:   [dict get $judged side_pairs] side pairs, $top_pairs pairs across the top rail and $bottom_pairs across the bottom"
    list [dict get $judged findings] [expr {[dict get $judged side_pairs] > 0}]
} {{} 1}

# Array: the pitch of the worked calculation, one site past it and exactly at it

test array-pitch "the array's tap pitch equals the worked calculation of the template document" {
    puts "array: pitch on the project's template"
    set prepared [::pusheet::array::prepare [::pusheet::templates::read [file join $root template pusheet.tcl]] 0.001]
    puts "array:   [dict get $prepared note]"
    list [dict get $prepared pitch] [format %.2f [expr {[dict get $prepared pitch] * 0.48}]] [dict get $prepared reach] \
        [dict get $prepared ptap] [dict get $prepared ntap]
} {62 29.76 15.0 14915 14915}

# Return the parts of some test cells and their widths
proc ::abutment_test::parts {names} {
    variable gds
    set parts {}
    set widths {}
    set drawings [::pusheet::sheets::drawings [map]]
    foreach name $names {
        ::pusheet::sheets::forget
        lassign [cell $gds $name] shapes sheets
        set frame [lindex [::pusheet::templates::outline $name $sheets 235/4 {} 0.001] 0]
        lassign $frame x0 y0 x1 y1
        set films [lmap layer {nwell diff tap nsdm psdm} {lindex [::pusheet::sheets::film $name $layer $sheets $drawings $frame] 0}]
        set licon [expr {[dict exists $sheets 66/44] ? [dict get $sheets 66/44] : {}}]
        dict set parts $name [::pusheet::array::parts {*}$films $licon [expr {$x1 - $x0}] 0 0]
        dict set widths $name [expr {$x1 - $x0}]
    }
    return [list $parts $widths]
}

# Build and judge the row of one test cell at a pitch in sites
proc ::abutment_test::row {name pitch {fills abut_fill} {tap abut_tap}} {
    set prepared [::pusheet::array::prepare [::pusheet::templates::read [file join $::root template pusheet.tcl]] 0.001]
    dict set prepared pitch $pitch
    lassign [parts [list $tap $name {*}$fills]] parts widths
    lassign [::pusheet::array::row $name $tap $fills $widths $pitch 480] placements copies
    set findings [::pusheet::array::judge $name $placements $copies $parts $prepared 0.001]
    foreach finding $findings {
        puts "array:   $finding"
    }
    return [list $placements $findings]
}

test array-at-pitch "a row of the two-site logic cell between taps 62 sites apart is clean" {
    puts "array: abut_logic between taps 62 sites apart"
    lassign [::abutment_test::row abut_logic 62] placements findings
    list [llength $placements] [lindex $placements end] [lindex $placements end-1 0] $findings
} {33 {abut_tap 29760} abut_fill {}}

test array-past-pitch "a row one site longer than the pitch leaves diffusion beyond both taps' reach" {
    puts "array: abut_logic between taps 63 sites apart"
    lassign [::abutment_test::row abut_logic 63] placements findings
    list [lindex $placements end] $findings
} {{abut_tap 30240} {{abut_logic: in its row of 31 copies between taps 63 sites apart, P-diffusion at (15.240, 1.895)-(15.480, 3.015) lies beyond the 15.000 um reach of every N-tap contact of its well (LU.3)} {abut_logic: in its row of 31 copies between taps 63 sites apart, N-diffusion at (15.240, 0.315)-(15.480, 1.055) lies beyond the 15.000 um reach of every P-tap contact of its well (LU.2)}}}

test array-well-unjoined "nwell pulled in from a cell's edge leaves each copy's nwell joined to no tap" {
    puts "array: abut_nwell_gap between taps 62 sites apart"
    lassign [::abutment_test::row abut_nwell_gap 62] placements findings
    list [llength $findings] [string match "abut_nwell_gap: in its row of 30 copies *, the nwell at (1.250, 1.665)-(2.000, 3.520) holds no N-tap contact" \
        [lindex $findings 0]]
} {29 1}

test array-tap-swapped "a tap whose ptap lies in nsdm and ntap in psdm ties neither well" {
    puts "array: abut_logic between taps with swapped implants"
    lassign [::abutment_test::row abut_logic 62 abut_fill abut_tap_swapped] placements findings
    list [llength $findings] [llength [lsearch -all $findings "*holds no N-tap contact"]] \
        [llength [lsearch -all $findings "*holds no P-tap contact"]]
} {4 1 1}

test array-no-fill "a row whose remainder no fill cell makes up can't be built" {
    puts "array: abut_logic between taps 62 sites apart with no fill cell"
    list [catch {::abutment_test::row abut_logic 62 {}} message] $message
} {1 {no fill cell makes up the 1 sites left beside 30 copies of abut_logic}}

test array-no-cut "a template without cut_size stops the array check" {
    puts "array: a template without cut_size"
    set template [::pusheet::templates::read [file join $root template pusheet.tcl]]
    dict unset template cut_size
    list [catch {::pusheet::array::prepare $template 0.001} message] $message
} {1 {the template gives no cut_size}}

test array-no-reach "a technology file without a tap reach stops the array check" {
    puts "array: a technology file with no ntap_reach"
    set path [file join $::abutment_test::folder broken.tech]
    set handle [open $path w]
    puts $handle "tech\nend\nstyle gdsii\n scalefactor 10 nanometers\n templayer ptap_reach psc\n grow 840\n"
    close $handle
    set template [::pusheet::templates::read [file join $root template pusheet.tcl]]
    list [catch {::pusheet::array::prepare $template 0.001 $path} message] [string match "the LU.3 reach could not be read: *ntap_reach*" $message]
} {1 1}

# Kit runs: a clean library, the fault's nwell gap, a cell with no outline, and inputs that can't be read

# Run bin/pusheet on a library description and return its exit status and report
proc ::abutment_test::kit {name description} {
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

# Return a library description of some test cells, with the keys of the caller's changed
proc ::abutment_test::describe {cells args} {
    variable root
    variable folder
    variable gds
    variable lef
    set manifests [file join $folder manifest]
    file mkdir $manifests
    set library [::pusheet::gds::read $gds]
    foreach cell $cells {
        set handle [open [file join $manifests $cell.cuts] w]
        puts -nonewline $handle [::pusheet::sheets::manifest_text $cell [::pusheet::gds::flatten $library $cell] tests/abutment.test]
        close $handle
    }
    set description [dict create name abutment_cells gds [list $gds] cells $cells manifests $manifests \
        boundary 235/4 abstracts [list test [list $lef]] template [file join $root template pusheet.tcl] \
        tap abut_tap kinds {abut_tap* tap abut_fill fill * logic}]
    foreach {key value} $args {
        if {$value eq "-"} {
            dict unset description $key
        } else {
            dict set description $key $value
        }
    }
    return "set library {$description}"
}

test abutment-kit-clean "the kit exits 0 on a tap, a fill and a logic cell, and reports its counts and time" {
    puts "abutment: bin/pusheet on abut_tap, abut_fill and abut_logic"
    lassign [::abutment_test::kit abut_clean [::abutment_test::describe {abut_tap abut_fill abut_logic}]] code output
    foreach line [split $output \n] {
        if {[regexp {^(abutment|array):|^  (side edges|shared rails|nwell continuity|rows|time):} $line]} {
            puts "abutment:   $line"
        }
    }
    list $code [regexp -line {^abutment: ran on 3 row cells, 0 findings} $output] \
        [regexp -line {^  side edges: 6 edges of 3 row cells in \d+ profiles for 36 ordered junctions} $output] \
        [regexp -line {^  nwell continuity: \d+ pairs judged, 0 nwell breaks$} $output] \
        [regexp -line {^array: ran on 3 row cells, 0 findings \(0 errors, 0 warnings, 0 conventions\), tap abut_tap, tap pitch 62 sites \(29\.76 um\)} $output] \
        [regexp -line {^  time: \d+\.\d\d s$} $output]
} {0 1 1 1 1 1}

test abutment-kit-nwell-gap "the kit reports an nwell pulled in from a cell's edge as an nwell break under abutment" {
    puts "abutment: bin/pusheet on abut_tap, abut_fill, abut_logic and abut_nwell_gap"
    lassign [::abutment_test::kit abut_nwell_gap [::abutment_test::describe {abut_tap abut_fill abut_logic abut_nwell_gap}]] code output
    list $code [regexp -line {^  error nwell: abut_tap \(N\) then abut_nwell_gap \(FN\): nwell break: the nwell of abut_tap at y = 1\.665 to 3\.520 meets no nwell of abut_nwell_gap} $output] \
        [regexp -line {^  nwell continuity: \d+ pairs judged, [1-9]\d* nwell breaks$} $output]
} {1 1 1}

test abutment-kit-no-outline "a cell with no outline, no 81/4 and no LEF SIZE is one template finding, which both checks leave out" {
    puts "abutment: bin/pusheet on abut_tap, abut_fill and abut_no_outline"
    lassign [::abutment_test::kit abut_no_outline [::abutment_test::describe {abut_tap abut_fill abut_no_outline}]] code output
    list $code [regexp -line {^  error no_outline: abut_no_outline: no 235/4 outline, no 81/4 and no LEF SIZE, so the cell is judged by no outline$} $output] \
        [regexp -all -line {^  not judged: abut_no_outline, which is no row cell, as its outline can't be decided$} $output] \
        [regexp -line {^abutment: ran on 2 row cells, 0 findings} $output] [regexp -line {^array: ran on 2 row cells, 0 findings} $output] \
        [regexp -all -line {^  \w+ \w+: abut_no_outline: no 235/4 outline} $output]
} {1 1 2 1 1 1}

test abutment-kit-arrays "the kit places each row in the library's layout as an array between its taps" {
    puts "abutment: read back build/reports/abut_clean.gds"
    set library [::pusheet::gds::read [file join $root build reports abut_clean.gds]]
    set row [dict get $library cells array__abut_logic]
    list [lsort [dict keys [dict get $library cells]]] [lmap element $row {list [dict get $element sname] [lrange [dict get $element xy] 0 1]}] \
        [dict get [lindex $row 1] columns]
} {{abut_clean_layout abut_fill abut_logic abut_tap array__abut_fill array__abut_logic array__abut_tap} {{abut_tap {0 0}} {abut_logic {480 0}} {abut_fill {29280 0}} {abut_tap {29760 0}}} 30}

foreach {name keys check pattern} {
    no_tap {tap -} array "the library description gives no tap"
    missing_tap {tap none} array "the tap cell none is not among the library's cells"
    no_side_joins {} abutment "the template gives no side_joins"
} {
    test abutment-kit-$name "the kit exits 2 and names the reason when $pattern" [list apply {{name keys check pattern} {
        puts "abutment: bin/pusheet where $pattern"
        set args $keys
        if {$name eq "no_side_joins"} {
            set handle [open [file join $::root template pusheet.tcl]]
            set text [read $handle]
            close $handle
            regsub -line {^    side_joins .*\n} $text "" text
            set path [file join $::abutment_test::folder no_side_joins.template.tcl]
            set handle [open $path w]
            puts -nonewline $handle $text
            close $handle
            set args [list template $path]
        }
        lassign [::abutment_test::kit abut_$name [::abutment_test::describe {abut_tap abut_fill abut_logic} {*}$args]] code output
        list $code [regexp -line "^$check: did not run, because [string map {( \\( ) \\)} $pattern]\$" $output]
    }} $name $keys $check $pattern] {2 1}
}

# Design review R10: the profiles of sky130_fd_sc_hd are few against its junctions

test abutment-r10 "the abutment check judges sky130_fd_sc_hd through a few hundred profiles" {
    puts "abutment: bin/pusheet on sky130_fd_sc_hd"
    set status [catch {exec [file join $root bin pusheet] check [file join $root libraries sky130_fd_sc_hd.tcl] 2>@1} output]
    set lines [lsearch -all -inline -regexp [split $output \n] {^(abutment:|array:|  (side edges|shared rails|nwell continuity|time):)}]
    foreach line $lines {
        puts "abutment:   $line"
    }
    set ran [regexp -line {^abutment: ran on (\d+) row cells} $output -> cells]
    regexp -line {^  side edges: (\d+) edges of \d+ row cells in (\d+) profiles for (\d+) ordered junctions.* in (\d+) profiles, (\d+) pairs judged} \
        $output -> edges profiles junctions joined pairs
    regexp -line {^  time: (\S+) s$} $output -> seconds
    list $ran [expr {$edges == 2 * $cells}] [expr {$junctions == 4 * $cells * $cells}] [expr {$profiles < $edges}] \
        [expr {$pairs == $joined * ($joined + 1) / 2}] [expr {$pairs < 1000}] [expr {$seconds < 120}] \
        [regexp -line {^array: ran on \d+ row cells} $output]
} {1 1 1 1 1 1 1 1}
