* jerboa_rx signal path with the switch gates driven by the waves that jerboa_rx's LO made in the lo bench
.include $ROOT/build/design/path_gates.param
.include $ROOT/build/design/gate_waves.spice
.include $ROOT/benches/path_board.spice
.end
