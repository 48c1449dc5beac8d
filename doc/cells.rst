Cells
=====

The library's logic cells keep three circuit rules. Every input pin drives transistor gates only. The capacitance of S in tgmux2_1 and of A and B in xor2_1 and xnor2_1 still changes with the other inputs' levels, through the transmission gates, and the Liberty gives one value for each pin. Every output is driven by a static CMOS stage from the rails. Every internal pass node settles within 10% of each rail at every corner after extraction, which the swing benches show.

inv_1 is a single static CMOS inverter, and inv_4, buf_2 and conb_1 are described near the end, followed by the flip-flop dfxtp_1. The three transmission-gate cells below each have twelve transistors: three input inverters, two transmission gates that share the pass node ``pass``, and an output inverter. and2_1 and or2_1 are modified gate-diffusion-input (GDI) cells with a keeper, described after them.

tgmux2_1
--------

X = S ? A1 : A0. The data inputs are inverted first (``a0_n``, ``a1_n``) and the select is inverted to ``s_n``. The transmission gate of A0 conducts while S is low and the one of A1 while S is high, so ``pass`` carries the inverted selected input, and the output inverter restores it.

========  =========  =====================================  ==========
device    type       drain, gate, source                    W (um)
========  =========  =====================================  ==========
M1, M2    n, p       a0_n, A0, rail                         0.42, 0.78
M3, M4    n, p       a1_n, A1, rail                         0.42, 0.78
M5, M6    n, p       s_n, S, rail                           0.42, 0.78
M7, M8    n, p       a0_n, s_n (n) and S (p), pass          0.42, 0.78
M9, M10   n, p       a1_n, S (n) and s_n (p), pass          0.42, 0.78
M11, M12  n, p       X, pass, rail                          0.60, 0.98
========  =========  =====================================  ==========

xor2_1
------

X = A ^ B. B is inverted twice (``b_n``, then ``b_p``) and A once (``a_n``). The transmission gate of ``b_n`` conducts while A is low and the one of ``b_p`` while A is high, so ``pass`` is A XNOR B, and the output inverter gives A XOR B. The circuit is tgmux2_1's with A in the place of S, B in the place of A0 and ``b_n`` in the place of A1.

xnor2_1
-------

Y = !(A ^ B). The circuit is xor2_1's with the data inputs of the two transmission gates exchanged. B is inverted to ``b_n`` and again to ``b_p``, and A to ``a_n``. The transmission gate of ``b_n`` conducts while A is high and the one of ``b_p`` while A is low, so ``pass`` is A XOR B, and the output inverter gives A XNOR B.

========  =========  =====================================  ===========
device    type       drain, gate, source                    W (um)
========  =========  =====================================  ===========
M1, M2    n, p       b_n, B, rail                           0.42, 0.555
M3, M4    n, p       b_p, b_n, rail                         0.42, 0.78
M5, M6    n, p       a_n, A, rail                           0.42, 0.78
M7, M8    n, p       b_n, A (n) and a_n (p), pass           0.42, 0.78
M9, M10   n, p       b_p, a_n (n) and A (p), pass           0.42, 0.78
M11, M12  n, p       Y, pass, rail                          0.70, 0.895
========  =========  =====================================  ===========

The inner devices keep xor2_1's widths. The output inverter and the B inverter are sized by the floorplan of 7 sites, which the section on it below explains.

Sizing of the transmission-gate cells
-------------------------------------

This section covers tgmux2_1 and xor2_1. All gates are 0.15 um long. The output inverter has an nFET of 0.60 um and a pFET of 0.98 um. Every other device has an nFET of 0.42 um and a pFET of 0.78 um. The reasons are these.

- The output stage sets the cell's drive. Its pFET is 1.6 times its nFET, which balances the delay of a rising and a falling output through the whole cell rather than the output slews alone, because the inner path is slower to pull ``pass`` up than down.
- Each transmission gate has both devices, so ``pass`` reaches both rails and the swing does not depend on the device widths.
- The inner pFETs cannot be wider than 0.78 um. The split gates of the transmission gates and of the second data inverter need a poly contact below and above the select poly between the diffusions, and a poly contact must stay 0.19 um from N diffusion (licon.14) and 0.235 um from P diffusion (licon.9 with psdm.5a).
- The output inverter's diffusions are as tall as the two poly contacts stacked between them allow, its own gate contact and the first data inverter's, by the same rules.

The balance is held by two spec rows of the project's own, ``tgmux2_1_delay_balance`` and ``xor2_1_delay_balance``: the slower of the rise and fall delays over the faster, with a 5 fF load and a 0.1 ns input edge, must not exceed 1.2 at any corner. The benches are ``benches/delay_tgmux2_1.sp`` (A0 to X with S low) and ``benches/delay_xor2_1.sp`` (B to X with A low). These figures are from ``signoff sim signoff/pusheet.toml delay_tgmux2_1`` and ``delay_xor2_1`` on the extracted netlists, and for ff_n40C_1v95 from ``signoff run signoff/pusheet.toml`` at commit f2c8763.

========  ============  ==========  ==========  =======
cell      corner        rise (ps)   fall (ps)   balance
========  ============  ==========  ==========  =======
tgmux2_1  tt_025C_1v80  146.3       159.4       1.090
tgmux2_1  ss_100C_1v60  226.5       233.1       1.029
tgmux2_1  ff_n40C_1v95  109.5       116.6       1.065
xor2_1    tt_025C_1v80  169.5       192.0       1.133
xor2_1    ss_100C_1v60  265.3       277.4       1.046
xor2_1    ff_n40C_1v95  125.9       141.5       1.124
========  ============  ==========  ==========  =======

Floorplan of tgmux2_1 and xor2_1
--------------------------------

Both cells are 8 sites (3.84 um) wide, the area goal of xor2_1 and one site under that of tgmux2_1. They are drawn by one script, ``cells/tgate.tcl``. From left to right, the gate columns are the output inverter, the first data inverter (A0 or B), the two transmission gates, the second data inverter (A1 or ``b_n``) and the select inverter. The nFETs and pFETs each share one continuous diffusion. It is full height under the output inverter and steps down to the inner widths 0.25 um past that gate (poly.7).

The two transmission gates cross their gate nets: the nFET of the left gate and the pFET of the right gate take ``s_n``, the other two take S. S runs as one poly shape from the upper half of the left gate to the lower half of the right gate and on, between the two contacted halves of the second data inverter's gate, to the select inverter. The second data inverter's gate halves are joined on li1 across that poly. Three nets cross the li1 straps of the inner nets on met1, each on one horizontal met1 track:

==========  =====  ==================================================
net         track  between
==========  =====  ==================================================
pass        3      the pass node strap and the output inverter's gate
s_n         4      the select inverter's output and both gates
b_n         5      the first data inverter's output and the second
                   inverter's gate, in xor2_1 only
==========  =====  ==================================================

The signal pins are on li1 only. The output X is a strap along the left edge. A0 (or B) sits beside the first data inverter, above the output inverter's gate contact. S (or A) sits over the lower half of the right transmission gate. A1 is the li1 that joins the halves of the second data inverter's gate.

