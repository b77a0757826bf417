Layout primitives
=================

The capacitor DAC is a grid of unit pair cells. Each pair cell holds two MIM
units of 2.4 um x 2.4 um on one Metal5 plate, which is the inner node ``Ni`` of
its bit. The TopMetal1 plate of the upper unit (CiA) is ``TOP`` and the plate of
the lower unit (CiB) is the bit's bottom plate ``Bi``. The cell also holds its
own minimum reset nmos (W 0.3 um, L 0.45 um) from ``Ni`` to ``VRST``, gated by
``RESET``, and a substrate tie,
so no inner-node shape leaves the cell and every parasitic of an inner node
scales with the bit weight (design review, finding O3).

Pair cell
---------

The cell is 6.7 um x 9.23 um. From the top down it contains the ``TOP`` stripe
on TopMetal1 over CiA, the reset corner (tie, nmos, ``VRST`` and ``RESET`` rails
on Metal2), and CiB with its plate reaching right over an island of Metal5.
The island drops through Metal4 to one Metal3 track of the row, which carries
the bit's bottom plate to the edge of the array.

==================  ===========  ==============================================
Layer               Net          Use
==================  ===========  ==============================================
TopMetal1           TOP          stripe over CiA, shared with the mirrored row
TopMetal1           Bi           CiB plate, reaching over the island
Metal5              Ni           inner-node plate under both MIMs
Metal5              VSS          fence around the cell
Metal4              VSS          plane under the cell, with holes for two stacks
Metal3              Bi           bit tracks along the row
Metal3              VSS          shield line between the tracks and the reset corner
Metal2              VRST, RESET  rails along the row
==================  ===========  ==============================================

The fence and the plane mean that a neighbour's inner node and the bit tracks
see only VSS. Rows alternate between CiA up and CiA down, so two rows share one
``TOP`` stripe and CiB plates face only CiB plates of the next row.

We found one coupling that the fence does not stop. A CiB plate's fringe field
reaches past the Metal5 fence onto a neighbour's inner-node plate, and the
charge it puts there goes half to ``TOP``. In the first extraction (commit
7df8be9) each such neighbour added 17 to 20 aF, so cells in the middle of the
array weighed about 0.4 % more than cells next to the dummies, and the test
array missed its 0.1 % row at 0.17 %. The CiB plate now reaches 0.1 um past the
inner-node plate on the sides that face a neighbour's CiB plate. The neighbour's
own plate then stands nearer than its inner node, and in Magic's extraction the
nearer plate on the same layer ends the fringe. The error fell to 0.036 % at tt.

Dummies and the test arrays
---------------------------

``cap_array`` places pair cells in common centroid. Cells pair up by point
symmetry about the block centre, each group takes whole pairs from the centre
outward, and two single-unit groups share one pair. The active block has an
even number of rows and a ring of dummies. A full dummy ties every plate to
VSS. The dummies beside active rows omit CiA, and the ``TOP`` stripe runs on
over them to a TopMetal1 spine left of the array, so the outer active cells see
the same stripe as the inner ones. ``TOP`` leaves the spine on TopMetal2 over
the guard ring. The bit tracks leave to the right through gaps in the ring's
Metal3 wall to one Metal4 bus per group, and the rails leave to the left through
gaps in its Metal2 wall.

``tc_ccarray`` holds groups of 1, 1, 2, 4 and 8 pairs in a 4 x 4 block, shown
here with the top row first:

====  ====  ====  ====
B4    B4    B3    B4
B4    B2    B1    B3
B3    B0    B2    B4
B4    B3    B4    B4
====  ====  ====  ====

``tc_capunit`` is one active pair with a band dummy above it and dummies around,
with its inner node labelled ``N`` for the bench.

Guard ring and transistors
--------------------------

``guard_ring`` draws a closed ptap (or ntap) ring with Metal1 over it and a wall
of every metal up to a chosen layer, joined by vias. The array's wall reaches
TopMetal1 (finding L3), and routes cross it only through gaps cut in one metal
layer, which never cut the tap or its Metal1. ``mos`` draws sg13_hv_nmos and
sg13_hv_pmos with straight fingers, sources strapped on Metal1 below the active
area and drains on Metal2 above it. ``tc_mos_n``, ``tc_mos_p``, ``tc_ring`` and
``tc_ring_ntap`` carry them through DRC and LVS.

