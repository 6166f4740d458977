* ----------------------------------------------------------------------
* flop_fixture.spice   supply, clock buffer and loads of one retime flop
* ----------------------------------------------------------------------

* Around one retime flop (xdut with d, sign, clk, qp, qn): its share of
* the package and decoupling, the clock buffer and one arm of the retime
* star, and a driver input on each output. The deck brings the clock
* source on clk_src, the data and sign, and the flop.

* ----------------------------------------------------------------------
* Supply through the package
* ----------------------------------------------------------------------
* bond wires in parallel, mutual coupling neglected
.param lbond = 1n
.param rbond = 0.2
.param pads  = 2
vdd      vdd_pcb  0        {vdd}
lpkg_vdd vdd_pcb  vdd_bw   {lbond/pads}
rpkg_vdd vdd_bw   vdd      {rbond/pads}
lpkg_vss 0        vss_bw   {lbond/pads}
rpkg_vss vss_bw   vss      {rbond/pads}
xdec     vdd      vss      sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=11 m=11  $ 20 pF, as on the chip

* ----------------------------------------------------------------------
* Clock from 50 ohm into two buffers and one arm of the retime star
* ----------------------------------------------------------------------
rclk     clk_src  clk_pad  50
xc1p     clk_b    clk_pad  vdd  vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xc1n     clk_b    clk_pad  vss  vss  sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xc2p     clk_buf  clk_b    vdd  vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=9 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58  $ a third of the tree's retime branch
xc2n     clk_buf  clk_b    vss  vss  sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* one arm of the retime star, wire load estimated
cstar_a  clk_buf  vss      7.5f
rstar    clk_buf  clk_arm  25
cstar_b  clk_arm  vss      7.5f
vprobe   clk_arm  clk      0

* ----------------------------------------------------------------------
* Next stage
* ----------------------------------------------------------------------
xload_p  qp       vdd      vss      driver_input
xload_n  qn       vdd      vss      driver_input
.include $ROOT/benches/driver_input.spice
