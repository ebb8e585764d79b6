LO generation
=============

``jerboa_lo`` turns the 866 MHz differential clock into the four 25% pulses
that drive the mixer's switch gates. This note describes the cell, how the
sizer treats it, and what the lo bench measured at the five corners. The cell
exists as a schematic netlist; its layout is not drawn yet.

The cell
--------

.. list-table::
   :header-rows: 1

   * - stage
     - contents
   * - clock input
     - an inverter pair on each of clk_p and clk_n, with two small inverters
       cross-coupling the buffered clocks
   * - divide-by-two
     - two differential C2MOS latches in a master-slave loop. Each node d_k
       takes the inverse of d_(k+1) while its clock is high and holds the
       inverse of d_(k+2) otherwise, so d0 to d3 are four 50% phases 90
       degrees apart with no extra inverter between a phase and its
       complement. The keepers are clocked and 0.42 um wide
   * - divider buffers
     - an inverter pair per phase, the second stage buffer_taper times the
       first, so the NOR inputs do not load the latches
   * - gating
     - lo_k = NOR(d_(k+2), d_(k+1)). The series pfets start each pulse, and
       the nfet XGATE_k on d_(k+1) ends it
   * - drivers
     - an even number of inverters per phase, tapered by driver_taper
   * - gate coupling
     - Cc (cap_mim_m3_1) from lo_k to g_k and Rb (res_xhigh_po) from g_k to vb
   * - pump phases
     - inverter pairs from d0 and d2 give pump_p and pump_n, with matching
       dummies on d1 and d3

.. list-table:: Ports
   :header-rows: 1

   * - port
     - description
   * - clk_p, clk_n
     - 2xLO clock, 0 to VDD, in antiphase
   * - vb
     - bias of the switch gates, from the bias cell
   * - g0 to g3
     - switch gates, through Cc
   * - lo0 to lo3
     - driver outputs
   * - pump_p, pump_n
     - 50% phases for the VBOOST pump
   * - vdd, vss
     - supply and ground

Sizing
------

The stage sizes come from specs/jerboa_rx.toml, where they stand as the
sizes that divided at every corner with a positive gap in the schematic trials
of tests/test_lo_netlist.py. The sizer adds what depends on the switches.
Cc is set so that Cc / (Cc + Cg) couples 85% of the driver's swing onto the
gate, with Cg the switch's gate capacitance over its swing. Rb gives
Rb (Cc + Cg) of 10 LO periods. Vb puts the gate's high level 0.95 V over the
baseband level at tt, since a 25% pulse spends a quarter of its period high
about its mean.

The sizer also estimates the LO's power at every corner as C V^2 f of every
node, with the clock inputs counted as the charge their sources deliver, and
the path delay sigma of one phase from the mismatch table. The estimate leaves
out short-circuit current. The sizer does not yet size the stages for the
5 ps path delay sigma of design review finding 4, and its power closure still
holds the 110 uW reserve of the plan for the LO. Both are open on the pending
list.

The lo bench
------------

benches/lo.spice drives ``jerboa_lo`` from ideal 866 MHz clocks with 30 ps
edges, on a supply of its own, with g0 to g3 loaded by the real
``jerboa_mixer`` and its rf and baseband nodes held at the baseband level. vb
comes from an ideal source at the sizer's level. The divider starts from one of
its own states, as a reset would leave it: from the symmetric operating point
it sat at its metastable point and never started at ss_cold, ff_hot and
fs_hot. The run settles for 60 LO periods and records 20, at 256 points a
period.

Its post-script prints the least gap between phase k falling through VDD/2
and phase k+1 rising through it, over the four pairs and every period, the
duty of each phase, the I/Q phase error of the lo nets' fundamentals, and the
power as VDD times the cell's supply current plus VDD times the current each
clock source delivers. It prints no gap unless every phase crosses once each
way per period at 433 MHz within 0.5%, with a duty of 15 to 35%, and the
phases rise in order, so a stopped, mis-dividing or runt LO is never a pass.

Results at five corners
~~~~~~~~~~~~~~~~~~~~~~~

``make lo-corners`` ran the bench on the sizer's design of this commit, at
the schematic level, through ``signoff sim ... --schematic``.

.. list-table::
   :header-rows: 1

   * - corner
     - gap (ps)
     - duty lo0 to lo3 (%)
     - phase error (deg)
     - power, bench (uW)
     - power, sizer's estimate (uW)
   * - tt
     - 80.1
     - 21.6, 21.5, 21.6, 21.5
     - -0.04
     - 266.8
     - 256.4
   * - ss_cold
     - 125.8
     - 19.6, 19.4, 19.6, 19.4
     - -0.18
     - 211.0
     - 222.5
   * - ff_hot
     - 36.1
     - 23.5, 23.4, 23.5, 23.4
     - 0.02
     - 332.6
     - 288.8
   * - sf_cold
     - 180.2
     - 17.2, 17.1, 17.2, 17.1
     - -0.13
     - 208.4
     - 218.3
   * - fs_hot
     - 88.6
     - 21.2, 21.1, 21.2, 21.1
     - 0.04
     - 330.1
     - 294.5

Every corner divides with a positive gap. The LO alone draws 333 uW at
ff_hot, so with the TIA and the bias reserve the front end would need about
495 uW there against the 400 uW row. The plan's budget of 170 uW for the LO is
not met by these sizes. The sizer's estimate is 4% under the bench at tt and
13% under it at the hot corners, where short-circuit current grows.

The overlap fault
~~~~~~~~~~~~~~~~~

