Comparison with sky130_fd_sc_hs
===============================

The library is built in the style of the PDK's high-speed library, sky130_fd_sc_hs, so it is compared with that library twice. Each row cell with logic is put beside its hs counterpart on one bench, and the routed SECDED decoder is put beside the same RTL routed on the stock ORFS sky130hs platform. The comparison is a study and not a gate, so neither ``make test`` nor CI runs it.

You run both halves with ``make compare``, which runs ``make compare-cells`` and then ``make compare-block``. Both halves write ``reports/compare_hs.txt``, the cell study first and the block study after it, and each half begins with a line that names its command and commit. Each half keeps the other's part of the file when it rewrites its own, so you can also run one half alone.

Cell study
----------

Each pair is simulated from the netlists that ``signoff extract`` writes from the two layouts, with C-only parasitics, the PDK's ``libs.tech/combined/sky130.lib.spice`` and the corners of the specification. The hs layouts are read from the ORFS sky130hs platform in ``$FLOW_HOME``, and nothing of them is copied into the repository.

========  ===================  ==============
cell      hs counterpart       hs sites
========  ===================  ==============
inv_1     inv_1                3
tgmux2_1  mux2_1               9
xor2_1    xor2_1               8
buf_2     buf_2                5
conb_1    conb_1               3
inv_4     inv_4                5
xnor2_1   xnor2_1              7
and2_1    and2_1               5
or2_1     or2_1                5
dfxtp_1   dfxtp_1              17
========  ===================  ==============

You run it with ``make compare-cells``. It takes about 45 s on 3 workers (``tclsh char/compare.tcl -jobs 3``, its last step) and writes ``reports/compare_hs.txt``, whose first line names the command and the commit. The target runs these steps.

1. ``scripts/hs_extract.tcl`` extracts each hs cell from the platform's GDS in Magic, devices only, into ``build/compare/magic/``.
2. ``tclsh char/compare.tcl -schematics`` writes each hs schematic from that extraction into ``build/compare/schematic/``.
3. ``signoff extract signoff/compare_hs.toml`` matches each hs layout to its schematic and writes ``build/extracted/sky130_fd_sc_hs__CELL.spice``, beside the library's own netlists.
4. ``tclsh char/compare.tcl`` simulates every arc of both cells of every pair at every corner and writes the report.

The simulation uses the characteriser's arc deck, side states and pool (``char/characterise.tcl``): one ngspice process for each arc, side state and corner, each with one thread in its own folder under ``build/compare/runs/``, and one process for each core (``-jobs N`` sets another count). Nothing is random, so a rerun gives the same report.

The hs schematics
~~~~~~~~~~~~~~~~~

``signoff extract`` matches a layout to its schematic before it writes a netlist, and the PDK here ships no SPICE of sky130_fd_sc_hs. Each hs schematic is therefore derived from the reference's layout, from a plain Magic extraction of the hs GDS, and never from the project's cells. The schematic keeps each device's kind, nodes, w, l and m, and drops Magic's diffusion areas and perimeters. Its ports are put in the order of the project's counterpart (``cells/cells.tcl``), so one testbench line fits both cells. Magic marks its own net names with a trailing ``#``, which is dropped. In these cells hs draws every nFET as sky130_fd_pr__nfet_01v8_lvt and every pFET as sky130_fd_pr__pfet_01v8, and the schematics keep those kinds.

``signoff/compare_hs.toml`` names the ten hs cells, the platform's GDS as their layout and these schematics. Only ``signoff extract`` reads it. It is never given to ``signoff run``, so it is not part of the library's sign-off and does not change the verdict of ``signoff/pusheet.toml``. A schematic that does not match its layout stops the extraction (a pFET written 1.0 um wide for the 1.12 um that inv_1 draws was refused). The study then checks that each extracted netlist holds the same devices as its schematic. These are the counts from the run below.

========================  =============  =========  ==============
hs cell                   nfet_01v8_lvt  pfet_01v8  res_generic_po
========================  =============  =========  ==============
sky130_fd_sc_hs__inv_1    1              1
sky130_fd_sc_hs__mux2_1   6              6
sky130_fd_sc_hs__xor2_1   5              5
sky130_fd_sc_hs__buf_2    3              3
sky130_fd_sc_hs__conb_1                             2
sky130_fd_sc_hs__inv_4    4              4
sky130_fd_sc_hs__xnor2_1  5              5
sky130_fd_sc_hs__and2_1   3              3
sky130_fd_sc_hs__or2_1    3              3
sky130_fd_sc_hs__dfxtp_1  12             12
========================  =============  =========  ==============

hs conb_1 ties HI and LO to the rails through two poly resistors.

Bench and figures
~~~~~~~~~~~~~~~~~

