# two corners and two samples of the iq row, for the budget tests
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.0
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.0
temp = -40

[[spec]]
name = "iq_phase"
figure = "iq.phase_error_deg"
min = -3
max = 3
samples = 2
statistic = "3sigma"
