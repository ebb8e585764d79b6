The front end on its benches
============================

``jerboa_rx`` composes ``jerboa_lo``, ``jerboa_mixer``, two ``jerboa_tia`` and
``jerboa_bias`` with the ports of the plan, and names lo0 to lo3 and g0 to g3
as nets of its own. Three benches of the whole front end feed the five binding
rows that name it, so every ``signoff run`` judges S11, gain, power, the LO gap
and the I/Q phase on its schematic until the layouts exist. This note
describes the benches, what they measured at the five corners and under
mismatch, and the one row that the schematic misses. The figures come from
the runs named in each section, and the exploratory runs behind the bench's
choices were scratch runs of copies of its decks outside the repository.

The benches
-----------

.. list-table::
   :header-rows: 1

   * - bench
     - run
     - figures
     - rows
   * - rx (benches/rx.spice)
     - RF tone 1 MHz above the LO, 40 LO periods of settling and one whole IF
       period of 433 LO periods at 64 points a period
     - s11_db, zin_re_ohm, zin_im_ohm, gain_i_db, gain_q_db, gain_db,
       phase_error_deg, power_uw, vboost_v, vb_v and the drift of both levels
     - s11, gain, power
   * - lo (benches/lo.spice)
     - RF terminated, 10 LO periods of settling and 20 recorded at 256 points
       a period
     - gap_ps, duty_pct_0 to 3, lo_phase_error_deg
     - lo_gap
   * - iq (benches/iq.spice)
     - the lo run, one fixed-seed mismatch sample a run, 30 samples at tt
     - phase_error_deg, gap_ps
     - iq_phase, lo_gap_mismatch (stretch)

All three include benches/front_end.spice, which places ``jerboa_rx`` behind
the board's 50 ohm source, Lin with its series loss for Q = 30 at the LO, and
the DC block, clocks it from ideal 866 MHz sources in antiphase with 30 ps
edges, and sets the default code. VBOOST, Vb and the TIA bias come from the
cells. The lo and iq benches probe lo0 to lo3 and g0 to g3 as the top cell
names them, so that a layout fault on those nets can be caught later. The
``jerboa_lo`` bench of doc/lo.rst stays as the bench lo_cell, for the LO's own
power and the candidate study. The rx preview of doc/bias.rst is retired.

The rx post-script takes S11 and Zin from the port's voltage and current at
the tone, and the I and Q gains from the outputs at the 1 MHz IF, as the path
bench does. gain_db is the lower of the two. phase_error_deg is the angle
between the I and Q outputs at the IF less 90 degrees, signed so that a Q
phase lagging at the LO reads positive, as in the iq bench. The iq
post-script takes the I/Q error from the fundamentals of each gate's drive
above the switch's turn-on level, max(0, g_k - V_on) with V_on the sizer's
1.231 V at tt, as the study of doc/lo.rst did.

Starting near the running state
-------------------------------

A run from the operating point alone settles slowly. In the operating point
every gate sits at Vb. When the pulses begin, each gate's mean rises by about
a quarter of its swing and pushes Vb up by 70 mV through Rb, which its
high-impedance divider takes some 150 LO periods to undo, and VBOOST follows
Vb through the clamp. Starting the gates at their low level instead leaves the
switches off in the operating point, and rf, behind the DC block, then floats
to 0.44 V at ss_cold against the baseband's 0.58 V. Its 100 pF pulls the TIA
inputs for microseconds once the switches close.

So the shared part first runs an operating point with the gates at Vb and
then starts the transient with .ic on Vb at its operating point, rf at the
baseband level there, each gate at Vb less 22% of the sizer's gate swing, where a pulse of
22% leaves its mean on Vb, and VBOOST at the clamp's balance point, Vb times
17/9. The pump is unclocked at DC, so VBOOST has no operating point of its
own. From this start every figure of the rx bench lay within 0.12 dB and 0.1
degrees of its value after 200 LO periods of settling at every corner, so the
bench settles for 40, in scratch runs at the five corners that recorded 640
periods. The same start lets the lo and iq benches settle for 10
periods, where against 20 the gap moved by 0.1 ps and the I/Q error by 0.01
degrees at tt. Against a simulator step of one record step, the rx bench's
largest step of two moved S11 by 0.17 dB and the gains by 0.03 dB at tt and
ss_cold.

