idle: driver supply current with the clock stopped, every sign set
* ----------------------------------------------------------------------
* idle.sp   stopped-clock driver supply bench
* ----------------------------------------------------------------------

.param fclk = 1.2e9
.include $ROOT/benches/harness.spice
.param tstopclk = {30*tb}
vdin din_src 0 {vdd}
* 150 ns after the clock stops: the load discharges the DC blocks and
* their snubbers apart with a time constant of about 22 ns
.param tstop = {tstopclk + 150n}

.tran 10p {tstop} 0 20p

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
      save v(vdd_drv) i(vdrv) i(vdd)
      run
      set file = idle{$&index}.txt
      wrdata $file v(vdd_drv) i(vdrv) i(vdd)
      rusage time
      let index = index + 1
    end
  end
end
.endc
.end
