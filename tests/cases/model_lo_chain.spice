* Inverter chains driven by one ramp from rail to rail, each into a load capacitance
{library}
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