Floorplan of xnor2_1
--------------------

xnor2_1 is 7 sites (3.36 um) wide, its area goal, and is drawn by its own script, ``cells/xnor2_1/layout.tcl``. From left to right, the gate columns are the output inverter, the B inverter, the transmission gates of ``b_n`` and ``b_p``, the ``b_n`` inverter and the A inverter. The floorplan of tgmux2_1 and xor2_1 does not fit in 7 sites, because each split gate there takes its poly contacts between the li1 straps of the inner nets, which sets the contact columns 0.34 um from the transmission gates. In xnor2_1 no poly contact sits between those straps, so the two transmission gates and their three contact columns are at the least pitch of 0.21 um between a gate and a diffusion contact.

A runs as poly on two lanes, one below the inner nFETs and one above the inner pFETs, and both join the A inverter's gate, which runs the full height of the cell. The lower lane feeds the nFET of ``b_n``'s gate and the upper lane the pFET of ``b_p``'s. The lanes sit on the template's poly setback, 0.105 um from the bottom and top edges, so they keep 0.21 um (poly.2) from the lanes of a flipped row. The other two gate halves take ``a_n`` and are joined by poly between the rows. ``a_n`` is contacted above the pFET of ``b_n``'s gate, where the upper lane does not reach.

The rows follow from the lanes. Right of the B inverter the nFETs run from y = 0.595 to 1.015 um, 0.28 um higher than in xor2_1, so that their gates end 0.21 um above the lower lane after the 0.13 um endcap (poly.8). The inner pFETs run from y = 1.845 um, the lowest edge that the nwell allows, to 2.625 um under ``a_n``'s contact. Between the rows, the poly that joins the ``a_n`` halves then clears the A halves by 0.21 um. The output nFET is 0.70 um and the output pFET 0.895 um. The B inverter's contact sits 0.19 um above the output nFET, the pass node's contact 0.21 um of poly above it, and the output pFET and the B inverter's pFET start 0.235 um above that contact (licon.9 with psdm.5a). The B inverter's pFET must also stay 0.235 um from ``a_n``'s contact, which leaves it 0.555 um.

Three nets cross the cell on met1, and ``a_n`` also joins the two rows of the A inverter's drain on a vertical strap.

==========  ===============  ==================================================
net         met1             between
==========  ===============  ==================================================
b_n         track 3          the B inverter's output and the ``b_n`` inverter's
                             gate
pass        track 4          the pass node strap and the output inverter's gate
a_n         y = 2.835 um     the contact above the transmission gates and the
                             A inverter's drain
a_n         x = 3.10 um      the A inverter's nFET and pFET drains, from
                             y = 0.74 to 2.835 um
==========  ===============  ==================================================

The A inverter's drains are joined on met1 rather than li1, because pin A sits on li1 0.21 um left of them. The output Y is a strap along the left edge. B sits beside the B inverter, above the output nFET. A sits over the A inverter's gate contact. A has 2 reachable met1 track crossings (tracks 4 and 5), B has 2 (tracks 2 and 5) and Y has 6. These counts are from the access check of ``bin/pusheet check libraries/pusheet.tcl`` at commit 54ed4db, run on the GDS and LEF of commit 27f1059.

and2_1 and or2_1
----------------

Each GDI cell has one GDI gate, a pFET and an nFET whose common gate is A and whose drains form the pass node ``pass``. B is inverted to ``b_n`` first, because every input must drive gates only. The output inverter restores ``pass`` to X.

- and2_1 computes NAND(A, B) on ``pass``, with the pFET's source on VPWR and the nFET's source on ``b_n``. A low on A pulls ``pass`` high through the pFET, and a high on A passes ``b_n`` through the nFET. Only the high that the nFET passes (A=1, B=0) is weak, because an nFET stops conducting a threshold below its gate.
- or2_1 computes NOR(A, B), with the pFET's source on ``b_n`` and the nFET's source on VGND. Only the low that the pFET passes (A=0, B=1) is weak.

A keeper driven by X restores the weak level. In and2_1 it is a pFET from VPWR to ``pass``, which conducts while X is low, so it is off while ``pass`` is low and the weak high is written. The output inverter trips on the weak high, and the keeper then pulls ``pass`` to VPWR.

In or2_1 the keeper is an nFET gated by X in series with an nFET gated by B, from ``pass`` to VGND. The keeper of the plan, one nFET gated by X, cannot be overpowered. Every high of or2_1 is written through the B inverter's pFET and the GDI pFET in series, while the keeper that holds the low is on with its full gate drive, and at the narrowest width the template allows (0.42 um at L = 0.15 um) the keeper still holds ``pass`` at 0.14 of VDD at ss_100C_1v60 (the keeper study below). Every high of or2_1 is written with B low, so the nFET gated by B turns the keeper off for every write of a high, and it is on while the weak low is written and restored, when B is high. and2_1 needs no such device, because its lows are written by two nFETs in series against a pFET keeper.

========  =========  =====================================  ===========
and2_1    type       drain, gate, source                    W (um)
========  =========  =====================================  ===========
M1, M2    n, p       b_n, B, rail                           0.79, 0.42
M3        n          pass, A, b_n                           0.79
M4        p          pass, A, VPWR                          0.42
M5        p          pass, X, VPWR (keeper)                 0.42
M6, M7    n, p       X, pass, rail                          0.935, 0.84
========  =========  =====================================  ===========

========  =========  =====================================  ===========
or2_1     type       drain, gate, source                    W (um)
========  =========  =====================================  ===========
M1, M2    n, p       b_n, B, rail                           0.42, 0.89
M3        n          pass, A, VGND                          0.42
M4        p          pass, A, b_n                           0.89
M5        n          pass, B, mid (keeper)                  0.42
M6        n          mid, X, VGND (keeper)                  0.42
M7, M8    n, p       X, pass, rail                          0.42, 1.145
========  =========  =====================================  ===========

The slowest arc of each cell is the write of its weak level, B to X fall with A=1 in and2_1 and B to X rise with A=0 in or2_1. The weak level approaches its rail less a threshold ever more slowly, and the output inverter conducts through both devices while ``pass`` sits between the rails, so X moves slowly until the keeper turns on. The output inverters are therefore skewed towards the weak level. and2_1's has a wide nFET and a narrower pFET, so that it trips low on the rising ``pass``, and or2_1's has the reverse. A sweep of the output pFET of and2_1 from 0.74 to 1.17 um on a schematic netlist moved the weak write at ss_100C_1v60 and 5 fF from 697 to 793 ps and the rising arcs the other way, by about 27 ps. It was run with a script that is not part of the project, and the drawn widths are the result of that sweep and of the floorplans below.

Keeper
~~~~~~

A keeper that is too strong blocks the writes against the level that it holds, and one that is too weak leaves the weak level short of the rail. ``tclsh benches/keeper.tcl`` changes the keeper of each extracted netlist, runs the cell's swing and arc benches on it at ss_100C_1v60, and writes ``reports/keeper.txt``. The weakest write is the slowest arc that moves ``pass`` away from the level that the keeper holds, at 5 fF, and it is blocked when X never follows within the bench's 2 ns step. High and low are the lowest high and the highest low of ``pass`` after each 5 ns step of the swing bench, settled or not. These figures are from the run at commit b38383b.

