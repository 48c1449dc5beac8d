# pusheet library

source [file join $root cells cells.tcl]
set library [dict create \
    name pusheet \
    gds [lmap cell [dict keys $::pusheet::cells] {file join $root build gds $cell.gds}] \
    cells [dict keys $::pusheet::cells] \
    manifests manifest \
    boundary 235/4]
