Equation model
==============

``jerboa.model`` predicts the input match, gain, noise figure and LO power of
``jerboa_rx`` from a handful of sizes and the device tables. The sizer uses it
to choose sizes, and the benches then measure the same figures in ngspice. Each
formula is recomputed in a test by a route of its own, and the model's main
figures are compared with ngspice in tests/test_model_mixer.py,
tests/test_model_tia.py and tests/test_model_lo.py. This note explains each
formula in turn and ends with a worked example at 433 MHz.

All impedances are in ohm, frequencies in Hz, and every voltage gain is over
the source's available voltage, half its open-circuit voltage, as the
specification measures it.

The signal path
---------------

The RF source Rs drives the rf pin through the external inductor Lin and its
series loss. The rf node carries the shunt capacitance Cin and four switches,
each of on-resistance Rsw, that connect it in turn to the four baseband nodes
for a quarter of the LO period. Each baseband node has Cbb to ground and the
input of one TIA half, whose input resistance is R_BB.

``FrontEnd`` holds these values at one LO frequency, together with the phase
count M (4) and the highest LO harmonic that the model keeps (7 by default).

Input impedance
~~~~~~~~~~~~~~~

The input impedance is equation (1) of A 5 to 31 GHz Four-Phase Mixer-First
Receiver, section II, with the inductor's loss added in series::

    Zin(w) = R_Lin + j w Lin + 1/(j w Cin) || (Rsw + gamma Z_BB(w - w0) || Z_SH)

Z_BB is the baseband load of one node at the offset from the LO, R_BB in
parallel with Cbb. The factor gamma is the round trip of a signal through the
mixer. The current into one baseband node is the RF current times c1, the first
Fourier coefficient of that switch's pulse train, and the M-step staircase of
baseband voltages gives M c1 of the node voltage back at the LO frequency. With
c1 = sinc(pi/M) / M this is::

    gamma = sinc^2(pi/M) / M          (2 / pi^2 = 0.2026 for four phases)

When Z_SH is large and Cbb holds each node over an LO period, the mixer alone
is the four-phase limit of Blocker Tolerant Software Defined Receivers,
tutorial slides, "Passive Mixers as High-Q Filters"::

    Rin = Rsw + 2 R_BB / pi^2

``rin_limit`` gives it, and ``FrontEnd.z_mixer`` the full mixer term.

Harmonic re-radiation
~~~~~~~~~~~~~~~~~~~~~

The baseband staircase also holds the LO harmonics n = kM - 1 and kM + 1, each
at 1/n of the fundamental. They drive current back into the source through the
switch, and that power is lost to the signal. Equations (2) and (3) of the
four-phase paper turn the loss into one shunt impedance at the fundamental::

    Z_SH = 1 / sum over n of 1 / (n^2 Z_BACK(n w0)^(*))
    Z_BACK(w) = Rsw + (Rs + R_Lin + j w Lin) || 1/(j w Cin)

The harmonics kM - 1 fold from the far side of their carrier, so their
Z_BACK is conjugated. With a resistive source and neither Lin nor Cin every
Z_BACK is Rs + Rsw. The sum of 1/n^2 over the odd harmonics from the 3rd up is
pi^2/8 - 1, so Z_SH is 4.28 (Rs + Rsw). The 3rd, 5th and 7th alone give
5.83 (Rs + Rsw). In the L-match, Cin shorts the source at the harmonics and
Z_BACK(3 w0) is capacitive, so the conjugated 3rd harmonic gives Z_SH an
inductive part.

The model keeps the harmonics up to the 7th, as the plan and equation (2) do.
Ideal switches with perfect edges re-radiate every harmonic, and real
switches with finite edges fewer. The section on accuracy below gives what each
choice does against ngspice.

The solved switched network
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Equations (1) to (3) hold each baseband node at its IF voltage over an LO
period, which needs Cbb to be a short at the LO and its harmonics. At 15 pF,
1/(w0 Cbb) is 24 ohm, comparable with Rsw, so the nodes ripple and the closed
form misses the L-match by several percent. ``FrontEnd.solved`` therefore also
solves the same ideal network exactly. The rf current flows at f + m f0 for m
a multiple of M, and each node holds every f + p f0. Switch k's window has the
Fourier coefficients c_n = sinc(n/M)/M exp(-j pi n/M) rotated by k, and the
sum over the M nodes couples rf harmonic m to q through::

    K[m, q] = M sum over p of c(m - p) Z_BB(f + p f0) c(p - q)

