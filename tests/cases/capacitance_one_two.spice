* Two ideal capacitors to vss, 1 pF on a and 2 pF on b
.subckt pair a b vss
Ca a vss 1p
Cb b vss 2p
.ends pair
