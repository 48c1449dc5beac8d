# Verilog models from Liberty

namespace eval ::liberty2verilog {
    variable generator char/liberty2verilog.tcl
    variable usage "usage: tclsh char/liberty2verilog.tcl \[-point I,J\] LIBERTY OUTDIR"

    # Supply ports in the PDK's order, with the net each becomes without power pins
    variable supplies {VPWR supply1 VGND supply0 VPB supply1 VNB supply0}

    # Groups these models can't stand for
    variable refused {latch ff_bank latch_bank statetable bus bundle test_cell}

    # Attributes of an ff group beyond a plain clock and next state
    variable refused_ff {clear preset clear_preset_var1 clear_preset_var2 clocked_on_also next_state_also power_down_function}

    # Constraint timing types and the check that each becomes
    variable checks {setup_rising setuphold hold_rising setuphold min_pulse_width width}

    # Operators of the assignment and of the specify conditions
    variable assign_operators {not ~ and & or | xor ^}
    variable condition_operators {not ! and && or || xor ^}
}

# Stop with a message, to which the caller adds the file
proc ::liberty2verilog::fail {cell message} {
    if {$cell ne ""} {
        set message "cell \"$cell\": $message"
    }
    return -code error -errorcode LIBERTY2VERILOG $message
}

# Split Liberty text into tokens of kind string, word or mark, each with its line
proc ::liberty2verilog::tokens {text} {
    set pattern {/\*(?:[^*]|\*+[^*/])*\*+/|"[^"]*"|\\\r?\n|[{}();:,]|[^\s{}();:,"\\]+|\S}
    set tokens {}
    set line 1
    set position 0
    foreach span [regexp -all -inline -indices -- $pattern $text] {
        lassign $span first last
        incr line [regexp -all {\n} [string range $text $position $first]]
        set position [expr {$first + 1}]
        set token [string range $text $first $last]
        if {[string match {/[*]*} $token]} {
            if {![string match {*[*]/} $token] || [string length $token] < 4} {
                fail "" "line $line: a comment is not closed"
            }
        } elseif {[regexp {^\\\r?\n$} $token]} {
            continue
        } elseif {[string index $token 0] eq "\""} {
            if {[string length $token] < 2} {
                fail "" "line $line: a string is not closed"
            }
            lappend tokens [list string [string range $token 1 end-1] $line]
        } elseif {$token in {\{ \} ( ) : \; ,}} {
            lappend tokens [list mark $token $line]
        } elseif {$token eq "\\"} {
            fail "" "line $line: a stray backslash"
        } else {
            lappend tokens [list word $token $line]
        }
    }
    return $tokens
}

# Parse tokens into a tree of groups, simple attributes and complex attributes
# A group is {group TYPE ARGS CHILDREN LINE}, an attribute {simple NAME VALUE LINE}
# or {complex NAME ARGS LINE}.
proc ::liberty2verilog::parse {text} {
    variable tokens [tokens $text]
    variable next 0
    variable open {}
    variable last_cell ""
    set top [statements]
    if {[llength $top] != 1 || [lindex $top 0 0] ne "group" || [lindex $top 0 1] ne "library"} {
        fail "" "the file does not hold exactly one library group"
    }
    return [lindex $top 0]
}

