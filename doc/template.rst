Cell template
=============

This page describes the row template that every exvalo cell is drawn on.
You find each value once, in ``exvalo/layout/template.toml``. The layout
generator, the LEF writer and the block's platform files read it from
there, and ``exvalo/layout/template.py`` checks it against the kit's rule
table (``sg13g2_tech_default.json`` of the kit's KLayout DRC deck) every time
it is loaded. Rule names below are those of the kit's layout rules document
(SG13G2 Layout Rules).

Design
------

A cell is a whole number of 0.48 um sites wide and 3.36 um high. Metal1
rails run along the bottom edge (VSS) and the top edge (VDD), centred on
them, so that flipped rows share a rail. The nMOS devices sit in a band
above the VSS rail and the pMOS devices in a band below the VDD rail. Gate
contacts sit on one line in the gap between the bands. Cells carry no ties.
The tap cell ``exvalo_tap`` holds the NWell and substrate ties, and every
row gets taps from OpenROAD's ``tapcell``.

.. list-table:: Template values
   :header-rows: 1
   :widths: 22 22 56

   * - Item
     - Value (um)
     - Governing rule and reason
   * - Row height
     - 3.36
     - Eight Metal1 tracks of 0.42 um. Kept from the trial values.
   * - Site
     - ``exvalo_site``, 0.48 by 3.36, symmetry Y
     - The block's Metal2 pitch, so pins on the column grid meet a Metal2
       track. Kept.
   * - Rails
     - Metal1, 0.44 wide, centred on y = 0 and y = 3.36
     - M1.b (0.18) from the nMOS contact strap to the VSS rail. Rails wider
       than 0.30 um also bring M1.e (0.22 um beside a long run). Kept, see
       the track count below.
   * - nMOS band
     - 0.33 to 1.07, widest finger 0.74
     - The lowest contact starts at 0.40 (Cnt.c, 0.07), which leaves M1.b
       (0.18) to the rail. Gate endcaps (Gat.c, 0.18) of two rows that share
       VSS stay 0.30 apart (Gat.b, 0.18). Kept.
   * - pMOS band
     - 1.69 to 2.88, widest finger 1.19
     - NW.c (0.31) from the NWell edge. The highest contact ends at 2.81,
       0.33 from the VDD rail. The gate endcap ends at 3.06, 0.15 from the n
       tie (Gat.d, 0.07). Kept.
   * - NWell
     - 1.38 to 3.75, 0.24 beyond each side
     - NW.d (0.31) from the nMOS band, NW.c (0.31) around the pMOS band and
       NW.e (0.24) above the n tie. The side overhang and the diffusion edge
       margin together give NW.c at the cell's sides. Kept.
   * - Gate contact line
     - y = 1.37
     - Used only by the parts of a large cell (see "Large cells in parts").
       Cnt.e (0.14): the contact spans 1.29 to 1.45 and keeps 0.22 from the
       nMOS band and 0.24 from the pMOS band. The poly pad is 0.30 square
       (Cnt.d, 0.07). The router adds a lane on it for those parts.
   * - pSD band
     - 1.39 to 3.18, full cell width
     - Covers Magic's own pSD, which reaches pSD.i (0.30) around every pMOS
       gate. Keeps pSD.d (0.18) from the nMOS band and pSD.d1 (0.03) from
       the n tie. See the next section.
   * - Edge margins
     - diffusion 0.105, poly 0.09, Metal1 0.09
     - Half of Act.b, Gat.b and M1.b, so two abutted cells keep the full
       spacing.
   * - Router lanes
     - y = 0.48, 0.82, 1.16, 1.50, 1.84, 2.18, 2.76, and x every 0.06
     - At least M1.a plus M1.b (0.34) apart. 0.48 and 2.76 run through the
       first nMOS and pMOS contact of a finger, 0.82 through the second
       nMOS contact. 1.16 and 1.50 lie in the gap and 1.84 and 2.18 in the
       pMOS band's free room above narrow fingers, where the router may put
       a gate contact (see "Gate contacts"). 1.50 is the one lane where a
       gate contact fits between a 0.74 um nMOS and a 1.12 um pMOS finger.
       The x lanes add the gate and contact positions and the Metal2
       tracks to a 0.06 um step. A lane beside each rail (y = 0.25 and
       3.11) takes a Via1 whose Metal1 meets the rail. The router draws no
       long horizontal Metal1 closer than M1.e to a rail.
   * - Metal2 rows
     - y = 0.25, 0.82, 1.50, 2.18, 2.76
     - Horizontal Metal2 inside a cell runs only here, at least Mn.a plus
       Mn.b (0.41) apart and Mn.b/2 inside the cell's edges. The template
       check refuses rows closer than that.
   * - Metal2 tracks
     - x = 0.24 + 0.48 k
     - Every pin keeps a Via1 landing (0.29 by 0.21 of Metal1, V1.c and
       V1.c1) centred on one of these.
   * - Tap width
     - 2 sites (0.96)
     - Changed from one site, see the tap section.
   * - Tap distance
     - 18 (``tapcell -distance 18``)
     - LU.a and LU.b (20) less the tap width and a margin, see below.

Devices and contacts
--------------------

A device wider than its band is folded into the fewest equal fingers that
fit, one poly column each. A finger narrower than a contacted diffusion
(Cnt.a plus twice Cnt.c, 0.30 um) gets a dog-bone: its diffusion widens to
0.30 um around each contact, away from the rail, and the contact keeps
Cnt.c plus Gat.d (0.14 um) from the gate instead of Cnt.f (0.11 um), so that
the widened corner keeps Gat.d from the gate's endcap. The kit's transistor
PCells draw narrow devices the same way. The synthesiser's internal devices
(nMOS 0.24 um) take this form.

Where two fingers of different widths share diffusion, the wider finger's
diffusion runs Act.c (0.23 um) past its gate before it steps down, and the
step keeps Gat.d from the narrower gate.

The placer sets each row as a chain of fingers that share diffusion. The
nMOS and pMOS of each transmission gate, which join the same two nets under
different gates, stand in one column, and so do a 1 loop's pMOS and its
twin nMOS from VDD. The other fingers are paired by gate. The column order
is searched in full up to eight columns and by a seeded local search above,
and each row's flips share the most diffusion. A step of the local search
swaps two columns, reverses a run of columns or moves one column elsewhere,
and it keeps an order that scores as well as the last one, so that it
drifts across the many orders of a large cell that score alike. With swaps
alone it stopped one site above the full adder's lower bound. A contact
then sits at the least pitch from both gates beside it (0.285 um from a
narrow gate, 0.255 um from a wide one), because the router places the gate
contacts where the straps leave room (see "Gate contacts"). Where the
router cannot finish a cell at that pitch, the cell is placed again with
0.39 um between a signal contact and the next gate, half a gate pad's
Metal1, M1.b and half a minimum wire, so that a strap can pass a pad on the
same level. Where that does not finish either, the cell is drawn as the
earlier generator drew it: columns paired by gate, every gate contacted on
the gate contact line before routing, and the 0.39 um room beside each
signal contact.

Routing
-------

The cell router works on a routing graph that it builds once for each
cell (``exvalo/layout/graph.py``). Its nodes lie on the Metal1 lanes, on
vertical Metal2 columns, on poly on every lane for a cell whose gate
contacts it places, and one for each pin. Its edges join neighbouring
nodes along a lane, across lanes and through a Via1 or a poly contact,
flat or upright, and each pin's node through its way edges. Every node and edge is an
element with its own shapes, and three relations are computed once from
the spacing checks of ``exvalo/layout/clearance.py``, which also make the
final check, so that there is one source of geometric truth.

.. list-table:: What the graph holds
   :header-rows: 1
   :widths: 25 75

   * - Relation
     - Meaning
   * - Legality
     - Which nets may use an element beside the fixed shapes (gates,
       diffusion, contacts, straps, Metal2 columns and rails). An element that breaks
       spacing with another net's fixed shape, comes too close to the
       devices or runs long Metal1 beside a rail is not usable by that net.
   * - Conflict set
     - The edges that another net may not use at the same time, because
       their shapes touch or lie closer than the layer's spacing (M1.b,
       M2.b, V1.b).
   * - Notch pairs
     - The edges that leave a notch when one net uses both without
       filling the gap between them.

