# Reference bias bench tests

source [file join $root char bias.tcl]

namespace eval ::bias_test {
    variable cases [file join $::root tests cases]
}

# Return the text of a test case
proc ::bias_test::case {name} {
    variable cases
    return [::char::bias::read_text [file join $cases $name]]
}

# Return the MOS lines of a netlist
proc ::bias_test::devices {text} {
    return [lmap line [::char::bias::lines $text] {expr {[dict size [::char::bias::mos $line]] ? $line : [continue]}}]
}

test bias-stress-every "sa and sb are added to every MOS line and to nothing else" {
    puts "bias: sa and sb on a netlist of two devices and two capacitors"
    set text [::char::bias::stress [::bias_test::case bias_two_mos.spice] 0.260]
    list [llength [::bias_test::devices $text]] [regexp -all -line {sa=0\.260 sb=0\.260$} $text] \
        [regexp -all {sa=} $text] [regexp -all -line {^Cw\d \S+ \S+ \S+$} $text]
} {2 2 2 2}

test bias-stress-no-mos "a netlist with no MOS device fails" {
    puts "bias: sa and sb on a netlist of capacitors only"
    list [catch {::char::bias::stress [::bias_test::case bias_no_mos.spice] 0.260} message] \
        [string match "*no MOS device*" $message]
} {1 1}

test bias-stress-twice "a device that already has sa fails" {
    puts "bias: sa and sb added twice"
    set text [::char::bias::stress [::bias_test::case bias_two_mos.spice] 0.260]
    list [catch {::char::bias::stress $text 0.260} message] [string match "*already has sa*" $message]
} {1 1}

test bias-extension "the diffusion length is read from the area and width of every device" {
    puts "bias: diffusion length of two devices with 0.26 um on each side"
    ::char::bias::extension [::bias_test::case bias_two_mos.spice]
} 0.260

test bias-extension-inside "a length 0.0024 um off the 0.005 um grid rounds to the others" {
    puts "bias: one source region of 0.2624 um beside 0.26 um"
    ::char::bias::extension [string map {"as=0.26 " "as=0.2624 " "ps=2.52 " "ps=2.5248 "} \
        [::bias_test::case bias_two_mos.spice]]
} 0.260

test bias-extension-past "a length 0.0026 um off rounds to the next grid point and fails" {
    puts "bias: one source region of 0.2626 um beside 0.26 um"
    list [catch {::char::bias::extension [string map {"as=0.26 " "as=0.2626 " "ps=2.52 " "ps=2.5252 "} \
        [::bias_test::case bias_two_mos.spice]]} message] [string match "*lengths differ*" $message]
} {1 1}

test bias-extension-past-first "the odd device fails when it comes first" {
    puts "bias: one source region of 0.2626 um, in the first device"
    set text [string map {"as=0.169 " "as=0.17069 " "ps=1.82 " "ps=1.8252 "} [::bias_test::case bias_two_mos.spice]]
    list [catch {::char::bias::extension $text} message] [string match "*lengths differ*" $message]
} {1 1}

test bias-perimeter-inside "a perimeter 0.004 um off that of a rectangle is taken" {
    puts "bias: source perimeter 2.524 um for 2.52 um"
    ::char::bias::extension [string map {"ps=2.52 " "ps=2.524 "} [::bias_test::case bias_two_mos.spice]]
} 0.260

test bias-perimeter-past "a perimeter 0.006 um off that of a rectangle fails" {
    puts "bias: source perimeter 2.526 um for 2.52 um"
    list [catch {::char::bias::extension [string map {"ps=2.52 " "ps=2.526 "} \
        [::bias_test::case bias_two_mos.spice]]} message] [string match "*not a rectangle*" $message]
} {1 1}

test bias-extension-missing "a device with no source area fails" {
    puts "bias: diffusion length with as left out"
    list [catch {::char::bias::extension [string map {"as=0.169 " ""} [::bias_test::case bias_two_mos.spice]]} message] \
        [string match "*no number for as*" $message]
} {1 1}

test bias-extension-garbled "a device with a width that is not a number fails" {
    puts "bias: diffusion length with w=0.65u"
    list [catch {::char::bias::extension [string map {"w=0.65 " "w=0.65u "} [::bias_test::case bias_two_mos.spice]]} message] \
        [string match "*no number for w*" $message]
} {1 1}