With the source's Thevenin impedance at each rf frequency on the diagonal,
one linear solve gives the rf currents, and from them Zin, S11 and node 0's
IF voltage. Driving the source at each harmonic instead gives the gain of a
tone there, which is how the source's noise folds. We keep 100 groups of M
harmonics, up to the 401st, which is within 0.2% of 400 groups. With Cbb
large the solution is the closed form with every harmonic, which a test
checks. The solved network assumes ideal switches with exact 1/M windows, and
it gives no noise figure.

Baseband TIA
~~~~~~~~~~~~

Each TIA half is a complementary inverter. The nfet gate is the input, the
pfet's gate is biased through Rb and coupled to the input through Cp, and RF
runs from the output to the input. In band both devices give gm::

    k  = Cp / (Cp + Cgg_p)
    Gm = gmn + k gmp
    ro = 1 / (gdsn + gdsp)

Nodal analysis of the half with a test current into its input gives the input
resistance and the voltage gain from input to output::

    R_BB = (RF + ro) / (1 + Gm ro)
    A    = -(Gm RF - 1) / (1 + RF / ro)

The gain passes through zero where Gm RF = 1, since there the current through
RF cancels the devices' own. Near that null a small error in Gm moves the gain
by decibels, which is why the sizer keeps Gm RF_min at least 3 at every corner
(design review, finding 7). R_BB is close to 1/Gm, so the feedback codes set
the gain and barely move the match.

``tia_half`` finds a half's operating point from the device tables. RF carries
no DC current, so input and output sit at the nfet's Vgs for the half's
current with Vds = Vgs, and the pfet's gate is set to deliver the same current
at Vsd = VDD minus that level. gm, gds and Cgg then come from the tables at
those points.

Conversion gain
~~~~~~~~~~~~~~~

The source's open-circuit voltage divides across Rs, Lin and the rf node, and
the voltage behind the switch is the fundamental of the baseband staircase,
sinc(pi/M) times the baseband amplitude. bb0 and bb2 are in antiphase, so the
differential I amplitude is twice one node's, and each TIA half multiplies it
by A. Over the available voltage::

    G = 4 |V_bb / Vs| |A|

``FrontEnd.baseband_gain`` gives 4 |V_bb / Vs| and ``FrontEnd.gain`` the
whole. Both are written for four phases.

Noise
~~~~~

For M phases the noise of a white source folds onto the baseband from every
harmonic that the switches pass, in the ratio::

    N = 1 / sinc^2(pi/M)             (1.234 for four phases)

This is the N of Blocker Tolerant Software Defined Receivers, tutorial
slides, "Mixer-First Receivers", and with a resistive source and a noiseless
TIA the noise factor is N (1 + Rsw/Rs).

The model generalises this to the L-match with the closed form's branches.
Behind the switch each harmonic n is a branch of impedance n^2 Z_BACK(n w0),
driven by n times the open-circuit voltage that a noise source produces at the
rf node at that harmonic. The fundamental is the branch n = 1. Source, Lin
loss and switch noise are added in power over the branches, and their ratio to
the source's noise in the fundamental branch is the mixer's part of the DSB
noise factor. The switch noise is one series source of 4kT Rsw at the rf node,
since exactly one switch conducts at a time.

The TIA's noise is referred to an open-circuit voltage in series with the
baseband source impedance Z_e, which is Z_BACK || Z_SH over gamma in parallel
with Cbb. For a resistive source Z_e is M (Rs + Rsw). The drain noise
4kT (gamma_n gmn + gamma_p gmp), the noise of RF, and the noise of Rb at the
pfet's gate filtered by Rb and Cp + Cgg_p, are each taken through the half's
nodal equations::

    v_bb^2 = 4kT (gamma_n gmn + gamma_p gmp) / Gm^2
    e_n^2  = drain |RF + Z_e|^2 / (Gm RF - 1)^2 + (4kT/RF) RF^2 |Gm Z_e + 1|^2 / (Gm RF - 1)^2

