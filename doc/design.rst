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
1.6c) in ``.ci/run`` on commit e2273ed in a clean clone on 2026-12-25, on the
netlists that Magic extracted. ``c_ff`` is the capacitance from ``TOP`` to the inner node of
the unit in ``tc_capunit``, measured in AC with the inner node held by the bench.
The group weights are the charge that each group's bottom plate pushes into a
held ``TOP`` when it steps from 0 to 3.0 V after a reset, with the inner nodes
floating.

=============================  ========  ========  ========  =============
Figure                         tt        ss_hot    ff_cold   Limit
=============================  ========  ========  ========  =============
capunit.c_ff (fF)              9.509     10.377    8.643     7.9 to 10.6
ccarray.ratio_error_pct (%)    0.009     0.008     0.009     at most 0.1
ccarray.unit_weight_ff (fF)    4.200     4.613     3.791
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
B0     1      4.2000        -0.009
B1     1      4.2001        -0.006
B2     2      8.4003        -0.006
B3     4      16.801        -0.006
B4     8      33.605        +0.006
=====  =====  ============  =========

The errors were 0.036 % at tt (commit fa049e7) until VSS Metal5 went under the
``TOP`` spine of the test array in this step, so that every ``TOP`` shape
outside the pair cells has VSS below it. The single-unit groups in the middle
had weighed a little more than the rest, and now weigh a little less. We have
not traced which coupling the plane took away.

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
check``):

- Each guard ring's tap and Metal1 close around every device inside it.
- Every ``TOP`` shape outside the pair cells and the device cells (cells that
  draw gate poly themselves) has VSS or ``TOP`` on the layer below. One space
  of that layer is allowed where ``TOP`` steps up.
- Outside the guard rings, every ``TOP`` wire has VSS on its own layer within
  twice that layer's minimum space, along its whole outline. A side may go bare
  inside a ring, which is where ``TOP`` enters the array, and where ``TOP``
  changes layer, and the end of a wire may go bare on ``TOP``'s port (an edge
  that lies wholly inside the port's pin box). A route that ends with no port
  therefore fails at its open end.
- Every net without a port label lies inside one pair cell.
- The label VSS sits on one net, the net of the cell's VSS port. A second
  label VSS on a piece that is not joined to it fails, and the message names a
  label on each net.
- Every substrate tie (p+ active outside NWell and away from nBuLay) is joined
  to that net in metal, not only through the substrate.
- A p+ tie over nBuLay is the tie of an isolated p-well, whose bulk is a
  device's terminal (``VG``, CB's top or the pull-down's middle node), so it
  must be joined in metal to a source or drain of a device in its own well, or
  be a port of its own other than VSS as in ``tc_mos_iso`` (design review,
  finding D4). LVS compares the bulk terminal itself.
- A cell that holds MIM must carry a ``TOP`` label unless the command line
  names it with ``--no-top``, and a missing label fails.

The ``ring_gap`` fault must make it say "ring open". The ``tie_float`` fault,
which leaves out the Via2 of the bottom-row dummies' tie stacks, must make it
say "not joined to VSS in metal" (LVS and DRC pass on that copy, since the ties
still reach VSS through the substrate). The ``top_side_open`` fault, which
leaves out the second side wire of every TopMetal2 route (the right-hand one of
``TOP``'s route), must make it say "TOP side bare". The ``iso_tie_float``
fault drops the port ``B`` of ``tc_mos_iso`` and must make it say that the tie
is joined to no source or drain and no port other than VSS.

``make check`` also runs our LU.b script, ``taucap/checks/rule_lub.py``, on
every built cell. Every N+ active outside NWell must lie within 20 um of a
substrate tie. The ties grow by a 128-sided polygon whose vertices lie on the
circle of the limit, rounded toward its centre, so the polygon stays inside
the circle for any limit and falls short of it by at most 0.0075 um between
vertices at 20 um. The ``tie_missing`` fault of the primitives, which drops the
pair cell's tie, must make it fail on ``tc_ccarray``.

The third script of ``make check``, ``taucap/checks/shapes.py``, fails on two
identical boxes or polygons of one layer in one cell. Until this step, every
terminal box of ``mos`` and of the pair cells was drawn a second time as a
plain box of the same outline. ``tests/test_shapes.py`` builds every cell of
the library with it, and the planted ``shape_twice`` patch, which draws a
tap's active twice, must be found.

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

Results of the full array
~~~~~~~~~~~~~~~~~~~~~~~~~

The figures below come from ``signoff run signoff/frontend.toml`` (signoff
1.6c) in ``.ci/run`` on commit e2273ed in a clean clone on 2026-12-25. Magic
extracted ``tc_dac`` with R and C (193,835 resistors). DRC, LVS and PEX pass,
the three faults are caught, and the layout check passes.

===============================  ==========  ==========  ==========  ===========
Figure                           tt          ss_hot      ff_cold     Row
===============================  ==========  ==========  ==========  ===========
b10_coupling_ff (fF)             0.00012     0.00014     0.00009     -1 to 1
msb_threshold_error_lsb (LSB)    0.0032      0.0029      0.0034      -0.1 to 0.1
unit weight, sum / 1024 (fF)     4.5838      4.9966      4.1745
sum of the weights (pF)          4.694       5.117       4.275
all that TOP sees (pF)           7.965       8.432       7.495
top-plate parasitic (pF)         3.271       3.316       3.220
attenuation, weights / all       0.589       0.607       0.570
===============================  ==========  ==========  ==========  ===========

Every bit weighs within 0.004 LSB of its binary share at every corner, in both
sets, where a bit's share is 1024 times its weight over the sum of the set (512
times for the floating set of B0 to B9). B10 is the largest, 0.0028 LSB high at
tt, and B8 is 0.0017 LSB low. The weight of B10 read the other way round,
``w10_reverse``, equals ``driven10`` to every printed digit, so the off reset
devices do not break reciprocity.

