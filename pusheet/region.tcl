# Rectilinear geometry on database units

# A region is a list of slabs {y0 y1 {x0 x1 x2 x3 ...}} sorted by y. Intervals are
# sorted and neither overlap nor touch, and two slabs that meet with the same
# intervals are joined, so equal regions have equal lists.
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
    set region [polygon $xy]
    if {[llength $region] != 1 || [llength [lindex $region 0 2]] != 2} {
        return ""
    }
    lassign [lindex $region 0] y0 y1 intervals
    return [list [lindex $intervals 0] $y0 [lindex $intervals 1] $y1]
}

# Tell whether box outer holds box inner
proc ::pusheet::region::contains {outer inner} {
    lassign $outer ox0 oy0 ox1 oy1
    lassign $inner ix0 iy0 ix1 iy1
    return [expr {$ox0 <= $ix0 && $oy0 <= $iy0 && $ox1 >= $ix1 && $oy1 >= $iy1}]
}

# Merge sorted {start end} pairs into a flat list of disjoint intervals
proc ::pusheet::region::merge_intervals {pairs} {
    set merged {}
    foreach pair [lsort -integer -index 0 $pairs] {
        lassign $pair start end
        if {[llength $merged] && $start <= [lindex $merged end]} {
            if {$end > [lindex $merged end]} {
                lset merged end $end
            }
        } else {
            lappend merged $start $end
        }
    }
    return $merged
}

# Join slabs that meet and hold the same intervals, and drop empty ones
proc ::pusheet::region::canonical {slabs} {
    set region {}
    foreach slab $slabs {
        lassign $slab y0 y1 intervals
        if {![llength $intervals] || $y1 <= $y0} {
            continue
        }
        if {[llength $region]} {
            lassign [lindex $region end] py0 py1 pintervals
            if {$py1 == $y0 && $pintervals eq $intervals} {
                lset region end 1 $y1
                continue
            }
        }
        lappend region [list $y0 $y1 $intervals]
    }
    return $region
}

# Return the region of a list of boxes {x0 y0 x1 y1}
proc ::pusheet::region::boxes {boxes} {
    set ys {}
    set valid {}
    foreach box $boxes {
        lassign $box x0 y0 x1 y1
        if {$x1 <= $x0 || $y1 <= $y0} {
            continue
        }
        lappend valid [list $x0 $y0 $x1 $y1]
        lappend ys $y0 $y1
    }
    if {![llength $valid]} {
        return {}
    }
    set ys [lsort -integer -unique $ys]
    set valid [lsort -integer -index 1 $valid]

    # Sweep the slabs, keeping the boxes that span each one and merging their intervals in place
    set active {}
    set next 0
    set count [llength $valid]
    set slabs {}
    set last_top ""
    set last_intervals ""
    set bottom [lindex $ys 0]
    foreach top [lrange $ys 1 end] {
        while {$next < $count && [lindex $valid $next 1] <= $bottom} {
            lappend active [lindex $valid $next]
            incr next
        }
        set kept {}
        set pairs {}
        foreach box $active {
            if {[lindex $box 3] > $bottom} {
                lappend kept $box
                lappend pairs [lindex $box 0] [lindex $box 2]
            }
        }
        set active $kept
        set intervals {}
        foreach {start end} [lsort -integer -stride 2 -index 0 $pairs] {
            if {[llength $intervals] && $start <= [lindex $intervals end]} {
                if {$end > [lindex $intervals end]} {
                    lset intervals end $end
                }
            } else {
                lappend intervals $start $end
            }
        }
        if {[llength $intervals]} {
            if {$last_top == $bottom && $last_intervals eq $intervals} {
                lset slabs end 1 $top
            } else {
                lappend slabs [list $bottom $top $intervals]
                set last_intervals $intervals
            }
            set last_top $top
        }
        set bottom $top
    }
    return $slabs
}

