# Pin access of the routed block

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root template pusheet.tcl]

# Stop with a message
proc fail {message} {
    puts stderr "pin_access: $message"
    exit 1
}

# Return a setting from the environment, or its default
proc setting {name default} {
    global env
    if {[info exists env($name)] && $env($name) ne ""} {
        return $env($name)
    }
    return $default
}

# Return a path relative to the project's root where it lies below it
proc shown {path} {
    global root
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

# Read the reachable tracks of every pin from the access section of the kit's report
# Each pin line is parsed in full, so a line that changes its form stops the run. The
# section's other lines are what it did not judge, its classes with an example each, and
# its findings, each named by its severity and class.
proc kit_tracks {path} {
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set start [lsearch -regexp $lines {^access: }]
    if {$start < 0} {
        fail "[shown $path] has no access section"
    }
    if {![string match "access: ran on *" [lindex $lines $start]]} {
        fail "the kit's access check did not run: [lindex $lines $start]"
    }
    set pins {}
    set number [expr {$start + 1}]
    foreach line [lrange $lines $start+1 end] {
        incr number
        if {![string match "  ?*" $line]} {
            break
        }
        if {[regexp {^(  not judged: |  class \w+, \w+, [0-9]+ findings: |    for example: |  (error|warning|convention) \w+: )} $line]} {
            continue
        }
        set line [string trim $line]
        if {![regexp {^pin (\S+) (\S+): (.*)$} $line -> cell pin text]} {
            fail "line $number of [shown $path] does not parse: $line"
        }
        if {[dict exists $pins $cell $pin]} {
            fail "line $number of [shown $path] gives pin $cell $pin a second time"
        }
        set tracks {}
        set blocked {}
        if {$text eq "no li1"} {
            set count 0
        } elseif {![regexp {^([0-9]+) crossings?(?:, tracks? ([0-9 ]+?))?(?:, landing blocked on tracks? ([0-9 ]+))?$} \
                $text -> count tracks blocked] || $count != [llength $tracks]} {
            fail "line $number of [shown $path] does not parse: $line"
        }
        dict set pins $cell $pin [dict create count $count tracks $tracks blocked $blocked]
    }
    if {![dict size $pins]} {
        fail "the access section of [shown $path] lists no pin"
    }
    return $pins
}

# Return a box in the cell's own coordinates, from the instance's placement and orientation
proc local {box placement orient} {
    lassign $box x0 y0 x1 y1
    lassign $placement left bottom right top
    switch $orient {
        R0 {return [list [expr {$x0 - $left}] [expr {$y0 - $bottom}] [expr {$x1 - $left}] [expr {$y1 - $bottom}]]}
        MX {return [list [expr {$x0 - $left}] [expr {$top - $y1}] [expr {$x1 - $left}] [expr {$top - $y0}]]}
        MY {return [list [expr {$right - $x1}] [expr {$y0 - $bottom}] [expr {$right - $x0}] [expr {$y1 - $bottom}]]}
        R180 {return [list [expr {$right - $x1}] [expr {$top - $y1}] [expr {$right - $x0}] [expr {$top - $y0}]]}
    }
    error "orientation $orient is not a row orientation"
}

# Tell whether two boxes overlap or touch
proc touches {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    return [expr {$ax0 <= $bx1 && $bx0 <= $ax1 && $ay0 <= $by1 && $by0 <= $ay1}]
}

# Return the parts of a box outside the union of some boxes
proc outside {box boxes} {
    set left [list $box]
    foreach cover $boxes {
        lassign $cover cx0 cy0 cx1 cy1
        set pieces {}
        foreach piece $left {
            lassign $piece x0 y0 x1 y1
            if {$x1 <= $cx0 || $cx1 <= $x0 || $y1 <= $cy0 || $cy1 <= $y0} {
                lappend pieces $piece
                continue
            }
            if {$y0 < $cy0} {
                lappend pieces [list $x0 $y0 $x1 $cy0]
            }
            if {$cy1 < $y1} {
                lappend pieces [list $x0 $cy1 $x1 $y1]
            }
            set low [expr {max($y0, $cy0)}]
            set high [expr {min($y1, $cy1)}]
            if {$x0 < $cx0} {
                lappend pieces [list $x0 $low $cx0 $high]
            }
            if {$cx1 < $x1} {
                lappend pieces [list $cx1 $low $x1 $high]
            }
        }
        set left $pieces
    }
    return $left
}

# Return how far a box reaches past the union of some boxes, as the least growth of them that covers it
proc reach {box boxes} {
    lassign $box x0 y0 x1 y1
    set low 0
    set high [expr {max($x1 - $x0, $y1 - $y0)}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        set grown [lmap cover $boxes {
            lassign $cover cx0 cy0 cx1 cy1
            list [expr {$cx0 - $middle}] [expr {$cy0 - $middle}] [expr {$cx1 + $middle}] [expr {$cy1 + $middle}]
        }]
        if {[llength [outside $box $grown]]} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $high
}

# Return the bounding box of a via's boxes on one layer, moved to its point
proc via_box {via layer x y} {
    set found {}
    foreach box [$via getBoxes] {
        if {[$box getTechLayer] ne $layer} {
            continue
        }
        set moved [list [expr {[$box xMin] + $x}] [expr {[$box yMin] + $y}] \
            [expr {[$box xMax] + $x}] [expr {[$box yMax] + $y}]]
        if {$found eq ""} {
            set found $moved
        } else {
            lassign $found x0 y0 x1 y1
            lassign $moved mx0 my0 mx1 my1
            set found [list [expr {min($x0, $mx0)}] [expr {min($y0, $my0)}] \
                [expr {max($x1, $mx1)}] [expr {max($y1, $my1)}]]
        }
    }
    return $found
}

# Return the li1-to-met1 vias, the li1 wires and the met1 of a net's routing
# Each via is its name, point, cut box and li1 box, each wire its li1 box, and the met1 is every met1 wire and via pad.
proc routing {net li1 met1} {
    set vias {}
    set wires {}
    set metal {}
    set half [expr {[$li1 getWidth] / 2}]
    set metal_half [expr {[$met1 getWidth] / 2}]
    set decoder [odb::dbWireDecoder]
    $decoder begin [$net getWire]
    set previous {}
    while {[set op [$decoder next]] != $::odb::dbWireDecoder_END_DECODE} {
        switch $op \
            $::odb::dbWireDecoder_PATH - \
            $::odb::dbWireDecoder_JUNCTION - \
            $::odb::dbWireDecoder_SHORT - \
            $::odb::dbWireDecoder_VWIRE {
                set previous {}
            } \
            $::odb::dbWireDecoder_POINT - \
            $::odb::dbWireDecoder_POINT_EXT {
                lassign [$decoder getPoint] x y
                set layer [$decoder getLayer]
                if {$layer eq $li1 && [llength $previous] && [lindex $previous 0] eq $li1} {
                    lassign $previous - px py
                    lappend wires [list [expr {min($x, $px) - $half}] [expr {min($y, $py) - $half}] \
                        [expr {max($x, $px) + $half}] [expr {max($y, $py) + $half}]]
                }
                if {$layer eq $met1 && [llength $previous] && [lindex $previous 0] eq $met1} {
                    lassign $previous - px py
                    lappend metal [list [expr {min($x, $px) - $metal_half}] [expr {min($y, $py) - $metal_half}] \
                        [expr {max($x, $px) + $metal_half}] [expr {max($y, $py) + $metal_half}]]
                }
                set previous [list $layer $x $y]
            } \
            $::odb::dbWireDecoder_VIA - \
            $::odb::dbWireDecoder_TECH_VIA {
                if {$op == $::odb::dbWireDecoder_VIA} {
                    set via [$decoder getVia]
                } else {
                    set via [$decoder getTechVia]
                }
                lassign [$decoder getPoint] x y
                if {[$via getBottomLayer] eq $li1 && [$via getTopLayer] eq $met1} {
                    set cut [via_box $via [[$via getBottomLayer] getUpperLayer] $x $y]
                    set pad [via_box $via $li1 $x $y]
                    if {$cut eq "" || $pad eq ""} {
                        fail "via [$via getName] of net [$net getName] has no cut or no li1"
                    }
                    lappend vias [list [$via getName] $x $y $cut $pad]
                }
                if {$met1 in [list [$via getBottomLayer] [$via getTopLayer]]} {
                    set landing [via_box $via $met1 $x $y]
                    if {$landing ne ""} {
                        lappend metal $landing
                    }
                }
                set previous [list [$decoder getLayer] $x $y]
            } \
            $::odb::dbWireDecoder_RECT {
                if {[$decoder getLayer] eq $li1} {
                    fail "net [$net getName] has an li1 patch, which the script does not read"
                }
            } \
            $::odb::dbWireDecoder_ITERM - \
            $::odb::dbWireDecoder_BTERM - \
            $::odb::dbWireDecoder_RULE {} \
            default {
                fail "net [$net getName] has a wire record of kind $op"
            }
    }
    return [list $vias $wires $metal]
}

set def [setting BLOCK_DEF [file join $root build block results pusheet secded_decoder base 6_final.def]]
set lefs [setting BLOCK_LEF [lmap name {pusheet.tlef pusheet_merged.lef} {file join $root build platform pusheet lef $name}]]
set kit [setting KIT_REPORT [file join $root build reports pusheet.txt]]
set output [setting PIN_ACCESS_REPORT [file join $root reports pin_access.txt]]
foreach path [list {*}$lefs $def $kit] {
    if {![file isfile $path] || [file size $path] == 0} {
        fail "[shown $path] not found or empty"
    }
}

# Read the kit's tracks
set access [kit_tracks $kit]
set listed 0
dict for {cell pins} $access {
    incr listed [dict size $pins]
}
puts "pin_access: read the tracks of $listed pins from [shown $kit]"

# Read the routed block
foreach lef $lefs {
    if {[catch {read_lef $lef} message]} {
        fail "[shown $lef] could not be read: $message"
    }
}
if {[catch {read_def $def} message]} {
    fail "[shown $def] could not be read: $message"
}
set db [ord::get_db]
set block [ord::get_db_block]
if {$block eq "NULL" || $block eq ""} {
    fail "[shown $def] holds no design"
}
set tech [$db getTech]
set li1 [$tech findLayer li1]
set met1 [$tech findLayer met1]
if {$li1 eq "NULL" || $met1 eq "NULL"} {
    fail "the technology LEF has no li1 or no met1"
}
puts "pin_access: read [shown $def], [llength [$block getInsts]] instances"

# Place the template's met1 tracks in database units
# A cell flipped in its row keeps its tracks only because they are symmetric about the middle of the row.
set unit [$tech getDbUnitsPerMicron]
set first [expr {round([::pusheet::tval track_first] * $unit)}]
set pitch [expr {round([::pusheet::tval met1_pitch] * $unit)}]
set count [::pusheet::tval track_count]
set height [expr {round([::pusheet::tval row_height] * $unit)}]
set minimum [::pusheet::tval min_crossings]
if {2 * $first + ($count - 1) * $pitch != $height} {
    fail "the template's met1 tracks are not symmetric in a row of [::pusheet::tval row_height] um"
}

# Take the li1 and met1 of every signal pin of the library
set library {}
set pin_metal {}
foreach lib [$db getLibs] {
    foreach master [$lib getMasters] {
        set cell [$master getName]
        foreach mterm [$master getMTerms] {
            if {[$mterm getSigType] in {POWER GROUND}} {
                continue
            }
            set pin [$mterm getName]
            set boxes {}
            set metal {}
            foreach mpin [$mterm getMPins] {
                foreach box [$mpin getGeometry] {
                    set corners [list [$box xMin] [$box yMin] [$box xMax] [$box yMax]]
                    if {[$box getTechLayer] eq $li1} {
                        lappend boxes $corners
                    } elseif {[$box getTechLayer] eq $met1} {
                        lappend metal $corners
                    }
                }
            }
            dict set pin_metal $cell $pin $metal
            if {![llength $boxes]} {
                fail "pin $cell $pin has no li1 in the LEF"
            }
            if {[$master getHeight] != $height} {
                fail "cell $cell is [$master getHeight] units tall, not the row height of $height"
            }
            if {![dict exists $access $cell $pin]} {
                fail "pin $cell $pin has no line in the kit's access section"
            }
            dict set library $cell $pin $boxes
        }
    }
}
dict for {cell pins} $access {
    foreach pin [dict keys $pins] {
        if {![dict exists $library $cell $pin]} {
            fail "the kit lists pin $cell $pin, which the library's LEF does not hold"
        }
    }
}

# Sort the routing at every instance pin
set orients {R0 N MX FS MY FN R180 S R90 W R270 E MXR90 FW MYR90 FE}
array set tally {}
set unreachable {}
set off_track {}
set other {}
set unreached {}
set total 0
foreach net [$block getNets] {
    if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} {
        continue
    }
    set routed [expr {[$net getWire] ne "NULL"}]
    if {$routed} {
        lassign [routing $net $li1 $met1] vias wires metal
        incr total [llength $vias]
    }
    foreach iterm [$net getITerms] {
        set instance [$iterm getInst]
        set cell [[$instance getMaster] getName]
        set pin [[$iterm getMTerm] getName]
        if {![dict exists $library $cell $pin]} {
            continue
        }
        set name [$instance getName]
        set bbox [$instance getBBox]
        set placement [list [$bbox xMin] [$bbox yMin] [$bbox xMax] [$bbox yMax]]
        set orient [$instance getOrient]
        if {$orient ni {R0 MX MY R180}} {
            fail "instance $name is placed [dict get $orients $orient], which is not a row orientation"
        }
        set where "$name $cell $pin, placed [dict get $orients $orient] at ([join [lrange $placement 0 1] { }])"
        incr tally($cell,$pin,pins)
        if {!$routed} {
            incr tally($cell,$pin,unreached)
            lappend unreached "$where: net [$net getName] has no routing"
            continue
        }

        # Take the vias whose cut overlaps the pin's li1, and the track of each
        # The cut's centre is compared in doubled units, so an odd sum of its edges is off every track.
        set boxes [dict get $library $cell $pin]
        set landed 0
        foreach via $vias {
            lassign $via via_name x y cut pad
            set cut [local $cut $placement $orient]
            set beyond [outside $cut $boxes]
            if {$beyond eq [list $cut]} {
                continue
            }
            incr landed
            if {[llength $beyond]} {
                lappend tally($cell,$pin,overhang) [reach $cut $boxes]
            }
            lassign $cut - y0 - y1
            set doubled [expr {$y0 + $y1 - 2 * $first}]
            set k [expr {$doubled / (2 * $pitch)}]
            if {$doubled % (2 * $pitch) != 0 || $k < 0 || $k >= $count} {
                incr tally($cell,$pin,off)
                lappend off_track "$where: $via_name at ($x $y), cell y [format %.4f [expr {($y0 + $y1) / 2.0 / $unit}]] um"
                continue
            }
            incr tally($cell,$pin,track,$k)
            if {$k ni [dict get $access $cell $pin tracks]} {
                lappend unreachable "$cell $pin track $k: $name, placed [dict get $orients $orient] at ([join [lrange $placement 0 1] { }]), $via_name at ($x $y)"
            }
        }
        if {$landed} {
            continue
        }

        # Name the other ways the router reached the pin
        set beside {}
        foreach via $vias {
            lassign $via via_name x y cut pad
            set pad [local $pad $placement $orient]
            foreach box $boxes {
                if {[touches $pad $box]} {
                    lappend beside "$via_name at ($x $y)"
                    break
                }
            }
        }
        set wired 0
        foreach wire $wires {
            set wire [local $wire $placement $orient]
            foreach box $boxes {
                if {[touches $wire $box]} {
                    set wired 1
                }
            }
        }
        set on_metal 0
        foreach shape $metal {
            set shape [local $shape $placement $orient]
            foreach box [dict get $pin_metal $cell $pin] {
                if {[touches $shape $box]} {
                    set on_metal 1
                }
            }
        }
        if {[llength $beside]} {
            incr tally($cell,$pin,other)
            lappend other "$where: via off the pin, [join $beside {, }]"
        } elseif {$wired} {
            incr tally($cell,$pin,other)
            lappend other "$where: li1 wire onto the pin"
        } elseif {$on_metal} {
            incr tally($cell,$pin,other)
            lappend other "$where: met1 onto the pin's own met1"
        } else {
            incr tally($cell,$pin,unreached)
            lappend unreached "$where: no via, li1 or met1 of net [$net getName] touches the pin"
        }
    }
}
if {!$total} {
    fail "[shown $def] holds no li1-to-met1 via"
}
puts "pin_access: sorted $total li1-to-met1 vias"

# Tabulate each pin
set rows [list {cell pin {kit tracks} pins {vias by track} {off track} {cut past the pin} flags}]
set at_minimum {}
dict for {cell pins} $library {
    foreach pin [dict keys $pins] {
        set kit_tracks [dict get $access $cell $pin tracks]
        set used {}
        set flags {}
        for {set k 0} {$k < $count} {incr k} {
            if {[info exists tally($cell,$pin,track,$k)]} {
                lappend used $k:$tally($cell,$pin,track,$k)
                if {$k ni $kit_tracks} {
                    lappend flags "UNREACHABLE $k"
                }
            }
        }
        set crossings [dict get $access $cell $pin count]
        if {$crossings == $minimum} {
            lappend flags MINIMUM
            lappend at_minimum "$cell $pin: tracks [join $kit_tracks { }]"
        } elseif {$crossings < $minimum} {
            lappend flags "BELOW MINIMUM"
            lappend at_minimum "$cell $pin: $crossings crossings"
        }
        foreach {key flag} {other OTHER unreached UNREACHED} {
            if {[info exists tally($cell,$pin,$key)]} {
                lappend flags "$flag $tally($cell,$pin,$key)"
            }
        }
        set past {}
        if {[info exists tally($cell,$pin,overhang)]} {
            set sizes {}
            foreach size $tally($cell,$pin,overhang) {
                dict incr sizes $size
            }
            foreach {size number} [lsort -stride 2 -integer $sizes] {
                lappend past "$number at [format %g [expr {$size * 1000.0 / $unit}]] nm"
            }
        }
        set placed [expr {[info exists tally($cell,$pin,pins)] ? $tally($cell,$pin,pins) : 0}]
        set off [expr {[info exists tally($cell,$pin,off)] ? $tally($cell,$pin,off) : ""}]
        lappend rows [list $cell $pin [join $kit_tracks { }] $placed [join $used { }] $off [join $past {, }] \
            [join $flags {, }]]
    }
}
set widths {}
foreach column [lindex $rows 0] {
    lappend widths 0
}
foreach row $rows {
    set index 0
    foreach field $row {
        lset widths $index [expr {max([lindex $widths $index], [string length $field])}]
        incr index
    }
}
set table {}
foreach row $rows {
    set fields {}
    foreach field $row width $widths {
        lappend fields [format %-*s $width $field]
    }
    lappend table [string trimright [join $fields {  }]]
}

# Write the report
if {[catch {exec git -C $root describe --always --dirty --abbrev=7 2>/dev/null} commit]} {
    set commit none
}
set lines [list \
    "# Generated by block/pin_access.tcl, run by make block as openroad -exit block/pin_access.tcl, at commit $commit" \
    "routed block: [shown $def], [llength [$block getInsts]] instances, $total li1-to-met1 vias" \
    "kit report: [shown $kit]" \
    "met1 tracks: y = [::pusheet::tval track_first] + [::pusheet::tval met1_pitch] k um in the cell, k = 0 to [expr {$count - 1}], and the kit's minimum is $minimum crossings" \
    "" {*}$table ""]
foreach {title list} [list \
        "landings on tracks the kit calls unreachable" [lsort -dictionary $unreachable] \
        "pins at or below the kit's minimum of $minimum crossings" $at_minimum \
        "vias off every track" [lsort -dictionary $off_track] \
        "pins reached without a via on the pin" [lsort -dictionary $other] \
        "pins not reached" [lsort -dictionary $unreached]] {
    lappend lines "$title: [llength $list]"
    foreach item $list {
        lappend lines "  $item"
    }
}
file mkdir [file dirname $output]
set handle [open $output w]
puts $handle [join $lines \n]
close $handle
puts [join $lines \n]
puts "pin_access: wrote [shown $output]"
