Routed block
============

The library is proved on a SECDED decoder for 32 data bits and 7 check bits, placed and routed by OpenROAD through ORFS on a platform built from the library itself. ``signoff`` checks the routed block in ``routed``: it must use every row cell as drawn, and its GDS must pass DRC and LVS.

Design
------

``block/secded_decoder.v`` is combinational. It decodes an extended Hamming (39,32) code, whose bit positions are tabled at the top of the file.

================  ==========  =========================================
port              direction   meaning
================  ==========  =========================================
``codeword``      in [38:0]   data in [31:0], check bits in [37:32], overall parity in [38]
``data_out``      out [31:0]  the corrected word, or zero on a double error
``single_error``  out         one bit was wrong and has been corrected
``double_error``  out         two bits were wrong; the data is cleared
================  ==========  =========================================

The clearing muxes are tgmux2_1 instances, and their constant input comes from a conb_1 instance in the RTL, so the block uses the tie cell for real work. Their select, ``double_error``, is driven by an inv_4 instance of the RTL, ``clear_drive``, which the section on inv_4 below explains.

The testbench ``block/secded_decoder_tb.v`` checks 140 clean words, every single-bit error on 16 words (624 cases) and every double error on 6 words (4,446 cases). It ends with ``PASS 5210 checks``. ``tests/block.test`` runs it with Icarus on the RTL and on the routed netlist, each with the library's Verilog models. The routed run uses the models' ``specify`` delays and a settle time of 5 ns. A settle time of 0.5 ns fails, which shows that the delays are in the run.

``block/secded_decoder.sdc`` times the decoder against a virtual clock ``vclk`` of 9.6 ns. Every input and output takes 20% of the period outside the block, so 5.76 ns are left inside. The inputs have a 0.1 ns transition and the outputs a 0.005 pF load.

Flow
----

``make block`` runs four steps.

1. ``block/synth.tcl`` synthesises the RTL with Yosys into ``build/block/secded_decoder_synth.v``, and ABC maps it onto the slow Liberty, ``liberty/pusheet__ss_100C_1v60.lib``, as ORFS's own synthesis maps onto a platform's Liberty. ABC takes the time left inside the block from the SDC as its delay target, buf_2 as the driver of the inputs and the SDC's 0.005 pF on the outputs. It picks and2_1, or2_1, xor2_1, xnor2_1, inv_1 and buf_2, and the RTL places tgmux2_1, conb_1 and inv_4, so the block uses every row cell. Every gate that ABC writes is a cell of the library, so no map of Yosys's own gates onto the cells is needed.
2. ``block/platform.tcl`` writes the ORFS platform ``build/platform/pusheet/`` from the ORFS sky130hs technology LEF and from the library's LEF, slow Liberty (ss_100C_1v60) and GDS. In the technology LEF the site is renamed ``pusheet_unit``, and ``nwell`` and ``pwell`` are added as masterslice layers ahead of the routing layers, as the ORFS sky130hd technology LEF holds them. The sky130hs file has no well layers, and without them OpenROAD warns (ODB-0176) that the cells' well pins name an undefined layer. The platform sets ``tap`` as the tap cell, ``fill_1`` as the fill cell, ``conb_1`` as the tie cell and ``buf_2`` as the buffer, and writes the met1 tracks of the template. Its KLayout technology comes from the ORFS sky130hd platform, because KLayout 0.30 no longer reads the LEF/DEF layer suffixes of the sky130hs file and would stream the routing out on unmapped layers.
3. ORFS places and routes the netlist into ``build/block/`` (``OR_SEED`` 1, 40% core utilisation before buffering). It times and repairs the netlist with the slow Liberty, and repairs setup to a slack of ``BLOCK_MARGIN`` (0.05, in the Makefile) times the SDC's period, which ``block/config.mk`` passes to ORFS as ``SETUP_SLACK_MARGIN``.
4. ``block/sta.tcl`` times the routed netlist (``6_final.v``) with its parasitics (``6_final.spef``) and ``block/secded_decoder.sdc`` in OpenSTA, once with each corner's Liberty from ``liberty/``, and prints the worst setup slack of each. ``make block`` fails when any of the three slacks is negative, or when the slack at ss_100C_1v60 is less than ``BLOCK_MARGIN`` times the period. It also fails when a file is missing or empty, when an instance has no cell in the Liberty, when a driven net has no parasitics in the SPEF, when the SDC defines other than one clock, and when no path is timed.

