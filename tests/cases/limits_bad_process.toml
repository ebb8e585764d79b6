[[corner]]
name = "odd"
process = "xx"
vdd = 1.0
temp = 27
