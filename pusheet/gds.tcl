# GDSII stream reader and writer

namespace eval ::pusheet::gds {
    # Record names by record type, the index in this list
    variable types {
        HEADER BGNLIB LIBNAME UNITS ENDLIB BGNSTR STRNAME ENDSTR
        BOUNDARY PATH SREF AREF TEXT LAYER DATATYPE WIDTH
        XY ENDEL SNAME COLROW TEXTNODE NODE TEXTTYPE PRESENTATION
        SPACING STRING STRANS MAG ANGLE UINTEGER USTRING REFLIBS
        FONTS PATHTYPE GENERATIONS ATTRTABLE STYPTABLE STRTYPE ELFLAGS ELKEY
        LINKTYPE LINKKEYS NODETYPE PROPATTR PROPVALUE BOX BOXTYPE PLEX
        BGNEXTN ENDEXTN TAPENUM TAPECODE STRCLASS RESERVED FORMAT MASK
        ENDMASKS LIBDIRSIZE SRFNAME LIBSECUR
    }

    # Accepted records with their data type and whole length, 0 where it varies
    variable accepted {
        HEADER 2 6  BGNLIB 2 28  LIBNAME 6 0  REFLIBS 6 0  FONTS 6 0
        ATTRTABLE 6 0  GENERATIONS 2 6  FORMAT 2 6  MASK 6 0  ENDMASKS 0 4
        UNITS 5 20  ENDLIB 0 4  BGNSTR 2 28  STRNAME 6 0  STRCLASS 1 6
        ENDSTR 0 4  BOUNDARY 0 4  PATH 0 4  SREF 0 4  AREF 0 4
        TEXT 0 4  BOX 0 4  NODE 0 4  LAYER 2 6  DATATYPE 2 6
        BOXTYPE 2 6  TEXTTYPE 2 6  PRESENTATION 1 6  STRING 6 0  STRANS 1 6
        MAG 5 12  ANGLE 5 12  COLROW 2 8  WIDTH 3 8  PATHTYPE 2 6
        BGNEXTN 3 8  ENDEXTN 3 8  XY 3 0  SNAME 6 0  ELFLAGS 1 6
        PLEX 3 8  PROPATTR 2 6  PROPVALUE 6 0  ENDEL 0 4
    }

    # Records each element kind may hold besides ENDEL
    variable members {
        boundary {LAYER DATATYPE XY}
        path {LAYER DATATYPE PATHTYPE WIDTH BGNEXTN ENDEXTN XY}
        box {LAYER BOXTYPE XY}
        text {LAYER TEXTTYPE PRESENTATION PATHTYPE WIDTH STRANS MAG ANGLE XY STRING}
        sref {SNAME STRANS MAG ANGLE XY}
        aref {SNAME STRANS MAG ANGLE COLROW XY}
    }

    # Dict keys that single-valued records set
    variable keys {
        LAYER layer DATATYPE datatype BOXTYPE datatype TEXTTYPE texttype
        PRESENTATION presentation STRING string STRANS reflect MAG mag ANGLE angle
        COLROW columns WIDTH width PATHTYPE pathtype BGNEXTN bgnextn ENDEXTN endextn
        XY xy SNAME sname
    }

    variable names
    variable codes
    variable lengths
    variable allowed
    variable flat
}

# Build the lookup tables
apply {{} {
    namespace upvar ::pusheet::gds types types accepted accepted members members \
        names names codes codes lengths lengths allowed allowed
    foreach {record type size} $accepted {
        set number [expr {[lsearch -exact $types $record] << 8 | $type}]
        set names($number) $record
        set codes($record) $number
        set lengths($number) $size
    }
    dict for {kind records} $members {
        foreach record [list {*}$records ELFLAGS PLEX PROPATTR PROPVALUE] {
            set allowed($kind,$record) 1
        }
    }
}}

# Decode an 8-byte excess-64 base-16 real
proc ::pusheet::gds::real {bytes} {
    binary scan $bytes Wu high
    set exponent [expr {($high >> 56) & 0x7f}]
    set mantissa [expr {$high & 0xffffffffffffff}]
    set value [expr {double($mantissa) * 2.0 ** (4 * ($exponent - 64) - 56)}]
    if {$high >> 63} {
        set value [expr {-$value}]
    }
    return $value
}

