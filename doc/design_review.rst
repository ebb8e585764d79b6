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
     - The doubler of jerboa_bias clocked by jerboa_lo, from a supply ramp
       and from the all-off state at five corners (``make bias-corners``,
       doc/bias.rst). With a diode clamp VBOOST settled at 1.76 V at
       ss_cold. With the regulated clamp it settles at 1.448 to 1.606 V at
       every corner from both starts. At ss, -40 C and 0.95 V the retimed NOR
       LO stopped and the pump with it, and the NAND LO runs there
       (doc/bias.rst).
       The rx bench takes VBOOST from the pump at the five corners in every
       sign-off run, 1.460 to 1.661 V, and fails when it leaves 1.4 to 1.7 V
       or drifts (doc/rx.rst). The model bench is planned in item 14.
   * - 2
     - A trnoise NF from about 2 us of record has a bandwidth-time product
       near 2 and scatters by several dB between runs. The 3rd to 9th LO
       harmonics carry most of the switch noise, and through ``jerboa_rx`` no
       switch can be held on.
     - fatal
     - A noise bench on the composed extracted mixer and TIA with gate
       pulses from the lo bench, a step of at most 50 ps, B T of at least 50 in
       CI and 200 by make, and nf_check with switch 0 driven directly.
     - planned in item 13. The rx bench shows the cost of the whole front
       end: one IF period after 40 LO periods takes 2.0 to 2.6 CPU minutes a
       corner on the schematic (doc/budgets.rst), so a trnoise run through
       ``jerboa_rx`` with B T of 50 in a 1 MHz band, 50 us, would take about
       2 CPU hours a corner before extraction.
   * - 3
     - The plan's bench costs add up to 145 to 211 CPU minutes, far past the
       60 minute limit of CI on 2 cores.
     - fatal
     - NF at three corners, a short iq form, every code in one model deck, the
       2/pi^2 fault against committed results and recorded CPU times.
     - CPU times in doc/budgets.rst, read by ``make budgets`` in every CI run
       from the one whole sign-off run: the layout checks, and the rx, lo and
       iq benches' CPU seconds a corner and a sample against the plan's
       lines, with the projection for the extracted netlist. In the 2-core CI
       run of 8b33b86 the rx bench took 119 to 155 s a corner, the lo bench 20
       to 26 s and the 30 iq samples 729 s, each within its line, and the
       whole CI run 31 min 7 s
   * - 4
     - A minimum C2MOS divider loaded by two NOR inputs mis-divides, and small
       LO stages give about 1 degree sigma of I/Q error, so mean plus 3 sigma
       passes the 3 degree limit.
     - serious
     - Divider output buffers, and a sizer that holds the path delay sigma to
       5 ps from the mismatch tables.
     - The model's delay sigma of inverter chains against 40 Monte Carlo
       samples (tests/test_model_lo.py). A minimum inverter pair measured 5.3
       and 7.1 ps per edge there, not 22 ps. The divider with its data
       inverters divides at the five corners loaded by the mixer
       (tests/test_lo_netlist.py). The sizer scales the retimed LO's timing
       stages for an I/Q delay sigma of 4.4 ps (tests/test_sizer.py), and 30
       mismatch samples of the lo bench at tt give 0.77 degrees of I/Q sigma
       (doc/lo.rst).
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
       silicon's spread. The bias bench gives a TIA half 17.1 uA at tt and
       30.5 uA at ff_hot, 1.79 times, with the resistor flat over
       temperature, because the core's pfet mirror runs its two devices at
       different Vsd away from tt (doc/bias.rst). The rx bench's power row
       is planned in item 12.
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
     - The mixer's g0 to g3 are labelled on met2
       (tests/test_mixer_layout.py). The lo and iq benches of ``jerboa_rx``
       probe lo0 to lo3 and g0 to g3 as nets of the top cell, and the
       [[fault]] entry gating_nfet_min turns lo_gap negative at four corners,
       which signoff catches in every sign-off run, down to -307.7 ps at
       fs_hot in the 2-core CI run of 8b33b86 (doc/rx.rst). The labels on
       metal come with the LO layout in item 8.
   * - 9
     - A stopped, mis-dividing or runt LO leaves the smallest gap positive or
       empty, and lo_gap passes.
     - serious
     - The lo post-script demands the expected crossings, period and a duty of
       15 to 35% per phase.
     - tests/test_lo_bench.py with a stopped clock, a divide-by-four, a runt
       pulse, duties of 14, 15.5, 34.5 and 36%, a 400 MHz record and phases
       out of order. signoff judges lo_gap on the lo bench of ``jerboa_rx`` at
       five corners in every sign-off run, 27.4 to 133.6 ps in the 2-core CI
       run of 8b33b86, and the rx bench refuses a record in which the LO does
       not divide (tests/test_rx_bench.py, doc/rx.rst). A
       pulse over 35% now stands where the gaps show its overlap and is still
       refused where they do not (test_wide_pulse_without_an_overlap_fails).
       The crossing runs are planned in item 16.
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
     - ``make study-clock-power``. The rx and lo_cell benches count each
       clock input as VDD times the mean current of the net charge its source
       delivers over its high halves, 12.9 uW for clk_p at tt, since
       ngspice's current rings from step to step and neither a sampled mean
       nor a clipped one counts it (doc/rx.rst). The rx bench gives 168.2 to 334.2 uW at the five corners
       with the clock inputs in the 2-core CI run of 8b33b86.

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
     - Each pulse retimed by the 2xLO clock, lo_k = NOR(d_(k+3)_inverted,
       clock), so that the divider's mismatch leaves the pulse edges. The
       retimed plan was reviewed again (findings 13 to 22).
     - The lo bench under mismatch, 0.77 degrees of I/Q sigma at 351 uW at
       tt, and ``make study-lo-sizes`` of commit 9bd3434. The NAND LO of
       doc/lo.rst meets both rows on the lo bench.