test bias-extension-no-mos "a netlist with no MOS device gives no length" {
    puts "bias: diffusion length of capacitors only"
    list [catch {::char::bias::extension [::bias_test::case bias_no_mos.spice]} message] \
        [string match "*no MOS device*" $message]
} {1 1}

test bias-table-entry "the entry is taken by row and column of a table that is not square" {
    puts "bias: entries 0,end and end,0 and 1,1 of a 2 by 3 table"
    set group [::bias_test::case bias_table.lib]
    list [::char::bias::table_entry $group cell_rise 0 end] [::char::bias::table_entry $group cell_rise end 0] \
        [lindex [::char::bias::table_entry $group cell_rise 1 1] 2]
} {{0.0100000000 0.1812840000 1.0200000000} {1.5000000000 0.0005000000 1.1000000000} 1.1100000000}

test bias-table-short-row "a table with a short row fails" {
    puts "bias: cell_fall with a row of two values for three loads"
    list [catch {::char::bias::table_entry [::bias_test::case bias_table.lib] cell_fall 0 end} message] \
        [string match "*2 values for 3 loads*" $message]
} {1 1}

test bias-table-missing "a group with no such table fails" {
    puts "bias: a table that the group does not hold"
    list [catch {::char::bias::table_entry [::bias_test::case bias_table.lib] rise_transition 0 end} message] \
        [string match "*no rise_transition table*" $message]
} {1 1}

test bias-table-outside "an entry outside the table fails" {
    puts "bias: entry 2,0 of a table of two rows"
    list [catch {::char::bias::table_entry [::bias_test::case bias_table.lib] cell_rise 2 0} message] \
        [string match "*no entry 2, 0*" $message]
} {1 1}

test bias-table-pdk "the PDK's inv_1 gives its fastest input and largest load" {
    puts "bias: cell_rise and cell_fall of the PDK's inv_1 at 0,end"
    set group [::char::kit_cell sky130_fd_sc_hd__inv_1 tt_025C_1v80]
    list [::char::bias::table_entry $group cell_rise 0 end] [lindex [::char::bias::table_entry $group cell_fall 0 end] 2]
} {{0.0100000000 0.1812840000 1.0383745000} 0.6168033000}

