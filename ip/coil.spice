* Lumped off-core coil, Q = 10 at 2.4 GHz
.subckt coil a b params: l=1n
* Q is set by the shunt resistor, not the series one, so the DC drop stays small
.param rser = {0.3*l/1n}
.param wq = {2*3.14159265*2.4e9}
.param cself = {1/((2*3.14159265*15e9)**2*l)}
.param bq = {wq*l/(rser**2 + (wq*l)**2) - wq*cself}
.param rpar = {1/(bq/10 - rser/(rser**2 + (wq*l)**2))}
L1 a n1 {l}
R1 n1 b {rser}
R2 a b {rpar}
C1 a b {cself}
.ends
