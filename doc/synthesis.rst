Synthesis
=========

This page describes how ``exvalo synth`` turns Boolean functions into a
proved transistor netlist, and how you read what it writes. The method is
the first paper's ("Development and Synthesis Method for Pass-Transistor
Logic Family for High-Speed and Low Power CMOS", section III): a pseudo
Karnaugh map per output, a cover by four classes of loop, one branch per
loop and a merge of parallel devices with the same control.

Design
------

A synthesised cell has true inputs only and drives every output from a
static inverter. Input pins reach only gates. Every literal that a branch
passes comes from an inverter inside the cell, so that each arc depends on
the input slew and the output load alone ("exvalo architecture", section
"Cell boundary"). The nets of a DVL cell are named as follows.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Net
     - Meaning
   * - ``A``
     - Input pin. It drives gates only.
   * - ``not_A``
     - Output of the input inverter of ``A``. It drives gates and carries
       the pass literal ``~A``.
   * - ``true_A``
     - Output of a second inverter behind ``not_A``, present only where a
       branch passes the true literal ``A``.
   * - ``not_X``
     - The network node of output ``X``. The network is synthesised for
       ``~X``, and the output inverter restores ``X``.
   * - ``not_X_1``, ``not_X_2``
     - Internal nodes of the series branches of ``X``'s network.
   * - ``node_N``
     - The network node of internal node ``N``, synthesised for ``~N``.
   * - ``N``
     - Internal node ``N``, restored by the node's own inverter from
       ``node_N``. It drives gates and carries the pass literal ``N``.
   * - ``not_N``
     - Output of an inverter behind ``N``, present only where a network
       uses ``~N``.

The internal inverters are shared by all outputs of a cell.

Running it
----------

Synthesise a cell from its functions:

.. code-block:: sh

   python3 -m exvalo.cli synth --func "Y = !(B & C) | (A & B & C)" --name f3
   python3 -m exvalo.cli synth --func "Y = A ^ B" --style cmos --name xor2_cmos
   python3 -m exvalo.cli synth --node "X = A ^ B" --func "S = X ^ CI" --func "CO = maj(A, B, CI)" --name fa

Each run writes ``cells/NAME/NAME.spice`` and ``cells/NAME/NAME.cover.md``.
Give ``--func`` once per output. ``--inputs A,B,C`` fixes the pin order,
which is otherwise the variables in natural order. ``--folder`` writes
somewhere other than ``cells/``. A cell of ``cells/library.toml`` needs only
its name, because the list holds its functions and style:

.. code-block:: sh

   python3 -m exvalo.cli synth --name exvalo_fa_1

``make synth`` re-synthesises every ``dvl`` and ``cmos`` cell of the list.
Run it by hand after a change that is meant to move the schematics, and
commit the netlists and cover reports with the change. A unit test
synthesises every one of them again and fails if a committed file differs.

Prove a committed netlist again against the functions that it records:

.. code-block:: sh

   python3 -m exvalo.cli prove exvalo_fa_1

A hand-written netlist without function lines is proved against its
functions in ``cells/library.toml``. ``make prove``, which ``make check``
runs, proves every cell that has a function. Both commands exit non-zero
when the proof fails, and ``synth`` then writes no netlist.

Expressions
-----------

Each function reads ``NAME = expression``. The operators bind as in C.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Operator
     - Meaning, from the tightest binding
   * - ``~a``, ``!a``
     - Complement.
   * - ``a & b``
     - AND.
   * - ``a ^ b``
     - Exclusive OR.
   * - ``a | b``
     - OR.
   * - ``maj(a, b, c)``
     - Majority of an odd number of arguments, at least three.
   * - ``0``, ``1``, ``( )``
     - Constants and grouping.

An error names the function and the column, as in
``--func 1, column 9: missing operand before '&'``. A malformed expression,
an output name that is repeated, reserved (``VDD``, ``VSS``, ``maj``) or
used as an input, a variable outside ``--inputs``, a variable that no
output depends on and a constant output are all errors.

Shared internal nodes
---------------------

``--node "N = expression"`` declares an internal node that the networks
after it may use as a variable. A node's expression uses the inputs and
earlier nodes, and each function may use every node, in its text or not.
The node is synthesised first, like an output, and its own inverter
restores it. Later networks then see ``N`` as one more variable of their
map. ``N`` drives gates directly and is passed as the true literal, because
the node's inverter is an inverter inside the cell as the cell boundary
asks. The complement ``~N`` comes from an inverter behind ``N``.

The map of a network that uses a node has a square for every value of the
inputs and the node. A square whose node bit disagrees with the node's
function of its input bits is never reached, and it is a don't care: loops
may cover it, but the cover only has to assign the other squares. Loops are
still ranked by their size, don't cares included.