The top-plate parasitic is larger than the plan assumed (0.14 pF). In the
extracted netlist ``TOP`` has 1.14 pF of wiring capacitance to VSS, and each
inner node has 4.86 fF to VSS, which ``TOP`` sees through CiA. We have not
split these by layer yet. It scales with the
bit, so it costs no linearity, but the attenuation is about 0.59. ``make
sizing`` now takes the parasitic from ``taucap/extracted.py``, which
``python3 -m taucap.analysis.top_parasitic`` writes from the tt run above, and
adds 30 fF for the top-plate switch and the comparator input. The sampled noise
at 125 C becomes 45 uV against 35 uV before, inside the 120 uV row.

The wiring capacitance of each bottom-plate net, from ``python3 -m
taucap.analysis.net_caps`` on the same extracted netlist, is below. "Beyond"
takes away the bit's own share at B10's wiring per cell (5.65 fF), so it is the
routing that does not scale. In that column bits 0 to 6 are all under the
0.2 pF aim, B5 the highest at 189.1 fF. The whole wiring of B5 and B6, with the
part over their own cells, is 279.5 fF and 358.9 fF.

===  =====  ===========  ==========
Bit  Cells  Wiring (fF)  Beyond (fF)
===  =====  ===========  ==========
B0   1      67.4         61.7
B1   1      125.8        120.2
B2   2      142.3        131.0
B3   4      199.4        176.8
B4   8      190.0        144.8
B5   16     279.5        189.1
B6   32     358.9        178.1
B7   64     566.4        204.8
B8   128    945.3        222.1
B9   256    1617.4       171.1
B10  512    2892.5       0
===  =====  ===========  ==========

Transient check of the weights
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The second simulation of the weights is ``benches/linearity_tran.sp``: after a
reset with ``TOP`` held at VCM, B0 to B10 step up from 0 to VREF one at a time,
40 ns apart, then ``TOP`` steps 1 V down and back (``w10_reverse``), B10 is cut
off by a switch, and B0 to B9 step down in turn. Two current-controlled sources
integrate the charge into ``TOP`` and into B10, and the deck reads each step's
charge from 0.9 of the period before the edge to 0.9 of the period after it,
less the drift that it measures in the quiet half-period before the edge. In
``tests/test_agree.py`` both benches run on the stand-in of ideal capacitors and
must agree.

``make tran`` runs the transient on the extracted ``tc_dac`` (R and C) at the
three corners, three ngspice runs side by side, and the ``.ac`` bench again at
each corner, and ``python3 -m taucap.analysis.agree`` compares the two sets of
shares in LSB. The run below was made on 2026-12-25, on the layout of commit
e2273ed with the transient deck of the commit that added it:

========  ===============  ===========  ===========  ============  ==========
Corner    Transient (s)    ``.ac`` (s)  Driven set   Floating set  MSB
                                        (LSB)        (LSB)         threshold
========  ===============  ===========  ===========  ============  ==========
tt        1888             35           0.00081      0.00060       +0.00060
ss_hot    1979             35           0.00089      0.00053       +0.00053
ff_cold   1794             37           0.00117      0.00097       +0.00011
========  ===============  ===========  ===========  ============  ==========

Each column of differences is the largest over the set, transient less ``.ac``
for the MSB threshold. All are under 0.0012 LSB, far inside the 0.1 LSB that we
allow. The absolute weights of the transient are about 0.11 % higher than
the ``.ac`` ones at every bit (4.5889 fF against 4.5838 fF for B0 at tt), the
same factor for all, so it drops out of the shares. We have not traced where
that factor comes from. In the transient ``w10_reverse`` is 2350.1 fF against
``driven10`` 2349.5 fF at tt, 0.03 % apart, where the ``.ac`` bench gives the
two equal to every printed digit.

The seconds are ngspice's alone, from the time stamp of each run's command
file to that of its log; the extraction before them took about 2 minutes. A
transient takes about 31 minutes of one core at each corner, so the three do
not fit the 55 minutes that CI may take on two cores, and they run outside CI.
The ``.ac`` bench took 35 s a corner in this run, beside the three transients,
against about 16 s in CI. With the Monte Carlo and its fault, CI takes 21.2
minutes on two cores in the run on commit 238ba83 (see the CI budget), so ``tc_dac`` stays extracted with R
and C, as the specification asks, and no C-only run is needed.

Junction-split loop and linearity
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The converter's linearity comes from the weights of the ``linearity`` bench
through a behavioural SAR loop, ``taucap/analysis/sar.py``. It follows the
junction-split sequence of the thesis (A 1.8 V 10-bit 500-kS/s low power SAR ADC
for implantable epilepsy devices, Section 2.2.3). For the MSB, B10 floats, B9
goes to VREF and B0 to B8 to VSS, so the comparator sees VIN against
VREF f9 / (f0 + ... + f9) with the floating set. From then on B10 is driven,
to VREF when the MSB is 1, and bit i (plate B(i+1)) is tried against
VREF (the plates already at VREF + d(i+1)) / (d0 + ... + d10) with the driven
set. B0 is the termination and never switches. A parasitic from ``TOP`` to VSS
scales both sides of every comparison alike, so it does not enter.

