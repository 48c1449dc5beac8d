# Plain extraction of sky130_fd_sc_hs cells

set root [pwd]
set gds [file join $env(FLOW_HOME) platforms sky130hs gds sky130_fd_sc_hs.gds]
set folder [file join $root build compare magic]
set cells $env(CELLS)

# Read the library's GDS as it is
if {![file readable $gds]} {
    error "cannot read $gds"
}
file mkdir $folder
cd $folder
gds readonly true
gds flatten false
gds read $gds

# Extract devices only, with no parasitics
foreach cell $cells {
    set path [file join $folder $cell.spice]
    file delete $path
    if {[lsearch -exact [cellname list allcells] $cell] < 0} {
        error "no cell $cell in $gds"
    }
    load $cell
    extract no all
    extract all
    ext2spice lvs
    ext2spice -o $path
    if {![file exists $path] || [file size $path] == 0} {
        error "Magic wrote no netlist for $cell"
    }
    puts "hs_extract: wrote build/compare/magic/$cell.spice"
}
puts "hs_extract: done"
quit -noprompt
