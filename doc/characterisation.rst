Characterisation
================

This page describes how ``exvalo char`` measures the library's cells in
ngspice and writes their Liberty and Verilog views. It gives the method, the
files you get, the time each cell takes and the cases that the command
treats differently.

Design
------

``exvalo char`` characterises the cells as they are laid out. It first runs
``signoff extract signoff/exvalo.toml`` on the cells you name, which writes
``build/extracted/N.spice`` for each of them. The command deletes the old
netlists before it extracts, so a failed extraction cannot leave a stale one
behind.

It then writes one deck per cell and corner and starts one ngspice process
per corner, all corners at once. The kit's compiled device models load once
in each process, through ``.spiceinit``, and each deck reads the corner's
model cards once for all its runs. Each process runs on one thread
(``set num_threads=1`` in the run script and ``OMP_NUM_THREADS=1``), so the
usual two corners need two cores. Each corner has its own run folder,
``build/char/<corner>/``, which the command deletes and makes again at every
run.

.. list-table:: Files of a corner's run folder
   :header-rows: 1
   :widths: 25 75

   * - File
     - Holds
   * - ``.spiceinit``
     - A copy of the kit's ``$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit``
   * - ``N.cir``
     - One cell's deck. It loads the corner's section of
       ``cornerMOSlv.lib``, sets the temperature and the simulator options,
       includes the netlist, and places the supplies, one source per input
       and one load per output. Its ``.control`` block holds every run of
       the cell.
   * - ``run.cir``
     - The corner's script, which sources each cell's deck in turn in the
       one ngspice process
   * - ``ngspice.out``
     - Everything that ngspice printed

ngspice starts in the run folder with ``PDK=ihp-sg13g2`` and with HOME set
to the run folder. The machine's default ``PDK`` names another kit, and
ngspice keeps its command history in HOME.

A run is one simulation in a deck's ``.control`` block. A leakage run is an
operating point in one input state. A transient run switches one input in
one side state at one grid point and measures every output that switches.
The full adder's S and CO are therefore measured in the same transients.
Each deck prints a progress line for every event, and ``exvalo char`` passes
it on, followed by the time that each cell took at each corner.

You run it on every built cell at both corners with::

    make char

which calls ``exvalo char --corners typ,slow``. Without names the command
takes every cell that ``cells/library.toml`` marks as built and that has a
function. You can name cells and corners yourself::

    exvalo char exvalo_xor2_1 --corners typ

.. list-table:: Options
   :header-rows: 1
   :widths: 25 75

   * - Option
     - Meaning
   * - ``NAME ...``
     - Cells to characterise. The default is every built cell with a
       function.
   * - ``--corners``
     - Corners of ``signoff/exvalo.limits.toml``, separated by commas. The
       default is ``typ,slow``.
   * - ``--folder``
     - Folder that holds ``NAME/NAME.spice``, ``cells`` by default
   * - ``--build``
     - Folder for the outputs, ``build`` by default
   * - ``--schematic``
     - Simulate the schematics instead of the extracted layouts (see
       Special cases)

A failed run prints ``exvalo char:`` and its reason on stderr and exits
with status 1. The reason names the cell, the corner, the event and the grid
point where it can. A line of ngspice output that contains ``error``,
``failed`` or ``fatal``, such as a failed measure, fails the cell's run at
that corner and names the run where the line names one. A deck that
ngspice cannot load is named by the progress line that the run script
prints before it sources each deck. ngspice runs under ``stdbuf -oL`` where
it is installed, so that its error lines stay in order with its other
output.

Method
------

Every value below is read from ``exvalo/char/``. The module and name are
given where a constant holds it.

