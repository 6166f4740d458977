* ----------------------------------------------------------------------
* combiner.spice   three-path quarter-wave pi-section combiner
* ----------------------------------------------------------------------

* The coils are off-core. Each l_xk is the pad of one coil, whose far
* end returns through its own pad to rf_p or rf_n. The l_xk and rf nodes
* swing below ground, so they carry MIM plates, the poly bleed and pad
* wiring only.
.subckt combiner d_p0 d_p1 d_p2 d_n0 d_n1 d_n2 l_p0 l_p1 l_p2 l_n0 l_n1 l_n2
+ rf_p rf_n vss

* ----------------------------------------------------------------------
* Positive side
* ----------------------------------------------------------------------
xc1_p0    d_p0  vss   sky130_fd_pr__cap_mim_m3_1  w=22.46  l=22.46  mult=3   m=3   $ C1, 5.305 pF less the drawn driver's 2.24 pF
xcb_p0    d_p0  l_p0  sky130_fd_pr__cap_mim_m3_1  w=28.72  l=28.72  mult=18  m=18  $ DC block, 30 pF
cpad_p0   l_p0  vss   200f                                                                $ pad capacitance, estimated
xc1_p1    d_p1  vss   sky130_fd_pr__cap_mim_m3_1  w=22.46  l=22.46  mult=3   m=3   $ C1, 5.305 pF less the drawn driver's 2.24 pF
xcb_p1    d_p1  l_p1  sky130_fd_pr__cap_mim_m3_1  w=28.72  l=28.72  mult=18  m=18  $ DC block, 30 pF
cpad_p1   l_p1  vss   200f                                                                $ pad capacitance, estimated
xc1_p2    d_p2  vss   sky130_fd_pr__cap_mim_m3_1  w=22.46  l=22.46  mult=3   m=3   $ C1, 5.305 pF less the drawn driver's 2.24 pF
xcb_p2    d_p2  l_p2  sky130_fd_pr__cap_mim_m3_1  w=28.72  l=28.72  mult=18  m=18  $ DC block, 30 pF
cpad_p2   l_p2  vss   200f                                                                $ pad capacitance, estimated
xc2_p     rf_p  vss   sky130_fd_pr__cap_mim_m3_1  w=29.29  l=29.29  mult=9   m=9   $ three C2, 15.9 pF less the pad
cpad_p    rf_p  vss   300f                                                                $ pad capacitance, estimated

* The bleed's body terminal goes to vss, the substrate under its field
* oxide. Poly over field oxide has no junction, so the swing below
* ground is safe there, while an n-well under it would add a well diode
* that needs its own bias.
xbleed_p  rf_p  vss   vss  sky130_fd_pr__res_high_po  w=1.41  l=42.2  mult=1  $ 10 kohm, DC level of the summing node

* ----------------------------------------------------------------------
* Negative side
* ----------------------------------------------------------------------
xc1_n0    d_n0  vss   sky130_fd_pr__cap_mim_m3_1  w=22.46  l=22.46  mult=3   m=3   $ C1, 5.305 pF less the drawn driver's 2.24 pF
xcb_n0    d_n0  l_n0  sky130_fd_pr__cap_mim_m3_1  w=28.72  l=28.72  mult=18  m=18  $ DC block, 30 pF
cpad_n0   l_n0  vss   200f                                                                $ pad capacitance, estimated
xc1_n1    d_n1  vss   sky130_fd_pr__cap_mim_m3_1  w=22.46  l=22.46  mult=3   m=3   $ C1, 5.305 pF less the drawn driver's 2.24 pF
xcb_n1    d_n1  l_n1  sky130_fd_pr__cap_mim_m3_1  w=28.72  l=28.72  mult=18  m=18  $ DC block, 30 pF
cpad_n1   l_n1  vss   200f                                                                $ pad capacitance, estimated
xc1_n2    d_n2  vss   sky130_fd_pr__cap_mim_m3_1  w=22.46  l=22.46  mult=3   m=3   $ C1, 5.305 pF less the drawn driver's 2.24 pF
xcb_n2    d_n2  l_n2  sky130_fd_pr__cap_mim_m3_1  w=28.72  l=28.72  mult=18  m=18  $ DC block, 30 pF
cpad_n2   l_n2  vss   200f                                                                $ pad capacitance, estimated
xc2_n     rf_n  vss   sky130_fd_pr__cap_mim_m3_1  w=29.29  l=29.29  mult=9   m=9   $ three C2, 15.9 pF less the pad
cpad_n    rf_n  vss   300f                                                                $ pad capacitance, estimated
xbleed_n  rf_n  vss   vss  sky130_fd_pr__res_high_po  w=1.41  l=42.2  mult=1  $ 10 kohm, DC level of the summing node

.ends combiner
