* The path bench's circuit apart from the switch gates, shared by benches/path.spice and
* benches/path_gates.spice, which drive the gates and give the parameters.
* source, with the 50 ohm reference plane at port
vsource source 0 sin(0 {amplitude} {tone})
rsource source port {rsource}
vsense port lin 0
llin lin loss {lin}
rlin loss block {rlin}
cblock block rf {dc_block}

* signal path
xmixer rf g0 g1 g2 g3 bb0 bb1 bb2 bb3 0 jerboa_mixer
xtiai bb0 bb2 outip outin vbp vboost code0 code1 code2 tiavdd 0 jerboa_tia
xtiaq bb1 bb3 outqp outqn vbp vboost code0 code1 code2 tiavdd 0 jerboa_tia
vtia tiavdd 0 {vdd}

* baseband level from a replica of the TIA's nfet
irep 0 level {current}
xrep level level 0 0 sky130_fd_pr__nfet_01v8_lvt L={nfet_length} W={nfet_width} nf={nfet_fingers}

* pfet bias from a replica of the TIA's pfet
vbias biasvdd 0 {vdd}
ibias vbp 0 {current}
xbias vbp vbp biasvdd biasvdd sky130_fd_pr__pfet_01v8_lvt L={pfet_length} W={pfet_width} nf={pfet_fingers}

* feedback code and its switch drive
vboost vboost 0 {vboost}
vcode0 code0 0 {code0 * vdd}
vcode1 code1 0 {code1 * vdd}
vcode2 code2 0 {code2 * vdd}

* Breakpoints of the pulses drift apart by rounding over thousands of periods, and ngspice then
* stops on a step of 1e-23 s; minbreak merges breakpoints closer than 1 fs.
.options minbreak=1e-15

* settling, then one IF period on a uniform grid
.tran {step} {stop} {start} {step}
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
linearize
wrdata record.txt time v(port) i(vsense) v(bb0) v(bb1) v(bb2) v(bb3) v(outip) v(outin) v(outqp) v(outqn) i(vtia)
* CPU time of the analyses
rusage time
.endc
