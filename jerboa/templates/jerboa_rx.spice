* jerboa_rx: the front end composed from its cells, written by jerboa.netlist from {{ source }}
* lo0 to lo3 (driver outputs) and g0 to g3 (switch gates) are named nets, for probing
.subckt jerboa_rx rf clk_p clk_n out_ip out_in out_qp out_qn code0 code1 code2 vdd vss
xlo clk_p clk_n vb g0 g1 g2 g3 lo0 lo1 lo2 lo3 pump_p pump_n vdd vss jerboa_lo
xmixer rf g0 g1 g2 g3 bb0 bb1 bb2 bb3 vss jerboa_mixer
* I from bb0 and bb2, Q from bb1 and bb3
xtia_i bb0 bb2 out_ip out_in vbp vboost code0 code1 code2 vdd vss jerboa_tia
xtia_q bb1 bb3 out_qp out_qn vbp vboost code0 code1 code2 vdd vss jerboa_tia
xbias pump_p pump_n vbp vb vboost vdd vss jerboa_bias
.ends jerboa_rx
