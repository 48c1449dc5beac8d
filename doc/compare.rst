Comparison with sky130_fd_sc_hs
===============================

The library is built in the style of the PDK's high-speed library, sky130_fd_sc_hs, so each row cell with logic is compared with its hs counterpart on one bench. The comparison is a study and not a gate, so neither ``make test`` nor CI runs it. The comparison of the routed block on the stock sky130hs platform is not built yet.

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
