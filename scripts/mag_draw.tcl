# Draw one cell into a .mag

set cell $env(CELL)
set root [pwd]
source [file join $root template draw.tcl]
source [file join $root cells $cell layout.tcl]
::pusheet::draw::finish [file join $root build mag]
puts "mag_draw: wrote build/mag/$cell.mag"
quit -noprompt
