# OBS case: li1 obstructions deleted from the LEF of the library's built cells

# Each deletion names the cell and the RECT line of its li1 OBS that goes, in um as Magic writes it.
set obs_deletions {
    buf_2 "RECT 0.175 1.175 0.345 2.960 ;"
    xnor2_1 "RECT 1.565 0.555 1.735 2.575 ;"
}
