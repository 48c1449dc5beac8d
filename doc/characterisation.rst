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

Each table is one ngspice process. At each point the run first takes CLK to Q at the high end of the range, then checks that the low end fails, then halves the range 11 times, and the table gives the passing end. A point whose low end passes stops the characteriser, because its limit lies outside the range.

Every run starts as the cell does in clocked use. One CLK pulse at the table's CLK transition, 4 ns high between its 50% crossings, stores the other level, and CLK is then low for 4 ns up to the capturing edge. D holds the other level through that pulse. For setup it moves gap before the capturing edge, and for hold it moves to the captured level 0.5 ns after the storing edge has ended. The storing pulse matters because of the stack node between the two pFETs of the master's clocked inverter, gated by ``master_n`` and ``clk_n``. While CLK is high that node is pulled towards the low that ``master`` holds, and while CLK is low both pFETs are off and it floats. When D falls late, ``master`` is still being written high as CLK rises, the node shares its charge with ``master``, and the capture is delayed. An operating point would leave the node near VPWR and give a setup of D falling that is too short. At ss_100C_1v60 and 0.01 ns on both inputs, that setup grows by about 0.3 ps each time the high phase of the storing pulse is doubled from 1 to 16 ns, and it changes by less than 0.1 ps between a low phase of 1 ns and one of 30 ns. These figures come from a deck outside the repository with the characteriser's time step, run on the extracted netlist at commit 80b7c69.

