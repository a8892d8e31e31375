Design review findings
======================

This page is exvalo's own record of the findings in "Design review of the
architecture" (R1 to R15, R16 to R20 of its second turn, and R26 to
R30 of its review of the layout generator change) and of the four cases in
"Cases from a second review of the plan", which is a
second reading of "exvalo architecture". Each row gives the failing
case, its severity, the change made to the plan or the reason for none, and
what covers the row in the project today. When you change a part that a
row names, read the row first and keep its covering test or check passing.

You read the last column as one of three things. A file under ``tests/`` is
a unit test that runs with the other unit tests. A signoff check such as
``lef`` or ``rebuilt`` runs in CI on every landing through
``signoff run signoff/exvalo.toml``. "Not built yet" means that the part is
still to come, and the key that follows is its row in ``signoff/pending``,
which CI prints on every run. A row leaves ``signoff/pending`` once its test
or check exists and passes.

Severity for R1 to R15 is the one that the design review gave. The cases
of the second review are rated on the same scale. A case is high where it makes timing
wrong across the library or keeps CI from finishing, and medium where it
makes one kind of figure wrong.


What the first landing holds
----------------------------

The first landing holds the layout generator in ``exvalo/layout/``. It
consists of ``template.toml`` and ``template.py`` with its consistency
check, ``fold.py``, ``place.py``, ``route.py``, ``magic.py`` with the Magic
runner, and ``lef.py``. Two cells are drawn, ``exvalo_inv_1`` and
``exvalo_tap``, and ``tests/cases/nand2`` holds a NAND2 test case for the
generator. The cell template is described in ``doc/template.rst``.

CI runs these signoff checks on every landing.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Check
     - What it judges here
   * - ``drc``
     - The kit's DRC deck runs on each cell's GDS, with the cell placed
       between taps.
   * - ``abutment``
     - The cells are placed side by side in every pair and flip.
   * - ``lvs``
     - Each layout is compared with its SPICE netlist.
   * - ``pex``
     - Each layout gives the extracted netlist that the other checks
       simulate.
   * - ``lef``
     - Each LEF is compared with its layout, including its size and the
       site ``exvalo_site``.
   * - ``original``
     - No cell may equal a kit cell.
   * - ``spec``
     - The tap's bench stands in for logic and arcs.
   * - ``rebuilt``
     - Each committed LEF under ``lef/`` must equal the one just built
       under ``build/lef/``.
   * - ``lock``
     - The limits file must equal its locked copy and be included.
   * - ``faults``
     - Faults one and two are planted in a copy of the project, and
       ``exvalo synth`` must fail there with the named property.

Later landings added the sizing study (``doc/sizing.rst``) and the
synthesiser with its proof and CMOS twin (``doc/synthesis.rst``). The
synthesised schematics are committed under ``cells/`` and are not in the
sign-off cell list until they are laid out.