# Encode a number as an 8-byte real
# A double has 53 bits and the stream's mantissa 56, so the encoding is exact.
proc ::pusheet::gds::real8 {value} {
    set value [expr {double($value)}]
    if {$value == 0.0} {
        return [binary format W 0]
    }
    set sign [expr {$value < 0 ? 1 : 0}]
    set magnitude [expr {abs($value)}]
    set exponent 64
    while {$magnitude >= 1.0} {
        set magnitude [expr {$magnitude / 16.0}]
        incr exponent
    }
    while {$magnitude < 0.0625} {
        set magnitude [expr {$magnitude * 16.0}]
        incr exponent -1
    }
    if {$exponent < 0 || $exponent > 127} {
        error "gds: $value is out of range for a stream real"
    }
    set mantissa [expr {entier($magnitude * 2.0 ** 56)}]
    return [binary format W [expr {$sign << 63 | $exponent << 56 | $mantissa}]]
}

# Name an unknown or unaccepted record for an error
proc ::pusheet::gds::unlisted {number offset} {
    variable types
    variable codes
    set hex [format 0x%04x $number]
    set record [lindex $types [expr {$number >> 8}]]
    if {$record eq ""} {
        return "gds: unknown record $hex at offset $offset"
    }
    if {[info exists codes($record)]} {
        return "gds: $record at offset $offset has data type [format 0x%02x [expr {$number & 0xff}]],\
            expected [format 0x%02x [expr {$codes($record) & 0xff}]]"
    }
    return "gds: unsupported record $record ($hex) at offset $offset"
}

# Return the index of the first edge that is not Manhattan, or -1
proc ::pusheet::gds::diagonal {xy} {
    set index -1
    set lastx [lindex $xy 0]
    set lasty [lindex $xy 1]
    foreach {x y} [lrange $xy 2 end] {
        incr index
        if {$x != $lastx && $y != $lasty} {
            return $index
        }
        set lastx $x
        set lasty $y
    }
    return -1
}

# Describe an element by its first record for an error
proc ::pusheet::gds::which {element} {
    set kind [string toupper [dict get $element kind]]
    if {[dict exists $element offset]} {
        return "the $kind at offset [dict get $element offset]"
    }
    return "the $kind of a library that was not read"
}

# Check an element at its ENDEL and fill in the defaults
proc ::pusheet::gds::finish {element offset xy_offset} {
    set kind [dict get $element kind]
    switch -- $kind {
        boundary - path { set needed {layer LAYER datatype DATATYPE xy XY} }
        box { set needed {layer LAYER datatype BOXTYPE xy XY} }
        text { set needed {layer LAYER texttype TEXTTYPE xy XY string STRING} }
        sref { set needed {sname SNAME xy XY} }
        aref { set needed {sname SNAME columns COLROW xy XY} }
    }
    foreach {key record} $needed {
        if {![dict exists $element $key]} {
            error "gds: [which $element] has no $record (ENDEL at offset $offset)"
        }
    }

    # Check the point count
    set points [expr {[llength [dict get $element xy]] / 2}]
    switch -- $kind {
        boundary { set fits [expr {$points >= 4}] }
        path { set fits [expr {$points >= 2}] }
        box { set fits [expr {$points == 5}] }
        text - sref { set fits [expr {$points == 1}] }
        aref { set fits [expr {$points == 3}] }
    }
    if {!$fits} {
        error "gds: XY at offset $xy_offset holds $points points, too few or too many for [which $element]"
    }

    # Check the edges, with the closing edge of an open boundary
    set xy [dict get $element xy]
    if {$kind in {boundary path box}} {
        set open [expr {[lrange $xy 0 1] ne [lrange $xy end-1 end]}]
        if {$kind eq "box" && $open} {
            error "gds: XY at offset $xy_offset does not close [which $element]"
        }
        if {$kind eq "boundary" && $open} {
            lappend xy {*}[lrange $xy 0 1]
        }
        set edge [diagonal $xy]
        if {$edge >= 0} {
            lassign [lrange $xy [expr {2 * $edge}] [expr {2 * $edge + 3}]] x0 y0 x1 y1
            error "gds: XY at offset $xy_offset has a non-Manhattan edge ($x0,$y0)-($x1,$y1) in [which $element]"
        }
    }

    # Fill in the defaults
    switch -- $kind {
        path {
            if {![dict exists $element width]} {
                dict set element width 0
            }
            if {![dict exists $element pathtype]} {
                dict set element pathtype 0
            }
        }
        sref - aref {
            foreach {key value} {reflect 0 mag 1 angle 0} {
                if {![dict exists $element $key]} {
                    dict set element $key $value
                }
            }
        }
    }
    return $element
}

