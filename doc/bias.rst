Bias and boost
==============

``jerboa_bias`` sets the current of the four TIA halves, the bias Vb of the
switch gates and the boosted rail VBOOST of the TIAs' code switches. A
constant-gm reference defines the TIA current, a replica of the TIA's input
device gives Vb, and a cross-coupled doubler clocked by the LO's pump phases
gives VBOOST. This note describes the cell, how it is sized, what the bias
bench measured at the five corners from two starts, and the first run of the
whole front end. The cell exists as a schematic netlist; its layout is not
drawn yet.

The cell
--------

.. list-table::
   :header-rows: 1

   * - part
     - contents
   * - constant-gm core
     - a beta multiplier that copies a TIA half at core_share of its widths:
       the diode pfet XMIRROR_DIODE, whose gate is vbp, the copy pfet
       XMIRROR_COPY, the unit nfet XNREFERENCE and XWIDE of core_ratio unit
       nfets with the res_xhigh_po XRSET in its source
   * - start-up
     - an always-on weak pfet pull-up on a start node, a sense nfet that pulls
       it low once the core conducts, and a kick nfet from vbp into the core
   * - replica and Vb
     - a single-finger copy of the TIA's input nfet, fed from vbp, gives the
       baseband level. A res_xhigh_po divider from that level to VDD gives Vb,
       with a MIM capacitor on Vb
   * - VBOOST doubler
     - MIM flying capacitors on pump_p and pump_n, cross-coupled charge nfets
       and precharge nfets from VDD, cross-coupled output pfets with their
       n-well on VBOOST, and a MIM reservoir
   * - regulated clamp
     - a res_xhigh_po divider that taps VBOOST at sense_below /
       (sense_below + sense_above), an nfet pair that compares the tap with
       Vb, its tail a copy of the reference, and a pfet diode on VBOOST that
       the shunt pfet mirrors shunt_fingers times from VBOOST into VDD

.. list-table:: Ports
   :header-rows: 1

   * - port
     - description
   * - pump_p, pump_n
     - 50% phases of the LO, from jerboa_lo
   * - vbp
     - gate bias of the TIA pfets, through each TIA's own res_xhigh_po
   * - vb
     - bias of the switch gates, through the LO cell's Rb
   * - vboost
     - boosted rail of the TIAs' code switches and level shifters
   * - vdd, vss
     - supply and ground

How it works
------------

The core's copy pfet and unit nfet sit at the bias of a TIA half, the nfet as
a diode and the pfet at VDD less that diode's voltage, as the TIA's feedback
holds its input and output. So each TIA half, whose pfet gate is vbp, carries
1 / core_share times the reference current with no mirror branch of its own.
The reference current follows from the constant-gm condition: the unit nfet's
gate voltage exceeds the wide nfet's by the drop across XRSET, so gm R of the
core, and with it of the TIA's nfet, is set by the resistor and the ratio.

The replica's level follows the TIA's input over the corners, and Vb sits
divider_below / (divider_below + divider_above) of the way from it to VDD,
20/29 = 0.690 here, as the plan's alpha. Vb's source resistance is the
divider's, about 0.43 Mohm, and its MIM capacitor takes the LO's kick through
the gate resistors.

The doubler's flying capacitors lift each top plate by the pump phase, and the
output pfets pass the higher plate to VBOOST. The switches' own capacitance on
each top plate divides the kick, so VBOOST settles well short of twice VDD,
highest at ss_cold. With a diode clamp, on the commit that added the cell, it
settled at 1.76 V at ss_cold and 1.42 V at fs_hot. The charge and precharge
nfets need a p-well on VDD inside a deep n-well; with their p-well on ground
the body effect stalled start-up in the trials of the pump.

The clamp holds VBOOST where its tap meets Vb, 0.855 V times 17/9, or about
1.62 V. Vb varies by 17 mV over the corners, so the clamp's level does not
follow a threshold as a diode clamp's would. The pair steers its tail current
between VDD and the pfet diode on VBOOST, and the shunt mirrors the diode's
share four times, so the shunt's current rises smoothly as the tap climbs past
Vb. VBOOST is the loop's only slow node, which keeps the loop stable without
a compensation capacitor. Where the pump is weak VBOOST settles below the
balance point, with the pair still steering part of its tail into the diode,
so the level spreads by about 0.16 V over the corners. Since the reference
starts the tail, the shunt does nothing until the reference runs, and until
Vb has risen the shunt pulls VBOOST down with it. So VBOOST enters its window
only as Vb rises.

The TIA's level shifters load VBOOST with the off pfet of each cross-coupled
pair. tests/test_tia_netlist.py holds one TIA's current from VBOOST at 1.7 V
under 100 nA at every corner. With the shifters' pfets as lvt devices, one TIA
drew 2.21 uA in that operating point at fs_hot and 1.11 uA at ff_hot, so two
TIAs took more than the doubler gives there. As standard-threshold pfets they
draw 1.07 nA at ff_hot and under 0.05 nA at the other corners.

Sizing
------

