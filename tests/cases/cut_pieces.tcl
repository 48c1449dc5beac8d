# Check case: mcons of the library's cells replaced by met1 written in pieces

namespace eval ::cut_pieces {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable folder [file join $root build tests checks pieces]

    # name, cell, mcon box in nm, and how the met1 square is written
    variable cases {
        halves_tap         tap      {155 -85 325 85}    side
        halves_conb_1      conb_1   {155 -85 325 85}    stacked
        halves_inv_1       inv_1    {155 -85 325 85}    side
        halves_xor2_1      xor2_1   {2555 -85 2725 85}  stacked
        halves_conb_1_top  conb_1   {1115 3245 1285 3415} side
        collinear_xor2_1   xor2_1   {425 1210 595 1380} collinear
        collinear_tgmux2_1 tgmux2_1 {425 1210 595 1380} collinear
    }
}
source [file join $::cut_pieces::root pusheet gds.tcl]

# Return the met1 pieces of one way of writing a box
proc ::cut_pieces::pieces {how x0 y0 x1 y1} {
    set xm [expr {($x0 + $x1) / 2}]
    set ym [expr {($y0 + $y1) / 2}]
    switch -- $how {
        side {
            return [list [::pusheet::gds::rect 68 20 $x0 $y0 $xm $y1] [::pusheet::gds::rect 68 20 $xm $y0 $x1 $y1]]
        }
        stacked {
            return [list [::pusheet::gds::rect 68 20 $x0 $y0 $x1 $ym] [::pusheet::gds::rect 68 20 $x0 $ym $x1 $y1]]
        }
        collinear {
            return [list [::pusheet::gds::polygon 68 20 [list $x0 $y0 $xm $y0 $x1 $y0 $x1 $y1 $x0 $y1]]]
        }
    }
    error "cut_pieces: unknown way $how"
}

# Write the damaged copy, the copy with its mcon kept, and the copy whose pieces make a 175 nm square
proc ::cut_pieces::write {name cell box how} {
    variable root
    variable folder
    set library [::pusheet::gds::read [file join $root build gds $cell.gds]]
    set elements [dict get $library cells $cell]
    lassign $box x0 y0 x1 y1
    set mcon [list $x0 $y0 $x1 $y0 $x1 $y1 $x0 $y1 $x0 $y0]
    set index [lsearch -exact [lmap element $elements {
        expr {[dict get $element kind] eq "boundary" && [dict get $element layer] == 67 &&
              [dict get $element datatype] == 44 && [dict get $element xy] eq $mcon}
    }] 1]
    if {$index < 0} {
        error "cut_pieces: $cell has no mcon at $box"
    }
    set without [lreplace $elements $index $index]
    foreach {variant kept pieces} [list \
            damaged $without [pieces $how $x0 $y0 $x1 $y1] \
            covered $elements [pieces $how $x0 $y0 $x1 $y1] \
            larger $without [pieces $how $x0 $y0 [expr {$x1 + 5}] [expr {$y1 + 5}]]] {
        dict set library cells $cell [list {*}$kept {*}$pieces]
        ::pusheet::gds::write [file join $folder ${name}_$variant.gds] $library
    }
}

file mkdir $::cut_pieces::folder
foreach {name cell box how} $::cut_pieces::cases {
    ::cut_pieces::write $name $cell $box $how
}
puts "cut pieces case: wrote [expr {[llength $::cut_pieces::cases] / 4 * 3}] copies in $::cut_pieces::folder"
