<!-- ------------------------------------------------------------------------
  README.md   arithcells overview, set-up and tools
------------------------------------------------------------------------- -->

# arithcells

## 1. Library

arithcells is a standard-cell library for the IHP SG13G2 kit in
`$PDK_ROOT/ihp-sg13g2`, built around a hybrid-CMOS 4-2 compressor. The first
cells are listed below, and more follow.

| cell         | function                               | pins                  |
|--------------|----------------------------------------|-----------------------|
| `arc_xor2_1` | two-input exclusive OR                 | A B X VDD VSS         |
| `arc_xnx2_1` | two-input exclusive OR with complement | A B X XN VDD VSS      |

The schematics of both cells are in `cells/CELL/CELL.spice`, sized from
the ngspice benches in `benches/sizing/` (see `doc/sizing.rst`). Their
layouts are not drawn yet, so no GDS, LEF or extracted netlist is built, and
every check that needs them stands in `signoff/pending`. The row template
that the layouts will use is `magic/template.tcl`, described in
`doc/template.rst`.

Each cell's function is written once, in Liberty syntax, in `cells/cells.tcl`.
The Verilog models in `views/verilog/` are generated from that table by
`tcl/verilog.tcl`.

## 2. Set-up

Two commands build and test the library from the repository root.

| command     | effect                                                          |
|-------------|-----------------------------------------------------------------|
| `make`      | builds every view of every cell                                 |
| `make test` | runs the project's tests, then the sign-off                     |

`make cells` builds the cells named in `DRAWN` in the Makefile, the cells
whose layout exists. `make` writes everything into `build/` first. It copies
views into `views/` only once every cell has built, so a failed build leaves
`views/` as it was.
`make clean` removes `build/`.

The command line `tclsh arith.tcl lvs CELL` runs the sign-off extraction for
one cell and exits with its status.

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
| signoff     | current  | `/opt/signoff/bin/signoff`, taken as installed           |

Only Tcl and tcllib are installed through apt, and `.ci/run` installs them
when they are absent. The Debian archive serves no `magic` package, so the
build of Magic on the machine is used. It does serve `netgen-lvs` 1.5.133,
`ngspice` 44.2 and `klayout` 0.30.0, but these are older than the builds
already on the machine, which the project uses instead.
