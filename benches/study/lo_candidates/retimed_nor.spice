* jerboa_lo: divide-by-two four-phase 25% LO generator retimed by the 2xLO clock, with AC-coupled gate drive, written by jerboa.netlist from jerboa_rx.json
* written by jerboa.netlist at commit 9bd3434 from that commit's design: the retimed NOR LO that the NAND LO replaced
.subckt jerboa_lo clk_p clk_n vb g0 g1 g2 g3 lo0 lo1 lo2 lo3 pump_p pump_n vdd vss
* clock input p
XNCLOCK_P1 clk_p_inverted clk_p vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3.25 nf=1
XPCLOCK_P1 clk_p_inverted clk_p vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=9.75 nf=2
XNCLOCK_P2 clock_p clk_p_inverted vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3.25 nf=1
XPCLOCK_P2 clock_p clk_p_inverted vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=9.75 nf=2
* clock input n
XNCLOCK_N1 clk_n_inverted clk_n vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3.25 nf=1
XPCLOCK_N1 clk_n_inverted clk_n vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=9.75 nf=2
XNCLOCK_N2 clock_n clk_n_inverted vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3.25 nf=1
XPCLOCK_N2 clock_n clk_n_inverted vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=9.75 nf=2
* weak cross-coupling, each small inverter driving one clock from the other to hold them in antiphase
XNCOUPLE_P clock_p clock_n vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1
XPCOUPLE_P clock_p clock_n vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1
XNCOUPLE_N clock_n clock_p vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1
XPCOUPLE_N clock_n clock_p vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1
* divider node d0: takes NOT d1 while clock_p is high, holds NOT d2 otherwise
XNLATCH0_DATA latch0_down d1 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.5 nf=1
XNLATCH0_CLOCK d0 clock_p latch0_down vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.5 nf=1
XPLATCH0_CLOCK d0 clock_n latch0_up vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4.5 nf=1
XPLATCH0_DATA latch0_up d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4.5 nf=1
XNHOLD0_DATA hold0_down d2 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1
XNHOLD0_CLOCK d0 clock_n hold0_down vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1
XPHOLD0_CLOCK d0 clock_p hold0_up vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1
XPHOLD0_DATA hold0_up d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1
* divider node d1: takes NOT d2 while clock_n is high, holds NOT d3 otherwise
XNLATCH1_DATA latch1_down d2 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.5 nf=1
XNLATCH1_CLOCK d1 clock_n latch1_down vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.5 nf=1
XPLATCH1_CLOCK d1 clock_p latch1_up vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4.5 nf=1
XPLATCH1_DATA latch1_up d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4.5 nf=1
XNHOLD1_DATA hold1_down d3 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1
XNHOLD1_CLOCK d1 clock_p hold1_down vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1
XPHOLD1_CLOCK d1 clock_n hold1_up vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1
XPHOLD1_DATA hold1_up d3 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1
* divider node d2: takes NOT d3 while clock_p is high, holds NOT d0 otherwise
XNLATCH2_DATA latch2_down d3 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.5 nf=1
XNLATCH2_CLOCK d2 clock_p latch2_down vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.5 nf=1
XPLATCH2_CLOCK d2 clock_n latch2_up vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4.5 nf=1
XPLATCH2_DATA latch2_up d3 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4.5 nf=1
XNHOLD2_DATA hold2_down d0 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1
XNHOLD2_CLOCK d2 clock_n hold2_down vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1
XPHOLD2_CLOCK d2 clock_p hold2_up vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1
XPHOLD2_DATA hold2_up d0 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1
* divider node d3: takes NOT d0 while clock_n is high, holds NOT d1 otherwise
XNLATCH3_DATA latch3_down d0 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.5 nf=1
XNLATCH3_CLOCK d3 clock_n latch3_down vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.5 nf=1
XPLATCH3_CLOCK d3 clock_p latch3_up vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4.5 nf=1
XPLATCH3_DATA latch3_up d0 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4.5 nf=1
XNHOLD3_DATA hold3_down d1 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1
XNHOLD3_CLOCK d3 clock_p hold3_down vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1
XPHOLD3_CLOCK d3 clock_n hold3_up vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1
XPHOLD3_DATA hold3_up d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1
* data inverter of d0
XNDATA0 d0_inverted d0 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.8 nf=1
XPDATA0 d0_inverted d0 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2.4 nf=1
* data inverter of d1
XNDATA1 d1_inverted d1 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.8 nf=1
XPDATA1 d1_inverted d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2.4 nf=1
* data inverter of d2
XNDATA2 d2_inverted d2 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.8 nf=1
XPDATA2 d2_inverted d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2.4 nf=1
* data inverter of d3
XNDATA3 d3_inverted d3 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.8 nf=1
XPDATA3 d3_inverted d3 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2.4 nf=1
* lo0 = NOR(d3_inverted, clock_n), high while clock_n is low and d3 high
* The data moves only while clock_n is high and XGATE0 holds the output low, so both edges of the pulse come from clock_n.
XPNOR0_SUPPLY nor0_stack d3_inverted vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4.55 nf=1
XPNOR0_OUTPUT nor0 clock_n nor0_stack vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4.55 nf=1
XNNOR0 nor0 d3_inverted vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.04 nf=1
XGATE0 nor0 clock_n vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.04 nf=1
XNDRIVER0_1 drive0_1 nor0 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.56 nf=1
XPDRIVER0_1 drive0_1 nor0 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3.9 nf=1
XNDRIVER0_2 lo0 drive0_1 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3.12 nf=1
XPDRIVER0_2 lo0 drive0_1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=7.8 nf=2
* Cc with its top plate on the gate and its bottom plate on the driver, Rb from the gate to vb
XCC0 g0 lo0 sky130_fd_pr__cap_mim_m3_1 W=7.65 L=7.65
XRB0 vb g0 vss sky130_fd_pr__res_xhigh_po w=0.35 l=21.905
* lo1 = NOR(d0_inverted, clock_p), high while clock_p is low and d0 high
* The data moves only while clock_p is high and XGATE1 holds the output low, so both edges of the pulse come from clock_p.
XPNOR1_SUPPLY nor1_stack d0_inverted vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4.55 nf=1
XPNOR1_OUTPUT nor1 clock_p nor1_stack vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4.55 nf=1
XNNOR1 nor1 d0_inverted vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.04 nf=1
XGATE1 nor1 clock_p vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.04 nf=1
XNDRIVER1_1 drive1_1 nor1 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.56 nf=1
XPDRIVER1_1 drive1_1 nor1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3.9 nf=1
XNDRIVER1_2 lo1 drive1_1 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3.12 nf=1
XPDRIVER1_2 lo1 drive1_1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=7.8 nf=2
* Cc with its top plate on the gate and its bottom plate on the driver, Rb from the gate to vb
XCC1 g1 lo1 sky130_fd_pr__cap_mim_m3_1 W=7.65 L=7.65
XRB1 vb g1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=21.905
* lo2 = NOR(d1_inverted, clock_n), high while clock_n is low and d1 high
* The data moves only while clock_n is high and XGATE2 holds the output low, so both edges of the pulse come from clock_n.
XPNOR2_SUPPLY nor2_stack d1_inverted vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4.55 nf=1
XPNOR2_OUTPUT nor2 clock_n nor2_stack vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4.55 nf=1
XNNOR2 nor2 d1_inverted vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.04 nf=1
XGATE2 nor2 clock_n vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.04 nf=1
XNDRIVER2_1 drive2_1 nor2 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.56 nf=1
XPDRIVER2_1 drive2_1 nor2 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3.9 nf=1
XNDRIVER2_2 lo2 drive2_1 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3.12 nf=1
XPDRIVER2_2 lo2 drive2_1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=7.8 nf=2
* Cc with its top plate on the gate and its bottom plate on the driver, Rb from the gate to vb
XCC2 g2 lo2 sky130_fd_pr__cap_mim_m3_1 W=7.65 L=7.65
XRB2 vb g2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=21.905
* lo3 = NOR(d2_inverted, clock_p), high while clock_p is low and d2 high
* The data moves only while clock_p is high and XGATE3 holds the output low, so both edges of the pulse come from clock_p.
XPNOR3_SUPPLY nor3_stack d2_inverted vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4.55 nf=1
XPNOR3_OUTPUT nor3 clock_p nor3_stack vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4.55 nf=1
XNNOR3 nor3 d2_inverted vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.04 nf=1
XGATE3 nor3 clock_p vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.04 nf=1
XNDRIVER3_1 drive3_1 nor3 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.56 nf=1
XPDRIVER3_1 drive3_1 nor3 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3.9 nf=1
XNDRIVER3_2 lo3 drive3_1 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3.12 nf=1
XPDRIVER3_2 lo3 drive3_1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=7.8 nf=2
* Cc with its top plate on the gate and its bottom plate on the driver, Rb from the gate to vb
XCC3 g3 lo3 sky130_fd_pr__cap_mim_m3_1 W=7.65 L=7.65
XRB3 vb g3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=21.905
* pump phases of d0 and d2 from the data inverters of d2 and d0, with a matching dummy load on the other two
XNPUMP0_1 pump_p_inverted d2_inverted vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1
XPPUMP0_1 pump_p_inverted d2_inverted vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1
XNPUMP0_2 pump_p pump_p_inverted vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1
XPPUMP0_2 pump_p pump_p_inverted vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1
XNPUMP1_1 pump_dummy1 d3_inverted vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1
XPPUMP1_1 pump_dummy1 d3_inverted vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1
XNPUMP2_1 pump_n_inverted d0_inverted vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1
XPPUMP2_1 pump_n_inverted d0_inverted vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1
XNPUMP2_2 pump_n pump_n_inverted vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1
XPPUMP2_2 pump_n pump_n_inverted vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1
XNPUMP3_1 pump_dummy3 d1_inverted vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1
XPPUMP3_1 pump_dummy3 d1_inverted vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1
.ends jerboa_lo