.. list-table:: Method
   :header-rows: 1
   :widths: 25 75

   * - Item
     - Value
   * - Thresholds
     - Delay from the input's 50 % point to the output's last 50 %
       crossing. Slew between the output's last 20 % and 80 % crossings.
       These are the kit's Liberty thresholds, and the Liberty header
       states them.
   * - Driver
     - A straight ramp from rail to rail lasting slew / 0.6
       (``plan.SLEW_SHARE``), starting 0.02 ns into the run
       (``deck.LEAD``). The other inputs are held at their rails.
   * - Simulator options
     - ``klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15``
       (``deck.OPTIONS``), the options of signoff's own decks, with
       ``abstol`` at 1 nA per volt of supply (``deck.ABSTOL_PER_VOLT``)
   * - Slew index
     - 0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263 and 2.5074 ns
       (``plan.SLEWS``), the kit's seven index points with 0.05 ns added
   * - Load index
     - 0.001, 0.002, 0.004, 0.008, 0.015, 0.0234, 0.039, 0.0648, 0.108,
       0.18 and 0.3 pF (``plan.LOADS``), the kit's seven index points with
       2, 4, 8 and 15 fF added, times the cell's drive from
       ``cells/library.toml``
   * - Grid
     - 8 by 11 for a cell of at most 10 devices in its schematic
       (``plan.DEVICE_LIMIT``). A larger cell gets 6 by 6
       (``plan.COARSE_SLEWS`` and ``plan.COARSE_LOADS``), which is 0.0186,
       0.174, 0.3294, 0.6408, 1.263 and 2.5074 ns by 0.001, 0.004, 0.015,
       0.039, 0.108 and 0.3 pF times drive.
   * - Nominal point
     - 0.174 ns and 0.039 pF times drive, in both grids
   * - Side states
     - Every single-input edge in every state of the other inputs. An edge
       that switches an output runs at every grid point. An edge that
       switches none runs at the nominal point only, for the pin
       capacitance.
   * - Delay and slew tables
     - At each point the delay of the slowest side state and the largest
       slew over the side states, each taken apart
   * - Transient window
     - From ``deck.window``. The run ends at 0.02 ns + ramp +
       3 × (1.2 V / VDD) × (0.25 ns + 25 ns/pF × load / drive + ramp). At
       a thousandth of the window before its end, every output must lie
       within 2 % of the swing from the rail that its function gives
       (``deck.SETTLED``), or the run fails.
   * - Time step
     - A fixed count of 100 steps per window (``deck.STEPS``). The step is
       both the print step and the largest step.
   * - Pin capacitance
     - The charge that the switching input's source delivers over the
       window, over the swing, at the nominal point. Liberty gets the
       largest over every side state, including the edges that switch no
       output, with rise and fall apart. ``capacitance`` is the greater of
       the two.
   * - Leakage
     - An operating point in every input state. Each ``leakage_power``
       entry is the power from all sources, the supply's and that of every
       input held high. ``cell_leakage_power`` is the mean over the states.
   * - Energy
     - The charge drawn from VDD over the window, times VDD, less the
       leakage and less the charge into every rising output's load times
       VDD. See below.
   * - Timing sense
     - From the function. S of the full adder is ``non_unate`` and CO is
       ``positive_unate``.

The energy of a transient is taken from the supply alone. Input pins reach
only gates, so no input delivers charge to the cell's nodes through a pass
device. The input's own charge belongs to its pin capacitance and is not
counted again in the energy. The leakage subtracted is the supply current of
the start state up to the middle of the ramp and that of the end state after
it. The charge into each rising output's load is integrated on the same time
points as the supply's charge, so that the two integration errors cancel.
A load whose charge differs from its capacitance times VDD by more than
2 % fails the run. What is left is split equally between the outputs that switched,
because a power tool adds one internal energy entry for each output that
toggles. The table holds the mean over the side states at each point.
Liberty's ``rise_power`` and ``fall_power`` are keyed by the output's edge.

The index adds points to the kit's where an output inverter's delay and
slew bend too sharply for a straight line. Below about 20 fF and 0.1 ns
they bend most, and at the midpoints of the kit's index static timing
read exvalo_inv_1's delay up to 14 % low, between 1 fF and 23.4 fF. The added points keep bilinear interpolation
within the specification's 5 % or 2 ps for every characterised cell, and
``exvalo midpoints`` shows it at every midpoint of every table (see
Between index points). The larger cells have a longer intrinsic delay, so
the same bends are a smaller share of their figures and the coarse grid
serves them.