# Read statements up to a closing brace or the end
proc ::liberty2verilog::statements {} {
    variable tokens
    variable next
    variable open
    variable last_cell
    set children {}
    while {$next < [llength $tokens]} {
        lassign [lindex $tokens $next] kind token line
        if {$kind eq "mark" && $token eq "\}"} {
            if {![llength $open]} {
                fail $last_cell "line $line: unbalanced braces, a '\}' closes nothing"
            }
            return $children
        }
        if {$kind eq "mark" && $token eq ";"} {
            incr next
            continue
        }
        if {$kind ne "word"} {
            fail [current_cell] "line $line: expected a name, found '$token'"
        }
        incr next
        lassign [take] kind mark
        if {$kind ne "mark"} {
            set mark "\"$mark\""
        }
        switch -- $mark {
            : {
                lassign [take] kind value
                if {$kind eq "mark"} {
                    fail [current_cell] "line $line: $token has no value"
                }
                lassign [take] kind end
                if {$end ne ";"} {
                    fail [current_cell] "line $line: $token : $value is not ended by ';'"
                }
                lappend children [list simple $token $value $line]
            }
            ( {
                set arguments [arguments $token $line]
                lassign [lindex $tokens $next] kind after
                if {$kind eq "mark" && $after eq "\{"} {
                    incr next
                    enter $token $arguments $line
                    set inner [statements]
                    incr next
                    set open [lrange $open 0 end-1]
                    lappend children [list group $token $arguments $inner $line]
                } else {
                    lappend children [list complex $token $arguments $line]
                }
            }
            default {
                fail [current_cell] "line $line: $token is followed by '$mark', not ':' or '('"
            }
        }
    }
    if {[llength $open]} {
        # The lost brace lies in or after the last cell opened, as an earlier one fails in enter
        set where [lmap group $open {format "%s (%s)" {*}$group}]
        fail $last_cell "unbalanced braces, the file ends inside [join $where { > }]"
    }
    return $children
}

# Take the next token as {kind text}
proc ::liberty2verilog::take {} {
    variable tokens
    variable next
    if {$next >= [llength $tokens]} {
        fail [current_cell] "the file ends in the middle of a statement"
    }
    set token [lindex $tokens $next]
    incr next
    return [lrange $token 0 1]
}

# Read the arguments of NAME ( ... ) after the opening parenthesis
proc ::liberty2verilog::arguments {name line} {
    set arguments {}
    set expect value
    while 1 {
        lassign [take] kind token
        if {$kind eq "mark" && $token eq ")"} {
            if {$expect eq "value" && [llength $arguments]} {
                fail [current_cell] "line $line: $name has an empty argument"
            }
            return $arguments
        }
        if {$expect eq "value" && $kind ne "mark"} {
            lappend arguments $token
            set expect comma
        } elseif {$expect eq "comma" && $token eq ","} {
            set expect value
        } else {
            fail [current_cell] "line $line: $name has '$token' among its arguments"
        }
    }
}

# Open a group, checking where it may stand so that a lost brace is caught early
proc ::liberty2verilog::enter {type arguments line} {
    variable open
    variable last_cell
    set parent [lindex $open end 0]
    switch -- $type {
        library { set allowed {{}} }
        cell { set allowed {library} }
        pin - pg_pin { set allowed {cell bus bundle test_cell} }
        timing { set allowed {pin} }
        default { set allowed {} }
    }
    if {[llength $allowed] && $parent ni $allowed} {
        set inside [expr {$parent eq "" ? "the top level" : "$parent ([lindex $open end 1])"}]
        set message "line $line: $type ([join $arguments {, }]) opens inside $inside, so braces are unbalanced"
        if {$type eq "cell" && [current_cell] eq ""} {
            fail $last_cell $message
        }
        fail [current_cell] $message
    }
    if {$type eq "cell"} {
        set last_cell [lindex $arguments 0]
    }
    lappend open [list $type [join $arguments {, }]]
}

# Return the name of the cell being read, if any
proc ::liberty2verilog::current_cell {} {
    variable open
    foreach group $open {
        if {[lindex $group 0] eq "cell"} {
            return [lindex $group 1]
        }
    }
    return ""
}

# Return the children of a group that are of one kind and name
proc ::liberty2verilog::children {node kind name} {
    set found {}
    foreach child [lindex $node 3] {
        if {[lindex $child 0] eq $kind && [lindex $child 1] eq $name} {
            lappend found $child
        }
    }
    return $found
}

# Return a simple attribute's value, or the default when it is absent
proc ::liberty2verilog::attribute {node name {default ""}} {
    set found [children $node simple $name]
    if {![llength $found]} {
        return $default
    }
    return [lindex $found end 2]
}

# Parse a Liberty boolean expression into a tree
# Liberty binds ' and ! first, then ^, then & * and space, then | and +.
proc ::liberty2verilog::expression {text cell what inputs} {
    variable expression [dict create text $text cell $cell what $what inputs $inputs tokens {} next 0]
    set tokens {}
    foreach token [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[0-9]+|\S} $text] {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*|[01]|[!'^&*|+()])$} $token]} {
            expression_fail "unknown token '$token'"
        }
        lappend tokens $token
    }
    if {![llength $tokens]} {
        expression_fail "it is empty"
    }
    dict set expression tokens $tokens
    set tree [parse_or]
    if {[peek] ne ""} {
        expression_fail "unexpected '[peek]'"
    }
    return $tree
}