# Read a GDSII stream into a library dict
proc ::pusheet::gds::read {path} {
    variable names
    variable lengths
    variable allowed
    variable keys

    set channel [open $path rb]
    set data [::read $channel]
    close $channel

    set size [string length $data]
    set library [dict create name "" user_unit "" db_unit_m "" cells {}]
    set cells [dict create]
    set state start
    set units 0
    set offset 0
    while {$offset < $size} {
        # Take the record header
        if {$size - $offset < 4} {
            error "gds: record header at offset $offset runs past the end of the stream ([expr {$size - $offset}] bytes left)"
        }
        binary scan $data @${offset}SuSu bytes number
        if {![info exists names($number)]} {
            error [unlisted $number $offset]
        }
        set record $names($number)
        if {$bytes < 4 || $bytes % 2} {
            error "gds: $record at offset $offset has length $bytes"
        }
        if {$offset + $bytes > $size} {
            error "gds: $record at offset $offset runs past the end of the stream ($bytes bytes, [expr {$size - $offset}] left)"
        }
        if {$lengths($number) && $bytes != $lengths($number)} {
            error "gds: $record at offset $offset has length $bytes, expected $lengths($number)"
        }
        set at [expr {$offset + 4}]
        set count [expr {$bytes - 4}]

        switch -- $record {
            BOUNDARY - PATH - SREF - AREF - TEXT - BOX - NODE {
                if {$state eq "element"} {
                    error "gds: $record at offset $offset starts inside [which $element], ENDEL missing"
                }
                if {$state ne "structure"} {
                    error "gds: $record at offset $offset is outside a structure"
                }
                if {$record eq "NODE"} {
                    error "gds: NODE element at offset $offset in structure $structure is not supported"
                }
                set element [dict create kind [string tolower $record] offset $offset]
                set xy_offset -1
                set state element

                # Take a plain boundary (LAYER, DATATYPE, XY, ENDEL) in one step, as most are
                # Any other record order falls through to the record-by-record path below.
                set next [expr {$offset + $bytes}]
                if {$record eq "BOUNDARY" && $next + 16 <= $size} {
                    binary scan $data @${next}SuSuSuSuSuSuSuSu layer_bytes layer_code layer \
                        type_bytes type_code datatype xy_bytes xy_code
                    set end [expr {$next + 12 + $xy_bytes}]
                    if {$layer_bytes == 6 && $layer_code == 0x0D02 && $type_bytes == 6 && $type_code == 0x0E02 &&
                            $xy_code == 0x1003 && $xy_bytes >= 12 && ($xy_bytes - 4) % 8 == 0 && $end + 4 <= $size} {
                        binary scan $data @${end}SuSu end_bytes end_code
                        if {$end_bytes == 4 && $end_code == 0x1100} {
                            binary scan $data @[expr {$next + 16}]I[expr {($xy_bytes - 4) / 4}] xy
                            dict set element layer $layer
                            dict set element datatype $datatype
                            dict set element xy $xy
                            lappend elements [finish $element $end [expr {$next + 12}]]
                            set state structure
                            set offset [expr {$end + 4}]
                            continue
                        }
                    }
                }
            }
            ENDEL {
                if {$state ne "element"} {
                    error "gds: ENDEL at offset $offset is outside an element"
                }
                lappend elements [finish $element $offset $xy_offset]
                set state structure
            }
            HEADER {
                if {$state ne "start"} {
                    error "gds: HEADER at offset $offset is out of place"
                }
                set state header
            }
            BGNLIB {
                if {$state ne "header"} {
                    error "gds: BGNLIB at offset $offset is out of place"
                }
                set state library
            }
            LIBNAME - UNITS - REFLIBS - FONTS - ATTRTABLE - GENERATIONS - FORMAT - MASK - ENDMASKS {
                if {$state ne "library"} {
                    error "gds: $record at offset $offset is out of place"
                }
                if {$record eq "LIBNAME"} {
                    binary scan $data @${at}a$count text
                    dict set library name [string trimright $text \0]
                } elseif {$record eq "UNITS"} {
                    dict set library user_unit [real [string range $data $at [expr {$at + 7}]]]
                    dict set library db_unit_m [real [string range $data [expr {$at + 8}] [expr {$at + 15}]]]
                    set units 1
                }
            }
            BGNSTR {
                if {$state in {structure element}} {
                    error "gds: BGNSTR at offset $offset starts inside structure $structure, ENDSTR missing"
                }
                if {$state ne "library"} {
                    error "gds: BGNSTR at offset $offset is out of place"
                }
                if {!$units} {
                    error "gds: BGNSTR at offset $offset comes before UNITS"
                }
                set structure ""
                set state strname
            }
            STRNAME {
                if {$state ne "strname"} {
                    error "gds: STRNAME at offset $offset is out of place"
                }
                binary scan $data @${at}a$count text
                set structure [string trimright $text \0]
                if {[dict exists $cells $structure]} {
                    error "gds: STRNAME at offset $offset repeats structure $structure"
                }
                set elements {}
                set state structure
            }
            STRCLASS {
                if {$state ne "structure"} {
                    error "gds: STRCLASS at offset $offset is out of place"
                }
            }
            ENDSTR {
                if {$state eq "element"} {
                    error "gds: ENDSTR at offset $offset ends structure $structure inside [which $element], ENDEL missing"
                }
                if {$state ne "structure"} {
                    error "gds: ENDSTR at offset $offset is out of place"
                }
                dict set cells $structure $elements
                set state library
            }
            ENDLIB {
                if {$state eq "element"} {
                    error "gds: ENDLIB at offset $offset comes inside [which $element], ENDEL missing"
                }
                if {$state eq "structure"} {
                    error "gds: ENDLIB at offset $offset comes inside structure $structure, ENDSTR missing"
                }
                if {$state ne "library"} {
                    error "gds: ENDLIB at offset $offset is out of place"
                }
                if {!$units} {
                    error "gds: ENDLIB at offset $offset comes before UNITS"
                }
                set state done
                set rest [string range $data [expr {$offset + $bytes}] end]
                if {[string trimright $rest "\x00"] ne ""} {
                    error "gds: [string length $rest] bytes after ENDLIB at offset $offset are not zero padding"
                }
                break
            }
            default {
                # Take one record of an element
                if {$state ne "element"} {
                    error "gds: $record at offset $offset is outside an element"
                }
                set kind [dict get $element kind]
                if {![info exists allowed($kind,$record)]} {
                    error "gds: $record at offset $offset is out of place in [which $element]"
                }
                if {[dict exists $keys $record]} {
                    set key [dict get $keys $record]
                    if {[dict exists $element $key]} {
                        error "gds: second $record at offset $offset in [which $element]"
                    }
                }
                switch -- $record {
                    LAYER - DATATYPE - BOXTYPE - TEXTTYPE - PATHTYPE - PRESENTATION {
                        binary scan $data @${at}Su value
                        dict set element $key $value
                    }
                    WIDTH - BGNEXTN - ENDEXTN {
                        binary scan $data @${at}I value
                        dict set element $key $value
                    }
                    XY {
                        if {$count < 8 || $count % 8} {
                            error "gds: XY at offset $offset has length $bytes"
                        }
                        binary scan $data @${at}I[expr {$count / 4}] value
                        dict set element xy $value
                        set xy_offset $offset
                    }
                    STRING - SNAME {
                        binary scan $data @${at}a$count text
                        dict set element $key [string trimright $text \0]
                    }
                    COLROW {
                        binary scan $data @${at}SuSu columns rows
                        if {$columns < 1 || $rows < 1} {
                            error "gds: COLROW at offset $offset gives $columns columns and $rows rows"
                        }
                        dict set element columns $columns
                        dict set element rows $rows
                    }
                    STRANS {
                        binary scan $data @${at}Su flags
                        if {$kind ne "text" && $flags & 0x0002} {
                            error "gds: STRANS at offset $offset sets an absolute angle in [which $element], which is not supported"
                        }
                        dict set element reflect [expr {$flags >> 15}]
                    }
                    MAG {
                        set value [real [string range $data $at [expr {$at + 7}]]]
                        if {$kind ne "text" && $value != 1.0} {
                            error "gds: MAG at offset $offset is $value in [which $element], references must have MAG 1"
                        }
                        dict set element mag $value
                    }
                    ANGLE {
                        set value [real [string range $data $at [expr {$at + 7}]]]
                        if {$kind ne "text"} {
                            if {fmod($value, 90.0) != 0.0} {
                                error "gds: ANGLE at offset $offset is $value in [which $element], not a multiple of 90"
                            }
                            set value [expr {entier($value) % 360}]
                        }
                        dict set element angle $value
                    }
                    PROPATTR {
                        binary scan $data @${at}Su attribute
                    }
                    PROPVALUE {
                        if {![info exists attribute]} {
                            error "gds: PROPVALUE at offset $offset has no PROPATTR"
                        }
                        binary scan $data @${at}a$count text
                        dict lappend element properties $attribute [string trimright $text \0]
                        unset attribute
                    }
                }
            }
        }
        incr offset $bytes
    }

    if {$state ne "done"} {
        if {$state eq "element"} {
            error "gds: stream ends at offset $size without ENDLIB, inside [which $element]"
        }
        if {$state eq "structure"} {
            error "gds: stream ends at offset $size without ENDLIB, inside structure $structure"
        }
        error "gds: stream ends at offset $size without ENDLIB"
    }
    dict set library cells $cells
    return $library
}

