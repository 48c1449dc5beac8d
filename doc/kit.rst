QA kit
======

The QA kit reads a cell library the way the fab does, as a stack of sheets in which every GDS layer/datatype pair is a separate job, and checks each sheet against the layer map of the installed PDK. You run it on one library at a time:

.. code-block:: sh

   bin/pusheet check libraries/pusheet.tcl
   bin/pusheet check libraries/sky130_fd_sc_hd.tcl

Each run writes ``build/reports/LIBRARY.txt`` and prints the same text. ``make`` and ``make test`` run both. The kit never reads the output of ``signoff``.

Libraries
---------

A library is described by a Tcl file in ``libraries/`` that sets one dict, ``library``, with three keys.

=========  ==========================================================================
key        meaning
=========  ==========================================================================
``name``   the library's name
``gds``    the GDS files to read
``cells``  the cells to check, or ``*`` for every structure in the files
=========  ==========================================================================

The file runs in its own interpreter with ``root`` (the project's root) and ``env`` set. ``libraries/pusheet.tcl`` takes the cells of ``cells/cells.tcl`` and their GDS in ``build/gds/``. ``libraries/sky130_fd_sc_hd.tcl`` takes every structure of the PDK's high-density library GDS.

Inputs
------

The kit reads GDS with its own stream reader, ``pusheet/gds.tcl``, so it sees every pair as written, including pairs that Magic would drop on input. It takes BOUNDARY, BOX, PATH, TEXT, SREF and AREF. TEXT may carry MAG, PRESENTATION and ANGLE, which do not move its point. The reader stops with an error that names the record and its byte offset on an unknown record, any other element, a non-Manhattan edge, a magnification other than 1 or an angle that is not a multiple of 90 on SREF or AREF, or a truncated stream. Each cell is flattened, with references expanded, and its elements are counted by pair.

The layer map is ``$PDK_ROOT/$PDK/libs.tech/klayout/tech/$PDK.lyp``, read by ``pusheet/layermap.tcl`` by name, purpose, layer and datatype. Display settings (visibility, colours, patterns) are ignored. An unset or unknown kit, or a missing or garbled map, stops the run before any check.

The mcon size for ``cut_on_metal`` is read from the gdsii output style of the PDK's Magic technology file (0.17 um on sky130A).

Checks
------

==============  ===================================================================================
check           finding
==============  ===================================================================================
map             one of the 14 relied-on pairs is missing from the map, or held with another purpose
unknown         a shape on a pair that the map does not hold
mask            a shape on a mask-level pair, which is any pair of a layer name that the map also gives a mask purpose
cut_on_metal    a 68/20 element that is a square of the mcon size with no 67/44 element covering it
==============  ===================================================================================

The relied-on pairs are keyed by number and purpose: nwell 64/20, diff 65/20, poly 66/20, 66/16 and 66/5, li1 67/20, 67/16 and 67/5, met1 68/20, 68/16 and 68/5, licon 66/44, mcon 67/44 and met1 blockage 68/10. The report gives the map's own name for each (the installed map calls 66/44 ``licon1.drawing``). Map entries with no purpose, such as ``boundary`` 235/0, are valid pairs. Because the mask purpose marks a whole layer, cmm1.fill 36/28 is mask-level as well as cmm1.mask 36/0.

Report and exit status
----------------------

The report names the library description, the commit, the layer map with its SHA-256 checksum, the GDS files and the number of cells. Each check then says whether it ran and on what, how many findings it made, and the findings, the first 50 in full and the rest counted. A check that did not run says so, with the reason.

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

The kit's tests are ``tests/gds.test``, ``tests/layermap.test``, ``tests/region.test``, ``tests/sheets.test`` and ``tests/checks.test``. Their layouts are Tcl scripts in ``tests/cases/`` that build GDS with the kit's own writer, so no GDS is committed. For each check there is a case just past its limit, which it flags, and one just inside, which passes. For example, an mcon shifted 5 nm off its met1 square is flagged and one covering it exactly passes. A 36/28 shape is tried next to a 36/0 one. A map copy with every layer hidden and recoloured must leave every report line unchanged except those that name the map. The shape count of each pair in one cell is compared with KLayout's reading of the same GDS.

The region geometry is compared with KLayout's Region booleans on 16 layouts of two layers, among them rings, paths, shapes that meet only at a corner and 80 rectangles from a fixed seed. Union, intersection, both differences, the merge, ``outside`` and ``clip`` must give the same area and the same merged polygons, holes included. The cut counts of the PDK's sky130_fd_sc_hd__macro_sparecell, whose cuts lie mostly in the four cells it places, and of sky130_fd_sc_hd__mux2_1 must equal KLayout's count through the hierarchy and the committed manifest.

Three faults of ``signoff/pusheet.toml`` run the kit in a damaged copy of the build. The damage scripts in ``tests/faults/`` say in their first lines that they are deliberate test bugs.

====================  ============================================================  ==============
fault                 damage                                                        caught by
====================  ============================================================  ==============
``mcon_on_met1``      one 67/44 element of inv_1's GDS rewritten as 68/20            cut_on_metal
``mask_layer_shape``  a 36/0 rectangle added to xor2_1's GDS                        mask
``mask_fill_shape``   a 36/28 rectangle added to xor2_1's GDS                       mask
====================  ============================================================  ==============

Results
-------

These are from ``make test`` in the clean-clone CI run at commit 075ae6b. On the project's library, all four checks ran on 7 cells and found nothing. On sky130_fd_sc_hd, they ran on 446 structures and found nothing either: the PDK's cells use no pair outside the map, no mask-level pair and no met1 square of the mcon size without an mcon. Reading and checking the whole high-density library takes about 2 s.
