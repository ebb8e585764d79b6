Sizer
=====

``jerboa.sizer`` sizes the signal path of ``jerboa_rx``: the mixer switches,
Cin and the external Lin of the L-match, Cbb, and the TIA halves with their
coupling capacitor, bias resistor, feedback array and bypass switches. It reads
the specification's limits from signoff/jerboa_rx.limits.toml and the design's
own inputs and margins from specs/jerboa_rx.toml, evaluates the device tables
and the equation model at all five corners, and writes
build/design/jerboa_rx.json. ``make`` runs it before the netlists and the
layout, so the mixer that sign-off checks is the sizer's.

The sizer also sizes the LO (LO generation). It takes the plan's gate levels
(0.95 V over the baseband level when on, 0.10 V when off) and sets the LO's
Cc, Rb and Vb for the switches. It scales the clock inverters, NANDs and
drivers of ``jerboa_lo`` for the I/Q delay sigma of the specification and
estimates the LO's power at every corner. The power closure takes that
estimate for each sizing it tries (doc/lo.rst).

Last, the sizer copies the bias cell's sizes from the specification and solves
the length of its reference resistor, so that the constant-gm core sets a TIA
half at its design current at tt. It estimates the bias cell's power at every
corner by branch and reports it beside the bias reserve, which the power
closure still holds (doc/bias.rst).

How it sizes
------------

The sizer searches the TIA current per half and the switch width, and for each
pair builds the whole signal path.

.. list-table::
   :header-rows: 1

   * - part
     - rule
   * - TIA nfet and pfet
     - widths in 5 um fingers for gm/ID of 18 and 14 at tt, L = 0.5 um
   * - Cp
     - at least 95% of the input signal on the pfet gate at every corner
   * - Rb
     - the larger of a high-pass corner at 5% of the 1 MHz offset and 5% of
       the drain noise at the offset
   * - RF_min
     - Gm RF_min at least 3 at every corner (design review, finding 7)
   * - default RF
     - the least RF that meets the gain margin at every corner, with the code
       step chosen so that the default code sits near the middle of 0 to 7
   * - Cbb
     - the largest value up to 15 pF whose pole with R_BB and the mixer stays
       above 4 MHz
   * - Cin and Lin
     - the closed-form L-match of the mixer at 433 MHz and tt. Cin is the MIM
       part plus the switch junctions and 0.05 pF of wiring, and the MIM part
       follows each corner's capacitors
   * - bypass switches
     - at most a quarter of R_step at ss_cold with VBOOST at 1.4 V
   * - Rsw
     - from the switch table at the gate's high level, plus 13 ohm of wiring
       per switch from a probe of the extracted mixer

For every pair the sizer sets RF for the gain margin and takes the noise
figure at the NF row's corners from the closed form. Of the pairs within the
noise margin it keeps the one with the least power at its worst corner, with
the LO's estimate for that pair's switches in the power. It then sets RF again
with the solved switched network, rounds RF to whole feedback units, and
checks every margin at every corner. A margin out of reach stops it with the
row and the best figure found, and no design file is written. Past the power
margin, that figure is the least worst-corner power with the LO's estimate
inside, and the message names its corner and the LO's share.

.. list-table:: Margins of specs/jerboa_rx.toml
   :header-rows: 1

   * - row
     - limit
     - sizer's margin
   * - s11 at the LO
     - -10 dB
     - -13 dB at every corner
   * - s11 at 400 and 450 MHz
     - none
     - -10 dB at every corner
   * - gain at the default code
     - 20 dB
     - 22 dB at every corner
   * - nf
     - 14 dB
     - 12 dB at tt, ss_cold and ff_hot
   * - power
     - 400 uW
     - 380 uW at every corner

Power at every corner
---------------------

