# Report, marker database and layout of a run

namespace eval ::pusheet::report {
    variable severities {error warning convention}
    variable number {-?[0-9]+(?:\.[0-9]+)?}
    variable convention_keys {name check class pattern about reason}
}

# Start a report of the checks {check namespace ...}, in the order it gives them
# Each namespace holds the check's classes and its procedure run_CHECK.
proc ::pusheet::report::begin {checks} {
    variable order $checks
    variable sections {}
    variable conventions {}
}

# Record a check that ran, from a dict of its scope, findings, note, lines and what it did not judge
proc ::pusheet::report::ran {check result} {
    variable sections
    set section [dict merge {scope "" findings {} note "" lines {} unjudged {}} $result]
    dict set section status ran
    dict set sections $check $section
}

# Record a check that did not run
proc ::pusheet::report::not_run {check reason} {
    variable sections
    dict set sections $check [dict create status "did not run" reason $reason findings {}]
}

# Run one check, which returns the dict that ran takes
# A check that fails is left not run, with its error as the reason.
proc ::pusheet::report::run {check} {
    variable order
    set command [dict get $order $check]::run_$check
    if {[catch {$command} result]} {
        not_run $check "because $result"
        return
    }
    ran $check $result
}

# Return the classes of a check as a list of {key severity title pattern}
# A check gives each class error or warning; only a library description makes a convention.
proc ::pusheet::report::classes {check} {
    variable order
    set table [set [dict get $order $check]::classes]
    if {![dict exists $table $check] || [llength [dict get $table $check]] % 4} {
        error "report: check $check has no classes, or a class of other than four fields"
    }
    set classes {}
    foreach {key severity title pattern} [dict get $table $check] {
        if {$severity ni {error warning}} {
            error "report: class $key of $check has the severity $severity"
        }
        lappend classes [list $key $severity $title $pattern]
    }
    return $classes
}

# Read the conventions a library description names, or stop on one that is garbled
# A convention refines a class of warnings of one check, so it never hides an error.
proc ::pusheet::report::conventions {library} {
    variable order
    variable conventions
    variable convention_keys
    set conventions {}
    if {![dict exists $library conventions]} {
        return
    }
    set names {}
    foreach entry [dict get $library conventions] {
        if {[catch {dict size $entry}] || [llength $entry] % 2} {
            error "a convention is not a dict: $entry"
        }
        foreach key $convention_keys {
            if {![dict exists $entry $key] || [string trim [dict get $entry $key]] eq ""} {
                error "a convention gives no $key: $entry"
            }
        }
        foreach key [dict keys $entry] {
            if {$key ni $convention_keys} {
                error "convention [dict get $entry name] has the unknown key $key"
            }
        }
        dict with entry {}
        if {![regexp {^\w+$} $name] || $name in $names} {
            error "convention name \"$name\" is not a single word, or is given twice"
        }
        lappend names $name
        if {![dict exists $order $check]} {
            error "convention $name names the check $check, which the kit does not have"
        }
        set found ""
        foreach item [classes $check] {
            if {[lindex $item 0] eq $class} {
                set found $item
            }
            if {[lindex $item 0] eq $name} {
                error "convention $name has the name of a class of $check"
            }
        }
        if {$found eq ""} {
            error "convention $name names the class $class, which $check does not have"
        }
        if {[lindex $found 1] ne "warning"} {
            error "convention $name names the class $class of $check, whose findings are [lindex $found 1]s, and only warnings can be a convention"
        }
        if {[catch {regexp -- $pattern ""} message]} {
            error "convention $name has a pattern that does not parse: $message"
        }
        lappend conventions $entry
    }
}

# Sort a check's findings into its classes, errors first, and return each class as a dict
# A finding that fits no class is an error of its own class, unclassified.
proc ::pusheet::report::sort {check findings} {
    variable conventions
    variable severities
    set table [classes $check]
    set refined [lmap entry $conventions {expr {[dict get $entry check] eq $check ? $entry : [continue]}}]
    set found {}
    foreach finding $findings {
        set key unclassified
        foreach item $table {
            if {[regexp -- [lindex $item 3] $finding]} {
                set key [lindex $item 0]
                break
            }
        }
        foreach entry $refined {
            if {[dict get $entry class] eq $key && [regexp -- [dict get $entry pattern] $finding]} {
                set key [dict get $entry name]
                break
            }
        }
        dict lappend found $key $finding
    }

    # Give every class that has findings, and every convention, in order of severity
    set classes {}
    set entries [list [dict create key unclassified severity error title "a finding that fits no class of the check"]]
    foreach item $table {
        lassign $item key severity title
        lappend entries [dict create key $key severity $severity title $title]
    }
    foreach entry $refined {
        lappend entries [dict create key [dict get $entry name] severity convention title [dict get $entry about] \
            within [dict get $entry class] reason [dict get $entry reason]]
    }
    foreach severity $severities {
        foreach entry $entries {
            set key [dict get $entry key]
            if {[dict get $entry severity] ne $severity || (![dict exists $found $key] && $severity ne "convention")} {
                continue
            }
            dict set entry findings [expr {[dict exists $found $key] ? [dict get $found $key] : {}}]
            lappend classes $entry
        }
    }
    return $classes
}

