Design review table
===================

The plan of the front end had one review before any cell was drawn, and a
second set of cases came later from a reading of the plan and the specification.
This table holds every finding, how it would fail, the fix, and the test or run
that covers it. A finding whose part is not built yet names that part, and its
item stays on ``signoff/pending``.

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
       array (``array_ratio``, 0.009 % at tt in the run on commit e2273ed that
       the design notes name under Results); the inner-node rule of
       ``taucap/checks/layout_check.py``, which ``make check`` runs on every
       built cell.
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
     - The CI budget, measured again on commit e2273ed.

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
       ``rule_lub``. The tie rule of ``taucap/checks/layout_check.py`` holds
       every tie's stack to VSS in metal, and the ``tie_float`` fault, which
       leaves out the Via2 of the bottom-row dummies' tie stacks, must fail it.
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

Review of the full array
------------------------

An extraction of a 32 x 32 build of the test array's routing showed the first
three cases, and the review of that step added E4 and A1 to A3. The figures
named here come from the run that the design notes name under Results of the
full array, except those of the loop and its faults in A1 and A3, which come
from ``.ci/run`` on commit 238ba83 (design notes, Results of the loop).

.. list-table::
   :header-rows: 1
   :widths: 6 28 10 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - Neighbouring Metal3 tracks coupled about 0.84 pF, and charge coupled into
       the floating B10 moved the MSB threshold by about 61 LSB.
     - blocks dnl
     - B10 runs only over its own cells and in a channel lane with VSS on every
       side, and the linearity bench measures a second weight set with B10
       floating.
     - The rows ``b10_coupling`` and ``msb_threshold`` of
       ``signoff/frontend.toml`` at three corners; ``tests/test_weights.py``
       works the two figures by hand on a stand-in with a known coupling.
   * - E2
     - The drop from CiB to its track grew with the row's track count, so a
       cell's weight depended on its row by up to 1.5 %.
     - blocks dnl
     - One pair cell with one track for every active place.
     - ``test_every_active_place_holds_one_pair_cell`` in
       ``tests/test_dac.py``; the weights per pair of the linearity bench.
   * - E3
     - Each bottom-plate net carried 1.5 to 3 pF of track that does not scale
       with its bit.
     - costs thd, energy
     - Runs join only their own cells and leave by the nearest side; the
       outside lanes are one a bit.
     - ``python3 -m taucap.analysis.net_caps`` on the extracted netlist, with
       its table in the design notes (Results of the full array). The wiring
       beyond each bit's own share is under the 0.2 pF aim on bits 0 to 6
       (B5 the highest, 189.1 fF); the thd bench comes with ``tc_frontend``.
   * - Groups
     - The test array's cell and placer take at most five groups, and the full
       array needs eleven.
     - blocks the array
     - ``dac_pair`` carries one track whatever the bit, and ``dac_placement``
       places B0 to B10.
     - ``test_counts_are_binary`` in ``tests/test_dac.py``; LVS of ``tc_dac``.
   * - E4
     - The pair cell takes 61.8 um2 with 19 % MIM, and the array alone
       outgrows the 50,000 um2 stretch row of the block.
     - stretch only
     - The smallest cell or same-bit tile that keeps every inner node's
       surroundings identical.
     - Not done: the cell is 64.3 um2 and ``tc_dac`` about 95,000 um2; the
       mirrored 2 x 2 tile is not drawn and is named in the reason of the
       pending row ``frontend:spec:area``.
   * - A1
     - ``msb_short`` gives DNL of -0.4995 LSB at codes 511 and 512, so it is
       caught only when the array's own carry error is small.
     - blocks a fault
     - Keep the fault as specified and list it as a miss with its figure if it
       is not caught; add ``c9_short``.
     - The faults ``msb_short`` (caught by ``spec:dnl_mc``, 32 of 40
       samples outside 0.5 LSB, up to 0.642 LSB) and ``c9_short_corners``
       (caught by ``dnl_corners`` at 1.500 to 1.501 LSB) in
       ``signoff/frontend.toml``. ``c9_short`` on ``spec:dnl`` stays pending
       with a 'tool:' reason, because signoff refuses that row on ``tc_dac``.
       Without mismatch ``msb_short`` sits at about -0.494 LSB, inside the row
       (design notes, Faults of the linearity).
   * - A2
     - The Monte Carlo and its fault overrun the 2-core budget with a 45 s
       transient a sample.
     - blocks CI
     - Weights from one small-signal solve of a few seconds, and a transient
       at three corners that agrees within 0.1 LSB.
     - ``benches/linearity.sp`` (about 16 s a run with KLU), the times in
       the CI budget, and ``make tran`` outside CI (about 31 minutes a corner),
       whose shares agree with the ``.ac`` ones within 0.0012 LSB at the three
       corners (design notes, Transient check of the weights). The CI budget
       gives the times with the 40-sample Monte Carlo and its fault.
   * - A3
     - Whole-row placement gave C10 92 of the 124 cells beside the dummy ring
       against a share of 62, and loaded the gradients onto it.
     - costs dnl margin
     - Placement by half-row runs from an annealing search, with the edge cells
       and the second moments of every bit in proportion.
     - ``test_spread_in_proportion`` in ``tests/test_dac.py`` (4 cells on the
       edge, 10 cells on each moment). Without mismatch the worst \|DNL\| is
       0.0060 LSB at tt, and over the 500 samples of ``make mc500`` the DNL of
       codes 511 and 512 spreads as the hand sigma of independent pairs
       (``doc/mc500.rst``).

