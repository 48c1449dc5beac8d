# Rectilinear geometry on database units

namespace eval ::pusheet::region {}

# Return the bounding box of a flat coordinate list
proc ::pusheet::region::bbox {xy} {
    set xs {}
    set ys {}
    foreach {x y} $xy {
        lappend xs $x
        lappend ys $y
    }
    if {![llength $xs]} {
        error "region: no points"
    }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
        [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
}

# Return the rectangle of a closed boundary, or "" when it is no rectangle
proc ::pusheet::region::rectangle {xy} {
    set points [llength $xy]
    if {$points == 10 && [lrange $xy 0 1] eq [lrange $xy 8 9]} {
        set xy [lrange $xy 0 7]
    }
    if {[llength $xy] != 8} {
        return ""
    }
    lassign [bbox $xy] x0 y0 x1 y1
    if {$x0 == $x1 || $y0 == $y1} {
        return ""
    }
    foreach {x y} $xy {
        if {($x != $x0 && $x != $x1) || ($y != $y0 && $y != $y1)} {
            return ""
        }
    }
    set corners [lsort -unique [lmap {x y} $xy {list $x $y}]]
    if {[llength $corners] != 4} {
        return ""
    }
    return [list $x0 $y0 $x1 $y1]
}

# Tell whether box outer holds box inner
proc ::pusheet::region::contains {outer inner} {
    lassign $outer ox0 oy0 ox1 oy1
    lassign $inner ix0 iy0 ix1 iy1
    return [expr {$ox0 <= $ix0 && $oy0 <= $iy0 && $ox1 >= $ix1 && $oy1 >= $iy1}]
}
