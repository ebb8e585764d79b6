LO generation
=============

``jerboa_lo`` turns the 866 MHz differential clock into the four 25% pulses
that drive the mixer's switch gates. One inverter on each clock pin makes the
gating clocks. A divide-by-two of two C2MOS latches in one loop, clocked
straight from the pins, and two follower latches give the data of the four
phases. Each pulse is the NAND of its gating clock and its data, turned over by
one driver into Cc, so both edges of every pulse come from one clock pin
through three stages. This note describes the cell, the study of candidates
that chose it, how the sizer treats it, and what the lo_cell bench measured at the
five corners and under mismatch. The cell exists as a schematic netlist; its
layout is not drawn yet.

The cell
--------

.. list-table::
   :header-rows: 1

   * - stage
     - contents
   * - gating clocks
     - one inverter per pin, clock_i = NOT clk_n, high while clk_p is high,
       and clock_q = NOT clk_p
   * - divider
     - two C2MOS latches in a loop, a = NOT b while clk_p is high and
       b = NOT data1 while clk_n is high, with data1 = NOT a. Their clocked
       devices take the pins themselves
   * - followers
     - two C2MOS latches outside the loop, c = NOT a while clk_n is high and
       e = NOT c while clk_p is high, for the complements
   * - data
     - one inverter per phase: data0 = NOT c, data1 = NOT a, data2 = NOT b and
       data3 = NOT e, so that data_k is high in the half period of lo_k. data1
       closes the loop and has a strong pull-up; data0 and data2 also drive
       the pump and have a weak one
   * - gating
     - nand_k = NAND(clock_i, data_k) for k = 0 and 2, and NAND(clock_q,
       data_k) for k = 1 and 3, with the clock nfet at the output and the data
       nfet at the bottom of the stack
   * - drivers
     - one inverter per phase, nand_k to lo_k
   * - gate coupling
     - Cc (cap_mim_m3_1) from lo_k to g_k and Rb (res_xhigh_po) from g_k to vb
   * - pump phases
     - pump_p = NOT b and pump_n = b, each through a small inverter from data2
       or data0 and an output inverter

.. list-table:: Ports
   :header-rows: 1

   * - port
     - description
   * - clk_p, clk_n
     - 2xLO clock, 0 to VDD, in antiphase. Every figure holds for 50% duty,
       no skew and equal 30 ps edges. Duty error, skew and unequal edges
       together must leave the I/Q error within about 1 degree, which 2% of
       duty, 5 ps of skew or 20 ps of edge difference each use up alone
       (Clock input)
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

How the gating works
--------------------

Pulse lo0 is high while clock_i is high and data0 is high. data0 follows c,
which the follower changes only while clk_n is high, that is while clock_i is
low and the NAND's clock pfet holds nand0 high. The data therefore have a
whole half period to settle, and the pulse starts when clock_i rises and ends
when it falls. The same holds for every phase with its own clock. The I pulses
lo0 and lo2 are timed by clk_n and the Q pulses lo1 and lo3 by clk_p, each
through its clock inverter, its NAND and its driver.

The latches take the pins as clocks rather than the gating clocks, so the data
start one clock inverter's delay before the gating clock and keep hundreds of
picoseconds of setup at every corner. The hold is as large, because a latch
changes its data only a latch delay after the same pin edge that ends the
pulse.

The start of a pulse runs through the clock inverter's pfet, the NAND's nfet
stack and the driver's pfet. Its end runs through the clock inverter's nfet,
the NAND's clock pfet and the driver's nfet. The start is the slower of the two
at every corner, so the pulse of phase k ends before that of phase k + 1 starts
from the same pin transition. The gap widens where the lvt pfets are slow, at
ss_cold and sf_cold, and narrows at fs_hot and ff_hot, where their threshold is
below 0.11 V (doc/devices.rst).

Start-up
~~~~~~~~

The divider has a single loop of three inversions, a, data1 and b, and it
toggles from any level the two loop latches hold. The followers read the loop
and nothing in the loop reads them, so they take their levels within one
clock period. The cell has no second mode and needs no reset.
tests/test_lo_netlist.py starts the cell at every corner from all sixteen
levels of a, b, c and e, and from a supply that rises from 0 V over five LO
periods with no initial state. In every run, over the four periods after ten
periods of settling, each phase pulses once a period and rises within 30
degrees of a quarter period after the one before. A wrong mode would put two
phases together or half a period apart. The gates have not settled by then,
since Rb (Cc + Cg) is ten periods, so the quarter-period spacing itself is
held by the lo_cell bench. The LO benches force no state on the divider.

