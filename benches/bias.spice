* jerboa_rx bias and boost from a supply ramp
vbias biasvdd 0 pwl(0 0 {ramp} {vdd})
vtia tiavdd 0 pwl(0 0 {ramp} {vdd})
vload loadvdd 0 pwl(0 0 {ramp} {vdd})
.include $ROOT/benches/bias_load.spice

.tran {step} {stop} 0 {step}
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
linearize
wrdata record.txt time v(vboost) v(vb) v(vbp) i(vbias) i(vtia) @m.xbias.xnreference.msky130_fd_pr__nfet_01v8_lvt[id] i(vpumpp) i(vpumpn) @m.xbias.xshunt.msky130_fd_pr__pfet_01v8_lvt[id]
* CPU time of the analyses
rusage time
.endc
.end