# Return the count of each severity in some classes, as a dict
proc ::pusheet::report::tally {classes} {
    variable severities
    set counts {}
    foreach severity $severities {
        dict set counts $severity 0
    }
    foreach class $classes {
        dict incr counts [dict get $class severity] [llength [dict get $class findings]]
    }
    return $counts
}

# Return a count of findings by severity as text
proc ::pusheet::report::tally_text {counts} {
    return [join [lmap {severity count} $counts {string cat "$count $severity" s}] ", "]
}

# Return the report lines of one check that ran
proc ::pusheet::report::section {check section classes} {
    set library [::pusheet::kit::needs name]
    set findings [dict get $section findings]
    set line "$check: ran on [dict get $section scope], [llength $findings] findings ([tally_text [tally $classes]])"
    if {[dict get $section note] ne ""} {
        append line ", [dict get $section note]"
    }
    set lines [list $line]

    # Say what the check left out
    set unjudged [dict get $section unjudged]
    if {![llength $unjudged]} {
        lappend lines "  not judged: nothing"
    }
    foreach item $unjudged {
        lappend lines "  not judged: $item"
    }

    # Give each class with its count and an example, then every finding in the same order
    foreach class $classes {
        set count [llength [dict get $class findings]]
        set line "  class [dict get $class key], [dict get $class severity], $count findings: [dict get $class title]"
        if {[dict get $class severity] eq "convention"} {
            append line " (a convention of $library within class [dict get $class within]: [dict get $class reason])"
        }
        lappend lines $line
        if {$count} {
            lappend lines "    for example: [lindex [dict get $class findings] 0]"
        }
    }
    foreach class $classes {
        foreach finding [dict get $class findings] {
            lappend lines "  [dict get $class severity] [dict get $class key]: $finding"
        }
    }
    foreach line [dict get $section lines] {
        lappend lines "  $line"
    }
    return $lines
}

# Write the report, the marker database and the layout, and return the exit status
proc ::pusheet::report::write {path command} {
    variable order
    variable sections
    variable severities
    set lines [list "# Generated by bin/pusheet: $command, at commit [::pusheet::kit::commit]" \
        {*}[::pusheet::kit::read_lines] {*}[set ::pusheet::kit::header] ""]
    set missing 0
    set totals [tally {}]
    set items {}
    foreach check [dict keys $order] {
        if {![dict exists $sections $check]} {
            not_run $check "because [set ::pusheet::kit::blocker]"
        }
        set section [dict get $sections $check]
        if {[dict get $section status] ne "ran"} {
            incr missing
            lappend lines "$check: did not run, [dict get $section reason]"
            continue
        }
        set classes [sort $check [dict get $section findings]]
        dict set sections $check classes $classes
        lappend lines {*}[section $check $section $classes]
        dict for {severity count} [tally $classes] {
            dict incr totals $severity $count
        }
    }
    set findings [tcl::mathop::+ {*}[dict values $totals]]
    if {$missing} {
        set status 2
        lappend lines "" "result: $missing checks did not run, $findings findings ([tally_text $totals])"
    } elseif {$findings} {
        set status 1
        lappend lines "" "result: $findings findings ([tally_text $totals])"
    } else {
        set status 0
        lappend lines "" "result: clean"
    }
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    puts [join $lines \n]
    puts "pusheet: wrote $path"
    layout [file rootname $path] $command
    return $status
}

