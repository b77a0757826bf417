Design review table
===================

The plan of the front end had one review before any cell was drawn, and a
second set of cases came later from a reading of the plan and the specification.
This table holds every finding, how it would fail, the fix, and the test or run
that covers it. A finding whose part is not built yet names that part, and its
item stays on ``signoff/pending`` (mostly under ``frontend:*``).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 10 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - O1
     - Reading the held sample with every plate at VSS drives TOP to about
       -1.2 V at full scale, where the top plate switch's junction clamps it.
     - blocks thd, model
     - Read the held value in the MSB test state (B9 at VREF, B10 floating).
     - Not built: the thd bench and a test of its read-out state come with
       ``tc_frontend``.
   * - O2
     - S10's channel charge lands on the floating B10 and moves the MSB
       threshold by about 1.7 LSB.
     - blocks dnl, carry
     - Half-size dummy on S10's B10 side, slow fall of VG, offset measured and
       carried into the behavioural loop.
     - Not built: the carry bench comes with ``tc_frontend``.
   * - O3
     - Fixed capacitance on an inner node bends the weights, so DNL at the major
       carry grows with every fF that does not scale with the bit.
     - blocks dnl, dnl_mc, carry
     - Every pair cell holds its own reset nmos and no inner-node shape leaves
       it.
     - ``test_inner_node_dnl_per_ff`` and ``test_pair_weight_two_capacitor_case``
       in ``tests/test_sizing.py``; ``test_inner_node_stays_inside`` in
       ``tests/test_primitives.py``; the ``ccarray`` bench on the extracted test
       array (``array_ratio``, 0.036 % at tt in the run on commit fa049e7 that
       ``doc/design.rst`` names). The ``layout_check`` rule is not
       written yet.
   * - O4
     - Driver gates at VDD = 3.6 V see about 3.85 V when a held plate dips.
     - blocks stress
     - P and N swing to VREF only, pmos wells on VREF.
     - Not built: the drivers and the stress bench.
   * - O5
     - The noise bench integrated V(TOP) in track, about 121 uV, a false fail.
     - blocks noise
     - Charge frozen on TOP, kT (W + Cpt) / W^2, with the inner-node reset
       noise cancelled.
     - ``test_noise_two_capacitor_case`` and ``test_array_noise`` in
       ``tests/test_sizing.py`` (35.0 uV at 125 C); the noise bench is not built.
   * - L1
     - VG reaches 6.38 V at ff_cold and overstresses any device with its bulk at
       VSS.
     - blocks stress
     - Devices on VG are pmos on CB's well or isolated-well nmos; the pull-down
       is a series pair.
     - Not built: the isolated-well nmos, the bootstrap and the stress bench.
   * - L2
     - Inner nodes reset to VCM overshoot to 3.71 V, and a late RESET shifts
       them below ground.
     - blocks stress
     - Port VRST at VCM/2 resets the inner nodes, and RESET falls 5 ns before
       TRACK rises.
     - The pair cell resets to ``VRST`` (``tc_capunit``, ``tc_ccarray``). The
       stress bench is not built.
   * - L3
     - With the ring's wall ending at Metal5, the ring_spacing fault passes
       DRC.
     - blocks a fault
     - The wall reaches TopMetal1 and TOP leaves on TopMetal2.
     - The ``ring_spacing`` fault of ``signoff/primitives.toml`` fails
       ``drc:tc_ccarray`` with TM1.b.
   * - L4
     - Same as O4.
     - blocks stress
     - As O4.
     - As O4.
   * - L5
     - The THD budget took k = 0.12 and ignored the body effect.
     - costs margin
     - Size tau to 1 ns at ss_hot, VIN = VREF, cap wcs, with k from the card.
     - ``test_input_tau`` and ``test_threshold_rise`` in
       ``tests/test_sizing.py``; the thd bench is not built.
   * - B1
     - Same as L2.
     - blocks stress
     - As L2.
     - As L2.
   * - B2
     - The plan's CI budget sums to 67 minutes on two cores.
     - blocks the 60-minute limit
     - Each issue records its measured steps at 8 and 2 cores.
     - ``doc/ci_budget.rst``.

The hand sizing moved two figures of the plan. The threshold rise at ss_hot comes
out as 0.61 V and k as 0.39 from the card's substrate doping, against the plan's
0.56 V and 0.36 (``make sizing``). The fixed inner-node capacitance moves
the level into code 511 by +0.63 LSB per fF and code 512 by -0.24 LSB per fF at
typ (0.57 to 0.69 over the cap corners at code 511), against the plan's 0.44 to
0.57. The plan's 0.44 matches a plain binary search, not the junction-split one.

Second review
-------------

These cases were found by reading the plan. Each entry says how it held.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case
     - Rule taken
     - Status
   * - 1
     - A carry bench that takes every level from the residue at the last
       decision never sees S10's offset at code 512, because B10 is driven by
       then and the last trial code is always odd.
     - Each transition level comes from the test that decides it: code 512
       from the MSB test with B10 floating, every other level from the bit
       test whose trial code equals it.
     - Not built; the carry bench comes with ``tc_frontend``.
   * - 2
     - The array's only substrate tie was the guard ring, so reset devices near
       the centre lay over 50 um from a tie, against 20 um in LU.b.
     - Every pair cell carries a ptap with its VSS stack to the Metal4 plane,
       and our ``rule_lub`` check runs on every built layout.
     - Fixed. ``test_built_cells_pass`` in ``tests/test_rule_lub.py``, and the
       ``tie_missing`` fault, which drops the cell's tie and must fail
       ``rule_lub``.
   * - 3
     - Drivers that switch on the cycle-9 edge, while the slowly falling VG
       still holds the input slices on, tie VIN to VREF and VSS and leave an
       error on C10.
     - A minimum time from TRACK falling to any P or N change, longer than
       VG's slowest fall over the corners, used as it is in every bench.
     - Not built; the switches and the SAR stimulus come with ``tc_frontend``.
   * - 4
     - Plates reset to VSS within cycle 19 pull TOP to about -1.35 V, and TOPSW
       then puts 4.2 V across its gate.
     - The plates stay held through cycle 19. In cycle 0 RESET and TOPSW are
       fully on before any driver goes to VSS.
     - Not built; the stress bench comes with ``tc_frontend``.
   * - 5
     - Droop is worst at ff and 125 C, which no sign-off corner has, and the
       crossings may run only one bench.
     - ``make crossings`` runs droop at ff hot and thd at ss cold on the
       extracted block, against the same limits, and a release is blocked when
       either fails.
     - Not built; stays under ``study:crossings`` on ``signoff/pending``.
