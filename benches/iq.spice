* jerboa_rx LO phases under mismatch, one sample a run: the lo bench with its own post-script
.include $ROOT/build/design/lo.param
.include $ROOT/benches/front_end.spice

* settling, then whole LO periods on a uniform grid
.tran {step} {stop} {start} {step}
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
linearize
wrdata record.txt time v(xrx.lo0) v(xrx.lo1) v(xrx.lo2) v(xrx.lo3) v(xrx.g0) v(xrx.g1) v(xrx.g2) v(xrx.g3)
* CPU time of the analyses
rusage time
.endc
.end
