retime: PRBS7 through one retime flop at both sign levels, bit errors, clock-to-q and skew
* ----------------------------------------------------------------------
* retime.sp   retime flop block bench
* ----------------------------------------------------------------------

.param fclk  = 1.2e9
.param tb    = {1/fclk}
* data and sign edges half a period from the flop's capture edge at typical
.param tins  = 100p
.param tdin  = {tins + tb/2}
.param tstop = {tdin + 263*tb}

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
* Clock, sine from 50 ohm into two buffers
* ----------------------------------------------------------------------
vclk     clk_src  0        sin({vdd/2} {vdd/2} {fclk})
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
* Data and sign through 200 ohm
* ----------------------------------------------------------------------
.include $ROOT/build/stim/retime.inc
rdin     din_src  d        200
rsign    sign_src sign     200

* ----------------------------------------------------------------------
* Flop and its next stage
* ----------------------------------------------------------------------
xdut     d sign clk qp qn vdd vss retime_ff
xlpp     op       qp       vdd  vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xlpn     op       qp       vss  vss  sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
clp      qp       vss      5f   $ wire to the driver, estimated
xlnp     on       qn       vdd  vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xlnn     on       qn       vss  vss  sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
cln      qn       vss      5f   $ wire to the driver, estimated

.tran 10p {tstop} 0 10p

.control
save v(vdd) v(vss) v(clk) v(d) v(din_src) v(sign) v(qp) v(qn) i(vprobe)
run
set wr_singlescale
set wr_vecnames
wrdata retime.txt v(vdd) v(vss) v(clk) v(d) v(din_src) v(sign) v(qp) v(qn) i(vprobe)
rusage time
.endc
.end
