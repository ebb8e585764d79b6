* Copies of one inverter chain driven by one ramp; each device draws its own threshold offset
* from the kit's mismatch section when the netlist is read
{library}
.option seed={seed}
.temp {temp}
vdd vdd 0 {vdd}
vin in 0 pulse(0 {vdd} {start} {transition} {transition} {width} {period})
{chains}
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
tran {step} {stop} 0 {step}
wrdata chain.txt {vectors}
.endc
.end
