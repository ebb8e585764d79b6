* jerboa_lo: the NAND LO kept in the design, written by jerboa.netlist from the sizer's design of the commit that brought it; the study's copy of the cell
.subckt jerboa_lo clk_p clk_n vb g0 g1 g2 g3 lo0 lo1 lo2 lo3 pump_p pump_n vdd vss
* gating clocks, clock_i high while clk_p is high and clock_q while clk_n is high
XNCLOCK_I clock_i clk_n vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.5 nf=1
XPCLOCK_I clock_i clk_n vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3 nf=1
XNCLOCK_Q clock_q clk_p vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.5 nf=1
XPCLOCK_Q clock_q clk_p vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3 nf=1
* divider loop, a = NOT b while clk_p is high and b = NOT data1 = a while clk_n is high
* The latches take the pins as their clocks, so the data start a clock inverter's delay earlier.
XNLATCH_A_DATA latch_a_down b vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.8 nf=1
XNLATCH_A_CLOCK a clk_p latch_a_down vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.8 nf=1
XPLATCH_A_CLOCK a clk_n latch_a_up vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3 nf=1
XPLATCH_A_DATA latch_a_up b vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3 nf=1
XNLATCH_B_DATA latch_b_down data1 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.8 nf=1
XNLATCH_B_CLOCK b clk_n latch_b_down vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.8 nf=1
XPLATCH_B_CLOCK b clk_p latch_b_up vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3 nf=1
XPLATCH_B_DATA latch_b_up data1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3 nf=1
* followers outside the loop for the complements, c = NOT a and e = NOT c
XNFOLLOW_C_DATA follow_c_down a vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.6 nf=1
XNFOLLOW_C_CLOCK c clk_n follow_c_down vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.6 nf=1
XPFOLLOW_C_CLOCK c clk_p follow_c_up vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1
XPFOLLOW_C_DATA follow_c_up a vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1
XNFOLLOW_E_DATA follow_e_down c vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.6 nf=1
XNFOLLOW_E_CLOCK e clk_p follow_e_down vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.6 nf=1
XPFOLLOW_E_CLOCK e clk_n follow_e_up vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1
XPFOLLOW_E_DATA follow_e_up c vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1
* static data, one inverter after a latch for every phase
* data1 closes the loop and needs a strong pull-up at ss_cold; data0 and data2 also drive the pump,
* and their weak pull-up brings its phases back towards 50% at sf_cold, where the latches rise slowly.
XNDATA0 data0 c vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.2 nf=1
XPDATA0 data0 c vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.2 nf=1
XNDATA1 data1 a vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1
XPDATA1 data1 a vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1
XNDATA2 data2 b vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.2 nf=1
XPDATA2 data2 b vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.2 nf=1
XNDATA3 data3 e vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1
XPDATA3 data3 e vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1
* lo0 = NOT NAND(clock_i, data0); the data settles while clock_i is low, so both edges come from clock_i
XNGATE0_CLOCK nand0 clock_i nand0_stack vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1
XNGATE0_DATA nand0_stack data0 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.5 nf=1
XPGATE0_CLOCK nand0 clock_i vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1
XPGATE0_DATA nand0 data0 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1
XNDRIVER0 lo0 nand0 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2.5 nf=1
XPDRIVER0 lo0 nand0 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3 nf=1
* Cc with its top plate on the gate and its bottom plate on the driver, Rb from the gate to vb
XCC0 g0 lo0 sky130_fd_pr__cap_mim_m3_1 W=7.65 L=7.65
XRB0 vb g0 vss sky130_fd_pr__res_xhigh_po w=0.35 l=21.905
* lo1 = NOT NAND(clock_q, data1); the data settles while clock_q is low, so both edges come from clock_q
XNGATE1_CLOCK nand1 clock_q nand1_stack vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1
XNGATE1_DATA nand1_stack data1 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.5 nf=1
XPGATE1_CLOCK nand1 clock_q vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1
XPGATE1_DATA nand1 data1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1
XNDRIVER1 lo1 nand1 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2.5 nf=1
XPDRIVER1 lo1 nand1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3 nf=1
* Cc with its top plate on the gate and its bottom plate on the driver, Rb from the gate to vb
XCC1 g1 lo1 sky130_fd_pr__cap_mim_m3_1 W=7.65 L=7.65
XRB1 vb g1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=21.905
* lo2 = NOT NAND(clock_i, data2); the data settles while clock_i is low, so both edges come from clock_i
XNGATE2_CLOCK nand2 clock_i nand2_stack vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1
XNGATE2_DATA nand2_stack data2 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.5 nf=1
XPGATE2_CLOCK nand2 clock_i vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1
XPGATE2_DATA nand2 data2 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1
XNDRIVER2 lo2 nand2 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2.5 nf=1
XPDRIVER2 lo2 nand2 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3 nf=1
* Cc with its top plate on the gate and its bottom plate on the driver, Rb from the gate to vb
XCC2 g2 lo2 sky130_fd_pr__cap_mim_m3_1 W=7.65 L=7.65
XRB2 vb g2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=21.905
* lo3 = NOT NAND(clock_q, data3); the data settles while clock_q is low, so both edges come from clock_q
XNGATE3_CLOCK nand3 clock_q nand3_stack vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1
XNGATE3_DATA nand3_stack data3 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.5 nf=1
XPGATE3_CLOCK nand3 clock_q vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1
XPGATE3_DATA nand3 data3 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1
XNDRIVER3 lo3 nand3 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2.5 nf=1
XPDRIVER3 lo3 nand3 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3 nf=1
* Cc with its top plate on the gate and its bottom plate on the driver, Rb from the gate to vb
XCC3 g3 lo3 sky130_fd_pr__cap_mim_m3_1 W=7.65 L=7.65
XRB3 vb g3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=21.905
* pump phases, pump_p = NOT b and pump_n = b
* The first stage is small because it loads only the I data. At 1/2 um it made the I pulses start
* 10 ps after the Q pulses at fs_hot.
XNPUMP_P1 pump_p_inverted data2 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1
XPPUMP_P1 pump_p_inverted data2 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1
XNPUMP_P2 pump_p pump_p_inverted vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1
XPPUMP_P2 pump_p pump_p_inverted vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1
XNPUMP_N1 pump_n_inverted data0 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1
XPPUMP_N1 pump_n_inverted data0 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1
XNPUMP_N2 pump_n pump_n_inverted vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1
XPPUMP_N2 pump_n pump_n_inverted vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1
.ends jerboa_lo