Steps 1 and 2 size the block at ss_100C_1v60 and write into ``build/``. Both scripts take another corner from ``BLOCK_SIZING_CORNER``, and ``block/synth.tcl`` takes another folder from ``BLOCK_BUILD`` and ``block/platform.tcl`` from ``BLOCK_PLATFORM``. Only ``make compare-block`` sets them, to size the block at tt_025C_1v80 for the *Comparison with sky130_fd_sc_hs* guide.

``tests/sta.test`` runs ``block/sta.tcl`` on a one-buffer netlist with its own SPEF, at periods that leave a slack of +0.001 ns (passes) and -0.001 ns (fails), at periods that leave 0.001 ns above and below a margin of 5% of the period (passes and fails), with a margin that is no share of the period (fails), and with each of the faults above (each fails). It also runs the script on the routed block at every corner of the specification, with the margin at ss_100C_1v60. ``tests/block.test`` fails on any ODB-0176 line in the flow's logs under ``build/block/logs``, and when there are no logs.

inv_4
-----

The flow does not choose inv_4 by itself. ORFS's resizer changes a gate's size only to repair a slew, capacitance or fanout violation, or a path with negative slack, and in the synthesised netlist no inverter breaks a limit of inv_1's tables. The most that one inv_1 drives there is four pins, against the 0.1812843 pF that its tables reach. The inverters that timing repair adds are inv_1 as well.

The RTL therefore places inv_4 where the netlist drives its largest fanout. ``double_error`` is the select of all 32 clearing muxes and an output, 33 loads. ABC computes its inverse, ``keep_data``, and ``clear_drive`` (inv_4) drives ``double_error``. The tie net ``zero`` also has 32 loads, but the flow gives each of them its own conb_1.

Timing repair at ss then splits those loads. ``clear_drive`` keeps 17 of the clearing muxes, and an inv_1 copy that the flow makes of it (``clone120``) drives the other 15 and the output through four buffers.

Taps
----

``block/tapcell.tcl`` reads LU.2 and LU.3 from the PDK's Magic technology file and derives the tap pitch as the template document's worked calculation does: a reach of 15.0 um from each tap contact's centre, so at most 62 sites between taps in one well band. OpenROAD's ``tapcell`` places the taps of an inner row twice its ``-distance`` apart and staggers alternate rows by the distance, so each well band, which two rows share, has a tap at every distance. The script therefore passes half the pitch, 14.88 um. The first tap of a row then sits 14.88 um from the row's start, which leaves the row's first diffusion 14.985 um from that tap's contact, inside the reach.

``tests/tapcell.test`` holds the derivation to the hand calculation (62 sites, 29.76 um), rejects 63 sites, and walks every site of every row of the routed block to check that its diffusion lies within the reach of a tap that shares its well.

Timing
------

The block is closed at ss_100C_1v60, the slowest of the library's three corners. The library is specified, characterised and checked at those three corners only, and it fails between them. At -40 C and 1.6 V or2_1 does not write its weak low within the block's period, and and2_1's weak high and every other cell are slower than at ss_100C_1v60. Neither the GDI cells nor timing closed at ss_100C_1v60 hold for a cold die at 1.6 V.

The margin is held on the routed netlist itself: its worst setup slack at ss must be at least 5% of the period, so that the 1% that ``signoff`` allows between committed and rebuilt Liberty, and the spread of the flow from run to run, cannot fail it. ``make block`` fails below that margin, and the flow repairs setup to it (steps 3 and 4 above).

