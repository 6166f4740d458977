* ----------------------------------------------------------------------
* decoupling.spice   on-chip decoupling of the three supply domains
* ----------------------------------------------------------------------

* MIM capacitors beside the blocks, and damped banks of gate oxide behind
* them. Each series resistor is near sqrt(L/C) of its bank and the bond
* wires. On vdd and vdd_drv larger undamped banks also hold the edge
* charge of the pre-drivers and of the final stages.
.subckt decoupling vdd vdd_drv vdd_clk vss_clk vss
xdec_vdd   vdd      vss      sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=11   $ 20 pF beside the flops and pre-drivers

* Each edge of a path takes about 11 pC from vdd into a final-stage gate,
* and the pre-drivers' delay moves by about 1 ps a millivolt of vdd at
* ss_cold, so the edge charge of the last few bits would move each edge.
* 8 nF of gate oxide with no series resistor, and 2 nF of MIM over it,
* hold the per-edge delay spread to 1.75 ps rms at ss_cold (3.1 to 3.5 ps
* with the first-cut pre-drivers and 8 to 16 nF).
xcore_vdd  vss      vdd      vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=24000  $ 8 nF of gate oxide, 0.96 mm2
xmim_vdd   vdd      vss      sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=1100  $ 2 nF of MIM over the gate-oxide bank

* The output level follows vdd_drv, whose ripple followed the data (140 mV
* peak to peak at ss_cold with the damped bank alone). 2 nF of undamped
* gate oxide and 0.5 nF of MIM hold it near 40 mV.
xdec_drv   vdd_drv  vss      sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=56   $ 100 pF beside the final stages
xcore_drv  vss      vdd_drv  vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=6000   $ 2 nF of gate oxide, 0.24 mm2
xmim_drv   vdd_drv  vss      sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=275   $ 0.5 nF of MIM over the gate-oxide bank
xdec_clk   vdd_clk  vss_clk  sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=11   $ 20 pF, receiver and tree

xbank_vdd  vss      bank_vdd vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1200  $ 400 pF of gate oxide
xdamp_vdd  vdd      bank_vdd sky130_fd_pr__res_generic_po w=10 l=8 m=40                                     $ 1 ohm in all
xbank_drv  vss      bank_drv vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=3000  $ 1 nF of gate oxide
xdamp_drv  vdd_drv  bank_drv sky130_fd_pr__res_generic_po w=10 l=8 m=80                                     $ 0.5 ohm in all
xbank_clk  vss_clk  bank_clk vss_clk vss_clk sky130_fd_pr__nfet_01v8 w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=300  $ 100 pF of gate oxide
xdamp_clk  vdd_clk  bank_clk sky130_fd_pr__res_generic_po w=10 l=8 m=10                                     $ 4 ohm in all, 2 nH of wires
.ends decoupling