The slew is taken apart from the delay. The slowest side state can change
between two index points, and a slew taken from its run then jumps, in
exvalo_xor2_1 by more than two times at 1 fF, which no index can
interpolate. The largest slew over the side states is also the safe value
for the stage that the output drives.

Outputs
-------

.. list-table:: Views that exvalo char writes
   :header-rows: 1
   :widths: 35 65

   * - File
     - Holds
   * - ``build/lib/<corner>/N.lib``
     - One library per cell and corner, each with its own header, in ns,
       pF, pJ for internal energy and pW for leakage
   * - ``build/lib/exvalo_<corner>.lib``
     - Every ``.lib`` file in ``build/lib/<corner>/`` merged into one
       library for the block, with one header and each table template once
   * - ``build/verilog/N.v``
     - The cell's model, with a ``specify`` entry per arc. Its rise and
       fall delays are the ``cell_rise`` and ``cell_fall`` entries at the
       nominal slew of 0.174 ns and load of 0.039 pF times drive, from the
       typ corner, and a comment names the entry. A run without typ leaves
       the Verilog models alone.

Before it simulates, ``exvalo char`` deletes the Liberty files of the cells
and corners it is about to run, and their Verilog models when typ is among
the corners, so a failed run leaves no old view behind.

The merged library takes every cell file in the corner's folder, so after a
run on one cell it still holds the other cells from earlier runs.

Nothing in ``build/`` is tracked. When a change is meant to move the
committed views, you copy them with::

    make views

which puts ``build/lib/<corner>/N.lib`` into ``lib/<corner>/`` and
``build/verilog/N.v`` into ``cells/N/N.v``, with the layouts' LEF. CI never
runs it, so signoff's ``rebuilt`` check compares the committed views with
the ones CI has just built.

Run times
---------

Each time below is the cell's time at one corner as ``exvalo char`` or
``exvalo midpoints`` prints it. It runs from the cell's first progress line
to its last, so it leaves out Python and the reading of the deck. The
corners ran at the same time, one ngspice process each on one thread. The
runs were made one after another on one machine, with nothing else running
on it.

.. list-table:: Runs
   :header-rows: 1
   :widths: 10 60 30

   * - Run
     - Command
     - Whole command
   * - A
     - ``exvalo char``, the default cells and corners, on the extracted
       netlists (2026-12-22, ngspice-45)
     - 48.5 s for 3 cells at 2 corners
   * - M
     - ``exvalo midpoints``, the default cells and corners, on the
       committed views and the netlists of run A (2026-12-22, ngspice-45)
     - 109.3 s for 3 cells at 2 corners
   * - B
     - ``exvalo char exvalo_fa_1 --schematic --corners typ --build
       /tmp/fa_typ``, and the same with ``--corners slow --build
       /tmp/fa_slow``, both at once (2026-12-22, ngspice-45)
     - 180.2 s at typ and 172.6 s at slow
   * - C
     - ``exvalo char exvalo_inv_1 exvalo_and2_1 exvalo_xor2_1 --schematic
       --corners typ --build /tmp/small_typ``, and the same with
       ``--corners slow --build /tmp/small_slow``, both at once
       (2026-12-22, ngspice-45)
     - 46.4 s at typ and 42.8 s at slow
   * - F
     - ``exvalo midpoints exvalo_fa_1`` on the Liberty of run B, with the
       committed schematic in place of the extracted netlist
       (2026-12-22, ngspice-45)
     - 374.0 s at 2 corners

