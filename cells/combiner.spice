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
xc1_p0    d_p0  vss   combiner_c1
xcb_p0    d_p0  l_p0  combiner_dc_block
cpad_p0   l_p0  vss   200f                                  $ pad capacitance, estimated
xc1_p1    d_p1  vss   combiner_c1
xcb_p1    d_p1  l_p1  combiner_dc_block
cpad_p1   l_p1  vss   200f                                  $ pad capacitance, estimated
xc1_p2    d_p2  vss   combiner_c1
xcb_p2    d_p2  l_p2  combiner_dc_block
cpad_p2   l_p2  vss   200f                                  $ pad capacitance, estimated
* the three sections' C2 merge at the summing node
xc2_p0    rf_p  vss   combiner_c2
xc2_p1    rf_p  vss   combiner_c2
xc2_p2    rf_p  vss   combiner_c2
cpad_p    rf_p  vss   300f                                  $ pad capacitance, estimated

* The bleed's body terminal goes to vss, the substrate under its field
* oxide. Poly over field oxide has no junction, so the swing below
* ground is safe there, while an n-well under it would add a well diode
* that needs its own bias.
xbleed_p  rf_p  vss   vss  sky130_fd_pr__res_high_po  w=1.41  l=42.2  mult=1  $ 10 kohm, DC level of the summing node

* ----------------------------------------------------------------------
* Negative side
* ----------------------------------------------------------------------
xc1_n0    d_n0  vss   combiner_c1
xcb_n0    d_n0  l_n0  combiner_dc_block
cpad_n0   l_n0  vss   200f                                  $ pad capacitance, estimated
xc1_n1    d_n1  vss   combiner_c1
xcb_n1    d_n1  l_n1  combiner_dc_block
cpad_n1   l_n1  vss   200f                                  $ pad capacitance, estimated
xc1_n2    d_n2  vss   combiner_c1
xcb_n2    d_n2  l_n2  combiner_dc_block
cpad_n2   l_n2  vss   200f                                  $ pad capacitance, estimated
xc2_n0    rf_n  vss   combiner_c2
xc2_n1    rf_n  vss   combiner_c2
xc2_n2    rf_n  vss   combiner_c2
cpad_n    rf_n  vss   300f                                  $ pad capacitance, estimated
xbleed_n  rf_n  vss   vss  sky130_fd_pr__res_high_po  w=1.41  l=42.2  mult=1  $ 10 kohm, DC level of the summing node

.ends combiner

* ----------------------------------------------------------------------
* Parts of one section
* ----------------------------------------------------------------------
* The benches that load one driver alone, and the model's fit, take
* these same parts.
.subckt combiner_c1 d vss
xc1       d     vss   sky130_fd_pr__cap_mim_m3_1  w=22.46  l=22.46  mult=3   m=3   $ C1, 5.305 pF less the drawn driver's 2.24 pF
.ends combiner_c1

.subckt combiner_dc_block d l
xcb       d     l     sky130_fd_pr__cap_mim_m3_1  w=28.72  l=28.72  mult=18  m=18  $ DC block, 30 pF
.ends combiner_dc_block

.subckt combiner_c2 rf vss
xc2       rf    vss   sky130_fd_pr__cap_mim_m3_1  w=29.29  l=29.29  mult=3   m=3   $ C2 of one section, 5.3 pF
.ends combiner_c2

* Metal of one output path, from the driver's drawing (0.36 ohm up and
* 0.45 ohm down). The extraction holds capacitance only, so the top level
* carries it between each driver and its section.
.subckt output_metal o d
rmetal    o     d     0.4   $ drawn output path, 0.36 to 0.45 ohm
.ends output_metal