=====  =============================================  =========================================
check  passes at (high end)                           fails at (low end)
=====  =============================================  =========================================
setup  0.5 ns + half D's ramp                         -(0.2 ns + half CLK's ramp + half D's ramp)
hold   0.4 ns + half CLK's ramp + half D's ramp       -(0.3 ns + half D's ramp)
pulse  CLK's ramp + 0.6 ns                            0
=====  =============================================  =========================================

A ramp is the whole edge, the table's transition over 0.6. The step of the search is the range over 2048, from 0.35 ps at the smallest transitions to 2.2 ps at the largest. The time step is at most 10 ps, and the load is the smallest of the drive class's index (0.5 fF).

The pulse width is the narrowest pulse of CLK, measured between its 50% crossings, after which Q still reaches the stored level within 10% of its CLK to Q after a long pulse. A high pulse stores a 1 at its rising edge and must keep it when CLK falls, and a low pulse must write the master with a 1 before CLK rises. A pulse shorter than its own ramp is drawn as a triangle with its crossings at the same times. Each pulse run starts with a CLK edge of 20 ps that stores a 0, and CLK is low for less than 4 ns before the capturing edge.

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

The flip-flop's tests are in ``tests/sequential.test``. A stand-in flip-flop in ``tests/cases/ff_window.spice`` samples D through ideal delay lines setup before and hold after the 50% crossing of CLK, and keeps Q where the two samples differ, so its window is known to 0.05 ps. It stores D's level in its first 50 ps, so that Q is defined before the first CLK edge. Its delay lines set a breakpoint only where the slope of their input changes by more than 1 MV/s, because with ngspice's default of 1 V/s the noise on a flat input sets breakpoints that multiply until a run of 9 ns takes minutes. Two stand-ins, one with a setup of 80 ps and a hold of 30 ps and one with 20 ps and 70 ps, are searched at the smallest transitions with a time step of 0.5 ps, and each known limit must lie in the last step of its search (0.354 ps), on both edges of D. A setup of -210 ps, just inside the low end of the range at -216.7 ps, is found, and one of -225 ps, past it, must stop the run. Search logs one point short, with a garbled value, with a point outside the table, or whose low end passed, and a leakage log one state short, must stop the run.

The midpoint test searches one point of each constraint table of dfxtp_1, at tt_025C_1v80, halfway on a log scale between the index points of the middle cell (0.1225 ns of CLK and D transition), and holds it to 5% or 2 ps of the table's linear interpolation. That run gave these figures.

==================  ==========  ==============  ==========
table               table (ns)  simulated (ns)  difference
==================  ==========  ==============  ==========
setup, D rising     0.1084      0.1034          4.8%
setup, D falling    0.0903      0.0867          4.0%
hold, D rising      -0.0499     -0.0523         2.4 ps
hold, D falling     -0.0231     -0.0238         0.7 ps
pulse, CLK high     0.1182      0.1237          4.4%
pulse, CLK low      0.2001      0.1963          1.9%
==================  ==========  ==============  ==========

The setup of D rising is also read a second way. A plain deck of the test's own sweeps D's arrival from 160 to 60 ps before CLK in steps of 2 ps at the smallest transitions, prints CLK to Q at each, and takes the gap where CLK to Q reaches 1.1 times its value with D 2 ns early, between the two sweep points around it. The sweep gave 101.4 ps against the table's 100.9 ps, and the test holds the two within 3 ps and requires the table's setup of D falling (81.8 ps) to lie more than 6 ps away, so a swapped edge or a factor of 2 fails it.

The setup of D falling is searched again from a clocked start by a deck of the test's own, at four points of its tables. One CLK pulse, high for 4 ns between its 50% crossings, stores a 1, and CLK is then low for 4 ns before the capturing edge. D falls gap before that edge, Q carries 0.5 fF, and the time step is at most 2 ps. CLK to Q is taken with D 2 ns early, the gap is bisected 13 times between -0.5 and 1 ns on whether Q has fallen through half VDD by 1.1 times that CLK to Q and is still low at the end, and each search must pass at 1 ns and fail at -0.5 ns. Every run prints its verdict, and a log with a run missing or a verdict that is not a number stops the test. Each result is held to 5% or 2 ps of the committed Liberty.

=============  ==========  ==========  ==============  =============  =======
corner         CLK (ns)    D (ns)      searched (ps)   Liberty (ps)   allowed
=============  ==========  ==========  ==============  =============  =======
tt_025C_1v80   1.5         0.01        -44.3           -44.8          2.2 ps
ff_n40C_1v95   0.01        0.01        54.3            53.8           2.7 ps
ss_100C_1v60   0.01        0.01        127.5           127.1          6.4 ps
tt_025C_1v80   0.01        0.01        82.1            81.8           4.1 ps
=============  ==========  ==========  ==============  =============  =======

The midpoint, sweep and clocked figures above are from ``tests/sequential.test`` at commit 80b7c69.

At commit 80b7c69 on 2 cores (``taskset -c 0,1 tclsh char/characterise.tcl -jobs 2 -cell dfxtp_1``), the flip-flop's 27 runs at three corners took 511 s, with 752 core-seconds of setup and hold searches, 49 of pulse-width searches, 167 of CLK to Q and 16 of the rest. The 12 constraint tables and 6 pulse-width tables thus take 13.3 core-minutes, past the 7 core-minutes and 4 minutes on 2 cores that the plan gives them. Each setup and hold run now simulates the 8 ns of its storing pulse and low phase at the search's time step of 10 ps before the capturing edge, which more than doubles the 313 core-seconds that the searches took at commit e02e962, and the budget stands in ``signoff/pending`` as not met.

Reference on the PDK's cells
----------------------------

The same characteriser is run on three cells of sky130_fd_sc_hd with ``-library kitref``. ``signoff/kitref.toml``, of kind models with ``parasitics = "c"``, extracts the PDK's own layouts of inv_1, mux2_1 and xor2_1 and lists the three corners of the specification. ``make kitref`` characterises the cells at the PDK's own index points into ``build/kitref/kitref__CORNER.lib`` for every corner of that file that has a ``lib`` key, and ``signoff run signoff/kitref.toml`` holds those tables to the PDK's Liberty of the same corner in its ``reference`` check. The check allows a median error of 10% over all 1,764 delay and slew entries of a corner. The PDK's cells are read from the PDK at run time, and nothing of them is committed.

Only tt_025C_1v80 meets that median, so only it has a ``lib`` key. ss_100C_1v60 and ff_n40C_1v95 keep their ``[[corner]]`` without one, and ``signoff`` reports each as a failed ``liberty`` item, ``kitref:liberty:ss_100C_1v60/present`` and ``kitref:liberty:ff_n40C_1v95/present``. To see their figures, you put the two ``lib`` keys back (``build/kitref/kitref__CORNER.lib``) and run ``make kitref`` and ``signoff run signoff/kitref.toml`` again.

These figures are from ``tclsh char/characterise.tcl -library kitref -jobs 3`` and ``signoff run signoff/kitref.toml`` with a ``lib`` key at all three corners, at commit 5dea4ab with the changes of this work. The error of an entry is the characteriser's value over the PDK's, less one. The median error is the median of its size, as ``reference`` takes it, and the median bias keeps its sign.

=============  ============  ======  =======  =======  =========
corner         median error  inv_1   mux2_1   xor2_1   reference
=============  ============  ======  =======  =======  =========
tt_025C_1v80   8.65%         8.66%   7.65%    9.05%    pass
ss_100C_1v60   10.31%        18.81%  10.29%   7.22%    fail
ff_n40C_1v95   20.16%        22.43%  21.45%   19.52%   fail
=============  ============  ======  =======  =======  =========

Each table below has 441 entries at each corner.

=============  ===============  ============  ===========
corner         table            median error  median bias
=============  ===============  ============  ===========
tt_025C_1v80   cell_rise        11.64%        +11.64%
tt_025C_1v80   rise_transition  12.30%        +12.26%
tt_025C_1v80   cell_fall        4.21%         +3.51%
tt_025C_1v80   fall_transition  4.24%         +4.04%
ss_100C_1v60   cell_rise        4.15%         -1.20%
ss_100C_1v60   rise_transition  2.78%         -0.12%
ss_100C_1v60   cell_fall        17.27%        -17.27%
ss_100C_1v60   fall_transition  15.70%        -15.70%
ff_n40C_1v95   cell_rise        26.87%        +26.60%
ff_n40C_1v95   rise_transition  28.10%        +28.10%
ff_n40C_1v95   cell_fall        15.23%        +14.59%
ff_n40C_1v95   fall_transition  6.62%         +6.42%
=============  ===============  ============  ===========

At tt_025C_1v80 the characteriser's rising outputs are about 12% slower than the PDK's tables and its falling outputs about 4% slower. At ss_100C_1v60 its rising outputs agree within about 1%, and its falling outputs are about 17% faster. At ff_n40C_1v95 every edge is slower, the rising ones by about 27%. The sign and the size of the bias change with the corner.

In the same run, ``liberty`` passed its 13 items and ``logic`` its 3 at each corner. ``arcs`` passed all 92 items at tt_025C_1v80 and at ff_n40C_1v95, and 97 of 98 at ss_100C_1v60. The one it failed is xor2_1 A to X falling with B high, between grid points, where the table gives 1282 ps and ngspice 1350 ps at a 3.387 ns input transition and 42.65 fF (-5.0%, against a bound of 5%). The PDK's index is coarse there, and the point is no longer judged while ss_100C_1v60 has no ``lib``. With the ``lib`` keys of ss_100C_1v60 and ff_n40C_1v95 left out, ``signoff run signoff/kitref.toml`` ends with ``SIGNOFF FAIL kitref (not signed off): 4 passed; failed: liberty``, where the two ``present`` items are the only failures and ``reference`` gives 8.65% at tt_025C_1v80.

Source of the bias
~~~~~~~~~~~~~~~~~~

Two things in the device models set the bias, and neither is in the characteriser or the extracted parasitics. Magic writes no ``sa`` and ``sb`` on the devices it extracts, and the PDK's pre-layout netlist has none either. The PDK's device subcircuits default both to 0, which turns the models' length-of-diffusion stress off and slows the rising edge at every corner. The change from corner to corner follows the model library. The characteriser uses the continuous models of ``libs.tech/combined``, and the PDK also installs the older binned models in ``libs.tech/ngspice/sky130.lib.spice``, called the discrete library below and ngspice in the bench's output. With the discrete library and ``sa`` and ``sb`` set, the median error of inv_1 against the PDK's tables is under 10% at all three corners, and its bias changes much less between them.

You can see this with ``make bias``, which runs ``signoff extract signoff/kitref.toml`` when the extracted netlist is missing or older than that file, and then ``tclsh char/bias.tcl -corner CORNER`` for each corner of it. You can run one corner with ``tclsh char/bias.tcl -corner ss_100C_1v60``, and ``-jobs N`` sets how many ngspice processes run at once (3 if you leave it out). Each run has its own folder under ``build/bias/CORNER/`` and one thread, and nothing is random, so a rerun prints the same figures. At three workers a corner takes about 9 minutes, most of it spent reading the discrete library, which takes about 40 s for each run. The bench is a study and is not part of ``make test``.

The bench takes sky130_fd_sc_hd__inv_1 at the first input transition and the last load of the PDK's tables of the corner, where the delay hardly depends on the input ramp, and reads the PDK's cell_rise and cell_fall entries there.

=============  ================  ===========  ==============  ==============
corner         input transition  load         PDK cell_rise   PDK cell_fall
=============  ================  ===========  ==============  ==============
tt_025C_1v80   0.01 ns           0.181284 pF  1038.4 ps       616.8 ps
ss_100C_1v60   0.01 ns           0.409708 pF  3502.7 ps       2559.7 ps
ff_n40C_1v95   0.01 ns           0.237131 pF  1020.3 ps       554.3 ps
=============  ================  ===========  ==============  ==============

Every run uses the characteriser's own arc deck, so the delay is taken at 50% and the input is the characteriser's straight ramp. For the discrete library the deck's model section is replaced by a ``.lib`` line of that library. The bench runs these sets, each with its netlist as it is and with ``sa`` and ``sb`` set on every device.

- In the combined library, each of the sections tt, sf, ff, ss and fs at -40, 25 and 100 C and at 1.60, 1.80 and 1.95 V (90 runs).
- In the discrete library, the corner's own section at those nine temperatures and supplies, and the other four sections at the corner's own temperature and supply (26 runs).
- The PDK's pre-layout subcircuit of the cell in the combined library at the corner's own condition (2 runs).
- The PDK's whole 7 by 7 grid at the corner's own condition in both libraries (4 runs).

Both libraries also hold the sections ll, hh, hl and lh, which use the FET parameters of tt and differ only in resistors and capacitors that these netlists do not contain, and the mismatch sections (tt_mm and the like) and mc, which draw random numbers. The bench reads each library's sections, simulates one for each FET parameter set and prints the others with the reason they are left out.

The value of ``sa`` and ``sb`` is the length of diffusion beyond the gate, and the bench reads it from the extracted netlist. For each device, the source and drain areas divided by the width give that length on each side, after each perimeter is checked to be that of a rectangle as wide as the gate. For inv_1 the length is 0.26 um on both sides of both devices (0.169 um² at w = 0.65 um, and 0.26 um² at w = 1 um). The PDK's Magic view of the cell, ``libs.ref/sky130_fd_sc_hd/mag/sky130_fd_sc_hd__inv_1.mag``, gives the same. Each gate is 30 units long (0.15 um at magscale 1 2), with 52 units (0.26 um) of ndiff or pdiff on either side.

These figures are from ``make bias`` at commit 5dea4ab with the changes of this work. The first table gives the extracted netlist at the corner's own section, temperature and supply. Its combined rows without ``sa`` and ``sb`` are the characteriser's own entries at that point, which ``build/kitref/kitref__CORNER.lib`` gives within 0.1 ps. The errors are relative to the PDK's entries above.

=============  ========  ===========  =========  =========  ==========  ==========
corner         library   sa and sb    rise (ps)  fall (ps)  rise error  fall error
=============  ========  ===========  =========  =========  ==========  ==========
tt_025C_1v80   combined  none         1357.5     594.5      +30.7%      -3.6%
tt_025C_1v80   combined  0.26 um      1169.4     633.0      +12.6%      +2.6%
tt_025C_1v80   discrete  none         1216.4     524.9      +17.1%      -14.9%
tt_025C_1v80   discrete  0.26 um      1051.2     553.9      +1.2%       -10.2%
ss_100C_1v60   combined  none         4203.9     2018.3     +20.0%      -21.1%
ss_100C_1v60   combined  0.26 um      3558.1     2176.4     +1.6%       -15.0%
ss_100C_1v60   discrete  none         4554.3     2162.4     +30.0%      -15.5%
ss_100C_1v60   discrete  0.26 um      3863.1     2319.1     +10.3%      -9.4%
ff_n40C_1v95   combined  none         1586.3     548.3      +55.5%      -1.1%
ff_n40C_1v95   combined  0.26 um      1381.4     578.7      +35.4%      +4.4%
ff_n40C_1v95   discrete  none         1154.6     481.3      +13.2%      -13.2%
ff_n40C_1v95   discrete  0.26 um      1006.8     503.6      -1.3%       -9.1%
=============  ========  ===========  =========  =========  ==========  ==========

No section, temperature or supply of the combined library reaches the PDK's entry on the edge that misses at ss_100C_1v60 and ff_n40C_1v95.

- At ss_100C_1v60 the slowest fall of all 90 combined runs is the corner's own condition with ``sa`` and ``sb``, 15.0% faster than the table. That row is also the closest of the 90, taken as the one whose larger error is least.
- At ff_n40C_1v95 the fastest rise of the 90 is fs at 100 C and 1.95 V with ``sa`` and ``sb``, still 12.4% slower than the table. The closest row is ff at 25 C and 1.95 V with ``sa`` and ``sb`` (+33.2% and +14.8%).
- At tt_025C_1v80 the closest row is fs at 25 C and 1.95 V without ``sa`` and ``sb`` (-2.2% and -1.9%). That row pairs the fs section, whose pull-up is fast and pull-down slow, with a higher supply, and the bench does not take it as the PDK's condition.

The pre-layout netlist is 0.52%, 0.25% and 0.37% faster than the extracted one on both edges at tt_025C_1v80, ss_100C_1v60 and ff_n40C_1v95, with and without ``sa`` and ``sb``, so the extracted parasitics are not the cause.

In the discrete library the corner's own condition with ``sa`` and ``sb`` is within 10.3% on both edges at every corner. Its closest rows elsewhere (tt at 100 C and 1.80 V, -5.7% and +0.5%, and ff at 25 C and 1.95 V, +5.5% and -4.7%) trade one edge against the other at a single corner, and the bench does not take them as the PDK's conditions.

The whole grid of inv_1 at the corner's own condition gives the same picture. The columns are the median bias of each table and the median error of all 196 entries. The combined rows without ``sa`` and ``sb`` agree with the inv_1 figures of ``reference`` above.

=============  ========  =========  =========  ===============  =========  ===============  ============
corner         library   sa and sb  cell_rise  rise_transition  cell_fall  fall_transition  median error
=============  ========  =========  =========  ===============  =========  ===============  ============
tt_025C_1v80   combined  none       +25.6%     +29.6%           -4.0%      -1.4%            8.66%
tt_025C_1v80   combined  0.26 um    +9.2%      +12.9%           +2.5%      +2.0%            5.90%
tt_025C_1v80   discrete  none       +16.0%     +14.4%           -14.1%     -8.1%            14.21%
tt_025C_1v80   discrete  0.26 um    +1.7%      +0.6%            -7.6%      -6.3%            4.45%
ss_100C_1v60   combined  none       +18.5%     +17.9%           -21.2%     -17.0%           18.81%
ss_100C_1v60   combined  0.26 um    +1.6%      +1.9%            -15.1%     -13.3%           6.62%
ss_100C_1v60   discrete  none       +26.7%     +26.0%           -13.7%     -14.5%           16.47%
ss_100C_1v60   discrete  0.26 um    +9.0%      +8.6%            -6.5%      -9.7%            8.47%
ff_n40C_1v95   combined  none       +31.8%     +47.6%           +3.0%      -0.2%            22.43%
ff_n40C_1v95   combined  0.26 um    +18.2%     +31.4%           +8.3%      +2.4%            15.20%
ff_n40C_1v95   discrete  none       +12.8%     +9.0%            -12.9%     -6.2%            11.78%
ff_n40C_1v95   discrete  0.26 um    -0.2%      -1.5%            -8.4%      -5.4%            3.26%
=============  ========  =========  =========  ===============  =========  ===============  ============

With ``sa`` and ``sb``, the combined library's cell_fall bias moves over 23.4 points from corner to corner and its cell_rise bias over 16.6 points. The discrete library's moves over 1.9 and 9.2 points, so most of the corner-dependent part of the bias is in the combined library's corners.

The bench also takes the on currents of the rows named above in an operating point. The pull-up current is taken with the input low and the output held at 0 V, and the pull-down current with the input high and the output held at VDD. Each simulated delay is 6% to 13% above the load's charge to the midpoint over the on current, C·VDD / 2I, and at one corner and edge that share differs by at most 2 points between rows and libraries, so the delays follow the devices' currents. The table gives the currents at the corner's own condition with ``sa`` and ``sb``, and each against its own library's current at tt_025C_1v80.

=============  ========  ============  ==============  =============  ===============
corner         library   pull-up (uA)  pull-down (uA)  pull-up to tt  pull-down to tt
=============  ========  ============  ==============  =============  ===============
tt_025C_1v80   combined  155.2         278.5           1              1
tt_025C_1v80   discrete  171.5         318.4           1              1
ss_100C_1v60   combined  100.5         160.5           0.648          0.576
ss_100C_1v60   discrete  91.9          151.0           0.536          0.474
ff_n40C_1v95   combined  187.6         433.9           1.209          1.558
ff_n40C_1v95   discrete  254.9         497.9           1.486          1.564
=============  ========  ============  ==============  =============  ===============

Against its own tt, the combined library's ss corner keeps about 21% more current than the discrete library's in both the pull-up (sky130_fd_pr__pfet_01v8_hvt) and the pull-down (sky130_fd_pr__nfet_01v8). Its ff corner gives the pull-up 19% less, and the pull-down the same within 0.4%. These currents account for the difference between the two libraries' rows above, because the delay follows the current in both.

Note that in both libraries sf gives inv_1 a slower rise and a faster fall than tt, and fs the reverse. In the combined library at 25 C and 1.80 V without ``sa`` and ``sb``, for example, tt, sf and fs give rises of 1357.5, 1635.3 and 1130.5 ps and falls of 594.5, 535.6 and 666.7 ps at the tt point. For these two devices sf is therefore the corner with the slow pull-up and the fast pull-down, although the comment at the head of the combined library describes sf as slow N and fast P. You should judge a skewed corner by its delays and not by its name.

The bench does not show which models and settings made the PDK's tables. The PDK's Liberty names no model file, and its ``sim_opt`` attributes are options of a simulator other than ngspice. With the discrete library and ``sa`` and ``sb``, cell_fall over the grid stays 6.5% to 8.4% fast at every corner and cell_rise 9.0% slow at ss_100C_1v60, and the bench does not explain these. It covers inv_1 only, whose devices all have 0.26 um of diffusion on each side. mux2_1 and xor2_1 were not run through it, and the discrete library was run at fewer conditions than the combined one and over the whole grid only at the corner's own. The characteriser itself is unchanged, so the tables that ``reference`` holds to the PDK's Liberty are still simulated in the combined library without ``sa`` and ``sb``. ``signoff`` simulates in the combined library in its ``arcs`` check as well, so tables made with the discrete library would be held there to other models than their own.

The bench's tests in ``tests/bias.test`` cover the length it reads, with a length and a perimeter just inside and just past the grid step, the ``sa`` and ``sb`` it adds to every device, the table entry it picks, the subcircuit and port order it takes, and the on currents it reads. They also cover its arguments with one worker and with none, an unknown corner, the sections it reads from both libraries, the one it keeps for each FET parameter set with tt after ll and before it, a random switch of 0 and of 0.001, the condition names with a temperature and a supply just off their steps, the closest row with the better one first and last, the median, the deck whose model section it replaces, and a run that stops before its end. A netlist with no device, a missing netlist or table, a garbled value, a section with no end or no FET parameters, and a run that fails must stop it.

What it means for the library's tables
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The library's own Liberty is characterised in the same way, in the combined library without ``sa`` and ``sb``, at the same three corners. The ``reference`` figures above therefore show how its tables stand against tables made as the PDK made its own, as far as its cells resemble these three.

- At ss_100C_1v60 the rising edges agree with the PDK's tables within about 1%, and the falling edges are about 17% faster (cell_fall -17.3%, fall_transition -15.7%). Where the PDK's ss tables hold, the library's ss delays of falling outputs are optimistic by about that share, and the setup slack that timing at ss_100C_1v60 reports is too large on paths whose outputs fall.
- At ff_n40C_1v95 the rising edges are about 27% slower than the PDK's tables and the falling edges about 15% slower (cell_fall +14.6%, fall_transition +6.4%). Where the PDK's ff tables hold, the library's ff delays are too long. A data path that is too slow arrives late, so the hold slack at ff_n40C_1v95 is optimistic. Where the launch and capture clock paths are alike, their errors cancel, and the hold slack is overstated by about that share of the launching register's clock-to-output delay and the data path's delay.
- The hold times of the flip-flop in the ff Liberty come from a race between the cell's own data and clock paths. The bias of each path does not give the sign of their error, and the bench did not measure them.