======  =====================================  =============================  ======  ======
cell    keeper                                 weakest write                  high    low
======  =====================================  =============================  ======  ======
and2_1  none                                   150.9 ps (B rise A=1)          0.6065  0.0000
and2_1  0.42 um, as drawn                      187.3 ps (B rise A=1)          1.0000  0.0000
and2_1  0.84 um                                272.1 ps (B rise A=1)          1.0000  0.0000
and2_1  1.26 um                                blocked (A rise B=1)           1.0000  0.6060
and2_1  1.68 um                                blocked (A rise B=1)           1.0000  0.7507
and2_1  3.36 um                                blocked (A rise B=1)           1.0000  0.8934
or2_1   none                                   211.3 ps (A fall B=0)          1.0000  0.3509
or2_1   0.42 um, gated by X and B, as drawn    260.3 ps (B fall A=0)          1.0000  0.0000
or2_1   1.68 um, gated by X and B              314.5 ps (B fall A=0)          1.0000  0.0000
or2_1   0.42 um, gated by X alone              blocked (A fall B=0)           0.1447  0.0000
======  =====================================  =============================  ======  ======

Without its keeper, and2_1's weak high sags to 0.61 of VDD and or2_1's weak low stays at 0.35 of VDD, both far outside the stated swing of 0.90 and 0.10. and2_1's keeper is drawn at the narrowest width the template allows, 0.42 um, and the low write still passes at twice that width but is blocked from three times it. A weaker keeper would need a longer gate, which the template does not allow, so the study's weak end is the keeper removed. or2_1's keeper holds at every width once B gates it, and with X alone it blocks even at 0.42 um. The rows marked as drawn are the netlists that ``signoff`` judges, and their high and low agree with the swing table below.

The tests in ``tests/keeper.test`` check each change of the netlist, the pick of the lowest high and the highest low and of the slowest write with the extreme first and last, an arc echoed after a failed measure, a write 1 ps past and 1 ps inside the 2 ns step, and garbled and missing figures. They compare the sag of each cell without its keeper with a single write of a deck of their own, within 0.01 of VDD, and and2_1's weakest write as drawn with a single arc of a deck of their own, within 1 ps. ngspice keeps the last value of a variable whose measure failed, so the arc bench echoes the previous arc's delay for an arc whose output never crosses. The study reads the failed measure instead, and ``signoff`` voids such a run.

Floorplan of and2_1
~~~~~~~~~~~~~~~~~~~

and2_1 is 5 sites (2.40 um) wide, its area goal, and is drawn by ``cells/and2_1/layout.tcl``. From left to right, the gate columns are the B inverter, the GDI gate of A, the keeper and the output inverter, at x = 0.51, 0.93, 1.35 and 1.89 um. The pFETs share one diffusion, VPWR between the B inverter and the GDI pFET, ``pass`` between the GDI pFET and the keeper, and VPWR between the keeper and the output pFET. The B inverter, the GDI pFET and the keeper are 0.42 um high, and the output pFET steps up to 0.84 um 0.335 um past its gate, so that its source contact keeps its enclosure. The B inverter's nFET and the GDI nFET share ``b_n``, and the output nFET has a diffusion of its own, because the keeper has no nFET.

The keeper's gate is contacted above the short pFETs, at (1.235, 2.75) um, 0.235 um from the output pFET and 0.21 um from the corner of the A gate, and it reaches X on met1. VPWR runs on li1 between the keeper and the output pFET, so the keeper cannot reach X on li1. The B, A and output gates are contacted between the rows. ``b_n`` runs from the nFETs along the left edge to the B inverter's pFET, low over the nFETs, and ``pass`` joins its two rows over the keeper's gate, right of pin A. B and A are li1 strips over their gate contacts on tracks 3 and 4, and X is a strap along the right edge.

======  ===============  ==================================================
net     met1             between
======  ===============  ==================================================
X       y = 2.75 um      the keeper's gate contact and the output drain
======  ===============  ==================================================

A has 2 reachable met1 track crossings (tracks 3 and 4), B has 2 (tracks 3 and 4) and X has 7. These counts are from the access check of ``bin/pusheet check libraries/pusheet.tcl`` at commit e49a359.

Floorplan of or2_1
~~~~~~~~~~~~~~~~~~

or2_1 is 6 sites (2.88 um) wide, one site over its area goal of 5. Its nFETs form one diffusion through five gates, the B inverter, the GDI nFET, the keeper's B and X devices and the output nFET, with ``b_n``, VGND, ``pass``, the keeper's inner node and VGND between them. The keeper's two devices share their inner node without a contact. At the least contacted pitch and the diffusion setback, five gates with four contacts need a cell 2.56 um wide, more than the 2.40 um of 5 sites, and the nFET row is too low to stack the keeper's devices above one another (0.42 + 0.27 + 0.42 um against 1.01 um). Every nFET is 0.42 um high.

The pFETs of the B inverter and the GDI gate share ``b_n`` and are 0.89 um high, and the output pFET has a diffusion of its own, 1.145 um high. The keeper's B gate joins the B inverter's gate through a poly lane along the top edge, 0.105 um from it, which clears the end of the A gate by 0.21 um. The keeper's X gate is contacted between the rows low, at y = 1.05 um, and runs to X on li1, and the output gate is contacted above it, at y = 1.55 um, and runs to ``pass`` on li1 above the end of the X gate. No met1 is drawn inside the cell. ``b_n`` runs from the left nFET up the left edge and under VPWR's contact to the pFET between B and A. A has 2 reachable met1 track crossings (tracks 3 and 4), B has 2 (tracks 3 and 4) and X has 7, from the same run.

Swing
-----

The only pass node of each cell is ``pass``. ``benches/swing_CELL.sp`` steps the inputs through every ordered pair of distinct input vectors, so each level of ``pass`` is written from the opposite one, and prints the lowest settled high level and the highest settled low level as a share of VDD. ``benches/swing.tcl`` writes the decks from ``cells/cells.tcl``.

These figures are from ``signoff run signoff/pusheet.toml`` on the extracted netlists at commit f2c8763, and for and2_1 and or2_1 from ``signoff run signoff/pusheet.toml --only logic,liberty,arcs,spec,goals`` at commit a30c5d0 (``build/signoff/pusheet/spec/values.csv``). The three transmission-gate cells pass full rails through their transmission gates, and the keepers of the two GDI cells restore their weak levels, so all five also meet the stretch rows at every corner. A level within 1e-6 of VDD is printed as 1.0.

