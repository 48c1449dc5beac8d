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

``block/secded_decoder.sdc`` times the decoder against a virtual clock ``vclk`` of 7.35 ns. Every input and output takes 20% of the period outside the block, so 4.41 ns are left inside. The inputs have a 0.1 ns transition and the outputs a 0.005 pF load.

Flow
----

``make block`` runs four steps.

1. ``block/synth.tcl`` synthesises the RTL with Yosys into ``build/block/secded_decoder_synth.v``. ABC maps the logic onto plain AND, OR, XOR, XNOR and MUX gates, and ``block/cells_map.v`` maps those onto the cells, XNOR onto xnor2_1 and XOR onto xor2_1. The library has no AND or OR gate yet, so each takes a tgmux2_1 whose select is also one of its data inputs (AND is ``A ? B : A``). ABC cannot map onto the Liberty file directly, because its cut matcher finds no cell for an AND and stops.
2. ``block/platform.tcl`` writes the ORFS platform ``build/platform/pusheet/`` from the ORFS sky130hs technology LEF and from the library's LEF, slow Liberty (ss_100C_1v60) and GDS. In the technology LEF the site is renamed ``pusheet_unit``, and ``nwell`` and ``pwell`` are added as masterslice layers ahead of the routing layers, as the ORFS sky130hd technology LEF holds them. The sky130hs file has no well layers, and without them OpenROAD warns (ODB-0176) that the cells' well pins name an undefined layer. The platform sets ``tap`` as the tap cell, ``fill_1`` as the fill cell, ``conb_1`` as the tie cell and ``buf_2`` as the buffer, and writes the met1 tracks of the template. Its KLayout technology comes from the ORFS sky130hd platform, because KLayout 0.30 no longer reads the LEF/DEF layer suffixes of the sky130hs file and would stream the routing out on unmapped layers.
3. ORFS places and routes the netlist into ``build/block/`` (``OR_SEED`` 1, 40% core utilisation before buffering). It times and repairs the netlist with the slow Liberty.
4. ``block/sta.tcl`` times the routed netlist (``6_final.v``) with its parasitics (``6_final.spef``) and ``block/secded_decoder.sdc`` in OpenSTA, once with each corner's Liberty from ``liberty/``, and prints the worst setup slack of each. ``make block`` fails when any of the three slacks is negative. It also fails when a file is missing or empty, when an instance has no cell in the Liberty, when a driven net has no parasitics in the SPEF, when the SDC defines other than one clock, and when no path is timed.

``tests/sta.test`` runs ``block/sta.tcl`` on a one-buffer netlist with its own SPEF, at periods that leave a slack of +0.001 ns (passes) and -0.001 ns (fails), and with each of the faults above (each fails). It also runs the script on the routed block at every corner of the specification. ``tests/block.test`` fails on any ODB-0176 line in the flow's logs under ``build/block/logs``, and when there are no logs.

inv_4
-----

The flow does not choose inv_4 by itself. ORFS's resizer changes a gate's size only to repair a slew, capacitance or fanout violation, or a path with negative slack, and in the synthesised netlist no inverter breaks a limit of inv_1's tables. The most that one inv_1 drives there is four pins, against the 0.1812843 pF that its tables reach. The inverters that timing repair adds are inv_1 as well.

The RTL therefore places inv_4 where the netlist drives its largest fanout. ``double_error`` is the select of all 32 clearing muxes and an output, 33 loads. ABC computes its inverse, ``keep_data``, and ``clear_drive`` (inv_4) drives ``double_error``. The tie net ``zero`` also has 32 loads, but the flow gives each of them its own conb_1.

Timing repair at ss then splits those loads, because the worst path runs through the select. ``clear_drive`` keeps 9 of the clearing muxes, and two inv_1 copies that the flow makes of it (``clone118`` and ``clone147``) drive the other 23 and the output through buffers.

Taps
----

