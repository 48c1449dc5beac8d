Cells
=====

The library's logic cells keep three circuit rules. Every input pin drives transistor gates only, so a pin's capacitance does not depend on the state of the cell. Every output is driven by a static CMOS stage from the rails. Every internal pass node settles within 10% of each rail at both corners after extraction, which the swing benches show.

inv_1 is a single static CMOS inverter, and buf_2 and conb_1 are described at the end. The two transmission-gate cells below each have twelve transistors: three input inverters, two transmission gates that share the pass node ``pass``, and an output inverter.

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

Sizing of the transmission-gate cells
-------------------------------------

All gates are 0.15 um long. The output inverter has an nFET of 0.60 um and a pFET of 0.98 um. Every other device has an nFET of 0.42 um and a pFET of 0.78 um. The reasons are these.

- The output stage sets the cell's drive. Its pFET is 1.6 times its nFET, which balances the delay of a rising and a falling output through the whole cell rather than the output slews alone, because the inner path is slower to pull ``pass`` up than down.
- Each transmission gate has both devices, so ``pass`` reaches both rails and the swing does not depend on the device widths.
- The inner pFETs cannot be wider than 0.78 um. The split gates of the transmission gates and of the second data inverter need a poly contact below and above the select poly between the diffusions, and a poly contact must stay 0.19 um from N diffusion (licon.14) and 0.235 um from P diffusion (licon.9 with psdm.5a).
- The output inverter's diffusions are as tall as the two poly contacts stacked between them allow, its own gate contact and the first data inverter's, by the same rules.

The balance is held by two spec rows of the project's own, ``tgmux2_1_delay_balance`` and ``xor2_1_delay_balance``: the slower of the rise and fall delays over the faster, with a 5 fF load and a 0.1 ns input edge, must not exceed 1.2 at either corner. The benches are ``benches/delay_tgmux2_1.sp`` (A0 to X with S low) and ``benches/delay_xor2_1.sp`` (B to X with A low). These figures are from ``signoff sim signoff/pusheet.toml delay_tgmux2_1`` and ``delay_xor2_1`` on the extracted netlists.

========  ============  ==========  ==========  =======
cell      corner        rise (ps)   fall (ps)   balance
========  ============  ==========  ==========  =======
tgmux2_1  tt_025C_1v80  146.3       159.4       1.090
tgmux2_1  ss_100C_1v60  226.5       233.1       1.029
xor2_1    tt_025C_1v80  169.5       192.0       1.133
xor2_1    ss_100C_1v60  265.3       277.4       1.046
========  ============  ==========  ==========  =======

Floorplan of the transmission-gate cells
----------------------------------------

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

Swing
-----

The only pass node of each cell is ``pass``. ``benches/swing_tgmux2_1.sp`` and ``benches/swing_xor2_1.sp`` step the inputs through every ordered pair of distinct input vectors, so each level of ``pass`` is written from the opposite one, and print the lowest settled high level and the highest settled low level as a share of VDD. ``benches/swing.tcl`` writes both decks from ``cells/cells.tcl``.

These figures are from ``signoff run signoff/pusheet.toml`` on the extracted netlists. Both cells pass full rails through their transmission gates, so they also meet the stretch rows.

========  ============  ========  ==========
cell      corner        high      low
========  ============  ========  ==========
tgmux2_1  tt_025C_1v80  0.999999  7.1e-07
tgmux2_1  ss_100C_1v60  0.99999   9.2e-06
xor2_1    tt_025C_1v80  0.999999  7.1e-07
xor2_1    ss_100C_1v60  0.99999   9.2e-06
========  ============  ========  ==========

The bench reads a level as settled when it moved less than 0.2% of VDD over the last 1 ns of its 5 ns step. A level that has not settled, or a missing node, leaves the figures unprinted, so the spec row fails. The tests in ``tests/swing.test`` check the pick of the lowest high and the highest low on stand-in netlists, the settle limit from both sides, a missing node, and one vector of each cell against a DC operating point of the same netlist.

buf_2
-----

X = A. A small input inverter (nFET 0.42 um, pFET 0.78 um) drives an output inverter of two fingers, each with an nFET of 0.74 um and a pFET of 1.12 um as in inv_1, so the output stage is twice inv_1 and the input stage loads A with about a third of inv_1's input. The cell is 5 sites wide. The diffusion steps up from the input inverter's widths to the output's between the two stages, and the two output gates are joined by poly under the X strap.

conb_1
------

HI = 1 and LO = 0, driven through transistors so that no gate of a block is tied straight to a rail. A pFET (0.78 um) from VPWR drives HI, and an nFET (0.42 um) from VGND drives LO. Each transistor's gate is held by the other's output: LO turns the pFET on and HI turns the nFET on, so the pair settles in that one state. The gate is split between the two transistors, and HI and LO reach the opposite halves as two li1 shapes that do not cross. The cell is 3 sites wide.

``benches/conb_1.sp`` takes the output resistance of each output from two DC operating points, 10 uA apart: a current drawn from HI, then a current pushed into LO. Two spec rows of the project's own, ``conb_1_hi_resistance`` and ``conb_1_lo_resistance``, hold each to 10 kohm, which a transistor that is off or missing would exceed by orders of magnitude. These figures are from ``signoff sim signoff/pusheet.toml conb_1`` on the extracted netlist.

============  ============  ===========
corner        HI (kohm)     LO (kohm)
============  ============  ===========
tt_025C_1v80  4.80          2.33
ss_100C_1v60  6.30          4.02
============  ============  ===========
