* jerboa_lo candidate: NAND of the clock and static data into one driver per phase, with inverter chains for the complements
.subckt jerboa_lo clk_p clk_n vb g0 g1 g2 g3 lo0 lo1 lo2 lo3 pump_p pump_n vdd vss
XNCKN f1 clk_n vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.5 nf=1
XPCKN f1 clk_n vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3.0 nf=1
XNCKP f2 clk_p vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.5 nf=1
XPCKP f2 clk_p vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3.0 nf=1
XNL1D l1_dn b vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.0 nf=1
XNL1C a clk_p l1_dn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.0 nf=1
XPL1C a clk_n l1_up vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2.0 nf=1
XPL1D l1_up b vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2.0 nf=1
XNL2D l2_dn ab vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.0 nf=1
XNL2C b clk_n l2_dn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.0 nf=1
XPL2C b clk_p l2_up vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2.0 nf=1
XPL2D l2_up ab vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2.0 nf=1
XNAB ab a vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.6 nf=1
XPAB ab a vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.2 nf=1
XNBB bb b vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.6 nf=1
XPBB bb b vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.2 nf=1
XNBS bs bb vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.6 nf=1
XPBS bs bb vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.2 nf=1
XNAS as ab vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.6 nf=1
XPAS as ab vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.2 nf=1
XNNA0C x0 f1 na0_s vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2.0 nf=1
XNNA0D na0_s bs vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.5 nf=1
XPNA0C x0 f1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.5 nf=1
XPNA0D x0 bs vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1
XNDRV0 lo0 x0 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2.5 nf=1
XPDRV0 lo0 x0 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3.0 nf=1
XCC0 g0 lo0 sky130_fd_pr__cap_mim_m3_1 W=7.65 L=7.65
XRB0 vb g0 vss sky130_fd_pr__res_xhigh_po w=0.35 l=21.905
XNNA1C x1 f2 na1_s vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2.0 nf=1
XNNA1D na1_s ab vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.5 nf=1
XPNA1C x1 f2 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.5 nf=1
XPNA1D x1 ab vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1
XNDRV1 lo1 x1 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2.5 nf=1
XPDRV1 lo1 x1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3.0 nf=1
XCC1 g1 lo1 sky130_fd_pr__cap_mim_m3_1 W=7.65 L=7.65
XRB1 vb g1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=21.905
XNNA2C x2 f1 na2_s vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2.0 nf=1
XNNA2D na2_s bb vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.5 nf=1
XPNA2C x2 f1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.5 nf=1
XPNA2D x2 bb vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1
XNDRV2 lo2 x2 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2.5 nf=1
XPDRV2 lo2 x2 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3.0 nf=1
XCC2 g2 lo2 sky130_fd_pr__cap_mim_m3_1 W=7.65 L=7.65
XRB2 vb g2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=21.905
XNNA3C x3 f2 na3_s vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2.0 nf=1
XNNA3D na3_s as vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.5 nf=1
XPNA3C x3 f2 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.5 nf=1
XPNA3D x3 as vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1
XNDRV3 lo3 x3 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2.5 nf=1
XPDRV3 lo3 x3 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3.0 nf=1
XCC3 g3 lo3 sky130_fd_pr__cap_mim_m3_1 W=7.65 L=7.65
XRB3 vb g3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=21.905
XNPU1 pump_p_b as vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.0 nf=1
XPPU1 pump_p_b as vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2.0 nf=1
XNPU2 pump_p pump_p_b vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.0 nf=1
XPPU2 pump_p pump_p_b vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2.0 nf=1
XNPU3 pump_n_b bs vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.0 nf=1
XPPU3 pump_n_b bs vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2.0 nf=1
XNPU4 pump_n pump_n_b vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.0 nf=1
XPPU4 pump_n pump_n_b vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2.0 nf=1
.ends jerboa_lo