The sizes stand in the [bias] table of specs/jerboa_rx.toml, and the sizer
copies them into the design, except the reference resistor's length, which it
solves. The core's devices follow the TIA's sizes at core_share = 0.2. At tt
the sizer finds, from the device tables, the drop across XRSET at which the
unit nfet's Vgs exceeds the wide one's, with the wide nfet's body on the drop
and its drain at the TIA's level, both carrying core_share times the design
current. That gives 16.15 kohm, or 10.9 um of res_xhigh_po at 1.41 um width.

The sizer also estimates the cell's power at each corner, branch by branch,
with the TIA current of its constant-gm projection. The core carries twice
the reference, the replica the TIA half's current scaled by its pfet's width,
the divider (VDD - level) over its resistance, and the regulator its tail and
the sense divider's current. For the pump's drive, each of the two flying
capacitors takes C (2 VDD - VBOOST) of charge from VDD once a period, with
VBOOST at the clamp's balance point. Its power closure still holds the plan's bias
reserve, while it closes on the LO's own estimate, so the bias estimate is
reported beside it and not yet closed on (pending list, unbuilt:tool:sizer_bias).

tests/test_bias_netlist.py checks the cell's structure and runs its operating
point at the five corners with a replica TIA half on vbp. The reference runs
at every corner, the half carries 1 / core_share times the reference within
30%, and Vb lies where the divider puts it within 2 mV. At tt the half's
current is within 5% of the design current, and the replica level and Vb are
within 10 mV of the sizer's. Once, the reference current is compared with the
constant-gm condition solved from the device tables, with the wide nfet's drain
at 0.5 V. The tables give 3.36 uA at tt, and the test holds the operating
point within 20% of that; the bias bench gives 3.49 uA.

The bias bench
--------------

benches/bias.spice runs the cell from a supply that ramps over 20 LO periods,
and benches/bias_off.spice from the all-off state, with the supply up at once
and every node at 0 V. Both clock the pump from ``jerboa_lo`` on a steady
supply of its own, so that the pump sees the LO's real phases, which overlap by
about 96 ps at tt. Two ``jerboa_tia`` load vbp and VBOOST at the default code,
and a replica TIA half on vbp on a supply of its own gives the TIA current,
because the real halves' pfet gates settle through Rb Cp over about 100 us. The
LO's gates load Vb through its Rb, with the mixer's switches. The run lasts
1050 LO periods at 16 points a period.

Its post-script in ``jerboa.benches`` prints the reference current, the TIA
half's current, Vb, vbp and VBOOST as means over the last 50 LO periods,
VBOOST's ripple there, the LO period after which VBOOST stays inside 1.4 to
1.7 V, the latest period after which VBOOST, Vb (within 5 mV) and the reference
(within 2%) have all settled, the shunt's mean current and the cell's power.
The power is VDD times the mean current of the cell's supply, which is net of
what the shunt returns into VDD, plus the pump's drive, VDD times the mean
current through the pull-up of each pump phase's last inverter, which the LO's
supply gives. ngspice integrates both as charges on its own steps
(doc/rx.rst). The runs in the tables below counted the drive in an earlier
way, as the mean of the current that each pump phase delivers into its flying
capacitor sampled at 16 points a period, which misses most of the charge of
the phases' edges. The
post-script fails when the reference carries under 1 uA, when VBOOST leaves
the window in the last 50 periods, or when anything settles after the 1000 LO
periods that the other benches allow for settling.

Results at five corners
~~~~~~~~~~~~~~~~~~~~~~~

``make bias-corners`` ran both benches on the sizer's design of the commit
that added the regulated clamp, at the schematic level, through ``signoff sim
... --schematic``. The two starts gave the same currents within 0.01 uA, Vb
within 2 mV and the power within 0.1 uW, so the table gives those once from
the ramp, and VBOOST and the settling from each start. The last column is the
sizer's estimate of the same power.

.. list-table::
   :header-rows: 1

   * - corner
     - Iref (uA)
     - TIA half (uA)
     - Vb (V)
     - vbp (V)
     - VBOOST, ramp / all-off (V)
     - VBOOST in window, ramp / all-off (LO periods)
     - all settled, ramp / all-off (LO periods)
     - shunt (uA)
     - pump drive (uW)
     - power (uW)
     - sizer's estimate (uW)
   * - tt
     - 3.49
     - 17.52
     - 0.854
     - 0.561
     - 1.536 / 1.537
     - 415 / 370
     - 882 / 857
     - 1.97
     - 5.94
     - 18.2
     - 18.3
   * - ss_cold
     - 1.60
     - 7.98
     - 0.854
     - 0.379
     - 1.602 / 1.606
     - 413 / 360
     - 956 / 942
     - 1.23
     - 4.43
     - 10.6
     - 13.7
   * - ff_hot
     - 6.25
     - 31.26
     - 0.850
     - 0.715
     - 1.448 / 1.448
     - 474 / 437
     - 737 / 705
     - 2.43
     - 6.54
     - 32.1
     - 26.3
   * - sf_cold
     - 1.73
     - 8.90
     - 0.847
     - 0.323
     - 1.487 / 1.488
     - 527 / 479
     - 878 / 857
     - 0.50
     - 5.07
     - 12.4
     - 14.3
   * - fs_hot
     - 5.72
     - 28.38
     - 0.863
     - 0.776
     - 1.463 / 1.464
     - 584 / 540
     - 882 / 859
     - 2.04
     - 6.26
     - 28.0
     - 23.3

