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

Flip-flops
----------

A cell whose entry in ``cells/cells.tcl`` has an ``ff`` field (dfxtp_1) gets an ``ff`` group with ``clocked_on`` and ``next_state``, and its output's function names the stored state (IQ). Its figures come from runs of their own, each in one ngspice process.

==========================  ===================================================================================
run                         what it gives
==========================  ===================================================================================
CLK to Q                    ``cell_rise``, ``cell_fall`` and Q's slews on the 7 by 7 grid of the drive class, and
                            Q's ``internal_power`` related to CLK
quiet edges                 D with CLK low and CLK with D equal to Q, over the 7 input transitions: the
                            ``internal_power`` of D and CLK, and their pin capacitances
leakage                     ``leakage_power`` for each of the 8 levels of D, CLK and the stored state
setup and hold              ``setup_rising`` and ``hold_rising`` of D, for D rising and falling, 4 tables
pulse width                 ``min_pulse_width`` of CLK high and low, on CLK's own timing group
==========================  ===================================================================================

CLK to Q is measured as in the combinational arcs. Each grid point stores a 0, then a 1 (Q rises), then a 0 (Q falls), and each capturing edge of CLK is held until Q settles. Q's ``internal_power`` is the supply's energy over that edge less leakage, and less the load's C·VDD² where Q rises. The energy of the quiet edges is taken the same way, and the pin capacitance of D and CLK is their charge at the fourth input transition divided by VDD. For leakage, each state has its own copy of the cell in one deck, its storage nodes are held at their levels by ``.ic`` in the operating point, and the supply current is taken after a 2 ns transient lets them go. A ``.nodeset`` alone let source stepping put a latch in its other state at ff_n40C_1v95, and a transient from a clock edge would need microseconds for the inner stack nodes to settle.

Setup, hold and pulse width
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Setup and hold are taken where CLK to Q has grown by 10% over its value with D long settled, with Q at the captured level by then and still at it when the run ends. A search on the captured level alone would give a window of zero width, with hold exactly minus setup. The gap is measured between the 50% crossings of D and CLK. For setup, D moves to the level to be stored gap before CLK. For hold, D moves to that level well before CLK and leaves it gap after CLK, so ``rise_constraint`` of hold is D rising after the edge that stored a 0.

Each table is one ngspice process. At each point the run first takes CLK to Q at the high end of the range, then checks that the low end fails, then halves the range 11 times, and the table gives the passing end. A point whose low end passes stops the characteriser, because its limit lies outside the range. The cell starts each run with the other level stored and held by ``.ic``, so no CLK edge is spent on it.

