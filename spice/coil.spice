* lumped coil, Q of 8 at 6.85 GHz

.subckt coil a b l=1n
L1 a mid {l}
R1 mid b {2*3.14159265358979*6.85e9*l/8}
.ends coil
