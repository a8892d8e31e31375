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

Not yet measured
----------------

The architecture asks the study to measure, in ``exvalo_and2_1``, the delay
of each 1 loop with and without its twin nMOS, and the delay shift of
planted fault three. ``exvalo_and2_1`` is not synthesised or characterised
yet, so this part is not built. It stands in ``signoff/pending`` as
``release1:sizing_twin``.