Clock input
~~~~~~~~~~~

Each pulse takes both edges from one pin, so a duty error of a clock that
stays the complement of the other widens the pulses of one pair and narrows
those of the other without moving their 50% centres, yet the fundamentals
still move. A skew between clk_p and clk_n moves the I pulses against the Q
pulses directly. The study below gives both figures, and the design review
the effect of unequal edges (doc/design_review.rst, findings 25 and 26).

The study of candidates
-----------------------

The retimed NOR LO of the previous plan drew 351 uW at tt and 434 uW at ff_hot
on the lo_cell bench, past the LO's share of 200 uW at ff_hot (design review,
finding 19). About five sixths of that power charged clock buffers, latch
clocks and NOR pfets at 866 MHz rather than the switch gates. At 1.0 V an
inverter with a fan-out of four takes 120 to 330 ps, from a probe at the five
corners, against a half clock period of 577 ps, so the path from a pin to a
switch gate must be short and each data path must settle within one half
period.

``make study-lo-candidates`` takes each netlist of
benches/study/lo_candidates through one procedure in a copy of the project:
the lo_cell bench by ``signoff sim`` at the five corners, setup and hold at the five
corners from a copy of each corner's deck, 30 fixed-seed mismatch samples at tt
where every corner passes, start-up from a supply ramp at the five corners, and
the I/Q error at tt with a clock duty of 48% and 52% (clk_n the complement of
clk_p) and with clk_n 5 ps late and early. The candidates are the retimed NOR
LO, the NAND LO with follower latches that we chose, the same NAND gating with
inverter chains instead of followers for the complements, and transmission
gates that pass a buffered clock straight onto the lo nets.

.. list-table:: The candidates through one procedure
   :header-rows: 1

   * - candidate
     - power tt / ff_hot (uW)
     - least gap over 5 corners (ps)
     - least setup / hold (ps)
     - I/Q mean / sigma over 30 samples (deg)
     - least gap over the samples (ps)
     - start-up from a ramp (corners passing)
     - I/Q at 48% / 52% duty (deg)
     - I/Q at +5 / -5 ps skew (deg)
   * - retimed_nor
     - 351.2 / 433.7
     - 18.5 at ff_hot
     - 52.0 at fs_hot / 304.6 at ff_hot
     - 0.01 / 0.77
     - 13.7
     - 0 of 5
     - 0.71 / -0.74
     - -0.52 / 0.50
   * - nand_follower
     - 145.1 / 172.8
     - 29.1 at fs_hot
     - 45.7 at ss_cold / 267.6 at ff_hot
     - 0.06 / 0.63
     - 39.0
     - 5 of 5
     - 0.75 / -0.79
     - -0.83 / 0.81
   * - nand_chain
     - 135.2 / 160.1
     - -29.2 at fs_hot
     - -66.8 at ss_cold / 218.5 at ff_hot
     - not run (fails a corner)
     - not run (fails a corner)
     - 5 of 5
     - 0.61 / -1.54
     - -1.17 / 0.35
   * - transmission_gate
     - 109.4 / 134.9
     - no gap at ss_cold, sf_cold
     - fails at ss_cold / fails at ss_cold
     - not run (fails a corner)
     - not run (fails a corner)
     - 3 of 5
     - 2.92 / -1.33
     - -0.06 / 1.64
   * - nand_follower_kept
     - 154.2 / 181.9
     - 27.8 at fs_hot
     - 236.8 at ss_cold / 174.5 at ff_hot
     - 0.10 / 0.63
     - 37.5
     - 5 of 5
     - 0.79 / -0.76
     - -0.79 / 0.84

The first four rows come from one run of ``make study-lo-candidates`` on the
working tree of the commit that brought the NAND LO. In that run nand_follower
is an earlier sizing of the NAND LO, with latches of 0.8/1.6 um, followers of
0.6/1.2 um, data inverters of one size and the pump's first stage at 1.0/2.0 um,
taken from the exploration before the design review. nand_follower_kept is the
sizer's netlist after the review, run through the same script with a listing of
that line alone, and its figures are those of the sections below.

