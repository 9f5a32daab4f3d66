* 6 nH differential coil, pi model
* Plain R, L and C elements: the coil is a passive outside every drawn block, and the PDK has no inductor model.
.subckt coil n1 n2 vss

* series branch, Q = 10 at 1.6 GHz and 27 C
* tc1 is the top metal's coefficient, so R rises by about 40 % at 125 C
L1 n1 a 3n
R1 a mid 3.015 tc1=0.0041
R2 mid b 3.015 tc1=0.0041
L2 b n2 3n

* winding and underpass capacitance to substrate
C1 n1 vss 40f
C2 n2 vss 40f
.ends coil