=====  =============================================  =========================================
check  passes at (high end)                           fails at (low end)
=====  =============================================  =========================================
setup  0.5 ns + half D's ramp                         -(0.2 ns + half CLK's ramp + half D's ramp)
hold   0.4 ns + half CLK's ramp + half D's ramp       -(0.3 ns + half D's ramp)
pulse  CLK's ramp + 0.6 ns                            0
=====  =============================================  =========================================

A ramp is the whole edge, the table's transition over 0.6. The step of the search is the range over 2048, from 0.35 ps at the smallest transitions to 2.2 ps at the largest. The time step is at most 10 ps, and the load is the smallest of the drive class's index (0.5 fF).

The pulse width is the narrowest pulse of CLK, measured between its 50% crossings, after which Q still reaches the stored level within 10% of its CLK to Q after a long pulse. A high pulse stores a 1 at its rising edge and must keep it when CLK falls, and a low pulse must write the master with a 1 before CLK rises. A pulse shorter than its own ramp is drawn as a triangle with its crossings at the same times.

The tables are indexed by CLK's transition (``related_pin_transition``) and, for setup and hold, by D's (``constrained_pin_transition``), on 4 points from 0.01 to 1.5 ns, evenly spaced on a log scale. The plan asked for 3 by 3 tables and a larger grid only where the midpoint test needs it. With 3 points (0.01, 0.1225 and 1.5 ns), the middle of the middle cell (0.4287 ns on both axes) missed that test on three of the four tables.

=============  ==========  ===============  ==============  ==============
table          grid        table (ns)       simulated (ns)  difference
=============  ==========  ===============  ==============  ==============
setup, rise    3 by 3      0.1433           0.1505          4.8%
setup, fall    3 by 3      0.1233           0.1323          6.8%
hold, rise     3 by 3      -0.0803          -0.0932         12.9 ps
hold, fall     3 by 3      -0.0461          -0.0569         10.8 ps
=============  ==========  ===============  ==============  ==============

These figures were taken at tt_025C_1v80 at commit c209f64 by a script outside the repository that ran the characteriser's search at that point. On 4 points every table passes (next section), so 4 by 4 is the smallest grid that passes.

The Verilog model of a flip-flop stores D at the clock's edge, gives CLK to Q as a path delay at the same index point as the combinational delays, and gives each setup, hold and pulse width as a ``$setuphold`` or ``$width`` check with the greatest value of its table, so that a simulation flags every change that is unsafe at some transition. The checks are in the ``specify`` block of ``verilog/dfxtp_1.v``.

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

The flip-flop's tests are in ``tests/sequential.test``. A stand-in flip-flop in ``tests/cases/ff_window.spice`` samples D through ideal delay lines setup before and hold after the 50% crossing of CLK, and keeps Q where the two samples differ, so its window is known to 0.05 ps. It stores D's level in its first 50 ps rather than through ``.ic``, because a ``.ic`` on its stored node makes ngspice 45 free an invalid pointer and abort when HOME is empty, as it is in CI. Two stand-ins, one with a setup of 80 ps and a hold of 30 ps and one with 20 ps and 70 ps, are searched at the smallest transitions with a time step of 0.5 ps, and each known limit must lie in the last step of its search (0.354 ps), on both edges of D. A setup of -210 ps, just inside the low end of the range at -216.7 ps, is found, and one of -225 ps, past it, must stop the run. Search logs one point short, with a garbled value, with a point outside the table, or whose low end passed, and a leakage log one state short, must stop the run.

The midpoint test searches one point of each constraint table of dfxtp_1, at tt_025C_1v80, halfway on a log scale between the index points of the middle cell (0.1225 ns of CLK and D transition), and holds it to 5% or 2 ps of the table's linear interpolation. That run gave these figures.

==================  ==========  ==============  ==========
table               table (ns)  simulated (ns)  difference
==================  ==========  ==============  ==========
setup, D rising     0.1079      0.1029          4.9%
setup, D falling    0.0868      0.0832          4.3%
hold, D rising      -0.0499     -0.0523         2.4 ps
hold, D falling     -0.0229     -0.0238         0.9 ps
pulse, CLK high     0.1182      0.1237          4.4%
pulse, CLK low      0.2001      0.1963          1.9%
==================  ==========  ==============  ==========

The setup of D rising is also read a second way. A plain deck of the test's own sweeps D's arrival from 160 to 60 ps before CLK in steps of 2 ps at the smallest transitions, prints CLK to Q at each, and takes the gap where CLK to Q reaches 1.1 times its value with D 2 ns early, between the two sweep points around it. The sweep gave 101.4 ps against the table's 100.2 ps, and the test holds the two within 3 ps and requires the table's setup of D falling (77.9 ps) to lie more than 6 ps away, so a swapped edge or a factor of 2 fails it. These figures are from ``tests/sequential.test`` at commit b25a58f.

At commit e02e962 on 2 cores (``taskset -c 0,1 tclsh char/characterise.tcl -jobs 2 -cell dfxtp_1``), the flip-flop's 27 runs at three corners took 272 s, with 313 core-seconds of setup and hold searches, 46 of pulse-width searches, 164 of CLK to Q and 17 of the rest, while other work ran on the machine's other cores. The 12 constraint tables and 6 pulse-width tables thus take 6.0 core-minutes, within the 7 core-minutes and 4 minutes on 2 cores that the plan gives them. In the whole 2-core CI run at commit 544aa1c they took 5.1 core-minutes of the characterisation's 511 s (``reports/ci_times.txt``).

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