The retimed NOR LO runs from the state that its bench forced on its divider,
and from a ramp it fails at every corner in its wrong mode. The NAND gating
with inverter chains for the complements is cheaper, but its data arrive after
the clock at ss_cold, and its pulses overlap at tt, ff_hot and fs_hot. Transmission gates that pass the clock onto the lo
nets are the cheapest, but their latch nodes drive the gates' controls
directly and settle too late at the cold corners. Only the NAND LO with
follower latches passes every part of the procedure, at about 40% of the
retimed NOR LO's power and with a lower I/Q sigma, because each edge passes
three stages where it passed five. The sizes after the review cost 9 uW at tt
and ff_hot over the earlier sizing.

A duty error of the differential clock moves the I/Q error of the NAND LO by
about 0.78 degrees for 2%, as much as that of the retimed NOR LO. We take the
cause to be that the pulses rise more slowly than they fall, so that a wider
pulse's fundamental no longer sits at its 50% centre; we did not test it. A skew of 5 ps moves it by 0.8 degrees. Against the iq_phase
row, which leaves about 1 degree beside the mismatch, the clock should hold its
duty within 2% and its skew within 5 ps at the pins.

The power row was attempted three times. The first gating (commit 3f29b54)
drew 267 uW at tt and 333 uW at ff_hot but missed the iq_phase row, with
1.99 degrees of sigma. The retimed NOR LO met iq_phase and drew 434 uW at
ff_hot. The NAND LO meets both, with the figures below.

Sizing
------

The stage sizes come from specs/jerboa_rx.toml, where they stand as the sizes
of the study. The sizer adds what depends on the switches. Cc is set so that
Cc / (Cc + Cg) couples 85% of the driver's swing onto the gate, with Cg the
switch's gate capacitance over its swing. Rb gives Rb (Cc + Cg) of 10 LO
periods. Vb puts the gate's high level 0.95 V over the baseband level at tt,
since a 25% pulse spends a quarter of its period high about its mean.

The clock inverters, the NANDs and the drivers are the timing stages. The
sizer predicts each stage's delay sigma per edge from the mismatch tables and
takes the I/Q delay sigma as the square root of half the clock inverter's
variance plus a quarter of the NAND's and driver's, summed over both edges. It
scales the timing stages together until that sigma is at most delay_sigma of
the specification, 4.4 ps, and fails if four rounds of scaling do not get
there. For the specification's sizes it predicts 4.29 ps, or 0.67 degrees at 433 MHz,, so it keeps them
unscaled.

The sizer estimates the LO's power at every corner as C V^2 f of every node,
with the clock pins counted as the charge their sources deliver and 20 fF of
wiring on each lo net. Its power closure uses this estimate in place of the
plan's LO reserve (doc/sizer.rst).

The lo_cell bench
-----------------

benches/lo_cell.spice drives ``jerboa_lo`` from ideal 866 MHz clocks with 30 ps
edges, on a supply of its own, with g0 to g3 loaded by the real
``jerboa_mixer`` and its rf and baseband nodes held at the baseband level. vb
comes from an ideal source at the sizer's level. No initial state is forced on
the divider. The run settles for 60 LO periods and records 20, at 256 points a
period.

Its post-script prints the least gap between phase k falling through VDD/2
and phase k+1 rising through it, over the four pairs and every period, the
duty of each phase, the largest error in the spacing of adjacent phases from
the lo nets' fundamentals, and the power as VDD times the cell's mean supply
current plus, for each clock input, VDD times the mean current of the net
charge its source delivers over its high halves (doc/rx.rst). It prints no gap unless every phase
crosses once each way per period at 433 MHz within 0.5%, and the phases rise in
order. A duty under 15% voids the record, so a stopped, mis-dividing or runt
LO is never a pass, and a duty over 35% does too unless a gap shows the
overlap that it makes. The lo bench of the whole front end, which signoff
judges, has the same post-script without the power (doc/rx.rst).

Results at five corners
~~~~~~~~~~~~~~~~~~~~~~~