=====================  ==========================================================================
item                   value
=====================  ==========================================================================
input                  one straight ramp of 50 ps from 20% to 80% of VDD, rising then falling
loads                  5 fF and 10 fF
delay                  from 50% of the input to 50% of the output
arcs                   every input under every side state that makes the output depend on it
energy                 supply charge times VDD, less leakage and less the load's C·VDD² where
                       the supply charges the load
input capacitance      charge of the input source over one edge divided by VDD, at 5 fF
corners                tt_025C_1v80, ss_100C_1v60 and ff_n40C_1v95, each for both libraries
=====================  ==========================================================================

hs has no Liberty at ss_100C_1v60 or ff_n40C_1v95 on this machine, but its extracted netlist simulates there like the project's. The report gives these figures for every corner and load.

- The delay of every arc, rise and fall, for both cells, and its ratio.
- The worst delay of each cell, the greatest over all arcs, side states and edges, and the ratio of the two.
- The largest arc ratio, which is the arc, side state and edge of the project's cell with the greatest delay against the same arc of the hs cell.
- The energy per transition, the mean over every arc, side state and output edge, and its ratio.
- Each input's capacitance, the mean over its side states and both edges, beside the hs Liberty's pin capacitance at tt.
- Each cell's area, from the template for the project's cells and from the LEF ``SIZE`` for the hs cells.

conb_1 has no input, so only its area is compared.

Results
~~~~~~~

These figures are from ``make compare-cells`` at commit 27f1059, with buf_2 resized and with inv_4 and xnor2_1 drawn, the rows of ff_n40C_1v95 at commit f2c8763, and the rows of and2_1 and or2_1 at commit 8e08028, where the study was run as ``tclsh char/compare.tcl -jobs 3`` after ``make`` had built the hs netlists. The rows of the other cells are the same as at commit 9259ee7. At commit f2c8763 the rows of tt and ss agree with these within 0.1 ps and 0.01 in each ratio. Delays are in ps.

