dsm: whole chain on a bandpass delta-sigma stream, tone at the load
* ----------------------------------------------------------------------
* dsm.sp   whole-chain delta-sigma tone bench
* ----------------------------------------------------------------------

.param fclk = 1.2e9
.include $ROOT/benches/harness.spice
.include $ROOT/build/stim/dsm.inc
* 32 settled lead bits, 512 recorded, 4 of latency
.param tstop = {tdin + 548*tb}

.tran 10p {tstop} 0 20p

.control
save v(vdd) v(vdd_drv) v(vss) v(vdd_pcb) v(vdrv_pcb) i(vdd) i(vdrv) v(xdut.clk_retime) v(rf_p) v(rf_n)
+ v(l_p0) v(l_n0) v(l_p1) v(l_n1) v(l_p2) v(l_n2)
+ v(xdut.xcomb.xsn_p0.sn) v(xdut.xcomb.xsn_n0.sn) v(xdut.xcomb.xsn_p1.sn) v(xdut.xcomb.xsn_n1.sn) v(xdut.xcomb.xsn_p2.sn) v(xdut.xcomb.xsn_n2.sn)
+ v(xdut.d_p0) v(xdut.d_n0) v(xdut.d_p1) v(xdut.d_n1) v(xdut.d_p2) v(xdut.d_n2)
+ v(xdut.qp0) v(xdut.qn0) v(xdut.qp1) v(xdut.qn1) v(xdut.qp2) v(xdut.qn2)
+ v(xdut.xdrv0.p3) v(xdut.xdrv0.n3) v(xdut.xdrv1.p3) v(xdut.xdrv1.n3) v(xdut.xdrv2.p3) v(xdut.xdrv2.n3)
+ i(vcoil_p0) i(vcoil_n0) i(vcoil_p1) i(vcoil_n1) i(vcoil_p2) i(vcoil_n2)
run
set wr_singlescale
set wr_vecnames
wrdata dsm.txt v(vdd) v(vdd_drv) v(vss) v(vdd_pcb) v(vdrv_pcb) i(vdd) i(vdrv) v(xdut.clk_retime) v(rf_p) v(rf_n)
+ v(l_p0) v(l_n0) v(l_p1) v(l_n1) v(l_p2) v(l_n2)
+ v(xdut.xcomb.xsn_p0.sn) v(xdut.xcomb.xsn_n0.sn) v(xdut.xcomb.xsn_p1.sn) v(xdut.xcomb.xsn_n1.sn) v(xdut.xcomb.xsn_p2.sn) v(xdut.xcomb.xsn_n2.sn)
+ v(xdut.d_p0) v(xdut.d_n0) v(xdut.d_p1) v(xdut.d_n1) v(xdut.d_p2) v(xdut.d_n2)
+ v(xdut.qp0) v(xdut.qn0) v(xdut.qp1) v(xdut.qn1) v(xdut.qp2) v(xdut.qn2)
+ v(xdut.xdrv0.p3) v(xdut.xdrv0.n3) v(xdut.xdrv1.p3) v(xdut.xdrv1.n3) v(xdut.xdrv2.p3) v(xdut.xdrv2.n3)
+ i(vcoil_p0) i(vcoil_n0) i(vcoil_p1) i(vcoil_n1) i(vcoil_p2) i(vcoil_n2)
rusage time
.endc
.end
