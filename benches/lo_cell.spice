* jerboa_rx LO generation: jerboa_lo from an ideal 2xLO clock into the switch gates of jerboa_mixer
.include $ROOT/build/design/lo_cell.param

* cell under test on a supply of its own
xlo clk_p clk_n vb g0 g1 g2 g3 lo0 lo1 lo2 lo3 pump_p pump_n lovdd 0 jerboa_lo
vlo lovdd 0 {vdd}
vbias vb 0 {vb}

* 2xLO clock in antiphase, 0 to VDD with 30 ps edges
vclkp clk_p 0 pulse(0 {vdd} {clock_period / 2} {clock_edge} {clock_edge} {clock_width} {clock_period})
vclkn clk_n 0 pulse({vdd} 0 {clock_period / 2} {clock_edge} {clock_edge} {clock_width} {clock_period})

* switch gates as load, with rf and every baseband node held at the baseband level
xmixer rf g0 g1 g2 g3 bb0 bb1 bb2 bb3 0 jerboa_mixer
vrf rf 0 {level}
vbb0 bb0 0 {level}
vbb1 bb1 0 {level}
vbb2 bb2 0 {level}
vbb3 bb3 0 {level}

* No state is forced on the divider. Its one loop leaves the operating point within a few periods.

* settling, then whole LO periods on a uniform grid
.tran {step} {stop} {start} {step}
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
* Net charges from the simulator's own steps. A clock source's current comes in spikes as short as
* its 30 ps edges and rings from step to step, which a grid of samples cannot average.
let supply_charge = integ(-i(vlo))
let clock_p_charge = integ(-i(vclkp))
let clock_n_charge = integ(-i(vclkn))
linearize
wrdata record.txt time v(lo0) v(lo1) v(lo2) v(lo3) v(g0) v(g1) v(g2) v(g3) supply_charge clock_p_charge clock_n_charge
* CPU time of the analyses
rusage time
.endc
.end
