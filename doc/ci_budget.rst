CI budget
=========

CI runs ``.ci/run`` on a clean clone: it installs the Python packages, builds
every layout and schematic, runs ``make test`` and then ``signoff run
signoff/primitives.toml`` with its three faults. The times below were measured
on commit f03388c on 2026-12-24, each step in a fresh clone with an empty HOME.
The 2-core column is the same run under ``taskset -c 0,1``, where ``nproc``
reports 2.

=======================================  ========  ========
Step                                     8 cores   2 cores
=======================================  ========  ========
``pip install -e ".[test]"``             4.3 s     5.2 s
``make`` (5 layouts, 5 schematics)       0.9 s     0.9 s
``make test`` (pytest, 126 tests)        2.0 s     1.5 s
signoff drc                              6 s       9 s
signoff lvs                              1 s       4 s
signoff pex                              1 s       4 s
signoff spec (2 benches x 3 corners)     2 s       6 s
signoff faults (3 planted copies)        9 s       15 s
``signoff run`` in all                   15.5 s    25.0 s
``.ci/run`` from start to end            23 s      33 s
=======================================  ========  ========

The signoff lines are the seconds that its report gives for each check, so they
do not add up exactly to the whole run. The lock check took no measurable time.
The whole job is far inside the 55-minute share that the plan allows on two
cores, so this issue leaves the budget of the block's benches untouched.
