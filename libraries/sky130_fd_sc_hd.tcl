# sky130_fd_sc_hd, the PDK's high-density library

# The PDK's cells mark their outline on 236/0, not on prBoundary 235/4.
# Rows are bounded by tapvpwrvgnd_1, the tap that ties both wells to the rails
# and that the sky130hd platform of OpenROAD-flow-scripts places.
set library_root [file join $env(PDK_ROOT) $env(PDK) libs.ref sky130_fd_sc_hd]
set library [dict create \
    name sky130_fd_sc_hd \
    gds [list [file join $library_root gds sky130_fd_sc_hd.gds]] \
    cells * \
    manifests [file join manifest sky130_fd_sc_hd] \
    boundary 236/0 \
    abstracts [dict create \
        shipped [list [file join $library_root lef sky130_fd_sc_hd.lef] [file join $library_root lef sky130_ef_sc_hd.lef]] \
        magic [list [file join build lef sky130_fd_sc_hd *.lef]]] \
    template libraries/sky130_fd_sc_hd.template.tcl \
    tap sky130_fd_sc_hd__tapvpwrvgnd_1 \
    kinds {sky130_fd_sc_hd__tap* tap sky130_*_sc_hd__fill_* fill * logic}]
