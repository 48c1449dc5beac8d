# pusheet

pusheet is a quality-assurance kit for SKY130 standard-cell libraries and a cell library on which the kit is proved. The kit reads a library the way the fab does, as a stack of GDS sheets in which every layer/datatype pair is a separate job, and checks each sheet against the layer map of the installed PDK. The library holds pass-transistor and modified gate-diffusion-input cells on a 3.33 um row, in the style of the PDK's high-speed library, and is signed off with `signoff`.

The QA kit is being built check by check. It now reads GDS with its own stream reader, audits every layer/datatype pair against the installed map (`map`, `unknown`, `mask` and `cut_on_metal`), checks each single sheet (the licon and mcon counts against each cell's committed manifest in `cuts`, labels on their own film in `labels` and pin shapes inside their drawing in `pins`), holds each LEF abstract to the sheets, li1 and met1 obstructions included (`lef_pins` and `lef_obs`), holds every cell to its library's template (`template`), counts the met1 track crossings that a router can reach on each signal pin (`access`), and judges abutted pairs and tap-bounded rows (`abutment` and `array`). Labels must lie on the conductor of their own pin shape. Each check sorts its findings into classes with a severity (error or warning), and a library description may name a pattern among the warnings as a convention of that library, which is still listed and counted. The report gives each check's errors first, and the marker database holds every finding under its check, severity and class. The *QA kit* guide describes it.

The library is being built cell by cell. It now holds `inv_1`, `tgmux2_1`, `xor2_1`, `buf_2`, `conb_1`, `inv_4`, `xnor2_1`, `and2_1`, `or2_1`, the flip-flop `dfxtp_1`, `tap` and `fill_1`, drawn to the template. They pass the drc, abutment, lvs, pex, lef, original, logic, liberty and arcs checks of `signoff`, and `arcs` simulates the flip-flop's setup, hold and pulse widths too. The pass nodes of the three transmission-gate cells and of the two GDI cells, and the storage nodes of dfxtp_1, meet the stated swing at all three corners. A SECDED decoder routed with every combinational row cell passes `routed`, and it is not registered on dfxtp_1 yet. The library is still not signed off while `signoff/pending` holds a row. Everything that is not built or not met yet stands in `signoff/pending` with its reason, and CI prints that list.

The guides that this file names by title (*QA kit*, *Cell template*, *Cells*, *Comparison with sky130_fd_sc_hs*, *Characterisation*, *Routed block* and *Design review findings*) are the reStructuredText files in `doc/`.

## Commands

You run the commands from the repository's root.

| command | what it does |
|---|---|
| `make` | builds every view of the library from source into `build/`: schematic netlists, Magic layouts, GDS, LEF, the site LEF, the cut manifests, the extracted netlists, Liberty at the three corners and the Verilog models, and then the routed block (`make block`) |
| `make test` | runs the Tcl tests, runs the QA kit on both libraries (`make reports`), brings every view up to date, runs `signoff run signoff/pusheet.toml`, then characterises three PDK cells (`make kitref`) and runs `signoff run signoff/kitref.toml`, and fails when the tests, the kit on the project's library, a kit run that cannot finish, or either sign-off fail |
| `bin/pusheet check libraries/LIBRARY.tcl` | runs the QA kit on one library and writes `build/reports/LIBRARY.txt`, with a KLayout marker database and layout beside it; it exits 0 when clean, 1 on findings of any severity and 2 when a check could not run |
| `bin/pusheet manifest libraries/LIBRARY.tcl` | counts each cell's licon and mcon cuts into `build/` below the library's manifest folder (`make manifest` does this for the project's cells); copy the files to `manifest/` to commit them |
| `tclsh scripts/hd_classes.tcl` | reads every finding of `build/reports/sky130_fd_sc_hd.lyrdb` under the class that the kit gave it, and has KLayout compare up to five samples of each class with the PDK's GDS and both LEF abstracts; it exits 1 on a class it has no comparison for, a finding it can't parse or a sample that KLayout does not confirm |
| `make hdlef` | writes a LEF abstract of every cell in the PDK's sky130_fd_sc_hd GDS with Magic, one file a cell in `build/lef/sky130_fd_sc_hd/`, for the kit's report on that library (`make reports` runs it first) |
| `tclsh scripts/sim.tcl -corner CORNER -netlist FILE DECK` | runs one bench outside `signoff` with the PDK's models at a corner of the specification, as the tests do |
| `tclsh char/characterise.tcl [-jobs N] [-corner NAME] [-cell NAME]` | characterises the library (or `-library kitref`, the three PDK cells) from `build/extracted/`, one ngspice run a core |
| `make compare` | runs both halves of the comparison with sky130_fd_sc_hs, `make compare-cells` and then `make compare-block`, into `reports/compare_hs.txt`; a study that neither `make test` nor CI runs |
| `make compare-cells` | puts each row cell beside its sky130_fd_sc_hs counterpart on one bench at the three corners, dfxtp_1 on its flip-flop bench, and writes the cell study of `reports/compare_hs.txt` |
| `make compare-block` | places and routes the block sized with the typical Liberty and the same RTL on the stock ORFS sky130hs platform, one flow after the other, and writes their cells, areas, smallest period at tt and power into the block section of `reports/compare_hs.txt` |
| `tclsh benches/keeper.tcl [CELL]...` | runs the keeper study of and2_1 and or2_1 at ss_100C_1v60, with the keeper removed, as drawn and wider, and writes `reports/keeper.txt`; a study that neither `make test` nor CI runs |
| `tclsh char/resize.tcl CELL [-hs] [-width GATE:NET:TYPE=UM]... [-model FROM=TO]...` | changes device widths or models in one extracted netlist (or its hs counterpart's with `-hs`) and runs it beside the hs cell on the study's bench, printing the worst delay, the largest arc ratio and the energy ratio at each corner and load |
| `make bias` | simulates the PDK's inv_1 at its fastest input and largest load at each corner of `signoff/kitref.toml`, from the extracted and the PDK's netlist with and without the devices' sa and sb, over the model sections, temperatures and supplies of the PDK's combined and discrete models, and prints the delays beside the PDK's table; about 9 minutes a corner on 3 cores |

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`, which is not a sign-off, and no release is cut while that list holds a row. `SIGNOFF FAIL` fails `make test` and CI.

`.ci/run` installs the Debian packages that the build uses, checks for the EDA tools and the PDK, and then, with an empty HOME, runs `make views`, the characterisation (`make liberty verilog`), `make kitref`, `make block` and `make test`. It prints the time of each step and the core count, and then `signoff/pending`.

## Tools and inputs

| tool | version used | use |
|---|---|---|
| xschem | 3.4.7 (the specification names 3.4) | schematics, netlisted with `-n -s -q -x` and the PDK's xschemrc |
| Magic | 8.3.629 with the sky130A technology | layout, GDS and LEF in batch mode |
| netgen | 1.5.321 | LVS, run by `signoff` |
| KLayout | 0.30.8 | the PDK's DRC deck, run by `signoff` |
| ngspice | 45 | benches, run by `signoff` |
| signoff | 1.6c | sign-off of the library and of the characteriser's reference |
| Yosys | 0.69 | synthesis of the block |
| OpenROAD, ORFS | 26Q2, in `$FLOW_HOME` | placement and routing of the block |
| OpenSTA | 3.1.0 (`sta`) | timing of the routed block at the three corners |
| Icarus Verilog | 13.0 | the tests simulate the block and the Verilog models |
| Verilator | 5.046 | lint of the Verilog models |
| Tcl | 8.6 with tcllib 2.0 | build scripts and tests (`tcltest`) |
| GNU make | 4.4 | the build |

The QA kit reads the layer map `$PDK_ROOT/$PDK/libs.tech/klayout/tech/$PDK.lyp`, the PDK's Magic technology file and the committed cut manifests in `manifest/`, and for the PDK's report the GDS of sky130_fd_sc_hd. It takes the map's checksum with `sha256sum` (GNU coreutils). It takes PDK_ROOT and PDK from the environment and runs no check when either is unset, so set them when you call `bin/pusheet` yourself (`make` exports its defaults). The block's flow needs OpenROAD-flow-scripts in `$FLOW_HOME` (default `/opt/orfs/flow`).

The PDK is read where it is installed, from `$PDK_ROOT/$PDK` (defaults `/opt/pdk` and `sky130A`). The build uses the PDK's Magic technology file and startup file, its xschemrc and the device symbols that xschemrc finds. Nothing of the PDK is copied into the repository.

## Layout

Each cell's layout is a Magic Tcl script, `cells/CELL/layout.tcl`, which draws the cell with the helpers in `template/draw.tcl`. tgmux2_1 and xor2_1 share one floorplan, drawn by `cells/tgate.tcl`, and xnor2_1, and2_1 and or2_1 have floorplans of their own. The helpers draw what every cell shares (rails, li1 straps and their mcons, wells, implant hints, boundary and supply labels) from the values in `template/pusheet.tcl`, so each value is held once. `make mag` writes `build/mag/CELL.mag`, which you can open in Magic, and `make gds lef` writes the GDS and LEF from that file.

The template is explained in the *Cell template* guide, with the PDK rule behind each value and two worked calculations: the reachable met1 track crossings of a pin and the largest tap pitch.

| cell | function | sites | ports |
|---|---|---|---|
| inv_1 | Y = !A | 3 | A VGND VNB VPB VPWR Y |
| tgmux2_1 | X = S ? A1 : A0 | 8 | A0 A1 S VGND VNB VPB VPWR X |
| xor2_1 | X = A ^ B | 8 | A B VGND VNB VPB VPWR X |
| buf_2 | X = A | 5 | A VGND VNB VPB VPWR X |
| conb_1 | HI = 1, LO = 0 | 3 | VGND VNB VPB VPWR HI LO |
| inv_4 | Y = !A | 5 | A VGND VNB VPB VPWR Y |
| xnor2_1 | Y = !(A ^ B) | 7 | A B VGND VNB VPB VPWR Y |
| and2_1 | X = A & B | 5 | A B VGND VNB VPB VPWR X |
| or2_1 | X = A \| B | 6 | A B VGND VNB VPB VPWR X |
| dfxtp_1 | Q = D at the rising edge of CLK | 17 | CLK D VGND VNB VPB VPWR Q |
| tap | ties nwell to VPWR and the substrate to VGND | 1 | VGND VPWR |
| fill_1 | none | 1 | VGND VNB VPB VPWR |

`cells/cells.tcl` gives each cell's kind, width, ports, function, drive class and pass nodes, and for dfxtp_1 its clock, data and stored state. The *Cells* guide describes the circuits, their sizing and the floorplans of the transmission-gate cells, the GDI cells and the flip-flop, and the keeper study.

## Limits

- Every row cell is a whole number of 0.48 um sites wide and 3.33 um high, with its origin at the lower left corner.
- A row must be filled from tap to tap. A gap of one to three sites leaves the nwell of its neighbours 0.10 to 1.06 um apart, below nwell.2a (1.27 um).
- Tap cells must be placed no more than 62 sites (29.76 um) apart, centre to centre, along every well band. The *Cell template* guide derives this pitch from LU.2 and LU.3. In a block, `block/tapcell.tcl` passes OpenROAD's `tapcell` half of it, 14.88 um, because `tapcell` staggers alternate rows (the *Routed block* guide).
- and2_1 and or2_1 write one level of their GDI node weakly, and that arc is their slowest by far: B to X fall with A=1 in and2_1 and B to X rise with A=0 in or2_1, 757.9 and 641.2 ps at ss_100C_1v60 and 5 fF. or2_1 is 6 sites wide, one over its area goal, because its keeper needs a device gated by B (the *Cells* guide).
- The transmission-gate cells use met1 inside the cell on tracks 3 and 4 (and 5 in xor2_1), xnor2_1 also at y = 2.835 um and on a vertical strap at x = 3.10 um, and2_1 at y = 2.75 um, where X reaches the keeper's gate, and dfxtp_1 on tracks 2 to 5. The LEF carries the met1 of inner nets as obstructions and and2_1's as part of pin X, so a router must reach the other pins on the other tracks. The kit's `access` check counts each pin's reachable crossings with that met1 in the way, and every pin keeps at least the 2 that the template asks for.
- Liberty covers the three corners of the specification only, tt_025C_1v80, ss_100C_1v60 and ff_n40C_1v95, with C-only extraction (nominal interconnect) at each. Each table is 7 by 7, from 0.01 to 1.5 ns of input transition and from 0.0005 pF to the drive class's largest load, so `max_transition` is 1.5 ns on inputs. `max_capacitance` is 0.1812843 pF on drive-1 outputs, 0.3158668 pF on buf_2's and 0.5630591 pF on inv_4's.
- The library is specified, characterised and checked at those three corners only, and it fails between them. At -40 C and 1.6 V or2_1 does not write its weak low within the block's period, and and2_1's weak high and every other cell are slower than at ss_100C_1v60. Neither the GDI cells nor timing closed at ss_100C_1v60 hold for a cold die at 1.6 V.
- dfxtp_1's setup and hold tables are 4 by 4 over CLK's and D's transitions and its pulse-width tables have 4 points over CLK's, from 0.01 to 1.5 ns, each limit taken where CLK to Q has grown by 10%. Every setup and hold run starts from a level stored by a CLK pulse 4 ns high, with CLK then low for 4 ns before the capturing edge. Its hold is negative at most transitions, so D may change shortly before the edge that stores it.
- The Verilog models' `specify` delays are the typical Liberty's at one index point, which `char/liberty2verilog.tcl` states in each file. dfxtp_1's `$setuphold` and `$width` checks take the greatest value of each table.

## Sign-off

`signoff/pusheet.limits.toml` is the locked specification: kind, kit, corners, the swing rows and the area goals. `signoff/pusheet.toml` includes it and adds the cells, their paths, the benches, the routed block, the views that must equal the rebuilt ones (LEF, Liberty, Verilog and the cut manifests) and six faults: `tgmux2_swap`, which `logic` must catch, and the five of the QA kit (the *QA kit* guide). The tap and fill cells have no logic, so `benches/tap.sp` and `benches/fill.sp` stand in for their logic and arcs and hold the DC current between the rails to 1 pA.

The benches run at all three corners on the netlists that `signoff` extracts.

| bench | figures | limit |
|---|---|---|
| `benches/swing_tgmux2_1.sp`, `benches/swing_xor2_1.sp`, `benches/swing_xnor2_1.sp`, `benches/swing_and2_1.sp`, `benches/swing_or2_1.sp`, `benches/swing_dfxtp_1.sp` | `high`, the lowest settled high level, and `low`, the highest settled low level, of the pass nodes (dfxtp_1's storage nodes) as a share of VDD | high at least 0.90 and low at most 0.10 (stretch 0.95 and 0.05), from the specification |
| `benches/delay_tgmux2_1.sp`, `benches/delay_xor2_1.sp` | rise and fall delay at 5 fF and their ratio `balance` | balance at most 1.2, the project's own row |
| `benches/arcs_buf_2.sp`, `benches/arcs_inv_4.sp`, `benches/arcs_tgmux2_1.sp`, `benches/arcs_xor2_1.sp`, `benches/arcs_xnor2_1.sp`, `benches/arcs_and2_1.sp`, `benches/arcs_or2_1.sp` | the slowest arc at 5 and 10 fF (`worst_5f_ps`, `worst_10f_ps`), the energy per transition (`energy_5f_fj`, `energy_10f_fj`), and for every cell but buf_2 the arc that the cell study found furthest over its bound (`held_5f_ps`, `held_10f_ps`), with the cell study's 50 ps edge | stretch rows for each corner, and goals at the sky130_fd_sc_hs figures (the *Cells* guide) |
| `benches/arcs_dfxtp_1.sp` | the slower CLK to Q and setup plus CLK to Q at 5 and 10 fF (`clk_q_5f_ps`, `setup_clk_q_5f_ps` and the same at 10 fF), and the energy per clock edge with D still and toggling (`energy_still_fj`, `energy_toggle_fj`), with setup, hold and pin capacitances besides | stretch rows for each corner, and goals at the sky130_fd_sc_hs__dfxtp_1 figures (the *Cells* guide) |
| `benches/conb_1.sp` | resistance of HI to VPWR and of LO to VGND, from 10 uA | 10 kohm, the project's own row |
| `benches/tap.sp`, `benches/fill.sp` | DC current between the rails | 0.001 nA |

`benches/swing.tcl` writes the swing decks and `benches/arcs.tcl` the arc decks, dfxtp_1's included, from `cells/cells.tcl`; run them after you change a cell's pins, function or pass nodes. You can run one bench with `signoff sim signoff/pusheet.toml BENCH`.

The block is a SECDED decoder for 32 data bits and 7 check bits, placed and routed with the library by ORFS (`make block`), and `signoff` holds it in `routed`. ABC maps it onto the slow Liberty, and it is closed at the slow corner with a period of 9.6 ns. `make block` fails when OpenSTA finds a negative setup slack on the routed netlist at any of the three corners, or a slack at ss_100C_1v60 of less than 5% of the period. It places no flip-flop yet, so `routed` finds dfxtp_1 unused, which stands in `signoff/pending` until the block is registered. The *Routed block* guide gives its flow, its tap placement and its figures.

The *Characterisation* guide describes the characteriser and gives its error against the PDK's own tables, which `signoff/kitref.toml` holds to a median of 10% in the check `reference`. Only tt_025C_1v80 meets it. ss_100C_1v60 and ff_n40C_1v95 are left out of the reference and stand in `signoff/pending`, because the installed models' corners differ from those the PDK's tables were made with (the guide's *Source of the bias*).

Design review findings and the tests or runs that cover them are listed in the *Design review findings*.
