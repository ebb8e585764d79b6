Device tables
=============

The sizer and the equation model read every figure of nfet_01v8_lvt and
pfet_01v8_lvt from tables that batch ngspice runs make from the kit's models,
at each of the five corners of the specification. ``make tables`` builds them
into build/tables/ on every CI run, and ``jerboa.devices`` reads them. Nothing
in the tables is typed in by hand: the corners come from
signoff/jerboa_rx.limits.toml and the devices from the kit's combined library.

The table device
----------------

Every figure is per um of total width, for fingers of 5 um. The device that
ngspice runs has two such fingers around one inner drain, with source and drain
diffusions as ``jerboa.layout.mosfet`` draws them, so the drain junction per um
is that of any device with an even number of fingers. A pfet's voltages and
currents are given as magnitudes.

.. list-table:: Table device
   :header-rows: 1

   * - item
     - value
   * - width
     - 10 um, nf = 2
   * - drain
     - ad = 1.4 um2, pd = 10.56 um (one inner region of 0.28 um)
   * - source
     - as = 2.9 um2, ps = 21.16 um (two outer regions of 0.29 um)
   * - nfet lengths
     - 0.15, 0.18, 0.25, 0.35, 0.5, 0.75 and 1 um
   * - pfet lengths
     - 0.35, 0.5, 0.75 and 1 um

What the tables hold
--------------------

Each corner has one file, build/tables/CORNER.npz, beside a record
CORNER.json that names the kit, the model library, the corner, the grid, the
ngspice version and the series resistance of each length.

.. list-table:: Grid
   :header-rows: 1

   * - axis
     - points
   * - Vgs
     - 0 to 1.8 V in 25 mV steps
   * - Vds
     - 0 to 45 mV in 5 mV steps, then 50 mV to the corner's VDD in 25 mV steps
   * - Vsb
     - 0 to 0.8 V in 0.1 V steps
   * - length
     - the device's lengths above

.. list-table:: Figures
   :header-rows: 1

   * - name
     - unit
     - meaning
   * - id
     - A/um
     - drain current, read by a zero-volt source in series with the drain
   * - gm, gds, gmb
     - S/um
     - terminal transconductance, output conductance and body transconductance
   * - cgg, cgs, cgd, cdb
     - F/um
     - terminal capacitances at low frequency, with overlaps and junctions
   * - vth
     - V
     - BSIM4's threshold
   * - ft, gm_id, gm_gds
     - Hz, 1/V, none
     - gm / (2 pi cgg), gm / id and gm / gds, worked out at each lookup

Cgs is the gate charge that the source moves, Cgd the gate charge that the
drain moves, and Cdb the bulk charge that the drain moves, each taken with the
other terminals held.

The switch table holds the conductance of an nfet_01v8_lvt with its drain
10 mV above its source and its bulk at ground, for gate voltages from 0 to
1.8 V in 25 mV steps and source voltages from 0.3 to 0.7 V in 50 mV steps, at
lengths of 0.15, 0.18, 0.25, 0.35 and 0.5 um. It serves the boosted-gate mixer
switch and the feedback bypass switch.

The mismatch table, build/tables/mismatch.json, holds the spread of Vth and of
the drain current for sixteen sizes at tt, and the Pelgrom coefficient A_VT
of each device.

How they are made
-----------------

``make tables`` runs ``python -m jerboa.devices build``. Each corner takes
three decks: one for every nfet length, one for every pfet length, and the
switch. Each deck sweeps Vgs and Vds nested, once for each Vsb, and writes the
operating-point values of every device with ``wrdata``. The mismatch table
takes one deck per size. The 31 runs go to a pool with one worker per core,
each in a folder of its own under build/tables/runs/ and each with one thread
(``set num_threads=1``). The start-up file sets HSPICE compatibility as the
kit's own does, so W is the total width of a multi-finger device, as in
signoff's benches.

Before it writes anything, the build checks that the current of each device at
Vgs = Vds = 0.5 V and its shortest length rises from ss to tt to ff. A build
that fails leaves no table behind. doc/budgets.rst records the build time.

Terminal figures
----------------

The kit's subcircuits put a diffusion resistance rsh nrs in series with the
source and with the drain. For the table device that is 6.46 ohm on each side
of the nfet and 21.86 ohm on each side of the pfet, or 64.6 and 218.6 ohm um.
ngspice reports gm, gds, gmbs and the capacitances of the device inside these
resistances, while a circuit sees them from outside. Below threshold the two
agree, but above it the reported figures are wrong by several per cent, and in
places by much more. The second table of the accuracy study under Checks shows
how far: up to 17% for the nfet's gm and gds in triode and 35% for the pfet's
Cgd in strong inversion.