Each network is covered twice, over the inputs alone and over the inputs
and the nodes. The cover that adds fewer devices is kept, counting the new
internal inverters that it needs, and a tie keeps the inputs alone. A node
that no later network uses is left out of the netlist and the cover report
says so. The netlist records each node as a ``* node N = expression`` line
before its function lines, so that ``exvalo prove`` proves it again.

The proof checks the node's inverter stage against the node's function
and every output against the inputs. A node whose line names a wrong
function fails with ``function fails at N`` and a vector. Nodes are for the
``dvl`` style. The inputs and the nodes together may number at most four,
the map's limit.

The full adder is the reason for nodes. With ``X = A ^ B``, the complement
of S is ``CI -> X`` and ``~CI -> ~X``, and the complement of CO is
``X -> ~CI`` and ``~X -> ~A``, two pass loops each. By hand, the cell takes
the node's network (4) and inverter (2), four internal inverters for
``not_A``, ``not_B``, ``true_B`` and ``not_CI`` and one for ``not_X`` (10),
the networks of S and CO (4 each) and two output inverters (4), which is 28
devices. ``exvalo synth`` finds the same 28, against 39 without the node.

Map, loops and cover
--------------------

For each output the synthesiser builds the map of the output's complement
over the cell's inputs, up to four, in Gray order. The first half of the
inputs labels the rows. A loop is a cube of control literals. Its class is
one of the following.

.. list-table::
   :header-rows: 1
   :widths: 18 40 42

   * - Class
     - The function over the loop
     - Branch
   * - ``0``
     - is 0
     - nMOS series on the true literals, to VSS
   * - ``1``
     - is 1
     - pMOS series on the complements to VDD, and a twin nMOS series on
       the true literals to VDD
   * - pass (01)
     - equals the true literal of an input that is not a control
     - nMOS series on the true literals and pMOS series on the
       complements, both ending at ``true_V``
   * - pass (10)
     - equals the complemented literal
     - as above, ending at ``not_V``

The cover takes loops largest first, then by the first paper's priority
0, 1, pass (01), pass (10), then by the fewest devices that the loop adds
with its inverters, then in the map's order. A loop is taken only while it
covers a square that no loop covers yet. Loops that later loops leave
redundant are then dropped, the latest first. The cover is deterministic.

The priority ranks pass (01) above pass (10) although a true literal needs
two inverters and a complemented one needs one, so ``exvalo_f3_1`` passes
``C`` through ``true_C`` where passing ``~A`` would save two devices. The
device count breaks ties only, as the plan reads the paper. The comparison
study will show what this costs.

In a cell with several outputs the same priority can undo a saving. With
``true_A`` already made for another output, the complement of an XOR is
covered by ``A -> B`` and ``~A -> ~B``, which need a new ``true_B``, although
``B -> A`` and ``~B -> ~A`` tie with them on size and class and need no new
inverter. No release cell meets this case today. It is a listed miss,
``release1:synth_cover_miss:present_inverter_tie`` in ``signoff/pending``,
with its test in ``tests/test_dvl.py``.

Merge
-----

