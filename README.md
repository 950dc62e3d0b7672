# sorrel-sync

sorrel-sync is a standard-cell library for SKY130 that adds the clock-domain-crossing cells that sky130_fd_sc_hd lacks. Every cell is drawn on the sky130_fd_sc_hd row template, so it is placed in the same rows as the kit's cells, shares their rails and taps, and is routed by the same flow. Each cell has one xschem schematic and one layout generator, and every other view is built from them.

## 1. Cells

The cells built so far are listed below, each with the kit cell that it is compared with.

| cell | function | rows | width | reference |
|---|---|---|---|---|
| sosy_dfxmh_1 | D flip-flop, rising edge, metastability hardened | 1 | 19 sites (23.773 um2) | sky130_fd_sc_hd__dfxtp_1 |

Each latch is an inverter closed by a clocked inverter whose data devices sit at the rails. The devices of these regenerative loops are nfet_01v8 and pfet_01v8, and every other pfet is pfet_01v8_hvt. The hvtp layer is therefore cut around the loop pfets, which stop 0.18 um below an hvtp strip that runs along the top of the row, so that any neighbour in any flip meets full hvtp at the shared rail.

## 2. Building

A fresh clone needs two commands. `make` builds the library, which means the CDL netlists, the layouts (.mag, GDS and LEF) and the extracted netlists. `make test` runs the unit tests, then the whole build and `signoff run`. The first target that needs Python creates a Python 3.11 virtual environment in .venv, so no other set-up is needed. Every step can be narrowed to one cell, as in `make CELL=sosy_dfxmh_1 layout`.

The targets are given in the next table.

| target | what it does |
|---|---|
| `cdl` | writes build/cdl/CELL.cdl with `sorrel netlist` |
| `layout` | runs `sorrel layout`, which writes build/mag, build/gds and build/lef from cells/CELL/layout.py |
| `extract` | runs `sorrel lvs`, which matches each layout against its CDL through `signoff extract` |
| `signoff` | runs `signoff run signoff/sorrel.toml` and prints signoff/pending |
| `unit` | runs the unit tests in tests/ |
| `views` | copies the built CDL, .mag and LEF over the committed views |
| `clean` | removes build/ |

CI runs .ci/run, which checks the tools, runs `make test` and prints the time of each step.

## 3. Commands

The `sorrel` command is installed into .venv, and its subcommands are given in the next table. Each exits non-zero with one line on bad input or a failed tool run.

| command | what it does |
|---|---|
| `sorrel contacts LAYER [--on LAYER] --box X0 Y0 X1 Y1` | prints the rows, columns and offsets of a contact array, then the Magic Tcl that draws it |
| `sorrel ring tap --inner W H --width W [--type p\|n]` | prints the Magic Tcl of a contacted tap ring |
| `sorrel netlist CELL [--out DIR]` | writes the LVS netlist of a schematic by xschem in batch |
| `sorrel layout CELL [--build DIR]` | runs the cell's generator and Magic, and writes its .mag, GDS and LEF |
| `sorrel lvs CELL [--timeout SECONDS]` | matches one layout against its CDL through `signoff extract` (default time-out 600 s) |

The cut layers of `sorrel contacts` are licon and mcon, or a Magic contact type (ndiffc, pdiffc, psubdiffcont, nsubdiffcont, polycont, viali). A licon array takes its contact type from the layer under it, given with `--on` as ndiff, pdiff, psubdiff, nsubdiff or poly, or a Magic alias such as ptap. The default is ndiff. The via layers above met1 are not drawn, because a row cell uses li1 and met1 only. A licon array is drawn with li1 that runs 0.08 um past the cuts along the axis of the larger enclosure and is flush along the other, because li.5 asks its enclosure on one of two adjacent edges only. A box side may be at most 100 um, and every coordinate must be finite and within 10 mm of the origin.

Contact and ring defaults are read before use from the two rule sets that sign-off runs, the KLayout deck and Magic's sky130A.tech, and a default below its rule stops the command before any Tcl is written. A tap contact's enclosure is licon.7 (0.12 um along one axis). Neither rule set asks for tap around a tap cut along the other axis, and the 0.06 um drawn there is held to licon.5b, the space from a tap cut to a butting diffusion.

`sorrel layout` refuses a layer that is not a type of Magic's sky130A tech, and a mask hint that is not one of its GDS layers, before any Tcl is written. Magic prints its errors on standard error and still exits 0, so the layout step fails on any line that Magic prints there, and on a view that Magic did not write.

## 4. Sign-off

The library is judged by `signoff`, which is installed on the machine and is not part of this repository. Its configuration is signoff/sorrel.toml, which includes the locked specification in signoff/sorrel.limits.toml. The last line that `signoff run` prints is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed in signoff/pending, one row each with its reason. `sorrel lvs CELL` runs the same layout match for one cell.

## 5. Tools

The tools below must be on PATH, and the PDK must be installed under PDK_ROOT (default /opt/pdk).

| tool | version | used for |
|---|---|---|
| Magic | 8.3 | layout, GDS, LEF and extraction |
| netgen | | layout against schematic |
| xschem | 3.4 | schematics and CDL |
| ngspice | | simulation |
| KLayout | | DRC |
| Python | 3.11 | the `sorrel` command and the tests |
| signoff | | sign-off |
| sky130A | | process, under PDK_ROOT |

## 6. Repository layout

The repository is laid out as a cell library, with one folder for each cell and one for each view.

| path | contents |
|---|---|
| cells/CELL/ | schematic, symbol and layout generator of one cell |
| cdl/, mag/, lef/, lib/, verilog/ | committed views |
| sorrel/ | the Python package behind the `sorrel` command |
| block/ | RTL, bench, ORFS configuration and SDC of the CDC block |
| signoff/ | signoff configuration, locked limits and the pending list |
| doc/ | datasheets and the design review table |
| tests/ | unit tests, tests/cases, tests/fixtures and tests/faults |
| Makefile, pyproject.toml, README.md, .ci/run | build, package, this file, CI |

## 7. Committed views

The CDL, .mag and LEF views are committed, and on every run signoff's rebuilt check compares them with the views just built. Each view names its source: the CDL in its first comment, the .mag in its generator property, and the LEF in its first line. After a schematic or a layout generator is changed, the committed views are refreshed with `make cdl layout views`. GDS and extraction results are never committed.

## 8. Packages

pytest is the only package taken from PyPI. It is installed into .venv with the test extra.
