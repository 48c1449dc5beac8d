QA kit
======

The QA kit reads a cell library the way the fab does, as a stack of sheets in which every GDS layer/datatype pair is a separate job, and checks each sheet against the layer map of the installed PDK. You run it on one library at a time:

.. code-block:: sh

   bin/pusheet check libraries/pusheet.tcl
   bin/pusheet check libraries/sky130_fd_sc_hd.tcl

Each run writes ``build/reports/LIBRARY.txt`` and prints the same text. ``make`` and ``make test`` run both. The kit never reads the output of ``signoff``.

Libraries
---------

A library is described by a Tcl file in ``libraries/`` that sets one dict, ``library``.

=============  ==========================================================================
key            meaning
=============  ==========================================================================
``name``       the library's name
``gds``        the GDS files to read
``cells``      the cells to check, or ``*`` for every structure in the files
``manifests``  the folder of the committed cut manifests, relative to the project's root
``boundary``   the pair that draws each cell's outline
``abstracts``  the LEF abstracts to hold to the GDS, as a dict of a name and its files (glob patterns relative to the project's root)
=============  ==========================================================================

The file runs in its own interpreter with ``root`` (the project's root) and ``env`` set. ``libraries/pusheet.tcl`` takes the cells of ``cells/cells.tcl``, their GDS in ``build/gds/``, the manifests in ``manifest/``, the outline on prBoundary 235/4, and the abstracts that Magic writes in ``build/lef/`` from the built layout (``signoff`` holds those equal to the committed ``lef/``). ``libraries/sky130_fd_sc_hd.tcl`` takes every structure of the PDK's high-density library GDS, the manifests in ``manifest/sky130_fd_sc_hd/``, the outline on 236/0, which is where the PDK's cells draw it, and two abstracts: ``shipped``, the PDK's own ``sky130_fd_sc_hd.lef`` and ``sky130_ef_sc_hd.lef``, and ``magic``, one LEF a cell that ``make hdlef`` has Magic write in batch mode from the PDK's GDS into ``build/lef/sky130_fd_sc_hd/``. A check that needs a key the description does not give does not run, and the report says which key is missing. No key has a default.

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
labels          a label whose point is not on a drawn shape of its own film
pins            a pin shape that reaches outside the drawing of its own film
lef_pins        a LEF pin whose geometry on a layer differs from the drawing connected to its pin shapes, or that does not hold every pin shape of its net; a LEF pin with no label, or a label with no LEF pin; a SIZE that differs from the outline
lef_obs         LEF met1 OBS that differs from 68/10 together with the met1 of no pin
==============  ===================================================================================

The relied-on pairs are keyed by number and purpose: nwell 64/20, diff 65/20, poly 66/20, 66/16 and 66/5, li1 67/20, 67/16 and 67/5, met1 68/20, 68/16 and 68/5, licon 66/44, mcon 67/44 and met1 blockage 68/10. The report gives the map's own name for each (the installed map calls 66/44 ``licon1.drawing``). Map entries with no purpose, such as ``boundary`` 235/0, are valid pairs. Because the mask purpose marks a whole layer, cmm1.fill 36/28 is mask-level as well as cmm1.mask 36/0.

``cut_on_metal`` looks for the square however it is written. A 68/20 element counts as the square when its filled outline is exactly the square, so repeated or collinear vertices and a flush-ended path make no difference. Touching or overlapping 68/20 elements that each fit inside the square count as the square when together they fill it exactly, which catches an mcon redrawn as two halves. Met1 larger than the square is never merged in, because most mcons sit under a rail and the rail would hide the square. The square is then held to the union of every 67/44 shape, so a cut written in pieces still covers it.

A label is a text on a pair that the map gives the purpose label (5 on most layers, 59 on pwell), and a pin shape is a shape on a pair of the purpose pin (16 on most layers). The film of either is the drawing of the same layer name in the map, so li1.label 67/5 and li1.pin 67/16 are held to li1.drawing 67/20, and nwell.pin 64/16 to 64/20. The film of pwell is the substrate, which is the cell's outline less nwell 64/20, because a standard cell draws no pwell 64/44. A label on the edge of its film is on it. A pwell label or pin in a cell with no outline is a finding, because its substrate cannot be found.

A pin's drawing is found the way Magic finds it when it writes a LEF pin. The kit starts at each label of the pin's name, takes the shapes of the pin purpose of the same layer under the label, and grows the net from the conductors under them: li1 and met1 through mcon, poly, diffusion and tap through licon, and a tap into the well it lies in (nwell, or the substrate outside it). Diffusion is cut by poly, so a gate does not join its source and drain, and resistor bodies (66/13, 66/15, 65/13, 67/13, 68/13) break their layer, as Magic extracts them as devices. Parts that touch only at a corner stay apart. Every pin shape on the grown net belongs to the pin. The LEF pin is then compared with the net's drawing on each layer that either holds, except poly and diffusion, which a LEF pin never carries. Because Magic puts the whole connected li1 of a net in its pin, and the supply straps in VGND and VPWR, a correct Magic-written cell compares equal (design review R1). Each finding gives the layer and the boxes of the difference, the first four in full.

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

The report names the library description, the commit, the layer map with its SHA-256 checksum, the GDS files and the number of cells. Each check then says whether it ran and on what, how many findings it made, and the findings, the first 50 in full and the rest counted. A check that did not run says so, with the step that stopped it (``did not run, because the map check failed``).

==========  ===========================================================
exit        meaning
==========  ===========================================================
0           every check ran and found nothing
1           every check ran, and there are findings
2           an error, or a check that did not run
==========  ===========================================================

``make test`` fails on 1 or 2 for the project's own library, and on 2 alone for sky130_fd_sc_hd, whose findings are the PDK's.

Tests and faults
----------------

The kit's tests are ``tests/gds.test``, ``tests/layermap.test``, ``tests/region.test``, ``tests/sheets.test`` and ``tests/checks.test``. Their layouts are Tcl scripts in ``tests/cases/`` that build GDS with the kit's own writer, so no GDS is committed. For each check there is a case just past its limit, which it flags, and one just inside, which passes.

=============  ==============================================================  ==============================================================
check          just past (flagged)                                             just inside (clean)
=============  ==============================================================  ==============================================================
cut_on_metal   an mcon shifted 5 nm off its met1 square; a square of two       the square exactly over an mcon; pieces that make a 175 nm square
               halves, or of one five-vertex boundary, with no mcon
cuts           an mcon count one above and one below the manifest              the count equal to the manifest
labels         a li1 label 1 unit right of its li1; a pwell label 1 unit       a label on the corner of its li1; pwell and nwell labels on the well
               inside nwell or below the outline                               edge
pins           a li1 pin 1 unit past its drawing; a pwell pin over nwell or    a pin exactly on its drawing, or on a drawing in two pieces; a pwell
               1 unit below the outline                                        pin that ends at the well edge
=============  ==============================================================  ==============================================================

For ``cut_on_metal``, ``tests/cases/cut_pieces.tcl`` also damages copies of the library's own cells: in tap, conb_1, inv_1 and xor2_1 a rail mcon is replaced by two met1 halves, side by side or stacked, and in xor2_1 and tgmux2_1 an inner mcon is replaced by one five-vertex met1 boundary. Each copy is flagged, the same pieces over the kept mcon pass, and pieces that make a 175 nm square pass. A missing, garbled, short or repeated manifest line must stop the ``cuts`` check, and so must a library description without a boundary for ``labels`` and ``pins``.

Five copies of the layer map change only display settings: every layer hidden, colours and brightness changed, fill patterns, line styles and widths changed, every label purpose hidden, and every entry's validity flipped. The kit is run on a test library with findings in every check but ``map``, and each copy must give the same exit status and the same report line for line, except the lines that name the map.

The LEF cases in ``tests/cases/check_cells.tcl`` draw one small cell and write a LEF for each case. A pin drawn as three touching li1 boxes against one LEF rectangle, and inner met1 against an OBS of two overlapping rectangles, are clean. A LEF pin one grid step short of its li1, a pin shape that the LEF pin does not reach, a met1 OBS one step short, a 68/10 blockage with no OBS, a LEF pin with no label, a label with no LEF pin and a SIZE one step short are each flagged. A missing LEF, a garbled number and an unknown statement inside a PORT stop both LEF checks and the run exits 2. Every cell of the project's library, supply straps and well pins included, compares equal with the LEF that Magic writes for it. ``tests/lef.test`` holds the LEF reader to KLayout's: every shape of the library's seven LEFs and of all 437 macros of the PDK's HD LEF, pin by pin and layer by layer, compares equal.

The region geometry is compared with KLayout's Region booleans on 16 layouts of two layers, among them rings, paths, shapes that meet only at a corner and 80 rectangles from a fixed seed. Union, intersection, both differences, the merge, ``outside`` and ``clip`` must give the same area and the same merged polygons, holes included. The shape count of each pair of inv_1 is compared with KLayout's reading of the same GDS. The cut counts of the PDK's sky130_fd_sc_hd__macro_sparecell, whose cuts lie mostly in the four cells it places, and of sky130_fd_sc_hd__mux2_1 must equal KLayout's count through the hierarchy and the committed manifest.

Four faults of ``signoff/pusheet.toml`` run the kit in a damaged copy of the project. The damage scripts and patches in ``tests/faults/`` say in their first lines that they are deliberate test bugs.

=========================  ================================================================  ==============
fault                      damage                                                            caught by
=========================  ================================================================  ==============
``mcon_on_met1``           one 67/44 element of inv_1's GDS rewritten as 68/20               cut_on_metal
``mask_layer_shape``       a 36/0 rectangle added to xor2_1's GDS                            mask
``mask_fill_shape``        a 36/28 rectangle added to xor2_1's GDS                           mask
``label_off_conductor``    inv_1's A port moved in its layout script to a box with no li1    labels
=========================  ================================================================  ==============

Results
-------

These figures are from ``make reports`` at commit 62d8e14, after ``make gds lef hdlef``. On the project's library, all nine checks ran on 7 cells and found nothing.

On sky130_fd_sc_hd the checks ran on 446 structures. ``map``, ``unknown``, ``mask``, ``cut_on_metal`` and ``cuts`` found nothing. The other checks made these findings, grouped from the full list of findings.

======  ========  ==========================================================================================
check   findings  what they are
======  ========  ==========================================================================================
pins    483       VNB pin shapes on 122/16 centred on the cell's bottom edge, so the lower half lies below the 236/0 outline (in sky130_fd_sc_hd__inv_1, 0.145 to 0.315 um by -0.085 to 0.085 um)
pins    8         VNB pin shapes in sky130_fd_sc_hd__fill_1 to fill_8, sky130_ef_sc_hd__fill_2 to fill_8 and sky130_fd_sc_hd__probec_p_8, which draw no 236/0 outline, so the substrate cannot be found
pins    1         the VNB pin of sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 at 5.32 um, which lies on nwell
labels  8         the VNB labels of the same eight cells without an outline
labels  1         the VNB label of sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4, on nwell
======  ========  ==========================================================================================

The PDK draws every VNB pin astride the rail, half outside the cell, where the project's cells keep it inside their outline. The rule that a pwell pin lies inside the outline is the project's, so these are findings on the PDK's library and not errors in it.

``lef_pins`` made 2,059 findings against the shipped LEF and 946 against the one Magic writes, and ``lef_obs`` 4 and 1, among them the one cell that the shipped LEFs do not hold. The largest groups:

=========  ========  =====  ===============================================================================
abstract   findings  cells  what they are
=========  ========  =====  ===============================================================================
both       861, 862  436    the VNB pin on pwell differs from the substrate: the abstracts hold the 122/16 shape below the outline and a smaller pwell area, where the kit's film is the whole outline less nwell
shipped    888       444    VGND and VPWR hold only the met1 rail, while the li1 straps and stubs joined to it by mcon are drawn (the shipped LEF carries them as li1 OBS instead); Magic's LEF puts them in the pin and compares equal
shipped    57        29     VGND or VPWR does not hold a li1 pin shape of its own net, such as the 67/16 shape at (0.61, -0.085) in sky130_fd_sc_hd__a221o_1
shipped    87, 78    71     a signal pin holds only part of its net's li1, or misses one of its 67/16 shapes, where the net is in two li1 pieces joined through poly (pin B1 of sky130_fd_sc_hd__a211oi_4) or the pin shape lies on another piece (pin A of sky130_fd_sc_hd__clkinv_16)
both       19, 21    12     cells with no 236/0 outline (the fill and tap cells), whose SIZE and substrate cannot be held
both       15        9      supply pins of the isolated-well level shifters, whose taps join the substrate, which the LEF pin does not hold
both       13        7      labels with no pin shape under them, such as RESET_B of sky130_fd_sc_hd__dfbbp_1 and VGND and VPWR of sky130_fd_sc_hd__xor3_4
both       7, 8      7      double-height cells whose SIZE of 5.44 um differs from the 236/0 outline
=========  ========  =====  ===============================================================================

The rest are the probe cells' pins on met2 to met5, the spare-cell macro, which holds other cells, and sky130_ef_sc_hd__fill_2, which neither shipped LEF holds. That the Magic abstract compares equal on the supply pins, where the shipped one does not, is expected: the kit finds a pin's drawing as Magic does.
