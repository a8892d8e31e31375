# exvalo

exvalo is a small low-energy arithmetic cell library for IHP SG13G2 at 1.2 V,
built from Dual Value Logic (DVL) pass-transistor cells. It synthesises each
cell at transistor level from its Boolean functions, lays it out by writing a
Magic Tcl script, characterises it with ngspice, and ships LEF, Liberty and
Verilog views for people building adders and XOR-heavy datapaths. Every cell
uses the kit's `sg13_lv_nmos` and `sg13_lv_pmos` devices and the project's own
3.36 um row template.

This landing holds the cell template, the layout generator with its cell
router on a routing graph, the first four cells, the sizing study, which re-derives in ngspice the width ratios of
series devices, the synthesiser, which builds and proves the
transistor netlists of the DVL cells and their static CMOS twins, and the
characteriser, which gives the laid-out cells their Liberty and Verilog
views at the typical and slow corners. The routed block follows. What is
not built yet is listed in `signoff/pending`.

## Cells

| cell | function | state |
|---|---|---|
| exvalo_inv_1 | Y = !A | laid out and characterised, drawn and model checks pass |
| exvalo_tap | NWell tie to VDD, substrate tie to VSS | laid out, drawn checks pass |
| exvalo_and2_1 | X = A & B | laid out and characterised, drawn and model checks pass |
| exvalo_xor2_1 | X = A ^ B | laid out and characterised, drawn and model checks pass |
| exvalo_f3_1 | Y = !(B & C) \| (A & B & C) | synthesised and proved, not laid out |
| exvalo_maj3_1 | X = maj(A, B, C) | synthesised and proved, not laid out |
| exvalo_fa_1 | S = A ^ B ^ CI, CO = maj(A, B, CI) | synthesised with a shared XOR node and proved; its layout does not finish yet |

The comparison twins `and2_cmos`, `xor2_cmos`, `f3_cmos`, `maj3_cmos` and
`fa_cmos` are synthesised and proved as well. Each synthesised cell has a
cover report, `cells/NAME/NAME.cover.md`, beside its netlist.

`cells/library.toml` lists every cell of release 1, with the ones not built
yet marked `built = false`.

## Tools you need

| tool | used for |
|---|---|
| `signoff` | the project's sign-off; only a last line of `SIGNOFF PASS` is signed off |
| Magic 8.3 | painting layouts and writing GDS |
| KLayout and its Python module `klayout` | the pSD band step and the kit's DRC, through signoff |
| Netgen, ngspice | LVS and simulation, through signoff |
| Python 3.11 with `venv` | the package, and the environment in which `make check` runs the tests |
| IHP SG13G2 under `PDK_ROOT` | rules, Magic technology and device models |

`.ci/run` installs any missing Debian package, checks that `signoff` is on
`PATH` and that `PDK_ROOT` holds `ihp-sg13g2`, and then runs the test command
below and nothing else. It names no folder outside the repository and works
with an empty `HOME`.

## Set-up

Build the library:

    make

Run the tests:

    make check

`make` lays out every built cell into `build/` (`build/gds`, `build/mag`,
`build/lef` and the Magic script `build/NAME.tcl`) with the system's
`python3`, and then characterises every built cell that has a function
with `exvalo char` (`build/lib` and `build/verilog`). The layouts run two at
a time, each cell as its own make job, and Magic works for each cell in a
run folder of its own, `build/run/NAME`, from which the accepted `.mag` and
GDS are moved to `build/mag` and `build/gds`. The layouts keep going: a
cell whose layout does not finish writes no GDS, and the other cells are
still laid out and characterised. `exvalo char` then names the cell without
a layout, and `make` exits non-zero.

`make check` first proves every committed netlist that has a function with
`exvalo prove`. It then rebuilds the cells, lays out the test netlists of
`tests/cases` (a NAND2, an inverter at the synthesiser's narrow internal
widths, an inverter folded into two fingers, a transmission gate with
its control and data inverters, and two transmission gates into one output
pin with their gates crossed) and runs `exvalo check` on them for DRC and
LVS, and characterises the cells at both corners. `exvalo midpoints` then
simulates every arc between the index points of the committed Liberty (see
Characterisation). The unit tests run after that, because some of them
simulate the extracted netlists that characterisation leaves in
`build/extracted`. Last, `make check` re-runs the
sizing study into `build/sizing` and compares its ratios with
`studies/sizing/ratios.toml`, runs `signoff run signoff/exvalo.toml` over
the whole library and prints `signoff/pending`.

The signoff run plants faults one to three of the architecture in a copy of
the project and runs `python3 -m exvalo.cli synth` there, with
`build/venv/bin` first on `PATH` so that the copy finds z3. For fault
three the copy also lays out and characterises `exvalo_and2_1` again, and
signoff's `rebuilt` check must find its typical Liberty changed. A fourth
planted fault takes conflict sets out of the cell router's graph, and the
router's final check must then refuse a route and name M1.b.

