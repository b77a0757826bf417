CI budget
=========

CI runs ``.ci/run`` on a clean clone: it installs the Python packages, builds
every layout and schematic, runs ``make test`` and then ``signoff run
signoff/primitives.toml`` with its three faults. The times below were measured
on commit fa049e7 on 2026-12-24, each step in a fresh clone with an empty HOME.
The 2-core column is the same run under ``taskset -c 0,1``, where ``nproc``
reports 2.

=======================================  ========  ========
Step                                     8 cores   2 cores
=======================================  ========  ========
``pip install -e ".[test]"``             6.5 s     5.3 s
``make`` (6 layouts, 6 schematics)       1.3 s     1.0 s
``make test`` (pytest, 133 tests)        2.6 s     2.9 s
signoff drc                              8 s       15 s
signoff lvs                              1 s       7 s
signoff pex                              1 s       7 s
signoff spec (2 benches x 3 corners)     2 s       11 s
signoff faults (3 planted copies)        13 s      20 s
``signoff run`` in all                   21.9 s    35.5 s
``.ci/run`` from start to end            34.2 s    41.4 s
=======================================  ========  ========

The signoff lines are the seconds that its report gives for each check. The
checks overlap, so they do not add up to the whole run. The lock check took no
measurable time. The times move by a few seconds from run to run: two more runs
of ``signoff run`` in the same 8-core clone took 18.9 s and 20.7 s, and the same
command on commit 2a85955, before ``tc_ring_ntap`` was added, took 18.8 s and
16.9 s. The whole job is far inside the 55 minutes that CI may take on two
cores, so this issue leaves the budget of the block's benches untouched.