Every corner passes from both starts. VBOOST lies between 1.448 V at ff_hot and
1.606 V at ss_cold, 48 mV above the window's floor and 94 mV below its top.
Its ripple over the last 50 LO periods is 1.7 to 2.9 mV. The hot corners sit
lowest, where the doubler gives least and the shunt still carries 2 to 2.4 uA,
because the pair's tail, a copy of the reference, is largest there. Vb, which
settles through its divider, is the last to settle, at 956 LO periods at
ss_cold from the ramp, 44 periods inside the 1000 that the benches allow. Each
run took 962 to 1217 s of ngspice's analysis time.

The TIA half draws 31.3 uA at ff_hot, 1.78 times its 17.5 uA at tt, although
ngspice holds res_xhigh_po flat over temperature. Away from tt the core's two
pfets sit at different Vsd, VDD less vbp and VDD less the unit nfet's gate,
and at L = 0.5 um that skews the 1:1 mirror, so gm R of the core does not stay
constant (design review, finding 5). The spread is wider than the sizer's
projection, which takes the TIA's power at ff_hot as 112 uW where the bench's
current gives 125 uW. At tt the half draws 3% over its 17 uA design current,
which the sizer's resistor was solved for.

The sizer's power estimate is within 1% of the bench at tt, 29% and 15% high
at ss_cold and sf_cold, and 18% and 17% low at ff_hot and fs_hot. The low
figures at the hot corners follow from the same narrower projection of the
TIA current, which every branch but the pump scales with, and from the pump
term, which takes VBOOST at the clamp's balance point of 1.62 V where the
bench has 1.45 V. The bias cell's 32 uW at ff_hot stays within the plan's 40
uW for the bias, the pump and the level shifters.

``make bias-crossing`` ran the ramp bench once more at ss, -40 C and 0.95 V,
from the deck that signoff wrote for ss_cold with the supply lowered. There the
retimed NOR LO's divider stopped (``make lo-crossing``: lo0 crossed VDD/2
twice each LO period, so d0 to d3 held still), the pump phases stayed high,
and VBOOST stayed at 0.633 V, far under the window. With the NAND LO both
runs pass (see below).

The whole front end
-------------------

An rx preview, benches/rx_preview.spice, ran ``jerboa_rx`` at tt on earlier
commits, with the path bench's source and tone and the LO, VBOOST and Vb from
the cells. On the commit that added the regulated clamp it gave S11 of -28.4
dB, 25.5 dB of gain and 452.4 uW with the retimed NOR LO, for 965 s of
analysis time, and with the NAND LO -18.7 dB, 25.8 dB and 251.5 uW. The rx,
lo and iq benches of doc/rx.rst replace it; they start near the running state
and take VBOOST, Vb and the TIA current from the cells at every corner.

With the NAND LO
~~~~~~~~~~~~~~~~

The figures above are from the retimed NOR LO. The NAND LO of doc/lo.rst takes
its pump phases from other nodes. ``signoff sim signoff/jerboa_rx.toml bias
--schematic --corner C`` ran the ramp bench again with its final sizes at the
two corners with the least margin and at sf_cold, where its pump phases come
closest to their duty limit. The same deck at ss_cold with the supply at
0.95 V stands for ``make bias-crossing``, which copies the deck of the earlier
run. These four runs counted the pump's drive the earlier way. On the commit
that added the benches of the whole front end, ``make front-end-check`` ran it
at tt with the drive counted by charge: VBOOST 1.559 V, all settled by 872.8
LO periods, a TIA half at 17.52 uA, 6.94 uW of pump drive and 21.1 uW in all,
against which the sizer's estimate of 18.3 uW lies 13% low.
The other corners and the all-off start were not run again.

.. list-table:: The ramp bench with the NAND LO
   :header-rows: 1

   * - corner
     - VBOOST (V)
     - all settled (LO periods)
     - bias power (uW)
   * - ss_cold
     - 1.649
     - 947.1
     - 10.6
   * - ff_hot
     - 1.460
     - 724.8
     - 29.6
   * - sf_cold
     - 1.488
     - 876.8
     - 12.1
   * - ss_cold at 0.95 V
     - 1.546
     - 947.6
     - 8.5

What is missing
---------------

The clamp wastes its
shunt current, 0.5 to 2.4 uA over the corners, and the pump's drive for it; a
pump clock gated by a comparator on VBOOST would spend only what the loads
take, at the cost of a comparator that settles to a logic level. The core's
mirror lets the TIA current spread wider than the sizer assumes, the sizer's
closure still holds the bias reserve, and the layout is not drawn. The bias
benches run for 16 to 20 CPU minutes a corner, too long for CI as they stand.