tests/faults/gating_nfet_min.patch writes XGATE_0 at 0.42 um.
tests/test_lo_fault.py applies it to a copy, writes the netlist and runs the
bench's circuit at tt, where the gap of lo0 into lo1 turns negative. In the
trials of the netlist, cutting all four gating nfets gave -163 ps at tt and
-372 ps at fs_hot but left +48 ps at sf_cold. The lo_gap row names jerboa_rx,
so signoff judges it only on a bench of the whole front end, and the
[[fault]] entry waits for jerboa_rx.

Mismatch
~~~~~~~~

``signoff sim signoff/jerboa_rx.toml lo --schematic --corner tt --samples 30``
ran the same bench for 30 fixed-seed samples of the kit's mismatch models at
tt. For each sample we took the I/Q phase error from the fundamentals of
lo0 - lo2 and lo1 - lo3 in its record, and likewise from the gate voltages
g0 - g2 and g1 - g3. The post-script's own figure is the largest error in the
spacing of adjacent phases, which is larger than the I/Q error.

.. list-table:: 30 samples at tt
   :header-rows: 1

   * - figure
     - mean
     - sigma
     - mean - 3 sigma
     - mean + 3 sigma
   * - I/Q phase error of the lo nets (deg)
     - -0.39
     - 1.99
     - -6.36
     - 5.58
   * - I/Q phase error of the gates (deg)
     - -0.39
     - 1.99
     - -6.36
     - 5.58
   * - largest adjacent spacing error (deg)
     - 0.07
     - 3.98
     - -11.86
     - 12.00
   * - least gap (ps)
     - 53.2
     - 19.1
     - -4.0
     - 110.4
   * - power (uW)
     - 266.8
     - 0.3
     -
     -

The sizer's model puts the delay sigma of one path's edge at 13.4 ps, which
would give an I/Q sigma near 1.5 degrees; the samples show 2.0 degrees. Either
way the stage sizes miss the iq_phase row of plus and minus 3 degrees by about
a factor of two in sigma. Since sigma falls as the square root of the area, the
stages would need about four times their area, and the LO's power would grow
with it from a figure that already misses the budget. Every sample divided
with a positive gap, the least being 22.6 ps.

The gate figures are the fundamentals of the gate voltages, not of the drive
above each switch's turn-on level that the iq row asks for, and signoff does
not judge the iq row from this bench, whose cells are jerboa_lo and
jerboa_mixer rather than jerboa_rx.

Study of the stage sizes
~~~~~~~~~~~~~~~~~~~~~~~~

``make study-lo-sizes`` takes each candidate of tests/cases/lo_sizes.txt
through ``make size views lo-corners`` in a copy of the project, and through
the 30 mismatch samples where the candidate passes every corner and is marked
for them. The figures below come from the same procedure run by hand in a
scratch copy of commit 8a53b43, before the procedure was committed. Its candidate
c3 was run again with the committed script and gave the same figures.

.. list-table:: Candidates that pass every corner
   :header-rows: 1

   * - candidate
     - least gap (ps)
     - duty (%)
     - power at tt / ff_hot (uW)
     - I/Q mean / sigma (deg)
     - least gap over the samples (ps)
   * - present sizes
     - 36.1
     - 17.1 to 23.5
     - 266.8 / 332.6
     - -0.39 / 1.99
     - 22.6
   * - c4, smaller stages
     - 3.0
     - 18.4 to 24.9
     - 200.7 / 248.6
     - -0.59 / 2.41
     - -10.7
   * - c9, smaller stages
     - 5.0
     - 15.1 to 24.9
     - 173.5 / 214.5
     - -0.50 / 2.38
     - 4.5
   * - c13, c9 times 1.3
     - 15.5
     - 15.9 to 24.4
     - 209.9 / 259.1
     - -0.37 / 2.03
     - 1.1
   * - c15, c9 times 1.8
     - 15.3
     - 17.8 to 24.4
     - 267.9 / 331.1
     - -0.27 / 1.71
     - -2.3
   * - c10, present sizes times 2
     - 32.6
     - 20.8 to 23.6
     - 471.2 / 585.8
     - -0.19 / 1.28
     - 6.7
   * - c19, present sizes times 4
     - 52.6
     - 21.0 to 22.7
     - 873.1 / 1089.5
     - -0.13 / 0.89
     - 28.1

Eleven candidates failed a corner. Two with larger buffers or latch nfets
overlapped or did not divide, and nine between 196 and 220 uW at ff_hot
mis-divided at ss_cold, fell under 15% duty at the cold corners or overlapped
at ff_hot. c3, with larger drivers, passed every corner with a 6.6 ps gap at
ff_hot and was not run under mismatch. tests/cases/lo_sizes.txt lists them
all. Over the passing candidates the I/Q sigma times the square root of the
ff_hot power less 72 uW (the gates through Cc and Rb) stays near
28 degrees sqrt(uW), within 3% for c9, c13, c15, c10 and c19. Meeting the
iq_phase row needs a sigma near 0.9 degrees, which c19 reaches at 1.09 mW,
while the LO's share of the 400 uW row is about 200 uW, where the best to
expect is about 2.5 degrees. The gap also narrows the choice: it must stay
positive at ff_hot and under about 230 ps at the cold corners for a 15% duty,
and its spread over the corners grows from 34 ps at four times the present
area to about 260 ps below 200 uW.

So this topology at 1.0 V cannot meet both the power row and the iq_phase row.
The two rows stay on the pending list with the best figures found, and the
plan's LO generation needs a review before the LO sizer can close them.