proc ::liberty2verilog::expression_fail {message} {
    variable expression
    fail [dict get $expression cell] "[dict get $expression what] \"[dict get $expression text]\": $message"
}

proc ::liberty2verilog::peek {} {
    variable expression
    return [lindex [dict get $expression tokens] [dict get $expression next]]
}

proc ::liberty2verilog::step {} {
    variable expression
    dict incr expression next
}

proc ::liberty2verilog::parse_or {} {
    set tree [parse_and]
    while {[peek] in {| +}} {
        step
        set tree [list or $tree [parse_and]]
    }
    return $tree
}

proc ::liberty2verilog::parse_and {} {
    set tree [parse_xor]
    while 1 {
        set token [peek]
        if {$token in {& *}} {
            step
        } elseif {$token eq "" || $token in {| + ) ^ '}} {
            return $tree
        }
        # Anything else starts an operand, so a space stands for AND
        set tree [list and $tree [parse_xor]]
    }
}

proc ::liberty2verilog::parse_xor {} {
    set tree [parse_not]
    while {[peek] eq "^"} {
        step
        set tree [list xor $tree [parse_not]]
    }
    return $tree
}

proc ::liberty2verilog::parse_not {} {
    if {[peek] eq "!"} {
        step
        return [list not [parse_not]]
    }
    set tree [parse_operand]
    while {[peek] eq "'"} {
        step
        set tree [list not $tree]
    }
    return $tree
}