``tc_ring`` is the array's ring, a ptap ring on ``VSS`` with its wall up to
TopMetal1, around one hv nmos. ``tc_ring_ntap`` is the ring that a pmos switch
will sit in, an ntap ring in one NWell with the pmos, its wall up to Metal3 and
the well brought out as ``VB``. In both the gate leaves through a gap in the
Metal2 wall while the metal above stays closed over it.

Results
-------

The figures below come from ``signoff run signoff/primitives.toml`` (signoff
1.6c) on commit fa049e7 in a clean clone on 2026-12-24, on the netlists that
Magic extracted. The first run on commit f03388c gave the same figures to every
printed digit, since the pair cell and the arrays have not changed since then. ``c_ff`` is the capacitance from ``TOP`` to the inner node of
the unit in ``tc_capunit``, measured in AC with the inner node held by the bench.
The group weights are the charge that each group's bottom plate pushes into a
held ``TOP`` when it steps from 0 to 3.0 V after a reset, with the inner nodes
floating.

=============================  ========  ========  ========  =============
Figure                         tt        ss_hot    ff_cold   Limit
=============================  ========  ========  ========  =============
capunit.c_ff (fF)              9.509     10.377    8.643     7.9 to 10.6
ccarray.ratio_error_pct (%)    0.036     0.033     0.041     at most 0.1
ccarray.unit_weight_ff (fF)    4.201     4.614     3.792
=============================  ========  ========  ========  =============

The kit's model gives the unit 8.64 fF of area and 0.384 fF of fringe, 9.024 fF
at tt (``make sizing``). The extracted netlist adds 0.484 fF between ``TOP`` and
the inner node outside the MIM, mostly the ``TOP`` stripe over the inner-node
plate, which makes the 9.509 fF. At ss_hot the unit is 10.38 fF, 0.22 fF inside
the row's 10.6 fF. ``test_doc_unit_capacitance`` in ``tests/test_doc_figures.py``
holds this table to the hand sizing.

Group errors at tt, against the mean unit weight of the array:

=====  =====  ============  =========
Group  Pairs  Weight (fF)   Error (%)
=====  =====  ============  =========
B0     1      4.2027        +0.035
B1     1      4.2027        +0.036
B2     2      8.4029        +0.006
B3     4      16.803        -0.010
B4     8      33.608        -0.005
=====  =====  ============  =========

The single-unit groups in the middle still weigh a little more than the rest,
which is what is left of the neighbour coupling.

Full array
----------

``tc_dac`` is the whole capacitor DAC: 1024 pair cells in a 32 x 32 block, B0
one pair and bit i 2^(i-1) pairs, a ring of dummies, a ptap guard ring whose wall
reaches TopMetal1, and the routing of every plate, ``TOP`` and the reset rails.
Its ports are ``TOP`` (TopMetal2), ``B0`` to ``B9`` (Metal4), ``B10`` (Metal3),
``RESET`` and ``VRST`` (Metal4) and ``VSS`` (Metal1 on the ring). The layout is
``dac_array`` and the schematic ``netlists.dac``, both from the placement in
``dac_placement``.

Pair cell
~~~~~~~~~

Every active place holds the same cell, ``dac_pair`` in its active form, 6.7 um
x 9.6 um (64.3 um2). Unlike the test array's cell, its rows are all the same way
up: CiB's plate at the bottom and the ``TOP`` stripe over CiA at the top, so each
CiB plate faces the stripe of the row below across the TopMetal1 space. The cell
carries one Metal3 track at y = 1.0 um with VSS Metal3 shields above and below
it, and the track stops 0.15 um short of both cell edges. The router joins the
tracks of neighbouring cells of one bit with short Metal3 bridges. A cell's drop
from CiB to its track is therefore the same in every row and for every bit, which
was not so in the test array (finding E2). The dummies are the same drawing with
CiB on VSS ("edge", the left and right columns), without the rails ("base", the
bottom row), and with both units on VSS and no stripe ("cap", the top row).

Placement
~~~~~~~~~

A vertical channel between columns 15 and 16 splits the block into four
quadrants. B10 fills the lower-left and upper-right quadrants. The lower-right
quadrant holds B0 and B2 to B9 row by row, and every half-row is an inner run of
one bit beside the channel and an outer run of one bit beside the dummy column,
so each run leaves by the shortest way. The upper-left quadrant is the point
mirror of the lower-right one, with B1 in B0's place. Every bit but B0 and B1 has
its centroid at the array centre.

