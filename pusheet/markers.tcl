# KLayout marker database of a report

namespace eval ::pusheet::markers {
    variable number {-?[0-9]+(?:\.[0-9]+)?}
}

# Return the cell, boxes and points in um that a finding's text names
# A finding starts with its cell, or with its abstract and then its cell; boxes are
# written (x0, y0)-(x1, y1) and points "at (x, y)".
proc ::pusheet::markers::place {finding cells} {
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
proc ::pusheet::markers::xml {text} {
    return [string map {& &amp; < &lt; > &gt; \" &quot;} $text]
}

proc ::pusheet::markers::quoted {text} {
    return "'[string map [list \\ \\\\ ' \\'] $text]'"
}

# Write the marker database of the report's checks
# Each check is a category, and each item {check cell boxes points edges text} goes
# on its cell with its boxes, points and edges in um.
proc ::pusheet::markers::write {path description top cells sections checks items} {
    set lines [list {<?xml version="1.0" encoding="utf-8"?>} <report-database>]
    lappend lines " <description>[xml $description]</description>" " <original-file/>" \
        " <generator>bin/pusheet</generator>" " <top-cell>[xml $top]</top-cell>" " <tags>" " </tags>" " <categories>"
    foreach check $checks {
        set section [dict get $sections $check]
        set about [expr {[dict get $section status] eq "ran" ? "ran" : "did not run, [dict get $section reason]"}]
        lappend lines "  <category>" "   <name>[xml $check]</name>" "   <description>[xml $about]</description>" \
            "   <categories>" "   </categories>" "  </category>"
    }
    lappend lines " </categories>" " <cells>"
    foreach cell [list $top {*}[dict keys $cells]] {
        lappend lines "  <cell>" "   <name>[xml $cell]</name>" "   <variant/>" "   <layout-name/>" \
            "   <references>" "   </references>" "  </cell>"
    }
    lappend lines " </cells>" " <items>"
    foreach item $items {
        lassign $item check cell boxes points edges text
        lappend lines "  <item>" "   <tags/>" "   <category>[xml $check]</category>" "   <cell>[xml $cell]</cell>" \
            "   <visited>false</visited>" "   <multiplicity>1</multiplicity>" "   <comment/>" "   <image/>" "   <values>"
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
proc ::pusheet::markers::top {sizes unit_um} {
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
