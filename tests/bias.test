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