# Return the PDK's netlist of the standard cells
proc ::bias_test::pdk_netlist {} {
    global env
    set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
    set pdk [expr {[info exists env(PDK)] ? $env(PDK) : "sky130A"}]
    return [file join $pdk_root $pdk libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
}

# Return one of the PDK's model libraries, combined or ngspice
proc ::bias_test::pdk_models {name} {
    global env
    set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
    set pdk [expr {[info exists env(PDK)] ? $env(PDK) : "sky130A"}]
    return [file join $pdk_root $pdk libs.tech $name sky130.lib.spice]
}

test bias-subckt "inv_1 is taken from the PDK's netlist and not inv_12" {
    puts "bias: subcircuit sky130_fd_sc_hd__inv_1 of the PDK's netlist"
    set text [::char::bias::subckt [::char::bias::read_text [::bias_test::pdk_netlist]] sky130_fd_sc_hd__inv_1 \
        {A VGND VNB VPB VPWR Y}]
    list [lindex [split $text \n] 0] [llength [::bias_test::devices $text]]
} {{.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y} 2}

test bias-subckt-ports "a subcircuit whose ports are in another order fails" {
    puts "bias: subcircuit sky130_fd_sc_hd__inv_1 with VNB and VPB swapped"
    list [catch {::char::bias::subckt [::char::bias::read_text [::bias_test::pdk_netlist]] sky130_fd_sc_hd__inv_1 \
        {A VGND VPB VNB VPWR Y}} message] [string match "*has ports*" $message]
} {1 1}

test bias-subckt-missing "a cell that the netlist does not hold fails" {
    puts "bias: subcircuit nocell"
    list [catch {::char::bias::subckt [::bias_test::case bias_two_mos.spice] nocell {A Y}} message] \
        [string match "*no subcircuit nocell*" $message]
} {1 1}

test bias-netlists "the four netlists carry sa and sb on the stressed ones only" {
    puts "bias: netlists of a case and the PDK's inv_1"
    set found [::char::bias::netlists [string map {two_mos sky130_fd_sc_hd__inv_1} [::bias_test::case bias_two_mos.spice]] \
        [::char::bias::read_text [::bias_test::pdk_netlist]] sky130_fd_sc_hd__inv_1 {A VGND VNB VPB VPWR Y}]
    list [dict get $found length] [lmap {name text} [dict get $found netlists] {list $name [regexp -all {sa=0\.260} $text]}]
} {0.260 {{extracted 0} {extracted_stress 2} {prelayout 0} {prelayout_stress 2}}}

test bias-netlist-missing "a missing netlist fails" {
    puts "bias: a netlist that does not exist"
    list [catch {::char::bias::read_text [file join $::bias_test::cases nonexistent.spice]} message] \
        [string match "*no netlist*nonexistent.spice" $message]
} {1 1}

test bias-currents "both on currents are read from a log" {
    puts "bias: a log with both on currents"
    ::char::bias::read_currents "sim: run\ncurrent up 1.337e-04\ncurrent down 2.962e-04\nsim: ran"
} {up 1.337e-04 down 2.962e-04}

test bias-currents-short "a log with one on current fails" {
    puts "bias: a log with the pull-down current only"
    list [catch {::char::bias::read_currents "current down 2.962e-04"} message] [string match "*1 of 2*" $message]
} {1 1}

test bias-currents-garbled "an unexpanded on current fails" {
    puts "bias: a log whose pull-up current printed no number"
    list [catch {::char::bias::read_currents "current up \$&up\ncurrent down 2.962e-04"} message] \
        [string match "*garbled current line*" $message]
} {1 1}

test bias-currents-sign "an on current of the wrong sign fails" {
    puts "bias: a log with a negative pull-up current"
    list [catch {::char::bias::read_currents "current up -1.337e-04\ncurrent down 2.962e-04"} message] \
        [string match "*garbled current line*" $message]
} {1 1}

test bias-options-default "no arguments give the typical corner on three workers" {
    puts "bias: arguments left out"
    ::char::bias::options {}
} {corner tt_025C_1v80 jobs 3}

test bias-options-corner "a corner and one worker are taken" {
    puts "bias: -corner ss_100C_1v60 -jobs 1"
    ::char::bias::options {-corner ss_100C_1v60 -jobs 1}
} {corner ss_100C_1v60 jobs 1}

test bias-options-no-workers "no worker fails" {
    puts "bias: -jobs 0"
    list [catch {::char::bias::options {-jobs 0}} message] [string match "*positive count*" $message]
} {1 1}

test bias-options-garbled "a worker count that is not a number fails" {
    puts "bias: -jobs three"
    list [catch {::char::bias::options {-jobs three}} message] [string match "*positive count*" $message]
} {1 1}

test bias-options-no-value "an option with no value fails" {
    puts "bias: -corner with no name"
    list [catch {::char::bias::options {-corner}} message] [string match "usage:*" $message]
} {1 1}

test bias-options-unknown "an unknown option fails" {
    puts "bias: -process ss"
    list [catch {::char::bias::options {-process ss}} message] [string match "usage:*" $message]
} {1 1}

test bias-corner-known "each reference corner is found with its process, supply and temperature" {
    puts "bias: the three corners of signoff/kitref.toml"
    set corners [dict get [::char::library kitref] corners]
    lmap name {tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95} {
        set corner [::char::bias::find_corner $corners $name]
        list [dict get $corner process] [dict get $corner vdd] [dict get $corner temp]
    }
} {{tt 1.8 25} {ss 1.6 100} {ff 1.95 -40}}

test bias-corner-unknown "a corner that the reference does not hold fails" {
    puts "bias: corner tt_100C_1v80"
    list [catch {::char::bias::find_corner [dict get [::char::library kitref] corners] tt_100C_1v80} message] \
        [string match "*no corner tt_100C_1v80*" $message]
} {1 1}

test bias-sections "each section is read with its FET parameters and random switches" {
    puts "bias: sections of a library of five"
    ::char::bias::sections [::bias_test::case bias_sections.spice]
} {ll {fet tt random 0} tt {fet tt random 0} ss {fet ss random 0} ss_mm {fet ss random 1} mc {fet tt random 1}}

test bias-sections-chosen-later "tt stands for its FET parameters when ll comes first" {
    puts "bias: choice among ll, tt, ss, ss_mm and mc"
    ::char::bias::choose_sections [::char::bias::sections [::bias_test::case bias_sections.spice]]
} {{tt ss} {ll {has the FET parameters of tt} ss_mm {draws random numbers} mc {draws random numbers}}}

test bias-sections-chosen-first "tt stands for its FET parameters when it comes first, in the PDK's library" {
    puts "bias: choice among the sections of the PDK's combined library"
    set text [::char::bias::read_text [::bias_test::pdk_models combined]]
    set found [::char::bias::choose_sections [::char::bias::sections $text]]
    list [lindex $found 0] [dict get [lindex $found 1] ll] [dict get [lindex $found 1] tt_mm] [dict size [lindex $found 1]]
} {{tt sf ff ss fs} {has the FET parameters of tt} {draws random numbers} 14}

test bias-sections-switch-off "a switch of 0 keeps a section" {
    puts "bias: ss_mm with its mismatch switch at 0"
    lindex [::char::bias::choose_sections [::char::bias::sections [string map {"MC_MM_SWITCH=1" "MC_MM_SWITCH=0"} \
        [::bias_test::case bias_sections.spice]]]] 1
} {ll {has the FET parameters of tt} ss_mm {has the FET parameters of ss} mc {draws random numbers}}

test bias-sections-switch-small "a switch of 0.001 leaves a section out as random" {
    puts "bias: ss_mm with its mismatch switch at 0.001"
    dict get [lindex [::char::bias::choose_sections [::char::bias::sections [string map {"MC_MM_SWITCH=1" \
        "MC_MM_SWITCH=0.001"} [::bias_test::case bias_sections.spice]]]] 1] ss_mm
} {draws random numbers}

test bias-sections-garbled-switch "a switch that is not a number fails" {
    puts "bias: ss_mm with its mismatch switch at on"
    list [catch {::char::bias::sections [string map {"MC_MM_SWITCH=1" "MC_MM_SWITCH=on"} \
        [::bias_test::case bias_sections.spice]]} message] [string match "*garbled switch in section ss_mm*" $message]
} {1 1}

test bias-sections-no-end "a section with no .endl fails" {
    puts "bias: mc with its .endl left out"
    list [catch {::char::bias::sections [string map {".endl mc" ""} [::bias_test::case bias_sections.spice]]} message] \
        [string match "*section mc has no .endl*" $message]
} {1 1}

test bias-sections-nested "a section that opens inside another fails" {
    puts "bias: ss with its .endl left out, so ss_mm opens inside it"
    set text [string map {".endl ss\n" ""} [::bias_test::case bias_sections.spice]]
    list [catch {::char::bias::sections $text} message] [string match "*section ss_mm opens inside section ss*" $message]
} {1 1}

test bias-sections-no-fet "a section with no FET parameters fails" {
    puts "bias: ss with its parameters_fet include left out"
    set text [string map {".include continuous/parameters_fet_ss.spice\n.include" ".include"} \
        [::bias_test::case bias_sections.spice]]
    list [catch {::char::bias::sections $text} message] [string match "*section ss names no FET parameter set*" $message]
} {1 1}

test bias-sections-random-no-fet "a random section with no FET parameters is read" {
    puts "bias: mc with its parameters_fet include left out"
    dict get [::char::bias::sections [string map {".include continuous/parameters_fet_tt.spice\n.endl mc" ".endl mc"} \
        [::bias_test::case bias_sections.spice]]] mc
} {fet {} random 1}

test bias-sections-two-sets "a section that names two FET parameter sets fails" {
    puts "bias: tt with corners/ff.spice beside parameters_fet_tt.spice"
    set text [string map {"parameters_res_nom.spice\n.endl tt" "parameters_res_nom.spice\n.include corners/ff.spice\n.endl tt"} \
        [::bias_test::case bias_sections.spice]]
    list [catch {::char::bias::sections $text} message] \
        [string match "*section tt names the FET parameter sets tt and ff*" $message]
} {1 1}

test bias-sections-discrete "the discrete library names its sets by corners file, and tt stands for ll there too" {
    puts "bias: choice among the sections of the PDK's discrete library"
    set text [::char::bias::read_text [::bias_test::pdk_models ngspice]]
    set found [::char::bias::choose_sections [::char::bias::sections $text]]
    list [lindex $found 0] [dict get [lindex $found 1] ll] [dict get [lindex $found 1] mc] [dict size [lindex $found 1]]
} {{tt sf ff ss fs} {has the FET parameters of tt} {draws random numbers} 14}

test bias-sections-twice "a section that appears twice fails" {
    puts "bias: mc renamed tt"
    list [catch {::char::bias::sections [string map {".lib mc" ".lib tt" ".endl mc" ".endl tt"} \
        [::bias_test::case bias_sections.spice]]} message] [string match "*section tt appears twice*" $message]
} {1 1}

test bias-sections-none "a library with no section fails" {
    puts "bias: sections of a netlist"
    list [catch {::char::bias::sections [::bias_test::case bias_two_mos.spice]} message] \
        [string match "*no section*" $message]
} {1 1}

test bias-label "the specification's corners are named as the PDK names them" {
    puts "bias: labels of tt at 25 C and 1.8 V, ss at 100 C and 1.6 V, ff at -40 C and 1.95 V"
    list [::char::bias::label tt 25 1.8] [::char::bias::label ss 100 1.60] [::char::bias::label ff -40 1.95] \
        [::char::bias::label sf 0 1.2]
} {tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95 sf_000C_1v20}

test bias-label-temperature "a temperature off a whole degree fails" {
    puts "bias: label at -40.5 C"
    list [catch {::char::bias::label ff -40.5 1.95} message] [string match "*not a whole number of degrees*" $message]
} {1 1}

test bias-label-supply "a supply off a step of 10 mV fails" {
    puts "bias: label at 1.955 V"
    list [catch {::char::bias::label ff -40 1.955} message] [string match "*not a whole number of 10 mV*" $message]
} {1 1}

test bias-label-garbled "a supply that is not a number fails" {
    puts "bias: label at 1v8"
    list [catch {::char::bias::label tt 25 1v8} message] [string match "*supply '1v8'*" $message]
} {1 1}

test bias-conditions-own "a corner at listed values gives three temperatures and three supplies" {
    puts "bias: conditions of ss at 100 C and 1.6 V over two sections"
    set conditions [::char::bias::conditions {name ss_100C_1v60 process ss vdd 1.6 temp 100} {ss ff}]
    list [llength $conditions] [lmap condition [lrange $conditions 0 3] {dict get $condition label}]
} {18 {ss_n40C_1v60 ss_n40C_1v80 ss_n40C_1v95 ss_025C_1v60}}

test bias-conditions-other "a corner at other values adds its own temperature and supply" {
    puts "bias: conditions of tt at 27 C and 1.7 V over one section"
    set conditions [::char::bias::conditions {name tt_027C_1v70 process tt vdd 1.7 temp 27} {tt}]
    list [llength $conditions] [lsearch -exact [lmap condition $conditions {dict get $condition label}] tt_027C_1v70]
} {16 9}

# Return a compared row
proc ::bias_test::row {label rise_error fall_error} {
    return [dict create label $label rise_error $rise_error fall_error $fall_error]
}

test bias-closest "the row with the smaller worse error is taken, in either order" {
    puts "bias: rows of +1% and -9%, and of +5% and -5%, both orders"
    set uneven [::bias_test::row uneven 1.0 -9.0]
    set even [::bias_test::row even 5.0 -5.0]
    list [dict get [::char::bias::closest [list $uneven $even]] label] \
        [dict get [::char::bias::closest [list $even $uneven]] label]
} {even even}

test bias-closest-negative "a large negative error counts as large" {
    puts "bias: rows of -12% and +2%, and of +6% and +6%, both orders"
    set negative [::bias_test::row negative -12.0 2.0]
    set even [::bias_test::row even 6.0 6.0]
    list [dict get [::char::bias::closest [list $negative $even]] label] \
        [dict get [::char::bias::closest [list $even $negative]] label]
} {even even}

test bias-closest-near "a worse error 0.01 points smaller wins" {
    puts "bias: rows of 3.00% and 2.99%, both orders"
    set larger [::bias_test::row larger 3.00 -1.0]
    set smaller [::bias_test::row smaller 1.0 -2.99]
    list [dict get [::char::bias::closest [list $larger $smaller]] label] \
        [dict get [::char::bias::closest [list $smaller $larger]] label]
} {smaller smaller}

test bias-closest-equal "of two equal rows the first is taken" {
    puts "bias: two rows of 4% and -4%"
    dict get [::char::bias::closest [list [::bias_test::row first 4.0 -4.0] [::bias_test::row second -4.0 4.0]]] label
} first

test bias-closest-none "no row fails" {
    puts "bias: closest of no rows"
    list [catch {::char::bias::closest {}} message] [string match "*no simulated row*" $message]
} {1 1}

test bias-current-deck "the current deck sets the models, temperature and supply of its condition" {
    puts "bias: current deck of inv_1 in ff at -40 C and 1.95 V"
    set deck [::char::bias::current_deck sky130_fd_sc_hd__inv_1 {A VGND VNB VPB VPWR Y} A Y \
        [dict create section ff temp -40 vdd 1.95 label ff_n40C_1v95] {{.lib "sky130.lib.spice" ff}} /tmp/inv_1.spice]
    list [regexp -all -line {^\.lib "sky130\.lib\.spice" ff$} $deck] [regexp -all -line {^\.temp -40$} $deck] \
        [regexp -all -line {^\.param vdd=1\.95$} $deck] [regexp -all -line {^set num_threads=1$} $deck] \
        [regexp -all -line {^alter v(in|out) = 1\.95$} $deck] [regexp -all -line {^echo "done"$} $deck]
} {1 1 1 1 2 1}

test bias-table-pdk-corners "the PDK's inv_1 gives its fastest input and largest load at ss and ff" {
    puts "bias: cell_rise and cell_fall of the PDK's inv_1 at 0,end at ss_100C_1v60 and ff_n40C_1v95"
    lmap corner {ss_100C_1v60 ff_n40C_1v95} {
        set group [::char::kit_cell sky130_fd_sc_hd__inv_1 $corner]
        list {*}[::char::bias::table_entry $group cell_rise 0 end] \
            [lindex [::char::bias::table_entry $group cell_fall 0 end] 2]
    }
} {{0.0100000000 0.4097080000 3.5027397000 2.5596532000} {0.0100000000 0.2371310000 1.0202722000 0.5543213000}}

test bias-around "the corner's own section is tried at every temperature and supply, the others at its own" {
    puts "bias: conditions around ss at 100 C and 1.6 V over five sections"
    set labels [lmap condition [::char::bias::around {name ss_100C_1v60 process ss vdd 1.6 temp 100} {tt sf ff ss fs}] {
        dict get $condition label
    }]
    list [llength $labels] [lrange $labels 0 1] [lindex $labels 8] [lrange $labels 9 end]
} {13 {ss_n40C_1v60 ss_n40C_1v80} ss_100C_1v95 {tt_100C_1v60 sf_100C_1v60 ff_100C_1v60 fs_100C_1v60}}

test bias-around-other "a corner at other values adds its own temperature and supply around it" {
    puts "bias: conditions around tt at 27 C and 1.7 V over two sections"
    set conditions [::char::bias::around {name tt_027C_1v70 process tt vdd 1.7 temp 27} {tt ff}]
    list [llength $conditions] [dict get [lindex $conditions end] label]
} {17 ff_027C_1v70}

test bias-around-missing "a corner whose section the library lacks fails" {
    puts "bias: conditions around ss over tt and ff"
    list [catch {::char::bias::around {name ss_100C_1v60 process ss vdd 1.6 temp 100} {tt ff}} message] \
        [string match "*section ss is not among tt ff*" $message]
} {1 1}

# Return a one-point arc deck of inv_1
proc ::bias_test::arc_deck {process} {
    return [::char::arc_deck [dict create cell sky130_fd_sc_hd__inv_1 ports {A VGND VNB VPB VPWR Y} input A output Y \
        side {} sense negative_unate corner_name ${process}_100C_1v60 process $process vdd 1.6 temp 100 \
        netlist /tmp/inv_1.spice slews 0.01 loads 0.4]]
}

test bias-swap-models "the combined section after the title is replaced and nothing else" {
    puts "bias: the ss section of an arc deck swapped for the discrete library"
    set deck [::bias_test::arc_deck ss]
    set swapped [::char::bias::swap_models $deck ss {{.lib "ngspice/sky130.lib.spice" ss}}]
    set count [llength [::pusheet::models ss]]
    list [lindex [split $swapped \n] 1] [regexp -all {parameters_fet} $swapped] \
        [expr {[lrange [split $swapped \n] 2 end] eq [lrange [split $deck \n] [expr {$count + 1}] end]}]
} {{.lib "ngspice/sky130.lib.spice" ss} 0 1}

test bias-swap-models-other "a deck that holds another section fails" {
    puts "bias: the tt section of an arc deck swapped as if it were ss"
    list [catch {::char::bias::swap_models [::bias_test::arc_deck tt] ss {{.lib "x" ss}}} message] \
        [string match "*does not hold section ss*" $message]
} {1 1}

test bias-arc-run "a run in the combined library keeps the characteriser's deck and one in another reads its section" {
    puts "bias: runs of inv_1 at ss_100C_1v60 in the combined and the discrete library"
    set base [dict create kind arc cell sky130_fd_sc_hd__inv_1 ports {A VGND VNB VPB VPWR Y} inputs A output Y input A \
        side {} sense negative_unate]
    set condition [::char::bias::condition ss 100 1.6]
    set netlist /tmp/inv_1.spice
    set combined [::char::bias::arc_run $base $condition combined combined.lib extracted $netlist 0.01 0.4 /tmp/a]
    set discrete [::char::bias::arc_run $base $condition ngspice ngspice.lib extracted $netlist 0.01 0.4 /tmp/b]
    list [expr {[dict get $combined deck] eq [::char::arc_deck [dict get $combined job]]}] \
        [lindex [split [dict get $discrete deck] \n] 1] [dict get $discrete job process] [dict get $discrete label]
} {1 {.lib "ngspice.lib" ss} ss ss_100C_1v60}

# Return the runs of small decks that need no models, each printing done or not
proc ::bias_test::runs {names} {
    set runs {}
    foreach name $names {
        set last [expr {$name eq "stopped" ? {echo "stopped"} : {echo "done"}}]
        dict set runs $name [dict create folder [file join $::root build bias tests $name] \
            deck [join [list "* $name" "R1 a 0 1k" "V1 a 0 1" ".control" "op" $last ".endc" ".end"] \n]]
    }
    return $runs
}

test bias-run-decks "decks that print done give their logs by key" {
    puts "bias: two small decks on one worker"
    set logs [::char::bias::run_decks [::bias_test::runs {first second}] 1]
    list [dict keys $logs] [regexp -line {^done$} [dict get $logs second]]
} {{first second} 1}

test bias-run-decks-stopped "a deck that stops before done fails" {
    puts "bias: a small deck that prints no done line beside one that does"
    list [catch {::char::bias::run_decks [::bias_test::runs {first stopped}] 2} message] \
        [string match "*1 of 2 runs failed, first: stopped: ngspice stopped before the end*" $message]
} {1 1}

test bias-median-odd "the median of an odd count is the middle value, in either order" {
    puts "bias: median of 3, -7 and 12, and of 12, 3 and -7"
    list [::char::bias::median {3 -7 12}] [::char::bias::median {12 3 -7}]
} {3 3}

test bias-median-even "the median of an even count is the mean of the middle two" {
    puts "bias: median of 4, 1, 9 and 2"
    ::char::bias::median {4 1 9 2}
} 3.0

test bias-median-none "the median of no value fails" {
    puts "bias: median of an empty list"
    list [catch {::char::bias::median {}} message] [string match "*no value*" $message]
} {1 1}

test bias-table-errors "the PDK's inv_1 tables, rises 10% slower and falls 5% faster, give their medians" {
    puts "bias: median errors of the PDK's inv_1 at tt_025C_1v80 scaled by 1.10 and 0.95"
    set group [::char::kit_cell sky130_fd_sc_hd__inv_1 tt_025C_1v80]
    set points {}
    for {set i 0} {$i < 7} {incr i} {
        for {set j 0} {$j < 7} {incr j} {
            foreach field {cell_rise rise_transition cell_fall fall_transition} scale {1.10 1.10 0.95 0.95} {
                set kit [lindex [::char::bias::table_entry $group $field $i $j] 2]
                dict set points $i,$j $field [expr {$kit * $scale * 1e-9}]
            }
        }
    }
    lmap {field value} [::char::bias::table_errors $group $points] {list $field [format %.2f $value]}
} {{cell_rise 10.00} {rise_transition 10.00} {cell_fall -5.00} {fall_transition -5.00} {all 7.50}}
