LO generation
=============

``jerboa_lo`` turns the 866 MHz differential clock into the four 25% pulses
that drive the mixer's switch gates. A C2MOS divide-by-two makes four 50%
phases, and each pulse is cut out of one of them by a NOR that is retimed by
the 2xLO clock, so both edges of every pulse come from a clock edge. This note
describes the cell, how the sizer treats it, and what the lo bench measured at
the five corners and under mismatch. The cell exists as a schematic netlist;
its layout is not drawn yet.

The cell
--------

.. list-table::
   :header-rows: 1

   * - stage
     - contents
   * - clock input
     - an inverter pair on each of clk_p and clk_n, giving clock_p and
       clock_n, with two small inverters cross-coupling them
   * - divide-by-two
     - two differential C2MOS latches in a master-slave loop. Each node d_k
       takes the inverse of d_(k+1) while its clock is high (clock_p for d0
       and d2, clock_n for d1 and d3) and holds the inverse of d_(k+2)
       otherwise, so d0 to d3 are four 50% phases 90 degrees apart. The
       keepers are clocked and 0.42 um wide
   * - data inverters
     - one inverter per phase, d_k to d_k_inverted, so the NOR and the pump
       do not load the latches
   * - gating
     - lo_k = NOR(d_(k+3)_inverted, clock_n) for k = 0 and 2, and
       NOR(d_(k+3)_inverted, clock_p) for k = 1 and 3. The data pfet sits at
       the supply and the clock pfet at the output. The clock nfet XGATE_k ends
       each pulse
   * - drivers
     - an even number of inverters per phase, tapered by driver_taper
   * - gate coupling
     - Cc (cap_mim_m3_1) from lo_k to g_k and Rb (res_xhigh_po) from g_k to vb
   * - pump phases
     - inverter pairs from d2_inverted and d0_inverted give pump_p and pump_n,
       in phase with d0 and d2, with matching first stages on the other two
       data inverters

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

How the gating works
--------------------

Pulse lo0 is high while clock_n is low and d3 is high. d3 changes only while
clock_n is high, since its latch is transparent then, and during that half
period XGATE0 already holds the NOR's output low. The data and its inverter
therefore have half a clock period to settle, and the pulse starts when clock_n
falls and ends when it rises. The same holds for every phase with its own
clock. The I pulses lo0 and lo2 are timed by clock_n and the Q pulses lo1 and
lo3 by clock_p.

The I/Q error in time is then the skew between the centres of the clock_p and
clock_n pulses, plus the mismatch of each phase's NOR and drivers, half of it
from each pulse of a pair. The divider's mismatch no longer reaches the pulse
edges. The first gating of the plan, lo_k = NOR(d_(k+2), d_(k+1)), took both
edges from divider transitions, so every latch, buffer and NOR input added its
mismatch (see The first gating below).

The gap between phase k falling and phase k+1 rising comes from the two edges
of one clock, through XGATE_k's pull-down against the NOR's series pfets and
the skewed drivers. XGATE_k is the phase-gating device that the overlap fault
cuts.

The retiming holds only while each NOR's data settles before its clock opens
the pulse and stays until the clock has ended it. tests/test_lo_netlist.py
measures both at the five corners, from the data inverter's crossing of VDD/2
to the gating clock's, and holds each to at least 25 ps. This margin of our
own leaves room for the latches' mismatch and for wiring after extraction.
Setup is the tight side, because at 1.0 V the latches' series lvt pfets are
slow. With the first latches of 1.0/3.0 um and data inverters of 0.6/1.8 um
the check failed at ss_cold, with 9.3 ps of setup, and at fs_hot, where the
review also saw the data arrive after the clock (design review, findings 13
and 14).

Clock input
~~~~~~~~~~~

The pulses of I and of Q are cut from opposite halves of the 2xLO clock, so the
cell needs the clock's 50% duty and the antiphase of clk_p and clk_n as the
specification gives them. A duty error reaches the I/Q phase wherever the data
limits a pulse's start, and a skew between clk_p and clk_n reaches it directly.
On the first sizes a 45% or 55% clock moved the I/Q error by 2.3 to 2.8 degrees
at tt, and a 10 ps skew by 0.64 degrees (design review, finding 18). Against
the iq_phase row the clock should hold its duty within 1 to 2% and its skew
within 3 ps at the pins. The cell has no duty or skew corrector.

Sizing
------

The divider, data inverter and pump sizes come from specs/jerboa_rx.toml,
where they stand as the sizes that divide and set up the data with at least
25 ps to spare at every corner. The sizer adds what depends on the
switches. Cc is set so that Cc / (Cc + Cg) couples 85% of the driver's swing
onto the gate, with Cg the switch's gate capacitance over its swing. Rb gives
Rb (Cc + Cg) of 10 LO periods. Vb puts the gate's high level 0.95 V over the
baseband level at tt, since a 25% pulse spends a quarter of its period high
about its mean.

