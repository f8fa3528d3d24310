.subckt coil p n
l1 p n 1n
r1 p n 5k
.ends coil