Findings R1 to R15
------------------

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered now
   * - R1
     - The synthesiser had one parser, one map and one output inverter per
       cell. It could not express the two outputs S and CO of the full
       adder, so a central cell had no way through synthesis.
     - high
     - ``--func`` is given once per output. Each output gets its own map,
       cover, network, output inverter and proof, and one set of input
       inverters serves all outputs of the cell.
     - ``tests/test_synth.py``, ``test_full_adder_proves_both_outputs``,
       synthesises S and CO in one cell with shared input inverters and
       proves the function of both outputs. The twin does the same in
       ``test_full_adder_twin_proves_both_outputs``.
   * - R2
     - The full adder's merged first-level devices come to about 2.96 um
       (nMOS) and 4.48 um (pMOS), and ``exvalo_inv_4`` needs 2.96 um, while
       one finger fits at most 0.74 um or 1.19 um. The placer put each
       device in a single column.
     - high
     - ``fold.py`` splits a wide device into the fewest equal fingers that
       fit its band, one poly column each. The sizing study measures
       folded devices, and W0 is chosen so that a merged device needs at
       most two fingers.
     - ``tests/test_fold.py`` folds devices just under and just over the
       band width and checks that the total width is kept.
       ``tests/test_place_cells.py``, ``test_every_finger_lies_inside_its_band``,
       draws the ``folded`` test case (an inverter of 1.48 um and 2.24 um in
       two fingers each), the ``inv_narrow`` case with its dog-bone
       contacts and the ``tgate`` case, and checks every diffusion piece
       against its band. ``make check`` lays out the ``folded`` case and
       passes it through DRC and LVS with ``exvalo check``.
       ``tests/test_full_adder_layout.py`` places and draws the full
       adder's netlist and checks every diffusion piece against its band.
       The full adder's devices are all at one finger since it shares the
       XOR node. Its layout does not finish yet, and ``exvalo_inv_4`` is not
       built. Pending ``release1:cell:exvalo_inv_4`` and
       ``release1:cell:exvalo_fa_1``.
   * - R3
     - f3 has the function of the kit's ``sg13g2_nand3b_1`` (8 devices) but
       was to be compared with a composition of kit cells. Its CMOS twin
       came to 12 devices, and the area comparison credited exvalo's lower
       row while leaving out the tap.
     - medium
     - Each cell names its kit reference, with f3 against
       ``sg13g2_nand3b_1``. The CMOS twin is built in both polarities and
       the smaller is kept. Area is given in sites and in um^2 at each
       library's row height, with the tap's share stated.
     - ``tests/test_synth.py``, ``test_f3_twin_no_larger_than_nand3b``,
       counts the twin of f3 by hand (8 devices, the kit cell's count) and
       compares the count with its cover report. ``exvalo/cmos.py`` builds
       both polarities and keeps the smaller. The area table comes with the
       comparison report. Pending ``release1:comparison:report``.
   * - R4
     - The kit platform's own track file gives Metal1 and Metal2 pitches
       swapped against the technology LEF. A pin on the 0.48 um column grid
       then meets a Metal2 track in only one placement out of seven.
     - medium
     - The block's platform copy writes its own track file from
       ``template.toml``.
     - ``tests/test_access.py``, ``test_every_committed_pin_is_reachable``,
       reads each committed LEF and finds, for every signal pin, a Via1
       landing inside the pin's Metal1 on a Metal2 track of the template's
       0.48 um grid, with a free Metal2 way to the top or bottom edge. The
       same file tests the check itself with a pin one step too narrow and
       Metal2 obstructions at Mn.b and one step closer. The track file is
       part of the block, and its check is the routed block's DRC and LVS
       through signoff. Pending ``release1:block``.
   * - R5
     - The sizing study's bound "ratio at most n" points the wrong way,
       since a resistive model with internal node capacitance gives more
       than n. A ratio halved by a bug would pass it.
     - medium
     - Each ratio is compared at one point with an Elmore estimate that
       takes the internal node capacitance from ngspice's operating point,
       and fails outside a factor of 2 either way. A study that finds no
       ratio fails.
     - Built. ``studies/sizing/study.py`` compares every ratio of n = 2
       to 4 with its Elmore estimate at both corners and stops the study
       outside a factor of 2. ``tests/test_sizing_study.py`` has a case
       just inside and just outside the tolerance on each side, and a
       stack whose bracket holds no ratio fails unless it is a listed miss.
   * - R6
     - Layout and characterisation wrote the tracked ``lef/`` and ``lib/``
       files in place. The ``rebuilt`` check then compared each file with
       itself, so a stale or faulted view passed.
     - high
     - Every generator writes under ``build/``, and the tracked copies are
       updated by hand. ``[[rebuilt]]`` pairs each committed view with the
       one just built.
     - The ``rebuilt`` check runs in CI on every landing and compares
       ``lef/`` with ``build/lef/``, ``lib/typ/`` and ``lib/slow/`` with
       ``build/lib/typ/`` and ``build/lib/slow/``, and each cell's
       ``cells/N/N.v`` with ``build/verilog/N.v``. ``exvalo char`` writes
       under ``build/`` only, and ``make views`` copies by hand. Fault three
       runs in every CI signoff run (R7).
   * - R7
     - Fault three removed the twin nMOS of a 1 loop in f3. f3's complement
       network is covered by two 0 loops and one pass loop and has no 1
       loop, so the fault changed nothing.
     - high
     - Fault three rebuilds and characterises ``exvalo_and2_1``, whose
       complement network has two 1 loops. The sizing study reports the
       delay shift, and a shift under 1 % or 0.5 ps is listed as a miss.
     - The synthesiser covers the complement of ``exvalo_and2_1`` with one
       1 loop and one pass loop, not two 1 loops, because the pass loop
       leaves the second 1 loop redundant (``doc/synthesis.rst``). Fault
       three, ``tests/faults/missing_twin.patch``, removes that one loop's
       twin. Its ``[[fault]]`` entry re-synthesises, lays out and
       characterises ``exvalo_and2_1`` and expects
       ``rebuilt:lib/typ/exvalo_and2_1.lib`` to fail, which it does in CI.
       ``doc/sizing.rst`` ("Twin nMOS in exvalo_and2_1") shows that the
       catch comes mostly from the lighter ``not_X`` node and the new
       layout. The twin's own effect on its arc at the nominal point is
       under 1 % in schematic runs.
   * - R8
     - Faults one and two stop ``exvalo synth`` at the proof, which signoff
       counts as no catch. Leakage can also hold an unassigned square at its
       last level, so an ngspice vector run may read the right value.
     - medium
     - Both faults are command faults on ``exvalo prove``, which names the
       property that failed.
     - The two ``[[fault]]`` entries of ``signoff/exvalo.toml`` run in
       every CI signoff run. Each runs ``exvalo synth`` in the faulted copy,
       on ``exvalo_f3_1`` for fault one and ``exvalo_maj3_1`` for fault two,
       and expects ``drive fails at not_Y`` and ``function fails at X``.
       ``tests/test_prove.py`` shows each property failing on a hand-made
       network.
   * - R9
     - In xor2 with A rising and B high, the internal node charges from pin
       B through a pass device. About 6 fJ per cycle comes from no supply
       of the cell, so an energy metered at VDD alone is about half the
       true one.
     - medium
     - Characterisation counts the energy from every input source that
       delivers charge through a pass device. Where signoff's supply-only
       figure falls outside its 1.35 factor, ``differs.energy`` gives the
       reason, and one point is compared with the comparison bench.
     - Superseded by case 7.1. Input pins reach only gates, which
       ``exvalo prove`` and ``exvalo char`` enforce, so no pin delivers
       charge through a pass device and ``exvalo char`` meters the energy at
       VDD alone. signoff's ``arcs`` check compares rise plus fall energy
       with its own supply-only simulation for every pin and passes without
       ``differs``.
   * - R10
     - ``tapcell -distance D`` places a row's own taps 2D apart with the
       first at D. Taking D as the pitch (about 39 um) leaves devices at the
       row start about 38 um from a tie, which fails LU.b.
     - medium
     - D is 20 um less the tap width and a margin.
     - ``doc/template.rst`` records D = 18 um. The real check is the
       routed block's DRC with the kit's latch-up rules, which is not built
       yet. Pending ``release1:block``.
   * - R11
     - Magic exits with status 0 after a Tcl error and writes no GDS. With
       ``PDK_ROOT`` empty it loads its ``minimum`` technology and writes an
       empty GDS, so a stale GDS could be signed off and fault four missed.
     - medium
     - The runner in ``magic.py`` deletes old outputs and fails when
       ``magic``, ``PDK_ROOT`` or the rcfile is missing. It accepts a run
       only when the log names the ihp-sg13g2 technology, the script's final
       marker is printed and a new non-empty GDS exists.
     - ``tests/test_magic.py`` runs with ``magic`` missing, with
       ``PDK_ROOT`` unset and with a bad layer name. Fault four is not built
       yet. Pending ``release1:fault:layout_swapped_inputs``.
   * - R12
     - The library needs about 37 tables per corner, 7,252 transients at
       both corners before the flip-flop's constraints. At about eight times
       an inverter's cost, the full adder alone could take 29 minutes per
       corner against the 12 minutes then budgeted.
     - high
     - Characterisation is timed on the full adder first, with transient
       windows sized per point and ended at settling. Its budget was raised
       to 15 minutes, and the comparison study got its own 5 minutes.
     - ``doc/characterisation.rst`` ("Run times") gives the measured time
       per cell and corner, with the full adder's schematic timed first at
       both corners (about 180 s per corner on a 6 by 6 grid), and projects
       about 23 minutes for the release's cells at two corners on two
       cores, ``exvalo midpoints`` included, against the 25 minutes that
       the architecture now budgets.
       Windows are sized per point and every output must have settled at
       the window's end. CI's printed total is the check.
   * - R13
     - With 0.44 um rails, only five interior Metal1 tracks stay free and
       contacts take most of them in a column. That leaves about two for a
       full adder that needs at least five internal nets.
     - high
     - The template study counts free tracks for the full adder's netlist
       and picks the rail width before the full adder is drawn. A 0.30 um
       rail frees two more tracks, and the power grid follows the choice.
     - ``exvalo tracks`` counts the free tracks over the full adder's
       placed devices: three in each middle column with 0.44 um rails and
       with 0.30 um rails alike, because the contact straps take 0.42 and
       2.94 in every column. The rails stay at 0.44 um
       (``doc/template.rst``, "Free Metal1 tracks"), and
       ``tests/test_tracks.py`` checks the count. The full adder's DRC and
       LVS wait for its layout, pending ``release1:cell:exvalo_fa_1``.
   * - R14
     - In a trial network where the twin nMOS's gate came from an internal
       inverter, the node rose about 3 ps (6 %) sooner without the twin.
     - medium
     - No change to the rule, because the synthesis rules require the twin.
       The sizing study measures the twin's effect in ``exvalo_and2_1`` and
       records in ``doc/sizing.rst`` where it helps.
     - ``doc/sizing.rst``, section "Twin nMOS in exvalo_and2_1", gives the
       delay of the one 1 loop's arc with and without its twin at both
       corners, schematic and extracted. Without the layout, the twin helps
       only at light loads with slow inputs, by up to 2.1 %, and costs 1.3
       to 2.4 % on the other arcs at the nominal point.
   * - R15
     - signoff's ``height_um`` figure is the GDS bounding box, 3.97 um for a
       3.36 um cell because of the NWell and rail overhang. A locked spec
       row on it could never pass.
     - medium
     - The locked limits hold only the kind, the kit and the corners. The
       row height is held by the site in every LEF.
     - The ``lef`` check holds the row height through the site in every CI
       run.


Findings R16 to R20
-------------------

The review of the changed plan added these findings. The characteriser
covers R16 to R19, and the synthesiser R20.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered now
   * - R16
     - The full adder's tables and the rest of the library would take 30
       to 50 minutes of characterisation against a 15-minute budget.
     - high
     - Grids by cell size, finer up to ten devices and coarser above, a
       measured time per cell and corner, and a 25-minute budget.
     - ``exvalo/char/plan.py`` picks the grid by device count, 8 by 11 or
       6 by 6. The kit's 7 by 7 read exvalo_inv_1 14 % low between points,
       so both add points, and ``exvalo midpoints`` checks every table
       between its points in CI. ``doc/characterisation.rst`` gives the
       measured times and the projection of about 23 minutes.
   * - R17
     - In a full adder transient where S falls and CO rises, subtracting
       only the arc's own load leaves CO's CV^2 in the A to S entry.
     - medium
     - Subtract every switching output's load energy and split the rest
       equally between the outputs that switched.
     - ``exvalo/char/tables.py`` does so in every transient. The one-point
       comparison with the comparison bench comes with the full adder's
       layout and the comparison study, pending
       ``release1:liberty:exvalo_fa_1`` and ``release1:comparison:report``.
   * - R18
     - Pin A of xor2 takes a different gate charge in its two side states,
       so one state's figure can be optimistic.
     - medium
     - Pin capacitance is the largest over the side states, rise and fall
       apart.
     - ``tests/test_char.py``,
       ``test_build_keeps_slower_side_state_and_larger_capacitance`` with
       unequal values in both orders, and
       ``test_xor2_pin_a_capacitance_is_the_larger_side_state`` on the
       extracted exvalo_xor2_1 at slow (2.621 fF against 2.010 fF).
   * - R19
     - Nothing enforced the cell boundary, so a netlist with a pin on a
       source or drain passed proof, LVS and signoff's arcs alike.
     - medium
     - ``exvalo prove`` and ``exvalo char`` refuse such a netlist and name
       the pin and the device.
     - ``tests/test_char.py``, ``test_prove_refuses_pin_on_drain`` and
       ``test_char_refuses_pin_on_drain``, on
       ``tests/cases/pin_on_drain``, a copy of exvalo_xor2_1 with one pass
       terminal moved to pin B.
   * - R20
     - Synthesised one output at a time, S and CO each rebuilt the XOR of
       A and B, 39 devices in all, so the trial adder that shares one XOR
       node was not what the synthesiser built.
     - medium
     - ``--node X = A ^ B`` declares a restored internal node that later
       networks cover with don't cares where it saves devices. The proof
       checks each node against its function and every output against the
       inputs. ``exvalo_fa_1`` now has 28 devices.
     - ``tests/test_synth.py``, ``test_full_adder_with_node_proves_both_outputs``
       and ``test_full_adder_with_node_count_by_hand``, and
       ``tests/test_prove.py``, ``test_wrong_node_function_fails_at_the_node``
       and ``test_full_adder_without_one_pass_device_fails``. The comparison
       study's energy figure waits for the layout
       (``release1:cell:exvalo_fa_1``).


Findings R26 to R30
-------------------

The review of the layout generator change added R26 to R30. The graph
router and the keep-going build cover R28 and R30. The lower bound of
each cell's width covers R27. The router's gate contacts cover R26. The
chains cover R29 for transmission gates and twins, and the pairing of
series branches that it asks for is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered now
   * - R26
     - A second gate-contact row in the nMOS band leaves a strap that
       changes sides between the pad rows 0.42 um where it needs 0.52 um,
       beside a 0.24 um finger.
     - high
     - Staggered pads in the pMOS band only, beside fingers narrow enough
       for the pad's level. An nMOS-band pad only beside a supply junction.
       A crossing strap elsewhere keeps 0.78 um.
     - The router places every gate contact, on a lane that the graph
       allows beside the fixed shapes, so no second contact row is drawn
       in the nMOS band and a contact in the pMOS band sits only under a
       finger narrow enough for its lane. ``tests/test_graph.py``,
       ``test_gate_contact_under_a_pmos_finger_keeps_gat_d_and_cnt_e``,
       checks the limits at 1.84 and 2.18 um, and ``tests/test_route.py``
       finds contacts in the pMOS band of ``exvalo_xor2_1``, which signoff's
       drc and lvs judge. The issue's four separate pad cases are not built
       (``release1:layout:staggered_contacts``).
   * - R27
     - The first target of 7 sites for ``exvalo_and2_1`` lay below the
       rule minimum, because its nMOS row has four chain-ending nets and
       keeps one break.
     - high
     - Every target is at least the cell's lower bound, the longer row's
       shortest chain from ``Pitches`` with staggered pads, recorded beside
       the drawn width. The target of ``exvalo_and2_1`` is 8 sites.
     - ``tests/test_widths.py``, which checks the bounds of
       ``exvalo_and2_1`` (3.81 um, one nMOS break) and ``exvalo_xor2_1``
       (3.87 um, no break) against hand sums, and the width table in
       ``doc/template.rst``. Both cells are drawn at their bound, 8 and 9
       sites.
   * - R28
     - The layout row of the budget could not hold the cells it must
       build, because the maze router's time grew fast with the column
       count and CI laid the cells out one at a time.
     - high
     - A routing graph built once per cell, with its legality, conflict
       sets and notch pairs computed from the spacing checks, and
       PathFinder negotiation on it. Every laid-out cell is timed, the
       largest cells included, and ``make check`` lays out two cells at a
       time, each with its own Magic run folder.
     - ``studies/layout_time/run.sh`` and the layout time table in
       ``doc/template.rst``. The graph router made ``exvalo_xor2_1``
       about 20 times faster than the maze router on its landing; with
       poly and the pin ways in its graph it takes 35.9 s on this
       landing, against 6.6 s on the gate contact line.
       ``tests/test_graph.py`` holds the graph's limits, conflict sets,
       the final check and the pass count.
       ``tests/test_magic.py``, ``test_two_cells_at_once_get_their_own_outputs``.
       ``exvalo_maj3_1``, ``fa_cmos`` and ``exvalo_fa_1`` do not finish
       yet (``release1:cell:exvalo_maj3_1``,
       ``release1:comparison:fa_cmos``, ``release1:cell:exvalo_fa_1``), so
       the budget's layout row is not set.
   * - R30
     - One cell that does not finish stopped ``make check`` before
       characterisation, ``signoff run`` and the printed pending list.
     - medium
     - Layouts run with keep-going. A cell that does not finish writes no
       GDS, the other cells are built, characterised and judged,
       ``signoff run`` fails on the missing GDS, ``signoff/pending`` is
       printed and ``make check`` exits with the worse status.
     - ``tests/test_keep_going.py``, which lays out ``exvalo_xor2_1`` with
       one pass in a copy of the project through the Makefile's steps.
   * - R29
     - The segment model had no place for cells without transmission
       gates. ``exvalo_maj3_1``'s pMOS stacks and twin nMOS stacks have
       different internal nodes, so pairing by diffusion pairs none of its
       network fingers.
     - medium
     - Series branches are paired device by device from their common end
       nets, 0 loops get one-row segments, and the longer row sets the
       width.
     - A transmission gate's nMOS and pMOS, and a 1 loop's pMOS with its
       twin nMOS from VDD, share one column, paired by their diffusion
       nets. ``tests/test_place_cells.py`` checks that ``exvalo_xor2_1``
       forms one chain in each row and that ``exvalo_and2_1`` keeps only
       the one nMOS break. Series branches are not paired yet
       (``release1:layout:chains``). The lower bound treats each row alone,
       so it holds for ``exvalo_maj3_1`` (9.81 um) without the pairing.

Cases from the second review
----------------------------

The second review raises four cases against the plan. Of the parts they
touch, the synthesiser and the characteriser are built, and the flip-flop
is not. The column "Does it hold for the plan" was reasoned from the plan's
text and the figures given in the second review and in "exvalo
architecture", and nothing was simulated or timed for it. The rule column
says what the part must do, and the last column names the test or run that
shows it today.

.. list-table::
   :header-rows: 1
   :widths: 5 22 7 30 22 14

   * - Id
     - Failing case
     - Severity
     - Does it hold for the plan
     - Rule when built
     - Covered now
   * - 7.1
     - In ``exvalo_xor2_1`` with A held at 1 and B rising, the internal
       node charges through pin A and so through the cell that drives A.
       The B-to-X table is measured with ideal sources and holds only the
       pass device, so static timing in a block is optimistic.
     - high
     - It holds. Section "Cell boundary" of "exvalo architecture" makes
       complemented controls inside the cell but lets true pass literals
       come straight from the pins, and the proof lists an input pin as a
       source terminal. The driver's resistance is in series with the pass
       device, and no Liberty arc carries it. The charge drawn from A's net
       also makes that net dip, which A's other loads see. The size of the
       error depends on the driver and on A's net and was not measured.
     - Input pins of a logic cell drive only gates. Every pass literal,
       true or complemented, comes from an inverter inside the cell, and
       synthesis, proof and characterisation all work on those internal
       literals.
     - The synthesiser takes every pass literal from an internal inverter,
       and ``exvalo prove`` and ``exvalo char`` refuse a netlist in which an
       input pin reaches a source or drain (``tests/test_prove.py``,
       ``test_pin_on_drain_is_refused``, and ``tests/test_char.py``,
       ``test_prove_refuses_pin_on_drain`` and
       ``test_char_refuses_pin_on_drain`` on
       ``tests/cases/pin_on_drain``).
   * - 7.2
     - A switching pass input's charge is counted in its pin capacitance
       and again in the arc's internal energy. A power tool then reports
       about 8.6 fJ per cycle where 4.3 fJ is drawn for 3 fF at 1.2 V.
     - medium
     - It holds. Section "Characterisation" of "exvalo architecture"
       measures pin capacitance with the pass devices on, so it includes the
       internal node behind them. The same section counts energy from every
       input source that delivers charge through a pass device and
       subtracts only leakage and the load's CV^2. A power tool adds the
       pin's CV^2 of 3 fF times 1.44 V^2, or 4.32 fJ per cycle, to the
       driver's net, and the table holds the same 4.32 fJ, which gives
       8.64 fJ. This reasoning takes an input source's energy as its charge
       times the supply voltage, as for VDD.
     - Each arc's energy leaves out the switching pin's charge that its
       Liberty capacitance already stands for, and keeps the charge from
       static side inputs. One point is checked by comparing the table plus
       the input net's CV^2 with the comparison bench. Under the rule of
       case 7.1 no pin reaches a pass device, so no input source delivers
       charge and the energy is metered at VDD alone.
     - ``exvalo char`` meters arc energy at VDD alone and subtracts
       leakage and the charge into each rising load. The switching input's
       charge is measured apart, as pin capacitance, and is not in the arc
       energy. ``tests/test_char_checks.py``,
       ``test_inverter_energy_against_hand_calculation``, compares one
       arc's rise and fall energy with a hand calculation. The comparison
       with the comparison bench comes with the comparison study, pending
       ``release1:comparison:report``.
   * - 7.3
     - Setup and hold are found by bisection with no limit on clock-to-Q,
       so the search converges on the edge of metastability. There the
       clock-to-Q delay is far above its settled value, which the
       clock-to-Q table holds.
     - medium
     - It holds. Section "Characterisation" of "exvalo architecture" gives
       setup, hold and clock-to-Q by bisection with a fixed step count and
       states no criterion other than capture. Static timing adds the table's
       clock-to-Q to a setup taken where the real clock-to-Q is much
       longer, so it is optimistic. signoff's ``arcs`` check expects the
       cell to work at each setup and hold and to be disturbed 30 % short
       of it. Its help does not say how it treats a late but correct
       capture, so the first flip-flop run shows whether this rule passes
       there or needs ``differs`` with its reason.
     - Setup and hold are the data offsets at which Q still captures the
       right value and clock-to-Q is 10 % above its value with data settled
       long before the edge. The bisection and every simulation that checks
       a constraint use this one criterion.
     - Not built yet. Pending
       ``release1:review:setup_hold_criterion``.
   * - 7.4
     - The full adder alone needs about twice the characterisation budget.
       Its 18 tables at 12 s per inverter table and eight times an
       inverter's cost take 1,728 s, or about 29 minutes per corner,
       against 15 minutes for all cells.
     - high
     - It holds. The figures are those of "exvalo architecture", and the
       two corners run in parallel, one per core, so a corner's time is the
       wall time. Finding R12 raised the budget to 15 minutes, but the
       plan gives no measured saving from shorter windows. Each of the three
       inputs switching in each of the four states of the other two moves
       S, and CO moves in two of those four, so 12 transient cases carry
       all 18 tables. On a 5 by 5 grid that is 12 x 12 s x 8 x 25/49, or
       about 588 s (10 minutes). That leaves about 5 minutes for the other
       19 tables, the flip-flop's bisection, pin capacitance and leakage,
       which must be timed as well.
     - Characterisation simulates each input case once and measures every
       output that it moves. The grid and windows are set from the full
       adder's time measured on CI's two-core machine, so that the whole
       library at both corners fits in 15 minutes, and CI's total time is
       the check.
     - ``exvalo char`` simulates each input edge in each side state once
       and measures every output that it moves, so the full adder's S and
       CO share their 24 transients per point (12 cases, two edges) on a 6
       by 6 grid. ``doc/characterisation.rst`` gives its measured time on
       the schematic at both corners and the projection for CI.


Pending rows
------------

The rows below are the project's own keys in ``signoff/pending`` for what
this page names as not built yet.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Key
     - Reason
   * - ``release1:cell:exvalo_inv_4``
     - The cell is not drawn, so the layout test of folded fingers has no
       cell (R2).
   * - ``release1:cell:exvalo_fa_1``
     - The cell is not drawn, so its drawn checks and the test that repeats
       its layout byte for byte have no layout (R2, R13).
   * - ``release1:layout:chains``
     - The placer does not yet pair series branches (R29).
   * - ``release1:layout:staggered_contacts``
     - The issue's four pad cases are not built as separate test cases
       (R26).
   * - ``release1:liberty:*``
     - A cell without Liberty and Verilog views, one row per cell, until
       it is laid out and characterised (R12).
   * - ``release1:comparison:report``
     - The comparison study and its report are not built (R3).
   * - ``release1:block``
     - The routed block with its own track file and tap distance is not
       built (R4, R10).
   * - ``release1:fault:layout_swapped_inputs``
     - Fault four needs ``exvalo_f3_1`` (R11).
   * - ``release1:review:setup_hold_criterion``
     - Case 7.3 applies to the flip-flop's characterisation, which is not
       built.

