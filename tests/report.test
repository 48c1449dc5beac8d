# Report tests: classes, severity and conventions

foreach part {gds layermap region checks sheets lef abstract template access abutment array kit report} {
    source [file join $root pusheet $part.tcl]
}
source [file join $root tests klayout.tcl]

namespace eval ::report_test {
    variable root $::root
    variable folder [file join $root build tests report]
    variable template [file join $root build tests template]
    variable abutment [file join $root build tests abutment]
    variable checks {labels ::pusheet::sheets pins ::pusheet::sheets lef_pins ::pusheet::abstract access ::pusheet::access}
}

# Build the access cells, and the abutment cases' tap and fill that bound their rows
puts "report: [exec [info nameofexecutable] [file join $root tests cases template_cells.tcl]]"
puts "report: [exec [info nameofexecutable] [file join $root tests cases abutment_cells.tcl]]"

# Return a convention of the access check's warnings with some keys changed
proc ::report_test::convention {args} {
    return [dict merge [dict create name one_track check access class below_minimum \
        pattern {^access_one_fewer: pin A has 1 } about "pin A with one crossing" \
        reason "the test library keeps pin A on one track"] $args]
}

# Return the class, severity and findings of each class of some findings, after reading some conventions
proc ::report_test::sort {check findings {conventions {}}} {
    variable checks
    ::pusheet::report::begin $checks
    ::pusheet::report::conventions [dict create conventions $conventions]
    return [lmap class [::pusheet::report::sort $check $findings] {
        list [dict get $class key] [dict get $class severity] [dict get $class findings]
    }]
}

set ::report_test::none "access_narrow: pin A has no reachable crossing, fewer than the minimum of 2"
set ::report_test::one "access_one_fewer: pin A has 1 reachable crossing (track 2), fewer than the minimum of 2"

test report-access-severity "a pin with no crossing is an error and one with a crossing below the minimum a warning, errors first" {
    ::report_test::sort access [list $::report_test::one $::report_test::none]
} [list [list no_crossing error [list $::report_test::none]] [list below_minimum warning [list $::report_test::one]]]

test report-each-severity "a finding of each severity, with a convention that names one warning of two" {
    set two "access_two: pin B has 1 reachable crossing (track 5), fewer than the minimum of 2"
    ::report_test::sort access [list $two $::report_test::one $::report_test::none] [list [::report_test::convention]]
} [list [list no_crossing error [list $::report_test::none]] \
    [list below_minimum warning [list "access_two: pin B has 1 reachable crossing (track 5), fewer than the minimum of 2"]] \
    [list one_track convention [list $::report_test::one]]]

test report-convention-unmatched "a convention that matches no finding is still given, with none" {
    ::report_test::sort access [list $::report_test::none] [list [::report_test::convention]]
} [list [list no_crossing error [list $::report_test::none]] [list one_track convention {}]]

test report-convention-first "of two conventions that match one finding, the first the description names takes it, in either order" {
    set wide [::report_test::convention name any_track pattern {^access_}]
    list [::report_test::sort access [list $::report_test::one] [list [::report_test::convention] $wide]] \
        [::report_test::sort access [list $::report_test::one] [list $wide [::report_test::convention]]]
} [list [list [list one_track convention [list $::report_test::one]] [list any_track convention {}]] \
    [list [list any_track convention [list $::report_test::one]] [list one_track convention {}]]]

test report-unclassified "a finding that fits no class of its check is an error of its own class" {
    ::report_test::sort access [list "access_one_fewer: something the check never writes"]
} {{unclassified error {{access_one_fewer: something the check never writes}}}}

test report-first-class "a finding takes the first class of its check that its text fits" {
    lmap finding {
        "magic: c: pin A on li1: the drawing holds (0.100, 0.900)-(0.300, 1.400) that the LEF gives as OBS, not in the pin"
        "magic: c: pin A on li1: the drawing holds (0.100, 0.900)-(0.300, 1.400) that the LEF does not"
        "magic: c: pin A does not hold its li1 pin shape (0.100, 0.400)-(0.300, 0.900), which the LEF gives as OBS"
        "magic: c: pin A does not hold its li1 pin shape (0.100, 0.400)-(0.300, 0.900)"
    } {
        lindex [::report_test::sort lef_pins [list $finding]] 0 0
    }
} {drawn_as_obs drawn_not_lef shape_as_obs shape_not_held}