A node's shape lies inside the shape of every edge that meets it, so
routes are drawn, counted and checked by their edges.

.. list-table:: Graph values
   :header-rows: 1
   :widths: 30 20 50

   * - Item
     - Value (um)
     - Reason
   * - Metal1 lanes
     - as in the template table
     - Lanes M1.a plus M1.b apart, so wires on neighbouring lanes do not
       conflict.
   * - Metal2 columns
     - the block's tracks (x = 0.24 + 0.48 k) and every gate and contact
       column
     - The block's tracks first, so the cell's Metal2 lines up with the
       block's. A column on a contact or gate joins a node's two rows, as
       in the hand trial of exvalo_fa_1 in "exvalo architecture", section
       "Layout". Columns closer than Mn.a plus Mn.b conflict and cannot
       carry two nets at once. In a trial run by hand with Metal2 on the
       block's tracks alone, ``exvalo_xor2_1`` kept ``not_B`` and
       ``true_B`` unrouted after 4 passes on Metal1 and 80 with Metal2.
   * - Metal2 rows
     - y = 0.25, 0.82, 1.50, 2.18, 2.76
     - Horizontal Metal2 runs only on these rows, at least Mn.a plus Mn.b
       (0.41) apart. 0.25 is the lane beside the VSS rail.
   * - Via1
     - 0.29 by 0.21 of Metal1, flat or upright
     - V1.c and V1.c1. An upright Via1 has no long horizontal Metal1, so it
       can land beside a rail.

