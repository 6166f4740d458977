hold: retime flop outputs 5 us after the clock stops, four data and sign states
* ----------------------------------------------------------------------
* hold.sp   retime flop with a stopped clock
* ----------------------------------------------------------------------
* With the clock stopped the flop's outputs must stay complementary: if
* both fall to one level, the driver's cross-couplers fight. 5 us is many
* times the leakage time of the dynamic nodes at 125 C.

.param fclk  = 1.2e9
.param tb    = {1/fclk}
.param dlev  = 0
.param slev  = 0
.param tstopclk = {16*tb + tb/4}
.param tstop = 5u

* ----------------------------------------------------------------------
* Package, clock buffer and next stage of one flop
* ----------------------------------------------------------------------
.include $ROOT/benches/flop_fixture.spice
* the clock sine stops low after 16 cycles, where the receiver leaves it
bclk     clk_src  0        v = {vdd/2}*(1 + sin(2*pi*{fclk}*time)*u({tstopclk}-time)) - {vdd/2}*u(time-{tstopclk})

* ----------------------------------------------------------------------
* Static data and sign through 200 ohm
* ----------------------------------------------------------------------
vdin     din_src  0        {vdd*dlev}
rdin     din_src  d        200
vsign    sign_src 0        {vdd*slev}
rsign    sign_src sign     200

* ----------------------------------------------------------------------
* Flop
* ----------------------------------------------------------------------
xdut     d sign clk qp qn vdd vss retime_ff

* steps grow once the clock has stopped
.tran 10p {tstop} 0 100p

.control
let worst = 10
foreach d 0 1
  foreach s 0 1
    alterparam dlev = $d
    alterparam slev = $s
    reset
    save v(qp) v(qn) v(clk) i(vdd)
    run
    meas tran qp_end find v(qp) at=4.99u > /dev/null
    meas tran qn_end find v(qn) at=4.99u > /dev/null
    meas tran qp_clk find v(qp) at=20n > /dev/null
    meas tran qn_clk find v(qn) at=20n > /dev/null
    meas tran idd find i(vdd) at=4.99u > /dev/null
    let split = abs(qp_end - qn_end)
    echo "state d=$d sign=$s: qp $&qp_clk V at 20 ns, $&qp_end V at 5 us; qn $&qn_clk V, $&qn_end V; supply $&idd A"
    if split < worst
      let worst = split
    end
  end
end
echo "hold_split_v = $&worst"
rusage time
.endc
.end
