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
(0.95 V over the baseband level when on, 0.10 V when off), counts the charge of
the switch gates through Cc, and holds a reserve for the rest of the LO and for
the bias when it closes the power budget. It then scales the LO's clock, NOR
and driver stages for the I/Q delay sigma of the specification, adds the LO's
Cc, Rb and Vb to the design, and reports its estimate of the whole LO's power
beside the reserve (doc/lo.rst).

Last, the sizer copies the bias cell's sizes from the specification and solves
the length of its reference resistor, so that the constant-gm core sets a TIA
half at its design current at tt. It estimates the bias cell's power at every
corner by branch and reports it beside the bias reserve (doc/bias.rst).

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
noise margin it keeps the one with the least power at its worst corner. It
then sets RF again with the solved switched network, rounds RF to whole
feedback units, and checks every margin at every corner. A margin out of reach
stops it with the row and the best figure found, and no design file is written.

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

The LO reserve of 110 uW covers the clock inputs, the divider and its data
inverters, the gating and the drivers' own nodes, and the bias reserve of 30 uW
at tt scales with the TIA current. The LO's own estimate is far past that
reserve (doc/lo.rst), so the closure keeps both reserves and the front end's
power stays open on the pending list. With the LO's and the bias cell's own
estimates the front end comes to 540.6 uW at ff_hot.

Results
-------

The tables below were made by ``make size``, ``make path-corners`` and
``make sizer-report`` on the commit that retimed the LO, where the sizer with
its LO part ran in 16.5 s. The path runs gave the same figures as on the commit
that added the sizer, whose signal-path sizes are the same. The sizer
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

The power closure on the LO's and the bias cell's own estimates and the
layouts of the TIA, LO and bias cells are not built, and
the wiring resistance of the switches is taken from a probe of the extracted
first sizing, not measured on this design. The path bench on the extracted
mixer was run once, at tt on the hand-made design
tests/cases/design_sized.json, where it gave S11 of -27.1 dB and 0.28 dB less
gain than the schematic for 285 CPU seconds.
