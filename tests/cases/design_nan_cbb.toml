[mixer]
switch_width = 40.0
switch_length = 0.15
switch_fingers = 8
cbb = nan
cin = 3.0
cin_parasitic = 0.15
cin_units = 4
