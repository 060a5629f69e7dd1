* lumped coil, Q = 10 at 2.4 GHz, outside the drawn core
.subckt noar_coil A B l=2n
* series loss r = 2*pi*2.4 GHz*l/Q, also the coil's dc resistance
Lcoil A mid {l}
Rloss mid B {1.50796e9*l}
.ends noar_coil