Two devices of one type with the same gate net and a common drain become
one device whose width is their sum (the first paper's Fig. 5). Their
sources become one node, so at least one of them must be an internal node
of the branch, and a merge never joins two different literal nets or
supplies. Devices with different gates are never merged. Merges repeat
down the branches, so that two loops that share two leading controls share
two devices.

Sizes
-----

A device in a branch of n series devices gets W0 times ``ratio[type][n]``
from the ``[synthesis]`` table of ``studies/sizing/ratios.toml``, snapped to
the layout grid. W0 and the table come from the sizing study
(``doc/sizing.rst``).

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Device
     - Width
   * - 0 loop nMOS
     - W0 nMOS times the nMOS ratio
   * - 1 loop pMOS
     - W0 pMOS times the pMOS ratio
   * - 1 loop twin nMOS
     - W0 nMOS times the nMOS ratio
   * - pass branch nMOS and pMOS
     - W0 of its type times the transmission-gate ratio
   * - merged device
     - the sum of the merged widths
   * - internal inverters
     - W0 of each type, 0.24 um nMOS and 0.36 um pMOS
   * - output inverter
     - 0.74 um nMOS and 1.12 um pMOS, as ``exvalo_inv_1``
   * - CMOS twin
     - pull-down nMOS by its product's length, pull-up pMOS by the number
       of products in series

Each device's finger count (``ng``) is the one that the layout generator
folds its width into. The layout generator refuses contacted fingers under
0.30 um, so the 0.24 um nMOS devices need its dog-bone contacts before these
cells can be drawn.

Proof
-----

``exvalo/prove.py`` proves the netlist as written, after merging and
sizing. It splits the netlist into stages. Each static inverter is a stage,
and its output is a source for the others. The remaining devices form
channel-connected stages bounded by VDD, VSS and the inverter outputs. For
every net that a stage drives into a gate or an output pin, every chain of
devices to a source is enumerated with its condition, and z3 proves four
properties for all input vectors.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Property
     - Meaning
   * - drive
     - At least one chain conducts.
   * - no fight
     - No conducting chain in the stage joins two sources of opposite
       value, at the driven net or at an internal node.
   * - function
     - Each output equals its function.
   * - swing
     - A driven 1 has a conducting chain of pMOS only and a driven 0 one of
       nMOS only.

A property that fails is printed with its name, the net and the
counter-example vector, as in
``drive fails at not_Y for A=0 B=1 C=1``. A query that z3 cannot decide
within its resource count is a failure, and so is a stage with more chains
than the path count allows. The proof refuses a netlist in which an input
pin reaches a source or drain. The proof does not see widths, so a missing
twin nMOS, which only slows a rising edge, is left to the delay tables.

CMOS twin
---------

``--style cmos`` builds the static CMOS gate that the comparison study sets
beside each DVL cell. For each output it finds an exact minimum sum of
products of the output and of its complement, counting two devices per
literal and two per input inverter. A gate for the output's products drives
the complement and needs an output inverter. A gate for the complement's
products drives the output itself. The polarity with fewer devices is
kept, and a tie keeps the output inverter. Outputs share input inverters.

Cover report
------------

``NAME.cover.md`` gives, for each output, the map with the loops that cover
each square, the loops with their class, the branches before merging, the
merges, and then every device with its width and fingers, the device count
by part and the proof table. A CMOS twin's report gives the products and
both polarities' device counts in place of the map.

Release cells
-------------

The counts below are those of the committed cover reports, which
``make synth`` wrote. A cell enters the sign-off cell list when it is laid
out.

.. list-table::
   :header-rows: 1
   :widths: 18 26 14 14 14 14

   * - Cell
     - Loops of the complement
     - Network
     - Inverters
     - Total
     - CMOS twin
   * - ``exvalo_and2_1``
     - ``~A -> 1``, ``A -> ~B``
     - 4
     - 6
     - 10
     - 6
   * - ``exvalo_xor2_1``
     - ``A -> B``, ``~A -> ~B``
     - 4
     - 8
     - 12
     - 12
   * - ``exvalo_f3_1``
     - ``A -> 0``, ``~B -> 0``, ``~A & B -> C``
     - 6
     - 10
     - 16
     - 8
   * - ``exvalo_maj3_1``
     - three 0 loops and three 1 loops of two controls
     - 15
     - 8
     - 23
     - 14
   * - ``exvalo_fa_1``
     - node X as ``exvalo_xor2_1``, S and CO by two pass loops each
     - 12
     - 16
     - 28
     - 42

The inverters column counts the internal and the output inverters. The
twin of ``exvalo_f3_1`` has 8 devices, as many as the kit's
``sg13g2_nand3b_1``. The complement of ``exvalo_and2_1`` is covered by one
1 loop and one pass loop, because the pass loop leaves the second 1 loop
redundant, so the cell has one twin nMOS. The full adder's network column
counts the networks of its node X and of S and CO, and its inverters column
the node's inverter too. Without the shared XOR node the full adder has 39
devices.

Planted faults
--------------

Two of the planted faults of "exvalo architecture" test this part. signoff
applies each patch to a copy of the project and runs the command of its
``[[fault]]`` entry in ``signoff/exvalo.toml``, which must fail and print the
named property.

.. list-table::
   :header-rows: 1
   :widths: 32 34 34

   * - Patch
     - Bug
     - Caught by
   * - ``tests/faults/cover_unassigned_square.patch``
     - The cover stops with one square of the map unassigned.
     - ``exvalo synth`` of ``exvalo_f3_1`` prints
       ``drive fails at not_Y``.
   * - ``tests/faults/merge_different_controls.patch``
     - The merge groups parallel devices by type alone.
     - ``exvalo synth`` of ``exvalo_maj3_1`` prints
       ``function fails at X``.

Tests
-----

``tests/test_synth.py`` synthesises and proves every non-constant two- and
three-input function and a fixed-seed sample of 200 four-input functions.
A function that fails must be listed in ``signoff/pending`` under
``release1:synth_function_miss:``, and a listed one that passes must be removed. No
function is listed today. ``tests/test_prove.py`` proves hand-made bad
networks from ``tests/cases/proof`` (a missing branch, two branches that
fight, a 1 passed through nMOS only, a wrong pass literal and a pin on a
drain) and checks that each fails its own property.
``tests/test_dvl.py`` covers the map, the cover order, the branches, the
merge and the sizes, and ``tests/test_logic.py`` the parser.