``block/tapcell.tcl`` reads LU.2 and LU.3 from the PDK's Magic technology file and derives the tap pitch as the template document's worked calculation does: a reach of 15.0 um from each tap contact's centre, so at most 62 sites between taps in one well band. OpenROAD's ``tapcell`` places the taps of an inner row twice its ``-distance`` apart and staggers alternate rows by the distance, so each well band, which two rows share, has a tap at every distance. The script therefore passes half the pitch, 14.88 um. The first tap of a row then sits 14.88 um from the row's start, which leaves the row's first diffusion 14.985 um from that tap's contact, inside the reach.

``tests/tapcell.test`` holds the derivation to the hand calculation (62 sites, 29.76 um), rejects 63 sites, and walks every site of every row of the routed block to check that its diffusion lies within the reach of a tap that shares its well.

Timing
------

The block is closed at ss_100C_1v60, because the library is signed off at its slow corner. The period is the smallest that the routed block meets at ss, plus a margin of 5%, so that the 1% that ``signoff`` allows between committed and rebuilt Liberty, and the next cell added to the block, do not make it fail.

The smallest period was found by a sweep of full flow runs. ``block/sweep.sh PERIOD...`` copies the SDC with the period changed into ``build/sweep/PERIOD/``, runs ORFS there on the same platform, and times the routed netlist with ``block/sta.tcl`` at each corner (ss and tt when the sweep below was run). Because the external budgets take 20% of the period on each side, the slack is 0.6 times the period less the delay through the block, and the first estimate was 7.18 ns (the 4.308 ns of the ss path of the tt-closed block at 5.0 ns, divided by 0.6). The sweep was run at commit dd6ea22 in batches on one platform, first as ``NUM_CORES=3 block/sweep.sh 7.2 7.0``, then with 6.0, 6.5, 6.8, 6.9, 7.1 and 7.3, and last with 7.35 and ``NUM_CORES=2``.

===========  ==============  ==============
period (ns)  ss slack (ns)   tt slack (ns)
===========  ==============  ==============
6.0          -0.713          +0.748
6.5          -0.312          +1.121
6.8          -0.147          +1.282
6.9          -0.036          +1.380
7.0          +0.004          +1.432
7.1          +0.071          +1.497
7.2          -0.009          +1.453
7.3          +0.101          +1.546
7.35         +0.145          +1.602
===========  ==============  ==============

The smallest period met at ss is 7.0 ns, since 6.9 ns fails. Note that 7.2 ns fails by 9 ps: the repair and the routing differ from run to run, so the delay through the block varies between 4.18 and 4.33 ns over the sweep, and the slack is not monotonic in the period. The margin of 5% (0.35 ns of period, 0.21 ns of slack) covers that spread. The run at 7.35 ns with 2 threads gave the same netlist as ``make block`` with 3.

The sweep was run again at commit 8bc7ba1, once inv_4 and xnor2_1 had joined the block, as ``NUM_CORES=4 block/sweep.sh 7.3 7.4 7.2 7.5`` and then ``NUM_CORES=4 block/sweep.sh 7.1 7.0 6.9``.

===========  ==============  ==============
period (ns)  ss slack (ns)   tt slack (ns)
===========  ==============  ==============
6.9          -0.054          +1.354
7.0          +0.013          +1.428
7.1          +0.024          +1.442
7.2          +0.077          +1.507
7.3          +0.019          +1.497
7.4          +0.085          +1.545
7.5          +0.170          +1.620
===========  ==============  ==============

The smallest period met at ss is still 7.0 ns, since 6.9 ns fails, so the period stays at 7.35 ns. The slack at 7.35 ns is smaller than before because xnor2_1 is slower than the xor2_1 it replaces in most of the syndrome tree, and the spread of the flow from run to run (7.3 ns meets by 19 ps, 7.2 ns by 77 ps) is again about the size of the margin.

