* jerboa_rx signal path: 50 ohm source, Lin, DC block, jerboa_mixer and one jerboa_tia each for I and Q
.include $ROOT/build/design/path.param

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

.include $ROOT/benches/path_board.spice
.end