============  =====  ========  ====  ===================  =====  ======================================================  ======
corner        load   cell      area  worst delay          ratio  largest arc ratio                                       energy
============  =====  ========  ====  ===================  =====  ======================================================  ======
tt_025C_1v80  5 fF   inv_1     1.00  56.7 against 56.5    1.00   A to Y fall, 1.18 (41.0 against 34.6)                   1.00
tt_025C_1v80  5 fF   tgmux2_1  0.89  160.1 against 194.3  0.82   A0 to X rise with A1=1 S=0, 1.46 (142.8 against 97.9)   0.84
tt_025C_1v80  5 fF   xor2_1    1.00  201.2 against 135.4  1.49   B to X fall with A=1, 3.66 (201.2 against 55.0)         1.75
tt_025C_1v80  5 fF   buf_2     1.00  88.4 against 88.9    0.99   A to X rise, 1.00 (72.1 against 72.2)                   1.10
tt_025C_1v80  5 fF   inv_4     1.00  34.3 against 34.6    0.99   A to Y fall, 1.20 (22.6 against 18.9)                   1.03
tt_025C_1v80  5 fF   xnor2_1   1.00  211.3 against 129.0  1.64   B to Y fall with A=0, 3.36 (177.1 against 52.8)         1.74
tt_025C_1v80  5 fF   and2_1    1.00  282.7 against 95.6   2.96   B to X fall with A=1, 2.96 (282.7 against 95.6)         1.51
tt_025C_1v80  5 fF   or2_1     1.20  522.9 against 137.7  3.80   B to X rise with A=0, 6.58 (522.9 against 79.5)         1.18
tt_025C_1v80  10 fF  inv_1     1.00  81.6 against 81.3    1.00   A to Y fall, 1.16 (55.1 against 47.5)                   1.01
tt_025C_1v80  10 fF  tgmux2_1  0.89  187.7 against 214.0  0.88   A0 to X rise with A1=1 S=0, 1.40 (173.0 against 123.8)  0.84
tt_025C_1v80  10 fF  xor2_1    1.00  230.9 against 186.3  1.24   B to X fall with A=1, 3.03 (226.7 against 74.8)         1.75
tt_025C_1v80  10 fF  buf_2     1.00  97.4 against 98.8    0.99   A to X rise, 1.00 (85.0 against 85.3)                   1.10
tt_025C_1v80  10 fF  inv_4     1.00  41.5 against 42.0    0.99   A to Y fall, 1.13 (27.8 against 24.5)                   1.04
tt_025C_1v80  10 fF  xnor2_1   1.00  243.4 against 181.0  1.34   B to Y fall with A=0, 2.74 (198.8 against 72.4)         1.74
tt_025C_1v80  10 fF  and2_1    1.00  353.1 against 116.2  3.04   B to X fall with A=1, 3.21 (353.1 against 110.2)        1.61
tt_025C_1v80  10 fF  or2_1     1.20  679.7 against 156.1  4.35   B to X rise with A=0, 6.50 (679.7 against 104.6)        1.18
ss_100C_1v60  5 fF   inv_1     1.00  69.1 against 68.8    1.00   A to Y fall, 1.15 (55.1 against 47.9)                   1.01
ss_100C_1v60  5 fF   tgmux2_1  0.89  237.9 against 283.1  0.84   A0 to X rise with A1=1 S=0, 1.56 (222.5 against 142.9)  0.84
ss_100C_1v60  5 fF   xor2_1    1.00  309.0 against 190.6  1.62   B to X fall with A=1, 3.66 (309.0 against 84.4)         1.71
ss_100C_1v60  5 fF   buf_2     1.00  118.7 against 119.6  0.99   A to X fall, 0.99 (118.7 against 119.6)                 1.11
ss_100C_1v60  5 fF   inv_4     1.00  41.3 against 41.5    1.00   A to Y fall, 1.10 (32.7 against 29.7)                   1.06
ss_100C_1v60  5 fF   xnor2_1   1.00  320.8 against 168.4  1.90   B to Y fall with A=0, 3.28 (270.2 against 82.3)         1.71
ss_100C_1v60  5 fF   and2_1    1.00  757.9 against 134.7  5.63   B to X fall with A=1, 5.83 (757.9 against 129.9)        1.57
ss_100C_1v60  5 fF   or2_1     1.20  641.2 against 196.6  3.26   B to X rise with A=0, 5.80 (641.2 against 110.6)        1.11
ss_100C_1v60  10 fF  inv_1     1.00  101.0 against 100.7  1.00   A to Y fall, 1.16 (76.5 against 66.0)                   1.01
ss_100C_1v60  10 fF  tgmux2_1  0.89  275.2 against 310.8  0.89   A0 to X rise with A1=1 S=0, 1.49 (263.4 against 177.1)  0.84
ss_100C_1v60  10 fF  xor2_1    1.00  346.5 against 254.5  1.36   B to X fall with A=1, 2.98 (346.5 against 116.5)        1.71
ss_100C_1v60  10 fF  buf_2     1.00  131.5 against 133.5  0.98   A to X fall, 0.98 (131.5 against 133.5)                 1.11
ss_100C_1v60  10 fF  inv_4     1.00  49.1 against 49.6    0.99   A to Y fall, 1.07 (38.6 against 36.1)                   1.06
ss_100C_1v60  10 fF  xnor2_1   1.00  364.1 against 236.6  1.54   B to Y fall with A=0, 2.65 (301.9 against 114.0)        1.72
ss_100C_1v60  10 fF  and2_1    1.00  951.5 against 167.6  5.68   B to X fall with A=1, 6.30 (951.5 against 151.0)        1.67
ss_100C_1v60  10 fF  or2_1     1.20  866.0 against 223.0  3.88   B to X rise with A=0, 6.07 (866.0 against 142.7)        1.10
ff_n40C_1v95  5 fF   inv_1     1.00  50.7 against 50.9    1.00   A to Y fall, 1.22 (30.7 against 25.1)                   0.97
ff_n40C_1v95  5 fF   tgmux2_1  0.89  123.8 against 147.5  0.84   A0 to X rise with A1=1 S=0, 1.42 (106.7 against 75.4)   0.84
ff_n40C_1v95  5 fF   xor2_1    1.00  152.4 against 109.4  1.39   B to X fall with A=1, 3.53 (141.4 against 40.1)         1.78
ff_n40C_1v95  5 fF   buf_2     1.00  72.9 against 74.3    0.98   A to X rise, 1.01 (57.4 against 56.7)                   1.08
ff_n40C_1v95  5 fF   inv_4     1.00  29.9 against 30.7    0.97   A to Y fall, 1.33 (14.9 against 11.1)                   0.97
ff_n40C_1v95  5 fF   xnor2_1   1.00  156.2 against 108.7  1.44   B to Y fall with A=0, 3.38 (125.5 against 37.1)         1.77
ff_n40C_1v95  5 fF   and2_1    1.00  153.9 against 77.2   1.99   B to X fall with A=1, 1.99 (153.9 against 77.2)         1.52
ff_n40C_1v95  5 fF   or2_1     1.20  399.4 against 106.1  3.77   B to X rise with A=0, 6.32 (399.4 against 63.2)         1.26
ff_n40C_1v95  10 fF  inv_1     1.00  73.0 against 73.0    1.00   A to Y fall, 1.16 (42.3 against 36.5)                   0.99
ff_n40C_1v95  10 fF  tgmux2_1  0.89  151.2 against 163.1  0.93   A0 to X rise with A1=1 S=0, 1.37 (134.1 against 98.2)   0.84
ff_n40C_1v95  10 fF  xor2_1    1.00  179.8 against 153.5  1.17   B to X fall with A=1, 2.98 (160.0 against 53.7)         1.78
ff_n40C_1v95  10 fF  buf_2     1.00  80.0 against 82.2    0.97   A to X rise, 1.01 (68.8 against 68.2)                   1.09
ff_n40C_1v95  10 fF  inv_4     1.00  36.9 against 37.8    0.98   A to Y fall, 1.21 (19.6 against 16.2)                   0.99
ff_n40C_1v95  10 fF  xnor2_1   1.00  184.1 against 153.0  1.20   B to Y fall with A=0, 2.77 (141.7 against 51.1)         1.77
ff_n40C_1v95  10 fF  and2_1    1.00  186.7 against 91.9   2.03   B to X fall with A=1, 2.11 (186.7 against 88.4)         1.64
ff_n40C_1v95  10 fF  or2_1     1.20  510.0 against 120.1  4.25   B to X rise with A=0, 5.94 (510.0 against 85.9)         1.26
============  =====  ========  ====  ===================  =====  ======================================================  ======

