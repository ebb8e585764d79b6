* 1 pF behind 1 Mohm: at 1 MHz the admittance is about 9 degrees from a capacitance
.subckt lossy a vss
R1 a inner 1meg
C1 inner vss 1p
.ends lossy
