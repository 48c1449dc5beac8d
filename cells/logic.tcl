# Cell logic helpers

namespace eval ::pusheet {}

# Return the input levels of a vector, the first input as the highest bit
proc ::pusheet::levels {inputs vector} {
    set levels {}
    set count [llength $inputs]
    foreach input $inputs {
        incr count -1
        dict set levels $input [expr {($vector >> $count) & 1}]
    }
    return $levels
}

# Evaluate a Liberty function at the given input levels
proc ::pusheet::evaluate {function levels} {
    set words {}
    foreach token [regexp -all -inline {[A-Za-z_]\w*|\S} $function] {
        switch -regexp -- $token {
            {^[A-Za-z_]} {
                if {![dict exists $levels $token]} {
                    error "logic: '$function' names $token, which is no input"
                }
                lappend words [dict get $levels $token]
            }
            {^&$} { lappend words && }
            {^\|$} { lappend words || }
            {^[!^()]$} { lappend words $token }
            default { error "logic: can't read '$token' in '$function'" }
        }
    }
    return [expr [join $words " "]]
}

# Return the node that the deck ties a cell port to
proc ::pusheet::node {port} {
    switch -- $port {
        VGND - VNB { return 0 }
        VPWR - VPB { return vpwr }
        default { return [string tolower $port] }
    }
}