``make lo-corners`` ran the bench on the sizer's design through ``signoff sim
... --schematic``, on the commit that brought the NAND LO and again, for the
power with the clock inputs counted by their charge, on the commit that added
the benches of the whole front end. The gaps and duties of the two runs agree
to 0.1 ps and 0.01%; the table gives the second. The setup and
hold columns come from test_report in tests/test_lo_netlist.py on the same
sizes, whose bench records 1024 points a period after 10 periods of settling.
The estimate column is the sizer's without the wiring, which the bench does
not have.

.. list-table::
   :header-rows: 1

   * - corner
     - gap (ps)
     - duty lo0 to lo3 (%)
     - spacing error (deg)
     - least setup / hold (ps)
     - power, bench (uW)
     - power, sizer's estimate (uW)
   * - tt
     - 55.0
     - 22.6, 22.6, 22.6, 22.6
     - -0.09
     - 323.3 / 204.8
     - 153.4
     - 147.9
   * - ss_cold
     - 97.8
     - 20.7, 20.8, 20.7, 20.8
     - 0.07
     - 237.1 / 264.9
     - 125.5
     - 128.4
   * - ff_hot
     - 44.6
     - 23.0, 23.0, 23.1, 23.1
     - -0.02
     - 403.6 / 174.6
     - 180.6
     - 166.4
   * - sf_cold
     - 134.5
     - 19.2, 19.2, 19.2, 19.2
     - 0.01
     - 413.8 / 241.7
     - 123.1
     - 126.8
   * - fs_hot
     - 27.8
     - 23.7, 23.7, 23.7, 23.8
     - 0.24
     - 294.3 / 235.9
     - 180.6
     - 169.0

Every corner divides with a gap of at least 27.8 ps, against our target of
15 ps, and sets up its data with at least 237.1 ps to spare. The cell draws
153.4 uW at tt and 180.6 uW at ff_hot, within the LO's share of 200 uW. The
earlier count of the clock inputs, a mean of the delivered current sampled at
256 points a period, gave figures within 1% of these by a chance of the grid.
The sizer's estimate is 2 to 3% over the bench at the cold corners and 4 to 8%
under it at tt and the hot corners, where short-circuit current grows.
test_sizer_estimate_within_ten_percent_of_the_bench in
tests/test_lo_netlist.py holds it within 10% at every corner. With the 20 fF
of wiring on each lo net that the sizer adds for the layout, its estimate is
201.1 uW at ff_hot, and the whole front end 363.1 uW there against the sizer's
margin of 380 uW (doc/sizer.rst).

The overlap fault
~~~~~~~~~~~~~~~~~

In this cell the device that ends a pulse on the lo net is the driver's nfet,
so tests/faults/gating_nfet_min.patch writes XNDRIVER0 at 0.42 um.
tests/test_lo_fault.py applies it to a copy, writes the netlist and runs the
bench's circuit at tt, where the gap of lo0 into lo1 turns negative. On a scratch run of the bench's deck, with the
pump's first stage still at 1.0/2.0 um, the patched cell overlapped by 146.2
ps at tt.
Cutting the NAND's clock pfet instead stretches lo0 to a duty of 41%, where the
lo bench of that day printed no gap at all, so we kept the driver's nfet. The lo_gap row
names jerboa_rx, so the [[fault]] entry gating_nfet_min runs it on the lo bench
of the whole front end, where signoff catches it (doc/rx.rst).

Mismatch
~~~~~~~~

The study's run for nand_follower_kept, ``signoff sim signoff/jerboa_rx.toml
lo_cell --schematic --corner tt --samples 30 -j 4`` in its copy of the project
(the bench was named lo then), ran
the cell's bench for 30 fixed-seed samples of the kit's mismatch models at tt, and ``python -m jerboa.benches mismatch FOLDER --design
build/design/jerboa_rx.json`` summed them up. For each sample it takes the I/Q
phase error from the fundamentals of each switch's gate drive above its
turn-on level, that is of max(0, g_k - V_on), in g0 - g2 against g1 - g3. V_on
is the sizer's turn-on level, the baseband level plus the switch's threshold
there from the device tables, 1.231 V at tt. It also gives the error of the
lo nets' fundamentals for comparison.

