# KLayout scripts for the tests

# Run a KLayout script with PYTHON_EXE, or python3 when it is not set, and return its output
# The script must end by printing "klayout: done", so that a script that stops early fails.
proc ::klayout_run {prefix script args} {
    if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {
        set python $::env(PYTHON_EXE)
    } else {
        set python [auto_execok python3]
    }
    if {$python eq ""} {
        error "no Python: PYTHON_EXE is not set and python3 is not on the PATH"
    }
    puts "$prefix: KLayout reads [join [lmap path $args {file tail $path}] {, }] through $python"
    set output [exec $python - {*}$args << $script 2>@1]
    if {[lindex [split $output \n] end] ne "klayout: done"} {
        error "the KLayout script did not finish:\n$output"
    }
    return $output
}
