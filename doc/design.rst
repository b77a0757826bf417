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

Open items
----------

The matched switch pair and its ``swpair`` bench come with the switches, so the
row ``pair_match`` stays open on ``signoff/pending``. The isolated-well nmos of
the plan is not drawn yet.

The pair cell takes 61.8 um2 for 11.5 um2 of MIM, because the TopMetal1 plates
must keep 1.64 um apart (TM1.b). 1024 pairs would then fill about 63,000 um2,
more than the 50,000 um2 stretch row of the whole block and twice the plan's
estimate of the array. The full array is the next step, and the cell's size is
the first thing to look at there.
