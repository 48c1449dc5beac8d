# pusheet

pusheet is a quality-assurance kit for SKY130 standard-cell libraries and a cell library on which the kit is proved. The kit reads a library the way the fab does, as a stack of GDS sheets in which every layer/datatype pair is a separate job, and checks each sheet against the layer map of the installed PDK. The library holds pass-transistor and modified gate-diffusion-input cells on a 3.33 um row, in the style of the PDK's high-speed library, and is signed off with `signoff`.

The library is being built cell by cell. It now holds `inv_1`, `tap` and `fill_1`, drawn to the template. They pass the drc, abutment, lvs, pex, lef and original checks of `signoff`, but the library is not signed off while `signoff/pending` holds a row. Everything that is not built or not met yet stands in `signoff/pending` with its reason, and CI prints that list.

## Commands

You run both commands from the repository's root.

| command | what it does |
|---|---|
| `make` | builds every view of the library from source into `build/`: schematic netlists, Magic layouts, GDS, LEF and the site LEF |
| `make test` | runs the Tcl tests, brings every view up to date, then runs `signoff run signoff/pusheet.toml`, and fails when the tests or `signoff` fail |

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`, which is not a sign-off, and no release is cut while that list holds a row. `SIGNOFF FAIL` fails `make test` and CI.

`.ci/run` installs the Debian packages that the build uses, runs `make views` and `make test` with an empty HOME, prints the time of each step and the core count, and prints `signoff/pending`.

## Tools and inputs

| tool | version used | use |
|---|---|---|
| xschem | 3.4.7 (the specification names 3.4) | schematics, netlisted with `-n -s -q -x` and the PDK's xschemrc |
| Magic | 8.3.629 with the sky130A technology | layout, GDS and LEF in batch mode |
| netgen | 1.5.321 | LVS, run by `signoff` |
| KLayout | 0.30.8 | the PDK's DRC deck, run by `signoff` |
| ngspice | 45 | benches, run by `signoff` |
| signoff | 1.6c | sign-off of the library |
| Tcl | 8.6 with tcllib 2.0 | build scripts and tests (`tcltest`) |
| GNU make | 4.4 | the build |

The PDK is read where it is installed, from `$PDK_ROOT/$PDK` (defaults `/opt/pdk` and `sky130A`). The build uses the PDK's Magic technology file and startup file, its xschemrc and the device symbols that xschemrc finds. Nothing of the PDK is copied into the repository.

## Layout

Each cell's layout is a Magic Tcl script, `cells/CELL/layout.tcl`, which draws the cell with the helpers in `template/draw.tcl`. The helpers draw what every cell shares (rails, li1 straps and their mcons, wells, implant hints, boundary and supply labels) from the values in `template/pusheet.tcl`, so each value is held once. `make mag` writes `build/mag/CELL.mag`, which you can open in Magic, and `make gds lef` writes the GDS and LEF from that file.

The template is explained in `doc/template.rst`, with the PDK rule behind each value and two worked calculations: the reachable met1 track crossings of a pin and the largest tap pitch.

| cell | function | sites | ports |
|---|---|---|---|
| inv_1 | Y = !A | 3 | A VGND VNB VPB VPWR Y |
| tap | ties nwell to VPWR and the substrate to VGND | 1 | VGND VPWR |
| fill_1 | none | 1 | VGND VNB VPB VPWR |

`cells/cells.tcl` gives each cell's kind, width, ports, function and drive class.

## Limits

- Every row cell is a whole number of 0.48 um sites wide and 3.33 um high, with its origin at the lower left corner.
- A row must be filled from tap to tap. A gap of one to three sites leaves the nwell of its neighbours 0.10 to 1.06 um apart, below nwell.2a (1.27 um).
- Tap cells must be placed no more than 62 sites (29.76 um) apart, centre to centre, in every row. `doc/template.rst` derives this pitch from LU.2 and LU.3.
- The library has no Liberty or Verilog views yet, so it cannot be synthesised against.

## Sign-off

`signoff/pusheet.limits.toml` is the locked specification: kind, kit, corners, the swing rows and the area goals. `signoff/pusheet.toml` includes it and adds the cells, their paths, the benches of the tap and fill cells and the views that must equal the rebuilt ones. The tap and fill cells have no logic, so `benches/tap.sp` and `benches/fill.sp` stand in for their logic and arcs and hold the DC current between the rails to 1 pA.

Design review findings and the tests or runs that cover them are listed in `doc/design_review.rst`.
