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
``.ci/run`` with an empty HOME on a clean clone of commit aa1762c, on the
8-core machine of this project.

.. list-table:: jerboa_mixer, first sizing
   :header-rows: 1

   * - check
     - user CPU (s)
     - system CPU (s)
     - wall (s)
   * - DRC, Magic full rules and the kit's KLayout deck
     - 15.1
     - 1.1
     - 13.7
   * - LVS
     - 2.7
     - 0.2
     - 2.3
   * - RC extraction
     - 3.7
     - 0.4
     - 3.4
   * - total
     - 21.5
     - 1.7
     - 19.4

The three checks take 0.4 CPU minutes against the plan's 12 CPU minutes for
the layout checks of every cell.

Whole runs
----------

.. list-table::
   :header-rows: 1

   * - run
     - wall
     - budget
   * - ``.ci/run``, 8 cores, clean clone of aa1762c
     - 1 min 17 s
     - 25 min
   * - ``taskset -c 0,1 bash .ci/run``, clean clone of aa1762c
     - 1 min 18 s
     - 55 min

The pytest suite takes about 31 s of this, most of it in the extraction and
the ngspice runs of tests/test_capacitance.py.