The TIA current is set by a constant-gm reference with a res_xhigh_po
resistor, so the sizer holds gm R of the TIA's nfet constant over the corners
and finds each corner's current from the tables. The power budget therefore
closes at ff_hot, where the resistor is low and hot, not at tt (design review,
finding 5). For the resistor we use its sheet value at the corner and its
temperature coefficient as silicon has it. The kit writes this resistor's value
as an equation, and ngspice then leaves out the model's tc1 and tc2
(skywater-pdk issue 169, "ngspice does not apply tc1, tc2 to resistors with
equation for r"), so in simulation res_xhigh_po is flat over temperature. The
bias bench will see the smaller spread of the simulator, while the sizer budgets
for the larger one of silicon.

The closure adds the LO's own estimate at every corner to the TIA. The bias
cell is still a reserve of 30 uW at tt that scales with the TIA current, and
its own estimate is only reported (pending list, unbuilt:tool:sizer_bias).

.. list-table:: Power of the sized design in uW
   :header-rows: 1

   * - corner
     - TIA
     - LO estimate
     - bias reserve
     - total
     - total with the bias estimate
   * - tt
     - 68.0
     - 182.6
     - 30.0
     - 280.6
     - 268.9
   * - ss_cold
     - 40.0
     - 162.8
     - 17.7
     - 220.5
     - 216.6
   * - ff_hot
     - 112.4
     - 201.1
     - 49.6
     - 363.1
     - 339.8
   * - sf_cold
     - 47.3
     - 161.4
     - 20.9
     - 229.6
     - 223.0
   * - fs_hot
     - 93.6
     - 203.6
     - 41.3
     - 338.6
     - 320.6

The front end closes at ff_hot, with 16.9 uW to spare under the 380 uW
margin. The spread of the TIA current over the corners, which the constant-gm
bias sets and which is largest at ff_hot, was therefore not needed as a lever.

The LO's estimate
~~~~~~~~~~~~~~~~~

The estimate is C V^2 f of every node of ``jerboa_lo``, with the clock inputs
counted as the charge that the two clock sources deliver at 866 MHz and the
other nodes at 433 MHz. Each lo net carries Cc in series with the switch gate
and the 20 fF of [lo] wiring, and each Rb the square wave of its gate. Cc and
the gate follow the switch width of the pair being tried, and the clock
inverters, NANDs and drivers are scaled for the delay sigma with that pair's
load on the lo nets. The estimate leaves out short-circuit current and the
stack nodes inside the latches and NANDs. Of the 201.1 uW at ff_hot, the switch
gates through Cc take 67.5 uW, the clock inputs 38.3 uW, the clock inverters
28.2 uW, the NAND outputs with the drivers' inputs 21.9 uW, the divider and the
data inverters 31.4 uW, and the drivers, the pump inverters and Rb the
remaining 13.6 uW. The lo_cell bench has no wiring, and there the estimate lies
within 10% of the bench at the five corners (doc/lo.rst).

``jerboa.sizer.lo_estimate`` gives the same estimate for the [lo] sizes of any
design file, with the switch gate and the wiring as arguments, so that the lo_cell
bench, which has no wiring, can be held against it.

One run of the delay sigma takes about 2 s, too long for each of the 270 pairs
within the noise margin. The sizer keeps the scale for each load and the
stages' own power at each corner and scale. The timing stages only grow from
the specification's sizes, so a pair's power with them unscaled is a floor
under its power, and the delay sigma runs only where that floor is under the
best power so far. With the present specification it ran once, and the LO's
part of the search took 4.6 of its 30.2 CPU seconds. Whole runs of the sizer
took 35 to 52 s with the estimate and 28 to 53 s with the reserve, back to back
on a machine shared with other runs, so the difference is within the
machine's spread.

The scale rounds assume that the sigma falls as the square root of the area.
The drivers' load stays the same, so it falls faster and the rounds overshoot.
The sizer therefore halves back between the last scale that missed and the
one that met the target, to the least step of 0.05 that meets it. With the
present sizes the scale stays at 1.

We checked the clock inputs by hand at tt, for the present sizes. Each pin
drives its clock inverter and one clocked device of each of the four latches,
2.9 um of nfet and 8.0 um of pfet in all. With Cgg at 0.5 V of Vgs and Vds
from the tt tables, 1.058 fF/um for the nfet and 1.517 fF/um for the pfet, a
pin carries 15.20 fF, and the two pins take
2 x 15.20 fF x (1.0 V)^2 x 866 MHz = 26.3 uW. The estimate gives 31.8 uW.
The 5.5 uW between them is Cgg averaged over the swing rather than taken at
0.5 V, and the gate-drain capacitance, which the estimate counts a second time
because an inverter's output moves against its input. A clocked device's drain moves on every other
clock edge only, so for the latches that second count is on the high side.
tests/test_sizer.py holds the row between the hand figure and 1.5 times it.

Results
-------

The tables below were made by ``make size``, ``make path-corners`` and
``make sizer-report``. The path runs are those of the commit that retimed the
LO, and the power rows were made again by ``make sizer-report`` on the commit
that brought the NAND LO, whose signal-path sizes are the same. The path runs
gave the same figures as on the commit that added the sizer. The sizer
chose 17 uA per half and 20 um switches. Wider switches lower Rsw, but every
5 um adds gate charge to the LO, and the noise margin is met without them.

.. include:: sizer_tables.rst

The path bench
--------------

benches/path.spice composes the signal path at schematic level: the 50 ohm
source, Lin with its loss for Q = 30, the DC block, ``jerboa_mixer`` and two
``jerboa_tia`` from the build, ideal gate pulses at the design's levels over a
replica of the TIA's input level, VBOOST at 1.4 V and the codes at the default
code, and vbp from the design's current into a pfet diode. Its post-script in
``jerboa.benches`` takes Zin from the port's voltage and current at the tone,
and the I and Q gains from the TIA outputs at the 1 MHz IF, over one whole IF
period after 1000 LO periods of settling. ``make path-corners`` runs it at the
five corners through ``signoff sim ... --schematic``.

Every corner meets the specification's S11 and gain at schematic level. At tt
the model and the bench agree within 0.5 dB in S11 and 0.1 dB in gain. At the
other corners the bench's TIA current differs from the design's by up to 26%,
because vbp comes from a pfet diode whose Vsd is not the TIA pfet's, and the
gain follows the current by about 1 dB. The bias cell sets that current in
the front end, with a wider spread than the sizer's power table assumes
(doc/bias.rst).

What is missing
---------------

The power closure on the bias cell's own estimate and the layouts of the TIA,
LO and bias cells are not built, and the wiring resistance of the switches is
taken from a probe of the extracted first sizing, not measured on this design.
The path bench on the extracted mixer was run once, at tt on the hand-made
design tests/cases/design_sized.json, where it gave S11 of -27.1 dB and 0.28 dB
less gain than the schematic for 285 CPU seconds.