The tutorial slides write v_bb^2 = 4kT gamma / Gm, which is the first line with
one gamma for both devices and k = 1. The kit's BSIM4 models are far noisier
than the long-channel 2/3. At the TIA's bias the .noise runs of
tests/test_model_tia.py give 1.3 to 1.7 times 4kT gm for the nfet and 0.6 to 0.9
times for the pfet over the five corners, so the model takes gamma_n = 1.6 and
gamma_p = 0.8.

The source's noise is correlated between bb0 and bb2 and adds in amplitude on
the I output, while the two halves' noise adds in power, so the TIA adds
e_n^2 / (4 v_fund^2) to the noise factor, where v_fund^2 is the source's noise
at one node from the fundamental branch.

The bias resistor matters. Above the corner of Rb with Cp + Cgg_p its noise at
the pfet's gate falls as 1 / (Rb (Cp + Cgg_p)^2), and gmp / Gm of it reaches the
input, so Rb has to be far larger than the high-pass corner alone asks for.

LO power
~~~~~~~~

Each driver output swings the full supply into Cc in series with the switch
gate, once per LO period, and so draws C V^2 f from VDD::

    P_LO = M (Cc Cg / (Cc + Cg) + C_driver) VDD^2 f

The coupling Cc / (Cc + Cg) sets the gate's swing, 85% in the plan. With Rb
given, ``lo_power`` adds the power of each gate's square wave about Vb in Rb,
swing^2 duty (1 - duty) / Rb.

Delay and delay mismatch of an inverter chain
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A closed-form delay of C VDD / 2I leaves out the input slope, the
short-circuit current and the next stage's Miller charge, which all matter at
1.0 V. ``InverterChain`` therefore steps every node of the chain in time together. At each step both
devices' drain currents come from the tables at the node's and its input's
voltages, and the drain, gate-drain and next-stage gate capacitances from the
tables at their terminal voltages, so each node's slope comes from a
tridiagonal capacitance matrix. The first input is a 50 ps ramp from rail to
rail. ``chain_delay`` gives the delay from the input's VDD/2 crossing to the
output's for either output edge.

``delay_sigma`` perturbs each device's threshold by 5 mV in turn and takes the
slope of the chain's delay. Each slope times the device's sigma_vth from the
mismatch table, added in power over every device, is the chain's sigma. The
kit draws one independent offset per device. In the lvt pfet a threshold
offset also moves the mobility term, so its current moves by less than gm/ID
times the offset. The share comes from the mismatch table's own ratio of sigma
ID/ID to gm/ID sigma Vth (Device tables, "Mismatch"), taken linear in |Vgs|
between its two gate biases.

Accuracy against ngspice
------------------------

Each figure below comes from the benches of the test file named with it, run
on this commit. Errors are the model's
over the simulation's, less one.

Mixer with ideal switches
~~~~~~~~~~~~~~~~~~~~~~~~~

tests/test_model_mixer.py runs four ideal-timed ``sw`` switches in a
transient, 32 points per LO period, 100 LO periods of settling and then one
whole IF period. Zin comes from single-bin DFTs of the port voltage and
current at the tone, and the baseband gain from bb0 - bb2 at the IF. Rsw is
55 ohm, R_BB 1250 ohm and Cbb 15 pF throughout, and the L-match is that of the
worked example below.

.. list-table:: Mixer formulas against the transient
   :header-rows: 1

   * - case
     - simulated Zin (ohm)
     - formula
     - Zin error
     - gain error
   * - current drive
     - 305.7 - j35.9
     - Rsw + gamma Z_BB, no Z_SH
     - -0.51%, +1.2 degrees
     -
   * - current drive
     - 305.7 - j35.9
     - Rsw + 2 R_BB / pi^2
     - +0.15% in magnitude
     -
   * - current drive, R_BB = 600 ohm
     - 176.9 - j13.4
     - Rsw + 2 R_BB / pi^2
     - -0.48% in magnitude
     -
   * - 50 ohm source, no L-match
     - 217.4 - j24.5
     - closed form to the 7th
     - +6.70%, +2.8 degrees
     - +4.40%
   * - 50 ohm source, no L-match
     - 217.4 - j24.5
     - closed form to the 401st
     - -0.93%, +3.2 degrees
     - +0.54%
   * - 50 ohm source, no L-match
     - 217.4 - j24.5
     - solved network
     - -0.36%, -0.2 degrees
     - +0.36%
   * - L-match
     - 55.2 + j8.2
     - closed form to the 7th
     - +1.94%, -7.6 degrees
     - +9.84%
   * - L-match
     - 55.2 + j8.2
     - closed form to the 401st
     - +7.61%, -1.9 degrees
     - -1.24%
   * - L-match
     - 55.2 + j8.2
     - solved network
     - +0.15%, -0.3 degrees
     - +0.53%

