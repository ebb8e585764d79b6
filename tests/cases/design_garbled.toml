[mixer
switch_width = 40
