# flow-quad

flow-quad is a library of layout primitives for IHP SG13G2, built on laygo2 templates and grids, and the wideband Gilbert-cell mixer core that is drawn with it. The mixer core and its bias block exist as xschem schematics, sized at the three corners of the specification (the mixer core sizing record). The bias block and the core's tail array are laid out, and the core itself is not drawn yet. Every layout and netlist is built from source by make, and the command `signoff` judges the result.

## 1 Fresh machine

The machine must hold the IHP SG13G2 kit under `$PDK_ROOT` and the tools of Section 3. Two commands are needed.

| Purpose | Command |
|---|---|
| Main job: kit templates, every cell's GDS, SPICE, pin list and JSON, the mixer netlist from the schematics, and the tail array's merged netlist, under build/ | `make` |
| Tests: builds first, checks that every guard ring is closed and that every cell meets the wide-line metal spacing rules, has signoff extract every cell with matched legs, then runs pytest (the leg-matching check among it) | `make test` |

The first `make` creates a Python 3.11 environment in .venv and installs the package into it. On a fresh clone with an empty HOME, held to two cores, `make` took 26 s to 28 s, most of it in pip, and the whole of .ci/run 2 min 20 s.

## 2 Sign-off

`signoff run signoff/mixer.toml` (or `make signoff`) judges what make built. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which holds every row, cell, fault and view of the specification that is not met or not built yet. CI (.ci/run) prints that list after each run, and no release is cut while it holds a row. The kit's KLayout deck, as signoff runs it, does not report a space under the wide-line rules (M1.e, M1.f, Mn.e, Mn.f) between two wide lines, so `make spacing` checks those rules on every cell of the table as part of `make test`.

## 3 Tools and packages

The project needs the tools in the following table. They are found on PATH.

| Tool | Used for |
|---|---|
| signoff | The project's sign-off: DRC, LVS, extraction, specification rows and faults |
| KLayout | Runs the kit's SG13_dev PCells to make the device templates |
| xschem | Netlists schematic/ into build/spice/mixer_core.spice with the kit's xschemrc |
| Magic, Netgen | Called by signoff |
| ngspice | Called by signoff for the benches, by the tests of the FFT and probe scripts, and by the hand analysis for its operating points and stage simulations |
| Python 3.11 | The primitive library |

The Python packages are installed from PyPI by pyproject.toml. laygo2 is pinned at 0.6.9 as the plan names it, and PyPI serves that version. laygo2 0.6.9 imports matplotlib and PyYAML when it is loaded, so both are listed although the project draws no plots and reads no YAML. scipy solves the resistance networks of the leg check. sympy derives the closed forms of the hand analysis. GDS is written by the klayout package, since laygo2's own writers need gdspy and drop instance transforms (doc/laygo2_report.rst).

## 4 Repository

The sources are arranged as in the following table.

| Path | Contents |
|---|---|
| flowquad/kit_templates.py | KLayout script: kit PCells to template cells and their record of box and pins, MOS units of several gate fingers included |
| flowquad/tech.py | Layers, rule values, laygo2 templates and grids |
| flowquad/primitives/ | hbt_pair and quad on one shared row builder, rppd_array and rsil_array, guard_ring, diff_route, hv_mirror, mos_array (the two-dimensional common-centroid NMOS array of the tails and MNR), and joined_route, which joins two of them through a diff_route; mixer_bias, the layout of the bias block |
| flowquad/ring_check.py | Ring check: every ring of a cell's record covered by its tap layers in the GDS and enclosing the rest of the cell but its declared passages (`make rings`) |
| flowquad/metal_space.py | Metal space check: the wide-line rules M1.e, M1.f, Mn.e and Mn.f of each cell's GDS, with the kit's values, for the spaces between two wide lines that the kit's deck does not report (`make spacing`) |
| flowquad/pin_check.py | Pin check: the port shapes of each cell's GDS against its pin list and .subckt ports (`make pins`) |
| flowquad/leg_check.py | Leg-matching check: differential legs equal in R and C, from Magic's netlist or a trace of the GDS (`make legs`) |
| flowquad/export.py | laygo2 design to GDS through klayout.db |
| flowquad/fft.py | Post script of the benches: tone amplitudes from a coherent window |
| flowquad/hbt_probes.py | The headroom bench's list of every npn13G2, from the netlist, and its check |
| flowquad/startup.py | Post script of the startup bench: ratio to the forced start-up-free current, time to 95 % and start-up current across the sense resistor RSU |
| flowquad/merge.py | Parallel MOS fingers of a C-only extracted netlist merged into one device each, for the tail array that signoff simulates (`make merged`) |
| flowquad/sweep.py | Post script of the IF sweep, RF sweep and compression benches: 3-dB bandwidth, IF peaking and input 1-dB compression from runs appended to one file |
| flowquad/ripple.py | Post script of the ripple bench: supply rejection from the direct form at 100 MHz and from the short form with the frozen-LO change at 1 MHz |
| flowquad/analysis/ | Hand analysis of the core: kit values and operating points, the three-frequency conversion matrix, sympy closed forms, stage simulations, the report (`make analysis`) and the comparison with the simulated sweeps at tt (crosscheck.py) |
| schematic/ | xschem schematics and symbols of mixer_core and mixer_bias |
| benches/ | ngspice decks of the benches that signoff runs |
| layout/cells.toml | The primitive cells that make builds and signoff judges |
| signoff/ | Sign-off configuration, the locked specification table and the open items |
| tests/ | pytest cases; tests/cases holds the project's own inputs, tests/faults the planted faults |
| doc/ | Design review record, the mixer core sizing record, the start-up crossings record, the hand analysis, the primitives datasheet, the bias block datasheet and the laygo2 report |

## 5 Known issues

Faults that break the kit's rules or the project's own limits, and that `signoff run signoff/mixer.toml` does not show, are listed in the following table. What signoff shows as failing stands in signoff/pending instead.

| Name | Figure | State |
|---|---|---|
| Kit deck: M1.e, M1.f, Mn.e, Mn.f | The kit's KLayout deck reports no space under these rules between two wide lines face to face, nor beside an edge whose jogs keep every edge pair under the rule's run | `make spacing` checks the four rules on every listed cell (primitives datasheet, Section 6.3), and all 47 pass |
| mixer_bias at a 0.3 um ring | Four Metal2 and Metal3 squares of 0.12 um2 on the ring tie stack, under the 0.144 um2 of M2.d and M3.d, in the kit's deck on a cell built outside the table at a35f47d. With the least devices and that ring the block does not draw. | Not listed and not mended (design review record, Section 9, item 9) |
