# LEF reader for cell abstracts

namespace eval ::pusheet::lef {
    # Statements that carry no geometry, passed over where they stand
    # The blocks entry names blocks that are passed over up to their own END.
    variable passed {
        library {VERSION NAMESCASESENSITIVE NOWIREEXTENSIONATPIN DIVIDERCHAR BUSBITCHARS}
        blocks {UNITS PROPERTYDEFINITIONS SITE}
        macro {PROPERTY}
        pin {
            SHAPE PROPERTY ANTENNAGATEAREA ANTENNADIFFAREA ANTENNAPARTIALMETALAREA
            ANTENNAPARTIALMETALSIDEAREA ANTENNAPARTIALCUTAREA ANTENNAMODEL
            ANTENNAMAXAREACAR ANTENNAMAXSIDEAREACAR ANTENNAMAXCUTCAR
        }
    }

    # Statements read in each block
    variable used {
        library {MACRO END}
        macro {CLASS FOREIGN ORIGIN SIZE SYMMETRY SITE PIN OBS END}
        pin {DIRECTION USE PORT END}
        geometry {LAYER RECT POLYGON END}
    }

    # Values that DIRECTION, USE and the first word of CLASS may take
    variable values {
        DIRECTION {INPUT OUTPUT {OUTPUT TRISTATE} INOUT FEEDTHRU}
        USE {SIGNAL ANALOG POWER GROUND CLOCK}
        CLASS {COVER RING BLOCK PAD CORE ENDCAP}
    }