The tables therefore hold terminal figures. Each sweep deck first runs an AC
analysis in strong inversion, and the ratio of the reported gm to the AC
drain current gives the resistance R. With Rs = Rd = R and
D = 1 + (gm + gmbs) R + 2 gds R, the terminal conductances are the reported
ones over D. The capacitances follow from the same network at low frequency,
where the inner source and drain move by the signal current times R and the
gate and bulk charges follow the inner nodes. A test compares R with the kit's
expressions for rsh and nrs, and the second simulation below compares every
terminal figure with an AC run.

Lookups
-------

``jerboa.devices.load(corner)`` reads a corner's file once per process.
``lookup(device, quantity, length, vgs, vds, vsb)`` returns one figure per um,
``switch_resistance(gate, source, length, width)`` the on-resistance in ohm,
and ``sigma_vth(device, width, length)`` the threshold spread in V from A_VT.

Along each voltage axis a lookup takes a cubic through the four nearest grid
points. It interpolates the logarithm wherever the values are positive,
because currents and conductances are near exponential in Vgs below
threshold. Near Vds = 0, where the current and gm vanish, it interpolates the
values themselves along Vds. Lengths are never interpolated. The kit's models
are binned in length, and a threshold that rolls off differently in each bin
leaves the current between two table lengths unknown below threshold, so a
lookup takes one of the table's lengths or fails.

A point outside the grid raises an error that names the variable and the
range, for example "vgs = 1.9 V is outside the table's range 0 to 1.8 V (nfet
at tt)". A missing, garbled or damaged table file and a record made for
another corner each raise an error too.

Checks
------

tests/test_devices.py holds these checks, and CI runs them on the tables it
has just built.

.. list-table::
   :header-rows: 1

   * - check
     - limit
   * - two points off the voltage grid for each device at every corner, against a
       second simulation of that device alone (.op for ID and Vth, one AC run per
       terminal for the other figures)
     - 2% for ID and gm, 1% for the others
   * - below threshold, gm/ID from the table against 1/(n UT) with n from the
       slope of the table's own ln ID, and gm/ID at the midpoints against that slope
     - 3% above the bound, 5% from the slope
   * - switch resistance at a 1.5 V gate and a 0.55 V source against 1/gds at
       Vds = 5 mV, at every corner
     - 3%
   * - ID at a fixed bias rises from ss to tt to ff, and fails with two corners
       swapped
     - strict order
   * - series resistance against the kit's rsh nrs
     - 0.1%
   * - A_VT against the kit's sw_mm_vth0, and each size's sigma Vth against
       sw_mm_vth0 / sqrt(W L)
     - 10%, and three standard errors
   * - sigma ID/ID against gm/ID times sigma Vth where gm/ID is above 15 /V
     - 15%

``make study-table-accuracy`` compares lookups with the second simulation at
random points, 20 per device and region at every corner (seed 5). The tables
below are its output at commit e538b4f, the largest error over the five
corners in per cent. Weak inversion has Vgs from 0.05 to 0.4 V, moderate 0.4
to 0.8 V and strong 0.8 to 1.8 V, all with Vds above 50 mV; triode has Vgs
from 0.3 to 1.8 V and Vds from 1 to 50 mV.

======  ======  =====  ========  ======  ======
device  figure  weak   moderate  strong  triode
======  ======  =====  ========  ======  ======
nfet    id      0.241  0.015     0.147   0.343
nfet    gm      0.036  0.023     0.147   0.343
nfet    gds     0.980  0.249     0.096   0.037
nfet    gmb     0.974  0.026     0.147   0.343
nfet    cgg     0.007  0.003     0.003   0.001
nfet    cgs     0.055  0.030     0.273   0.289
nfet    cgd     0.122  0.028     0.024   0.008
nfet    cdb     0.076  0.026     0.021   0.008
nfet    vth     0.000  0.000     0.000   0.000
pfet    id      1.501  0.021     0.139   0.300
pfet    gm      0.097  0.024     0.139   0.117
pfet    gds     0.735  0.908     0.006   0.886
pfet    gmb     1.071  0.125     0.142   0.588
pfet    cgg     0.010  0.010     0.010   0.010
pfet    cgs     0.089  0.083     0.244   5.911
pfet    cgd     0.120  0.028     0.036   0.038
pfet    cdb     0.126  0.024     0.039   0.047
pfet    vth     0.002  0.002     0.002   0.004
======  ======  =====  ========  ======  ======

