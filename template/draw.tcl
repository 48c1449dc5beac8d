# pusheet layout helpers for Magic

source [file join [file dirname [info script]] pusheet.tcl]

namespace eval ::pusheet::draw {
    variable cell ""
    variable width 0
}

# Convert um to Magic internal units (5 nm with magscale 1 2)
proc ::pusheet::draw::internal {value} {
    return [expr {round($value * 200.0)}]
}

# Paint one rectangle given in um
proc ::pusheet::draw::rect {layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# Paint a contact of the template's cut size centred on (x, y)
proc ::pusheet::draw::via {layer x y} {
    set half [expr {[::pusheet::tval cut_size] / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Label a rectangle as a port of the cell
proc ::pusheet::draw::pin {name layer x0 y0 x1 y1 index class use} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    label $name FreeSans 0.1um 0 0 0 c $layer
    port make $index
    port class $class
    port use $use
}

# Start a cell of the given number of sites and kind (logic, tap or fill)
proc ::pusheet::draw::begin {name sites kind} {
    variable cell $name
    variable width [expr {$sites * [::pusheet::tval site_width]}]

    load $name -silent
    scalegrid 1 2
    units internal
    tech unlock scnfet
    tech unlock scpfet
    select top cell
    delete

    set height [::pusheet::tval row_height]
    set box "0 0 [internal $width] [internal $height]"
    property FIXED_BBOX $box
    property LEFsite [::pusheet::tval site]
    property LEFsymmetry "X Y"
    switch $kind {
        logic { property LEFclass CORE }
        tap   { property LEFclass "CORE WELLTAP" }
        fill  { property LEFclass "CORE SPACER" }
        default { error "unknown cell kind '$kind'" }
    }

    # Draw rails, straps and an mcon at each site centre
    set rail [expr {[::pusheet::tval rail_width] / 2.0}]
    set strap [expr {[::pusheet::tval strap_width] / 2.0}]
    foreach y [list 0 $height] {
        rect metal1 0 [expr {$y - $rail}] $width [expr {$y + $rail}]
        rect locali 0 [expr {$y - $strap}] $width [expr {$y + $strap}]
        for {set k 0} {$k < $sites} {incr k} {
            via viali [expr {([::pusheet::tval site_width] * ($k + 0.5))}] $y
        }
    }

    # Draw nwell over the upper half and pwell under the lower half
    set edge [::pusheet::tval well_edge]
    set over [::pusheet::tval nwell_overhang]
    rect nwell -$over $edge [expr {$width + $over}] [expr {$height + $over}]
    rect pwell 0 0 $width $edge

    # Set implant hints across the full width
    variable hints {}
    foreach {implant span} [dict get [::pusheet::tval implants] $kind] {
        lassign $span y0 y1
        set name MASKHINTS_[string toupper $implant]
        dict set hints $name [list 0 $y0 $width $y1]
        property $name "0 [internal $y0] [internal $width] [internal $y1]"
    }
}

# Paint a standard-cell gate, replacing the nfet or pfet that poly on diff made
proc ::pusheet::draw::gate {layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    erase [string range $layer 2 end]
    paint $layer
}

# Label VGND, VNB, VPB and VPWR from the given port index, in the PDK's order
proc ::pusheet::draw::supplies {index {wells 1}} {
    variable width
    set height [::pusheet::tval row_height]
    set rail [expr {[::pusheet::tval rail_width] / 2.0}]
    set site [::pusheet::tval site_width]

    pin VGND metal1 0 -$rail $width $rail $index bidirectional ground
    # Leave the wells unlabelled where a tap joins them to the rails
    if {$wells} {
        pin VNB pwell 0 0 $site $site [incr index] bidirectional ground
        pin VPB nwell 0 [expr {$height - $site}] $site $height [incr index] bidirectional power
    }
    pin VPWR metal1 0 [expr {$height - $rail}] $width [expr {$height + $rail}] [incr index] bidirectional power
    return [incr index]
}

# Join mcons at the given x positions with a met1 line along y
proc ::pusheet::draw::met1_link {y args} {
    set xs [lsort -real $args]
    foreach x $xs {
        via viali $x $y
        rect metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
    }
    rect metal1 [lindex $xs 0] [expr {$y - 0.07}] [lindex $xs end] [expr {$y + 0.07}]
}

# Write the cell to the output folder
proc ::pusheet::draw::finish {outdir} {
    variable cell
    variable width
    select top cell
    box 0 0 [internal $width] [internal [::pusheet::tval row_height]]
    file mkdir $outdir
    set path [file join $outdir $cell.mag]
    save $path
    restore_hints $path
}

# Write the implant hints into the saved .mag
proc ::pusheet::draw::restore_hints {path} {
    variable hints
    set handle [open $path r]
    set text [read $handle]
    close $handle

    # Magic 8.3.629 saves a hint that the property command set as an empty string
    if {![regexp -line {^magscale (\d+) (\d+)$} $text -> numerator denominator]} {
        error "no magscale line in $path"
    }
    set per_um [expr {100.0 * $denominator / $numerator}]
    dict for {name span} $hints {
        set values {}
        foreach value $span {
            lappend values [expr {round($value * $per_um)}]
        }
        set count [regsub -line "^string $name.*\$" $text "string $name $values" text]
        if {$count != 1} {
            error "$path holds $count lines of $name"
        }
    }

    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}