========  ============  ========  ==========
cell      corner        high      low
========  ============  ========  ==========
tgmux2_1  tt_025C_1v80  0.999999  7.1e-07
tgmux2_1  ss_100C_1v60  0.99999   9.2e-06
tgmux2_1  ff_n40C_1v95  1.0       9.0e-08
xor2_1    tt_025C_1v80  0.999999  7.1e-07
xor2_1    ss_100C_1v60  0.99999   9.2e-06
xor2_1    ff_n40C_1v95  1.0       9.0e-08
xnor2_1   tt_025C_1v80  0.999999  7.1e-07
xnor2_1   ss_100C_1v60  0.999988  9.2e-06
xnor2_1   ff_n40C_1v95  1.0       9.0e-08
and2_1    tt_025C_1v80  1.0       4.3e-08
and2_1    ss_100C_1v60  1.0       6.7e-07
and2_1    ff_n40C_1v95  1.0       8.0e-09
or2_1     tt_025C_1v80  0.999992  3.0e-07
or2_1     ss_100C_1v60  0.999993  3.6e-06
or2_1     ff_n40C_1v95  0.999992  3.9e-08
========  ============  ========  ==========

The bench reads a level as settled when it moved less than 0.2% of VDD over the last 1 ns of its 5 ns step. A level that has not settled, or a missing node, leaves the figures unprinted, so the spec row fails. The tests in ``tests/swing.test`` check the pick of the lowest high and the highest low on stand-in netlists, the settle limit from both sides, a missing node, and one vector of each cell against a DC operating point of the same netlist, the weak level for and2_1 and or2_1.

inv_4
-----

Y = !A. Four inverter fingers share one gate net, each with an nFET of 0.88 um and a pFET of 1.17 um. The cell is 5 sites wide. Its Liberty tables run to the largest load of drive class 4, 0.5630591 pF, which is the last load index point of sky130_fd_sc_hd__inv_4's tables in the PDK's typical Liberty (Characterisation, Conventions).

========  =========  ================  ==========
device    type       drain, gate       W (um)
========  =========  ================  ==========
M1..M8    n, p       Y, A              0.88, 1.17
========  =========  ================  ==========

The sources lie at x = 0.26, 1.10 and 1.94 um and the two drains at x = 0.68 and 1.52 um, each between two fingers. The four gates are joined by a poly bar between the rows, contacted once at x = 1.10 um. Y is the two drain straps, joined on li1 below that contact and above the middle source's single nFET contact. Pin A is a li1 strip over the contact, between the drain straps, with the tracks 3 and 4. The pFETs start at y = 1.845 um, the lowest edge that the nwell allows, and end at 3.015 um inside the psdm, so 1.17 um is the tallest pFET of the row. The nFETs end 0.19 um below the gate contact (licon.14).

The widths are set by sky130_fd_sc_hs__inv_4, whose nFETs are low-Vt. Four fingers of inv_1 (0.74/1.12 um) meet hs's worst delay, which is the rising arc, but the falling arc runs 1.30 times hs's at tt and 5 fF. Wider nFETs speed the fall, and their added drain capacitance slows the rise, so the pFETs take the full row and the nFETs the width at which both targets hold. These figures are from ``tclsh char/resize.tcl inv_4`` at commit 27f1059, each the worst of both corners and loads, as ratios to hs.

======================  =============================================  =====  =================  ======
widths, nFET/pFET (um)  options                                        worst  largest arc ratio  energy
======================  =============================================  =====  =================  ======
0.74/1.12               ``-width A:Y:n=0.74 -width A:Y:p=1.12``        0.99   1.30               0.97
0.74/1.17               ``-width A:Y:n=0.74``                          0.97   1.31               0.99
0.88/1.17, as drawn     none                                           1.00   1.20               1.06
0.935/1.17              ``-width A:Y:n=0.935``                         1.01   1.16               1.08
======================  =============================================  =====  =================  ======

At 0.935 um, the tallest nFET that the gate contact allows, the worst delay at ss and 5 fF is 41.7 ps against hs's 41.5 ps. As drawn, the arc bench gives 41.34 ps against 41.48 ps there, and A to Y fall takes 22.60 ps at tt and 5 fF against a bound of 22.68 ps, 1.2 times hs's 18.9 ps.

At ff_n40C_1v95 the falling arc misses its bound. A to Y fall takes 14.9 ps at 5 fF against hs's 11.1 ps (1.33 times) and 19.6 ps at 10 fF against 16.2 ps (1.21 times), while the worst delay, the rising arc, stays under hs's at 29.9 against 30.7 ps. The ratio of the falling arcs is 1.20 at tt, 1.10 at ss and 1.33 at ff, so it follows the nFET, and the low-Vt nFET of hs gains most at the fast, cold corner. These figures are from ``tclsh char/resize.tcl`` at commit f2c8763, at 5 fF.

=====================================  ==============================================================  ================
candidate                              options                                                         ff ratio, A fall
=====================================  ==============================================================  ================
as drawn, 0.88/1.17                    none                                                            1.33
tallest nFET, 0.935/1.17               ``-width A:Y:n=0.935``                                          1.29
nfet_01v8_lvt for the nFETs, as drawn  ``-model sky130_fd_pr__nfet_01v8=sky130_fd_pr__nfet_01v8_lvt``  0.98
=====================================  ==============================================================  ================

The template draws every nFET as nfet_01v8, and the tallest nFET that the gate contact allows still leaves 1.29, so inv_4 keeps its drawing and its two held-arc goals at ff_n40C_1v95 stand in ``signoff/pending``.

buf_2
-----

X = A. An input inverter (nFET 0.90 um, pFET 1.17 um) drives an output inverter of two fingers, each with an nFET of 0.90 um and a pFET of 1.12 um. The cell is 5 sites wide.

========  =========  ================  ==========
device    type       drain, gate       W (um)
========  =========  ================  ==========
M1, M2    n, p       a_n, A            0.90, 1.17
M3, M4    n, p       X, a_n            0.90, 1.12
M5, M6    n, p       X, a_n            0.90, 1.12
========  =========  ================  ==========

The widths are set by the speed of sky130_fd_sc_hs__buf_2, whose nFETs are low-Vt. The slowest arc is A to X fall, in which the input pFET charges both output gates, so that pFET takes the greatest width that the pFET row holds. The output pFETs are 1.12 um rather than 1.17 um, because the smaller gate load on ``a_n`` gains more on the falling arc than the rising arc loses. At 1.17 um the falling arc would take 89.3 ps at tt and 5 fF, over hs's 88.9 ps (``tclsh char/resize.tcl buf_2 -width a_n:X:p=1.17`` at commit 9635422).

All three gates share one nFET diffusion from y = 0.315 to 1.215 um. Both gate contacts sit between the rows at y = 1.51 um. A poly contact must stay 0.19 um from N diffusion (licon.14) and 0.235 um from P diffusion, so under a 1.17 um pFET the nFETs can be at most 0.935 um tall. The pFET diffusion is 1.17 um tall under the input gate and steps down to 1.12 um 0.25 um past it (poly.7). ``a_n`` runs on li1 over the nFETs, below the contact of A, to the contact that joins both output gates, and pin A rises from its contact to y = 2.2 um, which gives it the tracks 4 and 5.

Against sky130_fd_sc_hs
-----------------------