# Return the matrix of a reflection about x followed by a rotation
proc ::pusheet::gds::orientation {reflect angle} {
    switch -- $angle {
        0 { set matrix {1 0 0 1} }
        90 { set matrix {0 -1 1 0} }
        180 { set matrix {-1 0 0 -1} }
        270 { set matrix {0 1 -1 0} }
        default { error "gds: angle $angle is not a multiple of 90" }
    }
    lassign $matrix a b c d
    if {$reflect} {
        set b [expr {-$b}]
        set d [expr {-$d}]
    }
    return [list $a $b $c $d]
}

# Apply a transform {a b c d dx dy} to a flat point list
proc ::pusheet::gds::transform {xy transform} {
    lassign $transform a b c d dx dy
    set out {}
    foreach {x y} $xy {
        lappend out [expr {$a * $x + $b * $y + $dx}] [expr {$c * $x + $d * $y + $dy}]
    }
    return $out
}

# Return the transforms that place the instances of a reference
proc ::pusheet::gds::placements {element} {
    set matrix [orientation [dict get $element reflect] [dict get $element angle]]
    if {[dict get $element kind] eq "sref"} {
        return [list [list {*}$matrix {*}[dict get $element xy]]]
    }

    # Step an array over its lattice
    lassign [dict get $element xy] x0 y0 x1 y1 x2 y2
    set columns [dict get $element columns]
    set rows [dict get $element rows]
    foreach span [list [expr {$x1 - $x0}] [expr {$y1 - $y0}]] {
        if {$span % $columns} {
            error "gds: [which $element] spans $span over $columns columns, which leaves the grid"
        }
    }
    foreach span [list [expr {$x2 - $x0}] [expr {$y2 - $y0}]] {
        if {$span % $rows} {
            error "gds: [which $element] spans $span over $rows rows, which leaves the grid"
        }
    }
    set columnx [expr {($x1 - $x0) / $columns}]
    set columny [expr {($y1 - $y0) / $columns}]
    set rowx [expr {($x2 - $x0) / $rows}]
    set rowy [expr {($y2 - $y0) / $rows}]
    set transforms {}
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            lappend transforms [list {*}$matrix \
                [expr {$x0 + $column * $columnx + $row * $rowx}] \
                [expr {$y0 + $column * $columny + $row * $rowy}]]
        }
    }
    return $transforms
}

