fs4: 1100 pattern, output power, supply power and node extremes
* ----------------------------------------------------------------------
* fs4.sp   whole-chain fs/4 power bench
* ----------------------------------------------------------------------

.param fclk = 1.2e9
.include $ROOT/benches/harness.spice
.include $ROOT/build/stim/fs4.inc
.param tstop = {tdin + 72*tb}

.tran 10p {tstop} 0 20p

.control
save v(vdd) v(vdd_drv) v(vss) v(vdd_pcb) v(vdrv_pcb) i(vdd) i(vdrv) v(xdut.clk_retime) v(rf_p) v(rf_n)
+ v(l_p0) v(l_n0) v(l_p1) v(l_n1) v(l_p2) v(l_n2)
+ v(xdut.d_p0) v(xdut.d_n0) v(xdut.d_p1) v(xdut.d_n1) v(xdut.d_p2) v(xdut.d_n2)
+ v(xdut.xdrv0.p3) v(xdut.xdrv0.n3) v(xdut.xdrv1.p3) v(xdut.xdrv1.n3) v(xdut.xdrv2.p3) v(xdut.xdrv2.n3)
run
set wr_singlescale
set wr_vecnames
wrdata fs4.txt v(vdd) v(vdd_drv) v(vss) v(vdd_pcb) v(vdrv_pcb) i(vdd) i(vdrv) v(xdut.clk_retime) v(rf_p) v(rf_n)
+ v(l_p0) v(l_n0) v(l_p1) v(l_n1) v(l_p2) v(l_n2)
+ v(xdut.d_p0) v(xdut.d_n0) v(xdut.d_p1) v(xdut.d_n1) v(xdut.d_p2) v(xdut.d_n2)
+ v(xdut.xdrv0.p3) v(xdut.xdrv0.n3) v(xdut.xdrv1.p3) v(xdut.xdrv1.n3) v(xdut.xdrv2.p3) v(xdut.xdrv2.n3)
rusage time
.endc
.end