tgmux2_1, xor2_1, xnor2_1, buf_2, inv_4, and2_1 and or2_1 are held to their sky130_fd_sc_hs counterparts (mux2_1, xor2_1, xnor2_1, buf_2, inv_4, and2_1 and or2_1) on the bench of the cell study, which the *Comparison with sky130_fd_sc_hs* guide describes. Each target must hold at every corner and at loads of 5 and 10 fF.

======================  ==========================================
figure                  target
======================  ==========================================
worst delay             no greater than the hs cell's worst delay
each arc                at most 1.2 times the same arc of the hs cell
area                    the area goal, no greater than the hs cell's
energy per transition   at most 1.2 times the hs cell's
======================  ==========================================

These figures are from ``make compare-cells`` at commit 27f1059, those of ff_n40C_1v95 at commit f2c8763, and those of and2_1 and or2_1 at commit 8e08028 (``reports/compare_hs.txt``). Delays are in ps, and the last two columns are ratios to hs.

========  ============  =====  ===================  =================  ======
cell      corner        load   worst delay          largest arc ratio  energy
========  ============  =====  ===================  =================  ======
buf_2     tt_025C_1v80  5 fF   88.4 against 88.9    1.00               1.10
buf_2     tt_025C_1v80  10 fF  97.4 against 98.8    1.00               1.10
buf_2     ss_100C_1v60  5 fF   118.7 against 119.6  0.99               1.11
buf_2     ss_100C_1v60  10 fF  131.5 against 133.5  0.98               1.11
buf_2     ff_n40C_1v95  5 fF   72.9 against 74.3    1.01               1.08
buf_2     ff_n40C_1v95  10 fF  80.0 against 82.2    1.01               1.09
inv_4     tt_025C_1v80  5 fF   34.3 against 34.6    1.20               1.03
inv_4     tt_025C_1v80  10 fF  41.5 against 42.0    1.13               1.04
inv_4     ss_100C_1v60  5 fF   41.3 against 41.5    1.10               1.06
inv_4     ss_100C_1v60  10 fF  49.1 against 49.6    1.07               1.06
inv_4     ff_n40C_1v95  5 fF   29.9 against 30.7    1.33               0.97
inv_4     ff_n40C_1v95  10 fF  36.9 against 37.8    1.21               0.99
tgmux2_1  tt_025C_1v80  5 fF   160.1 against 194.3  1.46               0.84
tgmux2_1  tt_025C_1v80  10 fF  187.7 against 214.0  1.40               0.84
tgmux2_1  ss_100C_1v60  5 fF   237.9 against 283.1  1.56               0.84
tgmux2_1  ss_100C_1v60  10 fF  275.2 against 310.8  1.49               0.84
tgmux2_1  ff_n40C_1v95  5 fF   123.8 against 147.5  1.42               0.84
tgmux2_1  ff_n40C_1v95  10 fF  151.2 against 163.1  1.37               0.84
xor2_1    tt_025C_1v80  5 fF   201.2 against 135.4  3.66               1.75
xor2_1    tt_025C_1v80  10 fF  230.9 against 186.3  3.03               1.75
xor2_1    ss_100C_1v60  5 fF   309.0 against 190.6  3.66               1.71
xor2_1    ss_100C_1v60  10 fF  346.5 against 254.5  2.98               1.71
xor2_1    ff_n40C_1v95  5 fF   152.4 against 109.4  3.53               1.78
xor2_1    ff_n40C_1v95  10 fF  179.8 against 153.5  2.98               1.78
xnor2_1   tt_025C_1v80  5 fF   211.3 against 129.0  3.36               1.74
xnor2_1   tt_025C_1v80  10 fF  243.4 against 181.0  2.74               1.74
xnor2_1   ss_100C_1v60  5 fF   320.8 against 168.4  3.28               1.71
xnor2_1   ss_100C_1v60  10 fF  364.1 against 236.6  2.65               1.72
xnor2_1   ff_n40C_1v95  5 fF   156.2 against 108.7  3.38               1.77
xnor2_1   ff_n40C_1v95  10 fF  184.1 against 153.0  2.77               1.77
and2_1    tt_025C_1v80  5 fF   282.7 against 95.6   2.96               1.51
and2_1    tt_025C_1v80  10 fF  353.1 against 116.2  3.21               1.61
and2_1    ss_100C_1v60  5 fF   757.9 against 134.7  5.83               1.57
and2_1    ss_100C_1v60  10 fF  951.5 against 167.6  6.30               1.67
and2_1    ff_n40C_1v95  5 fF   153.9 against 77.2   1.99               1.52
and2_1    ff_n40C_1v95  10 fF  186.7 against 91.9   2.11               1.64
or2_1     tt_025C_1v80  5 fF   522.9 against 137.7  6.58               1.18
or2_1     tt_025C_1v80  10 fF  679.7 against 156.1  6.50               1.18
or2_1     ss_100C_1v60  5 fF   641.2 against 196.6  5.80               1.11
or2_1     ss_100C_1v60  10 fF  866.0 against 223.0  6.07               1.10
or2_1     ff_n40C_1v95  5 fF   399.4 against 106.1  6.32               1.26
or2_1     ff_n40C_1v95  10 fF  510.0 against 120.1  5.94               1.26
========  ============  =====  ===================  =================  ======

