# etchloop

etchloop sizes and draws differential cascode voltage switch logic (DCVSL) standard cells for SKY130 thick-oxide rows. The cells use the kit's `sky130_fd_pr__nfet_g5v0d10v5` and `sky130_fd_pr__pfet_g5v0d10v5` at 3.3 V on a 4.07 um row with a 0.48 um site. Every layout is generated from source with klayout.db PCells, extracted and judged by the sign-off command, and simulated in ngspice on the extracted netlist.

## Getting started

On a fresh machine, from the repository root:

| command | what it does |
|---|---|
| `make` | creates a Python environment in build/venv, installs etchloop into it, and builds the library: every cell's GDS, schematic, LEF and Verilog, whose delays come from the committed tt Liberty file, the test layouts of the row template, and the Liberty files of the three corners, characterised on the extracted cells; then it places and routes the release 1 block with OpenROAD into build/block |
| `make check` | builds the library as `make` does, characterising it anew at tt, ss and fs and printing the minutes of each step, re-simulates the sizing loop's committed choices and their grid neighbours (`make check-sizing`), then runs the tests, the device check, sign-off's DRC and LVS on the test layouts, builds the block and runs its own checks (pairs, tap distance, logic and timing), compares the cells and the block with the kit's thick-oxide cells and rewrites doc/results.rst (`make compare`), runs the kit's full KLayout deck with its front-end rules and the project's margin deck on every cell alone, the test layouts, the abutment array and the block, the contact count, which rewrites reports/contacts.md, and `signoff run signoff/etchloop.toml`, then prints the open items |

`.ci/run` installs the Debian packages it needs and calls `make check`.

The committed sizes in cells/sizes.toml are the sizing loop's choice. `make size` runs the loop over its whole grid (the last run took 38.8 minutes with 7 workers on 8 cores; `SIZE_WORKERS` sets the workers, 8 by default), writes cells/sizes.toml, reports/sizing/ and doc/sizing.rst, and then rebuilds the views and the Liberty files of the chosen sizes. CI does not run it.

## Tools

The project needs the tools of the machine image on PATH: `signoff`, Magic, Netgen, ngspice, KLayout, Icarus Verilog, OpenROAD and OpenSTA (`sta`), with the kit in `$PDK_ROOT/sky130A`.

The sign-off is `signoff run signoff/etchloop.toml`. Its last line gives the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which holds one row for every figure, cell, check and fault not met or not built yet.

## Layout of the repository

| path | contents |
|---|---|
| etchloop/ | the package: rule table, row template, device PCell, cell generators, schematic and view writers, checks of the cells and the block, the ratio and switching benches, the sizing loop and the characteriser |
| cells/ | sizes.toml and the generated schematics, LEF and Verilog of every cell (each names its generator) |
| block/ | the release 1 block's netlist generator, platform generator, OpenROAD flow, stream writer, behavioural model and testbench |
| lib/ | the Liberty files at tt, ss and fs, which `make lib` copies from build/lib |
| benches/ | the project's ngspice benches that sign-off runs (tie cell, DCVSL outputs); the ratio, leakage and same-bench comparison benches are command benches in etchloop/ |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| tests/ | pytest, with cases/ (inputs written for the tests), fixtures/ (files taken from elsewhere, among them the kit's thick-oxide cells that the comparison reads) and faults/ (planted test bugs) |
| doc/ | the reference manual |
| reports/ | short generated reports, each naming the command and the commit that made it (the contact count and the sizing loop's candidate tables) |

GDS, extracted netlists, routed results and all other built files go into build/ and are never committed.
