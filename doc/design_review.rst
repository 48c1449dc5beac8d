Design review findings
======================

The plan was reviewed before any design work, and every finding below was shown with a failing case and fixed in the plan. This table says, for each finding, what now covers it in the repository. Where the part that will carry the covering test is not built yet, the table names that part, and the part stands as an ``unbuilt:`` row in ``signoff/pending``.

The failing cases of R1 to R13, with their figures, are quoted from the design review, which worked them with the installed PDK, Magic, ngspice and ``signoff``. Findings R14 and R15 come from a second review of the plan and the specification. R16 to R20 come from the review of the plan's changes, which worked cases through the changed parts, and are quoted from it. R21 to R24 are the four repairs that the review after the first cells and the layer audit asked for, with its failing cases. R25 to R27 were found while the project's own checks were built. R28 to R31 come from the review of the plan's changes for the fast corner, the flip-flop and the kit's findings, and are quoted from it. R32 is the repair that a review of the kit's report on sky130_fd_sc_hd asked for, with the failing cases that the review gave. R33 was found while or2_1 was designed. R34 to R36 are the report by class and severity, the label held to the conductor of its own pin shape and the li1 obstructions, which the next review asked for after its damage draw, with the failing cases it gave.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - id
     - severity
     - failing case
     - fix
     - test or run that covers it
   * - R1
     - high
     - Magic's ``lef write`` puts the whole connected li1 of a net in the LEF pin, while the 67/16 shape is only the label box, and VGND's pin also carries the li1 straps. A plain comparison flags every correct cell.
     - ``lef_pins`` compares each LEF pin, layer by layer, with the drawing connected through licon and mcon to the pin's 16-purpose shapes, and requires those shapes inside it.
     - ``tests/checks.test`` runs ``lef_pins`` and ``lef_obs`` on every cell of the library against the LEF that Magic writes for it and finds nothing, so pin A of inv_1, the whole li1 L while its 67/16 shape is the vertical strip only, and the supply pins with their li1 straps all compare equal. A case whose LEF pin is one grid step short of its li1 (``lef_pin_short``) is flagged. ``make reports`` runs both checks on the library, clean.
   * - R2
     - high
     - VNB labelled on pwell is written as text 64/59 and pin 122/16 with no 64/44 drawing, so ``pins`` and ``labels`` would flag VNB in every cell.
     - The film of a pwell pin or label is the cell's area outside nwell, and labels are found by the map's label purpose.
     - ``labels`` and ``pins`` take the film of pwell as the outline less nwell. ``tests/checks.test`` passes a pwell label and an nwell label on the well edge and a pwell pin that ends at the well edge, and flags a 122/16 pin reaching over nwell, a pwell label one unit inside nwell and a pwell pin one unit below the outline. Every cell of the library, whose VNB is 122/16 and 64/59 with no 64/44, is clean in ``make reports``.
   * - R3
     - high
     - The block was planned before fill_1, buf_2 and conb_1. A gap of 1 to 3 sites leaves nwell 0.10, 0.58 or 1.06 um apart, below nwell.2a (1.27 um).
     - fill_1 joins the central cells; buf_2 and conb_1 come before the block.
     - ``fill_1`` is drawn and passes drc and abutment in ``signoff run signoff/pusheet.toml``. buf_2 and conb_1 are drawn, and the routed SECDED decoder fills its rows with fill_1 (1,763 instances). ``signoff`` routed passes on it, DRC and LVS included, in ``signoff run signoff/pusheet.toml``.
   * - R4
     - high
     - On 2 cores the 8-core budget of 50 minutes becomes 72 or more, and ``signoff`` shares its cores among all checks and faults.
     - The budget is given in core-minutes and in minutes on 2 cores; CI prints each step's time and the core count; each issue that adds work records a 2-core run.
     - ``.ci/run`` prints each step's time and the core count. ``reports/ci_times.txt`` records a whole ``.ci/run`` on 2 cores (``taskset -c 0,1``).
   * - R5
     - high
     - The installed map names 66/44 ``licon1.drawing``, so a map check keyed on the name "licon" rejects the real PDK; the map also holds purpose-less entries.
     - Relied-on pairs are keyed by number and purpose, the map's own name is reported, and purpose-less entries are valid.
     - ``tests/layermap.test`` reads the installed map and finds all 14 relied-on pairs with their purpose, 66/44 as ``licon1.drawing`` and 235/0 and 236/0 as valid pairs with no purpose. It fails on the kit ``nokit``. ``tests/checks.test`` runs ``bin/pusheet`` with ``PDK=nokit`` and finds that no check ran and the exit status is 2.
   * - R6
     - high
     - At ss_100C_1v60 a basic GDI AND passes both a weak 1 and a weak 0; with a keeper one of the two writes stays short of every trip point, so the cell sticks.
     - and2_1 uses the NAND form and or2_1 the NOR form, so only one polarity is weak, and the output-driven keeper is off while that level is written.
     - and2_1 and or2_1 are drawn, and ``benches/swing_and2_1.sp`` and ``benches/swing_or2_1.sp`` step through every ordered pair of input vectors, so each level of ``pass`` is written from the opposite one. ``signoff run signoff/pusheet.toml`` runs them at all three corners on the extracted netlists, where every level of both cells settles within 1e-5 of VDD from its rail, and its ``logic`` check passes both cells at every corner, ss_100C_1v60 included. ``tclsh benches/keeper.tcl`` (``reports/keeper.txt``) gives the weakest write against each keeper and the sag with the keeper removed at ss_100C_1v60, and ``tests/keeper.test`` compares that sag and that write with decks of its own. ``tests/swing.test`` checks each cell's weak level against a DC operating point. The fix did not reach or2_1's keeper, which R32 covers.
   * - R7
     - high
     - 6,142 of the 6,143 TEXT elements of sky130_fd_sc_hd.gds carry MAG, and Magic writes MAG on flabel ports; a reader that stops on any magnification stops on the first label.
     - TEXT may carry MAG, PRESENTATION and ANGLE; a magnification other than 1 stops the reader only on SREF and AREF.
     - ``tests/gds.test`` reads labels with MAG 0.1 and 0.17, Magic's ``inv_1`` with MAG on every port label, and the PDK's whole HD library (6,142 of its 6,143 texts carry MAG). An SREF with magnification 2 fails with the record and its offset named.
   * - R8
     - high
     - A tap needs psdm around its ptap and nsdm around its ntap, the reverse of a logic cell, and fill_1 has no implant; a fixed implant edge flags every pair that holds them.
     - Tap and fill have their own implant pattern in the template; nsdm and psdm never overlap, and implants of one kind join or stay 0.38 um apart.
     - ``signoff`` abutment passes on every pair and flip of inv_1, tgmux2_1, xor2_1, tap and fill_1. The case was seen while drawing: with the tap's implants meeting the well edge at y = 1.665, ``signoff run signoff/pusheet.toml --only drc,abutment`` found nsdm.1, nsdm.2, psdm.1 and psdm.2 errors at every corner where the tap met inv_1. The template's tap spans now stop 0.38 short of the logic spans. The kit's ``abutment`` check judges every pair of the library's edge profiles, tap, fill and logic alike, and finds nothing (``make reports``, and ``tests/abutment.test`` on the built cells). In the same test a tap whose psdm stops 0.375 um from a logic cell's is flagged in both orders, and one whose psdm stops 0.38 um from it passes.
   * - R9
     - high
     - The map holds cmm1.fill 36/28 as well as cmm1.mask 36/0; a purpose-only rule passes a 36/28 shape.
     - A mask-level pair is any pair of a layer name that the map also gives a mask purpose.
     - The ``mask`` check takes every pair of a layer name that has a mask purpose. ``tests/checks.test`` flags a 36/28 shape next to the 36/0 one, and the faults ``mask_fill_shape`` and ``mask_layer_shape`` are caught in ``signoff run signoff/pusheet.toml``.
   * - R10
     - high
     - sky130_fd_sc_hd has 430 row cells, so every ordered pair in every flip is 739,600 junctions, which Tcl geometry cannot check in the 2 minutes of its step.
     - Each cell and orientation reduces to a left and a right edge profile, and equal profiles are checked once.
     - The kit's ``abutment`` check judges each distinct pair of profiles once. On sky130_fd_sc_hd its 439 row cells give 878 side edges in 659 profiles for 770,884 ordered junctions. Their rails, nwell and joining layers fall into 31 profiles (496 pairs), the shapes of the held layers near each edge into 773 profiles judged in order of their nearest approach, and the top and bottom edges into 5 and 44 profiles. The check took 0.76 s on a loaded machine (``make reports`` at commit 91bd2cc), and ``tests/abutment.test`` shows the counts on every run. The 2-core CI run of that commit is in ``reports/ci_times.txt``.
   * - R11
     - high
     - A 5 by 5 grid misses the midpoint of sky130_fd_sc_hd__inv_1 by 5.2 to 7.7% in delay and up to 8.5% in slew, which ``reference`` does not accept.
     - 7 by 7 tables; the characteriser's own test simulates one midpoint of each table; kitref runs in CI with ``parasitics = "c"``.
     - The tables are 7 by 7 (``char/characterise.tcl``). ``tests/characterise.test`` simulates the middle of each inv_1 table, halfway between grid points, and holds it to 5% or 2 ps. ``make kitref`` and ``signoff run signoff/kitref.toml`` run in CI, and ``reference`` passes at tt_025C_1v80 with a median error of 8.65% against the limit of 10%. ss_100C_1v60 (10.31%) and ff_n40C_1v95 (20.16%) miss it and stand in ``signoff/pending`` with the *Characterisation* guide's account of why.
   * - R12
     - high
     - ``pusheet check`` was to copy the verdict from ``signoff``'s report.json, which ``signoff`` deletes at the start of a run, while its faults run ``pusheet check`` in between.
     - ``pusheet check`` never reads ``signoff``'s output; ``pusheet report`` adds the verdict after ``signoff run``.
     - ``bin/pusheet check`` reads no output of ``signoff``. The six faults that run it as their command (``mcon_on_met1``, ``mask_layer_shape``, ``mask_fill_shape``, ``label_off_conductor``, ``pin_one_short``, ``nwell_gap``) pass on the clean copy and are caught in ``signoff run signoff/pusheet.toml``. ``bin/pusheet report`` adds the verdict after ``signoff run`` (``make signoff`` runs it), and ``tests/checks.test`` shows it exits 2 and says that ``signoff`` did not run when report.json is missing, empty or has no verdict.
   * - R13
     - medium
     - The ss corner was labelled "RC high", but the extracted netlist holds plain capacitors, so the label claimed nothing.
     - Both corners state nominal interconnect from the same C-only extraction.
     - The locked limits file sets no ``res`` or ``cap`` on any of its three corners, so each is nominal, and the corner table of the characterisation guide states nominal interconnect from the same C-only extraction at each.
   * - R14
     - high
     - Two cells that are each DRC clean can break a spacing rule where they abut, and the kit's edge profiles hold only rails, wells and implants that reach the edge. Shown by moving li1 of ``inv_1`` to 0.05 um from both side edges in a copy of the repository: ``signoff run signoff/pusheet.toml --only drc,abutment`` passed drc and failed abutment on li.3 (0.17 um), in KLayout and in Magic.
     - Every shape that does not join its neighbour's keeps half its spacing rule from all four edges (diff 0.135, poly 0.105, npc 0.135, li1 0.085, met1 0.07, implants 0.19 from the top and bottom), as the *Cell template* guide gives. The kit's ``template`` check enforces the setbacks, and its edge profiles hold every shape within its setback of an edge.
     - The three cells are drawn to the setbacks and pass ``signoff`` abutment in every pair and flip. The kit's ``template`` check holds every shape that does not join its neighbour's to its setback, and ``tests/template_check.test`` puts a shape of each setback layer on its setback (clean) and 5 nm inside it (flagged). Every cell of the library passes the check. The kit's ``abutment`` check also sums the nearest approach of each held layer on both sides of every edge, and flags a pair that comes nearer than twice the setback. ``tests/abutment.test`` passes diffusion 0.27 um apart across an edge and flags 0.265 um in both orders.
   * - R15
     - high
     - The exit status of ``pusheet check`` was not defined, so ``make test`` could ignore it, and a pusheet cell with one reachable track would end in SIGNOFF PASS and green CI, because ``signoff`` does not judge track access.
     - ``pusheet check`` exits 0 when every check ran clean, 1 on findings and 2 on an error or a check that did not run. ``make test`` fails on 1 or 2 for the pusheet library and on 2 for sky130_fd_sc_hd.
     - ``bin/pusheet`` exits so, and ``make test`` fails so (``make reports``). ``tests/checks.test`` checks each status: 0 on a clean test library, 1 on one with a 36/0 shape and a lone met1 square, and 2 on a missing cell and on ``PDK=nokit``. The kit's ``access`` check counts every signal pin's reachable track crossings, and the fault ``pin_one_short`` of ``signoff/pusheet.toml`` leaves A of inv_1 with one crossing, which the kit reports under ``access`` with exit status 1.
   * - R16
     - medium
     - Closing the block at the smallest ss period rounded up to 0.1 ns leaves about 0.012 ns of slack at 7.2 ns, less than the 1% (43 ps on that path) by which ``rebuilt`` lets the committed Liberty differ from the rebuilt one.
     - The period is the smallest met at ss plus 5%, and the block's guide records both.
     - ``make block`` prints the slack of each corner and fails when any is negative (``block/sta.tcl``, tested in ``tests/sta.test``). The sweep found 7.0 ns as the smallest period met at ss, both with the first seven cells and again after inv_4 and xnor2_1 joined the block, so the period is 7.35 ns. ``make block`` gives +0.1016 ns of slack at ss, +1.5518 ns at tt and +2.2942 ns at ff there at commit f2c8763, as the *Routed block* guide records with its runs.
   * - R17
     - medium
     - A LEF reader that stops on any statement outside the geometric ones stops on line 2 of every Magic LEF (VERSION) and on SHAPE and ANTENNADIFFAREA in the PDK's HD LEF, so the LEF checks never run.
     - The reader passes over a named list of statements with no geometry and stops on any other, and on anything unknown inside PORT or OBS.
     - ``pusheet/lef.tcl`` reads the library's LEFs and both HD abstracts in ``make reports``. ``tests/lef.test`` reads a LEF with VERSION, SHAPE and ANTENNADIFFAREA, compares every shape of all 437 HD macros with KLayout's reading, and fails on an unknown statement in a PORT with its line. ``tests/checks.test`` shows that such a LEF stops both LEF checks and the run exits 2.
   * - R18
     - medium
     - ``signoff extract`` matches a schematic before it writes a netlist, and the PDK here ships no hs SPICE, so hs schematics written from the devices of that extraction cannot exist before it.
     - The hs schematics are written first from a plain Magic extraction of the hs GDS, and said to be derived from the reference's layout.
     - ``make compare-cells`` extracts each hs cell with Magic first (``scripts/hs_extract.tcl``), writes its schematic from that extraction, and then has ``signoff extract signoff/compare_hs.toml`` match it with netgen before it writes the netlist that the study simulates. The *Comparison with sky130_fd_sc_hs* guide gives each hs cell's device count, and ``reports/compare_hs.txt`` names its run. ``tests/compare.test`` fails on extracted devices that differ from the schematic.
   * - R19
     - low
     - The block closed with the ss Liberty, compared with a stock hs block sized with its tt Liberty, compares netlists repaired at different corners.
     - For ``make compare`` the project's block is also placed and routed with its tt Liberty.
     - ``make compare-block`` (``block/compare.tcl``) synthesises the project's block with ABC on the typical Liberty and places and routes it on a platform that ``block/platform.tcl`` writes with that Liberty (``BLOCK_SIZING_CORNER=tt_025C_1v80``), beside the same RTL on the stock sky130hs platform, whose Liberty is typical too. The block section of ``reports/compare_hs.txt`` names tt_025C_1v80 as the corner at which both blocks were sized and timed, with the commit and command that made it, and the *Comparison with sky130_fd_sc_hs* guide gives its figures. ``tests/compare_block.test`` covers the study's reading of the sweep, the measurement, the VCD and the report.
   * - R20
     - low
     - A marker database placed on its cell and box has no place for findings with no cell or box, for abutment findings that stand for many cell pairs, or for arrays that are in no GDS.
     - The kit writes one layout of every cell, pair and array it built; abutment findings go on the first pair, array findings on their array, and findings with no geometry are items with text only.
     - ``bin/pusheet check`` writes ``build/reports/LIBRARY.lyrdb`` and ``LIBRARY.gds`` beside each report. An abutment finding goes on the first pair of cells its profiles stand for, built as ``pair__...`` with an edge along the shared side, and an array finding on its row, ``array__CELL``. A finding of no cell, such as a map finding, is an item on the layout's top cell with its text alone. ``tests/checks.test`` reads the database and the layout back with KLayout's Python API: on a test library with findings in every check but ``map`` the item count of each category equals the report's finding count and every abutment finding of a pair lies on its pair cell, on a clean library every category is there with no item, and a map finding is one item on the top cell.
   * - R21
     - high
     - ``cut_on_metal`` missed 7 of 90 damaged copies of the library's GDS: an mcon replaced by two 68/20 halves (in tap, conb_1, inv_1 and xor2_1), or by one 68/20 boundary with a fifth vertex in an edge (in xor2_1 and tgmux2_1). The cut sheet was as empty as in ``mcon_on_met1``, and the kit exited 0.
     - A square of the mcon size is found as one element whatever its vertices, or as touching pieces each no larger than it that together make it, and is held to the merged cut sheet.
     - ``tests/checks.test`` flags each of the seven copies (``tests/cases/cut_pieces.tcl``) and passes the same pieces over the kept mcon and pieces that make a 175 nm square. Synthetic cases add overlapping halves, a repeated vertex, a flush path, a cut written in halves and a strap over a rail.
   * - R22
     - high
     - OpenSTA on the routed block with its SPEF and the ss Liberty gave a worst setup slack of -1.31 ns at 5.0 ns, while the block was timed at tt only.
     - The platform times and repairs at ss, the period is the smallest met at ss plus 5%, and ``make block`` times both corners.
     - ``make block`` runs ``block/sta.tcl`` at every corner of the specification and fails on a negative slack or on a missing netlist, SPEF, Liberty or SDC (``tests/sta.test``). The routed-block guide compares OpenSTA's arrival on one path at ss with a sum of Liberty table lookups (0.2% apart).
   * - R23
     - medium
     - The flow printed ``[WARNING ODB-0176] error: undefined layer (nwell) referenced`` and the same for pwell 14 times, because the sky130hs technology LEF has no well layers.
     - ``block/platform.tcl`` adds nwell and pwell as MASTERSLICE layers, as the sky130hd one holds them.
     - ``tests/block.test`` fails on any ODB-0176 line in the flow's logs and when the logs are missing, with a case of each.
   * - R24
     - medium
     - The characteriser's reference bias (rising edges about 12% slow, falling about 4%) had no known source.
     - A bench shows it in the devices: the extracted netlist carries no sa and sb.
     - ``make bias`` simulates the PDK's inv_1 at the first input transition and last load of the PDK's tables of each corner, from the extracted and the pre-layout netlist with and without sa and sb, over the sections, temperatures and supplies of the combined models and in the PDK's older discrete models. The characterisation guide gives its figures: at tt_025C_1v80 sa and sb move the rise error from +30.7% to +12.6% and the fall error from -3.6% to +2.6%, the two netlists agree within 0.52% at every corner, and the corner-dependent part of the bias at ss and ff follows the combined models' corners. ``tests/bias.test`` covers its reading of the lengths, the table, the netlists, the model sections and its arguments.
   * - R25
     - low
     - ``region::clip`` given a box with its x corners swapped returned the strip between them, where ``region::boxes`` treats such a box as empty.
     - ``clip`` returns nothing for an inverted box.
     - ``tests/region.test`` clips to an inverted box and gets nothing.
   * - R26
     - low
     - Growing a pin's net through poly joined HI of the PDK's conb_1 to VPWR through its poly resistor, which Magic extracts as a device, so ``lef_pins`` flagged conb_1's pins on both HD abstracts.
     - Resistor bodies (66/13, 66/15, 65/13, 67/13, 68/13) break their conductor, as gates break diffusion.
     - The HD report no longer flags conb_1's HI and LO pins against either abstract (``bin/pusheet check libraries/sky130_fd_sc_hd.tcl``).
   * - R27
     - low
     - The ``template`` check held npc to its setback of 0.135 um from the side edges, so it flagged 425 cells of sky130_fd_sc_hd, whose npc is a band across the full width (from y = 0.975 to 1.345 um in sky130_fd_sc_hd__inv_1) that joins the neighbour's, as the implants do.
     - A template names in ``side_joins`` the layers that join at the side edges. The ``template`` check holds them to their setback at the top and bottom only, and the ``abutment`` check holds them at the side edges, joined or their spacing apart (twice the setback, 0.27 um for npc). The sky130_fd_sc_hd template names npc and the project's names none.
     - ``tests/template_check.test`` flags an npc band across a test cell when ``side_joins`` is empty, passes it when it names npc, and then flags npc 5 nm inside the top setback. The HD report's ``template`` findings fell from 669 to 244, and ``abutment`` finds no pair of npc bands nearer than 0.27 um (``bin/pusheet check libraries/sky130_fd_sc_hd.tcl`` at commit 2e60ca9).
   * - R28
     - high
     - Comparing a LEF well pin with the cell's well pin shapes alone flags every correct cell: Magic writes inv_1's VPB as the whole nwell (-0.190, 1.665)-(1.630, 3.520) and VNB as the whole substrate (0, 0)-(1.44, 1.665), while its 64/16 and 122/16 shapes are 0.48 um squares, and the PDK's HD LEF also gives sky130_fd_sc_hd__inv_1's VPB as the whole nwell.
     - A LEF well pin must hold the pin shapes of its well and lie within the well film connected to them.
     - ``lef_pins`` holds a pin on nwell or pwell within the well joined to it and its pin shapes, and requires it to hold those shapes. ``tests/findings.test`` flags a VNB one grid step short of its 122/16 shape (``well_pin_short``), a VNB 5 nm past the substrate into nwell (``well_past_film``) and a VPB 5 nm past its nwell (``well_nwell_past``), and passes VNB and VPB written as their pin shapes alone (``well_pin_shape``) and as their whole film (``well_film``). ``tests/checks.test`` finds every cell of the library equal to the LEF that Magic writes. In the HD report of ``make reports`` at commit 91bd2cc no well pin differs from its film, and the only VNB findings are pin shapes that an abstract does not hold (the *QA kit* guide, Classes of findings).
   * - R29
     - high
     - The CI budget of 15 minutes for characterisation is passed before the flip-flop: 63 combinational arcs at three corners at the loaded rate of 539 s for 34 arcs is 999 s, and 7 by 7 setup and hold tables would add about 28 minutes on 2 cores.
     - The budget is restated from measured rates, the constraint tables are 3 by 3, each searched in one ngspice process and held by the midpoint test, and each issue records a 2-core run.
     - ``reports/ci_times.txt`` holds the 2-core run after dfxtp_1, at commit 544aa1c, which took 1,239 s in all. It is also the first recorded run with the third corner, as the file holds none between the third corner and dfxtp_1. Its characterisation of the nine combinational cells and dfxtp_1 at three corners took 511 s, and dfxtp_1's setup, hold and pulse-width searches 303 core-seconds of it, 5.1 core-minutes against the 7 of the plan's row. The constraint tables are 4 by 4, because 3 by 3 missed the midpoint test by up to 12.9 ps (the *Characterisation* guide, Flip-flops).
   * - R30
     - medium
     - An equality between LEF li1 OBS and the li1 of no pin flags all 437 macros of the PDK's HD LEF, which carries the supply li1 as OBS; sky130_fd_sc_hd__inv_1 has no inner li1 and four li1 OBS rectangles.
     - One-sided tests: li1 of no pin that no OBS covers, and li1 OBS with no li1 drawn under it. OBS over a pin's own li1 is not flagged.
     - ``lef_obs`` holds li1 OBS one way in each direction (R36). ``findings-obs-li1-hd`` in ``tests/findings.test`` finds no li1 finding on sky130_fd_sc_hd__inv_1 against the shipped LEF with its four li1 OBS rectangles, and ``findings-obs-li1-library`` flags the LEFs of buf_2 and xnor2_1 with an inner li1 OBS deleted. The HD report of ``make reports`` holds no li1 finding of ``lef_obs``.
   * - R31
     - low
     - Magic writes 81/4 only where a device is drawn, so the library's tap and fill_1 have none, and a rule that an outline must equal 81/4 leaves both unjudged.
     - Only an 81/4 that is present can disagree; a cell without one is judged by its boundary and LEF SIZE.
     - Every check judges a cell by one outline: the boundary pair, unless it is missing or disagrees with an 81/4 that is drawn and with the LEF SIZE. ``tests/findings.test`` takes the boundary of a cell without 81/4 (``outline_no_area``), and ``findings-kit-r31`` runs the kit on the project's library and finds it clean with no cell left out or not judged, so every check judges tap and fill_1 (``reports/pusheet.txt``).
   * - R32
     - high
     - The HD report held 4,416 findings, and eight causes made many of them false as worded. ``lef_pins`` compared a VNB pin with the whole substrate, which no LEF writer gives (about 850 findings, sky130_fd_sc_hd__a2111o_1 among them). The seven isolated-well level shifters were judged by a one-row 236/0 under a two-row 81/4 and SIZE (about 130). 13 fill, tap and probe cells without 236/0 were reported by six checks (about 80). Nets stopped at met1, so the met2 to met5 of probec_p_8's pins were reported as undrawn (about 25). The labels of the cells that macro_sparecell places were read as its own (8). ``lef_obs`` expected the met1 of a labelled net that the LEF gives no pin as pin metal (3). Abutment approaches were measured along x alone, so probec_p_8's met1 stub at y = 2.59 to 2.85 um was flagged against met1 0.25 um below it (4). dfbbp_1's RESET_B label, 40 nm beside its 67/16 shape, gave four findings in three checks (3 false).
     - A well pin is held within its well and pin shapes. Each cell's outline is decided once from the boundary, 81/4 and the LEF SIZE, and a missing or disagreeing boundary is one ``template`` finding. Nets grow through via to via4 up to met5, broken at metal resistors and shorts. Labels of placed cells are left out. ``lef_obs`` takes as pin metal the met1 of the pins that the macro holds. Held layers are profiled as shapes near each edge and judged in two dimensions. A label off its pin shape but on its conductor is one finding and its net grows from that conductor.
     - ``tests/findings.test`` with ``tests/cases/finding_cells.tcl`` (GDS and LEF written by the kit's writers): the well pin cases of R28, eight outline cases from agreement to no outline at all and ``findings-outline-labels``, ``net_stack``, ``net_stack_short``, ``net_no_via4``, ``net_short`` and ``net_short_joined``, ``child_parent`` and ``child_own_label``, ``label_on_pin``, ``label_beside_pin`` and ``label_off_conductor`` across every check that reads them, ``obs_pin_missing`` and ``obs_pin_missing_bare``, and the kit runs ``findings-kit-outlines`` and ``findings-kit-r31``. ``tests/abutment.test`` judges a met1 stub 0.2 um past an edge against met1 0.2, 0.14 and 0.135 um above it and 0.1 by 0.1 and 0.1 by 0.095 um from its corner, in both orders, and ``abutment-held-nearest`` takes the nearer of two shapes in either order. ``scripts/hd_classes.tcl`` sorts every finding of the HD report into 27 classes, and KLayout confirms every sample of each at commit 91bd2cc (the *QA kit* guide, Classes of findings).
   * - R33
     - high
     - The NOR form of or2_1 writes every high through the B inverter's pFET and the GDI pFET in series, while the keeper nFET that holds the low is on with its full gate drive. At the narrowest width that the template allows, 0.42 um at L = 0.15 um, that keeper holds ``pass`` at 0.14 of VDD at ss_100C_1v60, so no high is written.
     - or2_1's keeper is an nFET gated by X in series with an nFET gated by B. Every high of or2_1 is written with B low, so the keeper is off for every such write. The cell needs a sixth site for the second device.
     - ``reports/keeper.txt`` holds or2_1 with a keeper gated by X alone, blocked, and as drawn, writing both levels at ss_100C_1v60. The swing bench and ``logic`` of ``signoff run signoff/pusheet.toml`` pass or2_1 as drawn at every corner. Its area goal of 5 sites stands in ``signoff/pending`` (``pusheet:goals:or2_1.area_um2``).
   * - R34
     - medium
     - The text report gave the first 50 findings of each check in cell order. On sky130_fd_sc_hd the few that matter, such as the supply pins of xor3_4 that Magic's abstract lost, sat inside "and 1112 more" of ``lef_pins`` behind hundreds of findings of one pattern, and 491 VNB pin shapes filled the ``pins`` section.
     - Each check sorts its findings into classes, one pattern each, and gives each class a severity by a rule that the *QA kit* guide states: error, a defect of the layout or its abstract, or warning, a figure past the project's own limit. A library description may name a pattern within a class of warnings as a convention, with its reason, and the finding stays listed and counted. Each check's section gives what it did not judge and its classes, errors first, with a count and an example each, and then every finding. The marker database holds every finding under its check, severity and class. ``access`` gives a pin with no reachable crossing as an error and one below the minimum as a warning.
     - ``tests/report.test``: a finding of each severity, errors first in either order of the cells, a finding that fits no class, conventions that match nothing or that both match one finding (in both orders), nine garbled conventions and one named twice that stop the read, and kit runs in which a pin with 0 crossings is an error, one with 1 a warning and one with 2 clean, and in which a convention keeps its finding in the report, the marker database, every count and the exit status. Its kit runs read the marker database back through KLayout, each finding under its check, severity and class, and ``tests/findings.test`` gives the class and severity of each new finding of ``labels``, ``lef_pins`` and ``lef_obs``. ``tclsh scripts/hd_classes.tcl`` has KLayout confirm samples of all 24 classes of the HD report (the *QA kit* guide, Classes of findings on sky130_fd_sc_hd).
   * - R35
     - high
     - A damage draw moved tgmux2_1's A1 label onto the li1 of another net and xnor2_1's VGND label onto the VPWR rail at the top edge, and ``labels`` passed both, because it asked only that a label lie on some shape of its film. Only ``lef_pins`` noticed, because the LEF had not been rebuilt, and a layout script that puts a label on the wrong net rebuilds the LEF to match.
     - ``labels`` requires a label to lie on the conductor, joined through the cell's cuts, that carries its own pin shape. A pin shape is named by the labels on it, and every pin shape of a conductor by those names. A label off every pin shape must lie on a conductor whose pin shapes carry its name or carry no name, and two names on the pin shapes of one conductor are one finding.
     - ``findings-label-moves`` in ``tests/findings.test`` moves both labels of the damage draw in the built GDS and flags each, and moves each along its own net and finds nothing. The cases of ``tests/cases/finding_cells.tcl`` flag a label moved onto pin Y's li1 (``label_moved_other``), onto inner li1 (``label_moved_inner``) and VGND onto the VPWR rail's pin shape (``label_on_rail_shape``), and pass a label moved off its pin shape within its own li1 (``label_moved_own``) and onto a second li1 island of its net (``label_moved_joined``). A cell with no pin shape of a label's layer leaves the label not judged. The HD report flags no label.
   * - R36
     - high
     - The damage draw deleted li1 OBS rectangles from the LEF of buf_2 and xnor2_1, xnor2_1's (1.565, 0.555)-(1.735, 2.575) among them, and every check passed, because ``lef_obs`` compared met1 OBS alone. OpenROAD's pin via grows the pin's li1, so inner li1 that the LEF hides can be shorted by a via.
     - ``lef_obs`` holds li1 OBS one way in each direction (R30): li1 of no pin that no OBS covers is an error, and li1 OBS with no li1 or li1 blockage drawn under it is an error. OBS over a pin's own li1 is not flagged.
     - ``findings-obs-li1-library`` in ``tests/findings.test`` deletes those rectangles from the LEFs that Magic writes and flags each cell, and finds the LEFs as written clean. The cases of ``tests/cases/finding_cells.tcl`` flag li1 OBS one grid step short (``obs_li1_short``), missing (``obs_li1_missing``) and one step past the li1 (``obs_li1_past``), and pass OBS equal to the li1 (``obs_li1_equal``), in two touching pieces (``obs_li1_pieces``) and over pin A's own li1 as well (``obs_li1_over_pin``). ``findings-obs-li1-hd`` finds nothing on sky130_fd_sc_hd__inv_1.
   * - R37
     - medium
     - Started from ``.ic``, ``master_stack_p`` sat near VPWR, so dfxtp_1's setup tables of D falling were up to 7.1 ps short.
     - Setup and hold runs start from a state stored by a CLK pulse.
     - ``sequential-clocked-setup-fall`` in ``tests/sequential.test``.
