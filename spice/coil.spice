* Lumped coil
.subckt coil a b l=2n q=10 fq=1.6g
* series loss, Q set at fq
L1 a mid {l}
R1 mid b {6.2831853*fq*l/q}
.ends coil
