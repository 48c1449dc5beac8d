Cell template
=============

Every pusheet cell is drawn on one template, which is held as a Tcl dict in ``template/pusheet.tcl``. The layout helpers in ``template/draw.tcl`` read it to draw what the cells share, and the kit's ``template`` and ``access`` checks read the same dict, so you change a value in one place. Rule names are those of the SkyWater SKY130 design rules as the PDK's Magic technology file states them. Lengths are in um.

Row and site
------------

===========  ==========================  ==================================================================
item         value                       reason
===========  ==========================  ==================================================================
row height   3.33                        nine met1 pitches of 0.37, the row of the PDK's high-speed library
site         0.48 x 3.33                 ``pusheet_unit``, CLASS CORE, SYMMETRY Y
cell width   n x 0.48                    a whole number of sites
origin       (0, 0)                      lower left corner; the boundary (235/4) equals the LEF SIZE
met1 tracks  y = 0.185 + 0.37 k, k 0..8  horizontal; tracks 0 and 8 lie under the rails
===========  ==========================  ==================================================================

The tracks map onto themselves in a flipped row, because 3.33 - (0.185 + 0.37 k) = 0.185 + 0.37 (8 - k). A router can therefore use the same tracks in every row.

Rails, straps and wells
-----------------------

=====================  ===============================  =====================================================
item                   value                            reason
=====================  ===============================  =====================================================
power rails            met1, 0.48 wide, centred on      VGND at y = 0 and VPWR at y = 3.33, across the full
                       the top and bottom edges         width, so that rails join by abutment
li1 straps             0.17 wide under each rail        li.1 (0.17); they carry the sources to the rail
strap contacts         0.17 mcon at x = 0.24 + 0.48 k   mcon.1 (0.17); the 0.48 pitch keeps mcon.2 (0.19)
nwell                  y = 1.665 to 3.52, x = -0.19     the overhang makes the wells of neighbours, and of a
                       to the width plus 0.19           flipped row above, one shape
well edge              y = 1.665                        half the row
gate length            0.15                             poly.1a
=====================  ===============================  =====================================================

The devices are ``sky130_fd_pr__nfet_01v8`` and ``sky130_fd_pr__pfet_01v8``, drawn as Magic's ``scnfet`` and ``scpfet``. Magic then writes areaid.standardc (81/4) over the whole cell, which lets the PDK's DRC deck apply its standard-cell rules. An nFET diffusion must stay 0.34 below the well edge (diff/tap.9), and a pFET diffusion must be enclosed by nwell by 0.18 (diff/tap.8).

Implants
--------

Implants are written from Magic's mask hints, so they cover fixed spans of the cell whatever the diffusion below them.

=====  =================================  =======================================
cell   nsdm                               psdm
=====  =================================  =======================================
logic  y = 0.19 to 1.665, full width      y = 1.665 to 3.14, full width
tap    y = 2.045 to 3.14, full width      y = 0.19 to 1.285, full width
fill   none                               none
=====  =================================  =======================================

Two implants of the same kind must be 0.38 apart or join (nsd.2, psd.2, and the same width rules). The spans follow from that rule. The PDK's Magic technology file does not state nsd.2 and psd.2 by name, so the template holds the spacing as ``implant_spacing``, which the kit's ``abutment`` check reads.

- Every implant stops 0.19 short of the top and bottom edges. Cells in a flipped row above or below then leave exactly 0.38 between implants, whatever the two cells are, and no implant can meet another at a corner across the row boundary.
- In logic cells both implants reach the side edges, so neighbouring logic cells share one implant.
- The tap has the reverse pattern, psdm around its ptap below and nsdm around its ntap above. Its psdm ends 0.38 below y = 1.665, where a logic cell's psdm starts, and its nsdm starts 0.38 above y = 1.665, where a logic cell's nsdm ends, so the same kind never meets at a corner where a tap abuts a logic cell.
- The fill cell has no implant. A fill cell between two logic cells leaves 0.48 between their implants.

A diffusion must be enclosed by its implant by 0.125, so a logic cell's nFET diffusion starts at y = 0.315 or higher and its pFET diffusion ends at y = 3.015 or lower.

Edge setbacks
-------------

Two cells that are each clean can still break a spacing rule where they abut, in a row or in a flipped row above or below. Every shape that does not join its neighbour's therefore keeps half the spacing rule from all four edges of the cell.

=========  =======  =============================
layer      setback  rule
=========  =======  =============================
diff, tap  0.135    diff/tap.3 (0.27)
poly       0.105    poly.2 (0.21)
npc        0.135    npc.2 (0.27)
li1        0.085    li.3 (0.17)
met1       0.07     met1.2 (0.14)
implants   0.19     nsd.2 and psd.2 (0.38), top and bottom edges only
=========  =======  =============================

The rails, the li1 straps under them and the nwell join their neighbours' and are exempt. So are the implants of logic and tap cells at the side edges, where the implant table above shows how they meet. A template can name more layers that join at the side edges in ``side_joins``, and this one names none.

Pins
----

