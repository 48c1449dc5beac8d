# Cell study against sky130_fd_sc_hs

namespace eval ::compare {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Row cells and their hs counterparts
    variable pairs {
        inv_1 sky130_fd_sc_hs__inv_1
        tgmux2_1 sky130_fd_sc_hs__mux2_1
        xor2_1 sky130_fd_sc_hs__xor2_1
        buf_2 sky130_fd_sc_hs__buf_2
        conb_1 sky130_fd_sc_hs__conb_1
        inv_4 sky130_fd_sc_hs__inv_4
        xnor2_1 sky130_fd_sc_hs__xnor2_1
        and2_1 sky130_fd_sc_hs__and2_1
        or2_1 sky130_fd_sc_hs__or2_1
        dfxtp_1 sky130_fd_sc_hs__dfxtp_1
    }

    # Input transition from 20% to 80% in ns, and output loads in pF
    variable slew 0.05
    variable loads {0.005 0.010}

    # Worst delays in ps at tt and 10 fF that the review measured, which this bench must reproduce within 1 ps
    variable review_corner tt_025C_1v80
    variable review_load 0.010
    variable review_delays {inv_1 81.6 sky130_fd_sc_hs__inv_1 81.3}
    variable review_within 1.0

    # Bound on hs inv_1's input capacitance against its Liberty, as a share
    variable capacitance_within 0.05

    # Bound on the growth of inv_1's supply energy between the two loads against the added load's C·VDD², as a share
    variable energy_within 0.05
}
source [file join $::compare::root char characterise.tcl]
source [file join $::compare::root benches arcs.tcl]

# Return the path of a file in the ORFS sky130hs platform
proc ::compare::platform {args} {
    global env
    set flow [expr {[info exists env(FLOW_HOME)] ? $env(FLOW_HOME) : "/opt/orfs/flow"}]
    set path [file join $flow platforms sky130hs {*}$args]
    if {![file isfile $path]} {
        error "compare: no $path in the ORFS sky130hs platform"
    }
    return $path
}