proc ::liberty2verilog::parse_operand {} {
    variable expression
    set token [peek]
    step
    switch -regexp -- $token {
        {^$} { expression_fail "it ends where an operand is expected" }
        {^[01]$} { return [list const $token] }
        {^\($} {
            set tree [parse_or]
            if {[peek] ne ")"} {
                expression_fail "unbalanced parentheses"
            }
            step
            return $tree
        }
        {^[A-Za-z_]} {
            if {$token ni [dict get $expression inputs]} {
                expression_fail "$token is no input pin"
            }
            return [list var $token]
        }
        default { expression_fail "unexpected '$token'" }
    }
}

# Write a tree as Verilog with the given operators
proc ::liberty2verilog::verilog {tree operators} {
    set kind [lindex $tree 0]
    switch -- $kind {
        var { return [lindex $tree 1] }
        const { return "1'b[lindex $tree 1]" }
        not {
            set operand [lindex $tree 1]
            set text [verilog $operand $operators]
            if {[lindex $operand 0] in {and or xor}} {
                set text "($text)"
            }
            return "[dict get $operators not]$text"
        }
        default {
            set sides {}
            foreach operand [lrange $tree 1 2] {
                set text [verilog $operand $operators]
                if {[lindex $operand 0] in {and or xor} && [lindex $operand 0] ne $kind} {
                    set text "($text)"
                }
                lappend sides $text
            }
            return [join $sides " [dict get $operators $kind] "]
        }
    }
}

# Translate a Liberty function for an assign statement, taking every name as an input when inputs is *
proc ::liberty2verilog::function_to_verilog {text {cell ""} {what function} {inputs *}} {
    variable assign_operators
    if {$inputs eq "*"} {
        set inputs [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $text]
    }
    return [verilog [expression $text $cell $what $inputs] $assign_operators]
}

# Translate a Liberty when for a specify condition
proc ::liberty2verilog::condition_to_verilog {text {cell ""} {what when} {inputs *}} {
    variable condition_operators
    if {$inputs eq "*"} {
        set inputs [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $text]
    }
    return [verilog [expression $text $cell $what $inputs] $condition_operators]
}

# Return a list of numbers from Liberty's quoted, comma-separated form
proc ::liberty2verilog::numbers {text cell what} {
    set values {}
    foreach word [split $text ,] {
        set word [string trim $word]
        if {![regexp {^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$} $word]} {
            fail $cell "$what holds '$word', which is no number"
        }
        lappend values $word
    }
    return $values
}

# Return the value of a delay table at the point, checked against the table
proc ::liberty2verilog::table_value {group templates cell arc point} {
    set type [lindex $group 1]
    set what "$type of $arc"
    set template [lindex $group 2 0]
    if {![dict exists $templates $template]} {
        fail $cell "$what uses template \"$template\", which the library does not define"
    }
    set variables [dict get $templates $template]
    if {[dict get $variables variable_1] ne "input_net_transition"
            || [dict get $variables variable_2] ne "total_output_net_capacitance"} {
        fail $cell "$what: template \"$template\" is not indexed by input_net_transition, then total_output_net_capacitance"
    }

    # Read the indices, falling back on the template's
    foreach index {index_1 index_2} {
        set found [children $group complex $index]
        if {[llength $found]} {
            set arguments [lindex $found end 2]
        } else {
            set arguments [dict get $variables $index]
        }
        if {[llength $arguments] != 1} {
            fail $cell "$what has no single $index"
        }
        set axis($index) [numbers [lindex $arguments 0] $cell "$index of $what"]
    }

    # Read the rows, one for each input transition
    set found [children $group complex values]
    if {[llength $found] != 1} {
        fail $cell "$what has no values"
    }
    set rows {}
    foreach text [lindex $found 0 2] {
        set row [numbers $text $cell "values of $what"]
        if {[llength $row] != [llength $axis(index_2)]} {
            fail $cell "$what has a row of [llength $row] values for [llength $axis(index_2)] loads"
        }
        lappend rows $row
    }
    if {[llength $rows] != [llength $axis(index_1)]} {
        fail $cell "$what has [llength $rows] rows for [llength $axis(index_1)] input transitions"
    }

    # Take the point and check it against the table's range
    lassign $point row column
    if {$row >= [llength $rows] || $column >= [llength $axis(index_2)]} {
        fail $cell "point $row,$column lies outside the [llength $rows]x[llength $axis(index_2)] $what"
    }
    set value [format %.10g [lindex $rows $row $column]]
    set all [concat {*}$rows]
    set lowest [tcl::mathfunc::min {*}$all]
    set highest [tcl::mathfunc::max {*}$all]
    if {$value < $lowest || $value > $highest} {
        fail $cell "$what: $value at point $row,$column lies outside the table's range $lowest to $highest"
    }
    return $value
}

# Read one cell group into a dict: name, supplies, pins, assigns and paths
proc ::liberty2verilog::read_cell {node templates point} {
    variable supplies
    variable refused
    set cell [lindex $node 2 0]
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $cell]} {
        fail $cell "the name is no Verilog identifier"
    }

    # Refuse what these models can't stand for
    foreach child [lindex $node 3] {
        if {[lindex $child 0] eq "group" && [lindex $child 1] in $refused} {
            fail $cell "a [lindex $child 1] group, which these models don't handle"
        }
    }
    set ff [read_ff $node $cell]

    # Collect the supplies
    set present {}
    foreach group [children $node group pg_pin] {
        set name [lindex $group 2 0]
        if {![dict exists $supplies $name]} {
            fail $cell "pg_pin $name is none of [join [dict keys $supplies] {, }]"
        }
        if {$name in $present} {
            fail $cell "pg_pin $name appears twice"
        }
        lappend present $name
    }
    set ordered {}
    foreach name [dict keys $supplies] {
        if {$name in $present} {
            lappend ordered $name
        }
    }

    # Collect the signal pins in Liberty order
    set pins {}
    set inputs {}
    foreach group [children $node group pin] {
        set name [lindex $group 2 0]
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
            fail $cell "pin \"$name\" is no Verilog identifier"
        }
        if {[dict exists $pins $name]} {
            fail $cell "pin $name appears twice"
        }
        if {[dict exists $supplies $name]} {
            fail $cell "pin $name has the name of a supply"
        }
        set direction [attribute $group direction]
        switch -- $direction {
            input { lappend inputs $name }
            output { }
            "" { fail $cell "pin $name has no direction" }
            default { fail $cell "pin $name has direction $direction, which these models don't handle" }
        }
        dict set pins $name [list $direction $group]
    }
    if {![dict size $pins] && ![llength $ordered]} {
        fail $cell "no pin or pg_pin"
    }

    # Translate the next state, which reads the inputs only
    set names $inputs
    if {[dict size $ff]} {
        foreach pin [list [dict get $ff clock]] {
            if {$pin ni $inputs} {
                fail $cell "ff clocked_on \"[dict get $ff clocked_on]\" names $pin, which is no input pin"
            }
        }
        dict set ff data [function_to_verilog [dict get $ff next_state] $cell "next_state" $inputs]
        lappend names {*}[dict get $ff states]
    }

    # Translate the constraints on the inputs, which only a flip-flop has
    set checks {}
    dict for {name entry} $pins {
        lassign $entry direction group
        if {$direction ne "input"} {
            continue
        }
        foreach timing [children $group group timing] {
            if {![dict size $ff]} {
                fail $cell "input $name has a timing group, which only a flip-flop's inputs have here"
            }
            lappend checks {*}[read_check $timing $name $cell $ff $templates]
        }
    }

    # Translate the functions and timing arcs of the outputs
    set assigns {}
    set paths {}
    dict for {name entry} $pins {
        lassign $entry direction group
        if {$direction ne "output"} {
            continue
        }
        if {[attribute $group three_state] ne ""} {
            fail $cell "output $name is three-state, which these models don't handle"
        }
        set function [attribute $group function]
        if {$function eq ""} {
            fail $cell "output $name has no function"
        }
        lappend assigns $name [function_to_verilog $function $cell "function of $name" $names]
        foreach timing [children $group group timing] {
            lappend paths [read_arc $timing $name $cell $inputs $templates $point $ff]
        }
    }
    return [dict create name $cell supplies $ordered pins $pins assigns $assigns paths $paths ff $ff checks $checks]
}