# Write the marker database and the layout beside the report
# The layout holds every cell read and every cell built, placed in rows under one top cell.
proc ::pusheet::report::layout {base command} {
    variable order
    variable sections
    upvar #0 ::pusheet::kit::sizes sizes ::pusheet::kit::built built ::pusheet::kit::sources sources \
        ::pusheet::kit::unit_um unit_um
    set top [file tail $base]_layout

    # Place each finding, building the pair of cells that an abutment finding names
    set items {}
    foreach check [dict keys $order] {
        set section [dict get $sections $check]
        if {![dict exists $section classes]} {
            continue
        }
        foreach class [dict get $section classes] {
            set path [list $check [dict get $class severity] [dict get $class key]]
            foreach finding [dict get $class findings] {
                lappend items [list $path {*}[placement $check $finding] $finding]
            }
        }
    }
    foreach item $items {
        set cell [lindex $item 1]
        if {$cell ne "" && ![dict exists $sizes $cell] && ![dict exists $built $cell]} {
            error "layout: finding placed on $cell, which the layout does not hold"
        }
    }
    set items [lmap item $items {
        if {[lindex $item 1] eq ""} {
            list [lindex $item 0] $top {} {} {} [lindex $item end]
        } else {
            set item
        }
    }]

    # Size the cells built, from the cells they place
    set cells $sizes
    dict for {cell elements} $built {
        set width 0
        set height 0
        foreach element $elements {
            lassign [dict get $element xy] x y
            lassign [dict get $sizes [dict get $element sname]] w h
            set columns [expr {[dict exists $element columns] ? [dict get $element columns] : 1}]
            set width [expr {max($width, abs($x) + $columns * $w)}]
            set height [expr {max($height, abs($y) + $h)}]
        }
        dict set cells $cell [list $width $height]
    }
    set count [markers $base.lyrdb $command $top $cells $items]

    # Write no layout where no GDS was read, since its units are not known
    file delete $base.gds
    if {$unit_um eq ""} {
        puts "pusheet: wrote [::pusheet::kit::shown $base.lyrdb] with $count markers and no layout, because no GDS was read"
        return
    }
    set library [::pusheet::gds::library $top [dict merge $built [dict create $top [top $cells $unit_um]]]]
    dict set library db_unit_m [expr {$unit_um * 1e-6}]
    ::pusheet::gds::write $base.gds $library -sources $sources
    puts "pusheet: wrote [::pusheet::kit::shown $base.lyrdb] with $count markers and [::pusheet::kit::shown $base.gds] with [dict size $cells] cells"
}

# Return the cell, boxes, points and edges of one finding, or no cell where it has none
# An array finding goes on its row. An abutment finding goes on the first pair of cells
# it names, built here, with an edge along the shared edge or rail.
proc ::pusheet::report::placement {check finding} {
    upvar #0 ::pusheet::kit::sizes sizes ::pusheet::kit::built built ::pusheet::kit::frames frames \
        ::pusheet::kit::unit_um unit
    lassign [place $finding $sizes] cell boxes points
    if {$check eq "array" && [dict exists $built array__$cell]} {
        return [list array__$cell $boxes $points {}]
    }
    set name {[^ ]+}
    if {$check ne "abutment" || ![regexp "^($name) \\((\\w+)\\) (then|under|over) ($name) \\((\\w+)\\): " $finding \
            -> first first_way joining second second_way]} {
        return [list $cell $boxes $points {}]
    }
    if {![dict exists $frames $first] || ![dict exists $frames $second]} {
        error "layout: abutment finding names a cell with no frame: $finding"
    }
    set pair pair__${first}__${first_way}__${joining}__${second}__${second_way}
    lassign [dict get $frames $first] ax0 ay0 ax1 ay1
    lassign [dict get $frames $second] bx0 by0 bx1 by1
    set width [expr {$ax1 - $ax0}]
    set height [expr {$ay1 - $ay0}]
    if {$joining eq "then"} {
        set elements [list [placed $first $first_way [expr {-$ax0}] [expr {-$ay0}] $ax0 $ax1] \
            [placed $second $second_way [expr {$width - $bx0}] [expr {-$by0}] $bx0 $bx1]]
        set edge [list [expr {$width * $unit}] 0 [expr {$width * $unit}] [expr {$height * $unit}]]
    } else {
        # A flipped row shares the rail above the first cell, or below it
        set lower [expr {$joining eq "under" ? 0 : $height}]
        set upper [expr {$joining eq "under" ? $height : 0}]
        set elements [list [placed $first $first_way [expr {-$ax0}] [expr {$lower - $ay0}] $ax0 $ax1] \
            [placed $second $second_way [expr {-$bx0}] [expr {$upper + $height + $by0}] $bx0 $bx1]]
        set y [expr {$height * $unit}]
        set edge [list 0 $y [expr {max($ax1 - $ax0, $bx1 - $bx0) * $unit}] $y]
    }
    dict set built $pair $elements
    return [list $pair {} {} [list $edge]]
}

