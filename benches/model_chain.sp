model_chain: whole chain on the fs/4 pattern, then on the delta-sigma stream
* ----------------------------------------------------------------------
* model_chain.sp   transistor reference of the model bench
* ----------------------------------------------------------------------

.param fclk = 1.2e9
.include $ROOT/benches/harness.spice
.include chain.inc

.tran 10p {tstop} 0 20p

.control
save v(vdd) v(vdd_drv) v(vss) v(xdut.clk_retime) v(rf_p) v(rf_n)
+ v(xdut.d_p0) v(xdut.d_n0) v(xdut.d_p1) v(xdut.d_n1) v(xdut.d_p2) v(xdut.d_n2)
+ v(xdut.xdrv0.p3) v(xdut.xdrv0.n3) v(xdut.xdrv1.p3) v(xdut.xdrv1.n3) v(xdut.xdrv2.p3) v(xdut.xdrv2.n3)
run
set wr_singlescale
set wr_vecnames
wrdata chain.txt v(vdd) v(vdd_drv) v(vss) v(xdut.clk_retime) v(rf_p) v(rf_n)
+ v(xdut.d_p0) v(xdut.d_n0) v(xdut.d_p1) v(xdut.d_n1) v(xdut.d_p2) v(xdut.d_n2)
+ v(xdut.xdrv0.p3) v(xdut.xdrv0.n3) v(xdut.xdrv1.p3) v(xdut.xdrv1.n3) v(xdut.xdrv2.p3) v(xdut.xdrv2.n3)
rusage time
.endc
.end
