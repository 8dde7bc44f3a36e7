<!-- ------------------------------------------------------------------------
  README.md   arithcells overview, set-up and tools
------------------------------------------------------------------------- -->

# arithcells

## 1. Library

arithcells is a standard-cell library for the IHP SG13G2 kit in
`$PDK_ROOT/ihp-sg13g2`, built around a hybrid-CMOS 4-2 compressor. The first
cells are listed below, and more follow.

| cell         | function                               | pins             | sites | area/um2 |
|--------------|----------------------------------------|------------------|-------|----------|
| `arc_xor2_1` | two-input exclusive OR                 | A B X VDD VSS    | 11    | 19.96    |
| `arc_xnx2_1` | two-input exclusive OR with complement | A B X XN VDD VSS | 18    | 32.66    |
| `arc_mx2i_1` | two-input multiplexer, X = S ? A1 : A0 | A0 A1 S X VDD VSS | 11   | 19.96    |
| `arc_cmp42_1` | hybrid 4-2 compressor                 | X1 X2 X3 X4 CI S C CO VDD VSS | 48 | 87.09 |

The schematics are in `cells/CELL/CELL.spice`, sized from the ngspice
benches in `benches/sizing/` (see `doc/sizing.rst`). Each layout
`cells/CELL/CELL.mag` is written by the Magic Tcl script beside it, on the
row template of `magic/template.tcl` (`doc/template.rst`) with the device
columns of `magic/draw.tcl` (`doc/layout.rst`). Their Liberty files in
`views/lib/` come from the project's characteriser (`doc/char.rst`) at the
tt, ss, ff, sf and fs corners. The four cells pass every cell check of the
sign-off, liberty, arcs and rebuilt included, and the compressor's spec
rows stand as `signoff/pending` says. `tclsh arith.tcl compare CELL KIT`
sets a cell beside the kit's nearest (`doc/compare.rst`), and `make block`
writes the 8x8 multiplier, checks all its products in Icarus, and places,
routes and fills it with OpenROAD-flow-scripts (`doc/mult8.rst`). Sites and areas are the lvs
check's figures from `signoff run signoff/arithcells.toml` on 2026-12-23.

The cells drop into a block built with the ORFS ihp-sg13g2 platform's own
`pdn.tcl` and `make_tracks.tcl`, as mult8 is. arc_xor2_1, arc_xnx2_1 and arc_mx2i_1 draw nothing above
Metal1, and each of their signal pins is a Metal1 shape that holds a whole
Via1 landing. arc_cmp42_1 is still wired in Metal2 and Metal3 and is
redrawn in its own issue, as `signoff/pending` says. No cell has a shape
above Metal1 within 0.24 um of its rails, where the platform's supply
stripes drop their via stacks, and every signal pin has an access point on
the platform's tracks at each of the seven x offsets, eight row positions
and four orientations a placement can take, by `make pin-access` on
2026-12-23 (`doc/layout.rst`, section 5).

Each cell's function is written once, in Liberty syntax, in `cells/cells.tcl`.
The Verilog models in `views/verilog/` are generated from that table by
`tcl/verilog.tcl`.

## 2. Set-up

The commands below build and test the library from the repository root.

| command     | effect                                                          |
|-------------|-----------------------------------------------------------------|
| `make`      | builds every view of every cell                                 |
| `make block` | writes, checks, places and routes the mult8 block             |
| `make pin-access` | runs the router's pin access on every view at every placement |
| `make test` | runs the project's tests, then the sign-off of the library and of mult8 |

`make cells` builds the cells named in `DRAWN` in the Makefile, the cells
whose layout exists. `make lib` characterises them at tt and ss, and
`make corners` at ff, sf and fs, whose files are committed. `make` writes everything into `build/` first. It copies
views into `views/` only once every cell has built, so a failed build leaves
`views/` as it was. A layout that Magic cannot read, such as a `.mag` cut
short, stops the build with one line naming the file.
`make pin-access` writes `runs/pin_access.txt`, which is committed, and the
tests fail when it no longer matches the views, the platform or OpenROAD.
`tclsh tcl/faults.tcl` writes the planted faults of `tests/faults/` from
the current layouts, finding their targets by name, and is run again after
a redraw. `make clean` removes `build/`.

The command line `tclsh arith.tcl lvs CELL` runs the sign-off extraction for
one cell and exits with its status. `tclsh arith.tcl char CELL -corner tt`
characterises one cell at one corner into `build/char/tt/CELL.lib`.

## 3. Sign-off

`signoff` is the sign-off command on this machine, found on `PATH` or in
`/opt/signoff/bin`. Its last line is the verdict. Only `SIGNOFF PASS` is
signed off. Its reports are written under `build/signoff/`.

## 4. Tools

The project needs the tools in the following table. The versions are those
found on the build machine.

| tool        | version  | source on the build machine                              |
|-------------|----------|----------------------------------------------------------|
| Magic       | 8.3.629  | `/usr/local/bin/magic`, taken as installed               |
| netgen      | 1.5.321  | `/usr/local/bin/netgen`, taken as installed              |
| ngspice     | 45       | `/usr/local/bin/ngspice`, taken as installed             |
| KLayout     | 0.30.8   | `/usr/local/bin/klayout`, taken as installed             |
| klayout     | 0.30.8   | Python module in `$PYTHON_EXE`, default `/opt/eda/bin/python` |
| Tcl         | 8.6      | Debian package `tcl8.6`                                  |
| tcllib      | 2.0      | Debian package `tcllib`                                  |
| Icarus      | current  | `/usr/local/bin/iverilog`, used by the tests             |
| OpenROAD    | 26Q2     | `/usr/local/bin/openroad`, taken as installed            |
| Yosys       | 0.69     | `/usr/local/bin/yosys`, taken as installed               |
| OpenROAD-flow-scripts | installed | `$FLOW_HOME`, default `/opt/orfs/flow`, with its ihp-sg13g2 platform |
| signoff     | current  | `/opt/signoff/bin/signoff`, taken as installed           |

Only Tcl and tcllib are installed through apt, and `.ci/run` installs them
when they are absent. The Debian archive serves no `magic` package, so the
build of Magic on the machine is used. It does serve `netgen-lvs` 1.5.133,
`ngspice` 44.2 and `klayout` 0.30.0, but these are older than the builds
already on the machine, which the project uses instead.
