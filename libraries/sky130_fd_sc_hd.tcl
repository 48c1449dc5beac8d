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

# Patterns that the library repeats on purpose, each within a class of warnings
# The kit still lists and counts every finding of a convention.
dict set library conventions [list \
    [dict create name vnb_astride_edge check pins class past_outline \
        pattern {at \(([\d.]+), -0\.085\)-\(([\d.]+), 0\.085\) reaches past the cell's outline at \(\1, -0\.085\)-\(\2, 0\.000\)$} \
        about "a VNB pin shape 0.17 um tall, centred on the bottom edge" \
        reason "the cells draw VNB across the bottom edge, where their substrate joins that of the flipped row below"] \
    [dict create name shipped_li1_obs check lef_pins class drawn_as_obs \
        pattern {^shipped: \S+: pin \S+ on li1: } \
        about "li1 of a pin that the shipped LEF gives as OBS" \
        reason "the shipped LEF gives a supply pin its met1 and a signal pin the li1 around its labels, and the rest of their li1 as OBS"] \
    [dict create name shipped_li1_shape_obs check lef_pins class shape_as_obs \
        pattern {^shipped: \S+: pin \S+ does not hold its li1 pin shape } \
        about "a li1 pin shape that the shipped LEF gives as OBS" \
        reason "the same li1 as shipped_li1_obs, where the cell draws a 67/16 shape on it"] \
    [dict create name outline_on_area check template class boundary_missing \
        pattern {: no 236/0 outline, so the cell is judged by } \
        about "no 236/0 outline, where 81/4 and the LEF SIZE agree" \
        reason "the fill and tap cells and probec_p_8 mark their outline on 81/4 alone"]]
