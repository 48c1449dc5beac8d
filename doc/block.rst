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

The clearing muxes are tgmux2_1 instances, and their constant input comes from a conb_1 instance in the RTL, so the block uses the tie cell for real work.

The testbench ``block/secded_decoder_tb.v`` checks 140 clean words, every single-bit error on 16 words (624 cases) and every double error on 6 words (4,446 cases). It ends with ``PASS 5210 checks``. ``tests/block.test`` runs it with Icarus on the RTL and on the routed netlist, each with the library's Verilog models. The routed run uses the models' ``specify`` delays and a settle time of 5 ns. A settle time of 0.5 ns fails, which shows that the delays are in the run.

``block/secded_decoder.sdc`` times the decoder against a virtual clock ``vclk`` of 5.0 ns. Every input and output takes 20% of the period outside the block, so 3.0 ns are left inside. The inputs have a 0.1 ns transition and the outputs a 0.005 pF load.

Flow
----

``make block`` runs three steps.

1. ``block/synth.tcl`` synthesises the RTL with Yosys into ``build/block/secded_decoder_synth.v``. ABC maps the logic onto plain AND, OR, XOR and MUX gates, and ``block/cells_map.v`` maps those onto the cells. The library has no AND or OR gate yet, so each takes a tgmux2_1 whose select is also one of its data inputs (AND is ``A ? B : A``). ABC cannot map onto the Liberty file directly, because its cut matcher finds no cell for an AND and stops.
2. ``block/platform.tcl`` writes the ORFS platform ``build/platform/pusheet/`` from the ORFS sky130hs technology LEF, with the site renamed ``pusheet_unit``, and from the library's LEF, typical Liberty and GDS. It sets ``tap`` as the tap cell, ``fill_1`` as the fill cell, ``conb_1`` as the tie cell and ``buf_2`` as the buffer, and writes the met1 tracks of the template. Its KLayout technology comes from the ORFS sky130hd platform, because KLayout 0.30 no longer reads the LEF/DEF layer suffixes of the sky130hs file and would stream the routing out on unmapped layers.
3. ORFS places and routes the netlist into ``build/block/`` (``OR_SEED`` 1, 40% core utilisation before buffering).

Taps
----

``block/tapcell.tcl`` reads LU.2 and LU.3 from the PDK's Magic technology file and derives the tap pitch as the template document's worked calculation does: a reach of 15.0 um from each tap contact's centre, so at most 62 sites between taps in one well band. OpenROAD's ``tapcell`` places the taps of an inner row twice its ``-distance`` apart and staggers alternate rows by the distance, so each well band, which two rows share, has a tap at every distance. The script therefore passes half the pitch, 14.88 um. The first tap of a row then sits 14.88 um from the row's start, which leaves the row's first diffusion 14.985 um from that tap's contact, inside the reach.

``tests/tapcell.test`` holds the derivation to the hand calculation (62 sites, 29.76 um), rejects 63 sites, and walks every site of every row of the routed block to check that its diffusion lies within the reach of a tap that shares its well.

Results
-------

These figures are from ``make block`` at tt_025C_1v80 (ORFS's ``6_report.json`` and ``6_finish.rpt``).

=================================  ==============
item                               value
=================================  ==============
cells after synthesis              237 (123 xor2_1, 103 tgmux2_1, 10 inv_1, 1 conb_1)
cells placed, without fill         435: 123 xor2_1, 103 tgmux2_1, 102 buf_2, 65 tap, 32 conb_1, 10 inv_1
fill_1 instances                   1,763
cell area, without fill            4,010 um2
core area                          6,828 um2 (24 rows)
die area                           8,793 um2
utilisation                        58.7%
worst setup slack at 5.0 ns        +0.163 ns
=================================  ==============

The flow gives every load of the tie cell its own conb_1, so the one instance of the RTL becomes 32. The cell area agrees with a sum by hand over the cell counts and the Liberty areas: 226 cells of 12.7872 um2, 102 of 7.992, 65 of 1.5984, 32 of 4.7952 and 10 of 4.7952 give 4,010.4 um2.

The worst path runs from ``codeword[11]`` through an input buffer, five xor2_1 of the syndrome tree, six tgmux2_1 of the syndrome decode, two buffers that the flow added, the clearing mux and an output buffer to ``data_out[1]``. It arrives at 3.84 ns against a required time of 4.0 ns. The block is timed at tt_025C_1v80 only, and ``signoff`` does not judge its timing.