# Read a cell's ff group into a dict, empty when there is none
proc ::liberty2verilog::read_ff {node cell} {
    variable refused_ff
    set groups [children $node group ff]
    if {![llength $groups]} {
        return {}
    }
    if {[llength $groups] > 1} {
        fail $cell "[llength $groups] ff groups, where these models handle one"
    }
    set group [lindex $groups 0]
    set states [lindex $group 2]
    if {[llength $states] != 2} {
        fail $cell "ff ([join $states {, }]) does not name a state and its inverse"
    }
    foreach state $states {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $state]} {
            fail $cell "ff state \"$state\" is no Verilog identifier"
        }
    }
    foreach child [lindex $group 3] {
        if {[lindex $child 1] in $refused_ff} {
            fail $cell "ff has [lindex $child 1], which these models don't handle"
        }
    }
    set clocked_on [attribute $group clocked_on]
    set next_state [attribute $group next_state]
    if {$clocked_on eq "" || $next_state eq ""} {
        fail $cell "ff ([join $states {, }]) lacks clocked_on or next_state"
    }
    if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*$} $clocked_on -> clock]} {
        set edge posedge
    } elseif {[regexp {^\s*(?:!\s*([A-Za-z_][A-Za-z0-9_]*)|([A-Za-z_][A-Za-z0-9_]*)\s*')\s*$} $clocked_on -> first second]} {
        set clock "$first$second"
        set edge negedge
    } else {
        fail $cell "ff clocked_on \"$clocked_on\" is not one pin or its inverse"
    }
    return [dict create states $states clocked_on $clocked_on next_state $next_state clock $clock edge $edge]
}

# Read one constraint timing group of an input into Verilog timing checks
# Each check takes the largest value of its tables, so a simulation flags every change that is unsafe at some slew.
proc ::liberty2verilog::read_check {timing pin cell ff templates} {
    variable checks
    set type [attribute $timing timing_type]
    set related [attribute $timing related_pin]
    set clock [dict get $ff clock]
    set edge [dict get $ff edge]
    if {![dict exists $checks $type]} {
        fail $cell "input $pin has timing_type \"$type\", which these models don't handle"
    }
    if {$related ne $clock} {
        fail $cell "the $type of $pin is related to \"$related\", not to the clock $clock"
    }
    if {($type ne "min_pulse_width") != ($pin ne $clock)} {
        fail $cell "$pin has a $type, which belongs on [expr {$type eq "min_pulse_width" ? "the clock" : "a data pin"}]"
    }
    if {$type in {setup_rising hold_rising} && $edge ne "posedge"} {
        fail $cell "the $type of $pin does not match ff clocked_on \"[dict get $ff clocked_on]\""
    }
    set found {}
    foreach group {rise_constraint fall_constraint} {
        set tables [children $timing group $group]
        if {[llength $tables] != 1} {
            fail $cell "the $type of $pin has [expr {[llength $tables] ? "more than one" : "no"}] $group"
        }
        dict set found $group [constraint_value [lindex $tables 0] $templates $cell "$group of the $type of $pin"]
    }
    switch -- $type {
        setup_rising - hold_rising {
            set kind [lindex [split $type _] 0]
            return [list [list $kind $pin rise [dict get $found rise_constraint]] \
                [list $kind $pin fall [dict get $found fall_constraint]]]
        }
        min_pulse_width {
            return [list [list width $pin rise [dict get $found rise_constraint]] \
                [list width $pin fall [dict get $found fall_constraint]]]
        }
    }
}

# Return the largest value of a constraint table, checked against its template
proc ::liberty2verilog::constraint_value {group templates cell what} {
    set template [lindex $group 2 0]
    if {![dict exists $templates $template]} {
        fail $cell "$what uses template \"$template\", which the library does not define"
    }
    set variables [dict get $templates $template]
    if {[dict get $variables variable_1] ne "related_pin_transition"
            || [dict get $variables variable_2] ni {"" constrained_pin_transition}} {
        fail $cell "$what: template \"$template\" is not indexed by related_pin_transition, then constrained_pin_transition"
    }
    set found [children $group complex values]
    if {[llength $found] != 1} {
        fail $cell "$what has no values"
    }
    set values {}
    set count 1
    foreach index {index_1 index_2} variable {variable_1 variable_2} {
        if {[dict get $variables $variable] eq ""} {
            continue
        }
        set given [children $group complex $index]
        set arguments [expr {[llength $given] ? [lindex $given end 2] : [dict get $variables $index]}]
        if {[llength $arguments] != 1} {
            fail $cell "$what has no single $index"
        }
        set count [expr {$count * [llength [numbers [lindex $arguments 0] $cell "$index of $what"]]}]
    }
    foreach text [lindex $found 0 2] {
        lappend values {*}[numbers $text $cell "values of $what"]
    }
    if {[llength $values] != $count} {
        fail $cell "$what has [llength $values] values for a table of $count"
    }
    return [format %.10g [tcl::mathfunc::max {*}$values]]
}

# Read one timing group into a specify path
proc ::liberty2verilog::read_arc {timing output cell inputs templates point {ff {}}} {
    set related [attribute $timing related_pin]
    if {[llength $related] != 1} {
        fail $cell "a timing group of $output has related_pin \"$related\", not one pin"
    }
    if {$related ni $inputs} {
        fail $cell "a timing group of $output is related to $related, which is no input pin"
    }
    set when [attribute $timing when]
    set arc "$related -> $output"
    if {$when ne ""} {
        append arc " when $when"
    }
    set type [attribute $timing timing_type combinational]
    if {$type in {rising_edge falling_edge}} {
        if {![dict size $ff] || $related ne [dict get $ff clock]} {
            fail $cell "$arc has timing_type $type, and $related clocks no ff"
        }
        if {($type eq "rising_edge") != ([dict get $ff edge] eq "posedge")} {
            fail $cell "$arc has timing_type $type, against ff clocked_on \"[dict get $ff clocked_on]\""
        }
        set delays {}
        foreach type {cell_rise cell_fall} {
            set found [children $timing group $type]
            if {[llength $found] != 1} {
                fail $cell "$arc has [expr {[llength $found] ? "more than one" : "no"}] $type"
            }
            lappend delays [table_value [lindex $found 0] $templates $cell $arc $point]
        }
        return "($related => $output) = ([join $delays {, }]);"
    }
    if {$type ne "combinational"} {
        fail $cell "$arc has timing_type $type, which these models don't handle"
    }
    switch -- [attribute $timing timing_sense non_unate] {
        positive_unate { set arrow +=> }
        negative_unate { set arrow -=> }
        non_unate { set arrow => }
        default { fail $cell "$arc has timing_sense [attribute $timing timing_sense]" }
    }
    set delays {}
    foreach type {cell_rise cell_fall} {
        set found [children $timing group $type]
        if {[llength $found] != 1} {
            fail $cell "$arc has [expr {[llength $found] ? "more than one" : "no"}] $type"
        }
        lappend delays [table_value [lindex $found 0] $templates $cell $arc $point]
    }
    set path "($related $arrow $output) = ([join $delays {, }]);"
    if {$when ne ""} {
        set path "if ([condition_to_verilog $when $cell "when of $related -> $output" $inputs]) $path"
    }
    return $path
}

# Read a Liberty file into a list of cell dicts
proc ::liberty2verilog::read_library {path point} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set library [parse $text]

    # Collect the delay templates
    set templates {}
    foreach group [children $library group lu_table_template] {
        set entry {}
        foreach key {variable_1 variable_2} {
            dict set entry $key [attribute $group $key]
        }
        foreach key {index_1 index_2} {
            dict set entry $key [lindex [children $group complex $key] end 2]
        }
        dict set templates [lindex $group 2 0] $entry
    }

    set cells {}
    set names {}
    foreach group [children $library group cell] {
        set cell [read_cell $group $templates $point]
        if {[dict get $cell name] in $names} {
            fail [dict get $cell name] "the cell appears twice"
        }
        lappend names [dict get $cell name]
        lappend cells $cell
    }
    if {![llength $cells]} {
        fail "" "the library holds no cell"
    }
    return $cells
}

# Return the text of one model
proc ::liberty2verilog::model {cell source point} {
    variable generator
    variable supplies
    set name [dict get $cell name]
    set present [dict get $cell supplies]
    set signals [dict keys [dict get $cell pins]]

    set lines [list "// Generated by $generator from $source"]
    if {[llength [dict get $cell paths]]} {
        lappend lines "// Path delays in ns are cell_rise and cell_fall at point [join $point ,] of index_1 (input transition) and index_2 (load)."
    }
    if {[llength [dict get $cell checks]]} {
        lappend lines "// Setup, hold and width limits in ns are the largest values of their tables."
    }
    lappend lines "" "`timescale 1ns / 1ps" "`default_nettype none" "" "`celldefine"

    # Declare the ports, with the supplies as ports only under USE_POWER_PINS
    lappend lines "// The supplies carry no logic in this model, and Verilator is told not to report them." \
        "/* verilator lint_off UNUSEDSIGNAL */" "`ifdef USE_POWER_PINS"
    lappend lines {*}[header $name [concat $signals $present]]
    foreach supply $present {
        lappend lines "    input $supply;"
    }
    lappend lines "`else"
    lappend lines {*}[header $name $signals]
    foreach supply $present {
        lappend lines "    [dict get $supplies $supply] $supply;"
    }
    lappend lines "`endif" "/* verilator lint_on UNUSEDSIGNAL */"
    if {[llength $signals]} {
        lappend lines ""
        dict for {pin entry} [dict get $cell pins] {
            lappend lines "    [lindex $entry 0] $pin;"
        }
    }

    # Store the next state at each clock edge
    set ff [dict get $cell ff]
    if {[dict size $ff]} {
        lassign [dict get $ff states] state inverse
        lappend lines "" "    reg $state;"
        if {[regexp "\\m$inverse\\M" [dict values [dict get $cell assigns]]]} {
            lappend lines "    wire $inverse = ~$state;"
        }
        lappend lines "" "    always @([dict get $ff edge] [dict get $ff clock])" "        $state <= [dict get $ff data];"
    }

    # Assign the functions
    if {[llength [dict get $cell assigns]]} {
        lappend lines ""
        foreach {pin expression} [dict get $cell assigns] {
            lappend lines "    assign $pin = $expression;"
        }
    }

    # Give the path delays, which Verilator ignores
    if {[llength [dict get $cell paths]] || [llength [dict get $cell checks]]} {
        lappend lines "" "    /* verilator lint_off SPECIFYIGN */" "    specify"
        foreach path [dict get $cell paths] {
            lappend lines "        $path"
        }
        lappend lines {*}[check_lines $cell]
        lappend lines "    endspecify" "    /* verilator lint_on SPECIFYIGN */"
    }

    lappend lines "endmodule" "`endcelldefine" "" "`default_nettype wire"
    return "[join $lines \n]\n"
}

# Return the timing checks of a flip-flop, setup and hold together for each edge of the data pin
proc ::liberty2verilog::check_lines {cell} {
    if {![llength [dict get $cell checks]]} {
        return {}
    }
    set ff [dict get $cell ff]
    set limits {}
    foreach check [dict get $cell checks] {
        lassign $check kind pin edge value
        dict set limits $kind $pin $edge $value
    }
    set clock "[dict get $ff edge] [dict get $ff clock]"
    set lines {}
    set pins {}
    foreach kind {setup hold} {
        if {[dict exists $limits $kind]} {
            foreach pin [dict keys [dict get $limits $kind]] {
                if {$pin ni $pins} {
                    lappend pins $pin
                }
            }
        }
    }
    foreach pin $pins {
        foreach edge {rise fall} word {posedge negedge} {
            foreach kind {setup hold} {
                if {![dict exists $limits $kind $pin $edge]} {
                    fail [dict get $cell name] "$pin has a [expr {$kind eq "setup" ? "hold" : "setup"}] limit without its $kind"
                }
            }
            lappend lines "        \$setuphold($clock, $word $pin, [dict get $limits setup $pin $edge], [dict get $limits hold $pin $edge]);"
        }
    }
    if {[dict exists $limits width]} {
        dict for {pin edges} [dict get $limits width] {
            lappend lines "        \$width(posedge $pin, [dict get $edges rise]);" "        \$width(negedge $pin, [dict get $edges fall]);"
        }
    }
    return $lines
}

# Return the lines of a module header with its port list
proc ::liberty2verilog::header {name ports} {
    if {![llength $ports]} {
        return [list "module $name ();"]
    }
    set lines [list "module $name ("]
    foreach port [lrange $ports 0 end-1] {
        lappend lines "    $port,"
    }
    lappend lines "    [lindex $ports end]" ");"
    return $lines
}

proc ::liberty2verilog::main {arguments} {
    variable usage

    # Read the arguments
    set point {3 3}
    set positional {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        switch -glob -- $word {
            -point {
                set arguments [lassign $arguments text]
                if {![regexp {^(\d+),(\d+)$} $text -> row column]} {
                    puts stderr "liberty2verilog: -point takes I,J, two indices from 0, not '$text'"
                    exit 2
                }
                set point [list [scan $row %d] [scan $column %d]]
            }
            -* {
                puts stderr $usage
                exit 2
            }
            default { lappend positional $word }
        }
    }
    if {[llength $positional] != 2} {
        puts stderr $usage
        exit 2
    }
    lassign $positional source folder

    # Read every cell before writing any model
    if {![file isfile $source]} {
        puts stderr "liberty2verilog: $source not found"
        exit 1
    }
    puts "liberty2verilog: reading $source"
    puts "liberty2verilog: delays at point [join $point ,] (index_1 input transition, index_2 load)"
    if {[catch {read_library $source $point} cells options]} {
        if {[dict get $options -errorcode] ne "LIBERTY2VERILOG"} {
            return -options $options $cells
        }
        puts stderr "liberty2verilog: $source: $cells"
        puts stderr "liberty2verilog: no model written"
        exit 1
    }

    # Write the models
    file mkdir $folder
    foreach cell $cells {
        set path [file join $folder [dict get $cell name].v]
        set handle [open $path w]
        puts -nonewline $handle [model $cell $source $point]
        close $handle
        puts "liberty2verilog: wrote $path ([llength [dict get $cell paths]] paths)"
    }
    puts "liberty2verilog: [llength $cells] models in $folder"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    ::liberty2verilog::main $::argv
}
