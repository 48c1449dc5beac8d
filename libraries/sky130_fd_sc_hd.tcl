# sky130_fd_sc_hd, the PDK's high-density library

set library [dict create \
    name sky130_fd_sc_hd \
    gds [list [file join $env(PDK_ROOT) $env(PDK) libs.ref sky130_fd_sc_hd gds sky130_fd_sc_hd.gds]] \
    cells *]
