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
   * - clamp
     - a long lvt pfet from VBOOST to VDD, conducting once VBOOST lies a pfet
       threshold above VDD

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
each top plate divides the kick, so VBOOST settles near 1.65 times VDD rather
than twice it, and the clamp only trims the highest corners. The charge and
precharge nfets need a p-well on VDD inside a deep n-well; with their p-well
on ground the body effect stalled start-up in the trials of the pump.

Sizing
------

The sizes stand in the [bias] table of specs/jerboa_rx.toml, and the sizer
copies them into the design. The core's devices follow the TIA's sizes at
core_share = 0.2. The reference resistor's length, 11.2 um at 1.41 um width,
was set by an operating point at tt so that a TIA half draws its design
current of 17 uA there. The sizer does not yet solve that length from the
tables, and its power closure still holds the bias reserve of the plan; both
are on the pending list.

tests/test_bias_netlist.py checks the cell's structure and runs its operating
point at the five corners with a replica TIA half on vbp. The reference runs
at every corner, the half carries 1 / core_share times the reference within
30%, and Vb lies where the divider puts it within 2 mV. At tt the half's
current is within 5% of the design current, and the replica level and Vb are
within 10 mV of the sizer's. Once, the reference current is compared with the
constant-gm condition solved from the device tables: the tables give 3.29 uA
at tt and the operating point about 3.40 uA, within the test's 20%.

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
(within 2%) have all settled, and VDD times the mean current of the cell's
supply. It fails when the reference carries under 1 uA, when VBOOST leaves the
window in the last 50 periods, or when anything settles after the 1000 LO
periods that the other benches allow for settling.

Results at five corners
~~~~~~~~~~~~~~~~~~~~~~~

``make bias-corners`` ran both benches on the sizer's design of the commit
that added the cell, at the schematic level, through ``signoff sim ...
--schematic``. The two starts gave the same levels within 1 mV and 0.01 uA,
so the table gives them once, with the settling of each start.

.. list-table::
   :header-rows: 1

   * - corner
     - Iref (uA)
     - TIA half (uA)
     - Vb (V)
     - vbp (V)
     - VBOOST (V)
     - VBOOST in window, ramp / all-off (LO periods)
     - all settled, ramp / all-off (LO periods)
     - supply power (uW)
   * - tt
     - 3.40
     - 17.09
     - 0.853
     - 0.563
     - 1.634
     - 160 / 142
     - 881 / 856
     - 9.0
   * - ss_cold
     - not printed
     - not printed
     - not printed
     - not printed
     - 1.757 to 1.759
     - never
     - never
     - not printed
   * - ff_hot
     - 6.10
     - 30.52
     - 0.850
     - 0.717
     - 1.492
     - 174 / 165
     - 736 / 702
     - 25.3
   * - sf_cold
     - 1.69
     - 8.67
     - 0.847
     - 0.324
     - 1.652
     - 217 / 199
     - 892 / 865
     - 7.3
   * - fs_hot
     - 5.59
     - 27.73
     - 0.863
     - 0.778
     - 1.420
     - 451 / 440
     - 882 / 859
     - 22.9

VBOOST's ripple over the last 50 LO periods is 0.67 to 0.95 mV at every corner
that settles. At ss_cold VBOOST settles at 1.76 V from both starts, above the
window, and the post-script fails before it prints the other figures. There
the switches' capacitance on the top plates is smallest, so the doubler's
division gives the most, and the clamp conducts least. At fs_hot VBOOST sits
20 mV above the floor, where the TIAs load it most. Vb, which settles through
its divider, is the last to settle, within the 1000 LO periods at every corner
that passes.

The TIA half draws 30.5 uA at ff_hot, 1.79 times its 17.1 uA at tt, although
ngspice holds res_xhigh_po flat over temperature. Away from tt the core's two
pfets sit at different Vsd, VDD less vbp and VDD less the unit nfet's gate,
and at L = 0.5 um that skews the 1:1 mirror, so gm R of the core does not stay
constant (design review, finding 5). The spread is wider than the sizer's,
which takes the TIA's power at ff_hot as 112 uW where the bench's current
gives 122 uW. The bias cell's supply carries 9.0 uW at tt and 25.3 uW at
ff_hot. That figure is net of the current that the clamp returns from VBOOST
into VDD, and the pump's charge comes from the LO's pump inverters on the LO's
own supply, which this bench does not count. So it is not yet the cell's share
of the plan's 30 and 40 uW for the bias, the pump and the level shifters.

``make bias-crossing`` ran the ramp bench once more at ss, -40 C and 0.95 V,
from the deck that signoff wrote for ss_cold with the supply lowered. VBOOST
stayed at 0.54 V, far under the window, and the run is listed on the pending
list.

The whole front end
-------------------

``jerboa_rx`` composes ``jerboa_lo``, ``jerboa_mixer``, two ``jerboa_tia`` and
``jerboa_bias`` with the ports of the plan, and names lo0 to lo3 and g0 to g3.
benches/rx_preview.spice drives it with the path bench's source and tone, 1 MHz
above the LO, and with the 2xLO clock at 866 MHz, so that the LO, VBOOST and
Vb all come from the cells. ``signoff sim signoff/jerboa_rx.toml rx_preview
--schematic --corner tt`` ran it once on the sizer's design of the commit that
added the bias cell, for 498 s of ngspice's analysis time. Its post-script
takes S11 and the gains as the path bench does, and the power as VDD times the
supply current plus VDD times the current each clock source delivers.

.. list-table:: The composed front end at tt
   :header-rows: 1

   * - figure
     - value
   * - S11 at the tone (dB)
     - -27.8
   * - gain, I and Q (dB)
     - 25.4, 25.4
   * - baseband level (V)
     - 0.546
   * - power with the clock inputs (uW)
     - 452.7
   * - VBOOST (V)
     - 1.635
   * - Vb (V)
     - 0.858

S11 and the gain meet their rows at tt with the LO and the bias of the cells,
and the power misses the 400 uW row, as the LO's own power predicted
(doc/lo.rst, miss:lo:power). This preview is not the rx bench, which is planned with the
iq bench in item 12.

What is missing
---------------

The doubler misses its window at ss_cold and at ss, -40 C and 0.95 V. Its
level comes from a capacitive division that a diode clamp cannot hold over the
corners, so the pump likely needs a regulated clamp or a pump clock gated by a
comparator on VBOOST. The sizer does not yet size the reference resistor or
count the bias cell's power, the core's mirror lets the TIA current spread
wider than the sizer assumes, and the layout is not drawn.