buf_2 meets every target, with 5 sites against hs's 5. tgmux2_1 meets its worst delay, its energy and its area (8 sites against 9), and misses the arc target on its data inputs' rising arcs (A0 to X rise with A1=1 S=0 is the largest). xor2_1 meets its area (8 sites against 8) and misses the other three targets. Its slowest arc, B to X fall with A=1, takes 201.2 ps where hs takes 55.0 ps. xnor2_1 does the same with 7 sites against 7, and its arc furthest over its bound is B to Y fall with A=0, 177.1 ps against hs's 52.8 ps at tt and 5 fF. inv_4 meets every target at tt and ss with 5 sites against 5, and misses its arc target at ff_n40C_1v95, where A to Y fall takes 1.33 times hs's at 5 fF (the inv_4 section). and2_1 meets its area (5 sites against 5) and misses the other three targets at every corner. or2_1 misses its area (6 sites against 5), its worst delay and its arc target at every corner, and meets its energy target at tt and ss but not at ff_n40C_1v95 (1.26 times hs's). The slowest arc of each is the write of its weak level, which the section below explains.

Why the transmission-gate cells miss
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``char/resize.tcl`` changes device widths or models in an extracted netlist and runs the result on the study's bench beside the hs cell. It keeps the netlist's wiring, scales each resized device's diffusion areas with its width and grows its perimeters, so the figures are estimates for a layout that would hold the new widths. Run without changes, it gives the study's figures for tgmux2_1 and buf_2 to the last digit. The figures below are from ``tclsh char/resize.tcl`` at commit 9635422, each the worst of both corners at 5 fF. The widths are nFET/pFET in um. "Inner" means the data inverters and the transmission gates, and in xor2_1 also ``b_p``'s and ``a_n``'s inverters.

================================================  ===========================  =====  =================  ======
candidate                                         options                      worst  largest arc ratio  energy
================================================  ===========================  =====  =================  ======
hs xor2_1 with nfet_01v8 for its lvt nFETs        ``xor2_1 -hs -model ...``    1.11   1.25               1.04
hs mux2_1 with nfet_01v8 for its lvt nFETs        ``tgmux2_1 -hs -model ...``  1.14   1.16               1.03
hs buf_2 with nfet_01v8 for its lvt nFETs         ``buf_2 -hs -model ...``     1.10   1.13               1.03
xor2_1, inner 0.74/1.12, output 1.0/1.17          ``xor2_1 -width ...``        1.31   3.08               2.36
tgmux2_1, inner 0.55/0.65 (the present band)      ``tgmux2_1 -width ...``      0.94   1.32               0.85
tgmux2_1, inner 0.64/0.78, output 0.74/1.12       ``tgmux2_1 -width ...``      0.85   1.23               0.96
tgmux2_1, inner 0.84/1.0, output 0.74/1.12        ``tgmux2_1 -width ...``      0.80   1.13               1.09
hs xnor2_1 with nfet_01v8 for its lvt nFETs       ``xnor2_1 -hs -model ...``   1.02   1.24               1.03
xnor2_1, B inverter's pFET 0.78                   ``xnor2_1 -width ...``       1.73   3.38               1.75
================================================  ===========================  =====  =================  ======

The two xnor2_1 rows are from commit 27f1059.

The first three rows are the hs cells themselves with the nFET that this library draws (``-model sky130_fd_pr__nfet_01v8_lvt=sky130_fd_pr__nfet_01v8``). On the standard-Vt nFET, hs's own xor2_1 is 1.07 to 1.11 times slower at its worst and 1.25 times slower on its fastest arc, so no xor2_1 of hs's circuit and sizes meets the worst-delay or the arc target with nfet_01v8. The library's xor2_1 is further behind, because B reaches X through ``b_n``, ``b_p``, a transmission gate and the output inverter, three gate stages where hs has one (B to X fall with A=1 is hs's A and B nFETs in series pulling X down). With every device at the full height of its row it still runs 1.28 times hs's worst delay at tt and 5 fF, and its energy grows to 2.36 times hs's. No ordering of the transmission gates avoids the third stage: ``pass`` must equal B when A is high, and a static stage inverts, so a buffered true copy of B takes two stages before the output inverter.

xnor2_1 misses for the same reason, with ``pass`` equal to B while A is low. hs's own xnor2_1 on the standard-Vt nFET already runs its falling B arc 1.24 times slower. The 7-site floorplan leaves the B inverter's pFET at 0.555 um, which makes B to Y rise with A=0 the slowest arc, but at xor2_1's 0.78 um the cell would still run 1.73 times hs's worst delay at ss and 5 fF (``-width B:b_n:p=0.78``).

tgmux2_1's rising data arcs need wider inner nFETs. Inner devices of 0.84/1.0 um bring the largest arc ratio to 1.13 at both corners with energy at 1.09 times hs's, and 0.64/0.78 um leaves it at 1.23. The floorplan of 8 sites cannot hold either. Each split transmission gate needs a poly contact below and above the select poly, which takes 1.495 um between the nFET and pFET rows, so the inner nFET and pFET together get 1.2 um. A split of 0.55/0.65 um gives 1.32. Inner devices of 0.84/1.0 um leave 0.86 um between the rows. One contact and a select poly that jogs between the two gates fit there once the pFETs are trimmed to 0.97 um, but the select then needs its own contact and a met1 link to the select inverter. Counted at the contacted pitches, that plan needs about 4.45 um, more than the 4.32 um of 9 sites that the area goal allows.

The library therefore keeps tgmux2_1, xor2_1 and xnor2_1 as drawn, and ``signoff/pending`` holds their unmet goals with these reasons.

Why the GDI cells miss
~~~~~~~~~~~~~~~~~~~~~~

Both GDI cells miss their worst-delay and arc targets on the write of their weak level. At ss_100C_1v60 and 5 fF, and2_1's B to X fall with A=1 takes 757.9 ps where hs's takes 129.9 ps, and or2_1's B to X rise with A=0 takes 641.2 ps where hs's takes 110.6 ps. hs builds both cells as a static NAND or NOR gate and an inverter, so neither has a weak level. The weak level approaches its rail less a threshold ever more slowly, and X follows it only through the output inverter's skew and then the keeper (the section on and2_1 and or2_1). The other arcs of and2_1 run 1.30 to 1.53 times hs's, and those of or2_1 1.07 to 1.51 times.

Part of the gap is the nFET. With ``tclsh char/resize.tcl and2_1 -hs -model sky130_fd_pr__nfet_01v8_lvt=sky130_fd_pr__nfet_01v8`` at commit a30c5d0, hs's own and2_1 on the standard-Vt nFET runs 1.08 to 1.15 times hs's worst delay and its largest arc ratio is 1.11 to 1.16, and or2_1 does the same with 1.10 to 1.11 and 1.10 to 1.13. So no cell of hs's circuit and sizes meets the worst-delay target on nfet_01v8, and the GDI cells are further behind by the weak write. and2_1 spends 1.51 to 1.67 times hs's energy, mostly in the output inverter while ``pass`` sits between the rails, and or2_1 1.10 to 1.26 times.

The library keeps both cells as drawn, because the weak write is the circuit that the plan names, and ``signoff/pending`` holds their unmet goals with these reasons.

Goals against hs
~~~~~~~~~~~~~~~~

``benches/arcs.tcl`` writes ``benches/arcs_CELL.sp`` for buf_2, inv_4, tgmux2_1, xor2_1, xnor2_1, and2_1 and or2_1 from ``cells/cells.tcl``. The deck steps the inputs through every arc and side state of the cell with the study's edge (50 ps from 20% to 80%), drives one copy of the cell into 5 fF and one into 10 fF, each from its own supply, and prints the slowest arc at each load (``worst_5f_ps``, ``worst_10f_ps``) and the energy per transition averaged over every arc (``energy_5f_fj``, ``energy_10f_fj``). An arc's energy is the supply's charge over its 2 ns step times VDD, less the leakage that the supply draws over the step's last 0.5 ns, and less the load's C·VDD² where the output rises, as in the study. For every cell but buf_2 it also prints the arc that the study found furthest over its bound (``held_5f_ps``, ``held_10f_ps``).

========  ================================
cell      held arc
========  ================================
tgmux2_1  A0 to X rise with A1=1 S=0
xor2_1    B to X fall with A=1
xnor2_1   B to Y fall with A=0
inv_4     A to Y fall
and2_1    B to X fall with A=1
or2_1     B to X rise with A=0
========  ================================


