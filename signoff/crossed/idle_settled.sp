idle: driver supply current once the stopped clock's dynamic nodes have settled
* ----------------------------------------------------------------------
* idle_settled.sp   stopped-clock bench with a long settle
* ----------------------------------------------------------------------

.param fclk    = 1.2e9
.include $ROOT/benches/harness.spice
.param tstopclk = {30*tb}
.param tsettle  = 3u
.param tstop    = {tstopclk + tsettle}
.csparam tstop = {tstop}
vdin din_src 0 {vdd}

* Once the clock stops nothing switches, so the step may grow to 100 ps.
* The 30 clocked cycles only set the state that the flops are left in.
.tran 10p {tstop} 0 100p

.control
set wr_singlescale
set wr_vecnames
let index = 0
foreach first 0 1
  foreach second 0 1
    foreach third 0 1
      alterparam s0 = $first
      alterparam s1 = $second
      alterparam s2 = $third
      reset
      save v(vdd_drv) i(vdrv) i(vdd) v(xdut.clk_line) v(xdut.clk_retime)
      + v(xdut.xrt0.z_p) v(xdut.xrt0.z_n) v(xdut.xrt0.y_p) v(xdut.xrt0.x_p)
      + v(xdut.qp0) v(xdut.qn0) v(xdut.xdrv0.p3) v(xdut.xdrv0.n3)
      run
      set file = idle{$&index}.txt
      wrdata $file v(vdd_drv) i(vdrv) i(vdd)
      set file = nodes{$&index}.txt
      wrdata $file v(xdut.clk_line) v(xdut.clk_retime) v(xdut.xrt0.z_p) v(xdut.xrt0.z_n)
      + v(xdut.xrt0.y_p) v(xdut.xrt0.x_p) v(xdut.qp0) v(xdut.qn0) v(xdut.xdrv0.p3) v(xdut.xdrv0.n3)
      rusage time
      let index = index + 1
    end
  end
end
.endc
.end