Like `make`, `make check` keeps going. Every step runs even when an
earlier one failed, on whatever the earlier steps built. A layout that
failed is not tried again by a later step, `signoff run` judges the
library as it was built and fails on each missing GDS, and
`signoff/pending` is printed whatever the verdict. Each step prints its
name, whether it passed and its time in seconds as it finishes. At the end
`make check` lists the steps that failed and exits non-zero if there is
any, so CI takes the worse status of all steps.

These variables change a run, as in `make check PASSES=4` or
`make check SIGNOFF_OPTIONS="--only drc,lvs"`:

| variable | default | effect |
|---|---|---|
| `PASSES` | empty | adds `--passes PASSES` to every `exvalo layout` call, which caps the router's passes; empty leaves the router's own count |
| `SIGNOFF_CONFIG` | `signoff/exvalo.toml` | the configuration that the signoff step runs |
| `SIGNOFF_OPTIONS` | empty | options added to `signoff run`, such as `--only drc,lvs -v` |
| `STEPS` | `prove layout cases char midpoints test study-check signoff` | the steps of `make check`, in their order |
| `PYTHON` | `python3` | the interpreter that the environment is built from |

`tests/test_keep_going.py` runs the layout, char and signoff steps in a
copy of the project on `exvalo_inv_1`, `exvalo_xor2_1` and the tap with
`PASSES=1`, too few passes for `exvalo_xor2_1` to finish. Its signoff
configuration is `signoff/exvalo.toml` cut down to these three cells, run
with `SIGNOFF_OPTIONS="--only drc,lvs -v"`, because signoff prints the
items that pass only with `-v`. The test checks that the run fails, that
the inverter is still characterised and passes DRC and LVS, that signoff
fails on the XOR's missing GDS and that the pending list is printed. It
takes about half a minute.

`make check` prepares its own Python environment first. It makes the virtual
environment `build/venv` from `python3` (3.11 or newer), with the system's
site packages visible, and installs into it from PyPI only the packages of
`pyproject.toml` that are missing. Every Python step of `make check` then
runs with that environment's interpreter.

| package | needed for | where it comes from |
|---|---|---|
| `pytest` 7 or newer | the unit tests | installed into `build/venv` when the system lacks it |
| `klayout` 0.28 or newer | the pSD band step and the layout tests | the system's module where it is installed, otherwise installed into `build/venv` |
| `matplotlib` 3.6 or newer | the sizing study's plot and its test | installed into `build/venv` when the system lacks it |
| `z3-solver` 4.12 or newer | the proof of every synthesised netlist | installed into `build/venv` when the system lacks it |

pip runs with no cache, so nothing of it is kept in `HOME`. The Makefile
points matplotlib's settings and font cache at `build/matplotlib`, and the
sizing study gives each ngspice process its run folder as `HOME`, where
ngspice keeps its command history. `make clean`
removes the environment with the rest of `build/`, and the next `make check`
makes it again. Set `PYTHON` to build the environment from another interpreter, as in
`make check PYTHON=python3.11`.

## Sizing study

Re-derive the width ratios of series devices and redraw their plot:

    make study

The study runs both corners in parallel, one ngspice process each, and
prints its run time (about half a minute on two cores). It writes
`studies/sizing/ratios.toml`, `studies/sizing/sweep.csv` and
`doc/sizing_delay.png`, which are committed. `doc/sizing.rst` names the run
that made its figures, so update it in the same change. `make check` fails
when a re-derived ratio differs from the committed one by more than 1 %.

## Synthesis

Synthesise a cell, prove it and write its netlist and cover report:

    python3 -m exvalo.cli synth --node "X = A ^ B" --func "S = X ^ CI" --func "CO = maj(A, B, CI)" --name fa
    python3 -m exvalo.cli synth --func "Y = A ^ B" --style cmos --name xor2_cmos
    python3 -m exvalo.cli prove exvalo_fa_1

`--node` declares an internal node, here the XOR that S and CO share. The
node is synthesised first and restored by its own inverter, and each later
network uses it where that saves devices.

Both commands need z3, so run them with `build/venv/bin/python` or an
interpreter that has `z3-solver`. `make synth` re-synthesises every `dvl`
and `cmos` cell of `cells/library.toml` into `cells/`. Commit what it
writes, because a unit test fails when a committed netlist or cover report
differs from a fresh run. `doc/synthesis.rst` describes the method, the
sizes, the proof and the cover report.

## Characterisation

Characterise the built cells at both corners:

    python3 -m exvalo.cli char --corners typ,slow

`exvalo char` extracts each cell's layout with `signoff extract` into
`build/extracted`, simulates the extracted netlist in ngspice with one
process per corner, and writes one small Liberty library per cell and
corner to `build/lib/CORNER/NAME.lib`, the merged library
`build/lib/exvalo_CORNER.lib` and the Verilog model `build/verilog/NAME.v`.
Name cells to characterise only those. A cell without `build/gds/NAME.gds`
is reported as having no layout and left out of the extraction, and its
views of an earlier run are deleted. The other cells are characterised as
usual, and `exvalo char` exits non-zero at the end. A cell that you name
fails in the same way. It refuses a netlist in which an
input pin reaches a source or drain, and names the pin and the device. The
whole library takes about a minute on two cores. `doc/characterisation.rst`
gives the method, the own checks and the time per cell.