``signoff/pusheet.toml`` has one stretch row for each figure and corner, because hs's figures differ from corner to corner, and a ``[[goal]]`` on each row's figure bounds it. A worst-delay goal is hs's worst delay at that corner and load, an arc goal is 1.2 times hs's same arc, and an energy goal is 1.2 times hs's energy, all from ``make compare-cells``, at commit 11cf3e5 for buf_2, tgmux2_1 and xor2_1, at commit 27f1059 for inv_4 and xnor2_1, at commit f2c8763 for every other row of ff_n40C_1v95, and at commit 8e08028 for every row of and2_1 and or2_1. A change that slows a cell past hs, or makes it spend more, fails ``goals``. Every goal of buf_2 passes, and so do inv_4's but its held-arc goals at ff_n40C_1v95, and tgmux2_1's worst-delay and energy goals. or2_1 meets its energy goals at tt and ss. xor2_1's, xnor2_1's and and2_1's goals, or2_1's worst-delay and held-arc goals and its energy goals at ff_n40C_1v95, tgmux2_1's held-arc goals and inv_4's held-arc goals at ff_n40C_1v95 fail and stand in ``signoff/pending`` (``pusheet:goals:spec.xor2_1_*``, ``pusheet:goals:spec.xnor2_1_*``, ``pusheet:goals:spec.and2_1_*``, ``pusheet:goals:spec.or2_1_worst_*``, ``pusheet:goals:spec.or2_1_held_*``, ``pusheet:goals:spec.or2_1_energy_*_ff``, ``pusheet:goals:spec.tgmux2_1_held_*`` and ``pusheet:goals:spec.inv_4_held_*_ff``).

Run on the extracted netlists with ``tclsh scripts/sim.tcl -corner CORNER -netlist build/extracted/CELL.spice benches/arcs_CELL.sp``, the decks give every arc delay of the study's report to 0.1 ps and every energy to 0.01 fJ at every corner. ``tests/arcs.test`` checks the deck's pick of the slowest and the held arc on a stand-in xor2_1 whose output follows A after 100 ps and B after 200 ps, checks that a stand-in drawing nothing from its supply gives minus half the load's C·VDD² as its mean energy, and compares buf_2's deck with the characteriser's own arc deck at the same edge and loads, within 0.5 ps and 1%.

conb_1
------

HI = 1 and LO = 0, driven through transistors so that no gate of a block is tied straight to a rail. A pFET (0.78 um) from VPWR drives HI, and an nFET (0.42 um) from VGND drives LO. Each transistor's gate is held by the other's output: LO turns the pFET on and HI turns the nFET on, so the pair settles in that one state. The gate is split between the two transistors, and HI and LO reach the opposite halves as two li1 shapes that do not cross. The cell is 3 sites wide.

``benches/conb_1.sp`` takes the output resistance of each output from two DC operating points, 10 uA apart: a current drawn from HI, then a current pushed into LO. Two spec rows of the project's own, ``conb_1_hi_resistance`` and ``conb_1_lo_resistance``, hold each to 10 kohm, which a transistor that is off or missing would exceed by orders of magnitude. These figures are from ``signoff sim signoff/pusheet.toml conb_1`` on the extracted netlist, and for ff_n40C_1v95 from ``signoff run signoff/pusheet.toml`` at commit f2c8763.

============  ============  ===========
corner        HI (kohm)     LO (kohm)
============  ============  ===========
tt_025C_1v80  4.80          2.33
ss_100C_1v60  6.30          4.02
ff_n40C_1v95  3.93          1.57
============  ============  ===========

dfxtp_1
-------

Q takes the level of D at the rising edge of CLK. dfxtp_1 is a master-slave flip-flop of 24 transistors in 17 sites (8.16 um), the area of sky130_fd_sc_hs__dfxtp_1 and its area goal. CLK drives one inverter, whose output ``clk_n`` drives a second inverter for ``clk_p``, so the clock pin sees two gates. D drives one inverter, whose output ``d_n`` feeds the master's transmission gate. Every input therefore drives gates only.

The master's transmission gate writes ``d_n`` into the storage node ``master`` while CLK is low. The master inverter drives ``master_n``, and a clocked inverter from ``master_n`` back to ``master`` holds the level while CLK is high and is off while the master is written. The slave's transmission gate writes ``master_n`` into ``slave`` while CLK is high, the slave inverter drives ``slave_n``, and a second clocked inverter holds ``slave`` while CLK is low. Q comes from a static inverter on ``slave_n``, so no load reaches a storage node. No write ever fights a feedback device that is on.

==========  =====  ==========================================  =====================  ==========
device      type   drain, gate, source                         stage                  W (um)
==========  =====  ==========================================  =====================  ==========
M1, M2      n, p   clk_n, CLK, rail                            CLK inverter           0.98, 1.12
M3, M4      n, p   clk_p, clk_n, rail                          clk_p inverter         0.74, 1.12
M5, M6      n, p   d_n, D, rail                                D inverter             0.42, 0.78
M7, M8      n, p   master, clk_n (n) and clk_p (p), d_n        master gate            0.42, 0.78
M9, M10     n, p   master_n, master, rail                      master inverter        0.55, 0.78
M11, M13    n, p   master, clk_p (n) and clk_n (p), stack      master hold, clock     0.42, 0.42
M12, M14    n, p   stack, master_n, rail                       master hold, data      0.42, 0.42
M15, M16    n, p   slave, clk_p (n) and clk_n (p), master_n    slave gate             0.42, 0.78
M17, M18    n, p   slave_n, slave, rail                        slave inverter         1.00, 0.78
M19, M21    n, p   slave, clk_n (n) and clk_p (p), stack       slave hold, clock      0.42, 0.42
M20, M22    n, p   stack, slave_n, rail                        slave hold, data       0.42, 0.42
M23, M24    n, p   Q, slave_n, rail                            output inverter        0.74, 1.12
==========  =====  ==========================================  =====================  ==========

Sizing of dfxtp_1
~~~~~~~~~~~~~~~~~

CLK to Q runs through the CLK inverter, the slave's transmission gate, the slave inverter and the output inverter. The nFETs of the first and third of these are the widest that their rows allow (0.98 um under a 1.12 um pFET with the gate contact between them, and 1.00 um under the nwell's edge), because those nFETs pull ``clk_n`` and ``slave_n`` down on the way to a rising Q. The clocked inverters are at the least width, so they load ``clk_n`` and ``clk_p`` as little as possible, and they never fight a write. The transmission gates and the master's stages are 0.42 um nFETs and 0.78 um pFETs, because their split gates take two poly contacts between the rows, as in tgmux2_1. The output inverter is inv_1's.

Floorplan of dfxtp_1
~~~~~~~~~~~~~~~~~~~~

``cells/dfxtp_1/layout.tcl`` draws the cell. Two diffusion chains run from left to right. The first holds, gate by gate, the clk_p inverter, the D inverter, the master's transmission gate and clock gate, the master's hold gate, the master inverter, the slave's transmission gate and clock gate, the slave's hold gate and the slave inverter. The nets between them are shared drains: ``d_n``, ``master``, ``master_n``, ``slave`` and ``slave_n``, each on a vertical li1 strap, and the two stack nodes, which have no contact. The second chain holds the output inverter and the CLK inverter, which share a rail contact, with Q on a strap at its left end and ``clk_n`` at its right.