# Return the closed outline polygon of a Manhattan path
# Joins are mitred, which for right angles is the union of the segment rectangles.
proc ::pusheet::gds::outline {element} {
    set width [expr {abs([dict get $element width])}]
    if {$width % 2} {
        error "gds: [which $element] has odd WIDTH $width, its outline would leave the grid"
    }
    set half [expr {$width / 2}]
    switch -- [dict get $element pathtype] {
        0 { set begin 0; set end 0 }
        2 { set begin $half; set end $half }
        4 {
            set begin [expr {[dict exists $element bgnextn] ? [dict get $element bgnextn] : 0}]
            set end [expr {[dict exists $element endextn] ? [dict get $element endextn] : 0}]
        }
        default {
            error "gds: [which $element] has PATHTYPE [dict get $element pathtype], only 0, 2 and 4 are supported"
        }
    }

    # Drop repeated and collinear points
    set points {}
    set directions {}
    foreach {x y} [dict get $element xy] {
        if {![llength $points]} {
            lappend points [list $x $y]
            continue
        }
        lassign [lindex $points end] lastx lasty
        set dx [expr {$x > $lastx ? 1 : $x < $lastx ? -1 : 0}]
        set dy [expr {$y > $lasty ? 1 : $y < $lasty ? -1 : 0}]
        if {$dx == 0 && $dy == 0} {
            continue
        }
        if {$dx != 0 && $dy != 0} {
            error "gds: [which $element] has a non-Manhattan segment to ($x,$y)"
        }
        if {[llength $directions]} {
            lassign [lindex $directions end] px py
            if {$px == $dx && $py == $dy} {
                lset points end [list $x $y]
                continue
            }
            if {$px == -$dx && $py == -$dy} {
                error "gds: [which $element] folds back on itself at ($lastx,$lasty)"
            }
        }
        lappend points [list $x $y]
        lappend directions [list $dx $dy]
    }
    if {[llength $points] < 2} {
        error "gds: [which $element] has no length"
    }

    # Offset both sides by half the width
    set left {}
    set right {}
    set last [expr {[llength $points] - 1}]
    for {set index 0} {$index <= $last} {incr index} {
        lassign [lindex $points $index] x y
        if {$index == 0} {
            lassign [lindex $directions 0] dx dy
            set x [expr {$x - $begin * $dx}]
            set y [expr {$y - $begin * $dy}]
            set nx [expr {-$dy * $half}]
            set ny [expr {$dx * $half}]
        } elseif {$index == $last} {
            lassign [lindex $directions end] dx dy
            set x [expr {$x + $end * $dx}]
            set y [expr {$y + $end * $dy}]
            set nx [expr {-$dy * $half}]
            set ny [expr {$dx * $half}]
        } else {
            lassign [lindex $directions $index-1] ax ay
            lassign [lindex $directions $index] bx by
            set nx [expr {(-$ay - $by) * $half}]
            set ny [expr {($ax + $bx) * $half}]
        }
        lappend left [expr {$x + $nx}] [expr {$y + $ny}]
        set right [linsert $right 0 [expr {$x - $nx}] [expr {$y - $ny}]]
    }
    return [list {*}$left {*}$right {*}[lrange $left 0 1]]
}