The loop does not sweep the input. Each code's input range is where every
decision on its path goes its way, above the threshold of each 1 and below that
of each 0, and the search tree keeps the ranges in order. Level k is the lower
end of the first non-empty range from code k up, so a missing code shares the
level of the next one. From the 1023 levels we use end-point DNL and INL: the
LSB is (T1023 - T1)/1022, the DNL of code k (1 to 1022) is
(T(k+1) - Tk)/LSB - 1 and the INL of level k (1 to 1023) is
(Tk - T1)/LSB - (k - 1). The worst is the largest magnitude. Magnitudes
within 1e-9 LSB of it count as a tie, which goes to the lower code, because a
carry error widens one code and narrows the next by amounts that differ only
by rounding. SNDR comes from a 4096-point coherent sine of 1021 cycles, full
scale less 1 dB about VREF/2, with 120 uV rms of Gaussian noise added at the
input, and a single-bin DFT of the codes. The noise is drawn from
``random.Random`` seeded with the run's own seed, read from the ``.option
seed`` line that signoff writes into each run's deck: 1 at the corners and N
for Monte Carlo sample N, where ``SIGNOFF_SEED`` gives the same N (signoff
leaves it empty at the corners). So every sample has its own noise record and
a run repeats exactly. A probe with signoff 1.6c on 2026-12-25 (a post script
that printed ``SIGNOFF_SEED`` at tt and in two samples) showed these values.

The post script ``taucap/analysis/weights.py`` prints ``dnl_worst_lsb``,
``inl_worst_lsb`` (the magnitudes, with the codes and signs beside them) and
``sndr_db`` after every run, with VREF from ``SIGNOFF_VREF``. The hand cases
are in ``tests/test_sar.py``. Ideal binary weights give zero DNL and INL at
every code and 60.96 dB without noise. An error e in B9's floating weight moves
level 512 by 512 e / (512 + e) LSB (+0.998 and -1.002 for e = +1 and -1). An
error e in C10 gives codes 511 and 512 a DNL of 510 e / (1022 + e), about
e / 2. The bench on the stand-in array of ``tests/test_weights.py`` gives
0.1920 LSB at code 511, the hand figure of its MSB threshold.

The rows ``dnl`` and ``inl`` hold at three corners of different VDD, and
signoff refuses them on a deck that never uses ``{vdd}`` unless the row gives a
reason, which a row of the locked limits cannot. ``tc_dac`` has no supply, so
the project rows ``dnl_corners`` and ``inl_corners`` carry the same limits
with that reason, and ``dnl`` and ``inl`` stay on ``signoff/pending`` with a
'tool:' reason. The same holds for the fault ``c9_short``, which signoff cannot
judge on ``spec:dnl``. The entry ``c9_short_corners`` applies the same patch
against ``dnl_corners``.

Results of the loop
~~~~~~~~~~~~~~~~~~~

These figures come from ``tc_dac`` alone. The top plate switch is drawn
(Switches) but is not in these runs, and its channel charge moves code 512
against the other levels. The input switch and the drivers are not drawn yet,
so these figures will move when ``tc_frontend`` exists. The comparator stays
an ideal element of the benches. The corner and 40-sample figures are from
``.ci/run`` on commit 238ba83 in a clean clone with an empty HOME on
2026-12-25 (signoff 1.6c, 8 cores). The corner figures equal, to the digits
shown, those of the run on commit a02b989 before it: at the corners the noise
is drawn from seed 1, as every run's was then.

===============================  ==========  ==========  ==========  ===========
Figure                           tt          ss_hot      ff_cold     Row
===============================  ==========  ==========  ==========  ===========
dnl_worst_lsb, code 511 (LSB)    0.0060      0.0055      0.0065      0.5
inl_worst_lsb, code 512 (LSB)    0.0032      0.0029      0.0034      1.0
sndr_db (dB)                     60.87       60.87       60.86       55.94
===============================  ==========  ==========  ==========  ===========

Without mismatch the only error is the carry of the extracted weights, a few
thousandths of an LSB at codes 511 and 512. Over the 40 samples at tt the worst
\|DNL\| is 0.254 LSB, the worst \|INL\| 0.200 LSB and the least SNDR 60.52 dB,
all three in sample 13. The SNDR of the 40 runs from 60.52 to 60.88 dB; with
one noise record shared by every sample, the run on commit a02b989 gave a
least SNDR of 60.50 dB.

``make mc500`` ran the bench over 500 samples at tt on commit 02c3987 on
2026-12-25 (signoff 1.6c), and ``doc/mc500.rst`` holds its table with the
histograms in ``doc/mc500.svg``. The worst \|DNL\| of the 500 is 0.287 LSB, in
sample 140, which leaves 0.213 LSB of margin, so the unit stays at 2.4 um. The
worst \|INL\| is 0.203 LSB, also in sample 140, and the least SNDR 60.52 dB, in
sample 13. Each sample's SNDR now adds its own noise record (Junction-split
loop and linearity), and over the 500 the SNDR spreads by 0.046 dB about a
mean of 60.82 dB; the earlier run on commit 1228838, in which every sample shared one
record, gave 0.048 dB about 60.82 dB.
At codes 511 and 512 the DNL spreads by 0.0768 and 0.0784 LSB, against
0.0815 and 0.0818 LSB from ``taucap.sizing.split_carry_dnl_sigma``, the
junction-split figure that the sizing now carries beside the conventional
0.094 LSB. Both ratios (0.94 and 0.96) are within two standard errors of the
sigma of 500 samples (3.2 %). The wiring share of each pair's weight, about
1.6 % (4.584 fF against half of the 9.024 fF unit), carries no mismatch and
explains part of it.

