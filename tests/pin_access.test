# Pin access tests

namespace eval ::pin_access_test {
    variable root $::root
    variable folder [file join $root build tests pin_access]
    variable lefs [lmap name {pusheet.tlef pusheet_merged.lef} {file join $root build platform pusheet lef $name}]
}
source [file join $::pin_access_test::root tests cases pin_access_block.tcl]

# Write a whole file
proc ::pin_access_test::spit {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Write a case's DEF and kit report into a folder of its own and return the folder
# The kit report is edited by a script of the caller's, and either file can be left out with "none".
proc ::pin_access_test::prepare {name names {kit_edit {}}} {
    variable folder
    set work [file join $folder $name]
    file delete -force $work
    file mkdir $work
    if {$names ne "none"} {
        spit [file join $work case.def] [::pin_access_cases::def $names]
    }
    if {$kit_edit ne "none"} {
        set text $::pin_access_cases::kit
        if {$kit_edit ne ""} {
            set text [apply [list text $kit_edit] $text]
        }
        spit [file join $work kit.txt] $text
    }
    return $work
}

# Run the pin-access script on a case folder and return its exit status, its last line and its report
proc ::pin_access_test::run {work} {
    variable root
    variable lefs
    if {[auto_execok openroad] eq ""} {
        error "openroad is not installed"
    }
    set report [file join $work pin_access.txt]
    set status 0
    if {[catch {exec env BLOCK_DEF=[file join $work case.def] BLOCK_LEF=$lefs \
            KIT_REPORT=[file join $work kit.txt] PIN_ACCESS_REPORT=$report \
            openroad -no_splash -exit [file join $root block pin_access.tcl] 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind process status
        if {$kind ne "CHILDSTATUS"} {
            error "openroad did not run: $output"
        }
        regsub {\nchild process exited abnormally$} $output {} output
    }
    set text ""
    if {!$status} {
        set handle [open $report]
        set text [read $handle]
        close $handle
    }
    return [list $status [lindex [split [string trim $output] \n] end] $text]
}

# Return the fields of one pin's row of the report, keyed by the column heads
proc ::pin_access_test::row {text cell pin} {
    set lines [split $text \n]
    set head [lindex $lines [lsearch -regexp $lines {^cell +pin }]]
    set starts [lmap pair [regexp -all -inline -indices {\S+(?: \S+)*} $head] {lindex $pair 0}]
    set line [lindex $lines [lsearch -regexp $lines "^$cell +$pin "]]
    set fields {}
    foreach start $starts end [lrange $starts 1 end] {
        set last [expr {$end eq "" ? "end" : $end - 1}]
        dict set fields [string trim [string range $head $start $last]] [string trim [string range $line $start $last]]
    }
    return $fields
}

# Return the fields named of one pin's row
proc ::pin_access_test::fields {text cell pin args} {
    set fields [row $text $cell $pin]
    return [lmap name $args {dict get $fields $name}]
}

# Return the items listed under one heading of the report
proc ::pin_access_test::items {text heading} {
    set lines [split $text \n]
    set start [lsearch -glob $lines "$heading: *"]
    set found {}
    foreach line [lrange $lines $start+1 end] {
        if {![string match "  *" $line]} {
            break
        }
        lappend found [string trim $line]
    }
    return $found
}

test pin_access-on-track "a via on track 1 with its cut exactly inside the pin is counted" {
    puts "pin_access: via at (170 555) on inv_1 A"
    lassign [::pin_access_test::run [::pin_access_test::prepare on_track upright]] status line text
    list $status [::pin_access_test::fields $text inv_1 A pins {vias by track} {off track} {cut past the pin} flags]
} {0 {1 1:1 {} {} {}}}

test pin_access-flipped "instances in FS, FN and S are mapped back to the cell's own tracks" {
    puts "pin_access: vias on inv_1 A in FS, FN and S, and on inv_1 Y in FS"
    lassign [::pin_access_test::run [::pin_access_test::prepare flipped {flipped mirrored turned upright_y}]] status line text
    list $status [::pin_access_test::fields $text inv_1 A pins {vias by track} flags] \
        [::pin_access_test::fields $text inv_1 Y pins {vias by track} {cut past the pin} flags]
} {0 {3 1:3 {}} {1 5:1 {} {}}}

test pin_access-off-track "a via 1 unit above track 1 is reported off every track" {
    puts "pin_access: via at (170 556) on inv_1 A"
    lassign [::pin_access_test::run [::pin_access_test::prepare off_track shifted]] status line text
    list $status [::pin_access_test::fields $text inv_1 A pins {vias by track} {off track}] \
        [::pin_access_test::items $text "vias off every track"]
} {0 {1 {} 1} {{shifted inv_1 A, placed N at (1920 0): L1M1_PR_MR at (2090 556), cell y 0.5560 um}}}

test pin_access-cut-past "a cut that overlaps the pin by 1 unit lands on its track and reaches 169 units past the pin" {
    puts "pin_access: via at (339 555) on inv_1 A"
    lassign [::pin_access_test::run [::pin_access_test::prepare cut_past past]] status line text
    list $status [::pin_access_test::fields $text inv_1 A {vias by track} {cut past the pin} flags]
} {0 {1:1 {1 at 169 nm} {}}}

test pin_access-beside "a via whose cut only touches the pin is reported as a via off the pin" {
    puts "pin_access: via at (340 555) beside inv_1 A"
    lassign [::pin_access_test::run [::pin_access_test::prepare beside beside]] status line text
    list $status [::pin_access_test::fields $text inv_1 A {vias by track} flags] \
        [::pin_access_test::items $text "pins reached without a via on the pin"]
} {0 {{} {OTHER 1}} {{beside inv_1 A, placed N at (5760 0): via off the pin, L1M1_PR_MR at (6100 555)}}}

test pin_access-li1-wire "a pin reached by an li1 wire is reported as such" {
    puts "pin_access: li1 wire from inv_1 A to a via outside the cell"
    lassign [::pin_access_test::run [::pin_access_test::prepare li1_wire wired]] status line text
    list $status [::pin_access_test::fields $text inv_1 A {vias by track} flags] \
        [::pin_access_test::items $text "pins reached without a via on the pin"]
} {0 {{} {OTHER 1}} {{wired inv_1 A, placed N at (7680 0): li1 wire onto the pin}}}

test pin_access-met1 "a pin reached on its own met1 is reported as such, and a met1 wire beside that met1 is not" {
    puts "pin_access: met1 onto the met1 of and2_1 X, and a met1 wire beside it"
    lassign [::pin_access_test::run [::pin_access_test::prepare met1 {upright metal metal_off}]] status line text
    list $status [::pin_access_test::fields $text and2_1 X pins flags] \
        [::pin_access_test::items $text "pins reached without a via on the pin"] \
        [::pin_access_test::items $text "pins not reached"]
} {0 {2 {OTHER 1, UNREACHED 1}} {{metal and2_1 X, placed N at (4800 6660): met1 onto the pin's own met1}} {{metal_off and2_1 X, placed N at (7200 6660): no via, li1 or met1 of net net_metal_off touches the pin}}}

test pin_access-unrouted "a pin on a net without routing is reported as not reached" {
    puts "pin_access: one routed and one unrouted inv_1 A"
    lassign [::pin_access_test::run [::pin_access_test::prepare unrouted {upright unrouted}]] status line text
    list $status [::pin_access_test::fields $text inv_1 A pins {vias by track} flags] \
        [::pin_access_test::items $text "pins not reached"]
} {0 {2 1:1 {UNREACHED 1}} {{unrouted inv_1 A, placed N at (9600 0): net net_unrouted has no routing}}}

test pin_access-unreachable "a landing on a track the kit leaves out is flagged, one on a listed track is not" {
    puts "pin_access: inv_1 A on track 1 with the kit's tracks 2 to 6, and inv_1 Y on track 5"
    set edit {string map {{A: 6 crossings, tracks 1 2 3 4 5 6} {A: 5 crossings, tracks 2 3 4 5 6}} $text}
    lassign [::pin_access_test::run [::pin_access_test::prepare unreachable {upright flipped upright_y} $edit]] status line text
    list $status [::pin_access_test::fields $text inv_1 A {kit tracks} flags] \
        [::pin_access_test::fields $text inv_1 Y flags] \
        [::pin_access_test::items $text "landings on tracks the kit calls unreachable"]
} {0 {{2 3 4 5 6} {UNREACHABLE 1}} {{}} {{inv_1 A track 1: flipped, placed FS at (0 3330), L1M1_PR_MR at (170 6105)} {inv_1 A track 1: upright, placed N at (0 0), L1M1_PR_MR at (170 555)}}}

test pin_access-minimum "a pin at the kit's minimum of 2 is flagged, one with 3 is not, one with 1 is below" {
    puts "pin_access: buf_2 A with 3, 2 and 1 crossings"
    set outcome {}
    foreach {name edit} {
        three {}
        two {string map {{A: 3 crossings, tracks 3 4 5} {A: 2 crossings, tracks 3 4}} $text}
        one {string map {{  pin buf_2 A: 3 crossings, tracks 3 4 5} "  warning below_minimum: buf_2: pin A has 1 reachable crossing (track 3), fewer than the minimum of 2\n  pin buf_2 A: 1 crossing, track 3"} $text}
    } {
        lassign [::pin_access_test::run [::pin_access_test::prepare minimum_$name upright $edit]] status line text
        lappend outcome $status [::pin_access_test::fields $text buf_2 A flags] \
            [lsearch -all -inline -glob [::pin_access_test::items $text "pins at or below the kit's minimum of 2 crossings"] buf_2*]
    }
    set outcome
} {0 {{}} {} 0 MINIMUM {{buf_2 A: tracks 3 4}} 0 {{BELOW MINIMUM}} {{buf_2 A: 1 crossings}}}

test pin_access-no-def "a missing DEF fails" {
    puts "pin_access: no DEF"
    lassign [::pin_access_test::run [::pin_access_test::prepare no_def none]] status line
    list $status [string match "pin_access: *no_def/case.def not found or empty" $line]
} {1 1}

test pin_access-garbled-def "a DEF cut off in its components fails" {
    puts "pin_access: DEF cut after 300 characters"
    set work [::pin_access_test::prepare garbled_def upright]
    set path [file join $work case.def]
    set handle [open $path]
    set text [read $handle 300]
    close $handle
    ::pin_access_test::spit $path $text
    lassign [::pin_access_test::run $work] status line
    list $status [string match "pin_access: *case.def could not be read: *" $line]
} {1 1}

test pin_access-no-via "a DEF without any li1-to-met1 via fails" {
    puts "pin_access: DEF without routing"
    lassign [::pin_access_test::run [::pin_access_test::prepare no_via unrouted]] status line
    list $status [string match "pin_access: *case.def holds no li1-to-met1 via" $line]
} {1 1}

test pin_access-rotated "an instance rotated out of its row fails" {
    puts "pin_access: inv_1 placed W"
    set work [::pin_access_test::prepare rotated upright]
    set path [file join $work case.def]
    set handle [open $path]
    set text [read $handle]
    close $handle
    ::pin_access_test::spit $path [string map {"( 0 0 ) N ;" "( 0 0 ) W ;"} $text]
    lassign [::pin_access_test::run $work] status line
    list $status $line
} {1 {pin_access: instance upright is placed W, which is not a row orientation}}

test pin_access-kit-missing "a missing kit report fails" {
    puts "pin_access: no kit report"
    lassign [::pin_access_test::run [::pin_access_test::prepare kit_missing upright none]] status line
    list $status [string match "pin_access: *kit.txt not found or empty" $line]
} {1 1}

test pin_access-kit-faults "a kit report without access lines, or with a pin missing, garbled, extra or repeated, or a stray line, fails" {
    puts "pin_access: eight damaged kit reports"
    set outcome {}
    foreach {name edit} {
        no_section {regsub -all -line {^(access:|  pin).*\n} $text {}}
        not_run {regsub -all -line {^(access:.*|  pin.*)$} $text {} text
            regsub -line {^result: .*$} $text "access: did not run, because the template could not be read\n\nresult: 1 checks did not run"}
        missing {regsub -line {^  pin inv_1 Y: .*\n} $text {}}
        garbled {string map {{A: 6 crossings} {A: six crossings}} $text}
        miscounted {string map {{A: 6 crossings, tracks 1 2 3 4 5 6} {A: 5 crossings, tracks 1 2 3 4 5 6}} $text}
        extra {string map {"  pin conb_1 LO" "  pin conb_1 EN: 2 crossings, tracks 1 2\n  pin conb_1 LO"} $text}
        repeated {string map {"  pin conb_1 LO" "  pin inv_1 A: 6 crossings, tracks 1 2 3 4 5 6\n  pin conb_1 LO"} $text}
        stray {string map {"  pin conb_1 LO" "  conb_1 LO: 4 crossings\n  pin conb_1 LO"} $text}
    } {
        lassign [::pin_access_test::run [::pin_access_test::prepare kit_$name upright $edit]] status line
        puts "  $name: $line"
        lappend outcome $status [regsub {\S*kit\.txt} $line REPORT]
    }
    set outcome
} {1 {pin_access: REPORT has no access section} 1 {pin_access: the kit's access check did not run: access: did not run, because the template could not be read} 1 {pin_access: pin inv_1 Y has no line in the kit's access section} 1 {pin_access: line 12 of REPORT does not parse: pin inv_1 A: six crossings, tracks 1 2 3 4 5 6} 1 {pin_access: line 12 of REPORT does not parse: pin inv_1 A: 5 crossings, tracks 1 2 3 4 5 6} 1 {pin_access: the kit lists pin conb_1 EN, which the library's LEF does not hold} 1 {pin_access: line 24 of REPORT gives pin inv_1 A a second time} 1 {pin_access: line 24 of REPORT does not parse: conb_1 LO: 4 crossings}}