.. list-table:: Measured time per cell and corner
   :header-rows: 1
   :widths: 18 14 11 11 13 11 11 11

   * - Cell
     - Netlist
     - Devices
     - Grid
     - Transients
     - typ (s)
     - slow (s)
     - Run
   * - exvalo_inv_1
     - extracted
     - 2
     - 8 by 11
     - 176
     - 2.6
     - 3.3
     - A
   * - exvalo_and2_1
     - extracted
     - 10
     - 8 by 11
     - 356
     - 21.6
     - 22.6
     - A
   * - exvalo_xor2_1
     - extracted
     - 12
     - 6 by 6
     - 288
     - 22.6
     - 20.6
     - A
   * - exvalo_fa_1
     - schematic
     - 28
     - 6 by 6
     - 864
     - 180.0
     - 172.4
     - B
   * - exvalo_inv_1
     - schematic
     - 2
     - 8 by 11
     - 176
     - 3.2
     - 2.6
     - C
   * - exvalo_and2_1
     - schematic
     - 10
     - 8 by 11
     - 356
     - 22.3
     - 20.3
     - C
   * - exvalo_xor2_1
     - schematic
     - 12
     - 6 by 6
     - 288
     - 20.6
     - 19.7
     - C

.. list-table:: Measured time per cell and corner of exvalo midpoints, runs M and F
   :header-rows: 1
   :widths: 25 15 20 20 20

   * - Cell
     - Index
     - Transients
     - typ (s)
     - slow (s)
   * - exvalo_inv_1
     - 8 by 11
     - 454
     - 7.7
     - 5.6
   * - exvalo_and2_1
     - 8 by 11
     - 908
     - 51.7
     - 52.1
   * - exvalo_xor2_1
     - 6 by 6
     - 680
     - 49.2
     - 50.0
   * - exvalo_fa_1, schematic, run F
     - 6 by 6
     - 2,040
     - 372.9
     - 373.2

The full adder's 864 transients are its 24 events (three inputs, four side
states, two edges) at 36 points each. Every event switches S, and 12 of
them switch CO as well. It took about 0.21 s per transient at either
corner.

An 8 by 11 index has 227 midpoints and a 6 by 6 index 85, so
``exvalo midpoints`` runs about 2.6 times as many transients as ``exvalo
char`` on the fine grid and 2.4 times as many on the coarse one.

The full adder is not laid out yet, so its time is the schematic's. Runs A
and C put the same three cells through both netlists. The schematic took
from 21 % less to 23 % more time than the extracted netlist, with no steady
sign, so the extracted capacitors cost less than the spread between runs.
The projection below takes the full adder's extracted time as equal to its
schematic time.

Projection for CI
~~~~~~~~~~~~~~~~~

The projection covers the release cells with arcs, at both corners in
parallel on two cores, for ``exvalo char`` and ``exvalo midpoints``
together. It takes the greater of the two corners where both were
measured. An estimate scales with device count times transient count at
7.44 ms per device and transient, the full adder's rate in run B and the
highest of the measured cells with more than two devices (6.3 to 6.5 ms
for and2 and xor2 in run A). Transient counts of exvalo_f3_1,
exvalo_maj3_1 and exvalo_fa_1 come from ``deck.plan_runs`` and
``midpoints.planner`` on their committed schematics. Device counts of
exvalo_inv_4 and exvalo_buf_2, whose netlists are not written yet, are
those of their kit references.

.. list-table:: Characterisation and midpoint time per corner, release cells
   :header-rows: 1
   :widths: 16 8 10 12 10 12 10 22

   * - Cell
     - Devices
     - Grid
     - Transients, char
     - char (s)
     - Transients, midpoints
     - midpoints (s)
     - Basis
   * - exvalo_inv_1
     - 2
     - 8 by 11
     - 176
     - 3.3
     - 454
     - 7.7
     - Measured, runs A and M
   * - exvalo_inv_4
     - 2
     - 8 by 11
     - 176
     - 3.3
     - 454
     - 7.7
     - Estimate, as exvalo_inv_1. The loads scale with drive, so the
       windows do not grow.
   * - exvalo_buf_2
     - 4
     - 8 by 11
     - 176
     - 5.2
     - 454
     - 13.5
     - Estimate, by device and transient count
   * - exvalo_and2_1
     - 10
     - 8 by 11
     - 356
     - 22.6
     - 908
     - 52.1
     - Measured, runs A and M
   * - exvalo_xor2_1
     - 12
     - 6 by 6
     - 288
     - 22.6
     - 680
     - 50.0
     - Measured, runs A and M
   * - exvalo_f3_1
     - 16
     - 6 by 6
     - 234
     - 27.9
     - 510
     - 60.7
     - Estimate, by device and transient count
   * - exvalo_maj3_1
     - 23
     - 6 by 6
     - 444
     - 76.0
     - 1,020
     - 174.5
     - Estimate, by device and transient count
   * - exvalo_fa_1
     - 28
     - 6 by 6
     - 864
     - 180.0
     - 2,040
     - 373.2
     - Measured on the schematic, runs B and F
   * - exvalo_dff_1
     - 32
     - 6 by 6 clock to Q, 3 by 3 setup and hold
     - about 450, each two edges long
     - 215.2
     - 170, each two edges long
     - 80.9
     - Estimate, by device and transient count, each transient counted
       twice
   * - Total
     -
     -
     - about 3,600
     - 556.1
     - about 6,900
     - 820.3
     - 22.9 min per corner

