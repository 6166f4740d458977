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
* Package, clock buffer and next stage of one flop
* ----------------------------------------------------------------------
.include $ROOT/benches/flop_fixture.spice
vclk     clk_src  0        sin({vdd/2} {vdd/2} {fclk})

* ----------------------------------------------------------------------
* Data and sign through 200 ohm
* ----------------------------------------------------------------------
.include $ROOT/build/stim/retime.inc
rdin     din_src  d        200
rsign    sign_src sign     200

* ----------------------------------------------------------------------
* Flop
* ----------------------------------------------------------------------
xdut     d sign clk qp qn vdd vss retime_ff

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
