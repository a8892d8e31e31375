Sizing study
============

This page describes how exvalo sizes the series devices of a DVL branch,
and gives the ratios that the synthesiser reads. The DVL synthesis rules
size a branch by its number of series devices (the first paper's "Rules for
Transistor Sizes" and its Fig. 4). exvalo does not copy that table. The
study re-derives every ratio in ngspice with the kit's models at both
corners of the specification and writes ``studies/sizing/ratios.toml``.

Design
------

A branch of n series devices gets the width W0 times ``ratio[type][n]``,
where the type is nMOS, pMOS or transmission gate. The ratio is the one at
which the branch's 50 % delay into a fixed load equals that of one device
of W0 into the same load.

.. list-table:: Bench
   :header-rows: 1
   :widths: 28 72

   * - Item
     - Value
   * - W0
     - 0.24 um nMOS, 0.36 um pMOS, length 0.13 um. See the choice of W0
       below.
   * - Load
     - 11.5 fF, four inputs of the kit's ``sg13g2_inv_1`` at 2.87 fF each
       (the pin capacitance of its typical Liberty file). This is the load
       of the comparison study's bench.
   * - Stimulus
     - A linear ramp of 40 ps (0 to 100 %) on the gate of the device next
       to the source terminal. Every other device is held on.
   * - Initial state
     - The output starts at the opposite rail. ngspice's operating point
       with the output held there sets the internal nodes, so they start
       charged as they would be in a cell.
   * - Delay
     - From the gate ramp's 50 % point to the output's 50 % point. The
       nMOS stack's output falls and the pMOS stack's rises. A
       transmission-gate branch is measured on both edges and takes the
       slower one, each edge against the same edge of its reference.
   * - Folding
     - Each device gets the finger count that ``exvalo/layout/fold.py``
       gives its width on the layout grid (``ng`` of the kit's model), so
       that the study measures what the layout draws.
   * - Corners
     - typ (``mos_tt``, 1.2 V, 25 C) and slow (``mos_ss``, 1.08 V, 125 C),
       read from the specification's corner list.

A transmission-gate branch is an nMOS series and a pMOS series in parallel
between the same two nodes, as the synthesiser emits a pass branch. The two
series keep separate internal nodes, because the nMOS devices sit in the
bottom diffusion band and the pMOS devices in the top one. Both are scaled
by the same ratio.

The stacks are the subcircuits of ``studies/sizing/stacks.sp``. The driver
``studies/sizing/study.py`` writes a delay bench and a capacitance bench per
corner into ``build/sizing/CORNER/`` and runs each corner in one ngspice
process with one thread. It searches every stack at once. Each bisection
step is one transient of all sixteen stack instances (a transmission-gate
branch once per edge), their four references and two RC stages, on a log
scale over ratios 1 to 16 with 14 steps. The last bracket is then
narrower than 0.02 % of the ratio.

Running the study
-----------------

Re-derive the table and redraw the plot with::

    make study

This writes ``studies/sizing/ratios.toml``, ``studies/sizing/sweep.csv``
and ``doc/sizing_delay.png``. The first line of each table names the
generator and the run. ``make check`` runs the same study into
``build/sizing/`` and fails when any ratio differs from the committed one
by more than 1 %, or when the inputs differ.

The study prints its progress and its run time. The committed run took
24 s with both corners in parallel, started under ``taskset -c 0,1`` so that
it had two cores.

Ratios
------

These ratios come from the committed run of 2026-12-20 20:12 UTC
(ngspice-45), as ``studies/sizing/ratios.toml`` records them.

.. list-table:: Width ratio by number of series devices
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Type, corner
     - n = 1
     - n = 2
     - n = 3
     - n = 4
   * - nMOS, typ
     - 1.00
     - 2.20
     - 3.69
     - 5.79
   * - nMOS, slow
     - 1.00
     - 2.15
     - 3.60
     - 5.50
   * - pMOS, typ
     - 1.00
     - 2.40
     - 4.38
     - 8.50
   * - pMOS, slow
     - 1.00
     - 2.36
     - 4.25
     - 7.92
   * - Transmission gate, typ
     - 1.00
     - 2.51
     - 5.02
     - 13.06
   * - Transmission gate, slow
     - 1.00
     - 2.43
     - 4.73
     - 10.73

The one-device references took 89.95 ps (nMOS, falling), 113.01 ps (pMOS,
rising), 73.78 ps and 83.74 ps (transmission gate, falling and rising) at
typ, and 146.81 ps, 174.70 ps, 119.66 ps and 132.71 ps at slow.

Every ratio is above n. The internal nodes start charged and must be
discharged through the devices below them, and they grow with the width.
This outweighs the gain from velocity saturation, which makes a short
device in a stack stronger than its share. Deep stacks pay most, and the
transmission-gate branch of four most of all, at 13 times W0 at typ.

Which corner the synthesiser uses
---------------------------------

The synthesiser reads the ``[synthesis]`` table. Each of its entries is the
greater ratio of the two corners, so that a branch is no slower than one
device of W0 at either corner. In the committed run the typical ratio is
the greater in every entry of n = 2 to 4, by 1.9 % to 22 %. Taking the
slow-corner ratios, as planned, would have left every branch of two or
more devices slower than its reference at typ, so the synthesiser uses the
greater ratio instead. The corner that gave each entry is listed
under ``[synthesis.corner]``.

The plot below shows delay against the width of each device for every n,
at both corners. The dashed line is the reference's delay and the crosses
mark the widths found. A transmission-gate branch takes the ratio of its
slower edge, so on its faster edge the cross lies to the right of the
crossing.

.. image:: sizing_delay.png
   :alt: Delay against device width for one to four series devices

``studies/sizing/plot.py`` draws it from ``studies/sizing/sweep.csv``, which
holds nine widths from 1 to 16 times W0 for every stack of the committed
run.

Choice of W0
------------

W0 bounds the width of a merged device. Where two branches of two series
devices share their first-level device, the merge gives one device of twice
the two-device width (design review R2). Such a device must fold into at
most two fingers, 1.48 um for nMOS and 2.38 um for pMOS. A merged nMOS can
come from two pass branches, so the bound takes the greater of the nMOS
and transmission-gate ratios at n = 2, and the pMOS bound likewise.

.. list-table:: Merged first-level devices, committed run
   :header-rows: 1
   :widths: 22 26 26 26

   * - Device
     - Ratio at n = 2
     - Merged width
     - Fingers
   * - nMOS
     - 2.51 (transmission gate)
     - 1.20 um
     - 2
   * - pMOS
     - 2.51 (transmission gate)
     - 1.81 um
     - 2

At these ratios two fingers hold a W0 up to 0.295 um nMOS and 0.474 um
pMOS. The ratios grow with W0, because the load is fixed and the devices'
own capacitance is not. A trial run of the study with W0 of 0.28 um and
0.42 um (2026-12-20 20:13 UTC, ``inputs.toml`` changed for that run only)
still fitted two fingers, but its transmission-gate branch of four found no
ratio up to 16 at typ, where it stayed 1.017 times the reference's delay.
W0 is therefore 0.24 um nMOS, which leaves the merged nMOS 19 % below two
fingers. W0 of pMOS is 1.5 times that of nMOS, about the ratio of the
template's inverter (``exvalo_inv_1``, 1.12 um over 0.74 um).

Hand check
----------

Each ratio of n = 2 to 4 is compared with an Elmore estimate at the ratio
found. ngspice's operating point of the stack in its conducting state gives
each node's capacitance. The capacitance bench holds every node of the
stack at its final level with a DC source, excites one node with 1 V AC at
1 MHz, and reads the source current's imaginary part over the angular
frequency. For a transmission-gate branch the nMOS and pMOS nodes of one
level are taken together.

The model gives each device R0 over the ratio r and lets every node
capacitance C_k (k = 1 at the source terminal, k = n at the output) grow
with the ratio. The Elmore delay of the stack then equals that of the
reference, R0 times the load C_L plus the reference's own output
capacitance C_o, at

    r_e = n C_L / (C_L + C_o - sum of k C_k / r over k = 1 to n)

A linear model with internal capacitance gives more than n, and velocity
saturation in the simulation gives less. The study stops when a ratio lies
a factor of 2 or more from its estimate, in either direction. An estimate
with no positive denominator is also a failure.

.. list-table:: Ratio over its Elmore estimate, committed run
   :header-rows: 1
   :widths: 28 24 24 24

   * - Type, corner
     - n = 2
     - n = 3
     - n = 4
   * - nMOS, typ
     - 1.01
     - 1.01
     - 0.95
   * - nMOS, slow
     - 0.98
     - 0.98
     - 0.90
   * - pMOS, typ
     - 1.07
     - 1.11
     - 1.19
   * - pMOS, slow
     - 1.05
     - 1.08
     - 1.10
   * - Transmission gate, typ
     - 1.05
     - 1.08
     - 1.25
   * - Transmission gate, slow
     - 1.01
     - 1.01
     - 1.00

The estimates themselves are under ``[elmore]`` in the table.

Two further checks confirm the measurements themselves, in every run. An RC
stage of 10 kOhm and 10 fF on each ramp must give the closed-form 50 %
delay of a ramp-driven RC, 69.98 ps, within 2 %. ngspice gave 70.02 ps on
both edges at both corners. A 10 fF capacitor in the capacitance bench must
read 10 fF within 1 %, and read 10.000 fF. Both results are under
``[measure_check]`` in the table.

Failures
--------

The study fails, with the stack and the corner named, on any of the
following.

- An ngspice error or failed measure, or a measure line that is missing,
  given twice or does not read as a number.
- A missing corner, input file, kit ``.spiceinit`` or ``ngspice``.
- A hand check or measurement check outside its tolerance.
- A merged first-level device that needs more than two fingers.
- A stack whose bracket holds no ratio. It gets no entry in the table and
  a line under ``[no_ratio]``, and the study fails unless
  ``signoff/pending`` lists it as ``release1:sizing:TYPE_N``. A listed
  stack that finds a ratio at every corner also fails, until its row is
  removed. No such row is listed now.

Twin nMOS in exvalo_and2_1
--------------------------

A 1 loop pulls its network node to 1 through a pMOS series on the
complements of its literals. The DVL rules add a twin nMOS series on the
true literals, also to VDD. This section gives what the twin does in
``exvalo_and2_1``, and how far planted fault three
(``tests/faults/missing_twin.patch``, which leaves the twin out) moves the
cell's Liberty.

The complement network of ``exvalo_and2_1`` has one 1 loop, L1 ``~A -> 1``,
beside the pass loop L2 ``A -> ~B``. The cover takes the 1 loop ``~B -> 1``
too, but drops it because L1 and L2 cover its squares. L1 is the pMOS
``XMP_X_1`` (gate ``A``) and its twin ``XMN_X_1`` (gate ``not_A``), both
from ``not_X`` to VDD. The twin's gate comes from A's input inverter, so
the twin turns on one inverter delay after the pMOS. L1 pulls ``not_X`` to
1 only when A falls while B is 1, so it drives the arc from A to X with X
falling. When A falls while B is 0, ``not_X`` is already 1 through L2.
Every other arc runs through L2. In those arcs the twin loads ``not_X``,
and when A rises it conducts from VDD until ``not_A`` has fallen.

Runs
~~~~

Two pairs of runs on 2026-12-21 made the figures below, each at typ and
slow. Each pair compares the committed netlist with the one that the patch
gives. The synthesiser sizes every internal inverter at W0, so the faulted
netlist keeps the committed inverter sizes and loses nothing but the twin.

The extracted pair compares the committed ``lib/typ`` and ``lib/slow``
files of ``exvalo_and2_1``, which exvalo char made from the extracted
layout, with the Liberty of the faulted cell. To make the faulted Liberty,
you clone the project, copy ``build/gds``, ``build/lef`` and ``build/mag``
into the clone and run there::

    patch -p1 < tests/faults/missing_twin.patch
    python3 -m exvalo.cli synth --name exvalo_and2_1
    python3 -m exvalo.cli layout exvalo_and2_1
    python3 -m exvalo.cli char exvalo_and2_1

The faulted netlist has 9 devices instead of 10. Its layout is 10 sites
wide instead of 11, and it passed ``python3 -m exvalo.cli check
exvalo_and2_1 --only drc,lvs``. The extracted pair therefore also holds the
new placement and wiring.

The schematic pair runs ``python3 -m exvalo.cli char exvalo_and2_1
--schematic`` on the committed netlist and on the faulted one. It leaves
the layout out, so its shift is the twin's alone.

Where the twin helps
~~~~~~~~~~~~~~~~~~~~

The table gives the delay of L1's arc, A to X with X falling and B at 1, at
the nominal input slew of 0.174 ns. A positive shift means that the arc is
slower without the twin.

.. list-table:: Delay of L1's arc at 0.174 ns input slew
   :header-rows: 1
   :widths: 24 12 16 16 16 16

   * - Pair, corner
     - Load (pF)
     - With twin (ps)
     - Without twin (ps)
     - Shift (ps)
     - Shift (%)
   * - Schematic, typ
     - 0.001
     - 137.5
     - 138.3
     - +0.80
     - +0.58
   * - Schematic, typ
     - 0.039
     - 235.3
     - 235.0
     - -0.30
     - -0.13
   * - Schematic, typ
     - 0.3
     - 810.4
     - 809.9
     - -0.54
     - -0.07
   * - Schematic, slow
     - 0.001
     - 183.3
     - 182.8
     - -0.53
     - -0.29
   * - Schematic, slow
     - 0.039
     - 342.4
     - 340.4
     - -1.97
     - -0.58
   * - Schematic, slow
     - 0.3
     - 1302.1
     - 1301.2
     - -0.85
     - -0.07
   * - Extracted, typ
     - 0.001
     - 143.9
     - 148.3
     - +4.41
     - +3.06
   * - Extracted, typ
     - 0.039
     - 242.9
     - 246.7
     - +3.86
     - +1.59
   * - Extracted, typ
     - 0.3
     - 817.9
     - 821.9
     - +4.03
     - +0.49
   * - Extracted, slow
     - 0.001
     - 193.5
     - 199.6
     - +6.12
     - +3.16
   * - Extracted, slow
     - 0.039
     - 354.5
     - 360.2
     - +5.65
     - +1.59
   * - Extracted, slow
     - 0.3
     - 1313.5
     - 1320.9
     - +7.38
     - +0.56

Without the layout, the twin makes L1's arc clearly faster only with a
light load and a slow input. At 1 fF the arc is more than 1 % slower
without the twin from 0.33 ns input slew at typ and from 1.26 ns at slow,
by up to 8.84 ps (2.13 %) at typ and 9.96 ps (1.65 %) at slow, both at
2.5 ns. At the nominal point the arc is 0.30 ps faster without the twin at
typ and 1.97 ps faster at slow. The extracted pair shows L1's arc 3.86 ps
slower without the twin at typ, but the same pair shows the rising arc from
A, which L1 does not drive, 4.00 ps slower too. Most of the extracted shift
therefore comes from the new layout, not from the twin.

Where the twin costs
~~~~~~~~~~~~~~~~~~~~

In the schematic pair every arc through L2 is faster without the twin. The
table gives the shift at the nominal point, 0.174 ns input slew and
0.039 pF load. A negative shift means that the arc is faster without the
twin.

.. list-table:: Shift without the twin at the nominal point, ps (%)
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - Arc
     - Schematic, typ
     - Schematic, slow
     - Extracted, typ
     - Extracted, slow
   * - A to X, X falling (L1)
     - -0.30 (-0.13)
     - -1.97 (-0.58)
     - +3.86 (+1.59)
     - +5.65 (+1.59)
   * - A to X, X rising
     - -3.48 (-1.29)
     - -5.31 (-1.32)
     - +4.00 (+1.44)
     - +6.63 (+1.59)
   * - B to X, X falling
     - -6.35 (-2.07)
     - -10.97 (-2.38)
     - -12.80 (-3.81)
     - -20.58 (-4.04)
   * - B to X, X rising
     - -4.50 (-1.56)
     - -7.92 (-1.83)
     - -10.14 (-3.24)
     - -16.75 (-3.52)

In the schematic pair the twin costs 1.3 % to 2.4 % on the three arcs
through L2 at the nominal point, and saves nothing on L1's arc there. The
twin stays, because the synthesis rules require it.

Planted fault three
~~~~~~~~~~~~~~~~~~~

signoff's ``rebuilt`` check flags a Liberty entry that differs from the
committed one by more than 1 % and by more than 0.5 ps. In the extracted
pair every delay table of ``exvalo_and2_1`` has such entries at both
corners.

.. list-table:: Delay tables of the extracted pair past 1 % and 0.5 ps
   :header-rows: 1
   :widths: 26 18 18 19 19

   * - Table
     - Entries, typ
     - Entries, slow
     - Largest shift, typ (ps)
     - Largest shift, slow (ps)
   * - A, ``cell_fall``
     - 35 of 49
     - 34 of 49
     - +14.36
     - +20.78
   * - A, ``cell_rise``
     - 31 of 49
     - 31 of 49
     - +13.74
     - +20.57
   * - B, ``cell_fall``
     - 49 of 49
     - 49 of 49
     - -42.38
     - -58.49
   * - B, ``cell_rise``
     - 46 of 49
     - 49 of 49
     - -37.88
     - -51.29

The transition tables have 1 to 6 entries past both limits, all at the 1 fF
load. The Liberty also differs in area, 16.128 um^2 without the twin
against 17.7408 um^2, and in leakage.

Fault three is caught. ``signoff run signoff/exvalo.toml --only faults``,
run in a clone of the project that held the fault's ``[[fault]]`` entry,
reported it caught by ``rebuilt:lib/typ/exvalo_and2_1.lib`` with 21 entries
that differ. The catch does not come from the twin's drive, though. At the
nominal point L1's arc moves by 0.13 % at typ and 0.58 % at slow in the
schematic pair, under the 1 % limit. The Liberty moves because ``not_X`` is
lighter, which speeds B's arcs, and because the faulted cell gets a new
layout.