The area and energy columns are ratios to hs. At tt and 10 fF, tgmux2_1's A0 and A1 rising arcs lie between 1.34 and 1.40 times hs's, against hs delays of 123.8 to 128.0 ps. tgmux2_1, buf_2 and inv_4 have worst delays below their counterparts' at every corner. buf_2 meets every target of the cells against hs, and inv_4 every target but its falling arc at ff_n40C_1v95. and2_1 and or2_1 run 2 to 6.6 times hs's on the write of their weak level, and or2_1 is one site larger than hs's. The *Cells* guide gives the targets and shows why tgmux2_1, xor2_1, xnor2_1, and2_1 and or2_1 miss theirs. The report also lists the delay of every arc and each input's capacitance.

Flip-flop
~~~~~~~~~

dfxtp_1 and sky130_fd_sc_hs__dfxtp_1 are run on ``benches/arcs_dfxtp_1.sp``, the deck that ``signoff`` runs on dfxtp_1 (the *Cells* guide), with the hs cell's name put in. Setup and hold are where CLK to Q has grown by 10%, each the worse of D rising and falling, and setup plus CLK to Q is the worse edge's sum. The energy is per clock edge at 5 fF. Capacitances are in fF, energies in fJ and times in ps, and the last column is the ratio to hs. Negative holds have no ratio.

These figures are from ``make compare-cells`` at commit 619d97b.

============  ====================================  =======  =======  =====
corner        figure                                dfxtp_1  hs       ratio
============  ====================================  =======  =======  =====
tt_025C_1v80  CLK to Q at 5 fF                      257.2    214.0    1.20
tt_025C_1v80  CLK to Q at 10 fF                     275.6    229.6    1.20
tt_025C_1v80  setup at 5 fF                         94.5     111.7    0.85
tt_025C_1v80  setup plus CLK to Q at 5 fF           336.1    325.7    1.03
tt_025C_1v80  setup plus CLK to Q at 10 fF          353.8    340.9    1.04
tt_025C_1v80  hold at 5 fF                          -17.0    -26.7
tt_025C_1v80  CLK capacitance                       3.48     2.98     1.17
tt_025C_1v80  D capacitance                         2.35     1.80     1.30
tt_025C_1v80  energy per clock edge, D still        31.2     29.3     1.06
tt_025C_1v80  energy per clock edge, D toggling     49.4     45.3     1.09
ss_100C_1v60  CLK to Q at 5 fF                      384.9    316.8    1.21
ss_100C_1v60  CLK to Q at 10 fF                     411.9    339.2    1.21
ss_100C_1v60  setup at 5 fF                         165.6    191.0    0.87
ss_100C_1v60  setup plus CLK to Q at 5 fF           506.8    507.8    1.00
ss_100C_1v60  setup plus CLK to Q at 10 fF          532.2    529.1    1.01
ss_100C_1v60  hold at 5 fF                          -14.4    -42.5
ss_100C_1v60  CLK capacitance                       3.43     2.94     1.17
ss_100C_1v60  D capacitance                         2.32     1.77     1.31
ss_100C_1v60  energy per clock edge, D still        25.2     23.6     1.07
ss_100C_1v60  energy per clock edge, D toggling     40.0     36.5     1.10
ff_n40C_1v95  CLK to Q at 5 fF                      190.2    161.4    1.18
ff_n40C_1v95  CLK to Q at 10 fF                     203.9    173.4    1.18
ff_n40C_1v95  setup at 5 fF                         63.7     77.0     0.83
ff_n40C_1v95  setup plus CLK to Q at 5 fF           246.0    238.4    1.03
ff_n40C_1v95  setup plus CLK to Q at 10 fF          259.4    250.4    1.04
ff_n40C_1v95  hold at 5 fF                          -18.3    -19.2
ff_n40C_1v95  CLK capacitance                       3.53     3.01     1.17
ff_n40C_1v95  D capacitance                         2.38     1.83     1.30
ff_n40C_1v95  energy per clock edge, D still        35.8     34.0     1.05
ff_n40C_1v95  energy per clock edge, D toggling     56.6     52.4     1.08
============  ====================================  =======  =======  =====

