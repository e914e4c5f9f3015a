* coupling_mirror.spice    wire capacitance of two mirrored summing nodes
.subckt pair vss outp outn phi1 xp xn
Cw0 xp vss 10f
Cw1 vss xn 12f
Cw2 xn xp 3f
Cw3 phi1 xp 0.25f
Cw4 xn phi1 0.05f
Cw5 outp xp 1.5e-15
Cw6 outn xn 1e-15
Cw7 xn outp 0.2f
Cw8 outp vss 7f
Cw9 xp phi1 50a
X1 xp xn vss dev
.ends