Each input and output pin needs a Via1 landing on one of the block's
Metal2 tracks and that track's Metal2 from the landing to the cell's top or
bottom edge, free of the cell's own Metal2, the pin's own net included. The
graph holds a way edge for each pin from every Metal1 node on a track to
the pin's own node, flat or upright, centred or moved up or down, with the
way out to either edge. The way edge draws the landing's Metal1, and its
Via1 and Metal2 way are reserved: they conflict with every net's shapes
and are never drawn. The pin's node is one more terminal of its net, so
the ways are negotiated with the routes. A pin whose way edges are all
refused beside the fixed shapes fails the layout with its name.

The nets are routed by negotiation (PathFinder). Each pass routes every net
again, in a fixed order. A net may use an edge in another net's conflict
set at a cost that starts at 1,000 and grows by a fixed factor each pass,
and every edge where routes still clash after a pass costs a fixed amount
more in every later pass, so the nets settle apart. A pin's own Metal2
across its way counts as a clash. A net is grown from each of its terminals
in turn until one tree reaches them all, because each step must fill its
gaps to the tree so far and a tree from one terminal can wall itself off
from another. A search checks, at
each step, that the new edge leaves no notch with the path's last edges,
the net's route so far and the net's fixed shapes, apart from notches
along one lane, which a straight run fills. It checks every notch of the
whole path when the path arrives. When every path that arrives leaves a notch,
the edges at fault are left out and the search runs again, at most eight
times. The router tries four passes on Metal1 alone first, so that Metal2
stays out where Metal1 can finish, and then up to 50 passes with Metal2.
Whether a dense cell settles depends on the growth and the history cost in
no simple way, so a cell that one negotiation leaves clashing gets the next
of three, each from the start: growth 1.25 and history 2,000, then 1.15 and
4,000, then 1.1 and 2,000. On this landing ``exvalo_xor2_1`` finishes in the
first and ``exvalo_and2_1`` in the second. The passes are fixed counts, so a
run is deterministic, and ``exvalo layout --passes N`` caps them.

A net that cannot finish within the passes fails the layout with its name,
and no layout is written. When every net has finished, the whole route is
checked once more with the spacing checks, against the fixed shapes, the
pin ways and the other nets' routes. A route that the graph allowed and
this final check refuses is a fault in the graph. The layout then stops
with the net, both shapes and the rule, and writes nothing.
``tests/faults/graph_missing_conflict_set.patch`` plants such a fault, and
signoff's ``faults`` check and ``tests/test_graph.py`` both require the
final check to name M1.b.

After routing, every Metal1 and Metal2 piece under the kit's least area
(M1.d, M2.d) is stretched along its lane, clear of the pin ways, and a
piece that cannot be stretched fails the layout. ``exvalo layout`` prints
the graph's size, the passes and the processor time of each cell. Metal2
inside a cell is an obstruction in its LEF.

Gate contacts
-------------

The router places every gate contact of a cell in one piece. Each gate's
poly runs over its finger with its endcaps, on across the gap where one
column holds both fingers of one gate, and on to the first lane past its
endcap where a column holds two gates. The graph holds poly on every lane,
vertical and horizontal, and a poly contact with a flat or upright Metal1
pad at every poly node. Its legality check keeps routed poly off the
diffusion by Gat.d and off the diffusion contacts by Cnt.f, and a poly
contact off the diffusion by Cnt.e, so a contact in the pMOS band's free
room sits only under a finger narrow enough for its lane.