At every corner dfxtp_1's setup is 0.83 to 0.87 times hs's and its CLK to Q 1.18 to 1.21 times hs's, so setup plus CLK to Q lands within 4% of hs's. The energy per clock edge is 1.05 to 1.10 times hs's, and CLK and D load their drivers 1.17 and 1.30 times as much, because dfxtp_1's CLK inverter has a wider nFET and its D inverter a wider pFET. Both cells' holds are negative, and dfxtp_1 needs D held 1 to 28 ps longer than hs does. The *Cells* guide shows why CLK to Q misses.

Second readings
~~~~~~~~~~~~~~~

Each kind of figure is read a second way, and the study writes no report when a reading differs. The figures are from the same runs, those of ff_n40C_1v95 from commit f2c8763.

===========  ===========================================================  ===================  ===========  =======
figure       reading                                                      study                other        bound
===========  ===========================================================  ===================  ===========  =======
delay        inv_1 worst delay at tt, 10 fF, against the review           81.6 ps              81.6 ps      1 ps
delay        hs inv_1 worst delay at tt, 10 fF, against the review        81.3 ps              81.3 ps      1 ps
capacitance  hs inv_1 A at tt against the hs Liberty                      2.912 fF             2.950 fF     5%
energy       inv_1 supply energy growth from 5 to 10 fF at tt             16.39 fJ             16.20 fJ     5%
energy       hs inv_1 supply energy growth from 5 to 10 fF at tt          16.36 fJ             16.20 fJ     5%
energy       inv_1 supply energy growth from 5 to 10 fF at ss             12.95 fJ             12.80 fJ     5%
energy       hs inv_1 supply energy growth from 5 to 10 fF at ss          12.95 fJ             12.80 fJ     5%
energy       inv_1 supply energy growth from 5 to 10 fF at ff             19.16 fJ             19.01 fJ     5%
energy       hs inv_1 supply energy growth from 5 to 10 fF at ff          19.08 fJ             19.01 fJ     5%
area         each hs cell's LEF area against the hs Liberty's area        equal for all ten
===========  ===========================================================  ===================  ===========  =======

The delays of both inverters are compared with the figures that the review took on the same bench. The rest of the review's table is reproduced within 0.1 ps and 0.01 in each ratio.

The energy reading is a hand calculation. A rising output draws the load's C·VDD² from the supply on top of the internal energy, so the supply energy must grow by 5 fF × VDD² (16.20 fJ at 1.80 V, 12.80 fJ at 1.60 V and 19.01 fJ at 1.95 V) between the two loads. The reading adds the load's share back to the reported energies and compares the growth with that figure. The hs Liberty's ``internal_power`` is not used, because its tables split the load's energy between the rising and the falling edge, so they are not on the study's basis.

Only hs inv_1 is held to its Liberty's capacitance, because its input drives one gate pair, so the capacitance does not depend on a side state. The inputs of hs mux2_1 reach gates in series stacks whose inner nodes follow the side state, and the study measures only the states that decide the output. Their figures lie 13% below to 22% above the Liberty's.

The tests in ``tests/compare.test`` cover the pick of the worst arc and of the largest arc ratio with the greater first and last, the ratio, the energy mean, each second reading just inside and just past its bound on both sides, and the hs schematic writer on a test extraction in ``tests/cases/``. A missing netlist, a run that printed one load of two, a measure that printed nothing, an extraction with another cell, port or no ``.ends``, a garbled device and an extracted netlist whose devices differ from its schematic's must fail.

Block study
-----------

The block study routes the SECDED decoder of the *Routed block* guide twice, once on the library and once on the stock ORFS sky130hs platform, from the same RTL and SDC. Both blocks are sized and timed at tt_025C_1v80, because the sky130hs platform holds typical Liberty only. The project's own block is closed at ss_100C_1v60, so for this study it is synthesised, placed and routed again with the typical Liberty, and both netlists are repaired at the same corner.

==================  ========================================================  ================================================
item                pusheet                                                   sky130hs
==================  ========================================================  ================================================
RTL and SDC         ``block/secded_decoder.v``, ``block/secded_decoder.sdc``  the same
synthesis           ``block/synth.tcl``, ABC on the typical Liberty           ORFS's own script, ABC on the typical Liberty
platform            written by ``block/platform.tcl`` with the typical        ``$FLOW_HOME/platforms/sky130hs`` as installed
                    Liberty
floorplan and seed  ``block/config.mk``                                       the same settings, read from ``block/config.mk``
setup repair        to a slack of 0 (``BLOCK_MARGIN=0``)                      to a slack of 0, the flow's default
results             ``build/compare/block/pusheet/``                          ``build/compare/block/sky130hs/``
==================  ========================================================  ================================================