The flip-flop's netlist, its setup and hold runs and its midpoint runs are
not written yet. Its estimate takes the 32 devices of the kit's
``sg13g2_dfrbpq_1``, which has a reset that exvalo_dff_1 does not, so it
errs long. Its runs are 72 clock-to-Q transients (two edges at 36 points),
360 setup and hold steps (four tables at 9 points with an assumed 10
bisection steps each) and 20 minimum pulse width steps, and its midpoint
runs are the clock-to-Q tables' 85 midpoints of two edges. Each holds a
data edge and a clock edge, so each is counted as two transients.

With both corners in parallel, each command takes about as long as its
slower corner, plus a few seconds for extraction and Python (run A took
48.5 s against 46.8 s for its slower corner). The projection is therefore
about 23 minutes against the 25 minutes that the CI budget gives
characterisation, and it assumes that CI's cores are as fast as those that
ran A, B, C, M and F. The machine of this page's earlier runs took 36 ms for
each of exvalo_inv_1's transients where run A took 15 ms. At that speed
the projection would be about 55 minutes, past CI's whole budget, so CI's
printed step times are the check as each cell joins.

If a measurement passes the line, you cut points, never a table or an arc.
The first cut would be the full adder's and the flip-flop's, because
together they are 62 % of the total, and ``exvalo midpoints`` must then
still pass on the coarser index.

Full adder schematic at typ
~~~~~~~~~~~~~~~~~~~~~~~~~~~

These are schematic-level figures from run B at typ, read from its
``exvalo_fa_1.lib`` at the nominal point of 0.174 ns and 0.039 pF. The
delay is the slowest side state's. The energy is the mean over the side
states and leaves out the load's CV^2.

.. list-table:: exvalo_fa_1 schematic, typ, nominal point
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Arc
     - Delay, output rising (ps)
     - Delay, output falling (ps)
     - Energy, output rising (fJ)
     - Energy, output falling (fJ)
   * - A to S
     - 467.3
     - 456.7
     - 13.29
     - 15.07
   * - B to S
     - 466.2
     - 461.6
     - 11.39
     - 12.04
   * - CI to S
     - 340.2
     - 338.0
     - 6.07
     - 7.17
   * - A to CO
     - 446.0
     - 428.3
     - 8.81
     - 9.76
   * - B to CO
     - 473.0
     - 476.0
     - 9.54
     - 9.87
   * - CI to CO
     - 322.3
     - 338.5
     - 6.33
     - 7.41

The same run gives pin capacitances of 2.41 fF on A, 1.21 fF on B and
2.41 fF on CI, and a mean leakage of 301 pW.

Own checks
----------

signoff's ``arcs`` check simulates every kind of table again at one point
and compares it with ngspice, but it compares energy only as rise plus
fall within a factor of 1.35 and does not judge which table entry a
Verilog delay is. The project checks these figures itself, each at one
point, in the unit tests of ``tests/test_char_checks.py``.