# Return the shapes of one structure in its own coordinates, references expanded
proc ::pusheet::gds::expand {cells cell trail} {
    variable flat
    if {[info exists flat($cell)]} {
        return $flat($cell)
    }
    set shapes {}
    foreach element [dict get $cells $cell] {
        set kind [dict get $element kind]
        switch -- $kind {
            boundary {
                lappend shapes [dict create kind boundary layer [dict get $element layer] \
                    datatype [dict get $element datatype] xy [dict get $element xy]]
            }
            box {
                set xs {}
                set ys {}
                foreach {x y} [dict get $element xy] {
                    lappend xs $x
                    lappend ys $y
                }
                set x0 [tcl::mathfunc::min {*}$xs]
                set x1 [tcl::mathfunc::max {*}$xs]
                set y0 [tcl::mathfunc::min {*}$ys]
                set y1 [tcl::mathfunc::max {*}$ys]
                lappend shapes [dict create kind box layer [dict get $element layer] \
                    datatype [dict get $element datatype] xy [list $x0 $y0 $x1 $y0 $x1 $y1 $x0 $y1 $x0 $y0]]
            }
            path {
                lappend shapes [dict create kind path layer [dict get $element layer] \
                    datatype [dict get $element datatype] xy [outline $element]]
            }
            text {
                lappend shapes [dict create kind text layer [dict get $element layer] \
                    texttype [dict get $element texttype] xy [dict get $element xy] \
                    string [dict get $element string]]
            }
            sref - aref {
                set name [dict get $element sname]
                if {![dict exists $cells $name]} {
                    error "gds: [which $element] in structure $cell refers to missing structure $name"
                }
                if {$name in $trail} {
                    error "gds: [which $element] in structure $cell closes a reference cycle [join [list {*}$trail $name] { -> }]"
                }
                # Mark the texts of a placed cell, which name its own pins and not the parent's
                set child [expand $cells $name [list {*}$trail $name]]
                foreach placement [placements $element] {
                    foreach shape $child {
                        dict set shape xy [transform [dict get $shape xy] $placement]
                        if {[dict get $shape kind] eq "text"} {
                            dict set shape placed 1
                        }
                        lappend shapes $shape
                    }
                }
            }
            default {
                error "gds: [which $element] in structure $cell is not a kind that flatten supports"
            }
        }
    }
    set flat($cell) $shapes
    return $shapes
}

# Flatten a structure into shapes in its own coordinates
# A text that comes from a placed structure carries placed 1.
proc ::pusheet::gds::flatten {library cell} {
    variable flat
    set cells [dict get $library cells]
    if {![dict exists $cells $cell]} {
        error "gds: library [dict get $library name] has no structure $cell"
    }
    array unset flat
    try {
        return [expand $cells $cell [list $cell]]
    } finally {
        array unset flat
    }
}

# Count the shapes on each layer/datatype pair
proc ::pusheet::gds::pairs {shapes} {
    set counts {}
    foreach shape $shapes {
        if {[dict get $shape kind] eq "text"} {
            set pair [dict get $shape layer]/[dict get $shape texttype]
        } else {
            set pair [dict get $shape layer]/[dict get $shape datatype]
        }
        dict incr counts $pair
    }
    set sorted {}
    foreach pair [lsort -command {apply {{a b} {
        lassign [split $a /] al ad
        lassign [split $b /] bl bd
        expr {$al != $bl ? $al - $bl : $ad - $bd}
    }}} [dict keys $counts]] {
        dict set sorted $pair [dict get $counts $pair]
    }
    return $sorted
}

# Encode one record from its name, or a hex code, and its values
proc ::pusheet::gds::record {name {values {}}} {
    variable codes
    if {[info exists codes($name)]} {
        set number $codes($name)
    } elseif {[string is integer -strict $name] && $name >= 0 && $name <= 0xffff} {
        set number $name
    } else {
        error "gds: no record named $name"
    }
    switch -- [expr {$number & 0xff}] {
        0 { set body "" }
        1 - 2 { set body [binary format S* $values] }
        3 { set body [binary format I* $values] }
        5 { set body [join [lmap value $values {real8 $value}] ""] }
        6 {
            set body [encoding convertto iso8859-1 $values]
            if {[string length $body] % 2} {
                append body \0
            }
        }
        default { set body $values }
    }
    set bytes [expr {[string length $body] + 4}]
    if {$bytes > 0xffff} {
        error "gds: $name record of $bytes bytes is too long"
    }
    return [binary format SuSu $bytes $number]$body
}