# Return the region of a closed rectilinear boundary, filled by the non-zero rule
proc ::pusheet::region::polygon {xy} {
    if {[llength $xy] % 2 || [llength $xy] < 6} {
        error "region: a polygon needs at least three points"
    }
    if {[lindex $xy 0] != [lindex $xy end-1] || [lindex $xy 1] != [lindex $xy end]} {
        lappend xy {*}[lrange $xy 0 1]
    }

    # Take a plain rectangle directly
    if {[llength $xy] == 10} {
        lassign $xy ax ay bx by cx cy dx dy
        if {($ax == $bx && $by == $cy && $cx == $dx && $dy == $ay) ||
            ($ay == $by && $bx == $cx && $cy == $dy && $dx == $ax)} {
            set x0 [expr {$ax < $cx ? $ax : $cx}]
            set x1 [expr {$ax > $cx ? $ax : $cx}]
            set y0 [expr {$ay < $cy ? $ay : $cy}]
            set y1 [expr {$ay > $cy ? $ay : $cy}]
            if {$x1 > $x0 && $y1 > $y0} {
                return [list [list $y0 $y1 [list $x0 $x1]]]
            }
            return {}
        }
    }

    # Collect the vertical edges with their direction
    set edges {}
    set ys {}
    lassign [lrange $xy 0 1] lastx lasty
    foreach {x y} [lrange $xy 2 end] {
        if {$x != $lastx && $y != $lasty} {
            error "region: a non-Manhattan edge from ($lastx,$lasty) to ($x,$y)"
        }
        if {$x == $lastx && $y != $lasty} {
            lappend edges [list $x [expr {$y < $lasty ? $y : $lasty}] [expr {$y > $lasty ? $y : $lasty}] [expr {$y > $lasty ? 1 : -1}]]
        }
        lappend ys $y
        set lastx $x
        set lasty $y
    }
    set ys [lsort -integer -unique $ys]

    # Fill each slab between the edges that cross it
    set slabs {}
    for {set index 0} {$index < [llength $ys] - 1} {incr index} {
        set bottom [lindex $ys $index]
        set top [lindex $ys $index+1]
        set crossings {}
        foreach edge $edges {
            lassign $edge x low high direction
            if {$low <= $bottom && $high >= $top} {
                lappend crossings [list $x $direction]
            }
        }
        set winding 0
        set pairs {}
        foreach crossing [lsort -integer -index 0 $crossings] {
            lassign $crossing x direction
            if {$winding == 0} {
                set start $x
            }
            incr winding $direction
            if {$winding == 0 && $x > $start} {
                lappend pairs [list $start $x]
            }
        }
        lappend slabs [list $bottom $top [merge_intervals $pairs]]
    }
    return [canonical $slabs]
}

# Return the region of one flattened shape, or of a list of them
proc ::pusheet::region::shape {shape} {
    return [polygon [dict get $shape xy]]
}

proc ::pusheet::region::shapes {shapes} {
    set boxes {}
    foreach shape $shapes {
        lappend boxes {*}[rects [shape $shape]]
    }
    return [boxes $boxes]
}

# Return the boxes of a region
proc ::pusheet::region::rects {region} {
    set boxes {}
    foreach slab $region {
        lassign $slab y0 y1 intervals
        foreach {x0 x1} $intervals {
            lappend boxes [list $x0 $y0 $x1 $y1]
        }
    }
    return $boxes
}

