jerboa_mixer
============

Design
------

``jerboa_mixer`` is the four-phase passive mixer core of ``jerboa_rx``. Four
nfet_01v8_lvt switches share the rf node, and each one connects it to its own
baseband node for a quarter of the LO period. Every baseband node carries a
cap_mim_m3_1 capacitor Cbb to vss, and the rf node carries MIM units that bring
it to about 3 pF together with the switch junctions and the wiring. The switch
gates are driven by the boosted LO of ``jerboa_lo``, which is not built yet.

.. list-table:: Ports
   :header-rows: 1

   * - port
     - description
   * - rf
     - RF node, shared by the four switches
   * - g0, g1, g2, g3
     - switch gates, one per LO phase
   * - bb0, bb1, bb2, bb3
     - baseband nodes, phases 0, 90, 180 and 270 degrees
   * - vss
     - ground, the guard ring and the capacitor bottom plates

The netlist writer and the layout generator read the sizes from a design file.
``make`` draws the sizer's build/design/jerboa_rx.json (Sizer). This note's
results were measured on the plan's first sizing, which is kept as
``tests/cases/first_sizing.toml``.

.. list-table:: First sizing
   :header-rows: 1

   * - item
     - value
   * - switch
     - W = 40 um, L = 0.15 um, 8 fingers of 5 um
   * - Cbb
     - 15 pF, one square MIM of 86.455 um per baseband node
   * - rf MIM
     - 2.85 pF in four units of 18.725 um, for 3 pF with 0.15 pF of parasitics

Layout
------

The cell is drawn as one quarter, switch 0 with its Cbb and one rf unit, and
placed four times with a quarter turn each. Every switch therefore sees the
same rf wiring and the same baseband path, so the layout adds no I/Q error of
its own. The rf terminals of the four switches meet on a met2 patch in the
centre, with a via stack to a met4 cross that reaches the rf units in the four
arms. Each baseband terminal runs on met2 to a via stack and on met4 to the top
plate of its Cbb. A ptap ring on met1 surrounds the four switches and ties to
the bottom plates at its corners.

Only the rf line to the top edge, which carries the rf label, breaks the
symmetry. It adds 0.36 fF from g0 to rf over the other gates in the extraction
below.

The switch primitive puts terminal b (rf) on a met2 band over the lower half of
the fingers and terminal a (baseband) on a band over the upper half. Its
narrowest finger is 1.04 um, the smallest in which each band holds a via. A
switch too tall for the arms moves the capacitors outward, so the cell grows
with the switch.

Other sizings
-------------

The sizer will change the switch and the capacitors, so the generator is also
run at the sizings of ``tests/cases/mixer_sizings.txt``. They reach from one
finger of 1.04 um to 20 fingers of 3 um and 80 um switches, with Cbb from 2 to
15 pF and Cin up to 12 pF. ``tests/test_mixer_layout.py`` extracts the wiring of
each with KLayout and checks that every label reaches its own devices and no
two ports meet. ``make study-mixer-sweep`` takes each one through signoff's DRC,
LVS and extraction, and all nine passed in the run of this change.

Results
-------

The figures below come from ``make check`` and from
``python -m jerboa.capacitance --design tests/cases/first_sizing.toml --extracted
build/extracted/jerboa_mixer.spice`` after ``signoff extract``, run on the
first sizing.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - DRC, Magic full rules and the kit's KLayout deck
     - clean
   * - LVS
     - 12 devices and 10 ports match
   * - area
     - 42,399 um2
   * - extracted wiring capacitance, all nets
     - 2875 fF
   * - rf to ground, extracted (by hand)
     - 3121.5 fF (3115.0 fF)
   * - bb0 to ground, extracted (by hand)
     - 15690.1 fF (15688.7 fF)

The hand calculation in ``jerboa.capacitance`` adds the MIM model, the switch
junctions and overlap from the kit's nfet_01v8_lvt model at 0.5 V, and the
wiring traced on the drawing and priced with Magic's sky130A densities.

Magic counts met4 over met3 inside every MIM as wiring, at 84.03 aF/um2. That
is 118 fF on rf and 628 fF on each baseband node, about 4% of each. The capm
layer lies between the two metals, so this part is an over-count, and the
extracted netlist that the benches simulate carries it. Without it the rf
parasitics come to 153 fF, close to the 0.15 pF in the design file.
