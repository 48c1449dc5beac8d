# xor2_1 layout

source [file join [file dirname [info script]] .. tgate.tcl]
::pusheet::draw::tgate xor2_1 xor