# Combine two interval lists by and, or or minus
# Each list is sorted, and its intervals neither overlap nor touch.
proc ::pusheet::region::combine_intervals {op first second} {

    # Take an empty or equal side as it stands, since both lists are already merged
    if {$first eq $second} {
        return [expr {$op eq "minus" ? {} : $first}]
    }
    if {![llength $second]} {
        return [expr {$op eq "and" ? {} : $first}]
    }
    if {![llength $first]} {
        return [expr {$op eq "or" ? $second : {}}]
    }

    # Walk both sorted lists once, as each operation needs
    set count [llength $second]
    set result {}
    switch -- $op {
        minus {
            set j 0
            foreach {a0 a1} $first {
                while {$j < $count && [lindex $second $j+1] <= $a0} {
                    incr j 2
                }
                set start $a0
                for {set k $j} {$k < $count && [lindex $second $k] < $a1} {incr k 2} {
                    set b0 [lindex $second $k]
                    set b1 [lindex $second $k+1]
                    if {$b0 > $start} {
                        lappend result $start $b0
                    }
                    if {$b1 > $start} {
                        set start $b1
                    }
                }
                if {$start < $a1} {
                    lappend result $start $a1
                }
            }
        }
        and {
            set j 0
            foreach {a0 a1} $first {
                while {$j < $count && [lindex $second $j+1] <= $a0} {
                    incr j 2
                }
                for {set k $j} {$k < $count && [lindex $second $k] < $a1} {incr k 2} {
                    set b0 [lindex $second $k]
                    set b1 [lindex $second $k+1]
                    set low [expr {$a0 > $b0 ? $a0 : $b0}]
                    set high [expr {$a1 < $b1 ? $a1 : $b1}]
                    if {$low < $high} {
                        lappend result $low $high
                    }
                }
            }
        }
        or {
            # Take the intervals in order of their starts, joining those that overlap or touch
            set i 0
            set j 0
            set count_first [llength $first]
            while {$i < $count_first || $j < $count} {
                if {$j >= $count || ($i < $count_first && [lindex $first $i] <= [lindex $second $j])} {
                    set x0 [lindex $first $i]
                    set x1 [lindex $first $i+1]
                    incr i 2
                } else {
                    set x0 [lindex $second $j]
                    set x1 [lindex $second $j+1]
                    incr j 2
                }
                if {[llength $result] && $x0 <= [lindex $result end]} {
                    if {$x1 > [lindex $result end]} {
                        lset result end $x1
                    }
                } else {
                    lappend result $x0 $x1
                }
            }
        }
        default {
            error "region: unknown operation $op"
        }
    }
    return $result
}

# Combine two regions by and, or or minus, walking both slab lists once
proc ::pusheet::region::combine {op first second} {
    set ys {}
    foreach slab $first {
        lappend ys [lindex $slab 0] [lindex $slab 1]
    }
    foreach slab $second {
        lappend ys [lindex $slab 0] [lindex $slab 1]
    }
    set ys [lsort -integer -unique $ys]
    set slabs {}
    set index_first 0
    set index_second 0
    set count_first [llength $first]
    set count_second [llength $second]
    set last_top ""
    set last_intervals ""
    set bottom [lindex $ys 0]
    foreach top [lrange $ys 1 end] {
        while {$index_first < $count_first && [lindex $first $index_first 1] <= $bottom} {
            incr index_first
        }
        while {$index_second < $count_second && [lindex $second $index_second 1] <= $bottom} {
            incr index_second
        }
        set intervals_first {}
        if {$index_first < $count_first && [lindex $first $index_first 0] <= $bottom} {
            set intervals_first [lindex $first $index_first 2]
        }
        set intervals_second {}
        if {$index_second < $count_second && [lindex $second $index_second 0] <= $bottom} {
            set intervals_second [lindex $second $index_second 2]
        }
        set intervals [combine_intervals $op $intervals_first $intervals_second]

        # Join the slab to the one below where they meet with the same intervals, as canonical does
        if {[llength $intervals]} {
            if {$last_top == $bottom && $last_intervals eq $intervals} {
                lset slabs end 1 $top
            } else {
                lappend slabs [list $bottom $top $intervals]
                set last_intervals $intervals
            }
            set last_top $top
        }
        set bottom $top
    }
    return $slabs
}

proc ::pusheet::region::union {first second} {
    return [combine or $first $second]
}

proc ::pusheet::region::intersect {first second} {
    return [combine and $first $second]
}

proc ::pusheet::region::difference {first second} {
    return [combine minus $first $second]
}

# Return the part of a region within a box, cut to the box
proc ::pusheet::region::clip {region box} {
    lassign $box x0 y0 x1 y1
    if {$x1 <= $x0 || $y1 <= $y0} {
        return {}
    }

    # Find the first slab that ends above the box's bottom
    set low 0
    set high [llength $region]
    while {$low < $high} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $region $middle 1] <= $y0} {
            set low [expr {$middle + 1}]
        } else {
            set high $middle
        }
    }
    # Cut each slab's intervals to the box, which needs no sort because they are disjoint
    set slabs {}
    foreach slab [lrange $region $low end] {
        lassign $slab sy0 sy1 intervals
        if {$sy0 >= $y1} {
            break
        }
        set kept {}
        foreach {a b} $intervals {
            if {$b <= $x0} {
                continue
            }
            if {$a >= $x1} {
                break
            }
            lappend kept [expr {$a > $x0 ? $a : $x0}] [expr {$b < $x1 ? $b : $x1}]
        }
        lappend slabs [list [expr {$sy0 > $y0 ? $sy0 : $y0}] [expr {$sy1 < $y1 ? $sy1 : $y1}] $kept]
    }
    return [canonical $slabs]
}

