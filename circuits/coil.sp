.subckt coil a b ct
* Model of an off-cell coil: ideal L, R, C and K are allowed in this file only.

* WINDING
* Halves coupled at k = 0.5: 2 x 0.667 nH + 2 x 0.333 nH mutual = 2.0 nH differential.
L1 a n1 0.6667n
R1 n1 ct 1.32
R2 ct n2 1.32
L2 n2 b 0.6667n
* Both halves are written in the direction of differential current, so M adds.
K12 L1 L2 0.5

* OXIDE AND SUBSTRATE
* The port list has no substrate pin, so the substrate returns to ground node 0.
Cox_a a sa 60f
Rsub_a sa 0 500
Csub_a sa 0 20f
Cox_b b sb 60f
Rsub_b sb 0 500
Csub_b sb 0 20f
Cww a b 10f
.ends coil
