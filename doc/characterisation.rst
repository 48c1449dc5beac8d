Characterisation
================

``char/characterise.tcl`` writes one Liberty file for each corner of the specification, ``build/liberty/pusheet__tt_025C_1v80.lib``, ``build/liberty/pusheet__ss_100C_1v60.lib`` and ``build/liberty/pusheet__ff_n40C_1v95.lib``. It simulates the netlists that ``signoff extract signoff/pusheet.toml`` writes to ``build/extracted/``, with the PDK's ``libs.tech/combined/sky130.lib.spice``, so the tables describe the same netlist that ``signoff`` simulates again in its ``arcs`` check. ``make liberty`` runs it, and ``make verilog`` then writes the Verilog models from the typical file with ``char/liberty2verilog.tcl``. Both views are committed in ``liberty/`` and ``verilog/`` and held equal to the rebuilt ones by ``signoff``.

Corners
-------

===============  =======  =====  ===========  ================================
corner           process  VDD    temperature  interconnect
===============  =======  =====  ===========  ================================
tt_025C_1v80     tt       1.80   25 C         nominal, C-only extraction
ss_100C_1v60     ss       1.60   100 C        nominal, the same C-only netlist
ff_n40C_1v95     ff       1.95   -40 C        nominal, the same C-only netlist
===============  =======  =====  ===========  ================================

Every corner simulates the same extracted netlist, whose parasitics are plain capacitors, so the interconnect is nominal at each and the model corner, the supply and the temperature set the difference. The corners are those of the locked limits file. The fast corner is there for hold: the registered block's hold paths and the flip-flop's hold times are judged at ff_n40C_1v95.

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
largest load, drive class 4  0.5630591 pF, the largest load of the PDK's inv_4
===========================  ==================================================

Arcs
----

Each cell's function comes from ``cells/cells.tcl``. For every input, the characteriser finds the side states of the other inputs under which the output depends on that input, and the sense in each state. Each side state is simulated. Where all states of an input have one sense, the arc takes, at each grid point and for each output edge, the delay of the slowest state and that state's slew. Where the sense differs between states, each sense gets its own timing group with a ``when`` condition, so xor2_1 and xnor2_1 have two groups for A and two for B, and tgmux2_1 has two for S.

Each arc at one corner is one ngspice process, which sweeps the whole grid in a ``.control`` loop, so the models load once. Each grid point is one transient with a rising and then a falling input edge. Every level is held long enough for the output to settle at the largest load. The time step is capped at about a tenth of the output edge (2 ps plus 200 ps per pF of load). The input ramp needs no cap of its own, because its two corners are breakpoints of the source, where ngspice cuts its step to a tenth of the ramp, and a cap at a twenty-fifth of the ramp held the whole hold time to that step. Dropping it halved the run time and moved every delay of the library by at most 1.4% and every slew by at most 5.3% (0.25 ps, at inv_4's fastest edge). ``internal_power`` moved by more than 5% at 30 of its entries, by up to 35%, all at the three largest loads, where the internal energy is a small difference of two large charges (about 1.5% of the load's C·VDD² for buf_2), so the table carries that much uncertainty there with either step. These figures compare the tables of commit f2c8763 with those of aea55db. A pool runs one process for each core (``-jobs N`` sets another count), each in its own folder under ``build/liberty/runs/`` with one thread. Nothing is random, so a rerun gives the same file. The progress is printed as each run ends.

conb_1 has no input, so it has no arc. Its Liberty entry gives the constant function of each output and its leakage.

The other figures come from the same runs.

- Pin capacitance is the charge that the input source delivers over one edge divided by VDD, rise and fall apart. It is taken at the fourth input transition and the smallest load, averaged over the side states.
- ``internal_power`` is the energy drawn from VPWR over one input edge, less the leakage over that window and less the load's CV² where the supply charges the load. A falling output can draw a small negative energy, because the input edge couples charge back into VPWR. The energy is averaged over the side states.
- Leakage is the current from VPWR in a DC operating point of every input state, times VDD.

Each run must print a result line for every grid point. A missing point, a measure that printed no number, or an ngspice run that stopped early stops the characteriser with an error, and no Liberty file is written.

Checks
------

``signoff`` simulates the Liberty again in its ``arcs`` check and judges its function in ``logic``. The characteriser's own tests in ``tests/characterise.test`` check what ``signoff`` does not. They cover the choice of the slowest side state with the slower state first and last, the side states and senses, and a missing netlist and garbled result lines, which must stop the run. Each drive class's largest load is held to the last load index point of its PDK cell (sky130_fd_sc_hd__inv_1, buf_2 or inv_4) in the PDK's sky130_fd_sc_hd__tt_025C_1v80.lib, and a drive class with no largest load must stop the run. In one test, the middle of each inv_1 table, halfway between grid points on both axes, is simulated and held to 5% or 2 ps of the table's linear interpolation. That run gave these figures.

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

The characteriser's rising outputs are about 12% slower than the PDK's tables, and its falling outputs about 4% slower. The bias is in one direction and sits mostly in the rising edges.