The study also holds BSIM4's own figures against the same second simulation,
taken as if the series resistance were zero:

======  ======  =====  ========  ======  ======
device  figure  weak   moderate  strong  triode
======  ======  =====  ========  ======  ======
nfet    gm      0.006  2.507     5.592   17.297
nfet    gds     0.917  2.507     5.592   17.297
nfet    gmb     0.974  2.507     5.592   17.297
nfet    cgg     0.002  0.982     1.916   0.039
nfet    cgs     0.004  1.686     3.085   0.362
nfet    cgd     0.000  0.444     1.611   0.332
nfet    cdb     0.000  0.274     0.674   6.858
pfet    gm      0.559  2.022     8.695   5.432
pfet    gds     0.735  2.022     8.695   5.432
pfet    gmb     0.985  2.022     8.695   5.432
pfet    cgg     0.295  1.392     2.363   0.037
pfet    cgs     0.499  1.857     4.240   10.026
pfet    cgd     2.459  11.290    34.892  0.562
pfet    cdb     0.086  0.449     2.480   2.472
======  ======  =====  ========  ======  ======

The 5.9% on the pfet's Cgs comes from a point at tt with L = 0.5 um,
|Vgs| = 0.3018 V, |Vds| = 1.6 mV and Vsb = 0.3919 V. A second simulation of
that point alone gives Cgs = -0.0069 fF/um there, a small difference of the
overlap and the intrinsic term, and the table reads -0.0073 fF/um. The study
leaves out 197 conductances under 1e-11 S/um. Below that level the AC runs see
ngspice's gmin of 1e-12 S across each junction of the 10 um device, which the
operating-point values leave out.

Thresholds and switch resistance
--------------------------------

The two tables below are the output of ``python -m jerboa.devices report`` on
the tables of commit e538b4f. The threshold is BSIM4's, at |Vds| = 0.5 V and Vsb = 0.

======  ======  =====  =======  ======  =======  ======
device  L (um)  tt     ss_cold  ff_hot  sf_cold  fs_hot
======  ======  =====  =======  ======  =======  ======
nfet    0.15    0.594  0.690    0.510   0.599    0.598
nfet    0.18    0.570  0.673    0.469   0.587    0.562
nfet    0.25    0.572  0.652    0.501   0.582    0.570
nfet    0.35    0.536  0.619    0.462   0.554    0.526
nfet    0.5     0.518  0.600    0.444   0.541    0.502
nfet    0.75    0.495  0.575    0.422   0.521    0.476
nfet    1       0.483  0.563    0.411   0.511    0.463
pfet    0.35    0.336  0.583    0.108   0.640    0.044
pfet    0.5     0.408  0.648    0.187   0.710    0.119
pfet    0.75    0.438  0.668    0.226   0.730    0.158
pfet    1       0.444  0.670    0.237   0.731    0.168
======  ======  =====  =======  ======  =======  ======

Switch resistance times width in ohm um, L = 0.15 um, source at 0.55 V:

=====  ======  ========  ======  =======  ======
gate   tt      ss_cold   ff_hot  sf_cold  fs_hot
=====  ======  ========  ======  =======  ======
1.1 V  430754  15949618  64115   542089   459095
1.5 V  2302    2624      2092    1600     3194
=====  ======  ========  ======  =======  ======

Mismatch
--------

The mismatch decks load the kit's tt_mm section, in which every instance draws
its own threshold offset sw_mm_vth0 N(0, 1) / sqrt(W L) when ngspice reads the
netlist. The lvt devices have no other mismatch term in this kit. Each size
runs 200 instances with a seed of its own (1 to 16, fixed), at |Vds| = 0.5 V
and |Vgs| of 0.55 V and 0.8 V, which gives each sigma within about 5% (one
standard error). The figures below come from the same report as the tables
above.