The rx post-script fails by name when the front end has not settled:

- VBOOST leaves 1.4 to 1.7 V anywhere in the record,
- VBOOST moves by more than 25 mV or Vb by more than 20 mV from the first
  tenth of the record to the last, the drifts at which the figures still lay
  within 0.12 dB of a run settled five times as long,
- lo0 to lo3 do not cross VDD/2 once each way in every LO period, in order,
  at the LO period within 2%. The rx record's coarser steps leave the slow
  edges at sf_cold up to 13 ps apart from period to period, so this check asks
  only that the LO divides.

It also fails when the I and Q gains differ by more than 1 dB, and when the
record or a vector is missing or a line cannot be read.

Counting the power
------------------

The rx bench's power is VDD times the mean supply current plus, for each
clock input, VDD times the current its source delivers (design review,
finding 11). ngspice integrates the net charges of the supply and of each
clock source on its own steps, and the post-script takes the supply's charge
over the record and each clock source's net charge over its high halves, from
the start of each rising edge to the start of the next fall. A clock driver's
supply gives that charge, and nothing while it pulls down.

Averaging the clock current on a grid does not work. Its spikes are as short
as the 30 ps edges, and ngspice's current rings in sign from step to step
while the clock sits high or low. In a scratch run of the lo_cell bench at tt
that also wrote the simulator's own steps, clk_p's delivered current read 13.6
uA sampled at 256 points a period, 15.3 uA at 1024, 17.6 uA clipped at zero on
the simulator's steps, and 12.9 uA as the net charge of its high halves,
which is 14.9 fF of clock input at 866 MHz.
The gate area on clk_p, 0.44 um^2 of nfet and 2.8 um^2 of pfet, makes about
27 fF of oxide, which a gate passes through only in part over a swing, so
14.9 fF is of the right size. A test in tests/test_lo_bench.py
runs a 10 fF load on each clock pin with ngspice and finds C VDD^2 f within 1%.
The lo_cell bench counts its clock inputs the same way. The bias benches
integrate their supply's charge too, and take the pump's drive as the charge
through the pull-ups of the pump phases' last inverters.

Results at five corners
-----------------------

The sign-off run of ``taskset -c 0,1 bash .ci/run`` on a clean clone of
commit 8b33b86 ran the three benches on the schematic, with the same figures
as a ``signoff run signoff/jerboa_rx.toml --only spec,faults`` in the working
tree before it. The rx and lo figures are below.

.. list-table:: rx bench
   :header-rows: 1

   * - corner
     - S11 (dB)
     - Zin (ohm)
     - gain I / Q (dB)
     - I/Q phase at the IF (deg)
     - power (uW)
     - VBOOST (V)
     - Vb (V)
   * - tt
     - -18.48
     - 40.4 - j5.0
     - 25.79 / 25.76
     - 0.04
     - 242.0
     - 1.565
     - 0.857
   * - ss_cold
     - -8.14
     - 21.9 + j2.4
     - 23.11 / 23.07
     - -0.26
     - 168.2
     - 1.661
     - 0.866
   * - ff_hot
     - -17.72
     - 59.4 - j10.8
     - 26.27 / 26.30
     - 0.07
     - 334.2
     - 1.460
     - 0.850
   * - sf_cold
     - -12.66
     - 32.6 - j8.5
     - 23.40 / 23.37
     - -0.21
     - 171.0
     - 1.504
     - 0.846
   * - fs_hot
     - -15.96
     - 38.4 - j8.1
     - 26.63 / 26.66
     - -0.03
     - 320.1
     - 1.463
     - 0.869