.. list-table:: Own checks
   :header-rows: 1
   :widths: 22 48 30

   * - Figure
     - Check and result
     - Test
   * - Rise and fall energy
     - exvalo_inv_1, A to Y, typ, 0.0186 ns and 0.001 pF. The hand value
       is VDD^2 times the capacitance that the output switches, taken from
       the extracted netlist. It adds the junctions of the two drains from
       their extracted area and perimeter with the kit's JUNCAP2 values
       (0.606 fF), the wiring capacitors to the supplies (0.451 fF), the
       wiring capacitor to A counted twice (0.127 fF) and the gate-drain
       overlap and fringe of both devices counted twice (1.630 fF). That is
       2.814 fF and 4.053 fJ. Liberty's ``rise_power`` is 3.801 fJ, 0.938
       of the hand value, inside the test's bound of 0.65 to 1.5. Its
       ``fall_power`` is -0.509 fJ and must stay under a quarter of the
       rise, so a factor of 2 or swapped rise and fall fails. The fall is
       negative because the charge that A's rising edge couples into VDD
       flows back into the supply.
     - ``test_inverter_energy_against_hand_calculation``, on the committed
       Liberty and on a fresh one-point run
   * - Verilog delays
     - Every ``specify`` delay of exvalo_inv_1, exvalo_and2_1 and
       exvalo_xor2_1 equals, as written, the Liberty entry that its
       comment names. The checker refuses a delay 1 ps off, swapped rise
       and fall, a point that is not in the index and a missing path.
     - ``test_specify_delays_are_the_named_liberty_entries`` and the
       ``test_specify_checker_refuses_*`` tests
   * - Delay against a finer step
     - exvalo_inv_1 at typ, 0.174 ns and 0.039 pF, with 100 steps and with
       1,000 steps per window. Rise 192.373 ps against 192.335 ps, fall
       172.580 ps against 172.751 ps, inside the test's 1 % or 1 ps.
     - ``test_delay_at_a_tenth_of_the_time_step``

Pin capacitance has no own check, because signoff's ``arcs`` check
compares it with charge over swing in ngspice in every side state. For
exvalo_xor2_1 at slow, pin A takes 2.621 fF with B at 0 and 2.010 fF with B
at 1, and Liberty carries the larger
(``test_xor2_pin_a_capacitance_is_the_larger_side_state`` in
``tests/test_char.py``). At typ the two states give 2.699 and 2.700 fF in
signoff's run. The figures above come from the unit test runs of this
change on the committed views.

Between index points
--------------------

Static timing reads a table between its index points by bilinear
interpolation, so a delay or slew that you get between two points must also
lie within the specification's 5 % or 2 ps of ngspice. signoff's ``arcs``
check re-simulates each table at one grid point and at sharp bends only, so
the project checks the points between them itself::

    make midpoints

which calls ``exvalo midpoints --corners typ,slow``. You can name cells and
corners as for ``exvalo char``.

For every characterised cell and corner the command reads the index of the
committed Liberty file, ``lib/<corner>/N.lib``, and simulates the extracted
netlist that ``exvalo char`` left in ``build/extracted`` at every midpoint of
the index. These are the centre of each table cell and the middle of each of
its edges, between two slews at an index load or between two loads at an
index slew. Each arc event runs at every midpoint with the characteriser's
deck, driver, thresholds, window and step. The slowest side state is taken
for each figure apart, the greatest delay and the greatest slew, and is
compared with the table's bilinear value there.

.. list-table:: Results of exvalo midpoints
   :header-rows: 1
   :widths: 30 70

   * - File or line
     - Holds
   * - ``build/midpoints/points.csv``
     - Every point with its cell, corner, arc, figure, slew, load, place,
       side state, ngspice value, table value, error and allowance
   * - Summary lines
     - For each cell, corner and figure, the points, the misses and the
       worst point as a share of its allowance
   * - ``build/midpoints/<corner>/``
     - The run folders, as in ``exvalo char``

A point passes when the table's value lies within 5 % of ngspice's value or
within 2 ps of it. The error is the table's value less ngspice's, so a
negative error means that the table reads faster than the cell.

