CI budget
=========

CI runs ``.ci/run`` on a clean clone: it installs the Python packages, builds
every layout and schematic, runs ``make test`` and ``make check`` (our layout
check on every built cell), and then ``signoff run`` on both configurations,
``signoff/frontend.toml`` with ``tc_dac`` and ``signoff/primitives.toml``, each
with its three faults. The times below were measured on commit e2273ed on
2026-12-25, each column in a fresh clone with an empty HOME. The 2-core column is
the same run under ``taskset -c 0,1``, where ``nproc`` reports 2.

=========================================  ========  ========
Step                                       8 cores   2 cores
=========================================  ========  ========
``pip install -e ".[test]"``               5.5 s     6.3 s
``make`` (7 layouts, 7 schematics)         2.6 s     2.2 s
``make test`` (pytest, 200 tests)          7.8 s     7.0 s
``make check``                             1.5 s     1.9 s
frontend: drc                              32 s      53 s
frontend: lvs                              18 s      17 s
frontend: pex (R and C)                    88 s      85 s
frontend: spec (43 linearity runs)         221 s     476 s
frontend: faults (3 planted copies)        39 s      61 s
``signoff run signoff/frontend.toml``      261 s     537 s
primitives: drc                            8 s       12 s
primitives: lvs                            1 s       6 s
primitives: pex                            1 s       6 s
primitives: spec (2 benches x 3 corners)   2 s       13 s
primitives: faults (3 planted copies)      13 s      19 s
``signoff run signoff/primitives.toml``    22 s      32 s
``.ci/run`` from start to end              302 s     587 s
=========================================  ========  ========

The signoff lines are the seconds that its report gives for each check. The
checks overlap, so they do not add up to the whole run, and the step times
come from time stamps on the output of ``.ci/run``. The linearity bench runs at
the three corners and, because the lock's rows ``dnl_mc``, ``inl_mc`` and
``enob`` ask for 40 samples, 40 times more at tt. Each run is three ``.ac``
solves of the extracted array (a 220,000-line netlist) with KLU, about 16 s of
one core. During both runs one more ngspice
process, a transient of the weights (see the design notes), shared the machine.

Two later 8-core runs of ``.ci/run``, on commits d91c919 and 2064f49 on
2026-12-25 with no other simulation running, took 558 s and 517 s, with the frontend
spec check at 409 s and 394 s against 221 s above. The cause of the slower spec
check was not traced, and the 2-core column was not measured again.

The 2-core total is 9.8 minutes against the 55 minutes that CI may take. The
next issue adds the behavioural loop to the same runs and the ``msb_short``
fault, which runs the 40 samples again on its copy, about 4 more minutes on 2
cores at today's rate.
