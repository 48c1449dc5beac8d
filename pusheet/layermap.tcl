# PDK layer map

namespace eval ::pusheet::layermap {
    # Pairs the kit relies on, as layer, datatype and purpose
    variable relied {
        {64 20 drawing}
        {65 20 drawing}
        {66 20 drawing}
        {66 16 pin}
        {66 5 label}
        {67 20 drawing}
        {67 16 pin}
        {67 5 label}
        {68 20 drawing}
        {68 16 pin}
        {68 5 label}
        {66 44 drawing}
        {67 44 drawing}
        {68 10 blockage}
    }

    # Classes of the map check's findings: key, severity, what they hold and the pattern of their text
    variable classes {
        map {
            missing error "a relied-on pair that the layer map does not hold" {, is not in the layer map$}
            purpose error "a relied-on pair that the layer map holds with another purpose" {, is \S+ in the layer map$}
        }
    }
}

# Return the path of the layer map of an installed kit
proc ::pusheet::layermap::locate {args} {
    global env
    if {[llength $args] > 2} {
        error "layermap: usage is locate ?PDK_ROOT? ?PDK?"
    }

    # Take each omitted argument from the environment
    set given [dict create]
    foreach variable [lrange {PDK_ROOT PDK} 0 [llength $args]-1] value $args {
        dict set given $variable $value
    }
    foreach variable {PDK_ROOT PDK} {
        if {![dict exists $given $variable] && [info exists env($variable)]} {
            dict set given $variable $env($variable)
        }
        if {![dict exists $given $variable] || [dict get $given $variable] eq ""} {
            error "layermap: $variable is not set, so the layer map can't be found"
        }
    }
    set root [dict get $given PDK_ROOT]
    set kit [dict get $given PDK]

    if {![file isdirectory $root]} {
        error "layermap: PDK_ROOT $root is not a directory"
    }
    if {![file isdirectory [file join $root $kit]]} {
        error "layermap: kit $kit is not installed under $root"
    }
    set path [file join $root $kit libs.tech klayout tech $kit.lyp]
    if {![file isfile $path]} {
        error "layermap: kit $kit has no layer map at $path"
    }
    if {![file readable $path]} {
        error "layermap: the layer map $path can't be read"
    }
    return $path
}

# Return the line number of an offset in a text
proc ::pusheet::layermap::line_of {text offset} {
    return [expr {[regexp -all {\n} [string range $text 0 [expr {$offset - 1}]]] + 1}]
}