.. list-table:: lo bench
   :header-rows: 1

   * - corner
     - gap (ps)
     - duty lo0 to lo3 (%)
     - spacing error (deg)
   * - tt
     - 54.8
     - 22.6, 22.6, 22.6, 22.6
     - -0.10
   * - ss_cold
     - 95.4
     - 20.8, 20.9, 20.8, 20.9
     - 0.07
   * - ff_hot
     - 45.1
     - 23.0, 23.0, 23.0, 23.0
     - -0.03
   * - sf_cold
     - 133.6
     - 19.2, 19.2, 19.2, 19.2
     - 0.02
   * - fs_hot
     - 27.4
     - 23.8, 23.7, 23.7, 23.8
     - 0.25

Gain, power and the LO gap meet their rows at every corner on the schematic.
The power's worst corner is ff_hot at 334.2 uW against the 400 uW row and the
sizer's 363.1 uW. The drifts over the rx record stayed within 9 mV for VBOOST
and 13 mV for Vb (sf_cold). The lo bench of the whole front end gives the gaps
of the lo_cell bench within 2.5 ps.

Mismatch
~~~~~~~~

The iq bench's 30 samples at tt gave an I/Q error from the gates' drive of
-1.81 to +1.97 degrees at 3 sigma about the mean, inside the 3 degree row, and
a least gap of 37.5 ps over the samples for the stretch row. These are the
figures of the iq_phase and lo_gap_mismatch rows in the same sign-off run.

The plan compares this short form once with the phase between the I and Q
outputs of the rx bench, within 0.3 degrees. ``signoff sim ... rx --corner tt
--samples 2`` ran the rx bench without mismatch and for the first two seeds,
the seeds of the iq bench's first two samples.

.. list-table::
   :header-rows: 1

   * - run
     - iq bench, gates' drive (deg)
     - rx bench, outputs at the IF (deg)
     - difference (deg)
   * - no mismatch
     - 0.02
     - 0.04
     - 0.02
   * - sample 1
     - 0.08
     - -0.02
     - -0.10
   * - sample 2
     - 0.93
     - 0.53
     - -0.40

The second sample misses the plan's 0.3 degrees (miss:iq:short_form). The
short form sees only the LO's mismatch, up to the gates, while the outputs
also carry that of the switches, Cbb and the TIAs. We have not shown that the
two decks draw the same mismatch for a seed: the least gap read from the rx
record lies 0.9 ps from the iq bench's for the first seed, within the error
of its coarser grid (2.8 ps without mismatch), but 8.0 ps from it for the
second, 51.5 against 43.5 ps. The rx bench costs about six times
the iq bench's run, so the row stays on the short form.

S11 at ss_cold
--------------

S11 misses its row at ss_cold, at -8.14 dB with Zin of 21.9 + j2.4 ohm.
sf_cold keeps 2.7 dB of margin on the schematic. With the drawn mixer
extracted, S11 fails at sf_cold too and the gain fails at ss_cold, because the
wiring of the switch gates lowers their swing and narrows their pulses. The
path bench, with ideal 25% gate pulses and the TIA at its design current, gave
-16.4 dB at ss_cold (doc/sizer.rst). The L-match turns a larger mixer
resistance into a smaller real part at the port, and two things of the real
cells raise that resistance at ss_cold: the bias cell runs
each TIA half at 8.0 uA where the path bench's diode gives it about 14 uA, and
the LO's pulses are 20.8% wide in the lo bench of the whole front end, 20.7%
in the lo_cell bench. The path bench with each change in turn, run at ss_cold
with ``signoff sim ... path`` on scratch copies of its deck, shows that both
count.

.. list-table:: Path bench at ss_cold
   :header-rows: 1

   * - run
     - S11 (dB)
     - Zin (ohm)
     - gain (dB)
   * - design current, 25% pulses
     - -16.4
     - 44.9 + j13.7
     - 25.3
   * - 8.0 uA a half
     - -15.8
     - 38.9 + j9.5
     - 20.5
   * - 20.7% pulses
     - -14.6
     - 37.2 + j10.0
     - 26.0
   * - both
     - -11.9
     - 30.6 + j6.8
     - 21.5
   * - rx bench
     - -8.14
     - 21.9 + j2.4
     - 23.07

