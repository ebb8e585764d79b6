* Power drawn from an ideal 2xLO clock source, counted two ways (second review of the plan, case 1)
.include kit.lib

.param f=866meg vdd=1.0 cpin=15f

* pin loaded by 15 fF of gate and wiring
vclk_c pin_c 0 pulse(0 {vdd} 0 20p 20p {0.5/f-20p} {1/f})
cpin pin_c 0 {cpin}

* pin loaded by a first clock buffer of kit devices
vclk_b pin_b 0 pulse(0 {vdd} 0 20p 20p {0.5/f-20p} {1/f})
vsupply vdd 0 {vdd}
xp out pin_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35
xn out pin_b 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
cout out 0 10f

.control
set num_threads=1
tran 1p 14n
* ten whole periods after two to settle
let t0 = 2/866e6
let t1 = 12/866e6
foreach pin c b
  let delivered = -i(vclk_$pin)
  let pushed = delivered * (delivered gt 0)
  let net = v(pin_$pin) * delivered
  meas tran net_$pin avg net from=$&t0 to=$&t1
  meas tran pushed_$pin avg pushed from=$&t0 to=$&t1
end
let dynamic = 866e6 * 15e-15 * 1.0
print net_c pushed_c dynamic net_b pushed_b
.endc
.end