The SDC's period is 9.6 ns. The floorplan settings and the seed are written once, in ``block/config.mk``, which sets ``OR_SEED`` 1, ``CORE_UTILIZATION`` 40, ``PLACE_DENSITY`` 0.55, ``CORE_ASPECT_RATIO`` 1 and ``CORE_MARGIN`` 4. ``block/compare_hs.mk``, the design configuration of the hs run, reads those five settings from that file and takes nothing else from it, because the rest names the library's own platform and netlist.

The RTL places tgmux2_1, conb_1 and inv_4 by name. For the hs run Yosys writes a functional model of every cell of the library from its typical Liberty, and ORFS reads those models with the RTL, so the cells are flattened into logic that ABC maps onto hs cells.

Running it
~~~~~~~~~~

You run it with ``make compare-block``, which runs ``tclsh block/compare.tcl``. It takes about 7 minutes with ``NUM_CORES=2``, nearly all of it in the two flows, which run one after the other. Set ``NUM_CORES`` in the environment to give each flow another count. The script prints each step as it goes and keeps each tool's log under ``build/compare/block/``.

1. Yosys writes functional models of each library's cells from its typical Liberty (``read_liberty``) into ``build/compare/block/models/``.
2. ``block/synth.tcl`` and ``block/platform.tcl`` run with ``BLOCK_SIZING_CORNER=tt_025C_1v80`` and write the netlist and the platform into the study's folder, and ORFS places and routes the block there.
3. ORFS synthesises, places and routes the RTL on the stock sky130hs platform with ``block/compare_hs.mk``.
4. Icarus runs ``block/secded_decoder_tb.v`` on each routed netlist (``6_final.v``) with the models of step 1, which carry no delay, and dumps the activity of the design into a VCD. The testbench must end with ``PASS``.
5. ``block/compare_measure.tcl`` reads each routed database into OpenROAD with its typical Liberty, the SDC and the SPEF. It counts the cells, reads the core, and reports the power with OpenSTA's default activities and then with the VCD (``read_vcd``).
6. ``block/compare_sta.tcl`` times each routed netlist in OpenSTA, once for each period of a bisection, and writes the worst path at the smallest period met.
7. ``block/compare_energy.tcl`` takes the internal energy of each library's inverter from its Liberty, for comparison with the cell study.
8. The script checks its second readings and writes the block section of ``reports/compare_hs.txt``. Where a second reading differs, it writes the section to ``build/compare/block/compare_hs_block.txt`` only and fails.

How each figure is taken
~~~~~~~~~~~~~~~~~~~~~~~~

=====================  ======================================================================================
figure                 taken as
=====================  ======================================================================================
cells                  instances of each master in ``6_final.odb``, without taps (``CORE_WELLTAP``) and fill
                       (``CORE_SPACER``)
cell area              the LEF area of every cell and tap, fill left out
core area              the core box of ``6_final.odb``
utilisation            the cell area over the core area
smallest period        the smallest period on a grid of 0.01 ns at which OpenSTA finds no negative setup
                       slack on the routed netlist with its SPEF, while the period one step below fails
power from the VCD     OpenSTA's total at tt with the testbench's activity, at the rate the testbench sets
                       (one codeword each 10 ns)
vectorless power       OpenSTA's total at tt with its default activities at the SDC's period, given beside
                       the VCD figure only, because it depends on the netlist's structure
=====================  ======================================================================================

The sweep changes only the ``set clk_period`` line of the SDC, in a copy for each run, so the input and output delays follow the period as they do in the flow. Its upper end starts at the SDC's own period and is doubled until it meets, its lower end is one step and must fail, and the interval is halved until one step is left, in at most 40 runs. A run that cannot be read, a slack that is not monotonic in the period, and an interval wider than one step all fail the study.

Results
~~~~~~~

These figures are from ``make compare`` at commit e6c1cb2, which took 452 s on 2 cores (``taskset -c 2,3 make compare`` with ``NUM_CORES=2``), of which the block study took 408 s.

==========================================  =======  ========  =====
item                                        pusheet  sky130hs  ratio
==========================================  =======  ========  =====
cells, without taps and fill                333      273       1.22
taps                                        60       62        0.97
cell area with taps, um2                    3,241.6  2,824.4   1.15
core area, um2                              5,661.5  6,249.7   0.91
utilisation                                 57.3%    45.2%     1.27
smallest period met at tt                   6.46 ns  4.19 ns   1.54
cell area times period, um2·ns              20,940   11,834    1.77
power from the testbench's VCD              71.8 uW  140.4 uW  0.51
vectorless power at 9.6 ns                  932 uW   1,197 uW  0.78
==========================================  =======  ========  =====

