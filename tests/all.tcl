# pusheet test suite

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
configure -verbose {error} -singleproc 1

# Source every test file into this interpreter
foreach path [lsort [glob -directory [file join $root tests] *.test]] {
    puts "tests: [file tail $path]"
    source $path
}

set passed $::tcltest::numTests(Passed)
set failed [expr {$::tcltest::numTests(Failed) + $::tcltest::numTests(Skipped)}]
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