# Return the text of a file
proc ::compare::read_text {path} {
    if {![file isfile $path]} {
        error "compare: no file $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Return the lines of a netlist with continuation lines joined
proc ::compare::lines {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match "+*" $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Write an hs schematic from Magic's plain extraction of its layout, with the ports in the given order
# Magic ends its own net names in '#', which is dropped. The diffusion areas and perimeters are dropped too, so each device keeps only its kind, w, l and m.
proc ::compare::schematic {text cell ports} {
    set inside 0
    set ended 0
    set devices {}
    foreach line [lines $text] {
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words] || [string match "\\**" $line]} {
            continue
        }
        if {!$inside} {
            if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq $cell} {
                set found [lrange $words 2 end]
                if {[lsort $found] ne [lsort $ports]} {
                    error "compare: $cell has ports $found in the extraction, not $ports"
                }
                set inside 1
            }
            continue
        }
        if {[string tolower [lindex $words 0]] eq ".ends"} {
            set ended 1
            break
        }
        if {![regexp -nocase {^x} [lindex $words 0]]} {
            error "compare: unexpected line '$line' in the extraction of $cell"
        }
        set model [lsearch -inline -regexp $words {^sky130_fd_pr__}]
        set at [lsearch -exact $words $model]
        if {$model eq "" || $at < 3} {
            error "compare: no device model in '$line'"
        }
        set nodes [lmap node [lrange $words 1 $at-1] {string map {# ""} $node}]
        set device [list [lindex $words 0] {*}$nodes $model]
        foreach word [lrange $words $at+1 end] {
            if {![regexp {^(\w+)=(\S+)$} $word -> key value]} {
                error "compare: garbled parameter '$word' in '$line'"
            }
            if {[string tolower $key] in {w l m}} {
                if {![string is double -strict $value]} {
                    error "compare: garbled parameter '$word' in '$line'"
                }
                lappend device $word
            }
        }
        if {![regexp {\mw=} $device] || ![regexp {\ml=} $device]} {
            error "compare: no w or l in '$line'"
        }
        lappend devices [join $device " "]
    }
    if {!$inside} {
        error "compare: no subcircuit $cell in the extraction"
    }
    if {!$ended} {
        error "compare: subcircuit $cell has no .ends"
    }
    if {![llength $devices]} {
        error "compare: no device in the extraction of $cell"
    }
    set lines [list "* $cell, written by char/compare.tcl from a plain Magic extraction of the sky130_fd_sc_hs GDS" \
        ".subckt $cell [join $ports " "]" {*}$devices ".ends"]
    return [join $lines \n]
}

# Return the count of devices of each model in a netlist
proc ::compare::devices {text} {
    set counts {}
    foreach line [lines $text] {
        if {![regexp -nocase {^x} $line]} {
            continue
        }
        set model [lsearch -inline -regexp [regexp -all -inline {\S+} $line] {^sky130_fd_pr__}]
        if {$model eq ""} {
            error "compare: no device model in '$line'"
        }
        dict incr counts [string range $model [string length sky130_fd_pr__] end]
    }
    if {![dict size $counts]} {
        error "compare: no device in the netlist"
    }
    return [lsort -stride 2 $counts]
}

# Return the device counts of an extracted netlist, which must equal those of its schematic
proc ::compare::same_devices {cell extracted drawn} {
    set counts [devices $extracted]
    if {$counts ne [devices $drawn]} {
        error "compare: the extracted $cell holds $counts, its schematic [devices $drawn]"
    }
    return $counts
}

# Write every hs schematic under build/compare/schematic
proc ::compare::write_schematics {} {
    variable root
    variable pairs
    set folder [file join $root build compare schematic]
    file mkdir $folder
    foreach {cell hs} $pairs {
        set text [read_text [file join $root build compare magic $hs.spice]]
        set path [file join $folder $hs.spice]
        set handle [open $path w]
        puts $handle [schematic $text $hs [::pusheet::cell $cell ports]]
        close $handle
        puts "compare: wrote build/compare/schematic/$hs.spice"
    }
}

# Return the pool's library, whose cells are both halves of every pair
proc ::compare::library {} {
    variable root
    variable pairs
    set cells {}
    foreach {cell hs} $pairs {
        if {[dict exists $::pusheet::cells $cell ff]} {
            continue
        }
        set fields [dict filter [dict get $::pusheet::cells $cell] key ports inputs outputs]
        dict set cells $cell $fields
        dict set cells $hs $fields
    }
    return [dict create name compare cells $cells folder [file join $root build compare]]
}

# Return one arc job for every corner, cell, input and side state
proc ::compare::jobs {library corners} {
    variable slew
    variable loads
    set jobs {}
    foreach corner $corners {
        dict for {cell fields} [dict get $library cells] {
            set base [dict create kind arc cell $cell ports [dict get $fields ports] inputs [dict get $fields inputs] \
                corner_name [dict get $corner name] process [dict get $corner process] \
                vdd [dict get $corner vdd] temp [dict get $corner temp] \
                netlist [::char::netlist $library $cell] slews [list $slew] loads $loads]
            foreach {output function} [dict get $fields outputs] {
                foreach input [dict get $fields inputs] {
                    foreach state [::char::arcs [dict get $fields inputs] $function $input] {
                        lassign $state side sense
                        lappend jobs [dict replace $base output $output input $input side $side sense $sense \
                            key [list arc [dict get $corner name] $cell $output $input $side]]
                    }
                }
            }
        }
    }
    return $jobs
}

# Return one run of the flip-flop bench of benches/arcs.tcl for every corner and cell of each flip-flop pair
# The hs cell takes the project's deck with its own name, since its schematic has the same port order.
proc ::compare::ff_jobs {corners} {
    variable root
    variable pairs
    set jobs {}
    foreach {cell hs} $pairs {
        if {![dict exists $::pusheet::cells $cell ff]} {
            continue
        }
        set path [file join $root build compare arcs_$cell.sp]
        file mkdir [file dirname $path]
        ::pusheet::arcs::ff_deck $cell $path
        set body [split [read_text $path] \n]
        foreach corner $corners {
            foreach name [list $cell $hs] {
                set text [lmap line [lrange $body 1 end] {regsub " $cell$" $line " $name"}]
                set text [lreplace $text [lsearch -exact $text ".endc"] [lsearch -exact $text ".endc"] {echo "done"} .endc]
                set lines [list "* $name flip-flop bench at [dict get $corner name]" {*}[::pusheet::models [dict get $corner process]] \
                    ".temp [dict get $corner temp]" ".param vdd=[dict get $corner vdd]" ".include \"[::char::netlist {} $name]\"" {*}$text]
                lappend jobs [dict create kind deck cell $name corner_name [dict get $corner name] deck [join $lines \n] \
                    key [list ff [dict get $corner name] $name]]
            }
        }
    }
    return $jobs
}

# Return the figures that a flip-flop bench printed, each as name = number
proc ::compare::ff_figures {log cell} {
    set names {clk_q_5f_ps clk_q_10f_ps setup_clk_q_5f_ps setup_clk_q_10f_ps setup_ps hold_ps energy_still_fj
        energy_toggle_fj clk_capacitance_ff d_capacitance_ff}
    set figures {}
    foreach name $names {
        if {![regexp -line "^$name = (\\S+)\$" $log -> value] || ![string is double -strict $value]} {
            error "compare: the flip-flop bench of $cell printed no $name"
        }
        dict set figures $name $value
    }
    return $figures
}

# Return the report's lines on each flip-flop pair
proc ::compare::ff_report {logs corners} {
    variable pairs
    set lines {}
    set rows {}
    foreach {cell hs} $pairs {
        if {![dict exists $::pusheet::cells $cell ff]} {
            continue
        }
        foreach corner [lmap corner $corners {dict get $corner name}] {
            set own [ff_figures [dict get $logs [list ff $corner $cell]] $cell]
            set other [ff_figures [dict get $logs [list ff $corner $hs]] $hs]
            foreach {name label} {clk_q_5f_ps "CLK to Q at 5 fF, ps" clk_q_10f_ps "CLK to Q at 10 fF, ps"
                setup_ps "setup at 5 fF, ps" setup_clk_q_5f_ps "setup plus CLK to Q at 5 fF, ps"
                setup_clk_q_10f_ps "setup plus CLK to Q at 10 fF, ps" hold_ps "hold at 5 fF, ps"
                clk_capacitance_ff "CLK capacitance, fF" d_capacitance_ff "D capacitance, fF"
                energy_still_fj "energy per clock edge, D still, fJ" energy_toggle_fj "energy per clock edge, D toggling, fJ"} {
                set a [dict get $own $name]
                set b [dict get $other $name]
                set quotient ""
                if {$a > 0 && $b > 0} {
                    set quotient [format %.2f [ratio $a $b]]
                }
                lappend rows [list $corner $cell $label [format %.2f $a] [format %.2f $b] $quotient]
            }
        }
    }
    if {[llength $rows]} {
        lappend lines "Flip-flops, from benches/arcs.tcl's flip-flop bench run on both cells" \
            "Setup and hold are where CLK to Q has grown by 10%, the worse of D rising and falling; setup plus CLK to Q is the worse" \
            "edge's sum. Energy is per clock edge over two periods of 5 ns, less leakage and the load's C·VDD², at 5 fF."
        lappend lines {*}[table {corner cell figure pusheet hs ratio} $rows] ""
    }
    return $lines
}

# Return a cell's arcs at a corner from the runs' logs
# Each arc is keyed by output, input, side state and output edge, and holds a delay and an internal energy for each load.
proc ::compare::arcs {jobs logs corner cell} {
    set arcs {}
    foreach job $jobs {
        if {[dict get $job corner_name] ne $corner || [dict get $job cell] ne $cell} {
            continue
        }
        set key [dict get $job key]
        if {![dict exists $logs $key]} {
            error "compare: no run of [lrange $key 1 end]"
        }
        set points [::char::read_arc $job [dict get $logs $key]]
        foreach edge {rise fall} {
            set delays {}
            set energies {}
            for {set j 0} {$j < [llength [dict get $job loads]]} {incr j} {
                lappend delays [dict get $points 0,$j cell_$edge]
                lappend energies [dict get $points 0,$j ${edge}_power]
            }
            set name [list [dict get $job output] [dict get $job input] [dict get $job side] $edge]
            dict set arcs $name [dict create delays $delays energies $energies]
        }
    }
    return $arcs
}

# Return each input's capacitance in pF, at the smaller load, averaged over its side states and both input edges
proc ::compare::capacitances {jobs logs corner cell} {
    set sums {}
    foreach job $jobs {
        if {[dict get $job corner_name] ne $corner || [dict get $job cell] ne $cell} {
            continue
        }
        set points [::char::read_arc $job [dict get $logs [dict get $job key]]]
        set point [dict get $points 0,0]
        set charge [expr {([dict get $point rise_capacitance] + [dict get $point fall_capacitance]) / 2}]
        dict lappend sums [dict get $job input] $charge
    }
    return [dict map {input values} $sums {expr {[::tcl::mathop::+ {*}$values] / [llength $values]}}]
}

# Return the arc with the greatest delay at a load, and that delay
proc ::compare::worst {arcs load} {
    set found {}
    set greatest {}
    dict for {name fields} $arcs {
        set delay [lindex [dict get $fields delays] $load]
        if {![string is double -strict $delay]} {
            error "compare: no delay for [label $name]"
        }
        if {$greatest eq "" || $delay > $greatest} {
            set found $name
            set greatest $delay
        }
    }
    if {$greatest eq ""} {
        error "compare: no arc"
    }
    return [list $found $greatest]
}

# Return a over b, both of which must be positive numbers
proc ::compare::ratio {a b} {
    foreach value [list $a $b] {
        if {![string is double -strict $value] || $value <= 0} {
            error "compare: no ratio of '$a' to '$b'"
        }
    }
    return [expr {double($a) / $b}]
}

# Return the arc of a cell with the greatest ratio to the same arc of the reference, and that ratio
proc ::compare::largest_ratio {arcs reference load} {
    set found {}
    set greatest {}
    dict for {name fields} $arcs {
        if {![dict exists $reference $name]} {
            error "compare: the reference has no arc [label $name]"
        }
        set value [ratio [lindex [dict get $fields delays] $load] [lindex [dict get $reference $name delays] $load]]
        if {$greatest eq "" || $value > $greatest} {
            set found $name
            set greatest $value
        }
    }
    if {$greatest eq ""} {
        error "compare: no arc"
    }
    return [list $found $greatest]
}

# Return the energy per output transition at a load, averaged over every arc, side state and edge
proc ::compare::energy {arcs load} {
    set values [lmap fields [dict values $arcs] {lindex [dict get $fields energies] $load}]
    if {![llength $values]} {
        error "compare: no arc"
    }
    foreach value $values {
        if {![string is double -strict $value]} {
            error "compare: garbled energy '$value'"
        }
    }
    return [expr {[::tcl::mathop::+ {*}$values] / [llength $values]}]
}

# Write an arc's name
proc ::compare::label {name} {
    lassign $name output input side edge
    set text "$input to $output $edge"
    if {[dict size $side]} {
        append text " with [::char::side_label $side]"
    }
    return $text
}

# Return a cell's area in um², from the template or from the hs LEF
proc ::compare::area {cell} {
    variable lef_text
    if {[dict exists $::pusheet::cells $cell]} {
        return [expr {[::pusheet::cell $cell sites] * [::pusheet::tval site_width] * [::pusheet::tval row_height]}]
    }
    if {![info exists lef_text]} {
        set lef_text [read_text [platform lef sky130_fd_sc_hs_merged.lef]]
    }
    set pattern "\\nMACRO $cell\\n.*?\\n\\s*SIZE\\s+(\\S+)\\s+BY\\s+(\\S+)\\s*;.*?\\nEND $cell\\M"
    if {![regexp $pattern $lef_text -> width height]} {
        error "compare: no SIZE of $cell in the hs LEF"
    }
    return [expr {$width * $height}]
}

# Return one cell's group in the hs typical Liberty
proc ::compare::liberty_cell {cell} {
    variable liberty_text
    if {![info exists liberty_text]} {
        set liberty_text [read_text [platform lib sky130_fd_sc_hs__tt_025C_1v80.lib]]
    }
    set begin [string first "cell (\"$cell\")" $liberty_text]
    if {$begin < 0} {
        error "compare: no cell $cell in the hs Liberty"
    }
    set end [string first "\n    cell (" $liberty_text [expr {$begin + 1}]]
    return [string range $liberty_text $begin [expr {$end < 0 ? "end" : $end}]]
}

# Return an attribute of a cell, or of one of its pins, in the hs typical Liberty
proc ::compare::liberty_value {cell pin attribute} {
    set group [liberty_cell $cell]
    set start 0
    if {$pin ne ""} {
        set start [string first "pin (\"$pin\")" $group]
        if {$start < 0} {
            error "compare: no pin $pin of $cell in the hs Liberty"
        }
    }
    if {![regexp -start $start "\\n\\s*$attribute\\s*:\\s*(\[^;\\s\]+)\\s*;" $group -> value]
            || ![string is double -strict $value]} {
        error "compare: no $attribute of $cell $pin in the hs Liberty"
    }
    return $value
}

# Return the commit of the working tree, marked when it holds changes other than the report
proc ::compare::commit {} {
    variable root
    if {[catch {exec git -C $root rev-parse --short HEAD} commit]} {
        error "compare: no git commit in $root"
    }
    set changes [exec git -C $root status --porcelain --untracked-files=no]
    set changes [lsearch -all -inline -not -glob [split $changes \n] "*reports/compare_hs.txt"]
    if {[llength $changes]} {
        append commit " with uncommitted changes"
    }
    return $commit
}

# Format a table of rows under a header, with columns as wide as their widest entry
proc ::compare::table {header rows} {
    set widths [lmap word $header {string length $word}]
    foreach row $rows {
        set k 0
        foreach word $row {
            lset widths $k [expr {max([lindex $widths $k], [string length $word])}]
            incr k
        }
    }
    set lines {}
    foreach row [list $header {*}$rows] {
        set words {}
        foreach word $row width $widths {
            lappend words [format "%-*s" $width $word]
        }
        lappend lines [string trimright [join $words "  "]]
    }
    return $lines
}

# Return the figures of every pair at every corner and load, and the report's tables
proc ::compare::study {jobs logs corners} {
    variable pairs
    variable loads
    set figures {}
    foreach corner [lmap corner $corners {dict get $corner name}] {
        foreach {cell hs} $pairs {
            if {![llength [::pusheet::cell $cell inputs]] || [dict exists $::pusheet::cells $cell ff]} {
                continue
            }
            set own [arcs $jobs $logs $corner $cell]
            set other [arcs $jobs $logs $corner $hs]
            dict set figures $corner $cell capacitance [capacitances $jobs $logs $corner $cell]
            dict set figures $corner $hs capacitance [capacitances $jobs $logs $corner $hs]
            for {set j 0} {$j < [llength $loads]} {incr j} {
                lassign [worst $own $j] own_arc own_delay
                lassign [worst $other $j] other_arc other_delay
                lassign [largest_ratio $own $other $j] ratio_arc arc_ratio
                dict set figures $corner $cell $j [dict create \
                    arcs $own worst_arc $own_arc worst $own_delay energy [energy $own $j] \
                    ratio_arc $ratio_arc arc_ratio $arc_ratio]
                dict set figures $corner $hs $j [dict create \
                    arcs $other worst_arc $other_arc worst $other_delay energy [energy $other $j]]
            }
        }
    }
    return $figures
}

# Judge an area in um² from the LEF against the Liberty's, which agree to the last digit that Liberty gives
proc ::compare::area_reading {cell drawn listed} {
    set agrees [expr {abs($drawn - $listed) <= 1e-6}]
    set text [format "area: %s is %.4f um² in the hs LEF and %.4f um² in the hs Liberty: %s" \
        $cell $drawn $listed [expr {$agrees ? "agrees" : "differs"}]]
    return [list $agrees $text]
}

# Judge a worst delay in ps against the review's
proc ::compare::delay_reading {cell corner load delay expected within} {
    set agrees [expr {abs($delay - $expected) <= $within}]
    set text [format "delay: %s worst delay at %s, %g fF is %.1f ps against the review's %.1f ps, within %.1f ps: %s" \
        $cell $corner [expr {$load * 1e3}] $delay $expected $within [expr {$agrees ? "agrees" : "differs"}]]
    return [list $agrees $text]
}

# Judge a measured input capacitance in pF against the Liberty's
proc ::compare::capacitance_reading {cell pin corner measured listed within} {
    set share [expr {[ratio $measured $listed] - 1}]
    set agrees [expr {abs($share) <= $within}]
    set text [format "capacitance: %s %s at %s is %.3f fF against the hs Liberty's %.3f fF, %+.1f%% within %g%%: %s" \
        $cell $pin $corner [expr {$measured * 1e15}] [expr {$listed * 1e15}] [expr {$share * 100}] \
        [expr {$within * 100}] [expr {$agrees ? "agrees" : "differs"}]]
    return [list $agrees $text]
}

# Judge the growth of a rising output's supply energy between two loads in pF against the added load's C·VDD²
# The internal energies are those of the report, so the load's share is added back first.
proc ::compare::energy_reading {cell corner vdd loads internals within} {
    lassign $loads small large
    lassign $internals internal_small internal_large
    set supply_small [expr {$internal_small + $small * 1e-12 * $vdd * $vdd}]
    set supply_large [expr {$internal_large + $large * 1e-12 * $vdd * $vdd}]
    set growth [expr {$supply_large - $supply_small}]
    set expected [expr {($large - $small) * 1e-12 * $vdd * $vdd}]
    set share [expr {[ratio $growth $expected] - 1}]
    set agrees [expr {abs($share) <= $within}]
    set text [format "energy: %s supply energy of a rising output at %s grows by %.2f fJ from %g to %g fF against C·VDD² = %.2f fJ, %+.1f%% within %g%%: %s" \
        $cell $corner [expr {$growth * 1e15}] [expr {$small * 1e3}] [expr {$large * 1e3}] [expr {$expected * 1e15}] \
        [expr {$share * 100}] [expr {$within * 100}] [expr {$agrees ? "agrees" : "differs"}]]
    return [list $agrees $text]
}

# Return the second readings, each as whether it agrees and a line of text
proc ::compare::second_readings {figures corners} {
    variable pairs
    variable loads
    variable review_corner
    variable review_load
    variable review_delays
    variable review_within
    variable capacitance_within
    variable energy_within
    set readings {}

    # Delay of both inverters against the review
    set j [lsearch -real $loads $review_load]
    if {$j < 0} {
        error "compare: the review's load of $review_load pF is not one of the bench's"
    }
    dict for {cell expected} $review_delays {
        set delay [expr {[dict get $figures $review_corner $cell $j worst] * 1e12}]
        lappend readings [delay_reading $cell $review_corner $review_load $delay $expected $review_within]
    }

    # Input capacitance of hs inv_1 against its Liberty
    set cell sky130_fd_sc_hs__inv_1
    set measured [dict get $figures tt_025C_1v80 $cell capacitance A]
    set listed [expr {[liberty_value $cell A capacitance] * 1e-12}]
    lappend readings [capacitance_reading $cell A tt_025C_1v80 $measured $listed $capacitance_within]

    # Area of each hs cell, from its LEF, against its Liberty
    foreach {cell hs} $pairs {
        lappend readings [area_reading $hs [area $hs] [liberty_value $hs "" area]]
    }

    # Supply energy of both inverters between the two loads
    foreach corner $corners {
        set name [dict get $corner name]
        foreach cell {inv_1 sky130_fd_sc_hs__inv_1} {
            set internals [dict get $figures $name $cell 0 arcs [list Y A {} rise] energies]
            lappend readings [energy_reading $cell $name [dict get $corner vdd] $loads $internals $energy_within]
        }
    }
    return $readings
}

# Write the report
proc ::compare::report {figures readings corners commit netlists flip_flops} {
    variable pairs
    variable loads
    variable slew
    set corner_names [lmap corner $corners {dict get $corner name}]
    set lines [list "# Generated by char/compare.tcl (make compare-cells) at commit $commit" \
        "pusheet row cells beside sky130_fd_sc_hs" ""]
    lappend lines \
        "Each cell and its hs counterpart are the netlists that signoff extract wrote from their GDS, C only." \
        "The input is one straight ramp of [format %g [expr {$slew * 1e3}]] ps from 20% to 80% of VDD, the loads are\
[join [lmap load $loads {format %g [expr {$load * 1e3}]}] " and "] fF, and delays are taken from 50% to 50%." \
        "Energy is the supply charge times VDD, less leakage and less the load's C·VDD² where the supply charges the load." \
        "Every arc and side state of char/characterise.tcl is simulated at [join $corner_names " and "]." \
        "The hs schematics are derived from the reference's layout, from a plain Magic extraction of the hs GDS," \
        "and never from the project's cells." ""

    # Summary
    foreach corner $corner_names {
        for {set j 0} {$j < [llength $loads]} {incr j} {
            lappend lines "Summary at $corner, [format %g [expr {[lindex $loads $j] * 1e3}]] fF"
            set rows {}
            foreach {cell hs} $pairs {
                if {![dict exists $figures $corner $cell $j]} {
                    continue
                }
                set own [dict get $figures $corner $cell $j]
                set other [dict get $figures $corner $hs $j]
                set arc [dict get $own ratio_arc]
                set own_arc [lindex [dict get $own arcs $arc delays] $j]
                set other_arc [lindex [dict get $other arcs $arc delays] $j]
                lappend rows [list $cell [string map {sky130_fd_sc_hs__ ""} $hs] \
                    [format %.2f [ratio [area $cell] [area $hs]]] \
                    [format "%.1f against %.1f" [expr {[dict get $own worst] * 1e12}] [expr {[dict get $other worst] * 1e12}]] \
                    [format %.2f [ratio [dict get $own worst] [dict get $other worst]]] \
                    [format "%s, %.2f (%.1f against %.1f)" [label $arc] [dict get $own arc_ratio] \
                        [expr {$own_arc * 1e12}] [expr {$other_arc * 1e12}]] \
                    [format %.2f [ratio [dict get $own energy] [dict get $other energy]]]]
            }
            lappend lines {*}[table {cell hs "area ratio" "worst delay, ps" ratio "largest arc ratio to hs" "energy ratio"} $rows] ""
        }
    }

    # Every arc
    lappend lines "Delay of every arc, ps"
    set rows {}
    foreach corner $corner_names {
        foreach {cell hs} $pairs {
            if {![dict exists $figures $corner $cell 0]} {
                continue
            }
            dict for {arc fields} [dict get $figures $corner $cell 0 arcs] {
                set row [list $corner $cell [label $arc]]
                for {set j 0} {$j < [llength $loads]} {incr j} {
                    set own [lindex [dict get $fields delays] $j]
                    set other [lindex [dict get $figures $corner $hs 0 arcs $arc delays] $j]
                    lappend row [format %.1f [expr {$own * 1e12}]] [format %.1f [expr {$other * 1e12}]] \
                        [format %.2f [ratio $own $other]]
                }
                lappend rows $row
            }
        }
    }
    set header {corner cell arc}
    foreach load $loads {
        set load [format %g [expr {$load * 1e3}]]
        lappend header "$load fF" "hs $load fF" ratio
    }
    lappend lines {*}[table $header $rows] ""

    # Energy
    lappend lines "Energy per transition, fJ, averaged over every arc, side state and output edge"
    set rows {}
    foreach corner $corner_names {
        foreach {cell hs} $pairs {
            if {![dict exists $figures $corner $cell 0]} {
                continue
            }
            set row [list $corner $cell]
            for {set j 0} {$j < [llength $loads]} {incr j} {
                set own [dict get $figures $corner $cell $j energy]
                set other [dict get $figures $corner $hs $j energy]
                lappend row [format %.2f [expr {$own * 1e15}]] [format %.2f [expr {$other * 1e15}]] \
                    [format %.2f [ratio $own $other]]
            }
            lappend rows $row
        }
    }
    set header {corner cell}
    foreach load $loads {
        set load [format %g [expr {$load * 1e3}]]
        lappend header "$load fF" "hs $load fF" ratio
    }
    lappend lines {*}[table $header $rows] ""

    # Input capacitance
    lappend lines "Input capacitance, fF, at [format %g [expr {[lindex $loads 0] * 1e3}]] fF, averaged over the side states and both input edges" \
        "The last column is the pin capacitance of the hs typical Liberty. Only hs inv_1's is a second reading."
    set rows {}
    foreach corner $corner_names {
        foreach {cell hs} $pairs {
            if {![dict exists $figures $corner $cell capacitance]} {
                continue
            }
            dict for {pin own} [dict get $figures $corner $cell capacitance] {
                set other [dict get $figures $corner $hs capacitance $pin]
                set listed ""
                if {$corner eq "tt_025C_1v80"} {
                    set listed [format %.2f [expr {[liberty_value $hs $pin capacitance] * 1e3}]]
                }
                lappend rows [list $corner $cell $pin [format %.2f [expr {$own * 1e15}]] \
                    [format %.2f [expr {$other * 1e15}]] [format %.2f [ratio $own $other]] $listed]
            }
        }
    }
    lappend lines {*}[table {corner cell pin pusheet hs ratio "hs Liberty"} $rows] ""

    lappend lines {*}$flip_flops

    # Area and netlists
    lappend lines "Area and extracted netlists" \
        "signoff extract signoff/compare_hs.toml wrote each hs netlist only after netgen matched it to its schematic."
    set rows {}
    foreach {cell hs} $pairs {
        set kinds [lmap {model count} [dict get $netlists $hs] {format "%d %s" $count $model}]
        lappend rows [list $cell [format %.4f [area $cell]] $hs [format %.4f [area $hs]] \
            [format %.2f [ratio [area $cell] [area $hs]]] [join $kinds ", "]]
    }
    lappend lines {*}[table {cell "area, um²" hs "hs area, um²" ratio "hs devices"} $rows]
    foreach {cell hs} $pairs {
        if {![llength [::pusheet::cell $cell inputs]]} {
            lappend lines "$cell has no input, so it has no arc, capacitance or energy."
        }
    }
    lappend lines ""

    # Second readings
    lappend lines "Second readings"
    foreach reading $readings {
        lappend lines [lindex $reading 1]
    }
    return [join $lines \n]
}

# Return the block section of a report, which make compare-block writes after the cell study, or nothing
proc ::compare::block_section {path} {
    if {![file isfile $path]} {
        return ""
    }
    set text [read_text $path]
    set at [string first "\n# Generated by block/compare.tcl" $text]
    if {$at < 0} {
        return ""
    }
    return [string range $text $at+1 end]
}

# Run the study
proc ::compare::main {argv} {
    variable root
    variable pairs
    set workers ""
    set output [file join $root reports compare_hs.txt]
    while {[llength $argv]} {
        set argv [lassign $argv word]
        switch -- $word {
            -schematics {
                write_schematics
                return
            }
            -jobs { set argv [lassign $argv workers] }
            -output { set argv [lassign $argv output] }
            default { error "usage: tclsh char/compare.tcl \[-schematics\] \[-jobs N\] \[-output FILE\]" }
        }
    }
    if {$workers eq ""} {
        set workers [exec nproc]
    }
    if {![string is integer -strict $workers] || $workers < 1} {
        error "compare: -jobs must be a positive count"
    }
    if {[auto_execok ngspice] eq ""} {
        error "compare: ngspice is not installed"
    }
    platform lef sky130_fd_sc_hs_merged.lef
    platform lib sky130_fd_sc_hs__tt_025C_1v80.lib

    # Count the devices of each hs netlist
    set netlists {}
    foreach {cell hs} $pairs {
        set extracted [read_text [::char::netlist {} $hs]]
        set drawn [read_text [file join $root build compare schematic $hs.spice]]
        dict set netlists $hs [same_devices $hs $extracted $drawn]
    }

    # Simulate
    set corners [::pusheet::corners [file join $root signoff pusheet.limits.toml]]
    set library [library]
    set jobs [jobs $library $corners]
    set ff_jobs [ff_jobs $corners]
    puts "compare: [expr {[llength $pairs] / 2}] pairs at [llength $corners] corners, [expr {[llength $jobs] + [llength $ff_jobs]}] runs on $workers workers"
    set begun [clock milliseconds]
    set logs [::char::run $library [concat $jobs $ff_jobs] $workers]

    # Write the report, and fail where a second reading differs
    set figures [study $jobs $logs $corners]
    set readings [second_readings $figures $corners]
    foreach reading $readings {
        puts "compare: [lindex $reading 1]"
    }
    set text [report $figures $readings $corners [commit] $netlists [ff_report $logs $corners]]
    set draft [file join $root build compare compare_hs.txt]
    set handle [open $draft w]
    puts $handle $text
    close $handle
    set differ [llength [lsearch -all -index 0 $readings 0]]
    if {$differ} {
        error "compare: $differ second readings differ; the report is in build/compare/compare_hs.txt"
    }
    set kept [block_section $output]
    set handle [open $output w]
    puts -nonewline $handle "$text\n"
    if {$kept ne ""} {
        puts -nonewline $handle "\n$kept"
    }
    close $handle
    puts "compare: wrote [string map [list $root/ ""] $output] in [format %.0f [expr {([clock milliseconds] - $begun) / 1000.0}]] s"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::compare::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