test report-pins-outline "a pwell pin shape over nwell is an error and one past the outline a warning" {
    set shapes [list [::pusheet::gds::rect 235 4 0 0 480 3330] [::pusheet::gds::rect 64 20 0 1665 480 3330] \
        [::pusheet::gds::rect 122 16 100 -85 300 85] [::pusheet::gds::rect 122 16 100 1600 300 1700]]
    ::pusheet::sheets::forget
    set map [::pusheet::layermap::read [::pusheet::layermap::locate]]
    set findings [::pusheet::sheets::pins c $shapes $map {0 0 480 3330} 0.001]
    ::report_test::sort pins $findings
} {{outside_film error {{c: pin shape on 122/16 (pwell.pin) at (0.100, 1.600)-(0.300, 1.700) reaches outside the substrate (the outline outside 64/20) at (0.100, 1.665)-(0.300, 1.700)}}} {past_outline warning {{c: pin shape on 122/16 (pwell.pin) at (0.100, -0.085)-(0.300, 0.085) reaches past the cell's outline at (0.100, -0.085)-(0.300, 0.000)}}}}

# A garbled convention stops the read

foreach {name change pattern} {
    not_dict {} {is not a dict}
    no_reason {reason ""} {gives no reason}
    unknown_key {owner me} {has the unknown key owner}
    two_words {name "one track"} {is not a single word}
    unknown_check {check nocheck} {names the check nocheck, which the kit does not have}
    unknown_class {class no_class} {names the class no_class, which access does not have}
    error_class {class no_crossing} {whose findings are errors, and only warnings can be a convention}
    class_name {name no_crossing} {has the name of a class of access}
    bad_pattern {pattern {(}} {has a pattern that does not parse}
} {
    test report-convention-$name "a convention that is $name stops the read" [list apply {{name change pattern} {
        set entry [expr {$name eq "not_dict" ? "one two three" : [::report_test::convention {*}$change]}]
        set status [catch {::report_test::sort access {} [list $entry]} message]
        list $status [regexp -- $pattern $message]
    }} $name $change $pattern] {1 1}
}

test report-convention-twice "two conventions of one name stop the read" {
    list [catch {::report_test::sort access {} [list [::report_test::convention] [::report_test::convention]]} message] $message
} {1 {convention name "one_track" is not a single word, or is given twice}}

# Kit runs: a library of access cells with and without a convention

# Run bin/pusheet on a library of access cells with some conventions, and return its exit status and report
proc ::report_test::kit {name cells conventions} {
    variable root
    variable folder
    variable template
    variable abutment
    set manifests [file join $folder manifest]
    file mkdir $manifests
    foreach path [list [file join $template template_cells.gds] [file join $abutment abutment_cells.gds]] \
            names [list $cells {abut_tap abut_fill}] {
        set library [::pusheet::gds::read $path]
        foreach cell $names {
            set handle [open [file join $manifests $cell.cuts] w]
            puts -nonewline $handle [::pusheet::sheets::manifest_text $cell [::pusheet::gds::flatten $library $cell] tests/report.test]
            close $handle
        }
    }
    set description [dict create name access_cells \
        gds [list [file join $template template_cells.gds] [file join $abutment abutment_cells.gds]] \
        cells [concat $cells abut_tap abut_fill] manifests $manifests boundary 235/4 \
        abstracts [list test [list [file join $template template_cells.lef] [file join $abutment abutment_cells.lef]]] \
        template [file join $root template pusheet.tcl] tap abut_tap kinds {abut_tap tap abut_fill fill * logic} \
        conventions $conventions]
    set path [file join $folder $name.tcl]
    set handle [open $path w]
    puts $handle "set library {$description}"
    close $handle
    set status [catch {exec [file join $root bin pusheet] check $path 2>@1} output options]
    if {$status && [lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
        error "bin/pusheet did not run: $output"
    }
    return [list [expr {$status ? [lindex [dict get $options -errorcode] 2] : 0}] $output]
}

# Return the items of a marker database as {check severity class tags}
proc ::report_test::items {base} {
    set script {
import sys
import klayout.rdb as rdb
database = rdb.ReportDatabase("markers")
database.load(sys.argv[1] + ".lyrdb")
for item in database.each_item():
    print("item", " ".join(database.category_by_id(item.category_id()).path().split(".")), item.tags_str)
print("klayout: done")
}
    return [lmap line [split [::klayout_run report $script $base] \n] {
        expr {[lindex $line 0] eq "item" ? [lrange $line 1 end] : [continue]}
    }]
}

test report-kit-severity "the kit gives a pin with no crossing as an error, one with one as a warning and one with two as clean" {
    puts "report: bin/pusheet on access_narrow, access_one_fewer and template_clean"
    lassign [::report_test::kit severity {access_narrow access_one_fewer template_clean} {}] code output
    list $code [regexp -line {^access: ran on 5 cells, 2 findings \(1 errors, 1 warnings, 0 conventions\), 3 signal pins} $output] \
        [regexp -line {^  class no_crossing, error, 1 findings: } $output] \
        [regexp -line {^  error no_crossing: access_narrow: pin A has no reachable crossing, fewer than the minimum of 2$} $output] \
        [regexp -line {^  warning below_minimum: access_one_fewer: pin A has 1 reachable crossing \(track 2\), fewer than the minimum of 2$} $output] \
        [regexp -line {^  pin template_clean A: 2 crossings, tracks 2 3$} $output] \
        [regexp -line {^result: 2 findings \(1 errors, 1 warnings, 0 conventions\)$} $output] \
        [lsort [::report_test::items [file join $::root build reports severity]]]
} {1 1 1 1 1 1 1 {{access error no_crossing error} {access warning below_minimum warning}}}

test report-kit-errors-first "the first lines of a check that has errors give them, before its warnings" {
    lassign [::report_test::kit severity {access_one_fewer access_narrow template_clean} {}] code output
    set lines [split $output \n]
    set start [lsearch -regexp $lines {^access: }]
    lmap line [lrange $lines $start+2 $start+6] {lindex $line 0 }
} {class for class for error}

test report-kit-convention "a convention keeps its finding in the report, the marker database and every count, and the exit status" {
    puts "report: bin/pusheet on the same cells with a convention over pin A of access_one_fewer"
    lassign [::report_test::kit convention {access_narrow access_one_fewer template_clean} [list [::report_test::convention]]] code output
    list $code [regexp -line {^access: ran on 5 cells, 2 findings \(1 errors, 0 warnings, 1 conventions\), 3 signal pins} $output] \
        [regexp -line {^  class one_track, convention, 1 findings: pin A with one crossing \(a convention of access_cells within class below_minimum: the test library keeps pin A on one track\)$} $output] \
        [regexp -line {^  convention one_track: access_one_fewer: pin A has 1 reachable crossing \(track 2\), fewer than the minimum of 2$} $output] \
        [regexp -line {^result: 2 findings \(1 errors, 0 warnings, 1 conventions\)$} $output] \
        [lsort [::report_test::items [file join $::root build reports convention]]]
} {1 1 1 1 1 {{access convention one_track convention} {access error no_crossing error}}}

test report-kit-convention-only "a library whose one finding is a convention still exits 1" {
    puts "report: bin/pusheet on access_one_fewer with a convention over it"
    lassign [::report_test::kit convention_only {access_one_fewer} [list [::report_test::convention]]] code output
    list $code [regexp -line {^result: 1 findings \(0 errors, 0 warnings, 1 conventions\)$} $output]
} {1 1}

test report-kit-convention-garbled "a library whose convention names an error class runs no check and exits 2" {
    puts "report: bin/pusheet with a convention over the errors of access"
    lassign [::report_test::kit garbled {access_one_fewer} [list [::report_test::convention class no_crossing]]] code output
    list $code [regexp -line {^error: convention one_track names the class no_crossing of access, } $output] \
        [regexp -all -line {^\w+: did not run, because the library description's conventions could not be read$} $output]
} {2 1 13}
