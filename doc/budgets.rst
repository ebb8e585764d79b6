Run budgets
===========

The plan sets a budget for every run, so that CI stays within its 60 minutes
on two cores while benches are added. We record the CPU time of each part as
it lands.

Layout checks
-------------

``make budgets`` times one ``signoff run signoff/jerboa_rx.toml --only``
each for DRC, LVS and extraction, and ``.ci/run`` calls it after
``make check``, so every CI log holds the figures. The figures below come from
``.ci/run`` with an empty HOME on a clean clone of commit 8465fa5, on the
8-core machine of this project.

.. list-table:: jerboa_mixer, first sizing
   :header-rows: 1

   * - check
     - user CPU (s)
     - system CPU (s)
     - wall (s)
   * - DRC, Magic full rules and the kit's KLayout deck
     - 14.2
     - 1.1
     - 13.1
   * - LVS
     - 2.7
     - 0.3
     - 2.3
   * - RC extraction
     - 3.6
     - 0.4
     - 3.4
   * - total
     - 20.5
     - 1.8
     - 18.8

The three checks take 0.4 CPU minutes against the plan's 12 CPU minutes for
the layout checks of every cell.

Device tables
-------------

``make tables`` prints the wall time of the build and the CPU time of its
ngspice runs, and ``make check`` builds the tables before the tests. The plan
allows 3 minutes for the five corners. The figures below come from the
``.ci/run`` logs of clean clones of commit e538b4f.

.. list-table:: Device tables, five corners and the mismatch runs
   :header-rows: 1

   * - run
     - wall (s)
     - ngspice CPU (s)
   * - ``.ci/run``, 8 cores
     - 41.4
     - 172.0
   * - ``taskset -c 0,1 bash .ci/run``
     - 105.1
     - 177.4

The build is 31 ngspice runs, three for each corner and sixteen for the
mismatch table, shared among the cores.

Whole runs
----------

.. list-table::
   :header-rows: 1

   * - run
     - wall
     - budget
   * - ``.ci/run``, 8 cores, clean clone of 8465fa5
     - 1 min 20 s
     - 25 min
   * - ``taskset -c 0,1 bash .ci/run``, clean clone of 8465fa5
     - 1 min 30 s
     - 55 min
   * - ``.ci/run``, 8 cores, clean clone of e538b4f
     - 2 min 52 s
     - 25 min
   * - ``taskset -c 0,1 bash .ci/run``, clean clone of e538b4f
     - 4 min 2 s
     - 55 min
   * - ``.ci/run``, 8 cores, clean clone of 36e7948
     - 2 min 56 s
     - 25 min

At e538b4f the pytest suite took 69 s on 8 cores and 80 s on two. At 36e7948,
with the equation model's tests and their ngspice benches, it took 86 s on 8
cores.
tests/test_devices.py alone took 24 s on 8 cores in the working tree of that
commit, most of it in its second simulations and the repeated mismatch run.

``make study-mixer-sweep`` is not part of CI. It took 67 s of wall time and
2.8 CPU minutes for its nine sizings on 8 cores.
