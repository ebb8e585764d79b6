Run budgets
===========

The plan sets a budget for every run, so that CI stays within its 60 minutes
on two cores while benches are added. We record the CPU time of each part as
it lands.

Sign-off run
------------

``make check`` ends with one whole ``signoff run signoff/jerboa_rx.toml`` and
writes bash's time of it to build/signoff_time.txt. ``.ci/run`` then calls
``make budgets``, which reads the wall seconds of each check from that run's
build/signoff/jerboa_rx/report.json and the CPU time from the time file. It
refuses a report that is not a whole run's, so each layout check runs once per
CI run and the report that CI leaves is the whole run's. The figures below come
from ``.ci/run`` with an empty HOME on a clean clone of commit 48c8378, on the
8-core machine of this project.

.. list-table:: Whole sign-off run, jerboa_mixer at the first sizing
   :header-rows: 1

   * - check
     - wall (s)
   * - DRC, Magic full rules and the kit's KLayout deck
     - 17.9
   * - LVS
     - 3.1
   * - RC extraction
     - 5.0
   * - planted faults (the guard ring)
     - 4.2
   * - specification, lock and the rest
     - 0.5

The whole run took 26.4 s of user CPU, 3.3 s of system CPU and 22.8 s of wall
time, since DRC runs its two decks side by side. That is 0.5 CPU minutes
against the plan's 80 CPU minutes for a whole sign-off run, and the layout
checks are well inside their 12 CPU minutes.

Until commit 34764f1 ``make budgets`` ran DRC, LVS and extraction a second
time with ``--only``, and the figures it recorded at 8465fa5 were 20.5 s of
user CPU for the three.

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

Sizer and path bench
--------------------

The sizer prints its own run time, and the plan allows it 60 s. It took
16.9 s for the default specification in the ``make sizer-report`` run of the
commit that added it, 24.0 s with its LO part on the commit that added the
LO chain, and 16.5 s on the commit that retimed the LO, on one thread of this
machine. This is a benchmark, not a timed
test.

``make path-corners`` runs the schematic path bench at the five corners side by
side, one ngspice thread each. In the same commit's run it took 83 s of wall
time, and each run took 68 to 79 s of ngspice's analysis time for 1433 LO
periods at 64 points a period. One run at tt with the extracted mixer, on the
hand-made design tests/cases/design_sized.json, took 285 s of analysis time.

LO bench
--------

The plan allows the lo bench 30 CPU seconds a run and 15 CPU minutes for 30
mismatch samples. In ``make lo-corners`` on the commit that retimed the LO,
each corner's run took 17.1 to 20.9 s of ngspice's analysis time, and the five
took 25 s of wall time side by side. The 30 samples at tt through
``signoff sim ... --samples 30 -j 8`` took 9.8 CPU minutes of analysis time and
87 s of wall time. On the commit that added the bench, with the first gating,
the figures were 20.7 to 25.8 s a run and 10.4 CPU minutes. The NAND LO's run
at tt took 16.8 s of analysis time alone on the machine, on the commit that
brought it. Its other runs that day shared the machine with up to twenty
processes and took 92 to 98 s a corner, and 1126 s for the 30 samples and the
nominal run of the study, so they say little about the cell.

Bias bench and the front-end preview
------------------------------------

The plan sets no line for the bias bench, which CI does not run. In
``make bias-corners`` on the commit that added the bias cell, each run took 253
to 341 s of ngspice's analysis time for 1050 LO periods, most of it in the LO
cell that clocks the pump. On the commit that added the regulated clamp each
run took 962 to 1217 s, with ten runs side by side on eight cores. The preview
of ``jerboa_rx`` at tt took 498 s of analysis time for 1433 LO periods on the
first commit and 965 s on the second, against the plan's 3 CPU minutes for one
corner of the rx bench, so the rx bench starts near the running state instead
(doc/rx.rst). Part of that rise is the machine, which ran the unchanged path bench 1.6
to 1.8 times slower that day (below); we have not traced the rest.

Benches of the whole front end
------------------------------

Every sign-off run simulates the rx bench at the five corners, the lo bench at
the five corners and the iq bench for 30 samples at tt, all on the schematic,
and the overlap fault runs the lo bench once more at the five corners in a
copy of the project. ``make budgets`` reads ngspice's analysis time of each
run from the whole run's folders and prints it against the plan's line, with
the projection for the extracted netlist at 26 times the schematic's CPU time,
the ratio of the plan's probe. The figures below come from the sign-off run of
``taskset -c 0,1 bash .ci/run`` with an empty HOME on a clean clone of commit
8b33b86.

.. list-table:: Benches of jerboa_rx on the schematic, 2 cores
   :header-rows: 1

   * - bench
     - runs
     - analysis time (CPU s)
     - plan's line
     - at 26 times, extracted
   * - rx
     - 5 corners
     - 118.7 (fs_hot) to 154.8 (tt) a corner
     - 180 s a corner
     - 67 CPU min a corner
   * - lo
     - 5 corners
     - 20.3 (fs_hot) to 25.7 (sf_cold) a corner
     - 30 s a run
     - 11 CPU min a run
   * - iq
     - 30 samples at tt
     - 728.8 in all, 20.9 to 32.4 a sample
     - 900 s for 30 samples
     - 316 CPU min for 30
   * - lo under the overlap fault
     - 5 corners
     - 19.8 to 22.4 a corner
     - within the faults' 10 CPU min
     -