.. list-table:: Gate contact levels
   :header-rows: 1
   :widths: 25 30 45

   * - Lane (um)
     - Widest pMOS finger above a contact (um)
     - Governing rule
   * - 1.84
     - 0.82
     - Gat.d (0.07) from the poly pad's top at 1.99 and Cnt.e (0.14) from
       the contact's top at 1.92, both to 2.06
   * - 2.18
     - 0.48
     - The same from 2.33 and 2.26, both to 2.40

``tests/test_graph.py`` checks both limits with a finger at the limit and
one 0.005 um wider. A transmission gate pair whose gates cross between its
two columns, as in ``exvalo_xor2_1``, gets a poly Z from the router: one
gate net runs on poly from one column's pMOS half to the other's nMOS half,
and the other crosses it on Metal1 between two contacts.

Where a net has a contact in both rows of one inner junction, a Metal2
column joins them before routing, with a flat Via1 on each strap. The nMOS
landing is raised to keep M1.b from the VSS rail, and each landing is drawn
0.315 um tall, away from its rail, to hold M1.d on its own. The columns at
the cell's first and last junction are left to Metal1, which crosses the
gap there with no gate beyond it.

Split columns
-------------

A transmission gate's nMOS and pMOS join the same two nets under
complementary gates, so they cannot share a poly column the way an
inverter's pair does. Paired by gate instead, the two transmission gates of
a multiplexer leave the two data nets crossing each other and the output
net between them. A split column holds both devices of one transmission
gate. Its poly is cut in the gap between the bands, and each half runs to
its own gate contact on the gate contact line, the nMOS half's to the left
of the column and the pMOS half's to the right.

.. list-table:: Split column
   :header-rows: 1
   :widths: 40 20 40

   * - Item
     - Value (um)
     - Governing rule
   * - Gate contact centre from the column
     - 0.395
     - Gat.b (0.18) from the other half's poly to the pad
   * - nMOS bar, pMOS bar
     - y 1.22 to 1.35, 1.53 to 1.66
     - Gat.a (0.13) tall, Gat.b apart
   * - Widest pMOS finger
     - 1.15
     - Gat.d (0.07) from the pMOS bar to the pMOS diffusion
   * - Signal strap from the column
     - 0.785
     - M1.b (0.18) from the gate contact's Metal1 pad
   * - Gate to gate beside a split column
     - 0.875, 1.27 between two
     - Gat.b between poly pads

The values above hold for the parts of a large cell, which keep the gate
contact line. A cell in one piece draws a split column's halves as two
separate gates whose contacts the router places, with no pad room beside
the cut.

Large cells in parts
--------------------

A cell with two or more pass networks and more columns than the placer
searches exhaustively (eight) is laid out in parts.
``exvalo/layout/partition.py`` gives each pass network a part, with the
inverter that restores its node, and each other inverter goes to the first
part that uses its output. The parts are ordered so that the nets between
them span the fewest parts. Each part is laid out as a cell of its own,
with the nets that it shares as its ports, and every shared net gets a
Via1 landing on a Metal2 track. The parts run in parallel, one process
each. They are then set side by side on one pair of rails, and the router
joins the shared nets. Each part's edge keeps the same margins as a cell's
edge, so two parts side by side keep every spacing that two abutted cells
keep.

A part is tried three ways in a fixed order: with split columns and at
most eight passes in each routing stage, then with columns paired by gate
and the full passes, and last with landings on the cell's own pins only. A
part that fails all three, or a join that does not finish, fails the layout
with the unrouted nets named, and no layout is written.

The full adder is the reason for parts, and it is not laid out yet. Its
parts keep the gate contact line. The XOR part finishes with columns
paired by gate and the carry part with split columns, the sum part only
with landings on its own pins, and the join of the three parts, 17.76 um
wide, leaves ``X``, ``not_A``, ``not_CI`` and ``not_X`` unrouted after 4
passes on Metal1 and 50 with Metal2 in each of the three negotiations, in
376.3 s of processor time (the layout time study). ``signoff/pending``
lists the cell.

