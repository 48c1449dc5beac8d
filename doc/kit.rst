QA kit
======

The QA kit reads a cell library the way the fab does, as a stack of sheets in which every GDS layer/datatype pair is a separate job, and checks each sheet against the layer map of the installed PDK. You run it on one library at a time:

.. code-block:: sh

   bin/pusheet check libraries/pusheet.tcl
   bin/pusheet check libraries/sky130_fd_sc_hd.tcl

Each run writes ``build/reports/LIBRARY.txt`` and prints the same text, and beside it a KLayout marker database and a layout that holds every cell with the rows and pairs that the checks build. ``make`` and ``make test`` run both. The kit never reads the output of ``signoff``.

Libraries
---------

A library is described by a Tcl file in ``libraries/`` that sets one dict, ``library``.

===============  ==========================================================================
key              meaning
===============  ==========================================================================
``name``         the library's name
``gds``          the GDS files to read
``cells``        the cells to check, or ``*`` for every structure in the files
``manifests``    the folder of the committed cut manifests, relative to the project's root
``boundary``     the pair that draws each cell's outline, which 81/4 and the LEF SIZE can overrule (see Outlines)
``abstracts``    the LEF abstracts to hold to the GDS, as a dict of a name and its files (glob patterns relative to the project's root)
``template``     the template file, relative to the project's root
``kinds``        name patterns and cell kinds (logic, tap or fill), the first match counting
``tap``          the tap cell that bounds the rows of the ``array`` check
``conventions``  the patterns that the library repeats on purpose, each within a class of warnings (see Classes and severity), left out where the library names none
===============  ==========================================================================

The file runs in its own interpreter with ``root`` (the project's root) and ``env`` set. ``libraries/pusheet.tcl`` takes the cells of ``cells/cells.tcl``, their GDS in ``build/gds/``, the manifests in ``manifest/``, the outline on prBoundary 235/4, and the abstracts that Magic writes in ``build/lef/`` from the built layout (``signoff`` holds those equal to the committed ``lef/``). ``libraries/sky130_fd_sc_hd.tcl`` takes every structure of the PDK's high-density library GDS, the manifests in ``manifest/sky130_fd_sc_hd/``, the outline on 236/0, which is where the PDK's cells draw it, and two abstracts: ``shipped``, the PDK's own ``sky130_fd_sc_hd.lef`` and ``sky130_ef_sc_hd.lef``, and ``magic``, one LEF a cell that ``make hdlef`` has Magic write in batch mode from the PDK's GDS into ``build/lef/sky130_fd_sc_hd/``. A check that needs a key the description does not give does not run, and the report says which key is missing. No key has a default. ``libraries/sky130_fd_sc_hd.tcl`` also names four conventions, which the section Classes of findings on sky130_fd_sc_hd lists.

The project's library takes its template from ``template/pusheet.tcl``, the file that the layout scripts also read, and the kind of each cell from ``cells/cells.tcl``. sky130_fd_sc_hd takes its template from ``libraries/sky130_fd_sc_hd.template.tcl`` and its kinds from name patterns: ``sky130_fd_sc_hd__tap*`` are taps, ``sky130_*_sc_hd__fill_*`` are fill and every other cell is logic. A cell that no pattern matches stops the ``template`` and ``array`` checks.

The project's rows are bounded by its cell ``tap``. Those of sky130_fd_sc_hd are bounded by ``sky130_fd_sc_hd__tapvpwrvgnd_1``, because it is the one tap of the library whose li1 ties both its ptap to VGND and its ntap to VPWR, and it is the tap that the sky130hd platform of OpenROAD-flow-scripts places (``TAP_CELL_NAME``). ``tap_1`` leaves both taps off the rails and ``tapvgnd_1`` and ``tapvgnd2_1`` leave the ntap off, for wells biased apart from the rails.

Inputs
------

The kit reads GDS with its own stream reader, ``pusheet/gds.tcl``, so it sees every pair as written, including pairs that Magic would drop on input. It takes BOUNDARY, BOX, PATH, TEXT, SREF and AREF. TEXT may carry MAG, PRESENTATION and ANGLE, which do not move its point. The reader stops with an error that names the record and its byte offset on an unknown record, any other element, a non-Manhattan edge, a magnification other than 1 or an angle that is not a multiple of 90 on SREF or AREF, or a truncated stream. Each cell is flattened, with references expanded, and its elements are counted by pair.

The layer map is ``$PDK_ROOT/$PDK/libs.tech/klayout/tech/$PDK.lyp``, read by ``pusheet/layermap.tcl`` by name, purpose, layer and datatype. Display settings (visibility, validity, colours, brightness, patterns, line styles and widths) are ignored. An unset or unknown kit, or a missing or garbled map, stops the run before any check. The map's SHA-256 is taken with ``sha256sum``.

The mcon size for ``cut_on_metal`` is read from the gdsii output style of the PDK's Magic technology file (0.17 um on sky130A). No check runs Magic or reads its startup file, so the layers that a user hides in Magic cannot change a report.

The kit reads LEF with its own reader, ``pusheet/lef.tcl``. It takes MACRO, CLASS, ORIGIN, SIZE, SITE, SYMMETRY, FOREIGN, PIN with DIRECTION and USE, PORT, LAYER, RECT, POLYGON and OBS, and passes over a named list of statements that carry no geometry, among them VERSION, BUSBITCHARS, DIVIDERCHAR, UNITS, PROPERTYDEFINITIONS, SHAPE and the ANTENNA statements. Any other statement, anything else inside PORT or OBS, a RECT outside a LAYER, a missing END or a number that does not parse stops it with the file and line, and the LEF checks then do not run. LEF shapes are taken in the cell's own coordinates, and ORIGIN places only the outline, as KLayout reads it.

Geometry is done on integer database units by ``pusheet/region.tcl``. A region is a merged set of rectangles held in horizontal slabs, so two regions that cover the same area compare equal however they were drawn. It gives union, intersection and difference, the test that a point lies on a region (inside or on its edge) and the test that one region lies inside another.

Checks
------

==============  ===================================================================================
check           finding
==============  ===================================================================================
map             one of the 14 relied-on pairs is missing from the map, or held with another purpose
unknown         a shape on a pair that the map does not hold
mask            a shape on a mask-level pair, which is any pair of a layer name that the map also gives a mask purpose
cut_on_metal    a met1 square of the mcon size that the merged 67/44 sheet does not cover
cuts            a cell whose licon (66/44) or mcon (67/44) count differs from its committed manifest
labels          a label whose point is not on a drawn shape of its own film, or that lies on another conductor than its own pin shape
pins            a pin shape that reaches outside the drawing of its own film
lef_pins        a label off the pin shape of its own layer; a LEF pin whose geometry on a layer differs from the drawing connected to its pin shapes, or that does not hold every pin shape of its net; a well pin that reaches past its well and pin shapes; a LEF pin with no label, or a label with no LEF pin; a SIZE that differs from the outline
lef_obs         LEF met1 OBS that differs from 68/10 together with the met1 that is no pin of the macro; li1 of no pin that no li1 OBS covers; li1 OBS with no li1 drawn under it
template        a cell whose boundary pair is missing or disagrees with 81/4 and the LEF SIZE; a cell off its library's template in height, width, origin, rails, nwell, implants or signal pin layer, or a shape within its setback of an edge
access          a signal pin with no reachable met1 track crossing (an error), or with fewer than the template's minimum (a warning)
abutment        a pair of row cells, side by side in N and FN or facing across a shared rail, whose rails or nwell do not continue, whose nsdm and psdm overlap, whose implants or other joining layers stop short of each other by less than their spacing, or whose held layers come nearer than twice their setback, measured in two dimensions
array           a row of a cell between two taps at the largest tap pitch in which a well region holds no tap contact of its kind or a diffusion lies beyond the latch-up reach of every tap contact of its well; a row that can't be built
==============  ===================================================================================

The relied-on pairs are keyed by number and purpose: nwell 64/20, diff 65/20, poly 66/20, 66/16 and 66/5, li1 67/20, 67/16 and 67/5, met1 68/20, 68/16 and 68/5, licon 66/44, mcon 67/44 and met1 blockage 68/10. The report gives the map's own name for each (the installed map calls 66/44 ``licon1.drawing``). Map entries with no purpose, such as ``boundary`` 235/0, are valid pairs. Because the mask purpose marks a whole layer, cmm1.fill 36/28 is mask-level as well as cmm1.mask 36/0.

``cut_on_metal`` looks for the square however it is written. A 68/20 element counts as the square when its filled outline is exactly the square, so repeated or collinear vertices and a flush-ended path make no difference. Touching or overlapping 68/20 elements that each fit inside the square count as the square when together they fill it exactly, which catches an mcon redrawn as two halves. Met1 larger than the square is never merged in, because most mcons sit under a rail and the rail would hide the square. The square is then held to the union of every 67/44 shape, so a cut written in pieces still covers it.

A label is a text on a pair that the map gives the purpose label (5 on most layers, 59 on pwell), and a pin shape is a shape on a pair of the purpose pin (16 on most layers). The film of either is the drawing of the same layer name in the map, so li1.label 67/5 and li1.pin 67/16 are held to li1.drawing 67/20, and nwell.pin 64/16 to 64/20. The film of pwell is the substrate, which is the cell's outline less nwell 64/20, because a standard cell draws no pwell 64/44. A label on the edge of its film is on it. The labels of a cell that another cell places name the pins of the placed cell, so the checks read the labels of each cell itself and leave out those that come from the cells it places. A pwell label or pin in a cell whose outline can't be decided (see Outlines) is not judged, because its substrate cannot be found. The report lists it under its check, and the ``template`` check reports the outline.

A pin's drawing is found the way Magic finds it when it writes a LEF pin. The kit starts at each label of the pin's name, takes the shapes of the pin purpose of the same layer under the label, and grows the net from the conductors under them through every cut that the cell draws: poly, diffusion and tap to li1 through licon, li1 to met1 through mcon, and met1 to met5 through via, via2, via3 and via4. A tap joins the well it lies in (nwell, or the substrate outside it). Diffusion is cut by poly, so a gate does not join its source and drain. Resistor bodies (66/13, 65/13 and 67/13 to 72/13) and shorts (66/15 and 67/15 to 72/15) break their layer, because Magic extracts them as devices, so a probe pad beyond a met5 short is a net of its own. Parts that touch only at a corner stay apart. Every pin shape on the grown net belongs to the pin. The LEF pin is then compared with the net's drawing on each layer that either holds, except poly and diffusion, which a LEF pin never carries. Because Magic puts the whole connected li1 of a net in its pin, and the supply straps in VGND and VPWR, a correct Magic-written cell compares equal (design review R1). Each finding gives the layer and the boxes of the difference, the first four in full.

A label with no pin shape of its own layer under it is one finding of ``lef_pins``, given once whatever the abstracts hold, with the label's point. Where the label still lies on its conductor, the net is grown from that conductor, so the pin is compared and counted as any other and the misplaced label causes nothing more. Where it lies off its conductor, the ``labels`` check flags it, and ``lef_pins`` and ``access`` leave the pin alone (``access`` lists it as not counted).

A well pin (VNB on pwell, VPB on nwell, or any pin on those layers) is held by containment rather than equality, because writers differ in how much of the well they give. Magic writes the whole film (the project's inv_1 has VNB as pwell from (0, 0) to (1.44, 1.665) around a 0.48 um 122/16 square), and the PDK's HD LEF writes VNB as the pin shape alone. The LEF pin must hold every pin shape of its well, and it must lie within the well joined to the pin together with those pin shapes. A pin shape that straddles the outline, as in every HD cell, is therefore allowed outside the substrate in the LEF, and the ``pins`` check reports the shape once, where it is drawn.

A label must also lie on the conductor that carries its own pin shape, where a conductor is a net joined through the cell's cuts as above. A pin shape is named by the labels that lie on it, and every pin shape of a conductor by the names of those that are named. A label on a pin shape is on its own conductor, unless a label of another name lies on a pin shape of the same conductor and layer, which is one finding that names both labels (the VGND label moved onto the VPWR rail). A label off every pin shape is on its own conductor where that conductor carries a pin shape of its name, or pin shapes that no label names, because a label moved off its pin shape leaves that shape unnamed. It is flagged where its conductor carries only pin shapes of other names, or none at all. A label whose name the cell gives no pin shape it may belong to, as in a library that draws labels without pin shapes, is listed as not judged. The rule uses nets rather than pieces of the film, so a label on a second li1 island of its own net is on its conductor, and ``lef_pins`` reports that it lies off its pin shape.

``lef_pins`` tells the drawing that a LEF pin leaves out by what the LEF gives there instead. Drawing of the pin that the macro's OBS of that layer covers is given as OBS rather than in the pin, and drawing that neither the pin nor the OBS holds is left open. A pin shape is split the same way. The first is a warning and the second an error (see Classes and severity).

``lef_obs`` takes the met1 of each drawn pin that the macro holds as pin metal. The met1 of a labelled net that the macro has no pin for must be covered by OBS, because to that LEF it is no pin, and the missing pin is the ``lef_pins`` finding. li1 OBS is held one way in each direction (design review R30). Every li1 of no pin must lie under li1 OBS, because OpenROAD's pin via grows the pin's li1 and must not meet inner li1 that the LEF hides. Every li1 OBS must lie over drawn li1 or li1 blockage (67/10). li1 OBS over a pin's own li1 keeps a router off that li1 and is not flagged, because the PDK's HD LEF carries its supply li1 that way in all 437 macros. The li1 that the LEF gives to a pin whose every label lies off its conductor counts as covered, so that such a label gives no second finding. ``lef_obs`` does not read OBS on poly or on met2 and above.

Outlines
~~~~~~~~

Every check judges a cell by one outline, found once. It is the library's boundary pair, unless that pair is missing, or disagrees with an areaid.standardc (81/4) that the cell draws and with the LEF SIZE. Then the cell is judged by the box on which 81/4 and the SIZE of some abstract agree, and the ``template`` check reports the disagreement once, as its own finding. Boxes are compared as the extent of each layer, and the SIZE is placed by ORIGIN.

==================================================  ================================  =======================
what the cell draws and its abstracts give          outline                           finding
==================================================  ================================  =======================
boundary, and 81/4 equal to it or none              the boundary                      none
boundary, and 81/4 that a SIZE agrees with          81/4                              the boundary disagrees
boundary that a SIZE agrees with, and another 81/4  the boundary                      81/4 disagrees
no boundary, and 81/4 that a SIZE agrees with       81/4                              no boundary
no boundary or 81/4, and one SIZE in all            the SIZE                          no boundary and no 81/4
any other                                           none, so nothing is judged by it  they disagree
==================================================  ================================  =======================

Magic writes 81/4 only where a device is drawn, so the project's tap and fill_1 draw none and are judged by their boundary and LEF SIZE (design review R31). A cell whose outline can't be decided is left out of ``abutment`` and ``array``, and its pwell labels and pin shapes are left out of ``labels`` and ``pins``. The report lists each of them under its check.

Template and pin access
-----------------------

You describe a library's row in a template file, which sets one dict, ``::pusheet::template``, and runs in its own interpreter. The kit reads the keys below from it. A key that a check needs and the file does not give stops that check, and the run exits 2.

================================  ============================  ===========================
key                               pusheet                       sky130_fd_sc_hd
================================  ============================  ===========================
``site_width``, ``row_height``    0.48, 3.33                    0.46, 2.72
``met1_pitch``, ``track_first``   0.37, 0.185                   0.34, 0.17
``track_reachable``               1 to 7                        1 to 6
``min_crossings``                 2                             2
``rail_width``, ``strap_width``   0.48, 0.17                    0.48, 0.17
``cut_size``                      0.17                          0.17
``well_edge``                     1.665                         1.305
``nwell_overhang``                0.19                          0.19
``pin_layer``                     li1                           li1
``setback``                       diff 0.135, poly 0.105,       the same, with implant
                                  npc 0.135, li1 0.085,         -0.19
                                  met1 0.07, implant 0.19
``side_joins``                    none                          npc
``implant_spacing``               0.38                          0.38
``implants`` of logic cells       nsdm 0.19 to 1.665,           nsdm -0.19 to 1.015,
                                  psdm 1.665 to 3.14            psdm 1.355 to 2.91
``implants`` of tap cells         psdm 0.19 to 1.285,           nsdm -0.19 to 0.19 and
                                  nsdm 2.045 to 3.14            1.395 to 2.53, psdm 0.19
                                                                to 0.975 and 2.53 to 2.91
``implants`` of fill cells        none                          as logic cells
================================  ============================  ===========================

The project's values, and the design rule behind each, are explained in the *Cell template* document. The values for sky130_fd_sc_hd are taken from the PDK as follows.

- The site is ``unithd``, 0.46 by 2.72 um, as the library's technology LEF (``techlef/sky130_fd_sc_hd__nom.tlef``) defines it and every macro of the shipped LEF names it.
- The met1 tracks are those of ``make_tracks.tcl`` in the sky130hd platform of OpenROAD-flow-scripts (``$FLOW_HOME/platforms/sky130hd``), with a y offset of 0.17 and a pitch of 0.34 um. Tracks 0 and 7 lie under the rails, so tracks 1 to 6 are reachable.
- The rails are the VGND and VPWR rectangles of the shipped LEF, 0.48 um wide and centred on y = 0 and y = 2.72 um, and the li1 straps are the 0.17 um li1 under them in the GDS.
- The nwell edge, the overhang and the implant spans are read from the GDS. Every logic cell draws nwell from (-0.19, 1.305) to 0.19 um past its top right corner. The taps ``sky130_fd_sc_hd__tap_1``, ``tap_2``, ``tapvgnd_1``, ``tapvgnd2_1`` and ``tapvpwrvgnd_1`` reverse the implants around their two tap diffusions, and the fill cells draw the logic cells' implants.
- The implants reach 0.19 um past the top and bottom edges, where they join the same implant of the flipped row, so their setback is -0.19 um. The other setbacks are half the PDK's spacing rules, as for the project.
- npc is drawn as a band across the full width (from y = 0.975 to 1.345 um in sky130_fd_sc_hd__inv_1) that joins the neighbour's, as the implants do, so ``side_joins`` names it. The project's cells draw no npc band and name nothing there.
- ``cut_size`` is the licon of the PDK (licon.1, 0.17 um), the tap contact whose reach sets the tap pitch. ``implant_spacing`` is nsd.2 and psd.2 (0.38 um), which the PDK's Magic technology file does not state by name.
- The minimum of 2 crossings is the project's own bar, applied so that the two libraries compare.

The ``template`` check holds each cell to its template as follows.

- The outline (see Outlines) is one rectangle with its lower left corner at the origin. Its height is the row height, its width a whole number of sites, and it equals the SIZE of the cell's macro in every abstract, at ORIGIN 0 0. A boundary pair that is missing or not one rectangle, or that disagrees with 81/4 and the SIZE, is one finding. A cell of the wrong height is a finding, and nothing more is held. Where the outline can't be decided, nothing is held.
- Each rail is met1 over the full width and the rail width, centred on the edge. At both side edges the met1 within 1 database unit of the rail must be exactly the rail, so a rail one unit narrow or wide is flagged.
- nwell lies inside the template's rectangle (from the well edge to the overhang above the top edge, and the overhang past both sides), and covers it wherever it meets a neighbour, which is within the overhang of either side edge and above the top edge. Inside the cell the well edge may step up.
- At each side edge the implants cover exactly the spans of the cell's kind and nothing else, and no implant reaches past a side edge. A kind without an implant draws none of it anywhere.
- Every signal pin is labelled on the pin layer only.
- Every shape of diff and tap, poly, npc, li1, met1 and the implants keeps its setback from all four edges. The rails, the li1 straps under them and nwell join their neighbours' and are exempt. The implants are held to their setback at the top and bottom edges only, because at the side edges the span check above holds them, and so are the layers that ``side_joins`` names, which the ``abutment`` check holds at the side edges.

A pin is a signal pin unless an abstract gives it USE POWER or USE GROUND, or it is labelled on nwell or pwell. The ``access`` check counts the crossings of every signal pin labelled on the pin layer, as the *Cell template* document defines them in its section on pins. A crossing is a track k within the template's reachable range on which an mcon of mcon.1 fits inside the pin's li1, with its centre on the track and its x on the 0.005 um manufacturing grid. The pin's li1 is all li1 joined to its pin shape through licon and mcon, as the LEF checks find it. The mcon's met1 landing encloses it by met1.4 on all sides and by met1.5 on two opposite sides, and both orientations are tried. The landing must keep met1.2 from every other met1 drawing (68/20) and met1 blockage (68/10) of the cell, measured as a Euclidean distance, while the pin's own met1 is no obstacle. mcon.1, met1.4, met1.5 and met1.2 are read by name from the drc section of the PDK's Magic technology file (0.17, 0.03, 0.06 and 0.14 um on sky130A). A pin whose li1 can't be found is a finding, because its crossings can't be counted.

The report lists every signal pin's crossings under ``access`` after the findings, one line a pin, whether or not it has findings. Where an mcon fits on a track but its landing is too near other met1, the line names that track too:

.. code-block:: text

   access: ran on 7 cells, 0 findings, 13 signal pins, at least 2 crossings on tracks 1 to 7 ...
     pin inv_1 A: 6 crossings, tracks 1 2 3 4 5 6
     pin xor2_1 B: 2 crossings, tracks 2 4, landing blocked on tracks 3 5

Abutment
--------

The ``abutment`` check judges how row cells meet. A row cell is a cell whose outline (see Outlines) is one row tall and whose first abstract with a SIZE gives the same height. Cells of another height, such as the seven double-height level shifters of sky130_fd_sc_hd, and cells whose outline can't be decided are listed in the report as left out.

Each row cell is reduced to four edge profiles, each measured outward from its edge.

============  ==============================================================================================
profile       what it holds
============  ==============================================================================================
left, right   The met1 at the edge within each rail band, nwell within the overhang of the edge (plus one database unit) on either side of it, nsdm, psdm and each layer of ``side_joins`` within its spacing of the edge, and the shapes of every other setback layer (the held layers) within a window of the edge, each as its distance inward from the edge and its y span. The rails and the li1 straps under them count only where they reach past the edge.
top, bottom   For nwell, nsdm and psdm, every distinct height above the top edge (or depth below the bottom edge) at which the layer ends over some x of the cell, negative where it stops short.
============  ==============================================================================================

Because a side profile is measured from its own edge, the left edge of a cell in FN is its right edge in N. Every ordered pair of cells in N and FN is therefore a pair of side profiles, and a junction of P then Q is the mirror image of Q then P. The check judges each unordered pair of distinct profiles once, and the result stands for every cell pair in either order. A row of FS and S cells is the mirror image of a row of N and FN cells, so its side junctions are the same pairs. Across a shared rail a cell of the flipped row can sit anywhere along the one below, so every value of one top (or bottom) profile is held against every value of the other.

===========  ==============  ==================================================================================
where        layer           finding
===========  ==============  ==================================================================================
side edge    rail met1       The met1 of the two cells at the shared edge differs in a rail band, or neither has it there.
side edge    nwell           A piece of nwell near the edge does not overlap or touch the other cell's, or neither cell's nwell reaches the edge.
side edge    nsdm, psdm      nsdm of one cell overlaps psdm of the other.
side edge    joining layers  Pieces of one layer that do not join lie nearer than its spacing, as a Euclidean distance.
side edge    held layers     Two shapes of one layer overlap or come nearer than twice its setback, as a Euclidean distance.
shared rail  nwell           The nwells stop apart by less than nwell.2a.
shared rail  nsdm, psdm      One implant stops apart from the same implant by less than its spacing, or nsdm overlaps psdm.
===========  ==============  ==================================================================================

A gap of any width between the nwells of two abutted cells is a finding, because a well that does not join floats until a tap reaches it. Across a shared rail the nwells of two rows need not join, because each row's well is tied by its own taps, so there they must join or keep nwell.2a (1.27 um) apart. The spacing of nsdm and psdm is nsd.2 and psd.2, and that of npc is npc.2. The kit reads each of them from the PDK's Magic technology file where the file states it by name. The file states none of them, so nsd.2 and psd.2 come from the template's ``implant_spacing`` and npc.2 is twice the template's npc setback, and the report names the source of each. nwell.2a is read from the Magic technology file.

Each finding names the first cell pair, in the library's order with N before FN, whose edges meet in that pair of profiles, and the number of ordered cell pairs that share them. This is the finding of the fault ``nwell_gap``:

.. code-block:: text

   inv_1 (N) then inv_1 (N): nwell break: the nwell of inv_1 on the right at y = 1.665 to 3.520 meets no nwell of inv_1 on the left, which draws none within 0.191 um of the shared edge; 18 cell pairs share these edges

After the findings the report counts the edges, profiles and pairs, gives the nwell continuity of all pairs on a line of its own, and names the cells left out and the time the check took. On the project's library it reads:

.. code-block:: text

   side edges: 18 edges of 9 row cells in 11 profiles for 324 ordered junctions in N and FN; their rails, nwell and joining layers in 3 profiles, 6 pairs judged; the shapes near the edge of 5 held layers in 15 profiles, judged in order of their nearest approach
   shared rails: 3 top and 3 bottom profiles, 6 and 6 pairs judged for 81 cell pairs across each rail in N or FN below FS or S
   nwell continuity: 18 pairs judged, 0 nwell breaks
   time: 0.03 s

The rails, nwell and joining layers of the side profiles are judged pair by pair. The held layers are judged layer by layer, and each profile is held only against the profiles whose nearest approach falls short of twice the setback together with its own, so the many profiles that cells give there do not multiply the pairs. Two such profiles are then held shape against shape in two dimensions: a shape that reaches past one edge and a shape of the neighbour beside it in y are as far apart as their y spans, not as their distances from the edge. The window of a held layer is twice its setback plus the furthest that any cell's shapes of the layer reach past their own edge, so every shape that can come too near a neighbour's is in its profile.

Rows between taps
-----------------

The ``array`` check builds a row of every row cell between two taps at the largest tap pitch, and holds the row to the latch-up rules LU.2 and LU.3. The pitch is derived with the procedures of ``block/tapcell.tcl``, which place the taps of the routed block, from the growth of ``ptap_reach`` and ``ntap_reach`` in the PDK's Magic technology file and the template's ``site_width`` and ``cut_size``. The project's pitch is 62 sites (29.76 um), as the worked calculation in the *Cell template* document gives, and that of sky130_fd_sc_hd is 65 sites (29.9 um).

A row holds the library's tap cell at x = 0, the cell repeated as often as fits, fill cells that make up the rest, widest first, and a second tap one pitch from the first. A cell wider than the space between the taps, or a rest that no fill cell makes up, is a finding, because its row can't be built. In each row the check finds:

- every well region that holds no tap contact of its kind, where a well region is a connected part of the row's nwell or of the row less nwell, and a tap contact is licon on tap whose centre lies in it,
- every diffusion (65/20) that lies beyond the reach of all tap contacts of its own well region, P-diffusion under nwell against the N-tap contacts (LU.3) and N-diffusion against the P-tap contacts (LU.2).

A contact reaches as far as Magic grows it. Its box is grown by the technology file's growth in x and in y separately, so the reach is a square, 15.0 um from the contact's centre on sky130A. Magic grows in steps and drops what lies across nwell after each step. The kit instead keeps only what lies in the contact's own well region, which comes to the same in a row whose wells run along it.

Each row is written with the kit's GDS writer into the library's layout ``build/reports/LIBRARY.gds`` as one structure ``array__CELL``, which places the taps and the copies, the copies as one AREF, so that you can open a row in KLayout.

Cut manifests
-------------

The manifest of a cell gives its licon and mcon counts. ``bin/pusheet manifest LIBRARY`` writes one file a cell under ``build/``, in the library's manifest folder below it, from the GDS that the library description names. Its first line names the command:

.. code-block:: text

   # Generated by bin/pusheet manifest libraries/pusheet.tcl
   cell inv_1
   66/44 licon1 11
   67/44 mcon 6

``make manifest`` writes ``build/manifest/CELL.cuts`` for the project's cells, and the committed copies in ``manifest/`` are held equal to them by a ``[[rebuilt]]`` entry of ``signoff/pusheet.toml``, so the manifest follows the layout. The ``cuts`` check holds the GDS under test to the committed manifest, so a stream that is damaged after the build is caught even when its source is clean. For sky130_fd_sc_hd, ``manifest/sky130_fd_sc_hd/`` was written by ``bin/pusheet manifest libraries/sky130_fd_sc_hd.tcl`` from the installed PDK, so a change in the PDK's GDS shows up as findings. A cell with no manifest, or a manifest line that does not parse, stops the ``cuts`` check and the run exits 2.

Report and exit status
----------------------

``bin/pusheet check`` writes one text report a library, ``build/reports/LIBRARY.txt``. Its first line names the command and the commit it was made from (with ``-dirty`` where the working tree held changes). It then lists what the run read, in this order: the library description, the commit, the layer map and its SHA-256, the PDK's Magic technology file, the GDS files, the LEF files of each abstract, the manifest folder, the template and the number of cells. An item that the run never reached is written ``not read``. Paths are given relative to the project, or below ``$PDK_ROOT`` or ``$FLOW_HOME``.

Then comes one section for each check, in a fixed order. Its first line says whether the check ran, on how many cells, and how many findings it made by severity. The next lines say what it did not judge, such as cells without an outline, pins labelled off li1 or layers it does not compare, one item a line or ``nothing``. Then come its classes, errors first, each with its severity, its count and one example, and then every finding in full, in the same order, each after its severity and class. A check may then list lines of its own, as ``access`` lists the crossings of every pin and ``abutment`` its counts. A check that did not run is never left out: its section says so, with the step that stopped it (``did not run, because the map check failed``). The last line gives the result, with the findings of each severity. This is the start of the ``access`` section of a test library of ``tests/report.test`` with a pin of no crossing and a pin of one:

.. code-block:: text

   access: ran on 5 cells, 2 findings (1 errors, 1 warnings, 0 conventions), 3 signal pins, at least 2 crossings ...
     not judged: nothing
     class no_crossing, error, 1 findings: a signal pin with no reachable crossing, on which no via can land
       for example: access_narrow: pin A has no reachable crossing, fewer than the minimum of 2
     class below_minimum, warning, 1 findings: a signal pin with fewer reachable crossings than the template's minimum, but at least one
       for example: access_one_fewer: pin A has 1 reachable crossing (track 2), fewer than the minimum of 2
     error no_crossing: access_narrow: pin A has no reachable crossing, fewer than the minimum of 2
     warning below_minimum: access_one_fewer: pin A has 1 reachable crossing (track 2), fewer than the minimum of 2
     pin access_narrow A: 0 crossings
     ...

The exit status counts every finding alike, whatever its severity, so a finding that a library names a convention still gives 1. Note that an error among the findings is a class of finding and gives 1, while exit 2 means that the kit could not run a check.

==========  ===========================================================
exit        meaning
==========  ===========================================================
0           every check ran and found nothing
1           every check ran, and there are findings of any severity
2           an error of the run, or a check that did not run
==========  ===========================================================

``make reports`` runs the kit on both libraries and copies both text reports into ``reports/``, where they are committed. ``make test`` fails on 1 or 2 for the project's own library, and on 2 alone for sky130_fd_sc_hd, whose findings are the PDK's.

Beside each text report the kit writes ``build/reports/LIBRARY.lyrdb``, a KLayout marker database, and ``build/reports/LIBRARY.gds``, one layout of every cell that the run read, placed in rows under the top cell ``LIBRARY_layout``, with the cells that the checks built. Open the layout in KLayout, load the markers with *Tools, Marker Browser*, and step through the findings. The database has one category for each check, named after it and described as ran or not. Each check's category holds a category for each severity of its findings, and that one a category for each class, described by what the class holds and, for a convention, its reason. Every finding is one item in the category of its class, tagged with its severity. A finding is placed on its cell, with the boxes and points its text gives in um in the cell's own coordinates. An ``array`` finding is placed on its row, ``array__CELL``, whose coordinates its boxes use. An ``abutment`` finding is placed on the first pair of cells that its profiles stand for, which the kit builds for it as ``pair__A__N__then__B__FN`` (or ``under`` and ``over`` for a flipped row sharing a rail), with an edge along the shared side or rail. A finding of no cell, such as a map finding, is an item on the top cell with its text alone. A cut count names its cell but no box, so it is an item on its cell with no geometry. The cells of the project's library come from one GDS file each and those of sky130_fd_sc_hd from the PDK's one file, so the layout copies the structures of the checked cells, and every structure they place, byte for byte from their streams.

``bin/pusheet`` holds the command line and the order of the checks. ``pusheet/kit.tcl`` reads the library description, the map and the cells and keeps what several checks share, such as each cell's outline and drawn pins. Each check's run, ``run_CHECK``, and its classes stand beside the check in its own file, and ``pusheet/report.tcl`` sorts the findings into classes and writes the report, the marker database and the layout.

Classes and severity
~~~~~~~~~~~~~~~~~~~~

Each check sorts its findings into classes, one pattern each, and gives each class a severity.

==========  ========================================================================================  ======================================================================
severity    meaning                                                                                   example
==========  ========================================================================================  ======================================================================
error       a defect of the layout or its abstract                                                    a pin lost from an abstract; a signal pin with no reachable crossing
warning     a figure past the project's own limit, where the layout may be sound                      a signal pin with 1 reachable crossing where the template asks for 2
convention  a pattern within a class of warnings that the library description names, with its reason  the 477 VNB pin shapes of HD that straddle the bottom edge by 0.085 um
==========  ========================================================================================  ======================================================================

A class is told from the text of its finding, which the check writes. Where that text alone would not tell it, the check decides by the rules below and writes the finding so that it does.

- ``access`` gives a signal pin with no reachable crossing, on which no via can land, as an error, and one with at least one crossing but fewer than the template's minimum as a warning. A pin whose li1 can't be found is an error.
- ``pins`` splits the part of a pwell pin shape outside the substrate at the cell's outline. The part inside the outline lies over nwell and is an error. The part beyond it lies in the substrate of the next row and is a warning.
- ``lef_pins`` splits the drawing that a LEF pin leaves out, and a pin shape it does not hold, by the macro's OBS of that layer. What the OBS covers keeps a router off and is a warning. What it leaves open is an error. A LEF pin that holds no shape at all is one error, however its drawing is obstructed.
- ``template`` gives a disagreement between the views of a cell (its boundary, 81/4 and LEF SIZE, or an abstract with no macro or SIZE) as an error, and a cell off its library's template, whose layout may be sound, as a warning. A cell with no boundary pair whose 81/4 and LEF SIZE agree is a warning, and one whose outline can't be decided at all is an error.
- Every finding of ``map``, ``unknown``, ``mask``, ``cut_on_metal``, ``cuts``, ``labels``, ``lef_obs``, ``abutment`` and ``array`` is an error.

A finding that fits no class of its check is an error of its own class, ``unclassified``, so that a change in a finding's wording can never lower it.

A library description names a convention in ``conventions``, a list of dicts with the keys below. The finding of that check and class whose text fits the pattern is given under the convention's name, with severity convention, and the report says beside the class that it is a convention of the library, with the reason. It stays in the report and the marker database and counts in the check's total and in the exit status. A convention can only name a class of warnings, so it never hides an error. Where two conventions fit one finding, the first that the description names takes it, and a convention that fits no finding is still listed, with 0 findings. A convention that is not a dict, lacks a key or has an unknown one, repeats a name or takes a class's name, names a check or a class that the kit does not have or a class of errors, or whose pattern does not parse stops the run before any check, which exits 2.

===========  ==============================================================
key          meaning
===========  ==============================================================
``name``     the convention's name, one word, given in place of the class
``check``    the check whose findings it names
``class``    the class of warnings of that check that it narrows
``pattern``  a Tcl regular expression that the finding's text must fit
``about``    what the findings hold
``reason``   why the library draws them so
===========  ==============================================================

The classes of each check are these, and a report lists only those that hold findings.

============  ====================  ========  ===================================================================
check         class                 severity  what it holds
============  ====================  ========  ===================================================================
map           missing               error     a relied-on pair that the layer map does not hold
map           purpose               error     a relied-on pair that the map holds with another purpose
unknown       unmapped              error     a shape on a pair that the layer map does not hold
mask          mask_level            error     a shape on a mask-level pair
cut_on_metal  square                error     a met1 square of the mcon size with no mcon under it
cuts          count                 error     a licon or mcon count that differs from the cell's manifest
labels        off_film              error     a label on no drawn shape of its own film
labels        no_film               error     a label whose film can't be found
labels        other_pin             error     a label on a conductor that carries the pin shapes of other pins and none of its own
labels        no_pin_shape          error     a label on a conductor that carries no pin shape, while pin shapes it may belong to lie on others
labels        two_pins              error     labels of two pins on the pin shapes of one conductor
pins          no_area               error     a pin shape with no area
pins          no_film               error     a pin shape whose film can't be found
pins          outside_film          error     a pin shape that reaches outside the drawing of its own film inside the cell's outline
pins          past_outline          warning   a pwell pin shape that reaches past the cell's outline, into the substrate of the next row
lef_pins      label_off_pin_shape   error     a label off the pin shape of its own layer, on its conductor
lef_pins      no_macro              error     a cell that the abstract has no macro for
lef_pins      no_size               error     a macro with no SIZE
lef_pins      size_differs          error     a SIZE and ORIGIN that differ from the cell's outline
lef_pins      pin_without_label     error     a LEF pin with no label in the GDS
lef_pins      pin_lost              error     a labelled pin that the abstract has lost
lef_pins      pin_empty             error     a LEF pin that holds no shape, so no router can reach it
lef_pins      well_beyond           error     a well pin that reaches beyond its well and pin shapes
lef_pins      lef_not_drawn         error     LEF pin geometry that the pin's drawing does not hold
lef_pins      drawn_as_obs          warning   drawing of a pin that the LEF gives as OBS rather than in the pin
lef_pins      drawn_not_lef         error     drawing of a pin that the LEF holds neither in the pin nor as OBS
lef_pins      shape_as_obs          warning   a pin shape that the LEF gives as OBS rather than in the pin
lef_pins      shape_not_held        error     a pin shape that the LEF holds neither in the pin nor as OBS
lef_obs       no_macro              error     a cell that the abstract has no macro for
lef_obs       met1_extra            error     met1 OBS over no met1 of a net without a pin and no met1 blockage
lef_obs       met1_open             error     met1 of a net without a pin, or met1 blockage, that no OBS covers
lef_obs       li1_open              error     li1 of no pin that no OBS covers
lef_obs       li1_extra             error     li1 OBS with no li1 drawn under it
template      outline_pieces        error     a boundary pair that is not one rectangle
template      area_differs          error     an 81/4 that disagrees with the boundary and the LEF SIZE
template      boundary_differs      error     a boundary that disagrees with 81/4 and the LEF SIZE, which agree
template      no_outline            error     a cell whose boundary, 81/4 and LEF SIZE disagree or are all missing
template      no_macro              error     a cell that an abstract has no macro for, so its SIZE can't be held
template      no_size               error     a macro with no SIZE
template      size_differs          error     a LEF SIZE or ORIGIN that differs from the outline
template      boundary_missing      warning   no boundary pair, where 81/4 and the LEF SIZE agree on the outline
template      size_only             warning   no boundary pair and no 81/4, so the cell is judged by its LEF SIZE
template      origin                warning   an outline whose lower left corner is not at the origin
template      height                warning   a cell whose height is not the row height, which is not held further
template      width                 warning   a width that is not a whole number of sites
template      rail                  warning   a rail off the template's rail
template      nwell                 warning   nwell outside the template's nwell, or missing where it joins the neighbours'
template      implant               warning   an implant off the template's spans at a side edge, past a side edge, or in a kind that draws none
template      setback               warning   a shape within its layer's setback of an edge
template      pin_layer             warning   a signal pin labelled on another layer than the template's pin layer
access        no_li1                error     a signal pin with no li1 joined to its pin shape, whose crossings can't be counted
access        no_crossing           error     a signal pin with no reachable crossing, on which no via can land
access        below_minimum         warning   a signal pin with fewer reachable crossings than the template's minimum, but at least one
abutment      rail                  error     a rail that does not continue across the shared edge
abutment      nwell                 error     nwell that does not join across the shared edge, or stops nearer than nwell.2a across a shared rail
abutment      approach              error     shapes of a held layer nearer than twice its setback across the shared edge
abutment      overlap               error     nsdm over psdm across the shared edge or rail
abutment      spacing               error     implants or joining layers that stop nearer than their spacing
array         no_row                error     a cell whose row between two taps can't be built
array         untapped_well         error     a well region of a row that holds no tap contact of its kind
array         beyond_reach          error     diffusion beyond the latch-up reach of every tap contact of its well
============  ====================  ========  ===================================================================

Signoff's verdict
~~~~~~~~~~~~~~~~~

The checks never read ``signoff``'s output, because ``signoff`` runs the kit as the command of its faults before its own report exists (design review R12). After ``signoff run``, ``bin/pusheet report libraries/pusheet.tcl`` adds a last section to the library's text report with the verdict and every failing or open item of ``build/signoff/pusheet/report.json``, and replaces the section of an earlier run. The library description names the configuration (``signoff pusheet``). Where the description names none, or the file is missing, empty or has no verdict, the section says that ``signoff`` did not run, and the command exits 2. ``make signoff`` runs it after every ``signoff run``.

.. code-block:: text

   # Added by bin/pusheet report libraries/pusheet.tcl
   signoff: SIGNOFF OPEN pusheet, from build/signoff/pusheet/report.json
     spec: open, 10 of 16 items passed
       xnor2_1_pass_high: fail: there is no [[bench]] named swing_xnor2_1 yet

Tests and faults
----------------

The kit's tests are ``tests/gds.test``, ``tests/layermap.test``, ``tests/region.test``, ``tests/sheets.test``, ``tests/checks.test``, ``tests/template_check.test``, ``tests/abutment.test``, ``tests/findings.test`` and ``tests/report.test``. Their layouts are Tcl scripts in ``tests/cases/`` that build GDS with the kit's own writer, so no GDS is committed. ``tests/cases/finding_cells.tcl`` also writes its abstracts with the kit's LEF writer (``::pusheet::lef::text``), whose output reads back through the kit's reader. For each check there is a case just past its limit, which it flags, and one just inside, which passes.

=============  ==============================================================  ==============================================================
check          just past (flagged)                                             just inside (clean)
=============  ==============================================================  ==============================================================
cut_on_metal   an mcon shifted 5 nm off its met1 square; a square of two       the square exactly over an mcon; pieces that make a 175 nm square
               halves, or of one five-vertex boundary, with no mcon
cuts           an mcon count one above and one below the manifest              the count equal to the manifest
labels         a li1 label 1 unit right of its li1; a pwell label 1 unit       a label on the corner of its li1; pwell and nwell labels on the well
               inside nwell or below the outline                               edge
pins           a li1 pin 1 unit past its drawing; a pwell pin over nwell (an   a pin exactly on its drawing, or on a drawing in two pieces; a pwell
               error) or 1 unit below the outline (a warning)                  pin that ends at the well edge
template       a rail 1 unit narrow or 1 unit wide; nwell 1 unit short of      a logic, tap and fill cell on the template; a shape of each setback
               its overhang or below the well edge; nsdm 5 nm short of the     layer exactly at its setback
               well edge; a shape of each setback layer 5 nm inside it; an
               outline 5 nm too tall, too wide or off the origin; a SIZE
               5 nm wider than the outline; a signal pin labelled on met1;
               nsdm in a fill cell; logic implants in a tap cell; a cell
               with no boundary, no 81/4 and no SIZE
access         a strip 1 unit short of track 3's mcon (1 crossing); a strip    a strip over exactly tracks 2 and 3 (2 crossings, the minimum); a
               1 unit narrower than the mcon, or as wide with its centre off   strip 1 unit wider than the mcon; met1 0.14 um from both landings;
               the 5 nm grid (0); met1 0.135 um from the track 2 landing in    met1 0.135 um from one landing only, in either orientation
               both orientations (1)
abutment       a tap whose psdm stops 0.375 um from a logic cell's; nwell      a tap whose implants stop 0.38 um from a logic cell's; nwells that
               5 nm short of the edge; nwell pulled in 0.4 um; a rail 5 nm     meet exactly at the edge; full rails; diffusion 0.27 um apart
               short of the edge; diffusion 0.265 um apart across the edge;    across the edge; psdm 0.38 um apart across the top rail; the
               psdm 0.375 um apart across the top rail                         project's tap, fill and logic cells in every pair
array          a row one site longer than the pitch (63 sites), whose          a row exactly at the pitch (62 sites); the pitch of 62 sites
               diffusion from x = 15.24 to 15.48 um is beyond both taps;       (29.76 um) and the reach of 15.0 um of the worked calculation
               nwell pulled in from a cell's edge, which leaves 29 wells
               with no tap
=============  ==============================================================  ==============================================================

For ``cut_on_metal``, ``tests/cases/cut_pieces.tcl`` also damages copies of the library's own cells: in tap, conb_1, inv_1 and xor2_1 a rail mcon is replaced by two met1 halves, side by side or stacked, and in xor2_1 and tgmux2_1 an inner mcon is replaced by one five-vertex met1 boundary. Each copy is flagged, the same pieces over the kept mcon pass, and pieces that make a 175 nm square pass. A missing, garbled, short or repeated manifest line must stop the ``cuts`` check, and so must a library description without a boundary for ``labels`` and ``pins``.

For ``template`` and ``access``, ``tests/cases/template_cells.tcl`` draws a clean three-site logic cell with pin A as a li1 strip over tracks 2 and 3, and the cells above as changes to it. The kit must exit 0 on the clean cell and list its pin, and exit 1 on the strip one unit short. The tap and fill of the abutment cases join every test library of these runs, so that its rows can be built. It must exit 2, with the check that can't run naming the reason, on a library without a template or with a template file that is missing or garbled (both checks), on a library without kinds or abstracts and a template without ``rail_width`` or ``setback`` (``template``), and on a template without ``min_crossings`` (``access``). The first pattern of ``kinds`` must win in either order, and a cell that no pattern matches must stop the check. The worked calculation of pin A of inv_1 in the *Cell template* document is the hand calculation for ``access``, and the kit must give the same tracks, 1 to 6, on the library's own inv_1. The rule reader must return mcon.1, met1.4, met1.5 and met1.2 from the installed technology file, and must stop on a copy without met1.2, with mcon.1 given twice at different widths, or without the drc section's scalefactor.

Five copies of the layer map change only display settings: every layer hidden, colours and brightness changed, fill patterns, line styles and widths changed, every label purpose hidden, and every entry's validity flipped. The kit is run on a test library with findings in every check but ``map``, and each copy must give the same exit status and the same report line for line, except the lines that name the map and the run times of ``abutment`` and ``array``.

For ``abutment`` and ``array``, ``tests/cases/abutment_cells.tcl`` draws a one-site tap and fill, a two-site logic cell whose diffusion spans it within the setbacks, and the cells of the table above as changes to them. Each side junction of two unequal profiles is judged with either cell on the left, each pair across a rail with either cell below, and the nearer of two psdm spans across a rail is the one reported whichever comes first. A finding must name the first cell pair in the library's order, in either order of the cells. The kit must exit 0 on the tap, fill and logic cell and give its counts and time, exit 1 on a cell whose nwell is pulled in and report the break under ``abutment``, exit 1 on a cell with no boundary, no 81/4 and no LEF SIZE with one ``template`` finding while both checks list the cell as left out, and exit 2 on a library without a tap or with a tap that is not among its cells (``array``) and on a template without ``side_joins`` (``abutment``). A template without ``cut_size``, a technology file without ``ntap_reach`` and a row that no fill cell completes must each stop the row. The rows of the clean run are read back from their GDS. The test of design review R8 judges the project's built cells and finds nothing, and the test of R10 runs the kit on sky130_fd_sc_hd and checks that its pairs of profiles, under 1000, stand for every ordered junction.

The LEF cases in ``tests/cases/check_cells.tcl`` draw one small cell and write a LEF for each case. A pin drawn as three touching li1 boxes against one LEF rectangle, and inner met1 against an OBS of two overlapping rectangles, are clean. A LEF pin one grid step short of its li1, a pin shape that the LEF pin does not reach, a met1 OBS one step short, a 68/10 blockage with no OBS, a LEF pin with no label, a label with no LEF pin and a SIZE one step short are each flagged. A missing LEF, a garbled number and an unknown statement inside a PORT stop both LEF checks and the run exits 2. Every cell of the project's library, supply straps and well pins included, compares equal with the LEF that Magic writes for it. ``tests/lef.test`` holds the LEF reader to KLayout's: every shape of the library's seven LEFs and of all 437 macros of the PDK's HD LEF, pin by pin and layer by layer, compares equal.

The cases of ``tests/cases/finding_cells.tcl`` hold a finding to what the layout says, each beside its just-inside partner. The abutment cases of the last row are in ``tests/cases/abutment_cells.tcl``, and each is judged in both orders.

============  ==============================================================  ==============================================================
case          just past (flagged)                                             just inside (clean)
============  ==============================================================  ==============================================================
well pins     VNB one grid step short of its 122/16 shape; VNB 5 nm past the  VNB and VPB written as their pin shapes alone, and as their
              substrate into nwell; VPB 5 nm past its nwell                   whole film
outline       235/4 one row under 81/4 and SIZE two rows, and the reverse;    235/4, 81/4 and SIZE equal; 235/4 and no 81/4; no 235/4, and
              81/4 5 nm taller than 235/4 and SIZE; no 235/4 and 81/4 5 nm    81/4 and SIZE equal
              off the SIZE; nothing at all
nets          a LEF pin whose met5 is 5 nm short of a stack from met1 to      the stack and its LEF pin; a LEF pin that stops at the short
              met5; a LEF pin on met5 with no via4; a LEF pin past a met5
              short
placed cells  a label HI of the cell itself with no LEF pin                   a placed leaf's label HI
labels        a label off its li1, which only ``labels`` flags                a label on its pin shape; one beside it on the same li1,
                                                                              flagged once by ``lef_pins`` while the pin keeps its 3
                                                                              crossings
label nets    label A moved onto pin Y's li1, or onto inner li1 with no pin   labels A and Y on their own pin shapes; A moved off its pin
              shape; VGND moved onto the VPWR rail and its pin shape          shape within its own li1, or onto a second li1 island of its
                                                                              net joined through mcon and met1
OBS           the met1 of a pin that the LEF lacks, not obstructed            the same met1 obstructed
li1 OBS       inner li1 OBS one grid step short, missing, or one step past    OBS equal to the inner li1, in two touching pieces, or over
              the li1                                                         pin A's own li1 as well
pin as OBS    the upper half of pin A's li1 neither in the pin nor in OBS     the same half in OBS, a warning; the lower half in OBS with
              (an error); a LEF pin A with no shape and its li1 in OBS        the pin shape on it, two warnings
abutment      met1 0.135 um above a stub that reaches 0.2 um past the         met1 0.14 um above it; 0.1 by 0.1 um from its corner; 0.2 um
              neighbour's edge; 0.1 by 0.095 um from its corner               above it
============  ==============================================================  ==============================================================

The damage that a review drew is also repeated on the library's built cells. ``findings-label-moves`` moves tgmux2_1's A1 label onto the li1 strip of another net and xnor2_1's VGND label onto the VPWR rail, as ``tests/cases/label_moves.tcl`` lists, and expects each flagged, while each label moved along its own net is not. ``findings-obs-li1-library`` deletes an li1 OBS rectangle from the LEF that Magic writes for buf_2 and for xnor2_1, as ``tests/cases/obs_deletions.tcl`` lists, and expects each flagged and the LEF as written clean. ``findings-obs-li1-hd`` expects no finding on sky130_fd_sc_hd__inv_1 against the shipped LEF, whose four li1 OBS rectangles cover its supply li1 (design review R30).

``tests/report.test`` holds the classes and their severity. It sorts findings of each severity, errors first in either order, and a finding of no class. A convention takes only the findings that fit its pattern, of two that fit one finding the first named takes it in either order, and one that fits nothing is still listed. A convention that is not a dict, lacks its reason, has an unknown key, a name of two words, the name of a class or a name given twice, or names an unknown check, an unknown class or a class of errors, or whose pattern does not parse, stops the read. Its kit runs, on the access cells of ``tests/cases/template_cells.tcl``, give a pin with 0 crossings as an error, one with 1 as a warning and one with 2 as clean, with the errors on the first lines of the section whatever the order of the cells. With a convention over the pin with 1 crossing, the finding stays in the report, in the marker database under ``access``, ``convention`` and its name, and in every count, and a library whose one finding is a convention still exits 1. A convention over a class of errors runs no check and exits 2.

The test ``findings-kit-outlines`` runs the kit on a double-height cell, a cell with 81/4 and no boundary, and a cell with neither, and expects one outline finding each, no ``labels`` finding and both undecided pwell shapes listed as not judged. ``findings-kit-r31`` runs the kit on the project's library and expects it clean, with no cell or pin left out or not judged. ``checks-manifest-folder`` gives ``bin/pusheet manifest`` an absolute folder spelled through the project's parent folder and expects its message to name it.

The region geometry is compared with KLayout's Region booleans on 16 layouts of two layers, among them rings, paths, shapes that meet only at a corner and 80 rectangles from a fixed seed. Union, intersection, both differences, the merge, ``outside``, ``clip`` and ``beyond`` (the part of a region outside a box) must give the same area and the same merged polygons, holes included. The shape count of each pair of inv_1 is compared with KLayout's reading of the same GDS. The cut counts of the PDK's sky130_fd_sc_hd__macro_sparecell, whose cuts lie mostly in the four cells it places, and of sky130_fd_sc_hd__mux2_1 must equal KLayout's count through the hierarchy and the committed manifest.

Six faults of ``signoff/pusheet.toml`` run the kit in a damaged copy of the project. The damage scripts and patches in ``tests/faults/`` say in their first lines that they are deliberate test bugs.

=========================  ================================================================  ==============
fault                      damage                                                            caught by
=========================  ================================================================  ==============
``mcon_on_met1``           one 67/44 element of inv_1's GDS rewritten as 68/20               cut_on_metal
``mask_layer_shape``       a 36/0 rectangle added to xor2_1's GDS                            mask
``mask_fill_shape``        a 36/28 rectangle added to xor2_1's GDS                           mask
``label_off_conductor``    inv_1's A port moved in its layout script to a box with no li1    labels
``pin_one_short``          inv_1's A strip shortened to 1.0 to 1.735 um, leaving track 3     access
``nwell_gap``              inv_1's nwell erased in its layout script from x = 1.2 um to      abutment
                           past its right edge, 0.05 um short of the neighbour's overhang
=========================  ================================================================  ==============

Results
-------

At commit f1ed543, ``make reports`` runs all thirteen checks, after ``make views hdlef``. On the project's library they ran on its 9 cells and found nothing, with every check judging tap and fill_1, and ``reports/pusheet.txt`` is that report. On sky130_fd_sc_hd they made the findings below, which ``reports/sky130_fd_sc_hd.txt`` gives in full. The column 91bd2cc is the report of that commit, made the same way before the classes, the label rule and the li1 obstructions. The totals are the same, because neither new rule finds anything in the library and the classes only sort the findings.

============  =======  ====  ======  ========  ===========
check         91bd2cc  now   errors  warnings  conventions
============  =======  ====  ======  ========  ===========
map           0        0     0       0         0
unknown       0        0     0       0         0
mask          0        0     0       0         0
cut_on_metal  0        0     0       0         0
cuts          0        0     0       0         0
labels        0        0     0       0         0
pins          491      491   0       14        477
lef_pins      1162     1162  27      23        1112
lef_obs       2        2     2       0         0
template      153      153   9       131       13
access        650      650   0       650       0
abutment      1        1     1       0         0
array         0        0     0       0         0
total         2459     2459  39      818       1602
============  =======  ====  ======  ========  ===========

``labels`` leaves three labels not judged, B on met1 of the full adders fah_1, fahcin_1 and fahcon_1, because no 68/16 shape of those cells lies on any met1. ``lef_obs`` finds every li1 of no pin under li1 OBS in both abstracts, and no li1 OBS away from drawn li1.

Classes of findings on sky130_fd_sc_hd
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The report's findings fall in the 24 classes below, 12 of errors, 8 of warnings and 4 conventions that ``libraries/sky130_fd_sc_hd.tcl`` names. ``tclsh scripts/hd_classes.tcl`` reads every finding of ``build/reports/sky130_fd_sc_hd.lyrdb`` under the check and class that the kit gave it, and stops with a list of any class it has no comparison for and any finding whose text it can't parse. It then has KLayout (its Python module) read the PDK's GDS, the shipped LEF and the Magic LEF of each sampled cell, and compare up to five samples of each class, spread over the class, with what the finding says. The last column says what KLayout compared. At commit f1ed543 every sample of all 24 classes agreed.

.. list-table::
   :header-rows: 1
   :widths: 8 12 8 6 36 30

   * - check
     - class
     - severity
     - count
     - example
     - KLayout compared, per sample
   * - lef_pins
     - label_off_pin_shape
     - error
     - 13
     - sky130_fd_sc_hd__and2b_2: label B on 67/5 at (2.095, 1.870) has no li1 pin shape under it
     - the text is at that point in the cell itself, and no 16-purpose shape of its layer holds the point
   * - lef_pins
     - pin_lost
     - error
     - 3
     - magic: sky130_fd_sc_hd__dfbbp_1: label RESET_B of the GDS has no pin in the LEF
     - the cell carries the text, and the Magic LEF has no pin of that name
   * - lef_pins
     - lef_not_drawn
     - error
     - 7
     - shipped: sky130_fd_sc_hd__probe_p_8: pin X on met3: the LEF holds (3.395, 1.025)-(4.175, 1.355) that the drawing does not
     - the box is in the LEF pin, and the cell draws the met5 short 72/15 that ends the pin's net
   * - lef_pins
     - shape_not_held
     - error
     - 2
     - shipped: sky130_fd_sc_hd__a2111oi_1: pin VNB does not hold its pwell pin shape (1.975, -0.067)-(2.145, 0.103)
     - the box is drawn on 122/16, and the LEF pin's pwell does not hold it
   * - lef_pins, lef_obs, template
     - no_macro
     - error
     - 3
     - shipped: sky130_ef_sc_hd__fill_2: no macro in the LEF
     - neither shipped LEF file has the macro, and the GDS has the cell
   * - lef_pins, template
     - size_differs
     - error
     - 2
     - magic: sky130_fd_sc_hd__macro_sparecell: SIZE 13.720 BY 3.200 at ORIGIN 0.190 0.240 differs from the outline (0.000, 0.000)-(13.340, 2.720)
     - the Magic LEF's outline is that SIZE at that ORIGIN and differs from 236/0
   * - lef_obs
     - met1_extra
     - error
     - 1
     - shipped: sky130_fd_sc_hd__probec_p_8: OBS on met1: the LEF holds (0.000, -0.240)-(5.520, -0.130), ... that the drawing does not
     - the box is met1 OBS of the LEF and drawn met1 joined to a 68/16 shape
   * - template
     - boundary_differs
     - error
     - 7
     - sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1: the 236/0 outline (0.000, 0.000)-(6.440, 2.720) disagrees with 81/4 and the SIZE of abstract shipped and magic, which agree on (0.000, 0.000)-(6.440, 5.440), so the cell is judged by theirs
     - 236/0 and 81/4 are the stated boxes, and both LEFs give the 81/4 box
   * - abutment
     - approach
     - error
     - 1
     - sky130_fd_sc_hd__probec_p_8 (N) then sky130_fd_sc_hd__probec_p_8 (FN): met1 ... at y = -0.130 to 0.130 ... overlap by 0.640 um across the shared edge
     - drawn met1 reaches half the overlap past the right edge in that span
   * - pins
     - past_outline
     - warning
     - 14
     - sky130_ef_sc_hd__fill_2: pin shape on 122/16 (pwell.pin) at (0.175, -0.060)-(0.285, 0.060) reaches past the cell's outline at (0.175, -0.060)-(0.285, 0.000)
     - the 122/16 shape is drawn, and its bottom lies below that of the outline
   * - lef_pins
     - drawn_as_obs
     - warning
     - 6
     - shipped: sky130_fd_sc_hd__probec_p_8: pin X on met3: the drawing holds (-0.715, 1.030)-(0.065, 1.350) that the LEF gives as OBS, not in the pin
     - the box is drawn on the layer, shares no area with the LEF pin, and lies in the LEF's OBS of that layer
   * - lef_pins
     - shape_as_obs
     - warning
     - 17
     - shipped: sky130_fd_sc_hd__macro_sparecell: pin VNB does not hold its pwell pin shape (1.065, -0.085)-(1.235, 0.085), which the LEF gives as OBS
     - the box is drawn on the pin layer, the LEF pin does not hold it, and the LEF pin and OBS together do
   * - template
     - height
     - warning
     - 7
     - sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1: height 5.440 um, not the row height of 2.720 um; the rest is not held
     - 81/4 and the shipped SIZE are 5.44 um tall
   * - template
     - implant
     - warning
     - 114
     - sky130_ef_sc_hd__decap_12: psdm at the left edge spans y = 1.485 to 2.910, not 1.355 to 2.910
     - psdm (94/20) in the edge column spans the stated y and nothing else
   * - template
     - setback
     - warning
     - 1
     - sky130_fd_sc_hd__probec_p_8: met1 within the 0.070 um setback of the edges at (5.520, -0.130)-(5.840, 0.130), (5.520, 2.590)-(5.840, 2.850)
     - both boxes are drawn met1 right of the outline
   * - template
     - pin_layer
     - warning
     - 9
     - sky130_fd_sc_hd__a211oi_4: signal pin B1 is labelled on met1, not on li1
     - the cell has the text on the metal's label pair, and on 67/5 exactly where the finding says so
   * - access
     - below_minimum
     - warning
     - 650
     - sky130_fd_sc_hd__a2111o_1: pin A2 has 1 reachable crossing (track 3), fewer than the minimum of 2
     - of tracks 1 to 6, a 0.17 um mcon on the 5 nm grid fits in the li1 under the pin's label on the stated track alone
   * - pins
     - vnb_astride_edge
     - convention
     - 477
     - sky130_ef_sc_hd__decap_12: pin shape on 122/16 (pwell.pin) at (0.145, -0.085)-(0.315, 0.085) reaches past the cell's outline at (0.145, -0.085)-(0.315, 0.000)
     - the 122/16 shape is drawn, 0.085 um below and above the bottom edge of the outline
   * - lef_pins
     - shipped_li1_obs
     - convention
     - 977
     - shipped: sky130_ef_sc_hd__decap_12: pin VGND on li1: the drawing holds (0.000, -0.085)-(5.520, 0.085), ... that the LEF gives as OBS, not in the pin
     - as for drawn_as_obs, on li1 of the shipped LEF
   * - lef_pins
     - shipped_li1_shape_obs
     - convention
     - 135
     - shipped: sky130_fd_sc_hd__a221o_1: pin VGND does not hold its li1 pin shape (0.610, -0.085)-(0.780, 0.085), which the LEF gives as OBS
     - as for shape_as_obs, on li1 of the shipped LEF
   * - template
     - outline_on_area
     - convention
     - 13
     - sky130_ef_sc_hd__fill_2: no 236/0 outline, so the cell is judged by (0.000, 0.000)-(0.920, 2.720), on which 81/4 and the SIZE of abstract magic agree
     - no 236/0 is drawn, and 81/4 and the SIZE of each LEF that has the cell are the stated box

The rows of no_macro and size_differs each stand for one class in every check named, with one finding in each. The conventions that the library description names, with the reasons that the report gives beside them, are these:

- ``vnb_astride_edge``: a VNB pin shape 0.17 um tall, centred on the bottom edge, because the cells draw VNB across the bottom edge, where their substrate joins that of the flipped row below. The other 14 pwell pin shapes past the outline, of seven fill cells, six scan flip-flops and the second shape of a2111oi_1, reach below it by other amounts or are not centred on the edge, and stay warnings.
- ``shipped_li1_obs`` and ``shipped_li1_shape_obs``: li1 of a pin, and a li1 pin shape, that the shipped LEF gives as OBS, because it gives a supply pin its met1 and a signal pin the li1 around its labels, and the rest of their li1 as OBS (design review R30).
- ``outline_on_area``: no 236/0 outline where 81/4 and the LEF SIZE agree, because the fill and tap cells and probec_p_8 mark their outline on 81/4 alone.

The 39 errors are these:

- 13 labels off their pin shape, which cost Magic's abstracts RESET_B of dfbbp_1 and both supply pins of xor3_4 (3 more),
- the pin X of probe_p_8 and probec_p_8, which the shipped LEF takes across the met5 short (72/15) that Magic extracts as a resistor (7),
- the second VNB pin shape of a2111oi_1, 2 nm off the box that both abstracts give (2),
- the rails of probec_p_8, which the shipped LEF writes as met1 OBS rather than in VGND and VPWR, and whose met1 runs 0.32 um past its right edge, so two copies side by side overlap (2),
- the one-row 236/0 of the seven isolated-well level shifters (7),
- fill_2 of sky130_ef_sc_hd, which no shipped LEF holds (3),
- the SIZE of Magic's abstract of macro_sparecell (2).

The 6 drawn_as_obs warnings are the rails and the pad side of probec_p_8, which the shipped LEF gives as OBS, and among the 17 shape_as_obs warnings are the 14 VNB pin shapes of the cells that macro_sparecell places, which both abstracts give as pwell OBS. This guide at commit 91bd2cc called the first a defect of the abstract and the second a convention. By the rule of ``lef_pins`` they are warnings, because the OBS keeps a router off them, while the rails' met1 OBS stays an error of ``lef_obs``.

The VNB label of sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4, at (0.14, 5.32) um, lies on the substrate of the cell's upper row, because its nwell ends at y = 4.135 um. The kit flagged it as off the substrate only while it judged the cell by its one-row 236/0.

Template and access findings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On the project's library ``template`` and ``access`` ran on 9 cells (7 logic, 1 tap and 1 fill) and found nothing. The 18 signal pins have these crossings, from ``bin/pusheet check libraries/pusheet.tcl`` after inv_4 and xnor2_1 joined the library (commit 8bc7ba1 and its rebuilt views). The column "mcon fits" gives the tracks on which an mcon fits inside the pin's li1, and "reachable" those on which its landing also clears the cell's other met1, as the pin lines of the report give them.

========  =====  ==============  ==============  =========
cell      pin    mcon fits       reachable       crossings
========  =====  ==============  ==============  =========
inv_1     A      1 to 6          1 to 6          6
inv_1     Y      1 to 7          1 to 7          7
tgmux2_1  A0     4, 5            4, 5            2
tgmux2_1  A1     3 to 5          3, 5            2
tgmux2_1  S      1, 2            1, 2            2
tgmux2_1  X      1 to 7          1, 2, 4 to 7    6
xor2_1    A      1, 2            1, 2            2
xor2_1    B      2 to 5          2, 4            2
xor2_1    X      1 to 7          1, 2, 4 to 7    6
buf_2     A      4, 5            4, 5            2
buf_2     X      1 to 7          1 to 7          7
conb_1    HI     3 to 7          3 to 7          5
conb_1    LO     1 to 4          1 to 4          4
inv_4     A      3, 4            3, 4            2
inv_4     Y      1 to 7          1 to 7          7
xnor2_1   A      3 to 5          4, 5            2
xnor2_1   B      2 to 5          2, 5            2
xnor2_1   Y      1 to 7          1 to 3, 5 to 7  6
========  =====  ==============  ==============  =========

Nine pins have exactly the minimum of 2, so none of them has a crossing to spare: A0, A1 and S of tgmux2_1, A and B of xor2_1 and xnor2_1, and A of buf_2 and inv_4. In the transmission-gate cells the met1 that crosses the cell takes track 3 from X, track 4 from A1, tracks 3 and 5 from xor2_1's B, tracks 3 and 4 from xnor2_1's B, track 3 from its A and track 4 from its Y.

On sky130_fd_sc_hd ``template`` ran on 446 cells (433 logic, 8 fill and 5 tap) and made 153 findings at commit 91bd2cc, all in the classes above. The npc band across the full width (from y = 0.975 to 1.345 um in sky130_fd_sc_hd__inv_1) joins the neighbour's, so the library's template names npc in ``side_joins`` and ``abutment`` holds it at the side edges (design review R27). No cell but the seven level shifters is off the template in its rails or nwell, and those are judged by their two-row outline and not held further.

Abutment and array findings
~~~~~~~~~~~~~~~~~~~~~~~~~~~

These figures are from ``make reports`` at commit 91bd2cc.

On the project's library ``abutment`` ran on 9 row cells and found nothing. Their 18 edges give 11 side profiles, and their rails, nwell and implants fall into 3 profiles, one each for the tap, fill_1 and the logic cells. The 6 pairs of those therefore hold every pair of tap, fill and logic cell (design review R8). ``array`` built the row of each of the 9 cells between taps 62 sites apart and found nothing.

On sky130_fd_sc_hd 439 of the 446 structures are row cells. The seven double-height level shifters ``lpflow_lsbuf_lh_isowell_4``, ``lpflow_lsbuf_lh_hl_isowell_tap_1``, ``_2`` and ``_4`` and ``lpflow_lsbuf_lh_isowell_tap_1``, ``_2`` and ``_4`` are left out, because their outline is 5.44 um tall. The fill, tap and probe cells that draw no 236/0 take part, judged by the outline on which 81/4 and their SIZE agree. The design review had estimated 430 row cells. The counts are those of design review R10:

==================================================================  =======================
item                                                                count
==================================================================  =======================
side edges of the row cells                                         878
ordered junctions in N and FN that they stand for                   770,884
side profiles                                                       659
profiles of their rails, nwell and joining layers                   31, 496 pairs judged
profiles of diff and tap, poly, li1 and met1 near each edge         773
top and bottom profiles                                             5 and 44, 15 and 990 pairs judged
cell pairs across each shared rail                                  192,721
==================================================================  =======================

``abutment`` made one finding and ``array`` none. The met1 of sky130_fd_sc_hd__probec_p_8 reaches 0.32 um past its right edge at both rails, so two copies of it side by side in N and FN overlap by 0.64 um:

.. code-block:: text

   sky130_fd_sc_hd__probec_p_8 (N) then sky130_fd_sc_hd__probec_p_8 (FN): met1 of sky130_fd_sc_hd__probec_p_8 on the left at y = -0.130 to 0.130 and of sky130_fd_sc_hd__probec_p_8 on the right at y = -0.130 to 0.130 overlap by 0.640 um across the shared edge (-0.320 and -0.320 um from it), less than twice the setback of met1 (0.140 um); 1 cell pair has these edges

The met1 that the probe cell brings past its edge lies within the rail bands, at y = -0.13 to 0.13 um and 2.59 to 2.85 um. The neighbour whose met1 comes nearest to the edge, the KAPWR met1 of sky130_fd_sc_hd__lpflow_clkbufkapwr_1 0.07 um from it at y = 2.14 to 2.34 um, lies 0.25 um below the upper stub, so no other pair comes nearer than 0.14 um, twice the setback of met1. No pair of row cells breaks its rails or nwell, overlaps nsdm with psdm or brings two implants or two npc bands nearer than their spacing, side by side or across a shared rail. Every row between two ``tapvpwrvgnd_1`` taps 65 sites apart holds each well to a tap and each diffusion within 15.0 um of a tap contact of its well, the fill and tap cells included. The sky130hd platform of OpenROAD-flow-scripts places its taps with ``tapcell -distance 14``, 28 um apart in an inner row, within that pitch.

``access`` found 1765 signal pins of sky130_fd_sc_hd and counted the crossings of 1759 of them. The other 6 are labelled on met1, met3 or met5, which the ``template`` check reports. 650 pins have a single reachable crossing, among them RESET_B of sky130_fd_sc_hd__dfbbp_1, whose label lies beside its pin shape on the same li1. The landing rule removes 141 of the 4894 tracks on which an mcon fits, in 118 pins.

=========  ====
crossings  pins
=========  ====
1          650
2          450
3          145
4          109
5          98
6          307
=========  ====

Of the pins with one crossing, 583 reach track 3 (y = 1.19 um) only. They are li1 pads about 0.25 um tall around that track, such as A2 of sky130_fd_sc_hd__a2111o_1 from y = 1.025 to 1.29 um, which an mcon crosses on that track alone.

Run time
~~~~~~~~

At commit e980e3d, with the twelve cells of the library merged, the machine was quieter (a load of 1 to 2 on its other cores) but slower than on the day of the 7.58 s below. Five runs of ``bin/pusheet check libraries/sky130_fd_sc_hd.tcl`` on a core of their own (``taskset -c 7``, ``/usr/bin/time -f "%e %M"``) took 25.91, 19.61, 16.41, 15.89 and 16.49 s (median 16.41 s, 287 MB). Three runs in turn with the kit of commit 1ddf074, which gave the 7.58 s, took 15.28, 15.21 and 15.33 s against 16.47, 16.52 and 17.46 s for this commit, a ratio of 1.08. On the machine of the 7.58 s that ratio would give about 8.2 s, which is an estimate and not a measurement, so the bound of 10 s on an idle core is not shown by a run and stands in ``signoff/pending``.

At commit f1ed543 ``bin/pusheet check libraries/sky130_fd_sc_hd.tcl`` executes 53.11 G instructions, counted with ``valgrind --tool=callgrind``, against 46.67 G for the kit of commit 17a60e1, from which this work started, on the same inputs. The classes, the label rule and the li1 obstructions therefore add 13.8% to the run, and the li1 obstructions most of it, because li1 is the densest conductor of a cell and each abstract's li1 OBS is a region of its own. The first version of the three items executed 103.1 G. Four changes, after which the HD report is the same line for line but for its commit and run times, brought it down: the metal of no pin is found once a cell and each macro's OBS once for both LEF checks, li1 OBS equal to the li1 of no pin skips both of its differences, interval lists are combined in one walk of both lists rather than by sorting their ends, and a region's boxes are merged and its slabs joined in one sweep. The peak resident memory is 287 MB against 261 MB. The LEF checks now keep each macro's li1 and met1 OBS and each cell's metal of no pin for the whole run.

No idle core was free while this was measured, as other jobs held the machine at a load of 4 to 8. Five runs in turn with the kit of 17a60e1, each with ``/usr/bin/time -f "%e %M"`` on one core (``taskset -c 3``), took 15.33, 18.70, 15.42, 17.05 and 14.16 s (median 15.42 s) against 20.19, 19.08, 18.00, 20.14 and 16.61 s (median 19.08 s) at commit f1ed543. The bound of 10 s on an idle core is therefore not shown by a run of this commit. The 7.58 s below, raised by the ratio of these medians (1.24), would come to 9.4 s, which is an estimate and not a measurement.

At commit 91bd2cc ``bin/pusheet check libraries/sky130_fd_sc_hd.tcl`` executes 46.67 G instructions, counted with ``valgrind --tool=callgrind``, against 47.23 G for the kit of commit 5dea4ab on the same inputs, so the repair leaves the run 1.2% shorter. Its peak resident memory is 261 MB against 267 MB. No idle core was free while it was measured: three ngspice runs and an OpenROAD run of other work held the machine at a load of 3 to 8. Five runs in turn with the kit of 5dea4ab, each with ``/usr/bin/time -f "%e %M"`` on one core (``taskset -c 2``), took 19.54, 18.87, 19.36, 16.53 and 21.48 s (median 19.36 s) against 16.24, 18.38, 17.48, 21.75 and 20.38 s (median 18.38 s), so the machine ran about 2.5 times slower than when it gave the 7.58 s below. The bound of 10 s on an idle core is therefore not shown by a run of this commit. The instruction counts show that the repair adds no work to the run.

The run is single-threaded. With all thirteen checks, the marker database and the layout, ``bin/pusheet check libraries/sky130_fd_sc_hd.tcl`` took 7.58 s as the median of five runs at commit 1ddf074 (7.20, 7.49, 7.58, 8.53 and 10.07 s), with a peak resident memory of 267 MB, measured with ``/usr/bin/time -f "%e %M"`` on one core of an 8-core machine with nothing else running. The speed of that machine drifts by a third from one quarter of an hour to the next, so compare runs that alternate. Run in turn with the kit of commit 76701c4, three runs each, the kit at 1ddf074 took 7.50, 7.80 and 7.89 s against 8.92, 8.43 and 8.60 s, because it reads a plain boundary of the GDS in one step and joins a cell's conductors through the cuts in one union-find. The 2-core CI run at 80fe9f7 took 11 s for this step, as make times it in whole seconds. The figures below trace how the run grew.

Before the marker database, ``bin/pusheet check libraries/sky130_fd_sc_hd.tcl`` with eleven checks took 9.1 s as the median of five runs at commit ae0e116, with a peak resident memory of 217 MB. The nine checks of commit cf9caf4 took 11.8 s and 201 MB. Both were measured with ``/usr/bin/time -f "%e %M"``, one run of each in turn, on one busy 8-core machine whose speed varied by a fifth from run to run. Counted with ``valgrind --tool=callgrind``, which that load does not change, the run at ae0e116 executes 41.0 G instructions against 56.2 G at cf9caf4.

==============================================  ======
step                                            time
==============================================  ======
reading the GDS                                 1.1 s
reading the layer map                           0.35 s
sorting each cell's shapes into sheets          0.4 s
reading the 448 LEF files of both abstracts     1.2 s
finding the drawn pins through licon and mcon   2.1 s
comparing them with the LEF pins and OBS        1.1 s
``template``                                    0.5 s
``access``                                      0.14 s
the other checks                                1.0 s
==============================================  ======

The step times are single runs with each step timed by ``clock microseconds``, so they are good to about 20%. The drawn pins are found once a cell and shared by ``lef_pins``, ``lef_obs`` and ``access``, and the merged film of each layer once a cell and shared by ``labels``, ``pins`` and ``template``. These changes made the older checks faster without changing any report line, as a comparison of the full lists of findings at both commits shows:

- a sheet is taken from a dict with ``if`` rather than through ``expr``, which would build the string form of the whole sheet,
- two-value minimum and maximum in inner loops are taken by comparison rather than through ``tcl::mathfunc``,
- ``clip`` cuts each slab in one pass, and a box is tested inside a region by clipping the region to it,
- a rectangular GDS boundary goes straight into its sheet, and a LEF RECT is converted by its two corners,
- a label's pin shape is found by comparing coordinates, and the parts under each pin shape are found once a cell,
- a LEF pin that equals its drawing skips the two differences.

At commit 2e60ca9 the thirteen checks execute 45.6 G instructions, counted with ``valgrind --tool=callgrind tclsh bin/pusheet check libraries/sky130_fd_sc_hd.tcl``, against 41.0 G for the eleven checks of commit 1825be6, so ``abutment`` and ``array`` add 11% to the run. The peak resident memory rose from 217 MB to 249 MB, mostly for the rows held before they are written. In five runs at that commit, each step timed by ``clock microseconds`` on the same busy machine, the two checks took:

==============================================  ==============
step                                            time
==============================================  ==============
``abutment``, the profiles of 439 row cells     0.16 to 0.30 s
``abutment``, judging the pairs                 0.07 to 0.15 s
``array``, the parts of each cell               0.05 to 0.09 s
``array``, building and judging 439 rows        0.25 to 0.49 s
``array``, writing the rows and cells to GDS    0.25 to 0.46 s
==============================================  ==============

The profiles of a large cell are found slab by slab rather than box by box, and the kit's GDS writer encodes a boundary in one step. Both were changed for these checks, and the writer writes the same bytes as before.

Pin access on the routed block
------------------------------

The ``access`` check counts the met1 tracks on which a router can reach each signal pin. ``block/pin_access.tcl`` compares that count with the tracks that OpenROAD actually used when it routed the SECDED decoder. ``make block`` runs it after the block is routed and timed, and it writes ``reports/pin_access.txt``, which is committed. The first line of the report names the script, the command and the commit it was run at.

.. code-block:: sh

   make block

What it reads
~~~~~~~~~~~~~

The script runs in OpenROAD and reads the routed DEF of the block (``6_final.def`` in ``build/block/results/pusheet/secded_decoder/base/``) into a fresh database, after the platform's technology LEF and the merged LEF of the library's cells in ``build/platform/pusheet/lef/``. It takes the row height, the met1 tracks and the minimum of 2 crossings from ``template/pusheet.tcl``, and each pin's reachable tracks from the pin lines under ``access`` in ``build/reports/pusheet.txt``. ``make block`` runs ``bin/pusheet check libraries/pusheet.tcl`` first when that report is older than the cells or the kit. Findings in the report do not stop the comparison, but a kit run that exits 2 does. The environment variables ``BLOCK_DEF``, ``BLOCK_LEF``, ``KIT_REPORT`` and ``PIN_ACCESS_REPORT`` name the four files, and ``make block`` sets all of them.

Every signal pin of every cell in the LEF must have a line in the kit's report, and every pin line must name a pin of the LEF. The script stops with exit 1 and names the cause when either is not so, and when:

- the DEF, a LEF or the kit's report is missing or empty, or OpenROAD can't read the DEF or a LEF,
- the DEF holds no li1-to-met1 via at all, as an unrouted DEF would,
- an instance is rotated out of its row (E, W, FE or FW),
- a net's routing holds an li1 patch (a DEF RECT), which the script does not read,
- the kit's report has no ``access`` section, the check did not run, or a pin line does not parse, gives a count that differs from its tracks, or repeats a pin,
- a cell is not 3.33 um tall, or the tracks are not symmetric in the row.

How a via is mapped to a track
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

met1 is the lowest routing layer of the platform, so the router reaches a li1 pin through an li1-to-met1 via, one of the ``L1M1_PR`` vias of the technology LEF, whose cut is a 0.17 um mcon square with li1 of the same size and a met1 landing of 0.29 by 0.23 um. For each signal net the script walks the routing, collects every via whose bottom layer is li1 and top layer met1, and takes its cut as a box. For each instance pin on the net it then moves the cut into the cell's own coordinates, undoing the placement and orientation that the DEF gives the instance. The placement point (x0, y0) is the lower left corner of the placed cell, w is the cell's width and 3.33 um its height.

===========  ==============  ================
orientation  cell x          cell y
===========  ==============  ================
N            x - x0          y - y0
FS           x - x0          y0 + 3.33 - y
FN           x0 + w - x      y - y0
S            x0 + w - x      y0 + 3.33 - y
===========  ==============  ================

The cell's met1 tracks lie at y = 0.185 + 0.37 k um for k = 0 to 8. They are symmetric about the middle of the row, so a flipped cell keeps them. Every row of the block starts a whole number of pitches above the block's first track (the first row at y = 6.66 um, 18 pitches, and each next one 9 pitches higher), so the cell's tracks are also the block's. A via is given track k when the centre of its cut lies exactly on that track in DEF units (1 nm). A via whose centre lies on no track is listed with its cell y, and it is never dropped or counted as a track.

The cut is then held to the pin's li1 in the LEF.

- A cut inside the pin's li1 is a via on the pin, and its track is counted.
- A cut that overlaps the pin's li1 but is not inside it is also a via on the pin, and its track is counted. The report gives how far the cut reaches past the pin, as the least distance by which the pin's li1 boxes must grow to cover it. The via's own li1 joins the pin there.
- A pin with no via on it is reached some other way. A via whose li1 touches the pin while its cut does not overlap it is a via off the pin, an li1 wire of the net that touches the pin is an li1 wire, and a met1 wire or via landing of the net that touches met1 of the pin itself is met1 onto the pin's own met1 (pin X of and2_1 carries met1). All three are listed.
- A pin on a net without routing, or that nothing of its net touches, is not reached, and is listed.

The report
~~~~~~~~~~

The report holds one row for each signal pin of the library, whether or not the block uses its cell.

=================  ============================================================================
column             meaning
=================  ============================================================================
kit tracks         the reachable tracks that the kit gives the pin
pins               the instance pins of the cell on signal nets of the block
vias by track      track:count for every track on which a via on the pin lands
off track          the vias on the pin whose centre lies on no track
cut past the pin   count at distance, for the vias whose cut reaches past the pin's li1
flags              ``UNREACHABLE k`` when a via lands on a track k that the kit leaves out, ``MINIMUM`` or ``BELOW MINIMUM`` when the kit's count is at or below 2, ``OTHER n`` for pins reached some other way and ``UNREACHED n`` for pins not reached
=================  ============================================================================

Below the table the report lists every landing on a track that the kit calls unreachable, every pin at or below the kit's minimum, every via off every track, every pin reached some other way and every pin not reached, with the instance, its placement and orientation and the via's point in the DEF.

Results
~~~~~~~

These figures are from ``make block`` at commit 17a8b6d, with inv_4 and xnor2_1 in the library. The report of the block with and2_1 and or2_1 (``make block`` at commit 86a6871) lists 35 and2_1 X pins that the router reached on their own met1 and no pin not reached, and it is not discussed here. The block has 2200 instances and 1044 li1-to-met1 vias, and every via lies on an instance pin of the library's cells. Each of those pins has a via on it. None is reached by an li1 wire or a via beside it, and none is left unreached.

========  ===  ==============  ====  ==============================  =========  ========================
cell      pin  kit tracks      pins  vias by track                   off track  cut past the pin
========  ===  ==============  ====  ==============================  =========  ========================
inv_1     A    1 to 6          12    3:6 4:6                                    6 at 15 nm
inv_1     Y    1 to 7          12    1:4 2:3 4:1 5:1 7:3                        12 at 20 nm
tgmux2_1  A0   4, 5            104   4:28 5:66                       10
tgmux2_1  A1   3, 5            104   **2:55** 3:4 5:49                          55 at 5 nm
tgmux2_1  S    1, 2            104   1:51 2:50                       3
tgmux2_1  X    1, 2, 4 to 7    104   1:27 4:3 5:22 6:9 7:47                     25 at 70 nm
xor2_1    A    1, 2            36    1:29 2:7
xor2_1    B    2, 4            36    2:19 4:14                       3
xor2_1    X    1, 2, 4 to 7    36    1:15 5:3 6:7 7:13                          3 at 70 nm
buf_2     A    4, 5            97    4:43 5:51                       3
buf_2     X    1 to 7          97    1:45 2:7 3:7 4:2 5:4 6:8 7:24              97 at 20 nm
conb_1    HI   3 to 7          0
conb_1    LO   1 to 4          32    1:3 2:8 **5:21**                           11 at 20 nm, 21 at 40 nm
inv_4     A    3, 4            1     4:1
inv_4     Y    1 to 7          1     3:1                                        1 at 40 nm
xnor2_1   A    4, 5            86    5:81                            5
xnor2_1   B    2, 5            86    2:53 5:33
xnor2_1   Y    1 to 3, 5 to 7  86    1:28 2:6 3:3 6:14 7:35                     3 at 70 nm
========  ===  ==============  ====  ==============================  =========  ========================

OpenROAD landed on a track that the kit calls unreachable 76 times, on two pins, in both row orientations. On tgmux2_1 A1 it used track 2 at 55 instances, with the cut's lower edge at y = 0.840 um, 5 nm below the end of the pin's li1 at 0.845 um. On conb_1 LO it used track 5 at 21 instances, with the cut's upper edge at 2.120 um, 40 nm above the top of the pin's li1 at 2.080 um. In both the router lets the via's own li1 extend the pin, where the kit requires the mcon to fit inside the pin's li1, so the kit's count is the stricter of the two. It never used a track on which the kit finds the mcon fits but the landing is blocked.

The 24 vias off every track all lie on pins at the minimum of 2 crossings. On tgmux2_1 A0 and xnor2_1 A, 10 and 5 vias lie at y = 1.850 um, midway between tracks 4 and 5. On tgmux2_1 S, 3 vias lie at 0.740 um, midway between tracks 1 and 2. On xor2_1 B, 3 vias lie at 0.865 um, where the cut's lower edge meets the bottom end of the pin's li1, and on buf_2 A, 3 vias lie at 1.480 um, midway between tracks 3 and 4. The router thus went outside the kit's tracks at some instance of most pins at the minimum, and of only one other pin, conb_1 LO.

The vias on inv_1 Y and buf_2 X reach 20 nm past one side of the pin's 0.17 um li1 strip, and those on the X and Y pins of tgmux2_1, xor2_1 and xnor2_1 reach 70 nm past it, while their track is one the kit gives. Whether li1 spacing holds around these pads is judged by the DRC of the routed block in ``signoff``, not here.

Hand check
~~~~~~~~~~

The first landing listed on an unreachable track is the via of instance ``clear\[1\].select_12``. Its component line in ``6_final.def`` is

.. code-block:: text

   - clear\[1\].select_12 conb_1 + SOURCE TIMING + PLACED ( 24960 9990 ) FS ;

and its net holds the via

.. code-block:: text

   NEW li1 ( 25200 11285 ) L1M1_PR_MR

so the cut's centre is at (25.200, 11.285) um. The cell is placed FS at (24.960, 9.990) um, flipped about its horizontal centre line, so it covers y = 9.990 to 13.320 um and its own coordinates are

- x = 25.200 - 24.960 = 0.240 um,
- y = 9.990 + 3.330 - 11.285 = 2.035 um.

(2.035 - 0.185) / 0.37 = 5 exactly, so the via lies on track 5, which is the track the script assigns (``conb_1 LO track 5: clear\[1\].select_12, placed FS at (24960 9990), L1M1_PR_MR at (25200 11285)``). In the chip, (11.285 - 0.185) / 0.37 = 30, so it is also on the block's met1 track 30. The cut covers x = 0.155 to 0.325 um and y = 1.950 to 2.120 um. LO's li1 in the LEF is the box (0.175, 1.750) to (0.685, 2.080) and the box (0.175, 0.360) to (0.345, 1.750). The cut overlaps the upper box and reaches 0.020 um past its left edge and 0.040 um past its top, so it is a via on the pin whose cut reaches 40 nm past it. The kit gives LO tracks 1 to 4, because on track 5 an mcon from 1.950 to 2.120 um does not fit below the top of the li1 at 2.080 um, so the landing is flagged ``UNREACHABLE 5``.

Tests
~~~~~

``tests/pin_access.test`` runs the script in OpenROAD on small routed DEFs that ``tests/cases/pin_access_block.tcl`` writes, with the platform's LEF, the way ``make block`` runs it on the block. Each DEF places inv_1, and and2_1 for the cases of its met1, in rows at y = 0, 3.33 and 6.66 um, and each via's point is worked out by hand in the case file.

==============================  =============================================================  =====================================================
case                            just past                                                      just inside
==============================  =============================================================  =====================================================
track                           a via 1 nm above track 1, listed off every track               a via on track 1, counted
pin edge                        a cut that only touches the edge of A, a via off the pin       a cut overlapping A by 1 nm, counted, 169 nm past it
cut inside                      the cut above, which reaches past the pin                      cuts exactly inside A and Y, with nothing past them
unreachable                     a landing on track 1 when the kit gives A tracks 2 to 6        a landing on a track the kit gives
minimum                         buf_2 A with 2 crossings (MINIMUM) and 1 (BELOW MINIMUM)       buf_2 A with 3 crossings, not flagged
==============================  =============================================================  =====================================================

Vias on A in FS, FN and S and on Y in FS are counted on tracks 1 and 5. Y is placed so that reading FS as N would put its via on track 3, and A so that its via would miss the pin. A pin reached by an li1 wire and a pin on an unrouted net are listed as such. A met1 wire onto the met1 of and2_1 X is listed as reaching the pin on its own met1, and one whose edge lies 1 nm clear of that met1 leaves the pin not reached. A missing DEF, a DEF cut off in its components, a DEF with no via, an instance placed W and a missing kit report each make the script exit 1, and so do kit reports with no ``access`` section, with the check not run, with a pin missing, a pin line garbled or miscounted, a pin the LEF does not hold, or a pin listed twice.
