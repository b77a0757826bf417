CI budget
=========

CI runs ``.ci/run`` on a clean clone: it installs the Python packages, builds
every layout and schematic, runs ``make test`` and ``make check`` (our layout
check on every built cell), and then ``signoff run`` on both configurations,
``signoff/frontend.toml`` with ``tc_dac`` and ``signoff/primitives.toml``. The
times below were measured on commit a02b989 on 2026-12-25, each column in a
fresh clone with an empty HOME and no other simulation on the machine. The
2-core column is the same run under ``taskset -c 0,1``, where ``nproc``
reports 2.

=============================================  ========  ========
Step                                           8 cores   2 cores
=============================================  ========  ========
``pip install -e ".[test]"``                   5 s       4 s
``make`` (7 layouts, 7 schematics)             2 s       2 s
``make test`` (pytest, 292 tests)              6 s       6 s
``make check``                                 2 s       2 s
frontend: drc                                  23 s      29 s
frontend: lvs                                  12 s      23 s
frontend: pex (R and C)                        60 s      70 s
frontend: spec (43 linearity runs)             145 s     378 s
frontend: faults (6 planted copies)            635 s     652 s
``signoff run signoff/frontend.toml``          781 s     1030 s
primitives: all checks and 3 faults            14 s      25 s
``.ci/run`` from start to end                  811 s     1070 s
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
``c9_short`` entries extract their copies and run the three corners. The three
layout faults need only DRC, LVS or our layout check on their copies.

The faults take about as long on 2 cores as on 8, and the spec check 2.6 times
as long. The 2-core total is 17.8 minutes against the 55 minutes that CI may
take.
