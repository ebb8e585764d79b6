* The bias cell with its pump clocked at the LO and its loads, shared by benches/bias.spice and
* benches/bias_off.spice, which set the supplies and the start. The code sources follow the bias
* supply, so they drive no code switch above it while it ramps.
.include $ROOT/build/design/bias.param
xbias pump_p pump_n vbp vb vboost biasvdd 0 jerboa_bias

* the pump phases from jerboa_lo, on a steady supply of its own and driven by the 2xLO clock, so
* that the pump sees the phases' real overlap and edges. The LO's power is not the bias cell's.
xlo clk_p clk_n vb g0 g1 g2 g3 lo0 lo1 lo2 lo3 pump_p pump_n lovdd 0 jerboa_lo
vlo lovdd 0 {vdd}
vclkp clk_p 0 pulse(0 {vdd} {clock_period / 2} {edge} {edge} {clock_width} {clock_period})
vclkn clk_n 0 pulse({vdd} 0 {clock_period / 2} {edge} {edge} {clock_width} {clock_period})

* two jerboa_tia on vbp and VBOOST at the default code, their inputs set by their own feedback,
* on a supply of their own. Their pfet gates settle through Rb Cp over about 100 us, so the TIA
* current is read from a replica half instead, its pfet gate on vbp directly and its nfet a diode,
* where the TIA's feedback holds it at DC.
xtiai inip inin outip outin vbp vboost code0 code1 code2 loadvdd 0 jerboa_tia
xtiaq inqp inqn outqp outqn vbp vboost code0 code1 code2 loadvdd 0 jerboa_tia
bcode0 code0 0 v = v(biasvdd) * code0
bcode1 code1 0 v = v(biasvdd) * code1
bcode2 code2 0 v = v(biasvdd) * code2
xreplicap replica vbp tiavdd tiavdd sky130_fd_pr__pfet_01v8_lvt L={pfet_length} W={pfet_width} nf={pfet_fingers}
xreplican replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt L={nfet_length} W={nfet_width} nf={nfet_fingers}

* the mixer's switches on the gates
xmixer rf g0 g1 g2 g3 rf rf rf rf 0 jerboa_mixer
vrf rf 0 {level}

.save v(vboost) v(vb) v(vbp) i(vbias) i(vtia) @m.xbias.xnreference.msky130_fd_pr__nfet_01v8_lvt[id] @m.xlo.xppump_p2.msky130_fd_pr__pfet_01v8_lvt[id] @m.xlo.xppump_n2.msky130_fd_pr__pfet_01v8_lvt[id] @m.xbias.xshunt.msky130_fd_pr__pfet_01v8_lvt[id]