# Return what of region inner lies outside region outer
proc ::pusheet::region::outside {inner outer} {
    set box [extent $inner]
    if {$box eq ""} {
        return {}
    }
    return [difference $inner [clip $outer $box]]
}

# Return the part of a region that lies outside a box, walking the region once
proc ::pusheet::region::beyond {region box} {
    lassign $box x0 y0 x1 y1
    if {$x1 <= $x0 || $y1 <= $y0} {
        return $region
    }
    set slabs {}
    foreach slab $region {
        lassign $slab sy0 sy1 intervals
        if {$sy1 <= $y0 || $sy0 >= $y1} {
            lappend slabs $slab
            continue
        }
        if {$sy0 < $y0} {
            lappend slabs [list $sy0 $y0 $intervals]
        }
        set rest {}
        foreach {a b} $intervals {
            if {$a < $x0} {
                lappend rest $a [expr {$b < $x0 ? $b : $x0}]
            }
            if {$b > $x1} {
                lappend rest [expr {$a > $x1 ? $a : $x1}] $b
            }
        }
        lappend slabs [list [expr {$sy0 > $y0 ? $sy0 : $y0}] [expr {$sy1 < $y1 ? $sy1 : $y1}] $rest]
        if {$sy1 > $y1} {
            lappend slabs [list $y1 $sy1 $intervals]
        }
    }
    return [canonical $slabs]
}

# Tell whether region inner lies inside region outer, edges included
# A single box is tested by clipping, which walks only the slabs it spans.
proc ::pusheet::region::inside {inner outer} {
    if {[llength $inner] == 1 && [llength [lindex $inner 0 2]] == 2} {
        lassign [lindex $inner 0] y0 y1 intervals
        lassign $intervals x0 x1
        return [expr {[clip $outer [list $x0 $y0 $x1 $y1]] eq $inner}]
    }
    return [expr {![llength [outside $inner $outer]]}]
}

# Tell whether a point lies on a region, inside or on its edge
proc ::pusheet::region::on {region x y} {
    foreach slab $region {
        lassign $slab y0 y1 intervals
        if {$y0 > $y} {
            break
        }
        if {$y > $y1} {
            continue
        }
        foreach {x0 x1} $intervals {
            if {$x >= $x0 && $x <= $x1} {
                return 1
            }
        }
    }
    return 0
}

# Return the area of a region
proc ::pusheet::region::area {region} {
    set area 0
    foreach slab $region {
        lassign $slab y0 y1 intervals
        foreach {x0 x1} $intervals {
            incr area [expr {($x1 - $x0) * ($y1 - $y0)}]
        }
    }
    return $area
}

# Return the bounding box of a region, or "" when it is empty
proc ::pusheet::region::extent {region} {
    if {![llength $region]} {
        return ""
    }
    set left {}
    set right {}
    foreach slab $region {
        lappend left [lindex $slab 2 0]
        lappend right [lindex $slab 2 end]
    }
    return [list [tcl::mathfunc::min {*}$left] [lindex $region 0 0] \
        [tcl::mathfunc::max {*}$right] [lindex $region end 1]]
}