The period was found by a sweep of full flow runs. ``block/sweep.sh PERIOD...`` copies the SDC with the period changed into ``build/sweep/PERIOD/``, runs ORFS there on the same platform, and times the routed netlist with ``block/sta.tcl`` at each corner, printing the slack whatever its sign. It repairs setup to ``BLOCK_MARGIN`` times each period, taken from the environment, which is 0 unless you set it. Because the external budgets take 20% of the period on each side, the slack is 0.6 times the period less the delay through the block. The sweep was run on the sources of commit 86a6871 with ``NUM_CORES=3``, first as ``block/sweep.sh 8.4`` and ``block/sweep.sh 9.0 8.8 9.2 9.6``, and then as ``BLOCK_MARGIN=0.05 block/sweep.sh 9.0 8.6 9.4``, ``9.8 9.6 8.4`` and ``8.2 8.0``. The first row is ``make block`` at the period of 7.35 ns that the block had before and2_1 and or2_1.

===========  ==============  =============  ===============  =============
period (ns)  setup repaired  ss slack (ns)  share of period  tt slack (ns)
===========  ==============  =============  ===============  =============
7.35         to 0            -0.6296                         +1.0449
8.4          to 0            -0.2511                         +2.0740
8.8          to 0            +0.2182        2.5%             +1.7930
9.0          to 0            +0.2193        2.4%             +2.3760
9.2          to 0            +0.2801        3.0%             +2.1293
9.6          to 0            +0.3264        3.4%             +2.4366
8.0          to 5%           -0.6211                         +1.3305
8.2          to 5%           -0.0474                         +1.9498
8.4          to 5%           +0.0180        0.2%             +1.6323
8.6          to 5%           +0.0105        0.1%             +1.6627
9.0          to 5%           +0.3228        3.6%             +1.8791
9.4          to 5%           +0.4545        4.8%             +2.4081
9.6          to 5%           +0.6472        6.7%             +2.4006
9.8          to 5%           +0.6042        6.2%             +2.4868
===========  ==============  =============  ===============  =============

The smallest period met at ss is 8.4 ns, since 8.2 ns fails. The delay through the block runs from 4.97 to 5.43 ns over the sweep. Repaired to 0, it grows as the period loosens, from 5.04 ns at 7.35 ns to 5.43 ns at 9.6 ns, because the flow repairs only what misses its target. Repaired to 0, no period up to 9.6 ns keeps 5% of it, and repaired to 5%, 9.4 ns still keeps only 4.8%. The period is therefore 9.6 ns, the smallest of the sweep that keeps the margin. ``make block`` at 9.6 ns gave the same netlist and slacks as the sweep's run there.

=====================================  ==============
item                                   value
=====================================  ==============
smallest period met at ss (sweep)      8.4 ns
period                                 9.6 ns
worst setup slack at ss_100C_1v60      +0.6472 ns, 6.7% of the period
worst setup slack at tt_025C_1v80      +2.4006 ns
worst setup slack at ff_n40C_1v95      +3.2995 ns
smallest period at ss, same netlist    8.522 ns
smallest period at tt, same netlist    5.600 ns
smallest period at ff, same netlist    4.101 ns
=====================================  ==============

The slacks are those that ``make block`` prints at commit 86a6871. The routed block has a delay of 5.113 ns at ss, 3.359 ns at tt and 2.461 ns at ff, so on the same netlist it meets ss down to 8.522 ns, tt down to 5.600 ns and ff down to 4.101 ns. Each figure was confirmed by ``block/sta.tcl`` with the SDC's period changed, one step of 1 ps on either side: 8.522 ns (+0.0004 ns) and 8.521 ns (-0.0002 ns) at ss, 5.600 ns (+0.0006 ns) and 5.599 ns (-0.0000 ns) at tt, 4.101 ns (+0.0001 ns) and 4.100 ns (-0.0005 ns) at ff. The tt and ff figures are for the block repaired at ss, and no flow was run with the tt or ff Liberty. The block is not registered yet, so the fast corner times setup alone and there is no hold path to time.

