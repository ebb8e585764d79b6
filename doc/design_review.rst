Design review
=============

The plan of ``jerboa_rx`` was reviewed before design work began, and every
finding changed the plan. This table keeps each finding with the test or run
that covers it in this project. A row names the item of the plan's order of
work that will cover it, until that test or run exists.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - failing case
     - severity
     - fix in the plan
     - covered by
   * - 1
     - A single Dickson stage lifts VBOOST only to 0.94 V at tt and 0.63 V at
       ss_cold after 0.3 us. The bypass switches then stay open, every code
       behaves as code 7 and the model bench misses by about 18 dB at code 0.
       DC analyses leave the unclocked pump near VDD less a threshold.
     - fatal
     - A cross-coupled doubler with pfet output switches and a clamp to 1.4 to
       1.7 V. The rx bench prints VBOOST, and DC benches drive it directly.
     - planned in items 6, 12 and 14
   * - 2
     - A trnoise NF from about 2 us of record has a bandwidth-time product
       near 2 and scatters by several dB between runs. The 3rd to 9th LO
       harmonics carry most of the switch noise, and through ``jerboa_rx`` no
       switch can be held on.
     - fatal
     - A noise bench on the composed extracted mixer and TIA with gate
       pulses from the lo bench, a step of at most 50 ps, B T of at least 50 in
       CI and 200 by make, and nf_check with switch 0 driven directly.
     - planned in item 13
   * - 3
     - The plan's bench costs add up to 145 to 211 CPU minutes, far past the
       60 minute limit of CI on 2 cores.
     - fatal
     - NF at three corners, a short iq form, every code in one model deck, the
       2/pi^2 fault against committed results and recorded CPU times.
     - CPU times in doc/budgets.rst, read by ``make budgets`` in every CI run
       from the one whole sign-off run (layout checks so far)
   * - 4
     - A minimum C2MOS divider loaded by two NOR inputs mis-divides, and small
       LO stages give about 1 degree sigma of I/Q error, so mean plus 3 sigma
       passes the 3 degree limit.
     - serious
     - Divider output buffers, and a sizer that holds the path delay sigma to
       5 ps from the mismatch tables.
     - The model's delay sigma of inverter chains against 40 Monte Carlo
       samples (tests/test_model_lo.py). A minimum inverter pair measured 5.3
       and 7.1 ps per edge there, not 22 ps. The divider with its buffers
       divides at the five corners loaded by the mixer
       (tests/test_lo_netlist.py). 30 mismatch samples of the lo bench at tt
       give 1.99 degrees sigma of I/Q error, past the row (doc/lo.rst), and
       the sizer does not yet size the stages for mismatch.
   * - 5
     - The res_xhigh_po of the constant-gm reference raises the TIA current
       1.48 times at ff_hot, which takes 30 uA at tt to about 427 uW in all.
     - serious
     - 20 to 25 uA at tt, and the sizer closes the power budget at the worst
       corner.
     - The sizer holds gm R of the constant-gm bias over the corners and closes
       the budget at ff_hot, 305.9 uW against its margin of 380 uW
       (``make size``; tests/test_sizer.py,
       test_power_closes_at_the_worst_corner). ngspice leaves out the
       temperature coefficient of res_xhigh_po, so the sizer budgets for the
       silicon's spread. The rx bench's power row is planned in item 12.
   * - 6
     - At 30 uA Gm is 0.86 mS and R_BB about 1.25 kohm, so RF = 4 kohm gives
       16.8 dB of gain at tt, short of the 20 dB row.
     - serious
     - RF from the device tables, with a default of 8 to 12 kohm.
     - The R_BB and gain formulas against ngspice .ac of a TIA half of kit
       devices at five corners, within 1.2% and 2.0%
       (tests/test_model_tia.py, test_input_resistance_and_gain_against_the_model).
       At 22 uA the model gives Gm = 0.66 mS and R_BB = 1.74 kohm at tt
       (``make model-example``). The sizer sets RF from the tables for 22 dB
       at every corner, and the path bench gave 23.7 to 25.3 dB at the five
       corners (``make path-corners``, doc/sizer.rst). The model bench is
       planned in item 14.
   * - 7
     - RF = R0 (1 + code) with R0 near 1 kohm puts code 0 on the TIA's gain
       null, where a 5% error in Gm moves the gain by 3 dB.
     - serious
     - RF = RF_min + code R_step with Gm RF_min at least 3 at every corner.
     - The null in model and ngspice at five corners, and the gain's
       sensitivity to Gm at Gm RF = 3 and 1.2 (tests/test_model_tia.py,
       test_finding_7_gain_changes_sign_between_half_and_twice_one_over_gm and
       test_finding_7_five_percent_of_gm_moves_the_gain_under_1_db_at_gm_rf_3).
       The sizer keeps Gm RF_min at least 3 at every corner, 3.17 at ff_hot
       for the default design (tests/test_sizer.py,
       test_gm_rf_min_at_every_corner). The model bench per code is planned in
       item 14.
   * - 8
     - lo_gap is measured on inner nets, which a bench cannot probe under a
       layout fault, so the overlap fault cannot be caught.
     - serious
     - lo0 to lo3 and g0 to g3 labelled on metal in the top cell.
     - planned in item 8. The mixer's g0 to g3 are labelled on met2
       (tests/test_mixer_layout.py).
   * - 9
     - A stopped, mis-dividing or runt LO leaves the smallest gap positive or
       empty, and lo_gap passes.
     - serious
     - The lo post-script demands the expected crossings, period and a duty of
       15 to 35% per phase.
     - tests/test_lo_bench.py with a stopped clock, a divide-by-four, a runt
       pulse, duties of 14, 15.5, 34.5 and 36%, a 400 MHz record and phases
       out of order. The lo bench at five corners (``make lo-corners``,
       doc/lo.rst). The crossing runs are planned in item 16.
   * - 10
     - Items 1, 4 and 7 of the first order of work were several times three
       hours each.
     - serious
     - Seventeen items of about three hours each.
     - the issue list

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 11
     - The power row averages the power of the ideal clk_p and clk_n sources.
       A capacitive input gives back on the falling edge what it took on the
       rising one, so that average is near zero while a real clock driver
       draws C VDD^2 f from its supply.
     - serious
     - The rx bench counts each clock input as VDD times the average of the
       current its source delivers. The rule stands in the pending row of the
       power figure until the bench exists.
     - ``make study-clock-power``. The lo bench counts each clock source as
       VDD times the current it delivers, 17.6 uW for the two at tt
       (doc/lo.rst). The rx bench is planned in item 12.

The study ``make study-clock-power`` drives 15 fF and the input of a clock
inverter (pfet 8/0.35, nfet 4/0.15) from ideal 1.0 V sources at 866 MHz and
averages over ten whole periods at tt. Its results are below.

.. list-table::
   :header-rows: 1

   * - load
     - net average of V I
     - VDD times the delivered current
   * - 15 fF
     - 0.06 uW
     - 12.99 uW
   * - clock inverter input
     - 3.63 uW
     - 17.23 uW

The 15 fF result equals C VDD^2 f = 12.99 uW, so the net average would hide
about 26 uW over the two clock pins.

Findings of the project's own runs
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 12
     - At 1.0 V the LO generation of the plan cannot meet both the power row
       and the iq_phase row. Its I/Q sigma falls only as the square root of
       its power: 2.0 degrees at 333 uW and 0.89 degrees at 1.09 mW at
       ff_hot, where about 200 uW is its share of the 400 uW row.
     - fatal
     - none yet; the plan's LO generation needs a review
     - ``make study-lo-sizes`` and the lo bench under mismatch (doc/lo.rst);
       the rows miss:lo:power and miss:lo:iq_phase of the pending list