Each bench keeps within its line on the schematic. Extracted, at the probe's
ratio, every one of them would exceed its line by a factor of 21 to 22, so the
extracted rx, lo and iq benches of item 12b need short forms, each compared at
one point with the full measurement as the plan asks. The whole sign-off run
took 1730.2 s of user CPU and 930.5 s of wall time on two cores, against the
plan's 80 CPU minutes, and its spec check took 814 s of wall time.

``.ci/run`` on all eight cores ran the same benches twice. On a clean clone
of ebf0516 each run took 1.6 to 2.6 times its two-core time: the rx bench
244.6 to 274.7 s a corner, the lo bench 51.5 to 60.4 s and the 30 iq samples
1134.2 s, each past its line. On a clean clone of a0ec812, with the benches
unchanged, they took 129.0 to 165.3 s, 23.1 to 27.1 s and 780.6 s, each
within its line. We have not found what slowed the first run. The machine's
speed varies from run to run, as it did on earlier days (below), so one run's
analysis time is a rough figure, and the rx bench keeps under 10% to spare in
the faster runs.

The rx bench's settling before the record is 40 LO periods of its 473, so the
record of one IF period is most of its cost. The lo and iq benches settle for
10 periods and record 20 at 256 points a period. The bias bench, which CI does
not run, took 370 s of analysis time at tt in ``make front-end-check`` on the
same commit, and the path bench driven by the LO's gate waves 542 s.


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
   * - ``.ci/run``, 8 cores, clean clone of 48c8378
     - 3 min 19 s
     - 25 min
   * - ``.ci/run``, 8 cores, clean clone of 413f83e
     - 4 min 34 s
     - 25 min
   * - ``.ci/run``, 8 cores, clean clone of 3f29b54
     - 6 min 53 s
     - 25 min
   * - ``.ci/run``, 8 cores, clean clone of 6864fff
     - 5 min 45 s
     - 25 min
   * - ``taskset -c 0,1 bash .ci/run``, clean clone of b3e8e07
     - 9 min 10 s
     - 55 min
   * - ``.ci/run``, 8 cores, clean clone of cb638a9
     - 8 min 2 s
     - 25 min
   * - ``.ci/run``, 8 cores, clean clone of 0c4e4b1
     - 18 min 20 s
     - 25 min
   * - ``.ci/run``, 8 cores, clean clone of 085d53c
     - 17 min 54 s
     - 25 min
   * - ``taskset -c 0,1 bash .ci/run``, clean clone of 2384c17
     - 15 min 25 s
     - 55 min
   * - ``taskset -c 0,1 bash .ci/run``, clean clone of 8b33b86
     - 31 min 7 s
     - 55 min
   * - ``.ci/run``, 8 cores, clean clone of ebf0516
     - 20 min 5 s
     - 25 min
   * - ``.ci/run``, 8 cores, clean clone of a0ec812
     - 13 min 13 s
     - 25 min

At e538b4f the pytest suite took 69 s on 8 cores and 80 s on two. At 36e7948,
with the equation model's tests and their ngspice benches, it took 86 s on 8
cores, and 103 s at 48c8378 while ``make study-mixer-sweep`` ran beside it. At
413f83e, with the sizer, the TIA netlist and the path post-script, it took
180 s in CI, and the sizer ran in 15.2 s there before the build. At 3f29b54,
with the LO netlist's corner runs and the fault's own check, it took 282 s in
CI. At b3e8e07 on two cores it took 350 s, after 84 s for the device tables,
and the one signoff run took 84 s of wall time. At cb638a9, with the bias
cell's operating points, it took 363 s on 8 cores. At 0c4e4b1 it took 875 s in
CI and 776 s alone, and the one signoff run took 80 s of wall time. On the same
day the unchanged lo bench at ss_cold took 24.6 s and the path bench 151 to 168
s a corner, against 17.1 to 20.9 s and 68 to 79 s in the runs above, so the
machine ran slower that day. The standard-threshold pfets of the TIA's level
shifters cost 9% of the path bench's time at tt: 132.5 s against 121.5 s with
lvt pfets, side by side. At 085d53c, with the NAND LO's start-up runs from
every stored state and from a ramp at the five corners, it took 867 s in CI.
tests/test_devices.py alone took 24 s on 8 cores in the working tree of that
commit, most of it in its second simulations and the repeated mismatch run. At 2384c17 it took 698 s on two cores, about what it takes on
eight, since most tests run one ngspice at a time. At 8b33b86 it took 812 s on
two cores, where the device tables took 79 s of wall time before it, and at
ebf0516 659 s on eight and at a0ec812 451 s.

``make study-mixer-sweep`` is not part of CI. It took 67 s of wall time and
2.8 CPU minutes for its nine sizings on 8 cores. At 48c8378, with the design
files written by ``python -m jerboa.design resize`` and a CI run beside it, it
took 103 s of wall time and 3.7 CPU minutes, and all nine sizings were clean.