Review of the reduced array
---------------------------

The full extraction of ``tc_dac`` is far too slow for transient benches, so
each bit is lumped and each net keeps its first-moment resistance (design notes,
Reduced array for transient benches). The review of that step gave R1 to R4.
The figures here come from the runs that the design notes name there.

.. list-table::
   :header-rows: 1
   :widths: 6 28 10 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A self-check at 1e-4 of the weights' sum (0.47 fF, about 0.1 LSB) would
       let the reduction take the whole ``carry_model`` limit, and would pass a
       reader that dropped the coupling into B10.
     - blocks carry_model
     - Every weight of the driven and the floating set within 0.01 LSB (1e-5
       of the sum), cells of a bit merged only where their capacitances agree
       to 10 aF, and the carry bench's loop fed by the reduced network's own
       weights.
     - The ``reduce`` bench and its row ``reduce_weights`` in
       ``signoff/frontend.toml`` (at most 9.88045e-05 LSB at the three
       corners, B10 driven at tt, in ``signoff sim signoff/frontend.toml
       reduce`` on commit 5b3cb87), and
       ``test_one_weight_off_by_a_hundredth_of_an_lsb`` (0.011 and 0.009
       LSB on B10 and B0 driven, B9 and B0 floating) and
       ``test_cells_with_different_capacitances_stay_apart`` in
       ``tests/test_reduce.py``. The carry bench is not built; it comes with
       ``tc_frontend``.
   * - R2
     - The self-check run in every linearity sample fails about 16 % of them,
       because the full network has mismatch and the reduced one has none; run
       in every transient bench it adds the full solve to about 46 runs.
     - blocks dnl_mc, inl_mc, enob
     - A bench of its own, ``reduce``, at the three corners without mismatch.
       The reduction is deterministic, so the transient benches use the
       network that it checked.
     - The ``reduce`` row, which CI runs at three corners and no samples, and
       its time in the CI budget.
   * - R3
     - The fence alone cannot raise g to 0.83: at most 2.8 fF of the 4.9 fF on
       each inner node moves into CiB, so W reaches 5.79 pF and g 0.73.
     - costs margin
     - Quote 0.73 for the fence, and 0.83 only if the Metal4 plane moves to Bi
       too, with VSS between a Bi plane and any other bit's Metal3 track.
     - Open: the 32 x 32 extraction before the array is redrawn belongs to the
       area work, which is not started.
   * - R4
     - A residue of 0.01 LSB at five inputs after offset and gain allows about
       -93 dBc of harmonics, not -100.
     - cosmetic
     - ``make reduce-check`` bounds what the reduction adds to THD near
       -90 dBc, still 20 dB inside the thd row.
     - ``make reduce-check`` and its table in the design notes (residue at
       most 0.0004 LSB).