# Return a reference to a cell in a row orientation at a point
# FN and S mirror the cell about its own y axis, so they are moved by its width.
proc ::pusheet::report::placed {cell orientation x y x0 x1} {
    switch -- $orientation {
        N { return [::pusheet::gds::ref $cell $x $y] }
        FN { return [::pusheet::gds::ref $cell [expr {$x + $x0 + $x1}] $y -reflect 1 -angle 180] }
        FS { return [::pusheet::gds::ref $cell $x $y -reflect 1] }
        S { return [::pusheet::gds::ref $cell [expr {$x + $x0 + $x1}] $y -angle 180] }
    }
    error "layout: no orientation $orientation"
}

# Return the cell, boxes and points in um that a finding's text names
# A finding starts with its cell, or with its abstract and then its cell; boxes are
# written (x0, y0)-(x1, y1) and points "at (x, y)".
proc ::pusheet::report::place {finding cells} {
    variable number
    set cell ""
    foreach word [lrange [split [string map {": " \x1f} $finding] \x1f] 0 1] {
        if {[dict exists $cells $word]} {
            set cell $word
            break
        }
    }
    set boxes {}
    set pair "\\(($number), ($number)\\)"
    foreach {all x0 y0 x1 y1} [regexp -all -inline "$pair-$pair" $finding] {
        lappend boxes [list $x0 $y0 $x1 $y1]
    }
    set points {}
    foreach {all x y} [regexp -all -inline "at ${pair}(?!-)" $finding] {
        lappend points [list $x $y]
    }
    return [list $cell $boxes $points]
}

