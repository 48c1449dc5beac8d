Characterisation
================

``char/characterise.tcl`` writes one Liberty file for each corner of the specification, ``build/liberty/pusheet__tt_025C_1v80.lib`` and ``build/liberty/pusheet__ss_100C_1v60.lib``. It simulates the netlists that ``signoff extract signoff/pusheet.toml`` writes to ``build/extracted/``, with the PDK's ``libs.tech/combined/sky130.lib.spice``, so the tables describe the same netlist that ``signoff`` simulates again in its ``arcs`` check. ``make liberty`` runs it, and ``make verilog`` then writes the Verilog models from the typical file with ``char/liberty2verilog.tcl``. Both views are committed in ``liberty/`` and ``verilog/`` and held equal to the rebuilt ones by ``signoff``.

Conventions
-----------

The characteriser follows the PDK's own Liberty files.

===========================  ==================================================
item                         value
===========================  ==================================================
delay threshold              50% of VDD at input and output
slew thresholds              20% and 80% of VDD, ``slew_derate_from_library`` 1.0
input waveform               a straight ramp from rail to rail in slew / 0.6
units                        ns, pF, V, mA, nW; energy in pJ
input transition index       7 points from 0.01 to 1.5 ns, evenly spaced on a log scale
output load index            7 points from 0.0005 pF to the drive class's largest load
largest load, drive class 1  0.1812843 pF, the largest load of the PDK's inv_1
largest load, drive class 2  0.3158668 pF, the largest load of the PDK's buf_2
===========================  ==================================================

Arcs
----

Each cell's function comes from ``cells/cells.tcl``. For every input, the characteriser finds the side states of the other inputs under which the output depends on that input, and the sense in each state. Each side state is simulated. Where all states of an input have one sense, the arc takes, at each grid point and for each output edge, the delay of the slowest state and that state's slew. Where the sense differs between states, each sense gets its own timing group with a ``when`` condition, so xor2_1 has two groups for A and two for B, and tgmux2_1 has two for S.

Each arc at one corner is one ngspice process, which sweeps the whole grid in a ``.control`` loop, so the models load once. Each grid point is one transient with a rising and then a falling input edge. Every level is held long enough for the output to settle at the largest load, and the time step stays under a twenty-fifth of the input ramp and under about a tenth of the output edge. A pool runs one process for each core (``-jobs N`` sets another count), each in its own folder under ``build/liberty/runs/`` with one thread. Nothing is random, so a rerun gives the same file. The progress is printed as each run ends.

conb_1 has no input, so it has no arc. Its Liberty entry gives the constant function of each output and its leakage.

The other figures come from the same runs.

- Pin capacitance is the charge that the input source delivers over one edge divided by VDD, rise and fall apart. It is taken at the fourth input transition and the smallest load, averaged over the side states.
- ``internal_power`` is the energy drawn from VPWR over one input edge, less the leakage over that window and less the load's CV² where the supply charges the load. A falling output can draw a small negative energy, because the input edge couples charge back into VPWR. The energy is averaged over the side states.
- Leakage is the current from VPWR in a DC operating point of every input state, times VDD.

Each run must print a result line for every grid point. A missing point, a measure that printed no number, or an ngspice run that stopped early stops the characteriser with an error, and no Liberty file is written.

Checks
------

``signoff`` simulates the Liberty again in its ``arcs`` check and judges its function in ``logic``. The characteriser's own tests in ``tests/characterise.test`` check what ``signoff`` does not. They cover the choice of the slowest side state with the slower state first and last, the side states and senses, and a missing netlist and garbled result lines, which must stop the run. In one test, the middle of each inv_1 table, halfway between grid points on both axes, is simulated and held to 5% or 2 ps of the table's linear interpolation. That run gave these figures.

===============  ===========  =============
table            table (ns)   simulated (ns)
===============  ===========  =============
cell_rise        0.1602       0.1633
cell_fall        0.1126       0.1182
rise_transition  0.1415       0.1364
fall_transition  0.0859       0.0857
===============  ===========  =============

The fall delay differs by 4.7%, close to the bound, which is why the tables have seven points on each axis.

Reference on the PDK's cells
----------------------------

The same characteriser is run on three cells of sky130_fd_sc_hd at tt_025C_1v80, with ``-library kitref``. ``signoff/kitref.toml``, of kind models with ``parasitics = "c"``, extracts the PDK's own layouts of inv_1, mux2_1 and xor2_1. ``make kitref`` characterises them at the PDK's own index points into ``build/kitref/kitref__tt_025C_1v80.lib``, and ``signoff run signoff/kitref.toml`` holds the tables to the PDK's Liberty in its ``reference`` check. The PDK's cells are read from the PDK at run time, and nothing of them is committed.

These figures are from ``signoff run signoff/kitref.toml`` with this characteriser. The errors are relative to the PDK's tables over all 1,764 table entries, and the check allows a median of 10%.

======================  =======  ============  ==============
cells                   entries  median error  median bias
======================  =======  ============  ==============
inv_1                   196      8.66%         +4.99%
mux2_1                  784      7.63%         +7.54%
xor2_1                  784      9.05%         +9.05%
all three               1,764    8.66%
======================  =======  ============  ==============

======================  =======  ============  ==============
table                   entries  median error  median bias
======================  =======  ============  ==============
cell_rise               441      11.64%        +11.64%
rise_transition         441      12.30%        +12.26%
cell_fall               441      4.19%         +3.54%
fall_transition         441      4.21%         +4.03%
======================  =======  ============  ==============

The characteriser's rising outputs are about 12% slower than the PDK's tables, and its falling outputs about 4% slower. The bias is in one direction and sits mostly in the rising edges. Its source has not been found.
