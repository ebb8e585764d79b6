* jerboa_rx on the board, shared by the rx, lo and iq benches: the 50 ohm source through Lin and the
* DC block, the 2xLO clock and the default code. The including bench sets the tone's amplitude.
vsource source 0 sin(0 {amplitude} {tone})
rsource source port {rsource}
vsense port lin 0
llin lin loss {lin}
rlin loss block {rlin}
cblock block rf {dc_block}

xrx rf clk_p clk_n outip outin outqp outqn code0 code1 code2 rxvdd 0 jerboa_rx
vrx rxvdd 0 {vdd}

* 2xLO clock in antiphase, 0 to VDD with 30 ps edges
vclkp clk_p 0 pulse(0 {vdd} {clock_period / 2} {clock_edge} {clock_edge} {clock_width} {clock_period})
vclkn clk_n 0 pulse({vdd} 0 {clock_period / 2} {clock_edge} {clock_edge} {clock_width} {clock_period})
vcode0 code0 0 {code0 * vdd}
vcode1 code1 0 {code1 * vdd}
vcode2 code2 0 {code2 * vdd}

* Start near the running state. The operating point gives Vb and the baseband level, which the DC
* block would otherwise take microseconds to reach on rf. The gates start at their low level below
* Vb, and VBOOST at the clamp's balance point, since the pump is unclocked at DC.
.param vb_start=0 rf_start=0
.ic v(xrx.vb)={vb_start} v(rf)={rf_start} v(xrx.vboost)={vb_start * boost_ratio}
+ v(xrx.g0)={vb_start - gate_offset} v(xrx.g1)={vb_start - gate_offset}
+ v(xrx.g2)={vb_start - gate_offset} v(xrx.g3)={vb_start - gate_offset}
.control
op
let vb_start = v(xrx.vb)
let rf_start = v(xrx.bb0)
alterparam vb_start = $&vb_start
alterparam rf_start = $&rf_start
reset
.endc

* Breakpoints of the clock edges drift apart by rounding over hundreds of periods; minbreak merges
* those closer than 1 fs. KLU took 10 to 15% off scratch runs at tt.
.options minbreak=1e-15 klu