With the L-match the simulated S11 is -20.8 dB, the closed form gives
-23.8 dB to the 7th harmonic and -19.4 dB to the 401st, and the solved network
-20.9 dB. The four-phase limit and the solved network hold within 1%, while the
closed form misses the L-match by up to 10% because the ripple of Cbb is left
out. Those cases stay in the tests as expected failures and on the pending
list. With Lin at 60 nH and 15 nH the sign of Im(Zin) is right in every form,
and the solved network is within 0.4%. A model that takes gamma as 1 instead
of 2/pi^2 misses the 50 ohm case by 77%, so the comparison would catch the
planted fault of the plan.

The noise factor weighs the noise that each harmonic branch folds onto the
IF. The same transient, run at 256 points per LO period, drives a source tone
at each harmonic where it folds onto the IF, 1298, 2166 and 3030 MHz, and
measures the I output.

.. list-table:: Harmonic folding of the L-match, gain error
   :header-rows: 1

   * - harmonic
     - closed form
     - solved network
   * - 3rd
     - +16.9%
     - +0.32%
   * - 5th
     - +13.0%
     - +0.56%
   * - 7th
     - +11.1%
     - +0.45%

The sizer should take Zin, S11 and the gains from the solved network. The
closed form stays for insight and for the noise factor, whose harmonic weights
it reads about 10 to 17% high at this Cbb, as it does the fundamental's.

TIA half
~~~~~~~~

tests/test_model_tia.py builds halves of kit devices at each corner, with the
pfet's bias from ``tia_half``, and runs .op, .ac and .noise. The sizings are
nfet 20/0.5 with pfet 20/0.5 at 22 uA and pfet 20/0.35 at 15 uA, with Cp = 2 pF,
Rb = 20 Mohm and RF of 5, 10 and 20 kohm.

.. list-table:: TIA formulas against ngspice, over five corners
   :header-rows: 1

   * - figure
     - largest error
   * - current per half from the tables
     - 1.7% (sf_cold, pfet 20/0.35)
   * - input level
     - 1.0 mV
   * - R_BB at 1 MHz
     - 1.2%
   * - voltage gain at 1 MHz
     - 2.0%
   * - output noise at 1 and 5 MHz, in power
     - -13% to +9%

The current's error is almost all width. The kit's corner shift of the
threshold has a term in 1/W of the total width, so at the skewed corners a
20 um device carries 0.5 to 2% more or less current per um than the 10 um table
device, and the gain errors follow it. At 1 MHz flicker noise is 4 to 17% of
a half's noise power, nearly all of it the pfet's, and the model has no flicker
term. Rb's noise is 1 to 2% of a half's at this size.

For the gain null of finding 7 the test steps RF to Gm RF = 0.5, 1.2, 2 and 3.
The gain changes sign between 0.5 and 2 in the model and in ngspice, and a 5%
change of Gm moves it by under 0.7 dB at Gm RF = 3 against more than 2 dB at
1.2, in both.

LO chain
~~~~~~~~

tests/test_model_lo.py drives the loads from a kit inverter at 433 MHz and
subtracts the inverter's unloaded power, runs chains of four inverters in a
transient at three corners, and runs 40 copies of each chain under the kit's
mismatch models at tt with a fixed seed.

