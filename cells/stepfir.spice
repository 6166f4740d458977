* ----------------------------------------------------------------------
* stepfir.spice   top level of the RF DAC with embedded FIR
* ----------------------------------------------------------------------

.subckt stepfir clk_rf din sign0 sign1 sign2 rf_p rf_n l_p0 l_p1 l_p2 l_n0 l_n1 l_n2
+ vdd vdd_drv vdd_clk vss_clk vss

* ----------------------------------------------------------------------
* Clock
* ----------------------------------------------------------------------
* The receiver and tree have pads of their own. On the core's supply the
* data-dependent bounce of the drivers moved the clock edges by 22 ps.
xrx      clk_rf clk vdd_clk vss_clk                  clock_rx
xtree    clk clk_line clk_retime vdd_clk vss_clk     clock_tree

* ----------------------------------------------------------------------
* Line and retiming
* ----------------------------------------------------------------------
xline    din clk_line tap0 tap8 tap16 vdd vss        delay_line
xrt0     tap0  sign0 clk_retime qp0 qn0 vdd vss      retime_ff
xrt1     tap8  sign1 clk_retime qp1 qn1 vdd vss      retime_ff
xrt2     tap16 sign2 clk_retime qp2 qn2 vdd vss      retime_ff

* ----------------------------------------------------------------------
* Drivers and combiner
* ----------------------------------------------------------------------
xdrv0    qp0 qn0 o_p0 o_n0 vdd vdd_drv vss           driver
xdrv1    qp1 qn1 o_p1 o_n1 vdd vdd_drv vss           driver
xdrv2    qp2 qn2 o_p2 o_n2 vdd vdd_drv vss           driver

* Metal of each output path, from the driver's drawing (0.36 ohm up and
* 0.45 ohm down). The extraction holds capacitance only.
rout_p0  o_p0 d_p0  0.4   $ drawn output path, 0.36 to 0.45 ohm
rout_n0  o_n0 d_n0  0.4   $ drawn output path, 0.36 to 0.45 ohm
rout_p1  o_p1 d_p1  0.4   $ drawn output path, 0.36 to 0.45 ohm
rout_n1  o_n1 d_n1  0.4   $ drawn output path, 0.36 to 0.45 ohm
rout_p2  o_p2 d_p2  0.4   $ drawn output path, 0.36 to 0.45 ohm
rout_n2  o_n2 d_n2  0.4   $ drawn output path, 0.36 to 0.45 ohm
xcomb    d_p0 d_p1 d_p2 d_n0 d_n1 d_n2 l_p0 l_p1 l_p2 l_n0 l_n1 l_n2 rf_p rf_n vss combiner

* ----------------------------------------------------------------------
* Decoupling
* ----------------------------------------------------------------------
xdec_vdd   vdd      vss      sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=11   $ 20 pF beside the flops and pre-drivers
xdec_drv   vdd_drv  vss      sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=56   $ 100 pF beside the final stages
xdec_clk   vdd_clk  vss_clk  sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=11   $ 20 pF, receiver and tree

* Damped banks. Each series resistor is near sqrt(L/C) of its bank and
* the bond wires, so the package resonance is held to a Q near 1.
xbank_vdd  vss      bank_vdd vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1200  $ 400 pF of gate oxide
xdamp_vdd  vdd      bank_vdd sky130_fd_pr__res_generic_po w=10 l=8 m=40                                     $ 1 ohm in all
xbank_drv  vss      bank_drv vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=3000  $ 1 nF of gate oxide
xdamp_drv  vdd_drv  bank_drv sky130_fd_pr__res_generic_po w=10 l=8 m=80                                     $ 0.5 ohm in all
xbank_clk  vss_clk  bank_clk vss_clk vss_clk sky130_fd_pr__nfet_01v8 w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=300  $ 100 pF of gate oxide
xdamp_clk  vdd_clk  bank_clk sky130_fd_pr__res_generic_po w=10 l=8 m=10                                     $ 4 ohm in all, 2 nH of wires

.ends stepfir