The library takes 1.15 times the cell area of hs and 1.54 times its smallest period on this block, so 1.77 times its area times period. Its power from the same testbench is half that of hs, but the section on power shows that the internal part of that figure is not on one basis.

Where the area goes
~~~~~~~~~~~~~~~~~~~

=====================================  =========  ===========  ==========
group                                  pusheet    sky130hs     difference
=====================================  =========  ===========  ==========
XOR and XNOR cells                     1,405.0    1,411.4      -6.4
port buffers and repair buffers        583.4      485.9        +97.5
decode and clearing logic              1,157.3    828.0        +329.3
taps                                   95.9       99.1         -3.2
total, um2                             3,241.6    2,824.4      +417.2
=====================================  =========  ===========  ==========

The syndrome trees cost the same in both libraries. The library's 120 two-input cells (81 xnor2_1 and 39 xor2_1) take 1,405.0 um2, and hs takes 1,411.4 um2 with fewer but larger cells, among them 13 xnor3 and one xor3.

Every port gets a buffer in both flows, 39 on the inputs and 34 on the outputs. The library's smallest buffer is buf_2, 5 sites wide, where hs uses buf_1 of 4 sites, so the library's 73 port buffers take 116.7 um2 more. The hs flow adds three repair buffers (19.2 um2), which leaves the difference of 97.5 um2.

The rest of the gap, 329.3 um2, lies in the decode and the clearing of the data. The library maps the decode onto 65 and2_1 and 4 or2_1 (557.9 um2), where hs uses three- and four-input NAND, NOR, AOI and OAI cells. The RTL places a tgmux2_1 and, after the flow's tie repair, a conb_1 for each of the 32 data bits (562.6 um2 together, 17% of the library's cell area). In the hs run these cells are flattened into logic, so hs needs no tie cell and folds the clearing into its AND-OR cells. That part of the gap comes from the RTL's own choice of cells, which the block makes so that it uses every row cell.

The core areas go the other way, because ORFS sizes each core from the synthesised netlist at 40% utilisation. The hs netlist held 42 buffers of ABC's (2,701 um2 in all), which the flow removes at global placement. The library's netlist held 231 cells of 2,429.6 um2, and then its one tie cell became 32 and it gained 73 port buffers. The library's block is therefore the denser one, at 57.3% against 45.2%.

Which paths set the period
~~~~~~~~~~~~~~~~~~~~~~~~~~

Both worst paths run from ``codeword[3]`` through the syndrome tree to a data output. The input and output delays of the SDC take 20% of the period on each side, so a path that runs from port to port sets the period at its delay over 0.6.

The library's path takes 3.876 ns. Its syndrome stages (an xor2_1 and four xnor2_1) take 1.07 ns. It then passes through the double-error decode, which takes 2.13 ns in four or2_1 and two and2_1, and reaches the data through ``clear_drive`` (inv_4, 0.25 ns) and the select of a clearing mux (0.22 ns). Three of the or2_1 are entered on B and take 0.50, 0.49 and 0.65 ns, 1.64 ns together. Only the arc that writes the GDI node's weak low (B to X rise with A low) is that slow. It takes 522.9 ps at 5 fF in the cell study, against 79.5 ps for hs or2_1.

The hs path takes 2.508 ns in 10 stages, where the library's takes 15. Its syndrome stages (an xnor2_1, two xnor3_1 and an xor2_1) take 0.98 ns, and the correction goes through a repair buffer, an a32o_1 (0.55 ns), another repair buffer and an a22oi_1.

Hand calculation
~~~~~~~~~~~~~~~~

The smallest period is checked by hand from each worst path as the report gives it. The library's path reaches ``data_out[1]`` 3.876 ns after its input delay at 6.46 ns, and 3.876 / 0.6 = 6.460 ns. The slack there is +0.0004 ns, so the path takes 0.6 × 6.46 − 0.0004 = 3.8756 ns, which needs 6.4593 ns, and the next step of the grid is 6.46 ns. The hs path takes 0.6 × 4.19 − 0.0056 = 2.5084 ns, which needs 4.1807 ns, so 4.18 ns fails by 0.0004 ns and 4.19 ns is the step the sweep found. A period off by a factor of 2, or a sweep that took the wrong side of the grid, would show here. The stages in the report add up to the path's delay less 18 ps of wire in the library's block.

The area and the power are checked by the study itself. The cell area with taps must agree with OpenROAD's own ``report_design_area`` within 0.5 um2 and its utilisation within 0.5 points, which it rounds to whole numbers, and every logic cell's LEF area must agree with its Liberty area within 0.01%. The switching power that OpenSTA reads from the VCD must agree within 2% with a sum by hand of ½·C·V² times each driven net's transitions over the VCD's span, where the study counts the transitions in the VCD itself as ``read_vcd`` counts them and takes each net's capacitance from OpenSTA. Both blocks agree to the last digit given.