.. list-table:: LO power at tt
   :header-rows: 1

   * - load
     - model (uW)
     - ngspice (uW)
     - error
   * - 1 pF in series with 200 fF, driver 4/0.15 and 8/0.35
     - 72.17
     - 72.28
     - -0.2%
   * - the same behind a driver 8/0.15 and 24/0.35
     - 72.17
     - 77.03
     - -6.3%
   * - 1 pF in series with the gate of a 40/0.15 switch, with Rb
     - 14.00
     - 15.57
     - -10.1%

The strong driver kicks its output past each rail through its own gate-drain
capacitance and moves 188 fC a period through Cc against C V = 167 fC. That
case stays as an expected failure.

.. list-table:: Delay of four inverters
   :header-rows: 1

   * - chain
     - corner
     - rise error
     - fall error
   * - minimum, 0.42/0.15 and 0.42/0.35, into 2 fF
     - tt
     - -18.6%
     - -20.0%
   * - minimum
     - ss_cold
     - -28.9%
     - -31.0%
   * - minimum
     - ff_hot
     - -8.4%
     - -8.8%
   * - taper, 1/0.15 and 2/0.35 times 1, 3, 9 and 27, into 200 fF
     - tt
     - -7.2%
     - -6.1%
   * - taper
     - ss_cold
     - -8.9%
     - -6.7%
   * - taper
     - ff_hot
     - -4.0%
     - -2.6%

The minimum chain misses because the tables hold 5 um fingers, and the kit's
narrow-width bins give a 0.42 um nfet about 25% less current at tt. The
ss_cold case misses the 25% limit of the test and stays as an expected
failure. The sizer must not use fingers under about 2 um until the tables hold
narrow ones.

.. list-table:: Delay sigma at tt, 40 Monte Carlo samples
   :header-rows: 1

   * - chain
     - model rise / fall (ps)
     - ngspice rise / fall (ps)
   * - minimum
     - 9.56 / 11.02
     - 10.95 / 12.04
   * - taper
     - 6.09 / 7.15
     - 8.48 / 6.33
   * - minimum pair, loaded by a third stage
     - 4.46 / 7.22
     - 5.25 / 7.11

A minimum inverter pair has a delay sigma of 5.3 ps on the rising edge and
7.1 ps on the falling one in these runs, where the plan's LO section has 22 ps.
The 5 ps target for a whole path is therefore nearer than the plan assumed,
though the first stages must still be a few um wide.

Worked example
--------------

The example evaluates every formula on the plan's first sizing at 433 MHz,
with the tone 1 MHz above the LO.

.. list-table:: Inputs
   :header-rows: 1

   * - item
     - value
   * - switches, Cbb, Cin
     - tests/cases/first_sizing.toml: 40/0.15 um, 15 pF per node, 3 pF
   * - source and Lin
     - 50 ohm, 35 nH with Q = 30 at 433 MHz (R_Lin = 3.2 ohm)
   * - TIA half
     - 22 uA, nfet 20/0.5 um, pfet 20/0.5 um, Cp = 2 pF, Rb = 20 Mohm, RF = 10 kohm
   * - switch drive
     - gate 0.95 V above the baseband level, 85% of VDD coupled

Rsw comes from the switch table at that gate and source. The gate
capacitance is the table's Cgg of the switch averaged over the gate's swing,
and Cc follows from the coupling. The current is held at 22 uA at every corner
here, while the real bias will move it (design review, finding 5), and the
capacitors are nominal at every corner. The wiring of the extracted mixer adds
to Rsw and is not in the example.

The table below was made by ``make model-example`` from the device tables of
this commit.

.. include:: model_example.rst

At tt the solved network puts the first sizing's S11 at -32.9 dB at the tone
and -18.2 dB and -22.9 dB at the 400 and 450 MHz ends of the band, with
24.4 dB of conversion gain. The worst corner is fs_hot, where the slow nfet
raises Rsw to 80 ohm and S11 at 400 MHz is -14.5 dB. The DSB noise figure of
10.8 dB at tt is mostly the TIA's, since a noiseless TIA would leave 3.2 dB.
That is within the specification's 14 dB but not near the plan's estimate of
6.5 dB, which took the long-channel drain noise; the sizer will need more Gm or
a larger RF to buy it back. The LO power into the four gates alone is 63 uW
at tt, and the drivers' own capacitance comes on top of it.
