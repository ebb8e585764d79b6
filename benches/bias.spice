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
* Charges from the simulator's own steps, as in benches/rx.spice. The pump's drive is the charge
* through the pull-up of each pump phase's last inverter, whose channel current flows from VDD.
let supply_charge = integ(-i(vbias))
let pump_p_charge = integ(@m.xlo.xppump_p2.msky130_fd_pr__pfet_01v8_lvt[id])
let pump_n_charge = integ(@m.xlo.xppump_n2.msky130_fd_pr__pfet_01v8_lvt[id])
linearize
wrdata record.txt time v(vboost) v(vb) v(vbp) supply_charge i(vtia) @m.xbias.xnreference.msky130_fd_pr__nfet_01v8_lvt[id] pump_p_charge pump_n_charge @m.xbias.xshunt.msky130_fd_pr__pfet_01v8_lvt[id]
* CPU time of the analyses
rusage time
.endc
.end
