# Reference bias bench

namespace eval ::char::bias {
    variable cell sky130_fd_sc_hd__inv_1
    variable corner_name tt_025C_1v80

    # Grid of the PDK's Magic views in um
    variable grid 0.005
}
source [file join [file dirname [file normalize [info script]]] characterise.tcl]

# Return the text of a file
proc ::char::bias::read_text {path} {
    if {![file isfile $path]} {
        error "bias: no netlist $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Return the lines of a netlist with continuation lines joined
proc ::char::bias::lines {text} {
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

# Return the model and parameters of a MOS line, or nothing for any other line
proc ::char::bias::mos {line} {
    if {![regexp -nocase {^[xm]} $line]} {
        return {}
    }
    set params {}
    set model ""
    foreach word [regexp -all -inline {\S+} $line] {
        if {[regexp {^([^=]+)=(.+)$} $word -> key value]} {
            dict set params [string tolower $key] $value
        } elseif {[string first = $word] >= 0} {
            error "bias: unparsed parameter '$word' in '$line'"
        } else {
            set model $word
        }
    }
    if {![regexp {^sky130_fd_pr__[np]fet_} $model]} {
        return {}
    }
    return [dict replace $params model $model]
}

# Return the diffusion length beyond the gate, which must be the same on both sides of every device
# Magic gives the area and perimeter of each terminal, and a lone rectangle of width w has length as/w and perimeter 2(w + as/w).
# Lengths are compared on the grid of the layout, and a perimeter may be off by one grid step.
proc ::char::bias::extension {text} {
    variable grid
    set lengths {}
    set devices 0
    foreach line [lines $text] {
        set params [mos $line]
        if {![dict size $params]} {
            continue
        }
        incr devices
        foreach key {w as ps ad pd} {
            if {![dict exists $params $key] || ![string is double -strict [dict get $params $key]]} {
                error "bias: no number for $key in '$line'"
            }
        }
        set width [dict get $params w]
        foreach {area perimeter} {as ps ad pd} {
            set length [expr {[dict get $params $area] / $width}]
            if {abs([dict get $params $perimeter] - 2 * ($width + $length)) > $grid} {
                error "bias: the $area region of '$line' is not a rectangle as wide as the gate"
            }
            lappend lengths [expr {round($length / $grid)}]
        }
    }
    if {!$devices} {
        error "bias: no MOS device in the netlist"
    }
    set distinct [lsort -integer -unique $lengths]
    if {[llength $distinct] != 1} {
        error "bias: diffusion lengths differ: [lmap length $distinct {format %.3f [expr {$length * $grid}]}] um"
    }
    return [format %.3f [expr {[lindex $distinct 0] * $grid}]]
}

# Return a netlist with sa and sb set on every MOS device
proc ::char::bias::stress {text length} {
    set lines {}
    set devices 0
    foreach line [lines $text] {
        set params [mos $line]
        if {[dict size $params]} {
            if {[dict exists $params sa] || [dict exists $params sb]} {
                error "bias: '$line' already has sa or sb"
            }
            append line " sa=$length sb=$length"
            incr devices
        }
        lappend lines $line
    }
    if {!$devices} {
        error "bias: no MOS device in the netlist"
    }
    return [join $lines \n]
}

# Return one subcircuit of a netlist, whose ports must be in the given order
proc ::char::bias::subckt {text cell ports} {
    set found {}
    set inside 0
    foreach line [lines $text] {
        if {!$inside && [regexp -nocase "^\\.subckt\\s+[string map {. \\.} $cell]\\s" $line]} {
            set header [lrange [regexp -all -inline {\S+} $line] 2 end]
            if {$header ne $ports} {
                error "bias: subcircuit $cell has ports $header, not $ports"
            }
            set inside 1
        }
        if {$inside} {
            lappend found $line
            if {[regexp -nocase {^\.ends\M} $line]} {
                return [join $found \n]
            }
        }
    }
    if {$inside} {
        error "bias: subcircuit $cell has no .ends"
    }
    error "bias: no subcircuit $cell in the netlist"
}

# Return the input transition, load and value at row i and column j of a table in a Liberty group
proc ::char::bias::table_entry {group field i j} {
    if {![regexp -indices "\\m$field \\(" $group span]} {
        error "bias: no $field table"
    }
    if {![regexp -start [lindex $span 0] \
            {\A\w+ \([^)]*\)\s*\{\s*index_1\("([^"]+)"\);\s*index_2\("([^"]+)"\);\s*values\(([^;]+)\);} \
            $group -> slews loads values]} {
        error "bias: garbled $field table"
    }
    set slews [split [string map {" " ""} $slews] ,]
    set loads [split [string map {" " ""} $loads] ,]
    set rows [lmap row [regexp -all -inline {"[^"]*"} $values] {split [string map {\" "" " " ""} $row] ,}]
    if {[llength $rows] != [llength $slews]} {
        error "bias: $field has [llength $rows] rows for [llength $slews] input transitions"
    }
    foreach row $rows {
        if {[llength $row] != [llength $loads]} {
            error "bias: a row of $field has [llength $row] values for [llength $loads] loads"
        }
        foreach value [concat $row $slews $loads] {
            if {![string is double -strict $value]} {
                error "bias: garbled value '$value' in $field"
            }
        }
    }
    set slew [lindex $slews $i]
    set load [lindex $loads $j]
    if {$slew eq "" || $load eq ""} {
        error "bias: no entry $i, $j in $field"
    }
    return [list $slew $load [lindex $rows $i $j]]
}

# Return the netlists to compare by name: the extracted one and the PDK's, each without and with sa and sb
proc ::char::bias::netlists {extracted prelayout cell ports} {
    set extracted [subckt $extracted $cell $ports]
    set prelayout [subckt $prelayout $cell $ports]
    set length [extension $extracted]
    return [dict create length $length netlists [dict create \
        extracted $extracted extracted_stress [stress $extracted $length] \
        prelayout $prelayout prelayout_stress [stress $prelayout $length]]]
}

# Write the deck that takes the on current of the pull-up and of the pull-down, the output held at the far rail
proc ::char::bias::current_deck {cell ports input output vdd} {
    set lines [list "* $cell on currents" "Vpwr vpwr 0 {vdd}" "Vin [::pusheet::node $input] 0 0" \
        "Vout [::pusheet::node $output] 0 0" "Xdut [lmap port $ports {::pusheet::node $port}] $cell" ""]
    lappend lines ".control" "op" "let up = i(vout)" {echo "current up $&up"} "destroy all"
    lappend lines "alter vin = $vdd" "alter vout = $vdd" "op" "let down = -i(vout)" {echo "current down $&down"}
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# Read the on currents that a run printed
proc ::char::bias::read_currents {log} {
    set currents {}
    foreach {line edge value} [regexp -all -inline -line {^current (up|down) (.*)$} $log] {
        if {![string is double -strict $value] || $value <= 0} {
            error "bias: garbled current line '$line'"
        }
        dict set currents $edge $value
    }
    if {[dict size $currents] != 2} {
        error "bias: the run printed [dict size $currents] of 2 on currents"
    }
    return $currents
}

# Simulate the cell at the PDK's fastest input and largest load with each netlist
proc ::char::bias::main {argv} {
    variable cell
    variable corner_name
    global env
    if {[llength $argv]} {
        error "usage: tclsh char/bias.tcl"
    }
    if {[auto_execok ngspice] eq ""} {
        error "bias: ngspice is not installed"
    }

    # Find the corner and the arc
    set library [::char::library kitref]
    set corner {}
    foreach entry [dict get $library corners] {
        if {[dict get $entry name] eq $corner_name} {
            set corner $entry
        }
    }
    if {$corner eq ""} {
        error "bias: no corner $corner_name in the reference"
    }
    set fields [dict get $library cells $cell]
    lassign [dict get $fields outputs] output function
    set input [lindex [dict get $fields inputs] 0]
    lassign [lindex [::char::arcs [dict get $fields inputs] $function $input] 0] side sense

    # Read the PDK's table at its first input transition and last load
    set group [::char::kit_cell $cell $corner_name]
    lassign [table_entry $group cell_rise 0 end] slew load table_rise
    lassign [table_entry $group cell_fall 0 end] fall_slew fall_load table_fall
    if {$fall_slew != $slew || $fall_load != $load} {
        error "bias: the cell_rise and cell_fall tables of $cell have different indices"
    }
    puts "bias: $cell at $corner_name, input transition $slew ns, load $load pF"

    # Write the netlists
    set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
    set pdk [expr {[info exists env(PDK)] ? $env(PDK) : "sky130A"}]
    set prelayout_path [file join $pdk_root $pdk libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    set found [netlists [read_text [::char::netlist $library $cell]] [read_text $prelayout_path] $cell \
        [dict get $fields ports]]
    set length [dict get $found length]
    puts "bias: diffusion length $length um on both sides of every device of the extracted netlist"
    set folder [file join $::char::root build bias]
    file mkdir $folder
    set paths {}
    dict for {name text} [dict get $found netlists] {
        set path [file join $folder $name.spice]
        set handle [open $path w]
        puts $handle "* $cell, $name netlist, written by char/bias.tcl\n$text"
        close $handle
        dict set paths $name $path
    }

    # Simulate each netlist with the characteriser's own deck
    set delays {}
    dict for {name path} $paths {
        set job [dict create kind arc cell $cell ports [dict get $fields ports] inputs [dict get $fields inputs] \
            corner_name $corner_name process [dict get $corner process] vdd [dict get $corner vdd] \
            temp [dict get $corner temp] netlist $path output $output input $input side $side sense $sense \
            slews [list $slew] loads [list $load] key $name]
        dict set library folder [file join $folder $name]
        set logs [::char::run $library [list $job] 1]
        set point [dict get [::char::read_arc $job [dict get $logs $name]] 0,0]
        dict set delays $name [list [expr {[dict get $point cell_rise] * 1e12}] [expr {[dict get $point cell_fall] * 1e12}]]
    }

    # Take the on currents with scripts/sim.tcl, whose corner must be the reference's
    set sim_corner {}
    foreach entry [::pusheet::corners [file join $::char::root signoff pusheet.limits.toml]] {
        if {[dict get $entry name] eq $corner_name} {
            set sim_corner $entry
        }
    }
    foreach key {process vdd temp} {
        if {$sim_corner eq "" || [dict get $sim_corner $key] ne [dict get $corner $key]} {
            error "bias: scripts/sim.tcl has no corner $corner_name equal to the reference's"
        }
    }
    set deck [file join $folder currents.sp]
    set handle [open $deck w]
    puts $handle [current_deck $cell [dict get $fields ports] $input $output [dict get $corner vdd]]
    close $handle
    set currents {}
    dict for {name path} $paths {
        set command [list [info nameofexecutable] [file join $::char::root scripts sim.tcl] -corner $corner_name \
            -netlist $path $deck]
        if {[catch {exec {*}$command 2>@1} log]} {
            error "bias: the on currents of the $name netlist did not run:\n$log"
        }
        dict set currents $name [read_currents $log]
        puts "bias: on currents of the $name netlist"
    }

    # Print the delays beside the PDK's table
    set table_rise [expr {$table_rise * 1000}]
    set table_fall [expr {$table_fall * 1000}]
    puts [format "%-18s %10s %10s %10s %10s %10s %10s" netlist "rise (ps)" "fall (ps)" "PDK rise" "PDK fall" \
        "rise error" "fall error"]
    dict for {name pair} $delays {
        lassign $pair rise fall
        puts [format "%-18s %10.1f %10.1f %10.1f %10.1f %+9.1f%% %+9.1f%%" $name $rise $fall $table_rise $table_fall \
            [expr {100 * ($rise / $table_rise - 1)}] [expr {100 * ($fall / $table_fall - 1)}]]
    }

    # Estimate each delay as the load's charge to the midpoint over the on current
    puts [format "%-18s %10s %10s %10s %10s %10s %10s" netlist "up (uA)" "down (uA)" "CV/2I rise" "CV/2I fall" \
        "rise over" "fall over"]
    set charge [expr {$load * 1e-12 * [dict get $corner vdd] / 2}]
    dict for {name pair} $currents {
        set rise [expr {$charge / [dict get $pair up] * 1e12}]
        set fall [expr {$charge / [dict get $pair down] * 1e12}]
        lassign [dict get $delays $name] simulated_rise simulated_fall
        puts [format "%-18s %10.1f %10.1f %10.1f %10.1f %+9.1f%% %+9.1f%%" $name [expr {[dict get $pair up] * 1e6}] \
            [expr {[dict get $pair down] * 1e6}] $rise $fall \
            [expr {100 * ($simulated_rise / $rise - 1)}] [expr {100 * ($simulated_fall / $fall - 1)}]]
    }

    # Compare the PDK's netlist with the extracted one
    foreach {label from to} {"without sa and sb" extracted prelayout "with sa and sb" extracted_stress prelayout_stress} {
        lassign [dict get $delays $from] from_rise from_fall
        lassign [dict get $delays $to] to_rise to_fall
        puts [format "bias: pre-layout against extracted %s, rise %+.2f%%, fall %+.2f%%" $label \
            [expr {100 * ($to_rise / $from_rise - 1)}] [expr {100 * ($to_fall / $from_fall - 1)}]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::char::bias::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