The clock inverters, the NORs and the drivers are the timing stages. The
sizer predicts each stage's delay sigma per edge from the mismatch tables and
takes the I/Q delay sigma as the square root of half the clock path's variance
plus a quarter of the phase path's, summed over both edges. It scales the
timing stages together, keeping their ratios, until that sigma is at most
delay_sigma of the specification, and fails if four rounds of scaling do not
get there. The target is 4.4 ps, under the 5 ps of design review finding 4,
because with the first latches the model read 0.66 degrees where 30 samples
showed 0.90. With the present sizes the sizer scales the timing stages by 1.3
and predicts 4.25 ps, or 0.66 degrees at 433 MHz, and the samples below show
0.77 degrees.

The sizer also estimates the LO's power at every corner as C V^2 f of every
node, with the clock inputs counted as the charge their sources deliver. The
estimate leaves out short-circuit current. Its power closure still holds the
110 uW reserve of the plan for the LO, since the estimate itself is past the
budget (see Power).

The lo bench
------------

benches/lo.spice drives ``jerboa_lo`` from ideal 866 MHz clocks with 30 ps
edges, on a supply of its own, with g0 to g3 loaded by the real
``jerboa_mixer`` and its rf and baseband nodes held at the baseband level. vb
comes from an ideal source at the sizer's level. The divider starts from one of
its own states, as a reset would leave it: from the symmetric operating point
the first gating's divider sat at its metastable point and never started at
ss_cold, ff_hot and fs_hot. The run settles for 60 LO periods and records 20,
at 256 points a period.

Its post-script prints the least gap between phase k falling through VDD/2
and phase k+1 rising through it, over the four pairs and every period, the
duty of each phase, the largest error in the spacing of adjacent phases from
the lo nets' fundamentals, and the power as VDD times the cell's supply current
plus VDD times the current each clock source delivers. It prints no gap unless
every phase crosses once each way per period at 433 MHz within 0.5%, with a
duty of 15 to 35%, and the phases rise in order, so a stopped, mis-dividing or
runt LO is never a pass.

Results at five corners
~~~~~~~~~~~~~~~~~~~~~~~

``make lo-corners`` ran the bench on the sizer's design of the commit that
retimed the LO, at the schematic level, through ``signoff sim ... --schematic``.
The setup and hold columns come from the run of test_report in
tests/test_lo_netlist.py on the same design, whose bench records 1024 points
a period after 10 periods of settling.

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
     - 31.4
     - 23.6, 23.6, 23.6, 23.6
     - 0.02
     - 165.2 / 362.3
     - 351.2
     - 350.3
   * - ss_cold
     - 88.9
     - 21.1, 21.1, 21.1, 21.1
     - -0.10
     - 65.4 / 460.6
     - 279.2
     - 296.7
   * - ff_hot
     - 18.5
     - 24.2, 24.2, 24.2, 24.2
     - 0.03
     - 199.1 / 304.7
     - 433.7
     - 402.0
   * - sf_cold
     - 65.5
     - 22.2, 22.1, 22.2, 22.2
     - 0.03
     - 141.7 / 361.4
     - 274.4
     - 288.1
   * - fs_hot
     - 27.1
     - 23.8, 23.8, 23.8, 23.8
     - -0.06
     - 51.8 / 408.2
     - 433.4
     - 412.7

Every corner divides with a positive gap and sets up its data with at least
51.8 ps to spare. The gap is narrowest at ff_hot and widest at ss_cold. The
sizer's estimate is within 0.3% of the bench at tt, 5 to 6% over it at the cold
corners and 5 to 7% under it at the hot corners, where short-circuit current
grows.

Power
~~~~~

The LO alone draws 434 uW at ff_hot, past the 400 uW row of the whole front
end. With the sizer's 112 uW for the TIAs and 50 uW for the bias at ff_hot, the
front end would need about 596 uW there. By the sizer's estimate at ff_hot,
the two clock buffers take 147 uW, the clock inputs 46 uW, the switch gates
through Cc and Rb 72 uW, the drivers 48 uW and the divider, data inverters
and NORs 89 uW. The power row stays open on the pending list (miss:lo:power).

The overlap fault
~~~~~~~~~~~~~~~~~

tests/faults/gating_nfet_min.patch writes XGATE0 at 0.42 um.
tests/test_lo_fault.py applies it to a copy, writes the netlist and runs the
bench's circuit at tt, where the gap of lo0 into lo1 turns negative. With the
patch applied to a copy of the commit that retimed the LO, ``make lo-corners``
gave these gaps.

.. list-table::
   :header-rows: 1

   * - corner
     - gap with XGATE0 at 0.42 um (ps)
   * - tt
     - -105.4
   * - ss_cold
     - -132.1
   * - ff_hot
     - -92.8
   * - sf_cold
     - -12.1
   * - fs_hot
     - -206.0

The fault overlaps at every corner, least at sf_cold, where the design review
saw a positive gap with the first latches (finding 21). The lo_gap row names
jerboa_rx, so signoff judges it only on a bench of the whole front end, and
the [[fault]] entry waits for jerboa_rx.

Mismatch
~~~~~~~~

