* ----------------------------------------------------------------------
* coils.spice   off-core combiner coils, lumped with Q = 15
* ----------------------------------------------------------------------

* 62.4 nH cancels the 17.7 ohm of the 30 pF DC block and leaves 100 ohm
* at 300 MHz. The coils sit off the die, so ideal L and R are used.
.subckt coil l rf
lcoil     l       mid     62.4n
rcoil     mid     rf      7.85   $ Q = 15 at 300 MHz
.ends coil

.subckt coils l_p0 l_p1 l_p2 l_n0 l_n1 l_n2 rf_p rf_n
xcoil_p0  l_p0    rf_p    coil
xcoil_p1  l_p1    rf_p    coil
xcoil_p2  l_p2    rf_p    coil
xcoil_n0  l_n0    rf_n    coil
xcoil_n1  l_n1    rf_n    coil
xcoil_n2  l_n2    rf_n    coil
.ends coils
