# Reference bias bench

namespace eval ::char::bias {
    variable cell sky130_fd_sc_hd__inv_1
    variable corner_name tt_025C_1v80
    variable workers 3

    # Temperatures in C and supplies in V tried at every corner, beside the corner's own
    variable temperatures {-40 25 100}
    variable supplies {1.60 1.80 1.95}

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

# Read the arguments
proc ::char::bias::options {argv} {
    variable corner_name
    variable workers
    set options [dict create corner $corner_name jobs $workers]
    while {[llength $argv]} {
        set argv [lassign $argv word]
        if {$word ni {-corner -jobs} || ![llength $argv]} {
            error "usage: tclsh char/bias.tcl \[-corner NAME\] \[-jobs N\]"
        }
        set argv [lassign $argv value]
        dict set options [string range $word 1 end] $value
    }
    if {![string is integer -strict [dict get $options jobs]] || [dict get $options jobs] < 1} {
        error "bias: -jobs must be a positive count, not '[dict get $options jobs]'"
    }
    return $options
}

# Return the corner of the reference by name
proc ::char::bias::find_corner {corners name} {
    foreach corner $corners {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    error "bias: no corner $name in signoff/kitref.toml, only [lmap corner $corners {dict get $corner name}]"
}

# Return the sections of a model library, each with its FET parameter set and whether it draws random numbers
# The combined library names the set in parameters_fet_NAME.spice and the discrete one in corners/NAME.spice.
proc ::char::bias::sections {text} {
    set sections {}
    set name ""
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.lib\s+(\S+)\s*$} $line -> word]} {
            if {$name ne ""} {
                error "bias: section $word opens inside section $name"
            }
            if {[dict exists $sections $word]} {
                error "bias: section $word appears twice"
            }
            set name $word
            set fields [dict create fet "" random 0]
        } elseif {$name eq ""} {
            continue
        } elseif {[regexp -nocase {^\.endl\M} $line]} {
            if {[dict get $fields fet] eq "" && ![dict get $fields random]} {
                error "bias: section $name names no FET parameter set"
            }
            dict set sections $name $fields
            set name ""
        } elseif {[regexp -nocase {^\.include\s+"?\S*(?:parameters_fet_|corners/)(\w+)\.spice"?\s*$} $line -> fet]} {
            if {[dict get $fields fet] ni [list "" $fet]} {
                error "bias: section $name names the FET parameter sets [dict get $fields fet] and $fet"
            }
            dict set fields fet $fet
        } elseif {[regexp -nocase {^\.param\s+mc_(?:mm|pr)_switch\s*=\s*(\S+)} $line -> value]} {
            if {![string is double -strict $value]} {
                error "bias: garbled switch in section $name: '$line'"
            }
            if {$value != 0} {
                dict set fields random 1
            }
        }
    }
    if {$name ne ""} {
        error "bias: section $name has no .endl"
    }
    if {![dict size $sections]} {
        error "bias: no section in the model library"
    }
    return $sections
}

# Split the sections into those to simulate, one for each FET parameter set, and those left out with the reason
# A set is simulated under the section of its own name where there is one, so tt stands for ll, hh, hl and lh.
proc ::char::bias::choose_sections {sections} {
    set chosen {}
    set skipped {}
    dict for {name fields} $sections {
        set fet [dict get $fields fet]
        if {[dict get $fields random]} {
            dict set skipped $name "draws random numbers"
        } elseif {![dict exists $chosen $fet] || $name eq $fet} {
            if {[dict exists $chosen $fet]} {
                dict set skipped [dict get $chosen $fet] "has the FET parameters of $name"
            }
            dict set chosen $fet $name
        } else {
            dict set skipped $name "has the FET parameters of [dict get $chosen $fet]"
        }
    }
    return [list [dict values $chosen] $skipped]
}

# Name a condition as the PDK names its Liberty corners
proc ::char::bias::label {section temp vdd} {
    if {![string is double -strict $temp] || $temp != round($temp)} {
        error "bias: temperature '$temp' is not a whole number of degrees"
    }
    if {![string is double -strict $vdd] || abs($vdd * 100 - round($vdd * 100)) > 1e-6} {
        error "bias: supply '$vdd' is not a whole number of 10 mV"
    }
    set temp [expr {round($temp)}]
    if {$temp < 0} {
        set degrees [format n%02d [expr {-$temp}]]
    } else {
        set degrees [format %03d $temp]
    }
    return [format %s_%sC_%s $section $degrees [string map {. v} [format %.2f $vdd]]]
}

