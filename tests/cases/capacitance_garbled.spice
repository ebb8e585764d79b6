* A capacitor without a value and a call to a subcircuit that does not exist
.subckt pair a b vss
Ca a vss
Cb b vss 1p
Xq a b nosuchcell
.ends pair