Review of the retimed LO
------------------------

The retimed LO was reviewed with only the requirements and the changed plan
in hand. The reviewer built an lo bench of its own on the kit's
libs.tech/ngspice model library, while signoff and our benches run the kit's
libs.tech/combined library. The two libraries disagree on this cell: on the
first one the reviewed sizes did not run at ss_cold at all, and its ff_hot
gap was 14.9 ps where ours read 34.1 ps. Each row gives the reviewer's case,
then what we changed and measured on the sign-off models.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 13
     - At ss_cold the LO gave no pulses at 866 MHz. d3 crossed VDD/2 about
       250 ps after clock_n rose and d3_inverted 400 ps later, so the data
       reached the NOR after its window had closed. ss at -40 C and 0.95 V
       failed down to 600 MHz.
     - fatal
     - Latches of 1.5/4.5 um and data inverters of 0.8/2.4 um, which set
       up each NOR's data 51.8 ps or more before its clock at the five
       corners on the sign-off models. On the ngspice library no LO pulse
       reaches VDD/2 at ss_cold even so.
     - tests/test_lo_netlist.py, test_data_settles_within_its_clock at the
       five corners, and the expected failure
       test_lo_runs_at_ss_cold_on_the_other_model_library
       (miss:lo:model_library). The 0.95 V crossings are planned in item 16.
   * - 14
     - Except at ff_hot the data was still moving when the clock opened the
       pulse, 20 ps late at fs_hot, so the divider set the pulse start.
     - serious
     - As in finding 13, with our own margin of 25 ps of setup and hold at
       every corner.
     - test_data_settles_within_its_clock: setup 51.8 to 199.1 ps and hold
       304.7 to 460.6 ps at the five corners
   * - 15
     - With the divider made fast, the gap fell to 5.2 ps at ff_hot and to
       -16.4 ps at fs_hot at 900 MHz, because the gap had come from the late
       data.
     - fatal
     - The reviewer proposed a gap of its own from a skewed first driver
       stage. We have not built it. With our sizes the gap is 18.5 ps at
       ff_hot and 27.1 ps at fs_hot at 866 MHz.
     - ``make lo-corners`` (doc/lo.rst) and test_no_overlap at the five
       corners. 900 MHz is not run.
   * - 16
     - The ff_hot gap of 14.9 ps overlapped in 2 of 12 mismatch samples.
     - serious
     - As in finding 15.
     - The least gap of 30 samples at tt is 13.7 ps (doc/lo.rst). The
       stretch row of the gap under mismatch at ff_hot is not measured.
   * - 17
     - 30 mismatch samples at tt gave -3.69 to +3.14 degrees at 3 sigma
       (sigma 1.14 degrees), past the iq_phase row, against the model's
       0.66 degrees.
     - serious
     - Divider out of the pulse edges as in finding 13. The sizer's model is
       compared with each mismatch run.
     - The lo bench under mismatch on the sign-off models, -2.30 to +2.32
       degrees at 3 sigma (sigma 0.77 degrees) from the gate drive above
       turn-on (doc/lo.rst)
   * - 18
     - A clock duty of 45% or 55% moved the nominal I/Q error by 2.3 to
       2.8 degrees at tt and by 10 degrees at sf_cold. A 10 ps skew between
       clk_p and clk_n moved it by 0.64 degrees, and the cross-coupling
       removed only 14% of the skew.
     - serious
     - Specify the clock's duty within 1 to 2% and its skew within 3 ps at
       the pins, or add a duty and skew corrector.
     - The clock's requirements are stated in doc/lo.rst. No corrector is
       built and no committed run measures the new sizes with a clock duty
       error.
   * - 19
     - The LO took 397 uW at ff_hot on the reviewer's bench against a share
       of about 200 to 230 uW. Halving the first clock inverter saved
       38 uW, a sixth of the shortfall.
     - serious
     - A new budget or a topology with less switched capacitance at the
       clock rate.
     - The NAND LO of doc/lo.rst, 181.9 uW at ff_hot on the lo bench, and
       the study of candidates there
   * - 20
     - Started from d0 = d2 = VDD and d1 = d3 = 0, the divider stays there,
       lo1 and lo3 pulse together on every clock period and lo0 and lo2 stay
       low. A 10 mV nudge does not free it.
     - serious
     - A power-on reset into the state that the benches start from, or weak
       static cross-coupling between d0 and d2 and between d1 and d3.
     - The NAND LO's divider has one loop. test_divider_leaves_its_wrong_mode
       starts it from all sixteen levels of its latch nodes and
       test_divider_starts_on_a_ramped_supply from a supply ramp, at every
       corner (tests/test_lo_netlist.py)
   * - 21
     - XGATE0 at 0.42 um left a positive gap of 68.5 ps at sf_cold.
     - minor
     - none needed, since the row holds at every corner
     - With our sizes the fault overlaps at all five corners, by 12.1 ps at
       sf_cold (doc/lo.rst)
   * - 22
     - pump_p and pump_n are both high for about 96 ps of each LO period at
       tt, so a cross-coupled pump loses charge while both are high.
     - minor
     - Pump phases with a small non-overlap, from the LO pulses or skewed
       pump inverters.
     - planned with the pump bench of the bias cell in item 6