# Return the temperatures and supplies to try at a corner, its own among them
proc ::char::bias::axes {corner} {
    variable temperatures
    variable supplies
    return [list [lsort -real -unique [concat $temperatures [dict get $corner temp]]] \
        [lsort -real -unique [concat $supplies [dict get $corner vdd]]]]
}

# Return a condition
proc ::char::bias::condition {section temp vdd} {
    return [dict create section $section temp $temp vdd $vdd label [label $section $temp $vdd]]
}

# Return every section at every temperature and supply
proc ::char::bias::conditions {corner sections} {
    lassign [axes $corner] temps vdds
    set conditions {}
    foreach section $sections {
        foreach temp $temps {
            foreach vdd $vdds {
                lappend conditions [condition $section $temp $vdd]
            }
        }
    }
    return $conditions
}

# Return the corner's own section at every temperature and supply, then every other section at the corner's own
proc ::char::bias::around {corner sections} {
    set own [dict get $corner process]
    if {$own ni $sections} {
        error "bias: the corner's section $own is not among $sections"
    }
    set conditions [conditions $corner [list $own]]
    foreach section $sections {
        if {$section ne $own} {
            lappend conditions [condition $section [dict get $corner temp] [dict get $corner vdd]]
        }
    }
    return $conditions
}

# Return the row whose worse error of rise and fall is least, the first of equals
proc ::char::bias::closest {rows} {
    set best {}
    foreach row $rows {
        set worse [expr {max(abs([dict get $row rise_error]), abs([dict get $row fall_error]))}]
        if {$best eq "" || $worse < $least} {
            set best $row
            set least $worse
        }
    }
    if {$best eq ""} {
        error "bias: no simulated row to compare"
    }
    return $best
}

# Return a deck with the combined library's section replaced by other model lines
proc ::char::bias::swap_models {deck section models} {
    set lines [split $deck \n]
    set combined [::pusheet::models $section]
    set count [llength $combined]
    if {[lrange $lines 1 $count] ne $combined} {
        error "bias: the deck does not hold section $section of the combined library after its title"
    }
    return [join [concat [lrange $lines 0 0] $models [lrange $lines [expr {$count + 1}] end]] \n]
}

