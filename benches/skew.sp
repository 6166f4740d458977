skew: path-to-path skew of the driver outputs, 1100 pattern
* ----------------------------------------------------------------------
* skew.sp   whole-chain path skew bench
* ----------------------------------------------------------------------

.param fclk = 1.2e9
.include $ROOT/benches/harness.spice
.include $ROOT/build/stim/fs4.inc
.param tstop = {tdin + 40*tb}

.tran 10p {tstop} 0 20p

.control
save v(vdd) v(vdd_drv) v(vss) v(xdut.clk_retime)
+ v(xdut.d_p0) v(xdut.d_n0) v(xdut.d_p1) v(xdut.d_n1) v(xdut.d_p2) v(xdut.d_n2)
run
set wr_singlescale
set wr_vecnames
wrdata skew.txt v(vdd) v(vdd_drv) v(vss) v(xdut.clk_retime)
+ v(xdut.d_p0) v(xdut.d_n0) v(xdut.d_p1) v(xdut.d_n1) v(xdut.d_p2) v(xdut.d_n2)
rusage time
.endc
.end
