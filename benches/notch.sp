notch: 7fs/24 pattern against the fs/4 pattern, all taps positive
* ----------------------------------------------------------------------
* notch.sp   whole-chain 7fs/24 notch bench
* ----------------------------------------------------------------------

.param fclk = 1.2e9
.param pick_fs4 = 1
.param pick_7fs24 = 0
.include $ROOT/benches/harness.spice
.include $ROOT/build/stim/notch_fs4.inc
.include $ROOT/build/stim/notch_7fs24.inc
.param tstop = {tdin + 72*tb}

.tran 10p {tstop} 0 20p

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(vdd_drv) v(vss) v(xdut.clk_retime) v(rf_p) v(rf_n)
run
wrdata notch_fs4.txt v(vdd) v(vdd_drv) v(vss) v(xdut.clk_retime) v(rf_p) v(rf_n)
rusage time
alterparam pick_fs4 = 0
alterparam pick_7fs24 = 1
reset
save v(vdd) v(vdd_drv) v(vss) v(xdut.clk_retime) v(rf_p) v(rf_n)
run
wrdata notch_7fs24.txt v(vdd) v(vdd_drv) v(vss) v(xdut.clk_retime) v(rf_p) v(rf_n)
rusage time
.endc
.end
