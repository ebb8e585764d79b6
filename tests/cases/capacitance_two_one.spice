* Two ideal capacitors to vss, 2 pF on a and 1 pF on b
.subckt pair a b vss
Ca a vss 2p
Cb b vss 1p
.ends pair