The table of runs comes from ``python3 -m taucap.primitives.dac_search``, an
annealing search from seed 2 over 8 restarts of 100,000 steps, and is copied into
``dac_placement.LOWER_RIGHT``. Of seeds 1 to 5, seed 2 gave the only table within
the tolerances below. Its cost counts, for every bit, the miss of its
cells beside the dummy ring against its share of the weight and the excess of
its second moments of position (finding A3). ``python3 -m
taucap.primitives.dac_placement`` prints the map (top row first, B10 as A, the
channel as ``|``) and the table below::

    9999999999888888|AAAAAAAAAAAAAAAA
    9999999999999999|AAAAAAAAAAAAAAAA
    7777777777777773|AAAAAAAAAAAAAAAA
    9999999996666666|AAAAAAAAAAAAAAAA
    8888888999999999|AAAAAAAAAAAAAAAA
    8888888888884444|AAAAAAAAAAAAAAAA
    9999999999555555|AAAAAAAAAAAAAAAA
    5588888888888888|AAAAAAAAAAAAAAAA
    2999999999999999|AAAAAAAAAAAAAAAA
    9888888888888888|AAAAAAAAAAAAAAAA
    6666666669999999|AAAAAAAAAAAAAAAA
    1999999999999999|AAAAAAAAAAAAAAAA
    8888888888999999|AAAAAAAAAAAAAAAA
    9999999999999997|AAAAAAAAAAAAAAAA
    3999999999999999|AAAAAAAAAAAAAAAA
    7777777777777777|AAAAAAAAAAAAAAAA
    AAAAAAAAAAAAAAAA|7777777777777777
    AAAAAAAAAAAAAAAA|9999999999999993
    AAAAAAAAAAAAAAAA|7999999999999999
    AAAAAAAAAAAAAAAA|9999998888888888
    AAAAAAAAAAAAAAAA|9999999999999990
    AAAAAAAAAAAAAAAA|9999999666666666
    AAAAAAAAAAAAAAAA|8888888888888889
    AAAAAAAAAAAAAAAA|9999999999999992
    AAAAAAAAAAAAAAAA|8888888888888855
    AAAAAAAAAAAAAAAA|5555559999999999
    AAAAAAAAAAAAAAAA|4444888888888888
    AAAAAAAAAAAAAAAA|9999999998888888
    AAAAAAAAAAAAAAAA|6666666999999999
    AAAAAAAAAAAAAAAA|3777777777777777
    AAAAAAAAAAAAAAAA|9999999999999999
    AAAAAAAAAAAAAAAA|8888889999999999

A moment's excess is the bit's sum of x squared (or y squared) about the centre
less its weight share of the whole array's sum, divided by the array's mean, so
it reads in cells. ``tests/test_dac.py`` holds every bit within 4 cells of its
share of the 124 cells beside the dummy ring and within 10 cells on each moment.
If an edge cell were 1 % off, 4 cells would move a bit by 0.04 LSB, and at a
0.5 % quadratic gradient across the array 10 cells are about 0.05 LSB.

===  =====  ====  =====  =========  =========
Bit  Cells  Edge  Share  x2 excess  y2 excess
===  =====  ====  =====  =========  =========
0    1      1     0.12   1.73       -0.76
1    1      1     0.12   1.73       -0.76
2    2      2     0.24   3.47       -0.68
3    4      2     0.48   1.49       0.33
4    8      0     0.97   -7.35      2.35
5    16     2     1.94   -3.76      0.09
6    32     2     3.88   0.00       0.05
7    64     4     7.75   0.00       0.38
8    128    18    15.50  9.49       0.05
9    256    30    31.00  -6.80      -1.03
10   512    62    62.00  0.00       0.00
===  =====  ====  =====  =========  =========

Routing and shields
~~~~~~~~~~~~~~~~~~~

The channel is 7.02 um wide. B10 runs in it on Metal3 with VSS on every side: a
Metal3 side wire, a Metal2 floor and the Metal4 plane. In the lower half its lane
sits on the left beside B10's own cells, in the upper half on the right, and a
shielded jog between rows 15 and 16 joins them. The bits whose runs end at the
channel have Metal2 lanes on its other side, going down in the lower half and up
in the upper half. The rails cross the channel on Metal1, and ``TOP`` stripes
cross it on TopMetal1 with VSS TopMetal1 blocks beside the CiB plates and VSS
Metal5 under everything.