# Quote a string for XML, and a text value for KLayout's reader
proc ::pusheet::report::xml {text} {
    return [string map {& &amp; < &lt; > &gt; \" &quot;} $text]
}

proc ::pusheet::report::quoted {text} {
    return "'[string map [list \\ \\\\ ' \\'] $text]'"
}

# Write the marker database of the report's checks and return its item count
# Each check is a category, with a category for each severity of its findings and in that one
# for each class. Each item {path cell boxes points edges text} goes on its cell with its boxes,
# points and edges in um, in the category of its path {check severity class}, tagged with its severity.
proc ::pusheet::report::markers {path description top cells items} {
    variable order
    variable sections
    variable severities
    set lines [list {<?xml version="1.0" encoding="utf-8"?>} <report-database>]
    lappend lines " <description>[xml $description]</description>" " <original-file/>" \
        " <generator>bin/pusheet</generator>" " <top-cell>[xml $top]</top-cell>" " <tags>"
    foreach severity $severities {
        lappend lines "  <tag>" "   <name>$severity</name>" "   <description/>" "  </tag>"
    }
    lappend lines " </tags>" " <categories>"
    foreach check [dict keys $order] {
        set section [dict get $sections $check]
        set about [expr {[dict get $section status] eq "ran" ? "ran" : "did not run, [dict get $section reason]"}]
        lappend lines "  <category>" "   <name>[xml $check]</name>" "   <description>[xml $about]</description>" "   <categories>"
        set classes [expr {[dict exists $section classes] ? [dict get $section classes] : {}}]
        foreach severity $severities {
            set members [lmap class $classes {expr {[dict get $class severity] eq $severity ? $class : [continue]}}]
            if {![llength $members]} {
                continue
            }
            lappend lines "    <category>" "     <name>$severity</name>" "     <description/>" "     <categories>"
            foreach class $members {
                set about [dict get $class title]
                if {$severity eq "convention"} {
                    append about " (within class [dict get $class within]: [dict get $class reason])"
                }
                lappend lines "      <category>" "       <name>[xml [dict get $class key]]</name>" \
                    "       <description>[xml $about]</description>" "       <categories>" "       </categories>" "      </category>"
            }
            lappend lines "     </categories>" "    </category>"
        }
        lappend lines "   </categories>" "  </category>"
    }
    lappend lines " </categories>" " <cells>"
    foreach cell [list $top {*}[dict keys $cells]] {
        lappend lines "  <cell>" "   <name>[xml $cell]</name>" "   <variant/>" "   <layout-name/>" \
            "   <references>" "   </references>" "  </cell>"
    }
    lappend lines " </cells>" " <items>"
    foreach item $items {
        lassign $item category cell boxes points edges text
        lappend lines "  <item>" "   <tags>[lindex $category 1]</tags>" "   <category>[xml [join $category .]]</category>" \
            "   <cell>[xml $cell]</cell>" "   <visited>false</visited>" "   <multiplicity>1</multiplicity>" "   <comment/>" \
            "   <image/>" "   <values>"
        foreach box $boxes {
            lassign $box x0 y0 x1 y1
            lappend lines "    <value>box: ($x0,$y0;$x1,$y1)</value>"
        }
        foreach point $points {
            lassign $point x y
            lappend lines "    <value>label: ('',r0 $x,$y)</value>"
        }
        foreach edge $edges {
            lassign $edge x0 y0 x1 y1
            lappend lines "    <value>edge: ($x0,$y0;$x1,$y1)</value>"
        }
        lappend lines "    <value>text: [xml [quoted $text]]</value>" "   </values>" "  </item>"
    }
    lappend lines " </items>" </report-database>
    file mkdir [file dirname $path]
    set handle [open $path w]
    fconfigure $handle -encoding utf-8
    puts $handle [join $lines \n]
    close $handle
    return [llength $items]
}

# Return a top cell that places the given cells side by side in rows, each at its given size
proc ::pusheet::report::top {sizes unit_um} {
    set gap [expr {round(2.0 / $unit_um)}]
    set row_width [expr {round(200.0 / $unit_um)}]
    set x 0
    set y 0
    set tallest 0
    set elements {}
    dict for {cell size} $sizes {
        lassign $size width height
        if {$x > 0 && $x + $width > $row_width} {
            set x 0
            set y [expr {$y - $tallest - $gap}]
            set tallest 0
        }
        lappend elements [::pusheet::gds::ref $cell $x [expr {$y - $height}]]
        set x [expr {$x + $width + $gap}]
        set tallest [expr {max($tallest, $height)}]
    }
    return $elements
}

# Add signoff's verdict and its failing and open items to a library's report
# The checks never read signoff's output, because signoff runs them as faults before its report exists.
proc ::pusheet::report::verdict {path} {
    package require json
    set command "bin/pusheet report $path"
    set library [::pusheet::kit::describe $path]
    set output [file join $::root build reports [file rootname [file tail $path]].txt]
    if {![file isfile $output]} {
        error "no report at [::pusheet::kit::shown $output]; run bin/pusheet check $path first"
    }
    set handle [open $output]
    set text [read $handle]
    close $handle

    # Drop the section of an earlier run
    set at [string first "\n\n# Added by bin/pusheet report" $text]
    if {$at >= 0} {
        set text [string range $text 0 $at]
    }
    set text [string trimright $text \n]

    # Read signoff's report
    set status 0
    set lines [list "" "# Added by $command"]
    if {![dict exists $library signoff]} {
        lappend lines "signoff: did not run, because the library description names no signoff configuration"
        set status 2
    } else {
        set json [file join $::root build signoff [dict get $library signoff] report.json]
        set shown [::pusheet::kit::shown $json]
        if {![file isfile $json]} {
            lappend lines "signoff: did not run, because $shown is missing"
            set status 2
        } elseif {[catch {
            set handle [open $json]
            set data [read $handle]
            close $handle
            set report [::json::json2dict $data]
            foreach key {verdict checks} {
                if {![dict exists $report $key]} {
                    error "it has no $key"
                }
            }
        } message]} {
            lappend lines "signoff: did not run, because $shown does not parse: $message"
            set status 2
        } else {
            lappend lines "signoff: SIGNOFF [dict get $report verdict] [dict get $library signoff], from $shown"
            dict for {check section} [dict get $report checks] {
                if {[dict get $section status] eq "pass"} {
                    continue
                }
                set items [dict get $section items]
                set passed 0
                foreach item $items {
                    incr passed [expr {[dict get $item status] eq "pass"}]
                }
                lappend lines "  $check: [dict get $section status], $passed of [llength $items] items passed"
                foreach item $items {
                    if {[dict get $item status] ni {pass na}} {
                        set about [expr {[dict exists $item text] ? ": [dict get $item text]" : ""}]
                        lappend lines "    [dict get $item name]: [dict get $item status]$about"
                    }
                }
            }
        }
    }
    set handle [open $output w]
    puts $handle "$text\n[join $lines \n]"
    close $handle
    puts [join $lines \n]
    puts "pusheet: added signoff's verdict to [::pusheet::kit::shown $output]"
    return $status
}