In one piece the placer now reaches the lower bound, 18 sites or 8.37 um,
with each row one chain and the two output inverters at the ends, as in the
architecture's hand trial. From the left it sets the S inverter, the sum
segment (the ``not_X`` inverter, the sum pair, the X inverter), the carry
segment (the ``not_CI`` inverter, the carry pair, the ``not_A`` inverter),
the XOR segment (the ``not_B`` inverter, the XOR pair, the ``true_B``
inverter) and the CO inverter. The hand trial turns the XOR segment round,
so that the ``not_A`` and ``not_B`` inverters do not share a supply
junction; both orders have the same width. A call of ``build_flat`` outside
the flow, with staggered gate contacts on the placer's order, leaves ten
nets unrouted after 4 + 50 passes in each of the three negotiations, in
136.1 s of processor time. Trials on a copy of the tree with changed
values, whose scripts were not kept, showed three causes.

* Pins. A Metal2 column joins the rows at every inner signal junction,
  0.57 um from the next, and a pin's way keeps Mn.b from each column, so
  a way clears the columns only over a supply junction or near a cell end,
  where the columns stand 1.14 um apart or more. Each of the five pins
  needs one of those places, and the placer's order gives the A and B
  inverters one supply junction between them. The hand trial's order,
  forced in the trials with the row shifted so that each pin has a track,
  still left ten nets unrouted.
* Lanes. A Metal2 column's raised nMOS Via1 landing blocks the 0.82 lane,
  so Metal1 crosses a column on four lanes (1.16 to 2.18), and Metal2 rows
  cannot cross a column at all. Between the columns of ``not_CI`` and
  ``X``, the CI pin's landing and gate contact, ``X``, ``not_X``,
  ``not_CI`` and ``node_X`` all pass. The five pins with ``X`` and
  ``not_X`` alone, seven nets, never settled, neither in 120 passes at
  growth 1.25 and history cost 2,000 nor in 60 passes at each of five
  other settings (growth 1.0 to 1.1, history cost 2,000 to 50,000).
* Crossed pairs. ``X`` and ``not_X`` cross in the carry pair, and the two
  nets alone needed 11 passes. A poly pad and a poly wire beside it need
  0.395 um centre to centre (half the 0.30 um pad, Gat.b and half a
  gate), more than the 0.34 um lane pitch, so between the pair's gates,
  0.57 um apart, the poly Z and the other net's two gate contacts fit
  only with the Z's lower bar in the nMOS band's free room, as in
  ``exvalo_xor2_1``.

With the lanes moved up by 0.05 um (0.87 to 2.23, so that a flat nMOS
landing at 0.505 um keeps M1.b from the lowest), a Metal2 row at 3.155 um
under the VDD rail and the pMOS landing lowered to 2.70 um so that the row
clears the columns, the full adder came down to four clashing nets.
``not_S`` and ``not_CO`` found no path even alone there, because the output
inverters lost their gate contact: between a 0.74 um nMOS and a 1.12 um
pMOS finger, Cnt.e puts a contact's centre between 1.29 and 1.54 um, and
the moved lanes run at 1.21 and 1.55. The architecture's hand trial used
lanes 0.365 um apart, so that a Via1 landing beside a wire keeps M1.b, and
gate pads at levels of their own, which this graph does not hold. The moved
template also left ``not_X`` of ``exvalo_and2_1`` unrouted and broke M1.d
on a landing of ``exvalo_xor2_1``, so it was not taken. Lanes at 0.87,
1.30, 1.64, 1.98 and 2.32 um, with flat landings at both ends of each
column, keep the output inverters' contacts and one more lane across the
columns, but the full adder still left eight nets clashing, and both
smaller cells broke M1.d on a landing. The crossed pair's 0.79 um room of
the hand trial, Metal2 joins chosen by the router instead of drawn columns,
and other negotiation settings were each tried on their own too, and each
left eight or more nets clashing after every pass.

Before the graph router, the join stopped with ``X``, ``not_A`` and
``not_X`` unrouted after 5 min 19 s, 17.76 um wide, and runs by hand of
the cell in one piece left eight to eleven nets clashing after every pass
that was run.

Layout times
------------

