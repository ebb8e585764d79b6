* jerboa_rx: an RF tone 1 MHz above the LO, settling and one whole IF period
.include $ROOT/build/design/rx.param
.include $ROOT/benches/front_end.spice

.tran {step} {stop} {start} {largest_step}
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
* Net charges from the simulator's own steps. A clock source's current comes in spikes as short as
* its 30 ps edges and rings from step to step, which a grid of samples cannot average.
let supply_charge = integ(-i(vrx))
let clock_p_charge = integ(-i(vclkp))
let clock_n_charge = integ(-i(vclkn))
linearize
wrdata record.txt time v(port) i(vsense) v(xrx.bb0) v(xrx.bb1) v(xrx.bb2) v(xrx.bb3) v(outip) v(outin) v(outqp) v(outqn) supply_charge clock_p_charge clock_n_charge v(xrx.vboost) v(xrx.vb) v(xrx.lo0) v(xrx.lo1) v(xrx.lo2) v(xrx.lo3)
* CPU time of the analyses
rusage time
.endc
.end
