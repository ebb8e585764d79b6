# First sizing of jerboa_rx at 433 MHz, from the plan's table "First sizing and power budget".
# The tests and the equation model's worked example read it; the build draws from the sizer's
# build/design/jerboa_rx.json.

[mixer]
switch_width = 40.0        # um, per switch
switch_length = 0.15       # um
switch_fingers = 8
cbb = 15.0                 # pF, each baseband node to vss
cin = 3.0                  # pF, the whole rf node to vss
cin_parasitic = 0.15       # pF of cin left to the switch junctions and wiring
cin_units = 4              # MIM units on the rf node, one beside each switch
