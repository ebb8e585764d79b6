* jerboa_rx signal path: 50 ohm source, Lin, DC block, jerboa_mixer and one jerboa_tia each for I and Q
.include $ROOT/build/design/path.param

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

* four phases of 25% duty over the baseband level
vphase0 phase0 0 pulse(0 1 0 {edge} {edge} {lo_width} {lo_period})
vphase1 phase1 0 pulse(0 1 {lo_period / 4} {edge} {edge} {lo_width} {lo_period})
vphase2 phase2 0 pulse(0 1 {lo_period / 2} {edge} {edge} {lo_width} {lo_period})
vphase3 phase3 0 pulse(0 1 {3 * lo_period / 4} {edge} {edge} {lo_width} {lo_period})
* Parameters stand bare here: ngspice pastes a braced expression into a behavioural source
* without parentheses, so {gate_high - gate_low} * v(...) would scale gate_low alone.
bgate0 g0 0 v = v(level) + gate_low + (gate_high - gate_low) * v(phase0)
bgate1 g1 0 v = v(level) + gate_low + (gate_high - gate_low) * v(phase1)
bgate2 g2 0 v = v(level) + gate_low + (gate_high - gate_low) * v(phase2)
bgate3 g3 0 v = v(level) + gate_low + (gate_high - gate_low) * v(phase3)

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
.end