    # A decimal number as LEF writes it, alone and as the four of a RECT
    variable decimal {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    variable number "^$decimal\$"
    variable corners "^$decimal $decimal $decimal $decimal\$"

    variable keywords
    variable path
    variable tokens
    variable starts
    variable position
}

# Collect every keyword, to find a statement that runs on past its line
apply {{} {
    namespace upvar ::pusheet::lef passed passed used used keywords keywords
    foreach words [list {*}[dict values $passed] {*}[dict values $used]] {
        foreach word $words {
            set keywords($word) 1
        }
    }
}}

# Stop with the file and line
proc ::pusheet::lef::fail {line message} {
    variable path
    error "lef: $path:$line: $message"
}

# Return the line of the token at an index
proc ::pusheet::lef::line_of {index} {
    variable starts
    return [expr {[lsearch -sorted -integer -bisect $starts $index] + 1}]
}

# Split a file into tokens and note the first token of each line
# A line without quotes, braces, backslashes or comments is split as a Tcl
# list, which takes half the time of the general pattern.
proc ::pusheet::lef::tokenize {data} {
    variable tokens {}
    variable starts {}
    set number 0
    foreach text [split $data \n] {
        incr number
        lappend starts [llength $tokens]
        if {![regexp {["{}\\#]} $text]} {
            lappend tokens {*}$text
            continue
        }

        # Drop a comment
        if {[string first # $text] >= 0} {
            regsub {^((?:[^"#]|"[^"]*")*)#.*$} $text {\1} text
        }

        foreach token [regexp -all -inline {"[^"]*"|[^\s"]+|"} $text] {
            if {$token eq "\""} {
                fail $number "unterminated string"
            }
            lappend tokens $token
        }
    }
}

# Return the words of the statement at the position and move past its ;
proc ::pusheet::lef::statement {{line ""}} {
    variable tokens
    variable starts
    variable position
    variable keywords
    set start $position
    if {$line eq ""} {
        set line [expr {[lsearch -sorted -integer -bisect $starts $start] + 1}]
    }
    set end [lsearch -exact -start $start $tokens ";"]
    if {$end < 0} {
        set end [llength $tokens]
    }

    # A ; written against a word is no ; to LEF
    set next [lindex $starts $line]
    if {$end == [llength $tokens] || ($next ne "" && $next <= $end)} {
        set stop [expr {$next eq "" ? $end : $next}]
        for {set index $start} {$index < $stop} {incr index} {
            set word [lindex $tokens $index]
            if {[string index $word end] eq ";"} {
                fail $line "the ; of \"$word\" must be set apart by a space"
            }
        }
    }
    if {$end == [llength $tokens]} {
        fail $line "[lindex $tokens $start] has no ;"
    }

    # Name the missing ; when the words run on into another statement
    if {$next ne "" && $next <= $end} {
        for {set index $next} {$index < $end} {incr index} {
            set word [lindex $tokens $index]
            if {[info exists keywords($word)]} {
                fail $line "[lindex $tokens $start] has no ; before $word on line [line_of $index]"
            }
        }
    }

    set position [expr {$end + 1}]
    return [lrange $tokens $start+1 $end-1]
}

# Return the name after a block keyword, which must stand on the same line
proc ::pusheet::lef::name {} {
    variable tokens
    variable position
    set keyword [lindex $tokens $position]
    set line [line_of $position]
    set name [lindex $tokens $position+1]
    if {$position + 1 >= [llength $tokens] || [line_of [expr {$position + 1}]] != $line || $name eq ";"} {
        fail $line "$keyword has no name"
    }
    incr position 2
    return $name
}

# Tell whether the token after the position stands on the same line
proc ::pusheet::lef::followed {} {
    variable tokens
    variable position
    set next [expr {$position + 1}]
    return [expr {$next < [llength $tokens] && [line_of $next] == [line_of $position]}]
}

# Check that words are numbers and return them
proc ::pusheet::lef::numbers {line keyword words} {
    variable number
    foreach word $words {
        if {![regexp $number $word]} {
            fail $line "$keyword: \"$word\" is not a number"
        }
    }
    return $words
}

# Check the count of a statement's words
proc ::pusheet::lef::count {line keyword words low {high ""}} {
    if {$high eq ""} {
        set high $low
    }
    set size [llength $words]
    if {$size < $low || $size > $high} {
        set wanted [expr {$low == $high ? $low : "$low to $high"}]
        fail $line "$keyword takes $wanted values, not $size ([join $words])"
    }
}

# Pass over a block up to the END that names it
# PROPERTYDEFINITIONS holds MACRO statements, so only a MACRO line without its
# own ; is taken for a macro that begins inside the block.
proc ::pusheet::lef::skip_block {keyword name line} {
    variable tokens
    variable position
    set block [expr {$name eq $keyword ? $keyword : "$keyword $name"}]
    set size [llength $tokens]
    while {$position < $size} {
        set word [lindex $tokens $position]
        if {$word eq "MACRO" && [line_of [expr {$position + 2}]] != [line_of $position]} {
            fail [line_of $position] "MACRO inside $block from line $line, END $name missing"
        }
        if {$word eq "END"} {
            set closing [expr {[followed] ? [lindex $tokens $position+1] : ""}]
            if {$closing ne $name} {
                fail [line_of $position] "[string trim "END $closing"] does not close $block from line $line"
            }
            incr position 2
            return
        }
        statement
    }
    fail [line_of $size] "file ends inside $block from line $line, END $name missing"
}

# Read the body of a PORT or OBS and return its shapes
proc ::pusheet::lef::geometry {keyword owner} {
    variable tokens
    variable position
    variable corners
    set opened [line_of $position]
    incr position
    set layer ""
    set shapes {}
    set size [llength $tokens]
    while {$position < $size} {
        set word [lindex $tokens $position]
        switch -exact -- $word {
            RECT {
                set line [line_of $position]
                set words [statement $line]
                if {$layer eq ""} {
                    fail $line "RECT in the $keyword of $owner comes before any LAYER"
                }
                if {![regexp $corners [join $words]]} {
                    if {[lindex $words 0] eq "MASK"} {
                        fail $line "RECT MASK is not read, a standard-cell abstract has no mask colours"
                    }
                    count $line RECT $words 4
                    numbers $line RECT $words
                }
                lassign $words x0 y0 x1 y1
                lappend shapes [list layer $layer xy [list $x0 $y0 $x1 $y0 $x1 $y1 $x0 $y1 $x0 $y0] line $line]
            }
            LAYER {
                set line [line_of $position]
                set words [statement $line]
                if {[llength $words] != 1} {
                    fail $line "LAYER takes a name alone, not [join $words]"
                }
                set layer [lindex $words 0]
            }
            POLYGON {
                set line [line_of $position]
                set words [statement $line]
                if {$layer eq ""} {
                    fail $line "POLYGON in the $keyword of $owner comes before any LAYER"
                }
                if {[lindex $words 0] eq "MASK"} {
                    fail $line "POLYGON MASK is not read, a standard-cell abstract has no mask colours"
                }
                numbers $line POLYGON $words
                if {[llength $words] < 6 || [llength $words] % 2} {
                    fail $line "POLYGON takes three or more x y points, not [join $words]"
                }
                if {[lindex $words 0] != [lindex $words end-1] || [lindex $words 1] != [lindex $words end]} {
                    lappend words [lindex $words 0] [lindex $words 1]
                }
                lappend shapes [list layer $layer xy $words line $line]
            }
            END {
                # A name after END means that this block was never closed
                if {[followed]} {
                    fail [line_of $position] "END [lindex $tokens $position+1] inside the $keyword of $owner\
                        from line $opened, END of the $keyword missing"
                }
                incr position
                return $shapes
            }
            PORT - PIN - OBS - MACRO {
                fail [line_of $position] "$word inside the $keyword of $owner from line $opened,\
                    END of the $keyword missing"
            }
            default {
                fail [line_of $position] "$word is not read inside the $keyword of $owner"
            }
        }
    }
    fail [line_of $size] "file ends inside the $keyword of $owner from line $opened"
}

# Read a PIN and return its name and dict
proc ::pusheet::lef::pin {} {
    variable tokens
    variable position
    variable passed
    variable values
    set opened [line_of $position]
    set name [name]
    set pin [dict create line $opened]
    set shapes {}
    set size [llength $tokens]
    while {$position < $size} {
        set word [lindex $tokens $position]
        set line [line_of $position]
        switch -exact -- $word {
            PORT {
                lappend shapes {*}[geometry PORT "PIN $name"]
            }
            DIRECTION - USE {
                set key [string tolower $word]
                set words [statement $line]
                if {[dict exists $pin $key]} {
                    fail $line "$word given twice in PIN $name"
                }
                if {[join $words] ni [dict get $values $word]} {
                    fail $line "$word [join $words] is not one of [join [dict get $values $word] {, }]"
                }
                dict set pin $key [join $words]
            }
            END {
                set closing [expr {[followed] ? [lindex $tokens $position+1] : ""}]
                if {$closing ne $name} {
                    fail $line "[string trim "END $closing"] does not close PIN $name from line $opened"
                }
                incr position 2
                dict set pin shapes $shapes
                return [list $name $pin]
            }
            PIN - OBS - MACRO {
                fail $line "$word inside PIN $name from line $opened, END $name missing"
            }
            default {
                if {$word ni [dict get $passed pin]} {
                    fail $line "$word is not read inside PIN $name"
                }
                statement $line
            }
        }
    }
    fail [line_of $size] "file ends inside PIN $name from line $opened, END $name missing"
}

# Read a MACRO and return its name and dict
proc ::pusheet::lef::macro {} {
    variable tokens
    variable position
    variable passed
    variable values
    variable path
    set opened [line_of $position]
    set name [name]
    set macro [dict create file $path line $opened]
    set pins [dict create]
    set obs {}
    set size [llength $tokens]
    while {$position < $size} {
        set word [lindex $tokens $position]
        set line [line_of $position]
        set key [string tolower $word]
        if {$key in {class foreign origin size symmetry site} && [dict exists $macro $key]} {
            fail $line "$word given twice in MACRO $name"
        }
        switch -exact -- $word {
            CLASS {
                set words [statement $line]
                count $line CLASS $words 1 2
                if {[lindex $words 0] ni [dict get $values CLASS]} {
                    fail $line "CLASS [join $words] is not a macro class"
                }
                dict set macro class [join $words]
            }
            FOREIGN {
                set words [statement $line]
                if {[llength $words] > 1} {
                    fail $line "FOREIGN with an offset or orientation is not read ([join $words])"
                }
                count $line FOREIGN $words 1
                dict set macro foreign [lindex $words 0]
            }
            ORIGIN {
                set words [statement $line]
                count $line ORIGIN $words 2
                dict set macro origin [numbers $line ORIGIN $words]
            }
            SIZE {
                set words [statement $line]
                if {[llength $words] != 3 || [lindex $words 1] ne "BY"} {
                    fail $line "SIZE takes a width BY a height, not [join $words]"
                }
                dict set macro size [numbers $line SIZE [lreplace $words 1 1]]
            }
            SYMMETRY {
                set words [statement $line]
                count $line SYMMETRY $words 1 3
                foreach axis $words {
                    if {$axis ni {X Y R90}} {
                        fail $line "SYMMETRY $axis is not X, Y or R90"
                    }
                }
                dict set macro symmetry $words
            }
            SITE {
                set words [statement $line]
                if {[llength $words] != 1} {
                    fail $line "SITE with a pattern is not read ([join $words])"
                }
                dict set macro site [lindex $words 0]
            }
            PIN {
                lassign [pin] pin entry
                if {[dict exists $pins $pin]} {
                    fail $line "PIN $pin given twice in MACRO $name, first at line [dict get $pins $pin line]"
                }
                dict set pins $pin $entry
            }
            OBS {
                lappend obs {*}[geometry OBS "MACRO $name"]
            }
            END {
                set closing [expr {[followed] ? [lindex $tokens $position+1] : ""}]
                if {$closing ne $name} {
                    fail $line "[string trim "END $closing"] does not close MACRO $name from line $opened"
                }
                incr position 2
                dict set macro pins $pins
                dict set macro obs $obs
                return [list $name $macro]
            }
            MACRO {
                fail $line "MACRO inside MACRO $name from line $opened, END $name missing"
            }
            default {
                if {$word ni [dict get $passed macro]} {
                    fail $line "$word is not read inside MACRO $name"
                }
                statement $line
            }
        }
    }
    fail [line_of $size] "file ends inside MACRO $name from line $opened, END $name missing"
}

# Read one file into a dict of macros
proc ::pusheet::lef::read_file {file} {
    variable path $file
    variable tokens
    variable starts
    variable position 0
    variable passed

    # Load the text
    if {![file isfile $file]} {
        error "lef: $file does not exist"
    }
    set channel [open $file r]
    set data [::read $channel]
    close $channel
    if {[string length $data] == 0} {
        error "lef: $file is empty"
    }
    tokenize $data
    if {![llength $tokens]} {
        error "lef: $file holds no statement"
    }

    # Walk the library
    set macros [dict create]
    set size [llength $tokens]
    while {$position < $size} {
        set word [lindex $tokens $position]
        set line [line_of $position]
        if {$word eq "MACRO"} {
            lassign [macro] name entry
            if {[dict exists $macros $name]} {
                fail $line "MACRO $name given twice, first at line [dict get $macros $name line]"
            }
            dict set macros $name $entry
        } elseif {$word eq "END"} {
            set closing [expr {[followed] ? [lindex $tokens $position+1] : ""}]
            if {$closing ne "LIBRARY"} {
                fail $line "[string trim "END $closing"] closes nothing"
            }
            if {$position + 2 < $size} {
                fail [line_of [expr {$position + 2}]] "[lindex $tokens $position+2] after END LIBRARY"
            }
            break
        } elseif {$word in [dict get $passed blocks]} {
            if {$word eq "SITE"} {
                set name [name]
            } else {
                set name $word
                incr position
            }
            skip_block $word $name $line
        } elseif {$word in [dict get $passed library]} {
            statement $line
        } else {
            fail $line "$word is not read outside a MACRO"
        }
    }
    set tokens {}
    set starts {}
    if {![dict size $macros]} {
        error "lef: $file holds no MACRO"
    }
    return $macros
}

# Read one or more LEF files, each macro defined in exactly one of them
proc ::pusheet::lef::read {path args} {
    set macros [dict create]
    foreach file [list $path {*}$args] {
        dict for {name entry} [read_file $file] {
            if {[dict exists $macros $name]} {
                set first [dict get $macros $name]
                error "lef: $file:[dict get $entry line]: MACRO $name is also in\
                    [dict get $first file]:[dict get $first line]"
            }
            dict set macros $name $entry
        }
    }
    return [dict create macros $macros]
}

# Convert a flat list of micron values to integer database units
proc ::pusheet::lef::to_db {xy unit_um {where ""}} {
    variable number
    variable unit_read

    # Read the unit once for each unit given, since the checks give one unit many times
    if {![info exists unit_read] || [lindex $unit_read 0] ne $unit_um} {
        if {![regexp $number $unit_um] || [scan $unit_um %g] <= 0} {
            set prefix [expr {$where eq "" ? "lef:" : "lef: $where:"}]
            error "$prefix database unit \"$unit_um\" is not a positive number"
        }
        set unit_read [list $unit_um [scan $unit_um %g]]
    }
    set unit [lindex $unit_read 1]
    set units {}
    foreach value $xy {
        # Scan the value so that leading zeros are not taken for octal
        if {[scan $value "%g%c" micrometres trailing] != 1} {
            set prefix [expr {$where eq "" ? "lef:" : "lef: $where:"}]
            error "$prefix \"$value\" is not a number"
        }
        set count [expr {round($micrometres / $unit)}]
        if {abs($micrometres - $count * $unit) > 1e-6} {
            set prefix [expr {$where eq "" ? "lef:" : "lef: $where:"}]
            error "$prefix $value um is [format %.3g [expr {abs($micrometres - $count * $unit)}]] um off the $unit um grid"
        }
        lappend units $count
    }
    return $units
}

# Return the text of a LEF file that holds some macros, for test cases
# Macros is a dict of name and a dict of size {w h}, an optional origin {x y}, pins
# {NAME {use USE layers {LAYER {RECT ...}}}} and obs {LAYER {RECT ...}}, where a
# RECT is {x0 y0 x1 y1} in um. The file reads back through read as the same shapes.
proc ::pusheet::lef::text {macros} {
    set lines [list "VERSION 5.7 ;"]
    dict for {name macro} $macros {
        lassign [expr {[dict exists $macro origin] ? [dict get $macro origin] : {0 0}}] ox oy
        lassign [dict get $macro size] width height
        lappend lines "MACRO $name" "  CLASS CORE ;" "  FOREIGN $name ;" \
            [format "  ORIGIN %.3f %.3f ;" $ox $oy] [format "  SIZE %.3f BY %.3f ;" $width $height]
        if {[dict exists $macro pins]} {
            dict for {pin entry} [dict get $macro pins] {
                lappend lines "  PIN $pin" "    DIRECTION INOUT ;"
                if {[dict exists $entry use]} {
                    lappend lines "    USE [dict get $entry use] ;"
                }
                lappend lines "    PORT"
                dict for {layer rects} [dict get $entry layers] {
                    lappend lines "      LAYER $layer ;"
                    foreach rect $rects {
                        lappend lines [format "        RECT %.3f %.3f %.3f %.3f ;" {*}$rect]
                    }
                }
                lappend lines "    END" "  END $pin"
            }
        }
        if {[dict exists $macro obs] && [dict size [dict get $macro obs]]} {
            lappend lines "  OBS"
            dict for {layer rects} [dict get $macro obs] {
                lappend lines "      LAYER $layer ;"
                foreach rect $rects {
                    lappend lines [format "        RECT %.3f %.3f %.3f %.3f ;" {*}$rect]
                }
            }
            lappend lines "  END"
        }
        lappend lines "END $name"
    }
    lappend lines "END LIBRARY"
    return "[join $lines \n]\n"
}