# Encode an element dict as its records
proc ::pusheet::gds::element {element} {
    set kind [dict get $element kind]

    # Encode a boundary in one step, as boundaries are most of a large library
    if {$kind eq "boundary"} {
        set xy [dict get $element xy]
        set bytes [expr {4 + 4 * [llength $xy]}]
        if {$bytes > 0xffff} {
            error "gds: XY record of $bytes bytes is too long"
        }
        return [binary format SuSuSuSuSSuSuSSuSuI*SuSu 4 0x0800 6 0x0D02 [dict get $element layer] \
            6 0x0E02 [dict get $element datatype] $bytes 0x1003 $xy 4 0x1100]
    }
    set turned [expr {[dict exists $element reflect] || [dict exists $element mag] || [dict exists $element angle]}]
    set reflect [expr {[dict exists $element reflect] ? [dict get $element reflect] : 0}]
    set mag [expr {[dict exists $element mag] ? [dict get $element mag] : 1}]
    set angle [expr {[dict exists $element angle] ? [dict get $element angle] : 0}]
    switch -- $kind {
        raw {
            set out ""
            foreach item [dict get $element records] {
                append out [record {*}$item]
            }
            return $out
        }
        boundary - path - box {
            set out [record [string toupper $kind]][record LAYER [dict get $element layer]]
            append out [record [expr {$kind eq "box" ? "BOXTYPE" : "DATATYPE"}] [dict get $element datatype]]
            foreach {key name} {pathtype PATHTYPE width WIDTH bgnextn BGNEXTN endextn ENDEXTN} {
                if {$kind eq "path" && [dict exists $element $key]} {
                    append out [record $name [dict get $element $key]]
                }
            }
        }
        text {
            set out [record TEXT][record LAYER [dict get $element layer]][record TEXTTYPE [dict get $element texttype]]
            if {[dict exists $element presentation]} {
                append out [record PRESENTATION [dict get $element presentation]]
            }
            if {$turned} {
                append out [record STRANS [expr {$reflect ? 0x8000 : 0}]]
                if {[dict exists $element mag]} {
                    append out [record MAG $mag]
                }
                if {[dict exists $element angle]} {
                    append out [record ANGLE $angle]
                }
            }
        }
        sref - aref {
            set out [record [string toupper $kind]][record SNAME [dict get $element sname]]
            if {$reflect || $mag != 1 || $angle != 0} {
                append out [record STRANS [expr {$reflect ? 0x8000 : 0}]]
                if {$mag != 1} {
                    append out [record MAG $mag]
                }
                if {$angle != 0} {
                    append out [record ANGLE $angle]
                }
            }
            if {$kind eq "aref"} {
                append out [record COLROW [list [dict get $element columns] [dict get $element rows]]]
            }
        }
        default {
            error "gds: the writer has no element kind $kind"
        }
    }
    append out [record XY [dict get $element xy]]
    if {$kind eq "text"} {
        append out [record STRING [dict get $element string]]
    }
    return $out[record ENDEL]
}

# Write a library dict as a GDSII stream, -truncate N drops the last N bytes
# -sources takes a list of streams and the names of their structures, which are
# copied as they stand ahead of the library's cells. The streams must share the
# library's units; the reader has held each of them to that already.
proc ::pusheet::gds::write {path library args} {
    set truncate 0
    set sources {}
    foreach {option value} $args {
        switch -- $option {
            -truncate { set truncate $value }
            -sources { set sources $value }
            default { error "gds: unknown option $option" }
        }
    }
    set user [expr {[dict exists $library user_unit] ? [dict get $library user_unit] : 0.001}]
    set meter [expr {[dict exists $library db_unit_m] ? [dict get $library db_unit_m] : 1e-9}]

    # Library header with zero timestamps, so a case always writes the same bytes
    set dates [lrepeat 12 0]
    set out [record HEADER 600][record BGNLIB $dates][record LIBNAME [dict get $library name]]
    append out [record UNITS [list $user $meter]]
    foreach source $sources {
        append out [structures {*}$source]
    }

    dict for {cell elements} [dict get $library cells] {
        append out [record BGNSTR $dates][record STRNAME $cell]
        foreach item $elements {
            append out [element $item]
        }
        append out [record ENDSTR]
    }
    append out [record ENDLIB]

    if {$truncate > 0} {
        set out [string range $out 0 end-$truncate]
    }
    file mkdir [file dirname $path]
    set channel [open $path wb]
    puts -nonewline $channel $out
    close $channel
    return [string length $out]
}