# Write the deck that takes the on current of the pull-up and of the pull-down, the output held at the far rail
proc ::char::bias::current_deck {cell ports input output condition models netlist} {
    set lines [list "* $cell on currents at [dict get $condition label]" {*}$models \
        ".temp [dict get $condition temp]" ".param vdd=[dict get $condition vdd]" ".include \"$netlist\"" ""]
    lappend lines "Vpwr vpwr 0 {vdd}" "Vin [::pusheet::node $input] 0 0" "Vout [::pusheet::node $output] 0 0" \
        "Xdut [lmap port $ports {::pusheet::node $port}] $cell" ""
    lappend lines ".control" "set num_threads=1" "op" "let up = i(vout)" {echo "current up $&up"} "destroy all"
    lappend lines "alter vin = [dict get $condition vdd]" "alter vout = [dict get $condition vdd]" "op" \
        "let down = -i(vout)" {echo "current down $&down"} {echo "done"}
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

# Run decks, each in its own folder and one ngspice process a worker, and return their logs by key
proc ::char::bias::run_decks {runs workers} {
    variable state
    array unset state
    set state(queue) [dict keys $runs]
    set state(total) [dict size $runs]
    set state(running) 0
    set state(done) 0
    set state(logs) {}
    set state(failed) {}
    while {[llength $state(queue)] || $state(running)} {
        while {$state(running) < $workers && [llength $state(queue)]} {
            set state(queue) [lassign $state(queue) key]
            start $key [dict get $runs $key folder] [dict get $runs $key deck]
        }
        vwait ::char::bias::state(tick)
    }
    if {[llength $state(failed)]} {
        error "bias: [llength $state(failed)] of [dict size $runs] runs failed, first: [lindex $state(failed) 0]"
    }
    return $state(logs)
}

# Start one ngspice run in its own folder, away from the user's start-up file
proc ::char::bias::start {key folder deck} {
    variable state
    file delete -force $folder
    file mkdir $folder
    set handle [open [file join $folder run.sp] w]
    puts $handle $deck
    close $handle
    ::pusheet::spiceinit $folder
    set here [pwd]
    cd $folder
    set pipe [open "|ngspice -b run.sp 2>@1" r]
    cd $here
    fconfigure $pipe -blocking 0
    fileevent $pipe readable [list ::char::bias::collect $pipe $key $folder [clock milliseconds] ""]
    incr state(running)
}

# Gather a run's output and judge it when it ends
proc ::char::bias::collect {pipe key folder begun text} {
    variable state
    append text [read $pipe]
    if {![eof $pipe]} {
        fileevent $pipe readable [list ::char::bias::collect $pipe $key $folder $begun $text]
        return
    }
    fconfigure $pipe -blocking 1
    set status [catch {close $pipe} message]
    set handle [open [file join $folder run.log] w]
    puts -nonewline $handle $text
    close $handle
    incr state(running) -1
    incr state(done)
    if {$status} {
        lappend state(failed) "[join $key " "]: ngspice failed: $message"
    } elseif {![regexp -line {^done$} $text]} {
        lappend state(failed) "[join $key " "]: ngspice stopped before the end, log in $folder"
    } else {
        dict set state(logs) $key $text
    }
    puts [format "bias: \[%d/%d\] %s in %.1f s" $state(done) $state(total) [join $key " "] \
        [expr {([clock milliseconds] - $begun) / 1000.0}]]
    set state(tick) 1
}

# Return the run of the characteriser's arc deck at a condition, in the combined library or with its section taken
# from another
proc ::char::bias::arc_run {base condition models path name netlist slews loads folder} {
    set section [dict get $condition section]
    set job [dict merge $base [dict create corner_name [dict get $condition label] process $section \
        vdd [dict get $condition vdd] temp [dict get $condition temp] netlist $netlist slews $slews loads $loads]]
    set deck [::char::arc_deck $job]
    if {$models ne "combined"} {
        set deck [swap_models $deck $section [list ".lib \"$path\" $section"]]
    }
    return [dict merge $condition [dict create models $models netlist $name job $job deck $deck folder $folder]]
}

# Return the median of a list of numbers
proc ::char::bias::median {values} {
    if {![llength $values]} {
        error "bias: no value to take the median of"
    }
    set sorted [lsort -real $values]
    set middle [expr {[llength $sorted] / 2}]
    if {[llength $sorted] % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}]
}

# Return the median error and median bias in percent of simulated tables against the PDK's, by field and over all
# The simulated points are in seconds, keyed i,j as the characteriser reads them, and the PDK's tables are in ns.
proc ::char::bias::table_errors {group points} {
    set result {}
    set all {}
    foreach field {cell_rise rise_transition cell_fall fall_transition} {
        set errors {}
        dict for {key point} $points {
            lassign [split $key ,] i j
            set kit [lindex [table_entry $group $field $i $j] 2]
            lappend errors [percent [expr {[dict get $point $field] * 1e9}] $kit]
        }
        dict set result $field [median $errors]
        lappend all {*}[lmap error $errors {expr {abs($error)}}]
    }
    dict set result all [median $all]
    return $result
}

# Return the percentage by which a value exceeds a reference
proc ::char::bias::percent {value reference} {
    return [expr {100.0 * ($value / $reference - 1)}]
}

# Describe the sa and sb of a netlist
proc ::char::bias::stress_label {netlist length} {
    return [expr {[string match *_stress $netlist] ? "$length um" : "none"}]
}