Signal pins are drawn on li1, with a pin shape on 67/16 and a label on 67/5, as Magic writes a port label on li1. VPWR and VGND are labelled on their met1 rails. VPB is labelled on nwell (64/16, 64/5) and VNB on pwell (122/16, 64/59). The tap cell joins VPB to VPWR and VNB to VGND through its ntap and ptap, so its wells carry no labels of their own and its only ports are VGND and VPWR.

A reachable met1 track crossing of a pin is a track k = 1 to 7 on which an mcon of 0.17 (mcon.1) fits inside the pin's li1 with its centre on the track, and on which the via's met1 landing clears every other met1 shape of the cell by 0.14 (met1.2). The landing encloses the mcon by 0.03 on all sides and by 0.06 on two opposite sides (met1.4, met1.5), so it is 0.23 by 0.29. Every signal pin must have at least 2 reachable crossings.

Worked calculation: pin A of inv_1
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Pin A of ``inv_1`` is li1 drawn as a vertical strip from (0.085, 0.47) to (0.255, 2.49) and a horizontal strip from (0.085, 1.205) to (0.65, 1.735), which reaches the poly contact of the gate. The vertical strip is 0.17 wide, so an mcon fits across it exactly. An mcon centred on track k spans y_k - 0.085 to y_k + 0.085.

==  =====  ===============  =====================================  =========
k   y_k    mcon spans       inside the li1                         crossing
==  =====  ===============  =====================================  =========
1   0.555  0.470 to 0.640   yes, it touches the strip's lower end  yes
2   0.925  0.840 to 1.010   yes                                    yes
3   1.295  1.210 to 1.380   yes                                    yes
4   1.665  1.580 to 1.750   yes, in the vertical strip             yes
5   2.035  1.950 to 2.120   yes                                    yes
6   2.405  2.320 to 2.490   yes, it touches the strip's upper end  yes
7   2.775  2.690 to 2.860   no, the strip ends at 2.49             no
==  =====  ===============  =====================================  =========

The only other met1 of ``inv_1`` is the rails, whose inner edges lie at y = 0.24 and y = 3.09. Taking the landing 0.29 tall, which is the worse of its two orientations for the rails, the landing on track 1 spans 0.41 to 0.70 and clears VGND by 0.17. The landing on track 6 spans 2.26 to 2.55 and clears VPWR by 0.54. Every landing of tracks 1 to 6 therefore clears the rails by 0.14 or more, and pin A has 6 reachable crossings against the minimum of 2.

Taps
----

The tap cell ``tap`` is one site wide. Its ptap is a 0.17 by 0.42 tap diffusion from y = 0.315 to 0.735 with one licon centred at (0.24, 0.52), tied by li1 to the VGND strap. Its ntap mirrors it, from y = 2.595 to 3.015 with its licon at (0.24, 2.81), tied to the VPWR strap. Both are 0.17 wide (licon.7 asks for 0.12 of tap beyond the licon in one direction only) and 0.42 long, which meets the tap area rule of 0.07011 um2 (nsd.10b, psd.10b).

Worked calculation: the largest tap pitch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

LU.2 asks for every N-diffusion to lie within 15 um of a P-tap contact and LU.3 for every P-diffusion to lie within 15 um of an N-tap contact. The PDK's Magic technology file checks this by growing each tap contact and flagging diffusion outside the grown area.

- The P-tap reach starts from the P-tap contact (``psc``) and grows 17 times by 0.84 and once by 0.635, removing nwell after each step. That is 14.915 beyond the contact's edge.
- The N-tap reach starts from the N-tap contact (``nsc``) and grows 11 times by 1.27 and once by 0.945, keeping only nwell after each step. That is also 14.915.

A 0.17 contact grown by 14.915 reaches 0.085 + 14.915 = 15.0 from its centre. Magic grows rectangles by the same amount on every side, so the reach is a square and the distance is taken along x and y separately. The well bands of a filled row run unbroken across every cell (pwell below y = 1.665 and nwell above), so the growth is never stopped along the row. Across the row the reach is never the limit, because all of a cell's diffusion lies within 3.33 of its tap contact in y.

Place a tap at site 0 and the next at site n. Their contacts are centred at x = 0.24 and x = 0.24 + 0.48 n, and they reach x = 15.24 and x = 0.48 n - 14.76. The row between them is covered when 0.48 n - 14.76 <= 15.24, that is n <= 62.5.

- At n = 62 (29.76 centre to centre) the two reaches overlap from x = 15.0 to 15.24, so every diffusion between the taps is covered.
- At n = 63 (30.24) the span from x = 15.24 to 15.48 is reached by neither tap. A cell on sites 30 to 32, such as ``inv_1``, has diffusion from x = 14.765 to 15.485, so it would be flagged.

The largest tap pitch is therefore 62 sites, 29.76 um between tap contact centres.

The kit's ``array`` check derives the same 62 sites with the procedures of ``block/tapcell.tcl`` and builds a row of every cell between two taps at that pitch. In its tests a row of a two-site cell at 63 sites leaves diffusion from x = 15.24 to 15.48 beyond the reach of both taps.
