* LO driver power: each driver has a supply of its own, and one twin of each driver runs unloaded
* so that its own power can be taken off. Cc couples a driver to an ideal gate or to the gate of a
* switch whose source and drain sit at the baseband level; Rb holds each gate's mean at Vb.
{library}
.temp {temp}
vin in 0 pulse(0 {vdd} {start} {transition} {transition} {width} {period})
vb bias 0 {vb}
vsource source 0 {source}
{drivers}
cc_ideal out_small_ideal gate_small_ideal {cc}
cg_ideal gate_small_ideal 0 {cg}
rb_ideal gate_small_ideal bias {rb}
cc_switch out_small_switch gate_small_switch {cc}
{switch}
rb_switch gate_small_switch bias {rb}
cc_strong out_strong_ideal gate_strong_ideal {cc}
cg_strong gate_strong_ideal 0 {cg}
rb_strong gate_strong_ideal bias {rb}
* Rb (Cc + Cg) is about a hundred LO periods, so each gate starts at its mean plus half its swing
.ic {initial}
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
tran {step} {stop} 0 {step}
wrdata power.txt {vectors}
.endc
.end