# Return an empty library dict with SKY130 units
proc ::pusheet::gds::library {name {cells {}}} {
    return [dict create name $name user_unit 0.001 db_unit_m 1e-9 cells $cells]
}

# Return a closed rectangle boundary
proc ::pusheet::gds::rect {layer datatype x0 y0 x1 y1} {
    set left [expr {min($x0, $x1)}]
    set right [expr {max($x0, $x1)}]
    set bottom [expr {min($y0, $y1)}]
    set top [expr {max($y0, $y1)}]
    return [dict create kind boundary layer $layer datatype $datatype \
        xy [list $left $bottom $right $bottom $right $top $left $top $left $bottom]]
}

# Return a boundary, closed when the points are open
proc ::pusheet::gds::polygon {layer datatype xy} {
    if {[lrange $xy 0 1] ne [lrange $xy end-1 end]} {
        lappend xy {*}[lrange $xy 0 1]
    }
    return [dict create kind boundary layer $layer datatype $datatype xy $xy]
}

# Return a box element
proc ::pusheet::gds::box {layer boxtype x0 y0 x1 y1} {
    set element [rect $layer $boxtype $x0 $y0 $x1 $y1]
    dict set element kind box
    return $element
}

# Return a path element
proc ::pusheet::gds::path {layer datatype width xy {pathtype 0}} {
    return [dict create kind path layer $layer datatype $datatype xy $xy width $width pathtype $pathtype]
}

# Return a text element, options -mag, -angle, -presentation and -reflect
proc ::pusheet::gds::label {layer texttype x y string args} {
    set element [dict create kind text layer $layer texttype $texttype xy [list $x $y] string $string]
    foreach {option value} $args {
        switch -- $option {
            -mag - -angle - -presentation - -reflect { dict set element [string range $option 1 end] $value }
            default { error "gds: unknown label option $option" }
        }
    }
    return $element
}

# Return an SREF, options -reflect, -angle and -mag
proc ::pusheet::gds::ref {name x y args} {
    set element [dict create kind sref sname $name xy [list $x $y] reflect 0 mag 1 angle 0]
    foreach {option value} $args {
        switch -- $option {
            -reflect - -angle - -mag { dict set element [string range $option 1 end] $value }
            default { error "gds: unknown ref option $option" }
        }
    }
    return $element
}

# Return an AREF whose columns step along x and rows along y in the parent
proc ::pusheet::gds::aref {name x y columns xstep rows ystep args} {
    set element [ref $name $x $y {*}$args]
    dict set element kind aref
    dict set element columns $columns
    dict set element rows $rows
    dict set element xy [list $x $y [expr {$x + $columns * $xstep}] $y $x [expr {$y + $rows * $ystep}]]
    return $element
}

# Return a raw element, a list of {RECORD ?VALUES?} written as they are
proc ::pusheet::gds::raw {records} {
    return [dict create kind raw records $records]
}

# Return the structure records of a GDSII stream as they stand, those of the named structures alone
proc ::pusheet::gds::structures {path names} {
    set channel [open $path rb]
    set data [::read $channel]
    close $channel
    set size [string length $data]
    set offset 0
    set out ""
    set start -1
    set name ""
    while {$offset + 4 <= $size} {
        binary scan $data @${offset}SuSu bytes number
        if {$bytes < 4} {
            error "gds: record at offset $offset of $path has length $bytes"
        }
        switch -- $number {
            1282 {
                set start $offset
            }
            1542 {
                binary scan $data @[expr {$offset + 4}]a[expr {$bytes - 4}] text
                set name [string trimright $text \0]
            }
            1792 {
                if {$name in $names} {
                    append out [string range $data $start [expr {$offset + $bytes - 1}]]
                }
            }
            1024 {
                return $out
            }
        }
        incr offset $bytes
    }
    error "gds: $path ends without ENDLIB"
}

# Return the names of some structures and of every structure they place, at any depth
proc ::pusheet::gds::closure {library names} {
    set cells [dict get $library cells]
    set found {}
    set queue $names
    while {[llength $queue]} {
        set name [lindex $queue 0]
        set queue [lrange $queue 1 end]
        if {[dict exists $found $name] || ![dict exists $cells $name]} {
            continue
        }
        dict set found $name 1
        foreach element [dict get $cells $name] {
            if {[dict get $element kind] in {sref aref}} {
                lappend queue [dict get $element sname]
            }
        }
    }
    return [dict keys $found]
}