Every MIM instance of the extracted netlist draws its own value. The kit's
``cap_cmim`` scales each instance by agauss(1, 0.01) over the square root of
its area, 0.417 % for the 2.4 um unit, and a series pair divides that by the
square root of two, 0.295 %. Over the 500 samples the shares of B0 and B1, one
pair each, spread by 0.268 % and 0.291 %, and B2 and B3 (2 and 4 pairs) by
0.194 % and 0.145 % against 0.208 % and 0.147 %. Had the two units of a pair
drawn one value, the one-pair bits would spread by 0.417 %. The first 40 of the
500 samples are the draws of the CI run (sample 13 gives the same 0.254 LSB),
and over them B0 and B1 spread by 0.254 % and 0.327 %, 13.9 % under and
10.8 % over the hand 0.295 %. A sigma from 40 samples has a standard error of
1/sqrt(2 x 39), 11.3 %, so both lie within two standard errors.

Faults of the linearity
~~~~~~~~~~~~~~~~~~~~~~~

``msb_short`` draws the B10 pair at the far end of the lowest B10 run as an
edge dummy and netlists one dummy MIM in its place, so C10A and C10B are each
one unit short. By hand it gives codes 511 and 512 -0.4995 LSB, and the array's
own carry of +0.006 LSB at code 511 brings that to about -0.494 LSB, inside the
row without mismatch. In the CI run on 238ba83 named above, the worst
\|DNL\| of its 40 samples runs from 0.441 to 0.642 LSB and 32 samples are
outside 0.5 LSB, so ``spec:dnl_mc`` catches it (review finding A1). ``c9_short`` does the same to a B9 pair at the
far end of a run beside the right dummy column. ``c9_short_corners`` is caught
by ``dnl_corners`` at 1.500 to 1.501 LSB, against +1.503 LSB at code 512 by hand
(codes 255 and 767 go missing at -1.0 LSB).

Transient crossing of two levels
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``benches/crossing_tran.sp`` is the second simulation of the levels. On the
extracted ``tc_dac`` with ideal switches, ``RESET`` is high with every plate at
VSS and ``TOP`` at VCM, ``RESET`` falls, the plates follow VIN, ``TOP`` is
released, and the array goes to the MSB test state (B10 floating, B9 at VREF,
the rest at VSS). Then B10 is driven to VREF, which is the test of code bit 8
after an MSB of 1 and gives level 768. ``TOP`` is linear in VIN, so two runs
give each crossing of VCM by secant and a third and fourth run at the crossings
give the residuals. ``make crossing`` runs it at tt beside the ``.ac`` bench,
and ``python3 -m taucap.analysis.crossing`` compares the levels with the loop's.
On the stand-in of ideal capacitors the deck lands within 1e-4 LSB of the hand
levels (``tests/test_crossing.py``).

The deck integrates with Gear at reltol 1e-4 and vntol 1e-7. ``make crossing
TOLERANCE=tight`` runs a copy of it at 1e-5 and 1e-8 into its own folder.
``make crossing-ideal`` is a study of the cause: it runs the same deck through
``taucap.analysis.ideal_reset``, which replaces each of the 1024 reset nmos of
the extracted netlist by a switch between its drain and source, closed while
``RESET`` is above 1.65 V (1 kOhm on, 1e15 Ohm off). The inner nodes keep every
extracted resistor and capacitor and lose only what the devices add: their
junctions, overlaps and leakage.

The runs below were made on the tree of commit 02c3987 on 2026-12-25, each
with signoff 1.6c at tt, one ngspice thread, beside its own ``.ac`` run, which
gave the loop's levels 1.5000093 V (512) and 2.2500087 V (768). The time is
that of the four transients.

====================================  ===========  ===========  ===========  ===========  ======
Run                                   512:         512:         768:         768:         Time
                                      tran - loop  residual     tran - loop  residual
                                      (LSB)        (LSB)        (LSB)        (LSB)
====================================  ===========  ===========  ===========  ===========  ======
``make crossing`` (1e-4, 1e-7)        +0.09013     +0.00001     +0.06486     -0.00001     564 s
``make crossing``                     +0.09012     +0.00001     +0.06485     -0.00000     795 s
``TOLERANCE=tight`` (1e-5, 1e-8)
``make crossing-ideal`` (1e-4, 1e-7)  +0.00024     -0.00000     +0.00024     -0.00000     421 s
``make crossing-ideal``               +0.00024     -0.00000     +0.00024     +0.00000     520 s
``TOLERANCE=tight`` (1e-5, 1e-8)
====================================  ===========  ===========  ===========  ===========  ======

Both differences of the first run miss the 0.05 LSB that we set for this
check. The tenfold tighter run moves them by 0.00001 LSB, a thousandth of the
0.01 LSB to which the residuals are held, so the misses are not numerical
drift of the floating ``TOP``. With ideal reset switches the transient and the
loop agree within 0.00024 LSB at both levels, and at the tighter tolerances
too, so the misses come from the reset devices.

