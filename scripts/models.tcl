# Device model section of the PDK

namespace eval ::pusheet {}

# Return the lines of one process section of the PDK's combined model library
# ngspice reads the whole file to find a .lib section, so the section is written out with absolute includes.
proc ::pusheet::models {process} {
    global env
    set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
    set pdk [expr {[info exists env(PDK)] ? $env(PDK) : "sky130A"}]
    set library [file join $pdk_root $pdk libs.tech combined sky130.lib.spice]
    if {![file isfile $library]} {
        error "models: no model library at $library"
    }
    set folder [file dirname $library]
    set handle [open $library]
    set text [read $handle]
    close $handle

    # Copy the section with its includes made absolute
    set lines {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\.lib\\s+$process\\s*$" $line]} {
            set inside 1
            continue
        }
        if {!$inside} {
            continue
        }
        if {[regexp -nocase "^\\.endl\\M" $line]} {
            return $lines
        }
        if {[regexp -nocase {^\.include\s+"?([^"\s]+)"?} $line -> path]} {
            set path [file join $folder $path]
            if {![file isfile $path]} {
                error "models: $library names $path, which is missing"
            }
            lappend lines ".include \"$path\""
        } elseif {[regexp -nocase {^\.lib\M} $line]} {
            error "models: nested .lib in section $process of $library"
        } else {
            lappend lines $line
        }
    }
    error "models: no section $process in $library"
}

# Return the [[corner]] tables of a TOML configuration as a list of dicts
proc ::pusheet::corners {path} {
    if {![file isfile $path]} {
        error "models: no configuration at $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set table ""
    set corners {}
    foreach line [split $text \n] {
        if {[regexp {^\s*\[} $line]} {
            set table [string trim $line]
            if {$table eq {[[corner]]}} {
                lappend corners {}
            }
        } elseif {$table eq {[[corner]]} && [regexp {^\s*(\w+)\s*=\s*"?([^"]*?)"?\s*$} $line -> key value]} {
            lset corners end [dict replace [lindex $corners end] $key $value]
        }
    }
    foreach corner $corners {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                error "models: a corner of $path has no $key"
            }
        }
    }
    return $corners
}

# Write the ngspice start-up file of a run folder and point ngspice at it
# ngspice would otherwise read the user's own start-up file, so the run would depend on HOME.
proc ::pusheet::spiceinit {folder} {
    global env
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\nset num_threads=1"
    close $handle
    set env(SPICE_USERINIT_DIR) $folder
}