The committed views are `lib/typ/`, `lib/slow/` and `cells/NAME/NAME.v`.
`make views` copies the built ones there, with the LEF files. signoff's
`rebuilt` check compares each committed view with the one just built, so
run `make views` and commit its output whenever a change is meant to move
the figures.

Check the committed Liberty between its index points:

    python3 -m exvalo.cli midpoints --corners typ,slow

`exvalo midpoints` simulates each characterised cell's extracted netlist at
the middle of every table cell and of its edges, and compares the slowest
side state's delay and slew with what static timing reads there by
bilinear interpolation. A point passes within 5 % or 2 ps of ngspice. It
writes every point to `build/midpoints/points.csv`, prints each cell's
worst point, and exits non-zero when a cell and corner misses without a
`release1:midpoints:NAME/CORNER` row in `signoff/pending`, or has such a
row and passes. Run `exvalo char` first, which leaves the extracted
netlists.

`make widths` then writes `doc/widths.rst`, the width table of
`doc/template.rst`. It gives each release cell's lower bound, the shortest
width that its rows of fingers allow, beside the drawn width from `lef/`
and the kit cell's width from the kit's LEF.

## Reading the sign-off

The last line of `signoff run` is the verdict. `SIGNOFF PASS` means every
check passed and is the only verdict that signs the library off.
`SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`
with its reason. Until the routed block exists, a whole run ends
`SIGNOFF OPEN`.

## Working on one cell

Lay out one cell and sign it off alone, with the tap beside it:

    python3 -m exvalo.cli layout exvalo_inv_1
    python3 -m exvalo.cli char exvalo_inv_1
    python3 -m exvalo.cli check exvalo_inv_1

`exvalo layout NAME --passes N` caps the router's passes for that run. A
cell that does not finish within them writes no GDS. The tap has no
routing and ignores the option.

`exvalo tracks NAME` places and draws a cell's devices without routing
them and prints the free Metal1 tracks of the block over each site column.
`--rails W` counts with rails W um wide instead of the template's, and
refuses a width that breaks the template's own checks. It needs no
layout, so it also counts a cell that the router does not finish yet,
such as `exvalo_fa_1`.

`exvalo check` judges the Liberty that `exvalo char` left in
`build/lib/typ` and `build/lib/slow`, so characterise the cell first when
you want its logic, liberty and arcs checks. A routed block does not exist
yet, so the single-cell run ends `SIGNOFF FAIL` on `routed` alone.

After `pip install .` the same commands are `exvalo layout`, `exvalo char`
and `exvalo check`. `exvalo check` passes any option that it does not know to
`signoff run`, so `exvalo check exvalo_inv_1 --only drc,lvs` runs two checks.
A netlist outside `cells/` takes `--folder` and `--build`, as `make check`
does for `tests/cases/nand2`. A name with no netlist at
`FOLDER/NAME/NAME.spice` stops `exvalo check` with that path and a non-zero
exit before `signoff run` starts.

The placer sets each row of fingers as a chain, with each transmission
gate's two devices in one column. The cell router works on a routing graph
that it builds once for each cell, places every gate contact itself, and
negotiates the nets apart pass after pass. Each pin's Via1 landing on one
of the block's Metal2 tracks, with that track's Metal2 way to the cell's
edge kept free, is negotiated with the routes. `exvalo layout` prints the
graph's size, the passes and the processor time. A cell with two or more
pass networks and more than eight columns, such as the full adder, is laid
out in parts that run in parallel, and the parts are then joined.
`doc/template.rst` describes the router, the layout times and why the full
adder is not laid out yet.

Time the layouts of every cell and test case, and those of a second tree
such as a clone of an earlier commit:

    studies/layout_time/run.sh build/layout_time.csv ../other-clone 4

The last number is how many layouts run at a time. The committed
`studies/layout_time/times.csv` is the run that `doc/template.rst` names.

Generated views go to `build/` only. When a change is meant to move the
committed LEF, Liberty or Verilog files, copy them by hand with `make views`
and commit them. CI never does, so signoff's `rebuilt` check compares the
committed views with the ones it has just built.

## Documents

| document | holds |
|---|---|
| `doc/template.rst` | the cell template, each value with its governing rule |
| `doc/sizing.rst` | the sizing study: method, ratios at both corners, the choice of W0 and the hand check |
| `doc/characterisation.rst` | the characteriser: method, own checks, time per cell and corner |
| `doc/synthesis.rst` | the synthesiser: expressions, map and cover, branches, merge, sizes, proof, CMOS twin and the release cells' device counts |
| `doc/design_review.rst` | the project's table of the design review's findings |