# Return the connected parts of a region, joined where they share an edge of some length
# Parts that touch only at a corner stay apart, as Magic's connectivity keeps them.
proc ::pusheet::region::components {region} {
    set count [llength $region]

    # Number the intervals slab by slab
    set first {}
    set total 0
    foreach slab $region {
        lappend first $total
        incr total [expr {[llength [lindex $slab 2]] / 2}]
    }
    for {set id 0} {$id < $total} {incr id} {
        set parent($id) $id
    }

    # Join intervals of slabs that meet, where they overlap in x
    for {set slab 0} {$slab < $count - 1} {incr slab} {
        lassign [lindex $region $slab] y0 y1 lower
        lassign [lindex $region $slab+1] upper_y0 upper_y1 upper
        if {$y1 != $upper_y0} {
            continue
        }
        set base_lower [lindex $first $slab]
        set base_upper [lindex $first $slab+1]
        set i 0
        set j 0
        set lower_count [llength $lower]
        set upper_count [llength $upper]
        while {$i < $lower_count && $j < $upper_count} {
            set a1 [lindex $lower $i+1]
            set b1 [lindex $upper $j+1]
            if {min($a1, $b1) > max([lindex $lower $i], [lindex $upper $j])} {
                set a [expr {$base_lower + $i / 2}]
                while {$parent($a) != $a} {
                    set a $parent($a)
                }
                set b [expr {$base_upper + $j / 2}]
                while {$parent($b) != $b} {
                    set b $parent($b)
                }
                if {$a != $b} {
                    set parent($a) $b
                }
            }
            if {$a1 < $b1} {
                incr i 2
            } else {
                incr j 2
            }
        }
    }

    # Gather each part's slabs in order, then join them as a region
    set id 0
    set roots {}
    for {set slab 0} {$slab < $count} {incr slab} {
        lassign [lindex $region $slab] y0 y1 intervals
        foreach {x0 x1} $intervals {
            set root $id
            while {$parent($root) != $root} {
                set root $parent($root)
            }
            if {![info exists slabs($root)]} {
                lappend roots $root
                set slabs($root) {}
            }
            if {[llength $slabs($root)] && [lindex $slabs($root) end 0] == $y0} {
                lset slabs($root) end 2 [list {*}[lindex $slabs($root) end 2] $x0 $x1]
            } else {
                lappend slabs($root) [list $y0 $y1 [list $x0 $x1]]
            }
            incr id
        }
    }
    set result {}
    foreach root $roots {
        lappend result [canonical $slabs($root)]
    }
    return $result
}

# Return the boxes {x0 y0 x1 y1} in groups that overlap or share an edge of some length
# Boxes are binned on a coarse grid, so only boxes that share a bin are compared.
proc ::pusheet::region::groups {boxes {bin 500}} {
    set count [llength $boxes]
    set i 0
    foreach box $boxes {
        set parent($i) $i
        lassign $box x0 y0 x1 y1
        set left($i) $x0
        set bottom($i) $y0
        set right($i) $x1
        set top($i) $y1
        for {set bx [expr {$x0 / $bin}]} {$bx <= $x1 / $bin} {incr bx} {
            for {set by [expr {$y0 / $bin}]} {$by <= $y1 / $bin} {incr by} {
                lappend bins($bx,$by) $i
            }
        }
        incr i
    }

    # Join the boxes of each bin that touch along an edge or overlap
    foreach key [array names bins] {
        set members $bins($key)
        set rest $members
        foreach i $members {
            set rest [lrange $rest 1 end]
            set ax0 $left($i)
            set ay0 $bottom($i)
            set ax1 $right($i)
            set ay1 $top($i)
            foreach j $rest {
                if {$left($j) > $ax1 || $right($j) < $ax0 || $bottom($j) > $ay1 || $top($j) < $ay0} {
                    continue
                }
                if {($left($j) == $ax1 || $right($j) == $ax0) && ($bottom($j) == $ay1 || $top($j) == $ay0)} {
                    continue
                }
                set a $i
                while {$parent($a) != $a} {
                    set a $parent($a)
                }
                set b $j
                while {$parent($b) != $b} {
                    set b $parent($b)
                }
                if {$a != $b} {
                    set parent($a) $b
                }
            }
        }
    }

    # Collect each group's boxes
    set roots {}
    set i 0
    foreach box $boxes {
        set root $i
        while {$parent($root) != $root} {
            set root $parent($root)
        }
        if {![info exists members_of($root)]} {
            lappend roots $root
        }
        lappend members_of($root) $box
        incr i
    }
    return [lmap root $roots {set members_of($root)}]
}