Source of the bias
~~~~~~~~~~~~~~~~~~

At the point simulated below, most of the bias comes from the devices, not from the characteriser or the extracted parasitics. Magic writes no ``sa`` and ``sb`` on the devices it extracts, and the PDK's pre-layout netlist has none either. The PDK's device subcircuits default both to 0, which turns the models' length-of-diffusion stress off.

You can see this with ``make bias``, which runs ``signoff extract signoff/kitref.toml`` when the extracted netlist is missing and then ``tclsh char/bias.tcl``. It is a study and is not part of ``make test``. The bench takes sky130_fd_sc_hd__inv_1 at tt_025C_1v80 at the first input transition and the last load of the PDK's tables (0.01 ns and 0.181284 pF), where the delay hardly depends on the input ramp, and reads the PDK's cell_rise and cell_fall entries there from ``sky130_fd_sc_hd__tt_025C_1v80.lib``. It simulates four netlists with the characteriser's own arc deck, so the delay is taken at 50% and the input is the characteriser's straight ramp. The netlists are the one that ``signoff extract`` writes, the cell's subcircuit in the PDK's pre-layout ``libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice``, and each of these with ``sa`` and ``sb`` set on every device.

The value of ``sa`` and ``sb`` is the length of diffusion beyond the gate, and the bench reads it from the extracted netlist. For each device, the source and drain areas divided by the width give that length on each side, after each perimeter is checked to be that of a rectangle as wide as the gate. For inv_1 the length is 0.26 um on both sides of both devices (0.169 um² at w = 0.65 um, and 0.26 um² at w = 1 um). The PDK's Magic view of the cell, ``libs.ref/sky130_fd_sc_hd/mag/sky130_fd_sc_hd__inv_1.mag``, gives the same. Each gate is 30 units long (0.15 um at magscale 1 2), with 52 units (0.26 um) of ndiff or pdiff on either side.

These figures are from ``make bias`` at commit 4842d7e. The errors are relative to the PDK's table.

=====================  =========  =========  ==========  ==========
netlist                rise (ps)  fall (ps)  rise error  fall error
=====================  =========  =========  ==========  ==========
PDK's table            1038.4     616.8
extracted              1358.0     595.0      +30.8%      -3.5%
extracted, sa and sb   1169.9     633.5      +12.7%      +2.7%
pre-layout             1351.0     591.9      +30.1%      -4.0%
pre-layout, sa and sb  1163.9     630.2      +12.1%      +2.2%
=====================  =========  =========  ==========  ==========

The pre-layout netlist is 0.5% faster than the extracted one on both edges, with and without ``sa`` and ``sb``, so the extracted parasitics are not the cause. The extracted row is also the characteriser's own entry at that point, 1.3580 ns and 0.5950 ns in ``build/kitref/kitref__tt_025C_1v80.lib`` from ``tclsh char/characterise.tcl -library kitref -cell sky130_fd_sc_hd__inv_1`` at the same commit. Without ``sa`` and ``sb`` the rising edge is slow and the falling edge fast, and no convention for the input ramp moves the two edges in opposite directions. Setting ``sa`` and ``sb`` brings the rise error from +30.8% to +12.7% and the fall error from -3.5% to +2.7%.

The bench also takes each netlist's on currents in an operating point with ``scripts/sim.tcl``. The pull-up current is taken with the input low and the output held at 0 V, and the pull-down current with the input high and the output held at VDD. The delay is then estimated as the load's charge to the midpoint over the on current, C·VDD / 2I.

=====================  ============  ==============  ===========================  ===========================
netlist                pull-up (uA)  pull-down (uA)  rise delay over C·VDD / 2I   fall delay over C·VDD / 2I
=====================  ============  ==============  ===========================  ===========================
extracted              133.7         296.2           +11.3%                       +8.0%
extracted, sa and sb   155.2         278.5           +11.3%                       +8.1%
=====================  ============  ==============  ===========================  ===========================

Each simulated delay stays the same share above its estimate when ``sa`` and ``sb`` are set, so the change follows the devices' currents. The stress raises the pull-up current by a factor of 1.160, and the rise delay falls by a factor of 1.161. It lowers the pull-down current by a factor of 1.064, and the fall delay grows by a factor of 1.065.

The remaining rise error of about 13% at this point is not explained by the bench. It may follow the version of the pull-up's model (sky130_fd_pr__pfet_01v8_hvt) with which the PDK's tables were made, and that was not checked, because only the installed models were at hand. The bench covers one point of one cell at one corner. The effect of ``sa`` and ``sb`` on the whole tables of the three reference cells was not run. The characteriser itself is unchanged, so the tables that ``reference`` holds to the PDK's Liberty are still simulated without ``sa`` and ``sb``.

The bench's tests in ``tests/bias.test`` cover the length it reads, with a length and a perimeter just inside and just past the grid step, the ``sa`` and ``sb`` it adds to every device, the table entry it picks, the subcircuit and port order it takes, and the on currents it reads. A netlist with no device, a missing netlist or table, and a garbled value must stop it.
