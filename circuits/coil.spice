* lumped coil, series loss for Q = 10 at 4 GHz
.subckt coil p n l=2n
L1 p loss {l}
R1 loss n {2*3.14159265*4e9*l/10}
.ends coil