``make reset-cap`` (``benches/reset_drain_cap.sp``, run on commit 9f19718 on
2026-12-25) gives the drain of one off reset nmos at tt, with its source on
VRST = 0.75 V and its gate and bulk at 0 V. Its capacitance is 0.207 fF at
0.75 V, 0.192 fF at 1.5 V and 0.181 fF at 2.25 V, so it falls by about
0.02 fF/V; a 1 V/us ramp in the same deck gives 0.2073 fF at 0.75 V against
0.2072 fF from the ``.ac`` solve. Its off current is 0.12 fA at 0.75 V and
2.0 fA at 2.25 V. In the MSB test the 256 inner nodes of B9 sit near
(1.5 + 3.0)/2 = 2.25 V, and 2.0 fA each for the 30 ns from the test's edge to
the read moves 1.6e-20 C, about 0.001 LSB of the 1.3e-17 C that one LSB
(4.58 fF times 2.93 mV) puts on ``TOP``. The leakage is thus far too small to
give the misses, and what is left is the capacitance. The ``.ac`` solve takes
it at one operating point, while in
the transient each inner node sits at its own voltage, near 0.75 V for B0 to
B8 and near 2.25 V for B9 in the MSB test. That this voltage dependence gives
the whole 0.090 and 0.065 LSB is our reading of these runs, a hypothesis: we
have not computed the levels from the C(V) above, nor split the misses among
the bits.

The misses are a systematic error of the extracted array at the major
carries, and the loop on the ``.ac`` weights cannot show them. They were
measured with an ideal top plate switch, so the drawn switch's channel charge
comes on top of the +0.090 LSB at code 512 (Switches, Cells). The
transistor-level ``carry`` bench and its ``carry_model`` row (0.1 LSB) must
hold them when ``tc_frontend`` exists. The miss is written into the reason of
the pending row ``frontend:spec:carry_model`` on ``signoff/pending``, since the
locked list admits no new project row. The checks of ``taucap.analysis.crossing`` (0.05
LSB and 0.01 LSB) are not changed.

Reduced array for transient benches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In ``signoff sim signoff/frontend.toml reduce`` on commit 5b3cb87 the RC
extraction of ``tc_dac`` holds 198,046 resistors, 19,523 capacitors and 3,238
devices (2,048 MIMs of the bits, 166 dummy MIMs and 1,024 reset nmos). A
transient on it is far too slow for the benches still to come. In ``make
reduce-check`` on the same commit the shortened conversion described below took
92 to 101 s of one core on it, and ``make tran`` takes far longer (Transient
check of the weights). Every transient bench therefore runs on a reduction,
which ``python3 -m taucap.analysis.reduce NETLIST -o OUT`` writes with the
subcircuit's name and ports:

- An inner node is a net that MIMs join to ``TOP`` and to one plate net, with
  one reset nmos to ``VRST`` (gate on ``RESET``, bulk on ``VSS``). It is found
  from the netlist alone, and a net that fits no bit stops the reduction with
  its name, as does a MIM with a terminal on no known net.
- The inner nodes of a bit merge into one node, where their capacitances to
  every other net agree to 10 aF. Their MIMs merge into one ``cap_cmim`` a half
  with ``m``, and their reset devices into one ``sg13_hv_nmos`` with ``m``. A
  reset device whose source sits on the inner node is written the other way
  round when its drain and source areas and perimeters are equal.
- The dummies' MIMs, which have both plates on ``VSS``, become one instance
  with ``m``.
- Each port net's wiring capacitance is lumped at one node, with one
  capacitor for each pair of nets, and the net's first-moment resistance
  m2/Ctot^2 sits between the port and that node. Y(s) = s Ctot - s^2 m2 + ...
  is the admittance at the port with every other net held and the inner nodes
  floating, so a capacitor to an inner node k counts as C (1 - Ck,net / Ck).
  The net's resistors are taken out node by node with the star-mesh transform,
  which gives m2 on meshes as well as on trees.
- Everything else (other subcircuits, and devices with their own nets) is
  written as it was read, and a device outside the array that touches a port
  net is joined at the port.

On the tt extraction of that ``reduce`` run the reduction keeps 40 nodes, 14
resistors, 156 capacitors and 34 devices. It took 1.1 s in ``make
reduce-check`` on commit 5b3cb87. The per-net figures from the tt log of the
``reduce`` run are:

======  ======  =========  ==========  ===========
Net     Pieces  R (Ohm)    Ctot (fF)   R Ctot (ps)
======  ======  =========  ==========  ===========
TOP     1032    1.912      7936.90     15.2
B0      2       52.3       72.52       3.79
B1      2       160.4      130.98      21
B2      4       27.48      152.60      4.19
B3      8       33.1       219.97      7.28
B4      13      32.85      231.16      7.59
B5      22      27.31      361.76      9.88
B6      41      52.33      523.54      27.4
B7      80      57.03      895.62      51.1
B8      156     38.91      1603.71     62.4
B9      312     49.84      2934.27     146
B10     625     32.91      5526.21     182
RESET   1266    32.23      1646.16     53.1
VRST    1266    27.39      1545.35     42.3
VSS     2741    0          11516.54    0
======  ======  =========  ==========  ===========