The worst path at ss runs from ``codeword[32]`` through an input buffer, five xnor2_1 of the syndrome tree, three and2_1 of the syndrome decode with two buffers that the flow added, the correcting xor2_1, the clearing mux and an output buffer to ``data_out[2]``. Each of the three and2_1 is entered on B, and each falls in 0.73 to 0.87 ns, its weak write (the *Cells* guide). Both inputs of every AND in the decode come from the syndrome tree and arrive at about the same time, so one of them always takes the slow input. The flow's timing repair swaps the inputs of commutative gates, 52 at the floorplan in the run at 7.35 ns and 50 in three steps in the run at 9.6 ns (``Swapped pins`` in the logs under ``build/block/logs``). At 7.35 ns that brings the ss slack from -1.79 ns on the synthesised netlist, timed with 3 fF on every net in a run that is not part of the project, to the -0.63 ns of the routed block, but it cannot take the slow input off every path.

Hand calculation
~~~~~~~~~~~~~~~~

One short path at ss is compared with a sum of Liberty table lookups: a falling ``codeword[12]`` through the input buffer, the correcting xor2_1, the clearing mux and the output buffer to a rising ``data_out[12]``. OpenSTA's arrival comes from this command, after the reading steps of ``block/sta.tcl`` with the ss Liberty:

.. code-block:: tcl

   report_checks -path_delay max -fall_from {codeword[12]} -through {_338_/A} \
       -through {clear[12].select/A0} -to {data_out[12]} -fields {slew cap input_pin} -digits 4

Each stage's delay and output slew are interpolated bilinearly in the arc's 7 by 7 tables of ``liberty/pusheet__ss_100C_1v60.lib``, at the stage's input slew and its load. The load is the output net's total capacitance in the SPEF plus the capacitance of the pins that it drives, and for the output buffer the 0.005 pF port load. The first input slew is the SDC's 0.1 ns, and each later one is the output slew of the stage before. The xor2_1 arc is the one with B high (negative unate), which OpenSTA chose for this path. The lookups were made with a short script that is not part of the project, and the table gives every input and result, so each row can be checked against the Liberty.

=====  ================  ========  =========================  ===============  =========  ================  ================  ==================
stage  instance          cell      arc                        input slew (ns)  load (pF)  table delay (ns)  output slew (ns)  OpenSTA delay (ns)
=====  ================  ========  =========================  ===============  =========  ================  ================  ==================
1      input36           buf_2     A fall to X fall           0.1000           0.00916    0.1782            0.0492            0.1782
2      _338_             xor2_1    A fall to X rise (B high)  0.0492           0.00266    0.2109            0.0653            0.2103
3      clear[12].select  tgmux2_1  A0 rise to X rise          0.0653           0.00241    0.2035            0.0611            0.2032
4      output75          buf_2     A rise to X rise           0.0611           0.00603    0.1542            0.0520            0.1536
=====  ================  ========  =========================  ===============  =========  ================  ================  ==================

The stages sum to 0.7468 ns. The Elmore delays of the five nets in the SPEF add 0.0005 ns, so the path takes 0.7474 ns and arrives at 2.2174 ns after the input delay of 1.47 ns. OpenSTA gives 0.7458 ns through the block and an arrival of 2.2158 ns, so the hand calculation is 0.2% above OpenSTA through the block and no stage differs by more than 0.4%. The library's rise and fall delays are close, so taking the other output edge's table would move a stage by only 1.1% to 3.7%, and the xor2_1 arc with B low would move stage 2 by about 20%. Both lie well outside the agreement. The figures are from the block of ``make block`` at commit dd6ea22, and stages 1 and 4 use buf_2's tables as they were there, before buf_2 was resized.

