CI budget
=========

CI runs ``.ci/run`` on a clean clone: it installs the Python packages, builds
every layout and schematic, runs ``make test`` and ``make check`` (our layout
check on every built cell), and then ``signoff run`` on both configurations,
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
