# SPICE runner

set root [file dirname [file dirname [file normalize [info script]]]]

proc fail {message} {
    puts stderr "sim: $message"
    exit 1
}

# Read the arguments
set usage "usage: tclsh scripts/sim.tcl -corner NAME \[-netlist FILE\]... DECK"
set corner ""
set netlists {}
set deck ""
while {[llength $argv]} {
    set argv [lassign $argv word]
    switch -glob -- $word {
        -corner { set argv [lassign $argv corner] }
        -netlist {
            set argv [lassign $argv path]
            lappend netlists [file normalize $path]
        }
        -* { fail $usage }
        default {
            if {$deck ne ""} { fail $usage }
            set deck [file normalize $word]
        }
    }
}
if {$corner eq "" || $deck eq ""} {
    fail $usage
}

# Find the corner in the specification
source [file join $root scripts models.tcl]
set spec [file join $root signoff pusheet.limits.toml]
set found {}
foreach entry [::pusheet::corners $spec] {
    if {[dict get $entry name] eq $corner} {
        set found $entry
    }
}
if {$found eq ""} {
    fail "no corner $corner in $spec"
}

# Check the inputs
foreach path [list $deck {*}$netlists] {
    if {![file isfile $path]} {
        fail "$path not found"
    }
}
if {[auto_execok ngspice] eq ""} {
    fail "ngspice is not installed"
}
if {[catch {::pusheet::models [dict get $found process]} models]} {
    fail $models
}

# Write the run folder
set folder [file join $root build sim [file rootname [file tail $deck]]-$corner-[pid]]
file delete -force $folder
file mkdir $folder
set handle [open $deck]
set body [split [read $handle] \n]
close $handle
set lines [concat [list [lindex $body 0]] $models \
    [list ".temp [dict get $found temp]" ".param vdd=[dict get $found vdd]"]]
foreach path $netlists {
    lappend lines ".include \"$path\""
}
set handle [open [file join $folder run.sp] w]
puts $handle [join [concat $lines [lrange $body 1 end]] \n]
close $handle

# Keep the user's start-up file out and set the kit's compatibility mode
::pusheet::spiceinit $folder

# Run ngspice
puts "sim: [file tail $deck] at $corner in $folder"
set start [clock milliseconds]
cd $folder
set status [catch {exec stdbuf -oL ngspice -b run.sp >& run.log} result options]
set seconds [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]]
if {$status && [lindex [dict get $options -errorcode] 0] ni {CHILDSTATUS CHILDKILLED}} {
    fail "ngspice did not run: $result"
}
set handle [open run.log]
set log [read $handle]
close $handle
puts -nonewline $log

# Judge the run
set errors {}
foreach line [split $log \n] {
    if {[regexp {^\s*(Error|ERROR|Fatal|FATAL)\M(?!\s*=)|error:|simulation\(s\) aborted|Timestep too small|no such command|Warning from checkvalid|Unable to open|^Undefined parameter|^Too (few|many) parameters} $line]} {
        lappend errors [string trim $line]
    }
}
if {$status} {
    lappend errors "ngspice exited with [lrange [dict get $options -errorcode] 2 end]"
}
set temperatures [lsort -unique [regexp -all -inline {Doing analysis at TEMP = \S+} $log]]
if {![llength $temperatures]} {
    lappend errors "ngspice ran no analysis"
}
foreach line $temperatures {
    if {abs([lindex $line end] - [dict get $found temp]) > 0.01} {
        lappend errors "ngspice ran at [lindex $line end] C, not [dict get $found temp] C"
    }
}
if {[llength $errors]} {
    fail "[llength $errors] errors in $seconds s, first: [lindex $errors 0]"
}
puts "sim: ran in $seconds s, log in [file join $folder run.log]"
