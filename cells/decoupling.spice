* ----------------------------------------------------------------------
* decoupling.spice   on-chip decoupling of the three supply domains
* ----------------------------------------------------------------------

* MIM capacitors beside the blocks, and damped banks of gate oxide behind
* them. Each series resistor is near sqrt(L/C) of its bank and the bond
* wires. On vdd a larger undamped bank also holds the pre-drivers' edge
* charge; it and the vdd bond wires resonate near 100 MHz with a Q of
* about 3, which the per-edge spread below includes.
.subckt decoupling vdd vdd_drv vdd_clk vss_clk vss
xdec_vdd   vdd      vss      sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=11   $ 20 pF beside the flops and pre-drivers

* Each edge of a path takes about 5.4 pC from vdd into a final-stage gate,
* and the pre-drivers' delay moves by about 0.5 ps a millivolt of vdd, so
* the edge charge of the last few bits would move each edge. 4 nF of gate
* oxide with no series resistor, and 1 nF of MIM over it, hold the per-edge
* delay spread to about 1 ps at ss_hot and 1.5 ps at ss_cold (against 7 and
* 9 ps with the banks below alone). The banks below keep their damping.
xcore_vdd  vss      vdd      vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=24000  $ 8 nF of gate oxide, 0.96 mm2
xmim_vdd   vdd      vss      sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=1100  $ 2 nF of MIM over the gate-oxide bank
xdec_drv   vdd_drv  vss      sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=56   $ 100 pF beside the final stages
xcore_drv  vss      vdd_drv  vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=6000  $ 2 nF of gate oxide, 0.24 mm2
xmim_drv   vdd_drv  vss      sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=275  $ 0.5 nF of MIM over it
xdec_clk   vdd_clk  vss_clk  sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=11   $ 20 pF, receiver and tree

xbank_vdd  vss      bank_vdd vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1200  $ 400 pF of gate oxide
xdamp_vdd  vdd      bank_vdd sky130_fd_pr__res_generic_po w=10 l=8 m=40                                     $ 1 ohm in all
xbank_drv  vss      bank_drv vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=3000  $ 1 nF of gate oxide
xdamp_drv  vdd_drv  bank_drv sky130_fd_pr__res_generic_po w=10 l=8 m=80                                     $ 0.5 ohm in all
xbank_clk  vss_clk  bank_clk vss_clk vss_clk sky130_fd_pr__nfet_01v8 w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=300  $ 100 pF of gate oxide
xdamp_clk  vdd_clk  bank_clk sky130_fd_pr__res_generic_po w=10 l=8 m=10                                     $ 4 ohm in all, 2 nH of wires
.ends decoupling
