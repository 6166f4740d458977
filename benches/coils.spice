* ----------------------------------------------------------------------
* coils.spice   off-core combiner coils, lumped with Q = 15
* ----------------------------------------------------------------------

* 62.4 nH cancels the 17.7 ohm of the 30 pF DC block and leaves 100 ohm
* at 300 MHz. The coils sit off the die, so ideal L and R are used.
.subckt coils l_p0 l_p1 l_p2 l_n0 l_n1 l_n2 rf_p rf_n
lcoil_p0  l_p0    mid_p0  62.4n
rcoil_p0  mid_p0  rf_p    7.85
lcoil_p1  l_p1    mid_p1  62.4n
rcoil_p1  mid_p1  rf_p    7.85
lcoil_p2  l_p2    mid_p2  62.4n
rcoil_p2  mid_p2  rf_p    7.85
lcoil_n0  l_n0    mid_n0  62.4n
rcoil_n0  mid_n0  rf_n    7.85
lcoil_n1  l_n1    mid_n1  62.4n
rcoil_n1  mid_n1  rf_n    7.85
lcoil_n2  l_n2    mid_n2  62.4n
rcoil_n2  mid_n2  rf_n    7.85
.ends coils