``studies/layout_time/run.sh`` lays out every cell and test case with this
tree's router and, given a second tree, with that tree's router too, one
process each, and writes the processor time of each run (user and system,
Magic and the parts' processes included) to
``studies/layout_time/times.csv``. The table below comes from one run of
it on this landing, four runs at a time on an eight-core machine, with a
clone of the parent commit, which draws every cell on the gate contact
line, as the second tree. The run was stopped after 40 minutes of wall
time, when ``fa_cmos`` had not ended.

.. list-table:: Layout time per cell, routed gate contacts against the gate contact line
   :header-rows: 1

   * - Cell
     - Sites
     - Columns
     - Passes
     - This landing (s)
     - Sites on the parent
     - Parent (s)
   * - exvalo_inv_1
     - 3
     - 1
     - 2
     - 4.6
     - 3
     - 1.5
   * - exvalo_and2_1
     - 8
     - 5
     - 72
     - 41.9
     - 11
     - 5.0
   * - exvalo_xor2_1
     - 9
     - 6
     - 39
     - 35.9
     - 14
     - 6.6
   * - nand2 (test case)
     - 4
     - 2
     - 2
     - 8.7
     - 5
     - 2.1
   * - inv_narrow (test case)
     - 3
     - 1
     - 2
     - 5.2
     - 3
     - 1.7
   * - folded (test case)
     - 4
     - 2
     - 1
     - 6.6
     - 5
     - 1.8
   * - tgate (test case)
     - 5
     - 3
     - 9
     - 14.0
     - 9
     - 3.7
   * - exvalo_maj3_1
     - does not finish (A, B, C, not_A, not_B, not_X, not_X_1, not_X_4, not_X_8)
     - 16
     - 324
     - 1481.4
     - does not finish
     - not run
   * - exvalo_fa_1
     - does not finish (X, not_A, not_CI, not_X)
     - 14
     - 538
     - 376.3
     - does not finish
     - not run
   * - fa_cmos (comparison twin)
     - did not end; stopped after 35 min of processor time
     - 51
     - not counted
     - over 2115
     - does not finish
     - not run

The passes are those that the run printed, over every stage, negotiation,
kind of gate contacts and part that was tried. Each cell now builds a graph with poly on every lane and a way edge
for each pin, about 7 s and 19 s of processor time for ``exvalo_xor2_1``
without and with its three pins, so every cell takes longer than on the
gate contact line. ``exvalo_and2_1`` finishes in the second negotiation.
A cell that does not finish tries both kinds of its own gate contacts with
three negotiations each, and then the gate contact line, which makes its
failure slow. ``mux2``, two transmission gates into one output pin with
their gates crossed, was added after this run. One ``exvalo layout`` run of
it on this landing finished with staggered gate contacts in 17 passes and
24.8 s of processor time, 7 sites wide.

Each layout runs in one process, apart from the parts of a large cell,
and ``make check`` runs two layouts at a time. The budget's layout row
waits until ``exvalo_maj3_1`` and ``fa_cmos`` finish.

How pSD stays continuous
------------------------

Magic cannot paint pSD. It grows pSD from ``pdiff`` when it writes GDS, so a
cell whose pMOS diffusion stops short of its side edges leaves a gap to its
neighbour's pSD that breaks pSD.b (0.31). exvalo adds a full-width pSD band
(GDS layer 14/0) to every cell after Magic has written it, with the short
KLayout script ``exvalo/layout/psd.py``. Bands of abutted cells meet edge to
edge, so every row has one continuous pSD band. The other option, running
the pMOS diffusion to within 0.18 um of both side edges, was not taken: it
adds diffusion capacitance to every edge node and fixes the placement of
the outer devices.

Tap and ties
------------

``exvalo_tap`` is two sites wide. Its n tie (``nsd`` with ``nsc`` contacts)
lies under the VDD rail from 3.21 to 3.51 and runs the full tap width, so
abutted taps merge their ties. Its p tie (``psd`` with ``psc`` contacts)
lies in the body from 0.33 to 0.83, inset 0.185 from each side edge, and a
Metal1 strap joins its contacts to the VSS rail. Magic's ``ptap`` writes the
SUBCUT layer, so the ties are drawn as ``psd`` and ``nsd``.

The trial used a one-site tap. A contacted p tie needs 0.30 um of Activ
(Cnt.a plus twice Cnt.c). Its pSD reaches 0.03 beyond the tie (pSD.c1), and
the ties of two abutted taps must keep pSD.b (0.31) between their pSD. That
needs an inset of at least 0.185 on each side, which leaves 0.11 um for the
tie in one site. A first tap with a 0.105 um inset showed the fault:
``signoff run signoff/exvalo.toml --only drc,abutment`` reported 17 pSD.b
errors where two taps abut. With two sites and a 0.185 inset the tie is
0.59 wide, two taps keep 0.31 of pSD space, and the tie keeps 0.29 from a
neighbour's nMOS diffusion (Act.b, 0.21) and 0.26 of pSD space to it
(pSD.d, 0.18).

Tap distance
------------

LU.a and LU.b bound the distance from any diffusion to its tie by 20 um.
OpenROAD's ``tapcell -distance D`` places the first tap of a row D from the
row's start and the row's own taps 2D apart, and offsets neighbouring rows
by D, so the taps form a checkerboard. A device then lies at most about D
from a tie, either in its own row or in the row that shares its rail. exvalo
sets D to 20 less the tap width (0.96) less a margin of 1.04, which gives
D = 18. The template check fails when D plus the tap width exceeds LU.a or
LU.b. The real judge is the routed block's DRC through signoff, whose deck
includes the latch-up rules. The routed block is not built yet, so this
value has not been run in a block; it stands in ``signoff/pending`` under
``exvalo:routed``.

Free Metal1 tracks
------------------

``exvalo/layout/tracks.py`` counts, for each site column of a cell, the
block's Metal1 tracks (y = 0.42 k) on which a minimum-width wire across the
column keeps M1.b and, beside the rails, M1.e.

.. list-table:: Free Metal1 tracks per column
   :header-rows: 1

   * - Shapes counted
     - Free tracks
   * - 0.44 um rails alone
     - 5 (y = 0.84, 1.26, 1.68, 2.10, 2.52)
   * - 0.30 um rails alone
     - 7 (y = 0.42 to 2.94)
   * - exvalo_tap
     - 5 in each of its 2 columns
   * - exvalo_inv_1, routed
     - 0 in each of its 3 columns
   * - nand2 test case, routed
     - 0 in each of its 4 columns
   * - inv_narrow test case, routed
     - 0, 0, 2
   * - folded test case, routed
     - 0 in each of its 4 columns
   * - tgate test case, routed
     - 0 in each of its 5 columns
   * - exvalo_and2_1, routed
     - 1 in its second column, 0 in the other 7
   * - exvalo_xor2_1, routed
     - 0 in each of its 9 columns

Contact straps and gate contacts take every track inside a logic cell, so
the block routes over cells on Metal2 and above.

The design review's finding R13 asks for the count on the full adder's
netlist before the full adder is drawn. ``exvalo tracks NAME`` places and
draws a cell's devices as the router's first trial receives them, with the
Metal2 columns between the rows but no routes, and prints the free tracks
of each site column. ``--rails W`` counts with another rail width. No
routed layout can have more free tracks than this drawing.

.. list-table:: Free Metal1 tracks over exvalo_fa_1's placed devices, from exvalo tracks
   :header-rows: 1

   * - Rails
     - Free tracks in the 18 site columns
   * - 0.44 um
     - 2 2 3 3 3 3 3 3 3 3 3 3 3 3 3 3 2 2
   * - 0.30 um
     - 2 2 3 3 3 3 3 3 3 3 3 3 3 3 3 3 2 2

Over a middle column the tracks at 1.26, 1.68 and 2.10 stay free. The
tracks at 0.42, 2.52 and 2.94 lie within M1.b of the contact straps, whose
contacts span 0.40 to 0.56 and 2.65 to 2.81 um in every column of a chain
without breaks, and the track at 0.84 lies within M1.b of the raised nMOS
Via1 landings of the Metal2 columns (0.40 to 0.715 um). Narrower rails free
0.42 and 2.94 only where no contact stands, and the full adder has no such
column, so the rails stay at 0.44 um and the power grid's followpins keep
that width. The cell router's own lanes do not depend on the rail width
either, because its lowest and highest lanes run through the contact rows.
``tests/test_tracks.py`` checks the count of a middle column and that both
rail widths give the same counts.

Cell widths
-----------

.. list-table::
   :header-rows: 1

   * - Cell
     - Width (um)
     - Sites
     - Sites on the gate contact line
   * - exvalo_inv_1
     - 1.44
     - 3
     - 3
   * - exvalo_tap
     - 0.96
     - 2
     - 2
   * - nand2 (test case)
     - 1.92
     - 4
     - 5
   * - inv_narrow (test case)
     - 1.44
     - 3
     - 3
   * - folded (test case)
     - 1.92
     - 4
     - 5
   * - tgate (test case)
     - 2.40
     - 5
     - 9
   * - mux2 (test case)
     - 3.36
     - 7
     - not drawn before
   * - exvalo_and2_1
     - 3.84
     - 8
     - 11
   * - exvalo_xor2_1
     - 4.32
     - 9
     - 14

The last column gives the width of the same cell on the earlier generator,
which contacted every gate on one line before routing. Every cell of the
table finishes with staggered gate contacts at the least pitch, and every
pin has its Via1 landing and a free Metal2 way to an edge,
which the pin access test finds in every committed LEF.

Lower bounds
------------

A cell's lower bound is the shortest width that its devices allow on this
template. Each row of fingers is set in every order and flip, and the
shortest chain is kept, edge to edge: the sum of its junction pitches from
``Pitches`` with staggered gate contacts, so that a signal contact between
two gates takes 0.57 um (0.51 um between wide fingers) instead of the 0.78
um that a strap needs to pass a gate contact on its own level. The longer
row is the bound, because a placement that lines both rows up in columns is
never shorter. The search is exact, over subsets, for rows of up to 16
fingers.

You regenerate the table below with ``make widths`` after ``make views``.
The drawn width comes from the committed LEF, the kit cell's width from the
kit's standard cell LEF, and the area ratio sets the cell's 3.36 um rows
against the kit's 3.78 um. The targets are the architecture's, Layout
section, "Targets". A kit reference may be a sum of kit cells, such as
``2 sg13g2_xor2_1 + sg13g2_mux2_1`` for the full adder, whose widths add
up (12.48 um, 26 sites). The area ratio leaves out the tap. With
``tapcell -distance 18`` a row holds one 0.96 um tap for every 36 um, so
the tap adds 2.7 % to the area of each exvalo cell in a block.

.. include:: widths.rst

The bounds of ``exvalo_and2_1`` (3.81 um, one break in the nMOS row, whose
chains end at VSS, ``not_A``, the twin's VDD and X) and of
``exvalo_xor2_1`` (3.87 um, both rows one chain) equal the architecture's
hand sums, which ``tests/test_widths.py`` checks. Both cells are drawn at
their bound and their target. The full adder's bound, 8.37 um or 18 sites,
is also the width of its placement (``tests/test_full_adder_layout.py``),
but the router does not finish it yet (see "Large cells in parts").

Before and after
----------------

``studies/width/run.sh 8cadab2`` compares each redrawn cell's typical
Liberty and LEF at the parent commit, drawn on the gate contact line, with
those committed now. Delay is the worst ``cell_rise`` or ``cell_fall`` and
energy the mean of the ``rise_power`` and ``fall_power`` entries, all at the
nominal point of the Verilog delays (0.174 ns, 0.039 pF). Every figure comes
from ``exvalo char`` on the extracted layout, and
``studies/width/figures.csv`` holds the run's output.

.. list-table:: Redrawn cells at the nominal point, typical corner
   :header-rows: 1

   * - Cell
     - Area before (um2)
     - Area now (um2)
     - Worst delay before (ps)
     - Worst delay now (ps)
     - Mean arc energy before (fJ)
     - Mean arc energy now (fJ)
   * - exvalo_inv_1
     - 4.84
     - 4.84
     - 193.0
     - 192.4
     - 1.97
     - 1.83
   * - exvalo_and2_1
     - 17.74
     - 12.90
     - 331.4
     - 308.8
     - 7.20
     - 6.67
   * - exvalo_xor2_1
     - 22.58
     - 14.52
     - 406.3
     - 355.6
     - 9.81
     - 8.64

``exvalo_xor2_1`` loses 36 % of its area, 12 % of its worst delay and 12 % of
its mean arc energy, ``exvalo_and2_1`` 27 %, 7 % and 7 %. The largest single
arc energy of ``exvalo_and2_1`` grew from 9.22 fJ to 9.83 fJ.
``exvalo_inv_1`` keeps its width and changes by its new gate contact only.

Runs
----

The widths, free track counts and pass counts on this page come from
``exvalo layout`` runs on this landing and from
``exvalo.layout.tracks.free_tracks`` on the same layouts. The drawn checks
(drc, abutment, lvs, pex, lef, original) come from
``signoff run signoff/exvalo.toml``, whose report is
``build/signoff/exvalo/report.json``, and each test case is judged by
``exvalo check NAME --folder tests/cases --build build/cases --only drc,lvs``
in ``make check``. The layout times come from one run of
``studies/layout_time/run.sh`` on this landing, stopped as the section
says, and the full adder's runs in one piece from a call of ``build_flat``
on its netlist, by hand on this landing. The width table comes from
``make widths`` and the figures before and after from
``studies/width/run.sh 8cadab2``, both on this landing.