``signoff sim signoff/jerboa_rx.toml lo --schematic --corner tt --samples 30
-j 8`` ran the same bench for 30 fixed-seed samples of the kit's mismatch
models at tt, and ``python -m jerboa.benches iq FOLDER --design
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
     - 0.01
     - 0.77
     - -2.30
     - 2.32
   * - I/Q phase error of the lo nets (deg)
     - 0.02
     - 0.75
     - -2.22
     - 2.25
   * - least gap (ps)
     - 22.6
     - 6.0
     - 4.6
     - 40.6
   * - power (uW)
     - 351.2
     - 0.4
     -
     -

The I/Q error holds the iq_phase row's plus and minus 3 degrees on the
schematic with about 0.7 degrees to spare. With 30 samples a sigma is known to
about 13%, so that spare is about two standard errors. The sizer's model
predicts 0.66 degrees of sigma for these sizes and the samples show 0.77, so
the model reads the mismatch about 1.17 times low. Every sample divided with a
positive gap, the least being 13.7 ps. signoff does not judge the iq row from
this bench, whose cells are jerboa_lo and jerboa_mixer rather than jerboa_rx.

Study of the stage sizes
~~~~~~~~~~~~~~~~~~~~~~~~

``make study-lo-sizes`` takes each candidate of tests/cases/lo_sizes.txt
through ``make size views lo-corners`` in a copy of the project, and through
the 30 mismatch samples where the candidate passes every corner and is marked
for them. The figures below are from its run on the commit that retimed the LO.
A delay_sigma of 100 ps keeps the sizer from scaling a candidate's timing
stages, so those candidates run at the sizes they name. The study does not
measure setup and hold, so only the present sizes and the first divider have
those figures (above and in design review finding 14).

.. list-table:: Candidates that pass every corner
   :header-rows: 1

   * - candidate
     - timing scale
     - least gap (ps)
     - duty (%)
     - power at tt / ff_hot (uW)
     - I/Q mean / sigma (deg)
     - least gap over the samples (ps)
   * - present sizes
     - 1.3
     - 18.5
     - 21.1 to 24.2
     - 351.2 / 433.7
     - 0.01 / 0.77
     - 13.7
   * - unscaled
     - 1.0
     - 16.9
     - 21.4 to 24.3
     - 302.2 / 372.4
     - -0.01 / 0.91
     - 7.4
   * - first_divider, latches 1.0/3.0 um, data inverters 0.6/1.8 um
     - 1.3
     - 34.1
     - 16.3 to 23.5
     - 332.2 / 412.3
     - 0.01 / 0.90
     - 32.3
   * - wide_latch, latch pfets 6.0 um
     - 1.3
     - 15.9
     - 22.1 to 24.3
     - 365.5 / 450.6
     - 0.00 / 0.77
     - 8.2
   * - narrow_nor, NOR pfets 3.0 um, first driver nfet 1.0 um
     - 1.0
     - 57.1
     - 19.1 to 22.5
     - 295.1 / 364.2
     - not run
     -
   * - small_clock, smaller clock, NOR and driver stages
     - 1.0
     - 30.6
     - 20.0 to 23.7
     - 267.9 / 327.2
     - not run
     -
   * - couple_2, coupling inverters 2/4 um
     - 1.3
     - 4.3
     - 22.1 to 24.8
     - 383.3 / 476.8
     - -0.02 / 0.76
     - -0.7
   * - tight, delay_sigma of 3.5 ps
     - 2.05
     - 25.4
     - 18.4 to 23.9
     - 486.8 / 606.2
     - 0.02 / 0.64
     - 35.8

One candidate failed a corner: weak_nor (NOR nfets 0.6 um) overlapped by
39.2 ps at ff_hot. With 30 samples a sigma is known to about 13%, so only
large steps stand out. The timing scale sets the I/Q sigma as the square root
of the area predicts, 0.91 degrees at 1.0, 0.77 at 1.3 and 0.64 at 2.05, and
the larger latches of the present sizes took the sigma from 0.90 to 0.77
degrees at the same scale by taking the divider out of the pulse edges. A
wider latch pfet or stronger cross-coupling of the clocks did not lower it
further, and stronger cross-coupling narrowed the gap until one sample
overlapped. The least power among the passing candidates is small_clock's
327 uW at ff_hot, which was not run under mismatch, against about 238 uW left
for the LO by the 400 uW row. So the power row stays out of reach of this cell.

What is missing
---------------

The design review of the retimed LO left these points open. The divider has a
second stable state, with d0 equal to d2, which it never leaves, and the cell
has no reset to keep it out of that state (miss:lo:divider_mode). On the kit's libs.tech/ngspice models, which signoff
does not run, no pulse reaches VDD/2 at ss_cold (miss:lo:model_library). The
gap has no source of its own, so it shrinks as the data gets faster, and it was
not measured at 900 MHz or under mismatch at ff_hot. The LO's power is past the
whole front end's row (miss:lo:power). The layout is not drawn, and the bench
runs at the five corners only, not at the crossings.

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
finding 12 records it, and the retimed gating above is its fix.