=====================================  ==============
item                                   value
=====================================  ==============
smallest period met at ss (sweep)      7.0 ns (at dd6ea22 and at 8bc7ba1)
margin at the sweep                    5%
period                                 7.35 ns
worst setup slack at ss_100C_1v60      +0.1016 ns
worst setup slack at tt_025C_1v80      +1.5518 ns
worst setup slack at ff_n40C_1v95      +2.2942 ns
smallest period at ss, same netlist    7.181 ns
smallest period at tt, same netlist    4.764 ns
smallest period at ff, same netlist    3.527 ns
=====================================  ==============

The slacks are those that ``make block`` prints at commit f2c8763, where the fast corner joined the library, so the period still closes at ss. The routed block at 7.35 ns has a delay of 4.308 ns at ss, 2.858 ns at tt and 2.116 ns at ff, so on the same netlist it meets ss down to 7.181 ns, tt down to 4.764 ns and ff down to 3.527 ns. Each figure was confirmed by ``block/sta.tcl`` with the SDC's period changed, one step of 1 ps on either side: 7.181 ns (+0.0002 ns) and 7.180 ns (-0.0004 ns) at ss, 4.764 ns (+0.0002 ns) and 4.763 ns (-0.0004 ns) at tt, 3.527 ns (+0.0004 ns) and 3.526 ns (-0.0002 ns) at ff. The tt and ff figures are for the block repaired at ss, and no flow was run with the tt or ff Liberty at those periods.

The margin over the smallest period of the same netlist is 2.4%. It was 1.0% at commit 27f1059, whose delay at ss was 4.364 ns. Nothing in the block changed since, but the characteriser's time step did (the *Characterisation* guide), which moves the Liberty's delays by up to 1.4%, and the repair and routing of a flow run follow small changes of the Liberty, so the routed netlist differs. The sweep above was run at commit dd6ea22, whose delay through the block was 4.265 ns at ss, and it has not been run again, so the period stays at 7.35 ns. The block is not registered yet, so the fast corner times setup alone and there is no hold path to time.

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

Results
-------

These figures are from ``make block`` at commit f2c8763 (ORFS's ``6_report.json``, and ``block/sta.tcl`` for the slacks).

=================================  ==============
item                               value
=================================  ==============
cells after synthesis              238 (104 tgmux2_1, 86 xnor2_1, 36 xor2_1, 10 inv_1, 1 inv_4, 1 conb_1)
cells placed, without fill         442: 106 buf_2, 104 tgmux2_1, 86 xnor2_1, 65 tap, 36 xor2_1, 32 conb_1, 12 inv_1, 1 inv_4
fill_1 instances                   1,722
cell area, without fill            3,922 um2
core area                          6,675 um2 (24 rows)
die area                           8,438 um2
utilisation                        58.8%
period                             7.35 ns
worst setup slack at ss_100C_1v60  +0.1016 ns
worst setup slack at tt_025C_1v80  +1.5518 ns
worst setup slack at ff_n40C_1v95  +2.2942 ns
=================================  ==============

The flow gives every load of the tie cell its own conb_1, so the one instance of the RTL becomes 32. The cell area agrees with a sum by hand over the cell counts and the Liberty areas: 140 cells of 12.7872 um2, 86 of 11.1888, 107 of 7.992, 65 of 1.5984 and 44 of 4.7952 give 3,922.5 um2.

The worst path is the same at all three corners. It runs from ``codeword[21]`` through an input buffer, two xor2_1 and four xnor2_1 of the syndrome tree, five tgmux2_1 of the syndrome decode, the copy ``clone118`` of ``clear_drive`` and a buffer that the flow added, the select of the clearing mux and an output buffer to ``data_out[14]``. Against a required time of 5.88 ns it arrives at 5.778 ns at ss, 4.328 ns at tt and 3.586 ns at ff. ``signoff`` does not judge the block's timing, so ``make block`` does.