The slow arcs of and2_1 are checked the same way, on the three and2_1 stages of the worst path of the block at 9.6 ns. Each is B fall to X fall with A high, interpolated in the tables of the same Liberty at OpenSTA's input slew and at a load of the output net's total capacitance in the SPEF plus the pins it drives.

=====  ========  ===============  =========  ================  ================  ==================  ==================
stage  instance  input slew (ns)  load (pF)  table delay (ns)  output slew (ns)  OpenSTA delay (ns)  OpenSTA slew (ns)
=====  ========  ===============  =========  ================  ================  ==================  ==================
1      _200_     0.1215           0.00371    0.7309            0.3987            0.7308              0.3894
2      _313_     0.0477           0.00523    0.7610            0.4392            0.7610              0.4392
3      _346_     0.4392           0.00425    0.8730            0.4134            0.8729              0.4134
=====  ========  ===============  =========  ================  ================  ==================  ==================

Every delay agrees within 0.1 ps, and the slews of stages 2 and 3 exactly. OpenSTA gives stage 1 an output slew 2.3% below the table's, where it reduces the load of that net's longer wire to an effective capacitance. The rising tables of the same arc give 0.12 to 0.16 ns at these points, so a swapped edge would be off by a factor of five. The figures are from the block of ``make block`` at commit 86a6871, and the lookups were made with the same kind of short script.

Results
-------

The block before and2_1 and or2_1 is that of ``make block`` at commit f2c8763, with the smallest period of its sweep at commit 8bc7ba1. The block after is that of ``make block`` at commit 86a6871, with the sweep above. The figures are from ORFS's ``6_report.json``, ``block/sta.tcl`` for the slacks, and Yosys's ``stat -liberty`` in ``build/block/synth_stat.txt`` for the area after synthesis, which for the block before was taken with ``block/synth.tcl`` and ``block/cells_map.v`` of commit f2c8763.

=================================  ===================  ===================
item                               before               after
=================================  ===================  ===================
cells after synthesis              238                  231
cell area after synthesis          2,813.2 um2          2,429.6 um2
cells placed, without fill         442                  421
fill_1 instances                   1,722                1,376
cell area, without fill            3,922 um2            3,462 um2
core area                          6,675 um2 (24 rows)  5,662 um2 (22 rows)
die area                           8,438 um2            7,385 um2
utilisation                        58.8%                61.2%
smallest period met at ss (sweep)  7.0 ns               8.4 ns
period                             7.35 ns              9.6 ns
worst setup slack at ss_100C_1v60  +0.1016 ns           +0.6472 ns
worst setup slack at tt_025C_1v80  +1.5518 ns           +2.4006 ns
worst setup slack at ff_n40C_1v95  +2.2942 ns           +3.2995 ns
=================================  ===================  ===================

After synthesis the block before held 104 tgmux2_1, 86 xnor2_1, 36 xor2_1, 10 inv_1, 1 inv_4 and 1 conb_1, and the block after holds 81 xnor2_1, 65 and2_1, 39 xor2_1, 32 tgmux2_1, 6 inv_1, 4 or2_1, 2 buf_2, 1 inv_4 and 1 conb_1. Placed, the block after holds 100 buf_2, 81 xnor2_1, 65 and2_1, 60 tap, 39 xor2_1, 32 tgmux2_1, 32 conb_1, 7 inv_1, 4 or2_1 and 1 inv_4. The block after is 12% smaller in cell area and needs a 1.2 times longer smallest period, because every AND and OR of the decode now passes a weak write of a GDI cell. The flow gives every load of the tie cell its own conb_1, so the one instance of the RTL becomes 32. The cell area after agrees with a sum by hand over the cell counts and the Liberty areas: 71 cells of 12.7872 um2, 81 of 11.1888, 4 of 9.5904, 166 of 7.992, 39 of 4.7952 and 60 of 1.5984 give 3,462.1 um2.

``signoff`` does not judge the block's timing, so ``make block`` does.
