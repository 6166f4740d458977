sndr_long: whole chain on one circular 2048-sample period of the delta-sigma stream
* ----------------------------------------------------------------------
* sndr_long.sp   in-band SNDR of the transistors on a long record
* ----------------------------------------------------------------------
* The stream's last 256 samples run ahead of its 2048-sample period, so
* the chain enters the period in the state that the period leaves; the
* post takes the last 2048 clock periods as one period of the output.
* 256 lead samples, 2048 recorded, 4 of latency and 4 to spare.
.param fclk = 1.2e9
.include $ROOT/benches/harness.spice
.include $ROOT/build/stim/dsm_long.inc
.param tstop = {tdin + 2312*tb}
.tran 10p {tstop} 0 20p
.control
save v(vdd) v(vdd_drv) v(vss) v(xdut.clk_retime) v(rf_p) v(rf_n)
+ v(xdut.qp0) v(xdut.qn0) v(xdut.qp1) v(xdut.qn1) v(xdut.qp2) v(xdut.qn2)
+ v(xdut.xdrv0.p3) v(xdut.xdrv0.n3) v(xdut.xdrv1.p3) v(xdut.xdrv1.n3)
+ v(xdut.xdrv2.p3) v(xdut.xdrv2.n3)
+ i(vcoil_p0) i(vcoil_n0) i(vcoil_p1) i(vcoil_n1) i(vcoil_p2) i(vcoil_n2)
run
set wr_singlescale
set wr_vecnames
wrdata sndr_long.txt v(vdd) v(vdd_drv) v(vss) v(xdut.clk_retime) v(rf_p) v(rf_n)
+ v(xdut.qp0) v(xdut.qn0) v(xdut.qp1) v(xdut.qn1) v(xdut.qp2) v(xdut.qn2)
+ v(xdut.xdrv0.p3) v(xdut.xdrv0.n3) v(xdut.xdrv1.p3) v(xdut.xdrv1.n3)
+ v(xdut.xdrv2.p3) v(xdut.xdrv2.n3)
+ i(vcoil_p0) i(vcoil_n0) i(vcoil_p1) i(vcoil_n1) i(vcoil_p2) i(vcoil_n2)
rusage time
.endc
.end