A cell and corner with a miss needs the row
``release1:midpoints:N/<corner>`` in ``signoff/pending``. The command exits
non-zero when a miss has no row, when a row stands for a cell and corner
that now passes, or when it cannot read a Liberty file, a netlist or the
pending list. ``tests/test_midpoints.py`` tests the interpolation against a
hand calculation, the limit just inside and just past 5 % and 2 ps, the
choice of side state in both orders and each kind of unreadable input. It
also runs a 2 by 2 table of exvalo_inv_1 at 1 and 23.4 fF, which the check
must find reading more than 10 % low at its centre, and simulates that
centre again with the characteriser's own one-point run.

Run M of "Run times" gave the results below on the committed views. No
point misses, so ``signoff/pending`` holds no ``release1:midpoints`` row
for these cells.
Each worst point is given as its error and as a share of its allowance.

.. list-table:: exvalo midpoints on the committed views, run M
   :header-rows: 1
   :widths: 14 8 10 34 34

   * - Cell
     - Corner
     - Points per figure
     - Worst delay
     - Worst slew
   * - exvalo_inv_1
     - typ
     - 454
     - -2.7 %, 0.54 of the allowance, A to Y rise at 0.4851 ns and
       11.5 fF
     - +2.5 %, 0.50, A to Y fall at 0.9519 ns and 144 fF
   * - exvalo_inv_1
     - slow
     - 454
     - -2.9 %, 0.58, A to Y rise at 1.8852 ns and 11.5 fF
     - +2.8 %, 0.56, A to Y fall at 0.0733 ns and 6 fF
   * - exvalo_and2_1
     - typ
     - 908
     - -1.8 %, 0.36, A to X fall at 1.8852 ns and 11.5 fF
     - -1.9 %, 0.37, A to X fall at 1.8852 ns and 6 fF
   * - exvalo_and2_1
     - slow
     - 908
     - -1.9 %, 0.38, A to X fall at 1.8852 ns and 6 fF
     - +3.6 %, 0.70, A to X fall at 0.2517 ns and 1 fF
   * - exvalo_xor2_1
     - typ
     - 340
     - -2.2 %, 0.44, A to X fall at 1.8852 ns and 9.5 fF
     - -3.1 %, 0.62, A to X rise at 1.8852 ns and 9.5 fF
   * - exvalo_xor2_1
     - slow
     - 340
     - -2.0 %, 0.39, B to X rise at 1.8852 ns and 9.5 fF
     - +2.3 %, 0.47, A to X rise at 0.2517 ns and 1 fF

The full adder is not laid out, so run F put its schematic through the
check with the Liberty of run B. Its delays hold at every midpoint, worst
0.43 of the allowance, but 6 slew points at typ and 7 at slow miss, all
reading high. A to CO fall reads up to 10.3 % high at 27 fF, between the
coarse grid's 15 and 39 fF, and at slow CI to S fall reads 5.5 % high at
0.4851 ns and 1 fF. The rows ``release1:midpoints:exvalo_fa_1/typ`` and
``/slow`` stand in ``signoff/pending`` until the laid-out cell passes.

Special cases
-------------

Schematic runs
~~~~~~~~~~~~~~

With ``--schematic``, ``exvalo char`` simulates ``cells/N/N.spice`` instead
of the extracted layout and runs no extraction. You use it to time a cell or
look at its figures before it is laid out. Everything goes under
``<build>/char/schematic/`` only, the run folders in ``<corner>/``, the
Liberty in ``lib/`` and the Verilog in ``verilog/``, so ``make views`` never
sees it. The cell has no LEF there, so its Liberty area is 0.

Cell boundary
~~~~~~~~~~~~~

``exvalo char`` refuses a cell in which an input pin reaches the source or
drain of a device, in the schematic or in the netlist it would simulate. It
stops before it writes any deck. A copy of ``exvalo_inv_1`` whose nMOS
source was moved from VSS to A, run with ``--schematic --folder``, gave::

    exvalo char: /tmp/bad/exvalo_inv_1/exvalo_inv_1.spice: input pin A reaches the source of XMN; input pins may drive gates only

and exit status 1. Input pins may drive gates only, so that every arc
depends on the input slew and the output load alone.
