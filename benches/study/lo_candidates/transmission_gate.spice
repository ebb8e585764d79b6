* jerboa_lo candidate: transmission gates passing the buffered clock straight onto the lo nets
.subckt jerboa_lo clk_p clk_n vb g0 g1 g2 g3 lo0 lo1 lo2 lo3 pump_p pump_n vdd vss
XNCKN f1 clk_n vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3.0 nf=1
XPCKN f1 clk_n vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4.0 nf=1
XNCKP f2 clk_p vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3.0 nf=1
XPCKP f2 clk_p vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4.0 nf=1
XNL1D l1_dn b vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.5 nf=1
XNL1C a f1 l1_dn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.5 nf=1
XPL1C a f2 l1_up vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3.0 nf=1
XPL1D l1_up b vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3.0 nf=1
XNL2D l2_dn ab vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.5 nf=1
XNL2C b f2 l2_dn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.5 nf=1
XPL2C b f1 l2_up vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3.0 nf=1
XPL2D l2_up ab vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3.0 nf=1
XNK1D k1_dn ab vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1
XNK1C a f2 k1_dn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1
XPK1C a f1 k1_up vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1
XPK1D k1_up ab vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1
XNK2D k2_dn bb vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1
XNK2C b f1 k2_dn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1
XPK2C b f2 k2_up vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1
XPK2D k2_up bb vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1
XNAB ab a vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.0 nf=1
XPAB ab a vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2.0 nf=1
XNBB bb b vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.0 nf=1
XPBB bb b vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2.0 nf=1
XNT0 lo0 b f1 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2.0 nf=1
XPT0 lo0 bb f1 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2.0 nf=1
XNPD0 lo0 bb vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.6 nf=1
XCC0 g0 lo0 sky130_fd_pr__cap_mim_m3_1 W=7.65 L=7.65
XRB0 vb g0 vss sky130_fd_pr__res_xhigh_po w=0.35 l=21.905
XNT1 lo1 ab f2 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2.0 nf=1
XPT1 lo1 a f2 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2.0 nf=1
XNPD1 lo1 a vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.6 nf=1
XCC1 g1 lo1 sky130_fd_pr__cap_mim_m3_1 W=7.65 L=7.65
XRB1 vb g1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=21.905
XNT2 lo2 bb f1 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2.0 nf=1
XPT2 lo2 b f1 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2.0 nf=1
XNPD2 lo2 b vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.6 nf=1
XCC2 g2 lo2 sky130_fd_pr__cap_mim_m3_1 W=7.65 L=7.65
XRB2 vb g2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=21.905
XNT3 lo3 a f2 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2.0 nf=1
XPT3 lo3 ab f2 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2.0 nf=1
XNPD3 lo3 ab vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.6 nf=1
XCC3 g3 lo3 sky130_fd_pr__cap_mim_m3_1 W=7.65 L=7.65
XRB3 vb g3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=21.905
XNPU1 pump_p_b ab vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.0 nf=1
XPPU1 pump_p_b ab vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2.0 nf=1
XNPU2 pump_p pump_p_b vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.0 nf=1
XPPU2 pump_p pump_p_b vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2.0 nf=1
XNPU3 pump_n_b bb vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.0 nf=1
XPPU3 pump_n_b bb vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2.0 nf=1
XNPU4 pump_n pump_n_b vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.0 nf=1
XPPU4 pump_n pump_n_b vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2.0 nf=1
.ends jerboa_lo