We take the remaining step from 30.6 to 21.9 ohm to come from the real gate
waves, whose edges are slower than the path bench's 5 ps, since the path bench
with the LO's own waves matches the rx bench at tt (below). We have not run it
at ss_cold. The sizer chooses Lin and
Cin for the path bench's conditions, so the fix belongs to the sizer and the
bias cell: an L-match for the TIA current that the bias cell gives at each
corner and for the LO's pulse width. Until then the row stays open as
jerboa_rx:spec:s11/schematic.

The overlap fault
-----------------

The [[fault]] entry gating_nfet_min applies tests/faults/gating_nfet_min.patch
to a copy of the project, which writes the driver nfet of phase 0 at 0.42 um,
rebuilds the netlists and runs the lo_gap row alone. In the same sign-off run
the gap went to -150.9 ps at tt, -188.1 ps at ss_cold, -124.0 ps at ff_hot and
-307.7 ps at fs_hot, and stayed at 48.3 ps at sf_cold, so signoff counts the
fault as caught. There lo0's duty reached 35.5% at ss_cold and 40.2% at
fs_hot. The lo post-script used to refuse any pulse wider than 35%, which
signoff counts as no value rather than a fail, and in a first sign-off run of
the working tree the fault went uncaught for that reason. A pulse wider than
the range now stands where the gaps show an overlap, and the post-script still
refuses it when every gap is open.

Cross-checks
------------

``make front-end-check`` runs the rx bench at tt beside the cells' own
benches and writes their figures to tests/cases/front_end_check.txt, which
tests/test_front_end_check.py compares. The rx bench's power, 242.0 uW, stands
against the sum of the cells' benches at tt on the same design:

.. list-table::
   :header-rows: 1

   * - part
     - bench
     - power (uW)
   * - LO with its clock inputs
     - lo_cell
     - 153.4
   * - bias cell with the pump's drive
     - bias
     - 21.1
   * - four TIA halves at the bias bench's 17.52 uA
     - bias
     - 70.1
   * - sum
     -
     - 244.5

The sum lies 1.1% above the rx bench, against the test's 5%. The two count the
pump's last stages twice, once in the LO's supply and once in the pump's
drive.

S11 and gain are compared with the path bench, whose switch gates here follow
the waves that the LO made in the lo bench at tt: one LO period of each of g0
to g3, averaged over the last ten periods of the record, repeated as a
piecewise-linear source (benches/path_gates.spice). Its TIA current and VBOOST
come from the bias bench. The path bench with its own ideal pulses at the
sizer's levels gave -22.6 dB and 24.6 dB at tt, 4.1 dB and 1.2 dB from the rx
bench, and a scratch run with the pulses narrowed to the LO's 22.6% and the TIA
at 17.5 uA gave -33.9 dB and 25.2 dB. S11 near a match turns a few ohms into many
decibels, and the real gate waves, not the path's measurement, make the
difference. With the gate waves the two agree:

.. list-table:: At tt, from tests/cases/front_end_check.txt
   :header-rows: 1

   * - figure
     - rx bench
     - path bench with the LO's gate waves
     - difference
   * - S11 (dB)
     - -18.48
     - -18.49
     - 0.02
   * - Zin (ohm)
     - 40.4 - j5.0
     - 40.5 - j5.1
     -
   * - gain, the lower of I and Q (dB)
     - 25.76
     - 25.83
     - -0.07

tests/test_front_end_check.py holds the power within 5% and S11 and the gain
within 1 dB. The path run took 542 s of analysis time, ten times the path
bench's own 55 s in the same ``make front-end-check``, because every corner of
the repeated waves is a breakpoint, so it
runs in ``make front-end-check`` and not in CI.

What is missing
---------------

The extracted netlists of these benches wait for the layouts, and their CPU
cost there is projected in doc/budgets.rst. S11 misses at ss_cold until the
sizer matches the board to the cells' TIA current and pulse width. With the
drawn mixer extracted and the other cells on the schematic, S11 fails at
sf_cold and ss_cold and the gain at ss_cold, and at ss, -40 C and 0.95 V the
whole front end fails both by a wide margin. The bias
bench with the NAND LO has not run at fs_hot or from the all-off start, and
the rx bench runs only at the default code.