Ctot counts each MIM through its floating inner node, about half a unit, so
B10's 5.5 pF is less than it would be with its inner nodes held. Magic puts
every capacitance to ``VSS`` on the ``VSS`` port node itself, so ``VSS`` needs
no resistance. On the three-section ladder of
``tests/cases/reduce_ladder.spice`` the command on commit 5b3cb87 gives
15.56 Ohm (140/9), and not the mean path resistance of 20 Ohm.

Two extractions of the same layout need not give the same netlist. The extraction that
``make reduce-check`` made of the same commit holds 18,823 capacitors, 700
fewer, because a capacitor that one extraction puts on one piece of a net can
come as two halves on two pieces in the other. The resistor and device counts
and the per-net table agree to every printed digit, and the total capacitance
and the lumped capacitors of the two reductions agree to six digits. A count of
capacitors therefore does not show that two extractions are the same.

The ``reduce`` bench (``python3 -m taucap.analysis.reduce_weights``, a
``command`` bench on ``tc_dac``) reduces ``$SIGNOFF_NETLIST``, runs
``benches/linearity.sp`` on the full and on the reduced network, and prints
``weight_error_lsb``, the largest difference over the driven and the floating
set in LSB of the full driven sum, with the weight that gives it in its log.
Its row ``reduce_weights`` holds it at 0.01 LSB at the three corners. One
detail of the ``.ac`` deck matters here. With the reset devices off, an inner
node's operating point is set by ngspice's ``rshunt`` (1e12 Ohm on every node)
against the device's leakage, so the inner nodes sit near ground. A merged
node has one ``rshunt`` for what were four nodes a cell, and sits higher,
where its drain junction has less capacitance. A run of the bench
made while it was written, before the ties below and not kept, gave B10
0.305 fF (0.067 LSB) too much. The bench now gives each merged node resistors
to ground that restore the ties of the nodes merged into it. Those resistors
are in the bench's copy only, never in the reduced netlist that the transient
benches use, since there the reset sets the inner nodes. At the three corners
``signoff sim signoff/frontend.toml reduce`` on commit 5b3cb87 gave:

=======  ================  ==============
Corner   weight_error_lsb  Largest at
=======  ================  ==============
tt       9.88045e-05       driven10 (B10)
ss_hot   3.9427e-05        driven10 (B10)
ff_cold  8.41781e-05       driven10 (B10)
=======  ================  ==============

The largest, at tt, is 2346.918292 fF on the full network against 2346.917839
fF on the reduced one, a difference of 0.00045 fF.

The reduction is deterministic, and in that run it wrote the same netlist at
the three corners. A transient bench that reads the same extraction thus
simulates exactly the network that this row checked, and never solves the full
one again.

``make reduce-check`` runs one shortened conversion (``benches/reduce_check.sp``)
at tt on both networks: reset, track, sample, the MSB test with B10 floating,
B9 at VREF and the rest at VSS, and then B10 joined to VREF or VSS. The
switches are ideal ``sw`` elements in series with resistors, 300 Ohm for
``TOP`` and 100 Ohm x 512 / cells for a plate, at most 5 kOhm. The five full
runs run side by side, one core each, and the reduced runs then run again with
reltol and vntol ten times tighter. The table is from ``make reduce-check`` on
commit 5b3cb87 (VREF 3.0 V):

=======  ============  =========  ========  ========  ==========  ========  =======
VIN (V)  Full TOP (V)  Reduced    Residual  Tighter   B10 5 ns    Full (s)  Reduced
                       TOP (V)    (LSB)     (LSB)     after (mV)            (s)
=======  ============  =========  ========  ========  ==========  ========  =======
0.000    2.0060829     2.0060788  -0.00021  +0.00013  +0.0195     91.7      0.23
0.750    1.7531692     1.7531680  +0.00010  +0.00034  +0.0088     101.2     0.27
1.500    1.5001565     1.5001581  +0.00035  +0.00245  -0.7849     101.0     0.24
2.250    1.2470602     1.2470640  -0.00013  +0.00273  -0.5164     101.3     0.23
3.000    0.9938910     0.9938975  -0.00010  +0.00178  -0.0294     97.8      0.23
=======  ============  =========  ========  ========  ==========  ========  =======