======  ========  ==========  ==============  =========================  ========================  ===============  ==============
device  W/L (um)  area (um2)  sigma Vth (mV)  sigma ID/ID at 0.55 V (%)  sigma ID/ID at 0.8 V (%)  ratio at 0.55 V  ratio at 0.8 V
======  ========  ==========  ==============  =========================  ========================  ===============  ==============
nfet    1/0.15    0.15        14.67           31.54                      13.39                     0.97             0.93
nfet    2/0.15    0.3         9.76            20.51                      8.12                      0.96             0.92
nfet    5/0.15    0.75        5.79            12.40                      4.54                      0.97             0.93
nfet    5/0.5     2.5         3.39            6.39                       2.14                      0.98             0.99
nfet    10/0.5    5           2.41            4.55                       1.52                      0.99             0.99
nfet    20/0.5    10          1.64            3.13                       1.04                      0.99             0.99
nfet    20/1      20          1.35            2.23                       0.79                      0.99             1.01
nfet    40/1      40          0.83            1.37                       0.49                      0.99             1.01
pfet    1/0.35    0.35        18.80           9.58                       4.64                      0.77             0.65
pfet    2/0.35    0.7         13.56           7.10                       3.42                      0.78             0.66
pfet    5/0.35    1.75        8.21            4.96                       2.32                      0.81             0.70
pfet    5/0.5     2.5         7.28            6.31                       2.74                      0.86             0.75
pfet    10/0.5    5           5.19            4.49                       1.95                      0.86             0.75
pfet    20/0.5    10          3.41            2.96                       1.28                      0.86             0.75
pfet    20/1      20          2.23            2.37                       0.98                      0.87             0.76
pfet    40/1      40          1.88            1.99                       0.83                      0.87             0.76
======  ========  ==========  ==============  =========================  ========================  ===============  ==============

The ratio is sigma ID/ID over gm/ID times sigma Vth, with BSIM4's own gm.

A_VT is 5.50 mV um for the nfet and 11.18 mV um for the pfet, against 5.456 and
10.89 mV um in the kit's models_global.spice.

For the nfet the ratio lies between 0.92 and 1.01 at both biases. For the pfet
it is only 0.65 to 0.87, because both biases lie above its threshold, where a threshold shift also moves BSIM4's
mobility term. The LO sizer should take a pfet's current spread from this
table, not from gm/ID times sigma Vth.

Plots
-----

``make plots`` draws these figures from the tables. The committed ones are byte
for byte those that ``make plots`` draws from the tables that ``.ci/run`` built
on a clean clone of commit f3e6537, whose table code is that of e538b4f.

.. image:: devices/gm_id.png
   :alt: gm/ID against ID/W for both devices at L = 0.5 um, every corner

.. image:: devices/gm_gds.png
   :alt: gm/gds against gm/ID

.. image:: devices/ft.png
   :alt: ft against gm/ID

.. image:: devices/switch.png
   :alt: switch resistance times width against gate voltage, L = 0.15 um, source at 0.55 V

.. image:: devices/mismatch.png
   :alt: sigma Vth against 1/sqrt(W L) with the fitted A_VT

Facts for the design
--------------------

- The kit's sf section makes the nfet faster than tt (Vth 27 mV lower, mobility
  5% higher) and the pfet slower (|Vth| 149 mV higher, mobility 10% lower), as
  its parameters_fet_sf.spice sets them, and fs does the reverse, although the library's own header calls sf "Slow N/Fast
  P". The specification names corners by the kit's sections, so sf_cold is a
  cold corner with a fast nfet and a slow pfet, and fs_hot a hot one with a
  slow nfet and a fast pfet. The tables follow the kit.
- The mixer switch is weakest at fs_hot, not at ss_cold: 3194 ohm um at a
  1.5 V gate against 2624 ohm um at ss_cold.
- The lvt pfet's threshold falls to 0.108 V at ff_hot and 0.044 V at fs_hot for
  L = 0.35 um. Such a pfet is not off at Vgs = 0 there, which matters for the
  TIA's pfet current source and for the pump and level shifters.
- At a 1.1 V gate and a 0.55 V source the switch is off at every corner, at
  64 kohm um or more, which the boosted gate drive of the plan relies on.

What the tables leave out
-------------------------

- One finger width. The kit bins its models in width too, and fingers much
  narrower than 5 um differ.
- Lengths between the table's lengths.
- Vds above VDD, reverse Vds and forward body bias.
- Noise, gate leakage and ngspice's gmin.
- Mismatch at the other corners, and any mismatch of a term other than the
  threshold, which the kit's lvt models do not vary.
- The corners' res and cap keys, which select resistor and capacitor parameters
  that the fet models do not read.