Review of the NAND LO
---------------------

The NAND LO was reviewed with only the requirements and the changed plan in
hand, on a bench of the reviewer's own built on the kit's libs.tech/combined
models. The reviewer's netlist had the pump's first stage at 1.0/2.0 um, which
we then shrank to 0.42/0.84 um (doc/lo.rst). Each row gives the reviewer's
case and what covers it now.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 23
     - At ss_cold and 0.95 V the divider does not divide at 866 or 900 MHz,
       and at 800 MHz lo0 has a duty of 12.8%. At ss_cold the cell fails at
       0.96 V, so the margin at 1.0 V is 30 to 40 mV. The loop's latches
       settle too slowly.
     - fatal for the crossing
     - Wider latches and followers, and a strong pull-up on data1 alone,
       which closes the loop. The reviewer's 1.2/3.0 um everywhere drew
       202 uW at ff_hot and 900 MHz, over the LO's share.
     - ``make lo-crossing`` divides at ss, -40 C and 0.95 V with a gap of
       142.4 ps (doc/lo.rst), and the bias bench holds VBOOST at 1.546 V
       there (doc/bias.rst)
   * - 24
     - At fs_hot with no mismatch the I/Q error was -0.62 degrees at 866 MHz,
       and 20 mismatch samples at fs_hot gave -3.47 degrees at mean - 3
       sigma and a least gap of 10.96 ps.
     - serious
     - The pump's first stage loaded only the I data. At 0.42/0.84 um the
       nominal error at fs_hot is -0.08 degrees on our scratch bench.
     - The lo bench at fs_hot, 0.24 degrees of spacing error (doc/lo.rst).
       30 samples at fs_hot on a scratch run of the bench's deck gave -2.82
       to +2.72 degrees and a least gap of 9.5 ps (miss:lo:fs_hot_mismatch)
   * - 25
     - The gap is the difference of the start and end paths, about 30 ps at
       fs_hot. Both clocks at 48% duty leave 6.1 ps there, 150 ps edges
       12.8 ps, and 100 ps edges on clk_n alone 9.2 ps.
     - serious against our 15 ps target
     - Non-overlap that does not rest on the clock pins, or a clock source
       specified to 49% duty and edges of 60 ps or less
     - miss:lo:clock_source
   * - 26
     - The I/Q error follows any difference of the pins, 0.156 degrees per
       ps of skew. Edges of 100 ps on clk_n against 30 ps on clk_p give
       -3.03 degrees at tt with no mismatch.
     - serious
     - A clock receiver that makes the pins complementary, or a clock source
       specified to 5 ps of skew and edges matched within 20 ps
     - miss:lo:clock_source, with the figures of the study in doc/lo.rst
   * - 27
     - The pump phases reach 57.4% and 59.4% duty at sf_cold, 0.25% inside
       the 60% limit, and 60.14% with both clocks at 52%.
     - serious
     - Balanced pump stages, or both phases from one node with a
       cross-coupled output
     - The I data inverters have a weak pull-up. test_pump_phases_in_antiphase
       passes at every corner, and the bias bench at sf_cold settles VBOOST
       at 1.488 V (doc/bias.rst)
   * - 28
     - From supply ramps of 5 and 100 periods and from every stored level,
       mid-rail ones included, at ss_cold and ff_hot, the phases come in
       order within 1.21 LO periods. A start with lo1 and lo3 high leaves
       Cc charged wrongly for about 70 periods.
     - none
     - Allow for the gates' settling in the wake-up time
     - test_divider_leaves_its_wrong_mode and
       test_divider_starts_on_a_ramped_supply at every corner
   * - 29
     - 30 mismatch samples at ff_hot gave -1.23 to +1.34 degrees at 3 sigma
       and a least gap of 35.1 ps; at tt -1.83 to +1.95 degrees.
     - none
     - none needed
     - The 30 samples at tt of doc/lo.rst
   * - 30
     - The cell drew 148.9 uW at tt and 176.8 uW at ff_hot, at most 181.7 uW
       in any of the reviewer's cases.
     - none
     - none needed
     - ``make lo-corners`` with the sizes after the review, 154.2 and
       181.9 uW (doc/lo.rst)
   * - 31
     - With the clocks stopped at ff_hot a latch node reaches mid-rail in
       about 20 ns, 35 times the hold in operation. At fs_hot b and c sit
       0.29 to 0.33 V off the rail at the end of a hold.
     - minor
     - none beyond finding 24
     - not run at fs_hot with the clocks stopped
   * - 32
     - The plan said the gate swings about 0.85 V above and below Vb; at tt
       it goes 0.70 V above and 0.21 V below.
     - minor
     - The swing is 85% of VDD peak to peak, a quarter of it above Vb's
       mean for a 25% pulse.
     - doc/lo.rst, section Sizing

