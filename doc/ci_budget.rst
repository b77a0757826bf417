CI budget
=========

CI runs ``.ci/run`` on a clean clone: it installs the Python packages, builds
every layout and schematic, runs ``make test`` and ``make check`` (our layout
check and LU.b script on every built cell), and then ``signoff run`` on both configurations,
``signoff/frontend.toml`` with ``tc_dac`` and ``signoff/primitives.toml``. The
times below were measured on commit 238ba83 on 2026-12-25, each column in a
fresh clone with an empty HOME and no other simulation on the machine. The
2-core column is the same run under ``taskset -c 0,1``, where ``nproc``
reports 2.

=============================================  ========  ========
Step                                           8 cores   2 cores
=============================================  ========  ========
``pip install -e ".[test]"``                   6 s       7 s
``make`` (7 layouts, 7 schematics)             2 s       4 s
``make test`` (pytest, 346 tests)              20 s      24 s
``make check``                                 2 s       2 s
frontend: drc                                  28 s      40 s
frontend: lvs                                  15 s      39 s
frontend: pex (R and C)                        78 s      103 s
frontend: spec (43 linearity runs)             187 s     457 s
frontend: faults (7 planted copies)            756 s     744 s
``signoff run signoff/frontend.toml``          944 s     1201 s
primitives: all checks and 3 faults            16 s      31 s
``.ci/run`` from start to end                  991 s     1271 s
=============================================  ========  ========

The signoff lines are the seconds that its report gives for each check. The
checks overlap, so they do not add up to the whole run, and the step times
come from time stamps on each line of the output of ``.ci/run``. The linearity
bench runs at the three corners and, because the rows ``dnl_mc``, ``inl_mc``
and ``enob`` ask for 40 samples, 40 times more at tt. Each run is three
``.ac`` solves of the extracted array (a 220,000-line netlist) with KLU, about
16 s of one core, and the loop of the post script adds about 0.2 s.

The faults take most of the time. ``msb_short`` is judged on ``dnl_mc``, so
signoff extracts its patched copy and runs the 40 samples on it, and runs the
same 40 samples on a clean copy to show that the row passes there. The two
``c9_short`` entries extract their copies and run the three corners. The four
layout faults need only DRC (``ring_spacing``), LVS (``top_bottom_short``) or
our layout check (``ring_gap``, ``tie_float``) on their copies.

The faults take about as long on 2 cores as on 8, and the spec check 2.4 times
as long. The 2-core total is 21.2 minutes against the 55 minutes that CI may
take.

The ``reduce`` bench came after these times. It runs once at each corner and
no samples: the reduction of the extracted array, then ``.ac`` solves of the
full and of the reduced network. In ``.ci/run`` on commit da5294e, on 8 cores,
each of its three runs took 13 to 14 s, and signoff reported 163 s for the
spec check and 708 s for the faults.

The ``top_side_open`` fault and the LU.b script in ``make check`` came later
still. In ``.ci/run`` on commit 63ffa0e, on 8 cores, the fault took 3 s (its
patch, ``make`` and our layout check on ``tc_dac``), signoff reported 675 s for
the faults and 160 s for the spec check, and the whole run took 880 s. The
same three steps of the fault run one after the other under ``taskset -c 0,1``
took 3.2 s, and ``make check`` took 2.2 s on 2 cores and on 8. A whole
``.ci/run`` was not repeated on 2 cores for these, since they add seconds.

The switch primitives came next: ``tc_mos_iso`` and ``tc_swpair`` in
``signoff/primitives.toml`` with the ``swpair`` bench, its 40-sample row
``pair_match_mc`` and the ``iso_tie_float`` fault, ``tc_topswitch`` in
``signoff/frontend.toml`` with the ``topswitch`` bench, the shape finder in
``make check`` and 80 more tests. ``.ci/run`` on commit bd6cda2 took 871 s on
8 cores and 1140 s under ``taskset -c 0,1``, each in a fresh clone with an
empty HOME, 19 minutes against the 55 that CI may take. The new steps were also
timed alone on the tree of that commit, one after the other:

==============================================  ========  ========
Step                                            8 cores   2 cores
==============================================  ========  ========
``make test`` (pytest, 496 tests)               21 s      21 s
``make check`` (three scripts, 10 cells)        2.7 s     2.8 s
``tc_topswitch``: drc, lvs and pex              5.4 s     8.1 s
``topswitch`` bench, three corners              1.5 s     1.5 s
``swpair`` bench, 40 samples at tt              5.7 s     8.2 s
``signoff run signoff/primitives.toml``         18 s      35 s
==============================================  ========  ========

In the two ``.ci/run`` logs, signoff reported for the frontend 25 and 41 s of
drc, 68 and 75 s of pex, 155 and 412 s of spec and 665 and 660 s of faults,
on 8 and on 2 cores. The new cells add seconds, and the faults of ``tc_dac``
remain most of the run.

Reduced conversion
------------------

The transient benches run on the reduced ``tc_dac`` (design notes, Reduced
array for transient benches), and the plan allows 1.5 s of one core for a
conversion. ``benches/reduce_speed.sp`` is one: reset, track and sample, then
B7 to B10 switched between VSS and VREF at 10 MHz until 2 us, with Gear at
reltol 1e-4 and vntol 1e-7 and the step capped at 0.5 ns. ``make
reduce-check`` runs it three times in a row at tt and at ss_hot on this 8-core
machine, with no other simulation running, and takes the median. We ran the
same step a second time right after, because the first tt runs were twice as
slow as every other run with the same number of time points.

=====================================  =======  ======  ==================  ======
Run                                    Commit   Corner  Three runs (s)      Median
=====================================  =======  ======  ==================  ======
``make reduce-check``                  5867c55  tt      2.11, 1.96, 2.11    2.11
``make reduce-check``                  5867c55  ss_hot  1.06, 1.38, 1.06    1.06
its speed step again                   5867c55  tt      1.00, 0.99, 1.12    1.00
its speed step again                   5867c55  ss_hot  0.96, 0.96, 0.95    0.96
``make reduce-check``                  5b3cb87  tt      1.16, 1.02, 1.28    1.16
``make reduce-check``                  5b3cb87  ss_hot  1.01, 1.07, 1.15    1.07
=====================================  =======  ======  ==================  ======

Each run takes about 5,730 accepted and 200 rejected time points and 13,400
iterations for 166 equations, and ngspice's own statistics put three quarters
of the time in loading the devices. In an earlier ``make reduce-check`` on
commit 65204cf, with the step capped at 1 ns, the conversion took 0.82 s at
both corners. Every median meets the target except the tt median of the first
run on commit 5867c55. A bench of 128 conversions at three corners then takes
6 to 7.5 minutes of one core.