# Simulate the cell at the PDK's fastest input and largest load of one corner, in both model libraries, over their
# sections, temperatures, supplies and sa and sb
proc ::char::bias::main {argv} {
    variable cell
    global env
    set options [options $argv]
    set workers [dict get $options jobs]
    if {[auto_execok ngspice] eq ""} {
        error "bias: ngspice is not installed"
    }

    # Find the corner and the arc
    set library [::char::library kitref]
    set corner [find_corner [dict get $library corners] [dict get $options corner]]
    set corner_name [dict get $corner name]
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
    set table_rise [expr {$table_rise * 1000}]
    set table_fall [expr {$table_fall * 1000}]
    puts "bias: $cell at $corner_name, input transition $slew ns, load $load pF"

    # Choose the sections of the combined library and of the discrete one in libs.tech/ngspice
    set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
    set pdk [expr {[info exists env(PDK)] ? $env(PDK) : "sky130A"}]
    set model_paths [dict create combined [file join $pdk_root $pdk libs.tech combined sky130.lib.spice] \
        ngspice [file join $pdk_root $pdk libs.tech ngspice sky130.lib.spice]]
    set chosen {}
    dict for {models path} $model_paths {
        lassign [choose_sections [sections [read_text $path]]] names skipped
        if {[dict get $corner process] ni $names} {
            error "bias: the corner's section [dict get $corner process] is not among the $models sections $names"
        }
        dict set chosen $models $names
        puts "bias: $models sections $names"
        dict for {name reason} $skipped {
            puts "bias: $models section $name left out, it $reason"
        }
    }
    set own [label [dict get $corner process] [dict get $corner temp] [dict get $corner vdd]]

    # Write the netlists
    set prelayout_path [file join $pdk_root $pdk libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    set found [netlists [read_text [::char::netlist $library $cell]] [read_text $prelayout_path] $cell \
        [dict get $fields ports]]
    set length [dict get $found length]
    puts "bias: diffusion length $length um on both sides of every device of the extracted netlist"
    set folder [file join $::char::root build bias $corner_name]
    file delete -force $folder
    file mkdir $folder
    set paths {}
    dict for {name text} [dict get $found netlists] {
        set path [file join $folder $name.spice]
        set handle [open $path w]
        puts $handle "* $cell, $name netlist, written by char/bias.tcl\n$text"
        close $handle
        dict set paths $name $path
    }

    # List the runs, over the PDK's whole grid at the corner's own condition and at one point over many conditions
    # The discrete library takes about 40 s to read, so it is run around the corner's own condition only.
    set base [dict create kind arc cell $cell ports [dict get $fields ports] inputs [dict get $fields inputs] \
        output $output input $input side $side sense $sense]
    set runs {}
    lassign [::char::kit_grid $cell $corner_name] grid_slews grid_loads
    set condition [condition [dict get $corner process] [dict get $corner temp] [dict get $corner vdd]]
    dict for {models path} $model_paths {
        foreach name {extracted extracted_stress} {
            set key [list $models grid $name]
            dict set runs $key [arc_run $base $condition $models $path $name [dict get $paths $name] $grid_slews \
                $grid_loads [file join $folder runs [join $key _]]]
        }
    }
    set sets [dict create combined [conditions $corner [dict get $chosen combined]] \
        ngspice [around $corner [dict get $chosen ngspice]]]
    dict for {models conditions} $sets {
        foreach condition $conditions {
            foreach name {extracted extracted_stress prelayout prelayout_stress} {
                if {[string match prelayout* $name] && ($models ne "combined" || [dict get $condition label] ne $own)} {
                    continue
                }
                set key [list $models [dict get $condition label] $name]
                dict set runs $key [arc_run $base $condition $models [dict get $model_paths $models] $name \
                    [dict get $paths $name] [list $slew] [list $load] [file join $folder runs [join $key _]]]
            }
        }
    }

    # Simulate with the characteriser's own deck
    puts "bias: [dict size $runs] runs on $workers workers"
    set logs [run_decks $runs $workers]
    set rows {}
    set grids {}
    dict for {key run} $runs {
        if {[lindex $key 1] eq "grid"} {
            dict set grids $key [table_errors $group [::char::read_arc [dict get $run job] [dict get $logs $key]]]
            continue
        }
        set point [dict get [::char::read_arc [dict get $run job] [dict get $logs $key]] 0,0]
        set rise [expr {[dict get $point cell_rise] * 1e12}]
        set fall [expr {[dict get $point cell_fall] * 1e12}]
        dict set rows $key [dict merge [dict remove $run job deck] [dict create rise $rise fall $fall \
            rise_error [percent $rise $table_rise] fall_error [percent $fall $table_fall]]]
    }

    # Print every condition beside the PDK's table
    puts [format "%-9s %-14s %-9s %10s %10s %10s %10s" models condition sa/sb "rise (ps)" "fall (ps)" "rise error" \
        "fall error"]
    puts [format "%-9s %-14s %-9s %10.1f %10.1f" PDK table "" $table_rise $table_fall]
    dict for {key row} $rows {
        if {![string match prelayout* [dict get $row netlist]]} {
            puts [format "%-9s %-14s %-9s %10.1f %10.1f %+9.1f%% %+9.1f%%" [dict get $row models] \
                [dict get $row label] [stress_label [dict get $row netlist] $length] [dict get $row rise] [dict get $row fall] \
                [dict get $row rise_error] [dict get $row fall_error]]
        }
    }

    # Name the corner's own rows and the closest ones in each library
    set picked {}
    foreach models [dict keys $sets] {
        set extracted {}
        foreach row [dict values $rows] {
            if {[dict get $row models] eq $models && [string match extracted* [dict get $row netlist]]} {
                lappend extracted $row
            }
        }
        set plain [lmap row $extracted {expr {[dict get $row netlist] eq "extracted" ? $row : [continue]}}]
        foreach {title row} [list "own condition" [dict get $rows [list $models $own extracted]] \
                "own condition" [dict get $rows [list $models $own extracted_stress]] \
                "closest" [closest $extracted] "closest without sa and sb" [closest $plain]] {
            puts [format "bias: %s, %s, %s %s, rise %+.1f%%, fall %+.1f%%" $models $title [dict get $row label] \
                [expr {[dict get $row netlist] eq "extracted" ? "without sa and sb" : "with sa and sb"}] \
                [dict get $row rise_error] [dict get $row fall_error]]
            lappend picked [list $models [dict get $row label] [dict get $row netlist]]
        }
    }

    # Compare the PDK's netlist with the extracted one at the corner's own condition
    foreach {title plain pre} {
        "without sa and sb" extracted prelayout
        "with sa and sb" extracted_stress prelayout_stress
    } {
        set from [dict get $rows [list combined $own $plain]]
        set to [dict get $rows [list combined $own $pre]]
        puts [format "bias: pre-layout against extracted %s, rise %+.2f%%, fall %+.2f%%" $title \
            [percent [dict get $to rise] [dict get $from rise]] [percent [dict get $to fall] [dict get $from fall]]]
    }

    # Print the median errors over the PDK's whole tables
    puts "bias: median bias of each table and median error of all four over the PDK's grid at $own"
    puts [format "%-9s %-14s %-9s %10s %10s %10s %10s %10s" models condition sa/sb cell_rise rise_slew cell_fall \
        fall_slew "median err"]
    dict for {key errors} $grids {
        lassign $key models - name
        puts [format "%-9s %-14s %-9s %+9.1f%% %+9.1f%% %+9.1f%% %+9.1f%% %9.2f%%" $models $own \
            [stress_label $name $length] {*}[lmap field {cell_rise rise_transition cell_fall fall_transition all} {
                dict get $errors $field
            }]]
    }

    # Take the on currents of the rows named above
    set current_runs {}
    foreach key [lsort -unique $picked] {
        set row [dict get $rows $key]
        set models [dict get $row models]
        if {$models eq "combined"} {
            set lines [::pusheet::models [dict get $row section]]
        } else {
            set lines [list ".lib \"[dict get $model_paths $models]\" [dict get $row section]"]
        }
        dict set current_runs $key [dict create folder [file join $folder currents [join $key _]] \
            deck [current_deck $cell [dict get $fields ports] $input $output $row $lines \
            [dict get $paths [dict get $row netlist]]]]
    }
    set current_logs [run_decks $current_runs $workers]

    # Estimate each delay as the load's charge to the midpoint over the on current
    puts [format "%-9s %-14s %-9s %10s %10s %10s %10s %10s %10s" models condition sa/sb "up (uA)" "down (uA)" \
        "CV/2I rise" "CV/2I fall" "rise over" "fall over"]
    foreach key [dict keys $current_runs] {
        set row [dict get $rows $key]
        set currents [read_currents [dict get $current_logs $key]]
        set charge [expr {$load * 1e-12 * [dict get $row vdd] / 2}]
        set rise [expr {$charge / [dict get $currents up] * 1e12}]
        set fall [expr {$charge / [dict get $currents down] * 1e12}]
        puts [format "%-9s %-14s %-9s %10.1f %10.1f %10.1f %10.1f %+9.1f%% %+9.1f%%" [dict get $row models] \
            [dict get $row label] [stress_label [dict get $row netlist] $length] [expr {[dict get $currents up] * 1e6}] \
            [expr {[dict get $currents down] * 1e6}] $rise $fall [percent [dict get $row rise] $rise] \
            [percent [dict get $row fall] $fall]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::char::bias::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
