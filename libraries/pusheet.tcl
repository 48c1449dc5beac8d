# pusheet library

source [file join $root cells cells.tcl]
set cells [dict keys $::pusheet::cells]
set library [dict create \
    name pusheet \
    gds [lmap cell $cells {file join $root build gds $cell.gds}] \
    cells $cells \
    manifests manifest \
    boundary 235/4 \
    signoff pusheet \
    abstracts [dict create magic [lmap cell $cells {file join build lef $cell.lef}]] \
    template template/pusheet.tcl \
    tap tap \
    kinds [dict map {cell fields} $::pusheet::cells {dict get $fields kind}]]
