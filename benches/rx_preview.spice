* jerboa_rx preview: the front end composed from its cells at the path bench's tone, with the
* 2xLO clock at 866 MHz and VBOOST and Vb from the bias cell. A preview, not the rx bench.
.include $ROOT/build/design/path.param

* source, with the 50 ohm reference plane at port
vsource source 0 sin(0 {amplitude} {tone})
rsource source port {rsource}
vsense port lin 0
llin lin loss {lin}
rlin loss block {rlin}
cblock block rf {dc_block}

xrx rf clk_p clk_n outip outin outqp outqn code0 code1 code2 rxvdd 0 jerboa_rx
vrx rxvdd 0 {vdd}

* 2xLO clock in antiphase, 0 to VDD with 30 ps edges
vclkp clk_p 0 pulse(0 {vdd} {lo_period / 4} 30p 30p {lo_period / 4 - 30p} {lo_period / 2})
vclkn clk_n 0 pulse({vdd} 0 {lo_period / 4} 30p 30p {lo_period / 4 - 30p} {lo_period / 2})
vcode0 code0 0 {code0 * vdd}
vcode1 code1 0 {code1 * vdd}
vcode2 code2 0 {code2 * vdd}

.options minbreak=1e-15

.tran {step} {stop} {start} {step}
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
linearize
wrdata record.txt time v(port) i(vsense) v(xrx.bb0) v(xrx.bb1) v(xrx.bb2) v(xrx.bb3) v(outip) v(outin) v(outqp) v(outqn) i(vrx) i(vclkp) i(vclkn) v(xrx.vboost) v(xrx.vb)
* CPU time of the analyses
rusage time
.endc
.end
