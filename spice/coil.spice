.subckt coil a b l=100p
* series loss for a Q of 12 at 28 GHz
l1 a mid {l}
r1 mid b {2*3.14159265*28e9*l/12}
.ends coil
