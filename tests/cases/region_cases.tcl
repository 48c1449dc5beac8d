# Region case: shapes on two layers for the geometry against KLayout

namespace eval ::region_cases {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable folder [file join $root build tests region]
    variable cells [dict create]
}
source [file join $::region_cases::root pusheet gds.tcl]

# Add one cell with its clip window on 3/0, layer A shapes on 1/0 and layer B shapes on 2/0
# Each shape is a gds.tcl constructor call without its layer and datatype.
proc ::region_cases::add {name window a b} {
    variable cells
    set elements [list [::pusheet::gds::rect 3 0 {*}$window]]
    foreach {layer shapes} [list 1 $a 2 $b] {
        foreach shape $shapes {
            lappend elements [::pusheet::gds::[lindex $shape 0] $layer 0 {*}[lrange $shape 1 end]]
        }
    }
    dict set cells $name $elements
}

namespace eval ::region_cases {
    # Overlap, containment and a duplicate rectangle
    add overlap {30 10 90 70} {
        {rect 0 0 60 40} {rect 40 20 100 80} {rect 20 10 30 30}
    } {
        {rect 50 0 120 30} {rect 50 0 120 30} {rect 80 60 90 100}
    }

    # Abutting rectangles that make an L, and B filling its notch
    add touching {25 25 125 75} {
        {rect 0 0 50 50} {rect 50 0 100 50} {rect 0 50 50 100}
    } {
        {rect 100 0 150 50} {rect 50 50 100 100}
    }

    # An L across a U
    add l_u {0 0 50 50} {
        {polygon {0 0 60 0 60 20 20 20 20 80 0 80}}
    } {
        {polygon {10 10 90 10 90 90 70 90 70 30 30 30 30 90 10 90}}
    }

    # Collinear and repeated vertices, and a spike of no width
    add collinear {20 10 80 50} {
        {polygon {0 0 30 0 30 0 60 0 60 20 60 40 30 40 30 40 0 40 0 20}}
    } {
        {polygon {30 20 90 20 90 30 150 30 90 30 90 60 30 60}}
    }

    # A ring whose hole is reached by a slit along y = 50
    add ring_cut {0 40 100 60} {
        {polygon {0 0 100 0 100 100 0 100 0 50 30 50 30 70 70 70 70 30 30 30 30 50 0 50}}
    } {
        {rect 20 40 50 60} {rect 40 40 60 60}
    }

    # A ring of four rectangles with B filling its hole exactly
    add ring_rects {10 10 50 50} {
        {rect 0 0 100 20} {rect 0 80 100 100} {rect 0 20 20 80} {rect 80 20 100 80}
    } {
        {rect 20 20 80 80} {rect 90 90 110 110}
    }

    # Rectangles that touch only at corners
    add corner {25 25 75 75} {
        {rect 0 0 50 50} {rect 50 50 100 100}
    } {
        {rect 100 0 150 50} {rect -50 50 0 100}
    }

    # Edges that meet exactly, in full and in part
    add meet {0 0 100 100} {
        {rect 0 0 50 50} {rect 50 20 80 30}
    } {
        {rect 50 0 100 20} {rect 50 30 100 50} {rect 0 50 50 100}
    }

    # Rectangles 1 unit apart, and a window of exactly the gap
    add apart {50 0 51 100} {
        {rect 0 0 50 50} {rect 51 0 100 50}
    } {
        {rect 0 51 100 100} {rect 101 0 150 50}
    }

    # A flush path with two bends, and a path with half-width ends
    add path {50 -50 150 50} {
        {path 20 {0 0 100 0 100 100 200 100}}
    } {
        {rect 90 -20 110 20} {path 10 {50 50 150 50} 2}
    }

    # A path that turns back within its own width
    add path_fold {20 -20 120 0} {
        {path 20 {0 0 100 0 100 10 0 10}}
    } {
        {rect 50 -30 60 40}
    }

    # A clockwise L and a counter-clockwise L
    add orientation {0 0 40 40} {
        {polygon {0 0 0 60 20 60 20 20 60 20 60 0}}
    } {
        {polygon {10 10 80 10 80 30 30 30 30 50 10 50}}
    }

    # Nothing on B
    add empty_b {10 10 40 40} {
        {rect 0 0 50 50} {polygon {60 0 90 0 90 10 70 10 70 40 60 40}}
    } {}

    # An inner square wound twice, which the non-zero rule fills
    add self_overlap {20 20 60 60} {
        {polygon {0 0 100 0 100 100 0 100 0 50 30 50 30 30 70 30 70 70 30 70 30 50 0 50}}
    } {
        {rect 40 40 120 60}
    }

    # Boundaries of no width or no height beside real ones
    add sliver {0 0 100 100} {
        {rect 0 0 50 50} {rect 60 0 60 50}
    } {
        {rect 0 60 50 60} {rect 20 20 70 70}
    }

    # Draw 40 rectangles per layer on a 10-unit grid from a fixed seed
    expr {srand(7919)}
    set random_a {}
    set random_b {}
    foreach name {random_a random_b} {
        for {set index 0} {$index < 40} {incr index} {
            set x [expr {10 * int(rand() * 16)}]
            set y [expr {10 * int(rand() * 16)}]
            set width [expr {10 * (1 + int(rand() * 3))}]
            set height [expr {10 * (1 + int(rand() * 3))}]
            lappend $name [list rect $x $y [expr {$x + $width}] [expr {$y + $height}]]
        }
    }
    add random {40 40 120 120} $random_a $random_b
}

file mkdir $::region_cases::folder
set path [file join $::region_cases::folder region_cases.gds]
::pusheet::gds::write $path [::pusheet::gds::library region_cases $::region_cases::cells]
puts "region case: wrote [dict size $::region_cases::cells] cells to $path"
