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
* the clock stops low after 16 cycles, where the receiver leaves it
.param tstopclk = {16*tb + tb/4}
.param tstop = 5u

* ----------------------------------------------------------------------
* Supply through the package
* ----------------------------------------------------------------------
* bond wires in parallel, mutual coupling neglected
.param lbond = 1n
.param rbond = 0.2
.param pads  = 2
vdd      vdd_pcb  0        {vdd}
lpkg_vdd vdd_pcb  vdd_bw   {lbond/pads}
rpkg_vdd vdd_bw   vdd      {rbond/pads}
lpkg_vss 0        vss_bw   {lbond/pads}
rpkg_vss vss_bw   vss      {rbond/pads}
xdec     vdd      vss      sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=11  $ 20 pF, as on the chip

* ----------------------------------------------------------------------
* Clock, sine from 50 ohm into two buffers, stopped low
* ----------------------------------------------------------------------
bclk     clk_src  0        v = {vdd/2}*(1 + sin(2*pi*{fclk}*time)*u({tstopclk}-time)) - {vdd/2}*u(time-{tstopclk})
rclk     clk_src  clk_pad  50
xc1p     clk_b    clk_pad  vdd  vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xc1n     clk_b    clk_pad  vss  vss  sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xc2p     clk      clk_b    vdd  vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=9 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58  $ a third of the tree's retime branch
xc2n     clk      clk_b    vss  vss  sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* ----------------------------------------------------------------------
* Static data and sign through 200 ohm
* ----------------------------------------------------------------------
vdin     din_src  0        {vdd*dlev}
rdin     din_src  d        200
vsign    sign_src 0        {vdd*slev}
rsign    sign_src sign     200

* ----------------------------------------------------------------------
* Flop and its next stage
* ----------------------------------------------------------------------
xdut     d sign clk qp qn vdd vss retime_ff
xlpp     op       qp       vdd  vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xlpn     op       qp       vss  vss  sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlnp     on       qn       vdd  vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xlnn     on       qn       vss  vss  sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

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