Power
~~~~~

=========  ========  =========  =======  ======  ==========
block      internal  switching  leakage  total   vectorless
=========  ========  =========  =======  ======  ==========
pusheet    41.6      30.0       0.2      71.8    932.1
sky130hs   92.7      47.6       0.0      140.4   1,196.9
=========  ========  =========  =======  ======  ==========

The figures are in uW, and the VCD covers the testbench's 5,210 codewords over 52.1 us. The simulation has no delays, so it counts no glitch in either block.

The switching power is on one basis in both blocks, because it is ½·C·V² over each net's transitions, with C from each block's own SPEF and pin capacitances. The library's block switches 0.63 times the power of the hs block although its nets make 11% more transitions (121,981 against 109,859 at the cell outputs), because its nets hold less capacitance. Summed over every net by OpenSTA, in a run on the same databases that is not part of the study, they hold 1,722 fF of pins and 757 fF of wire, against 2,412 fF and 867 fF in the hs block. Its cells present less input capacitance (the cell study gives, for example, 2.04 fF on xnor2_1's B against 4.59 fF).

The internal power is not on one basis. It comes from each library's own Liberty tables, and the two libraries were characterised differently. The report gives both inverters' internal energy at 50 ps and 5 fF. The library's Liberty gives 3.32 fJ for inv_1, where the cell study's simulation of the same layout gives 3.33 fJ, and the hs Liberty gives 6.75 fJ for sky130_fd_sc_hs__inv_1, 2.03 times the 3.33 fJ that the same bench gives for its layout. The hs block's internal power is therefore high against the library's, by a factor that the study does not know for the other cells. The VCD figure does not show that the library takes half the power of hs. On one basis the study has only the switching power, 0.63 times that of hs, and the cell study's energies per transition, which put the library's xor2_1, xnor2_1 and and2_1 at 1.5 to 1.75 times their hs counterparts.

What the library would need
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The period gap comes mostly from the weak writes of the GDI cells. If the three or2_1 stages entered on B ran at about the 79.5 ps of hs or2_1, the library's path would lose about 1.4 ns and its smallest period would fall to about 4.1 ns, near the 4.19 ns of hs. This is an estimate from the cell study, not a run. A static-CMOS AND and OR, or a GDI form whose weak level is restored faster, would close most of it, and NAND, NOR and three-input cells would let ABC build the decode in fewer stages, as hs does.

The area gap would shrink by about 117 um2 with a buf_1 for the port buffers, and by part of the decode's 329 um2 with three-input and AND-OR cells. The clearing muxes and their tie cells are placed by the RTL, so only a change of the block would remove them.

Tests
~~~~~

``tests/compare_block.test`` covers the study's scripts with cases in ``tests/cases/compare_block.tcl`` and with the tools. It reads the SDC's period and fails on none, two or a garbled one, and finds the testbench's scope. The bisection is run on a threshold just inside a grid period, just past it and on it, from an upper end that must be doubled, with its fixed count of runs and its limit, and the smallest met period is picked from probes in ascending and descending order. Probes with a gap, no met period, no failing period or a slack that is not monotonic fail. The measurement is read among the tool's own lines, and one cut short, without its VCD power, with a garbled line or with a line after its end fails. The cell figures, the order of cells of equal area in both orders, and each area reading just inside and just past its bound on both sides are checked. The VCD reader counts the case's transitions as ``read_vcd`` does, and a VCD cut in its header, with a garbled value, without a timescale, under a missing scope or missing altogether fails. The switching power is checked against a hand calculation, its reading just inside and past 2% on both sides. The supply, the cell study's energies, the worst path and the merging of the report's two halves are read from cases, and garbled ones fail. ``block/compare_sta.tcl`` is run on the one-buffer netlist of ``tests/sta.test`` at periods that leave +0.001 and −0.001 ns, without SPEF, with an unknown cell and with a net missing from the SPEF, and the sweep of that netlist must find the period of a hand calculation. ``block/compare_energy.tcl`` must give the library's inv_1 within 5% of the cell study's energy. Last, the testbench is run on the routed block of ``make block`` and its power read with ``block/compare_measure.tcl``, and every second reading must agree.

A registered block
~~~~~~~~~~~~~~~~~~

The study takes the RTL, the SDC and the testbench from ``block/`` as they are, so it runs on the registered block without change, with these assumptions. The SDC must set its period in one ``set clk_period`` line and derive its other times from it, and the testbench must be one module that places ``secded_decoder`` once. The sweep times setup only, so the block's hold at tt takes no part in its smallest period. The VCD's rate is the testbench's own clock, and OpenSTA warns where it differs from the SDC's period by more than 10%. The hand calculation of the period above holds for a path from port to port only. The hs run takes only the floorplan settings and the seed from ``block/config.mk``, so a clock-tree setting added there for the library is not given to hs.