Runs beside a dummy column leave on their Metal3 track through the edge cell and
a gap in the ring's Metal3 wall. Outside the ring each of B0 to B9 has one
Metal4 lane on the right, from its port at the bottom to a Metal3 bus along the
top, which the upper-left runs reach by Metal4 lanes on the left and by the
channel lanes through the top wall. The lower-right channel lanes reach their
lane along Metal3 buses at the bottom.

``TOP`` is strapped on TopMetal1 stripes over CiA to a spine left of the edge
column, with VSS Metal5 under the spine. It leaves downward on TopMetal2 through
``shield_route``, a straight wire with VSS side wires on its own layer and a VSS
plane on the layer below, here TopMetal1 joined to the ring's wall. ``B10``
leaves the channel downward through ``shield_route`` on Metal3 in the same way.
Where ``TOP`` steps up from its spine to TopMetal2, the TopMetal1 plane must keep
1.64 um (TM1.b) from the spine, so ``TOP`` crosses that one space with VSS Metal5
two layers down.

``taucap/checks/layout_check.py`` checks these rules on every built cell (``make
check``): each guard ring's tap and Metal1 close around every device inside it,
every ``TOP`` shape outside the pair cells has VSS or ``TOP`` on the layer below
(one space of that layer is allowed where ``TOP`` steps up), and every net
without a port label lies inside one pair cell. The ``ring_gap`` fault must make
it say "ring open".

Weights and coupling into B10
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ``linearity`` bench gives the weights of the extracted ``tc_dac`` from three
``.ac`` solves at 1 MHz. After reset every inner node holds no charge, so with
``TOP`` held at VCM the network is linear and reciprocal, and the charge that a
1 V step of plate k pushes into ``TOP`` equals the current into plate k's source
when ``TOP`` is driven instead. The first solve drives ``TOP`` with every plate
held and gives the driven set w_k for B0 to B10. The second drives ``B10`` with
``TOP`` and the plates held and gives C10, all that B10 sees, and w10 read the
other way round. The third drives ``TOP`` with ``B10`` floating through 1e15 Ohm
and gives the floating set f_k for B0 to B9. The reset devices are off, and
``.option rshunt=1e12`` gives the inner nodes a DC path so that the operating
point converges. KLU solves the 190,000-resistor netlist in about 16 s a run.

When B10 floats and ``TOP`` moves by 1 V, B10 follows by w10/C10. A plate j that
couples c_j into B10 then pushes an extra c_j w10/C10 into ``TOP``, so
f_j = w_j + c_j w10/C10, and the summed coupling is

    b10_coupling_ff = (C10 / w10) x sum over j < 10 of (f_j - w_j).

The MSB test sets B9 against B0 to B9 with B10 floating, so its threshold is
VREF f9 / sum(f) and

    msb_threshold_error_lsb = 1024 x (f9 / sum(f) - 1/2).

``taucap/analysis/weights.py`` prints both after each run. In
``tests/test_weights.py`` the bench runs on a stand-in of ideal capacitors with
2 fF from B9 and 1 fF from B3 into B10, and the test works the figures by hand
(3 fF and 0.1920 LSB). The project rows in ``signoff/frontend.toml`` hold
``b10_coupling_ff`` within 1 fF and ``msb_threshold_error_lsb`` within 0.1 LSB
at every corner. Because ``tc_dac`` has no supply, the rows say that ``vdd``
does not enter.

Areas
~~~~~

The pair cell is 64.3 um2 for 11.5 um2 of MIM, because the TopMetal1 plates
must keep 1.64 um apart (TM1.b). ``tc_dac`` takes 267.03 um x 356.88 um,
95,298 um2, of which the 1024 pair cells are 65,864 um2. The stretch row of the
whole block is 50,000 um2, so the array alone is nearly twice it. The plan
estimates about 45 um2 a pair for a mirrored 2 x 2 tile of one bit's pairs. That
tile is not drawn yet and stays on ``signoff/pending`` as ``study:pair_tile``.

Open items
----------

The matched switch pair and its ``swpair`` bench come with the switches, so the
row ``pair_match`` stays open on ``signoff/pending``. The isolated-well nmos of
the plan is not drawn yet.

The top-plate parasitic of the extracted array is large (see Results of the
full array), mostly the inner nodes' capacitance to the VSS Metal4 plane seen
through CiA, and a thinner plane under the inner-node plate is the first thing to
try. The routing of B2 and B5 is above the 0.2 pF aim for bits 0 to 6.