Each pair of transmission gate and clock gate crosses its gate nets as in tgmux2_1. The upper half of the transmission gate and the lower half of the clock gate are one poly bar between the rows (``clk_p`` in the master, ``clk_n`` in the slave), and the other two halves are contacted on their own. The rail contacts between the full-height gates have one cut in each row, so li1 can pass between the rows beside them. Pin D rises over the gap beside the clk_p inverter's rail contact, and CLK beside the output inverter's.

Four nets cross the cell on met1, each on a horizontal track.

==========  =====  =========================================================================
net         track  between
==========  =====  =========================================================================
master_n    2      the master inverter's drain and the master's hold gate
slave_n     2      the slave inverter's drain, the slave's hold gate and the output inverter
clk_p       3      the clk_p inverter's drain, the master's poly bar and both slave clock halves
clk_n       4      the CLK inverter's drain, the clk_p inverter's gate, both master clock
                   halves and the slave's poly bar
master      5      the master's strap and the master inverter's gate
slave       5      the slave's strap and the slave inverter's gate
==========  =====  =========================================================================

CLK has 4 reachable met1 track crossings (tracks 2, 3, 5 and 6), D has 3 (tracks 2, 5 and 6) and Q has 5 (tracks 1, 3, 5, 6 and 7). These counts are from the access check of ``bin/pusheet check libraries/pusheet.tcl`` at commit 2453852. The cell passes drc, abutment, lvs, pex, lef and original in ``signoff run signoff/pusheet.toml``.

Swing of dfxtp_1
~~~~~~~~~~~~~~~~

The pass nodes of dfxtp_1 are its storage nodes ``master`` and ``slave``. ``benches/swing_dfxtp_1.sp`` steps CLK and D one at a time through every move between their four levels, twice round, so that each node is written high from low and low from high, and it tracks the stored level from the first rising edge on. A node that reads the stored level is not judged before that edge. ``cells/cells.tcl`` gives ``master`` as ``(!CLK&!D) | (CLK&!IQ)`` and ``slave`` as ``IQ``, where IQ is the stored level.

These figures are from ``signoff run signoff/pusheet.toml`` on the extracted netlist at commit feb3e09 (``build/signoff/pusheet/spec/values.csv``).

============  ========  ==========
corner        high      low
============  ========  ==========
tt_025C_1v80  0.999999  8.5e-06
ss_100C_1v60  0.999998  2.1e-05
ff_n40C_1v95  0.999997  1.3e-06
============  ========  ==========

The transmission gates pass full rails, so both storage nodes meet the stretch rows at every corner.

Against sky130_fd_sc_hs
~~~~~~~~~~~~~~~~~~~~~~~

``benches/arcs_dfxtp_1.sp``, written by ``benches/arcs.tcl``, runs the study's edge of 50 ps from 20% to 80% on two copies of the cell, at 5 and 10 fF. It prints the slower of CLK to Q rise and fall at each load, setup plus CLK to Q at each load (the D to Q time that a path sees, for the slower edge of D), setup, hold, the energy per clock edge at 5 fF with D still and with D toggling, and the capacitance of CLK and D. Setup and hold are found as the characteriser finds them, where CLK to Q has grown by 10%, by 11 steps of bisection. The energy is the supply's charge over two clock periods of 5 ns, less leakage and less the load's C·VDD² where the supply charges it, over four edges. ``make compare-cells`` runs the same deck on sky130_fd_sc_hs__dfxtp_1.

These figures are from ``make compare-cells`` at commit 619d97b (``reports/compare_hs.txt``). Times are in ps and energies in fJ.

============  ==========================  ===================  =====
corner        figure                      dfxtp_1 against hs   ratio
============  ==========================  ===================  =====
tt_025C_1v80  CLK to Q, 5 fF              257.2 against 214.0  1.20
tt_025C_1v80  CLK to Q, 10 fF             275.6 against 229.6  1.20
tt_025C_1v80  setup plus CLK to Q, 5 fF   336.1 against 325.7  1.03
tt_025C_1v80  setup plus CLK to Q, 10 fF  353.8 against 340.9  1.04
tt_025C_1v80  energy, D still             31.2 against 29.3    1.06
tt_025C_1v80  energy, D toggling          49.4 against 45.3    1.09
ss_100C_1v60  CLK to Q, 5 fF              384.9 against 316.8  1.21
ss_100C_1v60  CLK to Q, 10 fF             411.9 against 339.2  1.21
ss_100C_1v60  setup plus CLK to Q, 5 fF   506.8 against 507.8  1.00
ss_100C_1v60  setup plus CLK to Q, 10 fF  532.2 against 529.1  1.01
ss_100C_1v60  energy, D still             25.2 against 23.6    1.07
ss_100C_1v60  energy, D toggling          40.0 against 36.5    1.10
ff_n40C_1v95  CLK to Q, 5 fF              190.2 against 161.4  1.18
ff_n40C_1v95  CLK to Q, 10 fF             203.9 against 173.4  1.18
ff_n40C_1v95  setup plus CLK to Q, 5 fF   246.0 against 238.4  1.03
ff_n40C_1v95  setup plus CLK to Q, 10 fF  259.4 against 250.4  1.04
ff_n40C_1v95  energy, D still             35.8 against 34.0    1.05
ff_n40C_1v95  energy, D toggling          56.6 against 52.4    1.08
============  ==========================  ===================  =====

The targets are those of the issue that added the cell: CLK to Q and setup plus CLK to Q no slower than hs's at each corner and load, and energy per clock edge at most 1.2 times hs's. ``signoff/pusheet.toml`` holds each figure in a stretch row for each corner, and a ``[[goal]]`` on each row bounds it. The energy goals pass. The CLK to Q goals fail at every corner and load, and the setup plus CLK to Q goals fail at tt and ff and at ss with 10 fF. Both stand in ``signoff/pending`` (``pusheet:goals:spec.dfxtp_1_clk_q_*`` and ``pusheet:goals:spec.dfxtp_1_setup_clk_q_*``).

Why dfxtp_1 misses
~~~~~~~~~~~~~~~~~~

hs draws the same circuit with the same stages, and its extracted wiring capacitance on ``clk_n`` and ``clk_p`` is about the same as dfxtp_1's (3.3 fF on the CLK inverter's output in both). hs draws every nFET as sky130_fd_pr__nfet_01v8_lvt, and the template draws nfet_01v8. Every stage of CLK to Q pulls one node down through an nFET. With nfet_01v8_lvt in place of nfet_01v8 in dfxtp_1's own extracted netlist, CLK to Q at tt and 5 fF falls from 257.2 to 224.6 ps against hs's 214.0 ps, and setup plus CLK to Q from 336.1 to 291.8 ps against hs's 325.7 ps. At ss these are 335.5 and 438.2 ps against 316.8 and 507.8 ps. These figures are from ``tclsh scripts/sim.tcl`` on ``benches/arcs_dfxtp_1.sp`` with the extracted netlist edited by sed at commit e02e962, which is an estimate, not a drawn cell. The nFETs that CLK to Q passes through are already the widest that their rows hold, so dfxtp_1 keeps its drawing.
