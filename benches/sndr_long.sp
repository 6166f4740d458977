sndr_long: whole chain on one circular period of the delta-sigma stream
* ----------------------------------------------------------------------
* sndr_long.sp   in-band SNDR of the transistors on a long record
* ----------------------------------------------------------------------
* Composed and run by stepfir.long_bench, which writes sndr_long.inc into
* the run folder: the stream, whose last long_lead samples run ahead of
* its long_count-sample period, and the sign pins. The chain so enters
* the period in the state that the period leaves; the bench takes the
* last long_count clock periods but 8 as one period of the output.
* long_lead samples, long_count recorded, 4 of latency and 4 to spare.
.param fclk = 1.2e9
.include $ROOT/benches/harness.spice
.include sndr_long.inc
.param tstop = {tdin + (long_lead + long_count + 8)*tb}
.tran 10p {tstop} 0 20p
.control
save v(vdd) v(vdd_drv) v(vss) v(xdut.clk_retime) v(rf_p) v(rf_n)
+ v(xdut.qp0) v(xdut.qn0) v(xdut.qp1) v(xdut.qn1) v(xdut.qp2) v(xdut.qn2)
+ v(xdut.xdrv0.p3) v(xdut.xdrv0.n3) v(xdut.xdrv1.p3) v(xdut.xdrv1.n3)
+ v(xdut.xdrv2.p3) v(xdut.xdrv2.n3)
+ v(xdut.d_p0) v(xdut.d_n0) v(xdut.d_p1) v(xdut.d_n1) v(xdut.d_p2) v(xdut.d_n2)
+ i(vcoil_p0) i(vcoil_n0) i(vcoil_p1) i(vcoil_n1) i(vcoil_p2) i(vcoil_n2)
run
set wr_singlescale
set wr_vecnames
wrdata sndr_long.txt v(vdd) v(vdd_drv) v(vss) v(xdut.clk_retime) v(rf_p) v(rf_n)
+ v(xdut.qp0) v(xdut.qn0) v(xdut.qp1) v(xdut.qn1) v(xdut.qp2) v(xdut.qn2)
+ v(xdut.xdrv0.p3) v(xdut.xdrv0.n3) v(xdut.xdrv1.p3) v(xdut.xdrv1.n3)
+ v(xdut.xdrv2.p3) v(xdut.xdrv2.n3)
+ v(xdut.d_p0) v(xdut.d_n0) v(xdut.d_p1) v(xdut.d_n1) v(xdut.d_p2) v(xdut.d_n2)
+ i(vcoil_p0) i(vcoil_n0) i(vcoil_p1) i(vcoil_n1) i(vcoil_p2) i(vcoil_n2)
rusage time
.endc
.end