Later reviews of the plan
-------------------------

The later parts of the plan's review (The bootstrap and the pull-down, The reset
drain's C(V) confirmed by a charge model, and Review of this turn's changes)
gave findings P1, P2, C1 to C3 and D1 to D5. All but D4 belong to the input
switch, the drivers and the benches that are not built yet. D4 changes the
layout check that every new cell must pass, so it is entered here first.

.. list-table::
   :header-rows: 1
   :widths: 6 28 10 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D4
     - A p+ tie over nBuLay is the tie of an isolated p-well, whose bulk is
       ``VG``, CB's top or the pull-down's middle node. A rule that every p+
       tie joins the VSS port fails every isolated-well nmos.
     - blocks the layout check on the isolated-well cells
     - A p+ tie over nBuLay must be joined in metal to a source or drain of a
       device in its own well. The VSS rule holds for the other p+ ties, on
       the net of the cell's VSS port.
     - ``test_isolated_well_tie_joins_its_device`` in
       ``tests/test_layout_check.py``: the tie strapped to its device's source
       passes, and so does a tie brought out as a port of its own, while a
       floating tie and a tie strapped to VSS fail. ``tc_mos_iso`` passes the
       layout check with its tie on its port ``B``, LVS shows ``B`` apart from
       ``VSS``, and the fault ``iso_tie_float`` in
       ``signoff/primitives.toml`` drops that port and must be reported.


Review of the switches
----------------------

The review of step 3 (finding S3) and the THD probe before step 5 (finding T1)
set the top plate switch. S3 put its Ron at 1.5 kOhm at most, and T1 then
showed that this puts THD at the limit, so the rule is now 300 Ohm at ss_hot.
The top plate switch is drawn, and the thd bench that must show the term is
not.

.. list-table::
   :header-rows: 1
   :widths: 6 28 10 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S3
     - The charging current in track lifts TOP by i Ron, which changes Ron, so
       a small top plate switch adds second harmonic (about -58.7 dBc for a
       2 um device at ss_hot by hand).
     - blocks thd below about 3.5 um
     - Ron bounded at ss_hot, first at 1.5 kOhm and then at 300 Ohm (T1).
     - The project row ``topswitch_ron`` in ``signoff/frontend.toml`` on the
       extracted ``tc_topswitch`` at the three corners (see T1). The thd
       bench is not built; it comes with ``tc_frontend``.
   * - T1
     - A 6 um switch (1.18 kOhm at ss_hot) gave -70.8 dBc, against -76.8 dBc
       with an ideal switch, in the plan's THD probe.
     - blocks thd
     - Ron at most 300 Ohm at ss_hot, sized from the kit's card with TOP at
       VCM (``benches/topswitch_ron.sp``, 7456 Ohm um), not from the square
       law, with 10 % left for the wiring: 4 fingers of 6.91 um at 0.45 um.
     - ``topswitch_ron`` holds 272.88 Ohm at ss_hot on the extracted cell
       (design notes, Switches), ``tests/test_sizing.py`` shows that the
       sizing takes the card's figure and that the square law gives 2.3 %
       less, and a width one grid step narrower misses 270 Ohm. The sweep of
       the switch width in the thd study is not run.
   * - G1
     - With a 1 ns TOPSW fall the dummy over-compensates, and DNL at codes 511
       and 512 exceeds 0.5 LSB at ff_cold.
     - blocks dnl_mc, carry
     - TOPSW falls in at most 0.2 ns, TOPSWB rises after it.
     - Not built: the carry bench.
