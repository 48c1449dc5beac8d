Design review findings
======================

The plan was reviewed before any design work, and every finding below was shown with a failing case and fixed in the plan. This table says, for each finding, what now covers it in the repository. Where the part that will carry the covering test is not built yet, the table names that part, and the part stands as an ``unbuilt:`` row in ``signoff/pending``.

The failing cases of R1 to R13, with their figures, are quoted from the design review, which worked them with the installed PDK, Magic, ngspice and ``signoff``. Findings R14 and R15 come from a second review of the plan and the specification.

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
     - Not built yet: the kit's ``lef_pins`` check (``unbuilt:check:lef_pins``) brings a test that passes on every Magic-written cell and fails on a pin one grid step short. The committed ``lef/inv_1.lef`` shows the case: pin A is the whole li1 L (0.085 0.47 to 0.65 2.49) while its 67/16 shape is the vertical strip only.
   * - R2
     - high
     - VNB labelled on pwell is written as text 64/59 and pin 122/16 with no 64/44 drawing, so ``pins`` and ``labels`` would flag VNB in every cell.
     - The film of a pwell pin or label is the cell's area outside nwell, and labels are found by the map's label purpose.
     - Not built yet: the ``pins`` and ``labels`` checks (``unbuilt:check:pins``, ``unbuilt:check:labels``). The cells already carry the case: ``inv_1`` and ``fill_1`` write VNB as 122/16 and 64/59 and no 64/44.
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
     - The swing benches exist for tgmux2_1, xor2_1 and xnor2_1 (``benches/swing_tgmux2_1.sp``, ``benches/swing_xor2_1.sp``, ``benches/swing_xnor2_1.sp``). They step through every ordered pair of input vectors, so each level of the pass node is written from the opposite one, and ``signoff run signoff/pusheet.toml`` runs them at both corners on the extracted netlists. Not built yet: and2_1 and or2_1, the cells with weak levels (``unbuilt:cell:and2_1``, ``unbuilt:cell:or2_1``), their swing benches and ``signoff`` logic at ss.
   * - R7
     - high
     - 6,142 of the 6,143 TEXT elements of sky130_fd_sc_hd.gds carry MAG, and Magic writes MAG on flabel ports; a reader that stops on any magnification stops on the first label.
     - TEXT may carry MAG, PRESENTATION and ANGLE; a magnification other than 1 stops the reader only on SREF and AREF.
     - ``tests/gds.test`` reads labels with MAG 0.1 and 0.17, Magic's ``inv_1`` with MAG on every port label, and the PDK's whole HD library (6,142 of its 6,143 texts carry MAG). An SREF with magnification 2 fails with the record and its offset named.
   * - R8
     - high
     - A tap needs psdm around its ptap and nsdm around its ntap, the reverse of a logic cell, and fill_1 has no implant; a fixed implant edge flags every pair that holds them.
     - Tap and fill have their own implant pattern in the template; nsdm and psdm never overlap, and implants of one kind join or stay 0.38 um apart.
     - ``signoff`` abutment passes on every pair and flip of inv_1, tgmux2_1, xor2_1, tap and fill_1. The case was seen while drawing: with the tap's implants meeting the well edge at y = 1.665, ``signoff run signoff/pusheet.toml --only drc,abutment`` found nsdm.1, nsdm.2, psdm.1 and psdm.2 errors at every corner where the tap met inv_1. The template's tap spans now stop 0.38 short of the logic spans. The kit's own test with implants 0.375 um apart comes with its ``abutment`` check (``unbuilt:check:abutment``).
   * - R9
     - high
     - The map holds cmm1.fill 36/28 as well as cmm1.mask 36/0; a purpose-only rule passes a 36/28 shape.
     - A mask-level pair is any pair of a layer name that the map also gives a mask purpose.
     - The ``mask`` check takes every pair of a layer name that has a mask purpose. ``tests/checks.test`` flags a 36/28 shape next to the 36/0 one, and the faults ``mask_fill_shape`` and ``mask_layer_shape`` are caught in ``signoff run signoff/pusheet.toml``.
   * - R10
     - high
     - sky130_fd_sc_hd has 430 row cells, so every ordered pair in every flip is 739,600 junctions, which Tcl geometry cannot check in the 2 minutes of its step.
     - Each cell and orientation reduces to a left and a right edge profile, and equal profiles are checked once.
     - Not built yet: the kit's ``abutment`` check (``unbuilt:check:abutment``), whose HD report gives its junction and profile counts and its time in ``reports/ci_times.txt``.
   * - R11
     - high
     - A 5 by 5 grid misses the midpoint of sky130_fd_sc_hd__inv_1 by 5.2 to 7.7% in delay and up to 8.5% in slew, which ``reference`` does not accept.
     - 7 by 7 tables; the characteriser's own test simulates one midpoint of each table; kitref runs in CI with ``parasitics = "c"``.
     - Not built yet: the characteriser and kitref (``unbuilt:char:characterise``, ``unbuilt:char:kitref``).
   * - R12
     - high
     - ``pusheet check`` was to copy the verdict from ``signoff``'s report.json, which ``signoff`` deletes at the start of a run, while its faults run ``pusheet check`` in between.
     - ``pusheet check`` never reads ``signoff``'s output; ``pusheet report`` adds the verdict after ``signoff run``.
     - ``bin/pusheet check`` reads no output of ``signoff``. The three faults that run it as their command (``mcon_on_met1``, ``mask_layer_shape``, ``mask_fill_shape``) pass on the clean copy and are caught in ``signoff run signoff/pusheet.toml``. Not built yet: ``bin/pusheet report``, which is to add the verdict (``unbuilt:kit:report``).
   * - R13
     - medium
     - The ss corner was labelled "RC high", but the extracted netlist holds plain capacitors, so the label claimed nothing.
     - Both corners state nominal interconnect from the same C-only extraction.
     - The locked limits file sets no ``res`` or ``cap`` on either corner, so both are nominal. The corner table of the characterisation document comes with the characteriser (``unbuilt:char:characterise``).
   * - R14
     - high
     - Two cells that are each DRC clean can break a spacing rule where they abut, and the kit's edge profiles hold only rails, wells and implants that reach the edge. Shown by moving li1 of ``inv_1`` to 0.05 um from both side edges in a copy of the repository: ``signoff run signoff/pusheet.toml --only drc,abutment`` passed drc and failed abutment on li.3 (0.17 um), in KLayout and in Magic.
     - Every shape that does not join its neighbour's keeps half its spacing rule from all four edges (diff 0.135, poly 0.105, npc 0.135, li1 0.085, met1 0.07, implants 0.19 from the top and bottom), as ``doc/template.rst`` gives. The kit's ``template`` check enforces the setbacks, and its edge profiles hold every shape within its setback of an edge.
     - The three cells are drawn to the setbacks and pass ``signoff`` abutment in every pair and flip. Not built yet: the kit's ``template`` and ``abutment`` checks (``unbuilt:check:template``, ``unbuilt:check:abutment``), each with a case just past a setback and one on it.
   * - R15
     - high
     - The exit status of ``pusheet check`` was not defined, so ``make test`` could ignore it, and a pusheet cell with one reachable track would end in SIGNOFF PASS and green CI, because ``signoff`` does not judge track access.
     - ``pusheet check`` exits 0 when every check ran clean, 1 on findings and 2 on an error or a check that did not run. ``make test`` fails on 1 or 2 for the pusheet library and on 2 for sky130_fd_sc_hd.
     - ``bin/pusheet`` exits so, and ``make test`` fails so (``make reports``). ``tests/checks.test`` checks each status: 0 on a clean test library, 1 on one with a 36/0 shape and a lone met1 square, and 2 on a missing cell and on ``PDK=nokit``. The track access check is not built yet (``unbuilt:check:access``).