.. list-table:: 30 samples at tt
   :header-rows: 1

   * - figure
     - mean
     - sigma
     - mean - 3 sigma
     - mean + 3 sigma
   * - I/Q phase error of the gate drive above turn-on (deg)
     - 0.10
     - 0.63
     - -1.80
     - 1.99
   * - I/Q phase error of the lo nets (deg)
     - 0.08
     - 0.64
     - -1.83
     - 1.98
   * - least gap over the samples (ps)
     - 37.5
     -
     -
     -

The I/Q error holds our target of plus and minus 2.7 degrees, and the iq_phase
row's 3 degrees, with about 1 degree to spare. With 30 samples a sigma is known
to about 13%. The sizer's model predicts 0.67 degrees of sigma for these sizes
and the samples show 0.63. Every sample divided with a gap of at least 37.5 ps.
signoff judges the iq row on the iq bench of the whole front end, whose 30
samples at tt gave -1.81 to +1.97 degrees at 3 sigma (doc/rx.rst).

Changes after the design review
-------------------------------

The design review of the NAND LO (doc/design_review.rst, findings 23 to 32)
ran the cell with narrower latches and followers, data inverters of one size
and the pump's first stage at 1.0/2.0 um. It found the divider failing at
ss_cold from 0.96 V down, the I pulses starting 10 ps after the Q pulses at
fs_hot, and the pump phases within 0.25% of their 60% limit at sf_cold. We made
three changes, each tried on the scratch bench at the five corners and at
0.95 V at ss_cold and fs_hot. The latches and followers are wider, so the
loop closes within a half period at 0.95 V. The pump's first stage is at the
narrowest width, because its load on the I data alone moved the I pulses at
fs_hot. The data inverters of the I phases, which drive the pump, have a weak
pull-up, so that the pump phases come back towards 50% duty where the latches
rise slowly. The cost is about 12 uW at ff_hot. With these sizes ``make
lo-crossing`` divides at ss, -40 C and 0.95 V with a gap of 142.4 ps, duties
of 17.6 to 19.0% and a spacing error of -1.22 degrees, for 103.3 uW. The
whole front end does not work at that crossing (The front end on its benches,
What is missing).

What is missing
---------------

The layout is not drawn. The gap rests on the clock pins: the design review
found 6.1 ps at fs_hot with both clocks at 48% duty, and 3 degrees of I/Q error
at tt with 100 ps edges on one pin against 30 ps on the other. The cell has no
clock receiver, so the clock must meet the conditions that the Ports table
gives for clk_p and clk_n (miss:lo:clock_source).
A scratch run of the lo_cell bench's deck for 30 mismatch samples at fs_hot, the
corner with the narrowest gap, gave -2.82 to +2.72 degrees at 3 sigma and a
least gap of 9.5 ps, inside the rows but past our targets
(miss:lo:fs_hot_mismatch). With the sizes after the review the cell also runs at
ss_cold on the kit's libs.tech/ngspice models, which signoff does not run
(test_lo_runs_at_ss_cold_on_the_other_model_library).

The retimed NOR LO
------------------

The LO before this one kept the plan's clock input, an inverter pair on each
pin with weak cross-coupling, and a divider of four C2MOS latches in a ring
with clocked keepers. Each pulse was lo_k = NOR(d_(k+3) inverted, clock),
followed by two driver inverters. On its commit it passed every corner with
gaps of 18.5 to 88.9 ps and 30 samples gave 0.77 degrees of I/Q sigma, but it
drew 351.2 uW at tt and 433.7 uW at ff_hot. Its ring also held a second stable
state, d0 = d2, which a supply ramp reached at tt (design review, finding 20).
The study of eight sizings of that cell, ``make study-lo-sizes`` of commit
9bd3434, found none that passed every corner under 327 uW at ff_hot.

The first gating
----------------

The first LO followed the plan's gating, lo_k = NOR(d_(k+2), d_(k+1)), with a
two-stage buffer on every divider phase. On the commit that added the LO
(3f29b54) it passed every corner with gaps of 36 to 180 ps and drew 267 uW at
tt and 333 uW at ff_hot, but 30 samples at tt gave 1.99 degrees of I/Q sigma
from the gate voltages, -6.4 to +5.6 degrees at 3 sigma. The study of 19
sizings that commit 6864fff recorded found its I/Q sigma falling only as the
square root of the LO's power, to 0.89 degrees at 1.09 mW at ff_hot, and no
sizing that met the row near the LO's share of the power. Design review
finding 12 records it.
