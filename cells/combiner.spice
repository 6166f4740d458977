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
xsn_p0    d_p0  l_p0  vss  combiner_snubber
cpad_p0   l_p0  vss   200f                                  $ pad capacitance, estimated
xc1_p1    d_p1  vss   combiner_c1
xcb_p1    d_p1  l_p1  combiner_dc_block
xsn_p1    d_p1  l_p1  vss  combiner_snubber
cpad_p1   l_p1  vss   200f                                  $ pad capacitance, estimated
xc1_p2    d_p2  vss   combiner_c1
xcb_p2    d_p2  l_p2  combiner_dc_block
xsn_p2    d_p2  l_p2  vss  combiner_snubber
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
xsn_n0    d_n0  l_n0  vss  combiner_snubber
cpad_n0   l_n0  vss   200f                                  $ pad capacitance, estimated
xc1_n1    d_n1  vss   combiner_c1
xcb_n1    d_n1  l_n1  combiner_dc_block
xsn_n1    d_n1  l_n1  vss  combiner_snubber
cpad_n1   l_n1  vss   200f                                  $ pad capacitance, estimated
xc1_n2    d_n2  vss   combiner_c1
xcb_n2    d_n2  l_n2  combiner_dc_block
xsn_n2    d_n2  l_n2  vss  combiner_snubber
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
xc1       d     vss   sky130_fd_pr__cap_mim_m3_1  w=17.62  l=17.62  mult=2   m=2   $ C1, 5.305 pF less the drawn driver's 4.04 pF
.ends combiner_c1

* The DC block and its coil resonate in series near 116 MHz, where a path
* that moves alone would drive about 6.5 times the carrier's coil current
* per volt round the other sections (combiner_ac). A snubber of 55 ohm and
* 120 pF across the block damps that to about 2.2 to 2.4 times for about
* 0.6 dB at the carrier. Its capacitor keeps DC out of the resistor, so
* static data draws nothing and the summing nodes rest at vss, and the
* block is 25.9 pF so that block and snubber are the 30 pF, 17.6 ohm that
* the 62.4 nH coil tunes out at 300 MHz.
.subckt combiner_dc_block d l
xcb       d     l     sky130_fd_pr__cap_mim_m3_1  w=26.69  l=26.69  mult=18  m=18  $ DC block, 25.9 pF
.ends combiner_dc_block

.subckt combiner_snubber d l vss
xrsn      d     sn    sky130_fd_pr__res_generic_po  w=40  l=45.64  $ 55 ohm, 1.14 squares; 40 um wide for the 116 MHz current
xcsn      sn    l     sky130_fd_pr__cap_mim_m3_1  w=30  l=30  mult=66  m=66  $ 120 pF, 13 ohm at 100 MHz
cpo_sn    sn    vss   0.2p    $ poly to substrate under the resistor, estimated
.ends combiner_snubber

.subckt combiner_c2 rf vss
xc2       rf    vss   sky130_fd_pr__cap_mim_m3_1  w=29.29  l=29.29  mult=3   m=3   $ C2 of one section, 5.3 pF
.ends combiner_c2

* Metal of one output path, from the driver's drawing (0.36 ohm up and
* 0.45 ohm down). The extraction holds capacitance only, so the top level
* carries it between each driver and its section.
.subckt output_metal o d
rmetal    o     d     0.4   $ drawn output path, 0.36 to 0.45 ohm
.ends output_metal