The residual is the reduced held value less the full one, once the straight
line that fits those differences best is taken out, in LSB at ``TOP``
(0.9885 mV, from the slope of the full network's held values). The largest
residual in this run is 0.00035 LSB, far less than the 0.01 LSB that bounds
the reduction's harmonics near -90 dBc. B10 is at most 0.7849 mV off the full
network 5 ns after it is joined again (at VIN = 1.5 V), against 2 mV allowed.
The tenfold tighter run moves a held value by at most 0.00273 LSB. ``make
reduce-check`` fails when a residual or the move of the tighter run passes
0.01 LSB, or B10 is more than 2 mV off.

Every transient bench on the reduced array integrates with Gear at reltol 1e-4
and vntol 1e-7, with the time step capped at 0.5 ns (``tran 0.5n``), as
``benches/reduce_check.sp`` does. The time of a conversion is in the CI budget.

A bench that needs the array follows one pattern. It is a ``command`` bench
whose cells are the extracted cells that it needs, beside ``tc_dac``. It reads
``$SIGNOFF_NETLIST``, writes the reduction of the ``tc_dac`` subcircuit in it
into ``$SIGNOFF_DIR`` (``taucap.analysis.reduce.reduce_file``; the other
cells pass through unchanged), includes ``$SIGNOFF_HEADER`` and that file in
its deck, runs ngspice there with the kit's ``.spiceinit`` beside the deck,
and prints its figures as ``name = number``. The stress bench of the switches
follows it first. The carry bench, when ``tc_frontend`` is drawn, compares its
transistor-level levels with the behavioural loop fed by the weights of the
same reduced network, solved by ``benches/linearity.sp``, so that the
reduction's own error (at most the ``reduce_weights`` row) does not show up as
a carry error.

Areas
~~~~~

The pair cell is 64.3 um2 for 11.5 um2 of MIM, because the TopMetal1 plates
must keep 1.64 um apart (TM1.b). ``tc_dac`` takes 96,154 um2 in the run above,
of which the 1024 pair cells are 65,864 um2. The stretch row of the
whole block is 50,000 um2, so the array alone is nearly twice it. The plan
estimates about 45 um2 a pair for a mirrored 2 x 2 tile of one bit's pairs. That
tile is not drawn yet; the reason of the pending row ``frontend:spec:area`` names it.

Switches
--------

The switches are drawn as rows of fingers by ``mos_row`` in
``taucap/primitives/mos.py``. Every column of the row has its own net and every
finger its own gate net, so two devices can share diffusion wherever their
fingers meet. Each column's Metal1 strip runs down to a Metal2 strap of its net
below the row. Below the active area it widens as far as the space beside a
wide line allows (M1.e, 0.22 um beside a line wider than 0.3 um over a run
above 1 um), which holds two Via1 columns from gates of 0.46 um (the swpair's
0.9 um) and one at the 0.45 um minimum (the top switch). Each gate's contact
head runs up on Metal1 to a Metal2 strap above it. Every strap
is a terminal of the cell, so a caller joins the row by name (``terminals``
gives name, layer and box). ``mos`` itself keeps its one-device drawing, which
the pair cell's reset nmos and the older test cells use.

``switch_pair`` builds such a row for two devices A and B of one kind from a
finger pattern, for example ``ABBA`` or ``ABA`` for a 2:1 ratio. It turns each
finger so that it shares its left column with the finger before it, and
refuses a pattern whose neighbours share no net. One end dummy stands at each
end of the row, shorted on the net of the end column, with its gate on a strap
of its own (``DG``) that the caller ties to VSS. LVS counts these dummies, so
the schematics list them.

With ``isolated=True``, ``mos`` places an hv nmos in its own p-well. A p+ tie
beside the device is the well's terminal ``B``, an NWell ring with an n+ tap
(terminal ``NW``) closes the well, and nBuLay lies under all of it, 1.24 um
past the well's active area (nmosi.b) and 0.3 um inside the ring's outer edge.
The ring keeps 0.8 um from the active area inside it, above nmosi.c and the
thick-oxide NWell spaces.

Cells
~~~~~

``tc_swpair`` is the matched pair of the ``pair_match`` row: two hv nmos with
common source and gate, 16 fingers of 8 um each at 0.9 um, in two-finger
units ``ABBABAAB`` twice. A and B then share their centroid, have eight drain
columns each, and each holds one end of the row. ``tc_mos_iso`` is the
isolated-well nmos with its bulk ``B`` and well ``NW`` as ports of their own
and a substrate tie on ``VSS``. ``tc_topswitch`` is the top plate switch from
``TOP`` to ``VCM`` (gate ``TOPSW``) with its half-size dummy on ``TOP`` (gate
``TOPSWB``, the inverse of ``TOPSW``), as one row ``ABAABA``. The swpair and the
top switch sit in a ptap guard ring with a Metal1 wall, and their dummy gate
strap runs up to the wall on Metal2. ``TOPSWB`` is a port of the cell for now,
and the block will make it from ``TOPSW``.

The dummy cancels the switch's channel charge only if that charge splits about
evenly between ``TOP`` and ``VCM``, so the switch needs a fast gate drive.
``TOPSW`` falls in at most 0.2 ns, and ``TOPSWB`` rises in at most 0.2 ns once
``TOPSW`` is low. With a slower fall most of the charge drains to ``VCM`` while
the dummy still takes its full share from ``TOP``, so the dummy
over-compensates, most at ff_cold where Ron is lowest. The charge lands on
``TOP`` once, but it moves ``TOP`` by a different voltage in the MSB test,
where B10 floats, than in the later tests, so the MSB threshold moves against
all the others. With a 1 ns fall, DNL at codes 511 and 512 fails its row at
ff_cold over the Monte Carlo set. This comes from a transient of the extracted
``tc_dac`` and ``tc_topswitch`` whose deck is not in the repository; the
``carry`` bench will measure it.

The layout check judges a TOP shape inside a device cell (one that draws gate
poly itself, such as the top switch's row) as it does one inside a pair cell,
because TOP reaches the switch's diffusion there and no VSS plane can lie below
it. The wiring between cells is judged in full. An isolated-well tie passes
when it is joined to a source or drain in its well or to a port of its own
other than VSS, which is how ``tc_mos_iso`` brings out ``B``.

======================  ============  ==========================  ==========================================================
Device                  Cell          Size (W / L, fingers)       Rule that set it
======================  ============  ==========================  ==========================================================
top plate switch        tc_topswitch  27.64 / 0.45 um, 4 x 6.91   Ron at most 300 Ohm at ss_hot with TOP at VCM (finding
                                                                  T1), from the card's 7456 Ohm um (``make sizing``) with
                                                                  10 % left for the wiring; gate drive as above, ``TOPSW``
                                                                  falling in at most 0.2 ns and ``TOPSWB`` rising after it
its dummy               tc_topswitch  13.82 / 0.45 um, 2 x 6.91   half the switch, to take up its channel charge on TOP
row end dummies         every row     one finger of the row       the outer fingers see the same neighbours as the inner
                                                                  ones; shorted, gate on VSS
pair devices A and B    tc_swpair     128 / 0.9 um each, 16 x 8   ``pair_match`` over the 40-sample Monte Carlo (below)
isolated nmos           tc_mos_iso    2 / 0.45 um, 2 x 1          test cell of the primitive, as ``tc_mos_n``
reset nmos              pair cells    0.3 / 0.45 um, 1            the smallest hv nmos, one in every pair cell
test nmos, pmos         tc_mos_n, p   2 / 0.45 and 2 / 0.40 um    test cells of ``mos``, minimum lengths
ring devices            tc_ring(_n)   1 / 0.45 and 1 / 0.40 um    test cells of the guard rings
======================  ============  ==========================  ==========================================================

The first swpair had 8 fingers of 8 um at 0.45 um a device in ``ABBA`` order,
and its end columns were A's drain. It met ``pair_match`` by its systematic
part only after its strips were widened and its pattern changed. With the old
pattern, A had five drain columns to B's four, and B's strips ran under two
more straps, and B read 0.6 Ohm higher at every corner (2.35 % at tt, 3.19 % at
ff_cold). The 40-sample Monte Carlo of the balanced pair at 0.45 um then gave a
mismatch figure with a sigma of 0.37 % and 1.28 % in its worst sample. Doubling the
length and the width halves that spread at the same Ron. These runs were
``signoff sim`` on trees of this step that were not committed.

The kit's card puts the switch's Ron x W at 7456 Ohm um at ss_hot and the
square law at 7288 Ohm um, only 2.3 % lower at this point, because the card's
threshold at VCM is 0.1 V below the square law's and that about cancels the
mobility loss. The sizing takes the card's figure (``tests/test_sizing.py``).
The plan's 24 um would give about 309 Ohm by the card, so the switch is
27.64 um.

Results of the switches
~~~~~~~~~~~~~~~~~~~~~~~

The figures come from ``.ci/run`` on commit 164515d in a clean clone on
2026-12-26 (``signoff run`` on both configurations, signoff 1.6c), on the
netlists that Magic extracted with wire resistance. The swpair bench holds the
gate at VDD and both drains 10 mV above the source, with the source at 0 and at
VCM. ``ron_mismatch_pct`` is the largest \|RA - RB\| over their mean.
``topswitch.ron_ohm`` is read at TOP = VCM with the gate at VDD, and
``leak_na`` is the largest off current into TOP with TOP held at 0, 1.5 and
3.0 V, which falls at 0 V at every corner.

==================================  ========  ========  ========  ===============
Figure                              tt        ss_hot    ff_cold   Row
==================================  ========  ========  ========  ===============
swpair RA, source at 0 (Ohm)        23.475    37.578    16.069
swpair RA, source at VCM (Ohm)      60.906    151.39    30.646
swpair.ron_mismatch_pct (%)         0.054     0.033     0.080     at most 1
topswitch.ron_ohm (Ohm)             113.30    272.88    62.647    at most 300
topswitch.leak_na (nA)              0.00095   0.102     0.000026  at most 3.1
==================================  ========  ========  ========  ===============

The locked row ``pair_match`` is judged at the three corners, and since the
kit's hv cards carry mismatch (delvto and factuo over the gate area), the
project row ``pair_match_mc`` holds the same limit over 40 samples at tt, where
the worst sample reads 0.402 %. The extracted switch reads 3.1 Ohm above the
card's 269.8 Ohm at ss_hot, so most of the 30 Ohm kept for wiring is left for
the route to TOP in the block. The leakage is a thirtieth of the droop budget.

Open items
----------

The top plate switch is sized and drawn, but the thd bench that must show its
term is not built, and neither is the sweep of its width in the thd study.

The top-plate parasitic of the extracted array is large (see Results of the
full array), and a smaller Metal4 plane under the inner-node plate is the first
thing to try.

The transient crossing of levels 512 and 768 misses the 0.05 LSB agreement with
the loop by 0.090 and 0.065 LSB in ``make crossing`` on the tree of commit
02c3987. The misses do not move with tenfold tighter tolerances and vanish
with ideal reset switches. That the voltage dependence of the reset devices'
drain capacitance gives them is a hypothesis (Transient crossing of two levels).
The loop's figures leave that out, and the ``carry`` bench must hold it at
transistor level. The rows ``dnl`` and ``inl`` and the fault ``c9_short``
stay pending with 'tool:' reasons, and their stand-in rows hold. The transient check of the weights (Transient check of the
weights) runs outside CI; ``make tran`` must be run again by hand after a change
to the array, and so must ``make reduce-check``.

In the ``.ac`` bench of the weights the inner nodes sit where ngspice's
``rshunt`` puts them, about 3 mV at tt, and not at the level that a reset
leaves. Their junctions then carry a little more capacitance than in a
conversion. We have not checked whether this accounts for the 0.11 % by which
the transient weights of ``make tran`` exceed the ``.ac`` ones.

The reduction handles nets that are ports of the reduced subcircuit. In the
flat extraction of ``tc_frontend``, ``TOP`` and the plates will be inner nets
of the block, and the reduction will need the point where each enters the
array before it can place the first-moment resistance there.
