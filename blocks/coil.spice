* coil: differential pi model, Q 10 at 3.2 GHz
* Plain L, R and C elements on purpose: the coil is a model by definition and is never drawn.
.subckt coil p n vss
l1 p mid 2n
r1 mid n 4
c1 p vss 50f
c2 n vss 50f
.ends coil