# Replace the five predefined XML entities
proc ::pusheet::layermap::unescape {text} {
    return [string map {&lt; < &gt; > &quot; \" &apos; ' &amp; &} $text]
}

# Describe an entry for an error message
proc ::pusheet::layermap::describe {entry} {
    set label "entry at line [dict get $entry line]"
    if {[dict exists $entry name]} {
        append label " ([dict get $entry name])"
    }
    return $label
}

# Name the innermost entry among open elements for an error message
proc ::pusheet::layermap::within {items} {
    foreach item [lreverse $items] {
        if {[dict exists $item entry]} {
            return ", inside the [describe [dict get $item entry]]"
        }
    }
    return ""
}

# Turn one leaf entry into its pair and its name and purpose
proc ::pusheet::layermap::pair_of {path entry} {
    if {![dict exists $entry source]} {
        error "layermap: $path [describe $entry] has no source"
    }
    set source [dict get $entry source]
    if {![regexp {^\s*(\d+)/(\d+)(?:@\d+)?\s*$} $source -> layer datatype]} {
        error "layermap: $path [describe $entry] has the source '$source', which is no layer/datatype"
    }
    set key [scan $layer %d]/[scan $datatype %d]

    if {![dict exists $entry name]} {
        error "layermap: $path [describe $entry] with source $source has no name"
    }
    set name [dict get $entry name]
    if {![regexp {^\s*(.*\S)\s+-\s+(\d+)/(\d+)\s*$} $name -> text named_layer named_datatype]} {
        error "layermap: $path [describe $entry] has a name without a layer/datatype number"
    }
    set named [scan $named_layer %d]/[scan $named_datatype %d]
    if {$named ne $key} {
        error "layermap: $path [describe $entry] is named $named but its source is $source"
    }

    # Split at the last dot, so a name without one has no purpose
    set dot [string last . $text]
    if {$dot < 0} {
        set layer_name $text
        set purpose ""
    } else {
        set layer_name [string range $text 0 [expr {$dot - 1}]]
        set purpose [string range $text [expr {$dot + 1}] end]
    }
    if {$layer_name eq "" || ($dot >= 0 && $purpose eq "")} {
        error "layermap: $path [describe $entry] has a name that does not split into layer and purpose"
    }
    return [list $key [dict create name $layer_name purpose $purpose]]
}

# Read a layer map into its path, checksum and pairs
proc ::pusheet::layermap::read {path} {
    if {![file isfile $path]} {
        error "layermap: no layer map at $path"
    }

    # Read bytes and decode them as UTF-8
    set handle [open $path rb]
    set bytes [::read $handle]
    close $handle
    set text [encoding convertfrom utf-8 $bytes]

    # Blank out comments and declarations, keeping the newlines for line numbers
    set start 0
    while {[regexp -indices -start $start {<[!?]} $text opening]} {
        set from [lindex $opening 0]
        if {[string range $text $from [expr {$from + 3}]] eq "<!--"} {
            set close -->
        } elseif {[string index $text [expr {$from + 1}]] eq "?"} {
            set close ?>
        } else {
            error "layermap: $path line [line_of $text $from]: markup that this reader does not take"
        }
        set to [string first $close $text [expr {$from + 2}]]
        if {$to < 0} {
            error "layermap: $path line [line_of $text $from]: a comment or declaration that never closes"
        }
        set to [expr {$to + [string length $close] - 1}]
        set blank [regsub -all {[^\n]} [string range $text $from $to] " "]
        set text [string replace $text $from $to $blank]
        set start [expr {$to + 1}]
    }

    # Walk the tags with a stack of open elements
    # Each stack item holds the tag, its line, the text inside and, for an entry, what was gathered.
    set stack {}
    set entries {}
    set root ""
    set position 0
    set line 1
    set length [string length $text]
    while {$position < $length} {
        set next [string first < $text $position]
        if {$next < 0} {
            set next $length
        }
        set between [string range $text $position [expr {$next - 1}]]
        if {[llength $stack]} {
            set top [lindex $stack end]
            dict append top text $between
            lset stack end $top
        } elseif {[string trim $between] ne ""} {
            error "layermap: $path line $line: text outside the layer-properties element"
        }
        incr line [regexp -all {\n} $between]
        if {$next >= $length} {
            break
        }

        set close [string first > $text $next]
        if {$close < 0} {
            error "layermap: $path line $line: a tag that never closes"
        }
        set tag [string range $text $next $close]
        set position [expr {$close + 1}]
        if {![regexp {^<(/?)([A-Za-z_][\w.-]*)(?:\s[^<>]*?)?(/?)>$} $tag -> ending element empty]} {
            error "layermap: $path line $line: the tag '[string trim $tag]' can't be read"
        }
        set tag_line $line
        incr line [regexp -all {\n} $tag]

        # Open an element, or take a closing tag back to its opening
        if {$ending eq ""} {
            if {![llength $stack]} {
                if {$root ne ""} {
                    error "layermap: $path line $tag_line: a second top-level element <$element>"
                }
                if {$element ne "layer-properties"} {
                    error "layermap: $path line $tag_line: the top-level element is <$element>, not <layer-properties>"
                }
                set root $element
            }
            set item [dict create tag $element line $tag_line text ""]
            if {$element in {properties group-members}} {
                dict set item entry [dict create line $tag_line members 0]
            }
            if {$empty eq ""} {
                lappend stack $item
                continue
            }
        } else {
            if {![llength $stack]} {
                error "layermap: $path line $tag_line: </$element> closes nothing"
            }
            set item [lindex $stack end]
            set stack [lrange $stack 0 end-1]
            if {[dict get $item tag] ne $element} {
                set inside [within [concat $stack [list $item]]]
                error "layermap: $path line $tag_line: </$element> closes <[dict get $item tag]> of line [dict get $item line]$inside"
            }
        }

        # Hand a closed entry, name or source to the parent
        if {![llength $stack]} {
            continue
        }
        set parent [lindex $stack end]
        if {[dict exists $item entry]} {
            set entry [dict get $item entry]
            if {![dict get $entry members]} {
                lappend entries $entry
            }
            if {[dict exists $parent entry]} {
                dict set parent entry members [expr {[dict get $parent entry members] + 1}]
            }
        } elseif {[dict exists $parent entry] && $element in {name source}} {
            if {[dict exists $parent entry $element]} {
                error "layermap: $path line $tag_line: a second <$element> in the [describe [dict get $parent entry]]"
            }
            dict set parent entry $element [string trim [unescape [dict get $item text]]]
        }
        lset stack end $parent
    }

    # Check that everything closed
    if {[llength $stack]} {
        set item [lindex $stack end]
        error "layermap: $path ends at line $line with <[dict get $item tag]> of line [dict get $item line] still open[within $stack]"
    }
    if {$root eq ""} {
        error "layermap: $path holds no layer-properties element"
    }
    if {![llength $entries]} {
        error "layermap: $path holds no layer entries"
    }

    # Key the entries by pair
    set pairs {}
    set lines {}
    foreach entry $entries {
        lassign [pair_of $path $entry] key value
        if {[dict exists $pairs $key]} {
            error "layermap: $path [describe $entry] repeats $key of the entry at line [dict get $lines $key]"
        }
        dict set pairs $key $value
        dict set lines $key [dict get $entry line]
    }

    return [dict create path $path checksum [checksum $path] pairs $pairs]
}

# Return the SHA-256 of a file from coreutils, which takes milliseconds where tcllib takes a second
proc ::pusheet::layermap::checksum {path} {
    if {[auto_execok sha256sum] eq ""} {
        error "layermap: sha256sum is not installed, so the map's checksum can't be taken"
    }
    if {[catch {exec sha256sum -b $path} output] || ![regexp {^([0-9a-f]{64}) } $output -> digest]} {
        error "layermap: sha256sum of $path gave no checksum: $output"
    }
    return $digest
}

# Return the relied-on pairs as layer, datatype and purpose
proc ::pusheet::layermap::relied {} {
    variable relied
    return $relied
}

# Return the entry of one pair, or "" when the map does not hold it
proc ::pusheet::layermap::lookup {map layer datatype} {
    foreach number [list $layer $datatype] {
        if {![string is digit -strict $number]} {
            error "layermap: '$layer/$datatype' is no layer/datatype"
        }
    }
    set key [scan $layer %d]/[scan $datatype %d]
    if {[dict exists $map pairs $key]} {
        return [dict get $map pairs $key]
    }
    return ""
}

# Return the full name of an entry, as the map writes it
proc ::pusheet::layermap::full_name {entry} {
    set name [dict get $entry name]
    if {[dict get $entry purpose] ne ""} {
        append name .[dict get $entry purpose]
    }
    return $name
}

# Return the findings of the map check
proc ::pusheet::layermap::check {map} {
    set findings {}
    foreach pair [relied] {
        lassign $pair layer datatype purpose
        set entry [lookup $map $layer $datatype]
        if {$entry eq ""} {
            lappend findings "map: $layer/$datatype, relied on as $purpose, is not in the layer map"
        } elseif {[dict get $entry purpose] ne $purpose} {
            lappend findings "map: $layer/$datatype, relied on as $purpose, is [full_name $entry] in the layer map"
        }
    }
    return $findings
}

# Return the map's own name of each relied-on pair, one line a pair
proc ::pusheet::layermap::names {map} {
    set lines {}
    foreach pair [relied] {
        lassign $pair layer datatype
        set entry [lookup $map $layer $datatype]
        if {$entry eq ""} {
            lappend lines "$layer/$datatype not in the map"
        } else {
            lappend lines "$layer/$datatype [full_name $entry]"
        }
    }
    return $lines
}

# Return the mask-level pairs, sorted by layer and datatype
# A layer is mask-level when any of its entries has the purpose mask.
proc ::pusheet::layermap::masks {map} {
    set layers {}
    dict for {key entry} [dict get $map pairs] {
        if {[dict get $entry purpose] eq "mask"} {
            dict set layers [dict get $entry name] 1
        }
    }
    set found {}
    dict for {key entry} [dict get $map pairs] {
        if {[dict exists $layers [dict get $entry name]]} {
            lappend found $key
        }
    }
    return [lsort -dictionary $found]
}
