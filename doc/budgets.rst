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

The pytest suite takes about 36 s of this, most of it in the extraction and
the ngspice runs of tests/test_capacitance.py.

``make study-mixer-sweep`` is not part of CI. It took 67 s of wall time and
2.8 CPU minutes for its nine sizings on 8 cores.
