* ----------------------------------------------------------------------
* harness.spice   sources, coils and load around the stepfir chain
* ----------------------------------------------------------------------

* ----------------------------------------------------------------------
* Bench parameters
* ----------------------------------------------------------------------
.param tb   = {1/fclk}
.param s0   = 0
.param s1   = 0
.param s2   = 0
* din edges half a period from D0's capture edge at typical
.param tins = 253p
.param tdin = {tins + tb/2}
* clock runs until tstopclk, which only the idle bench sets
.param tstopclk = 1
* driver supply, moved apart from vdd only by the crossed-corner runs
.param vdrv_level = {vdd}
* charge of the DC blocks at the start, 0 for the uncharged runs (make uncharged)
.param block_start = {vdd/2}

* ----------------------------------------------------------------------
* Supplies, clock and data
* ----------------------------------------------------------------------
vdd      vdd_pcb  0        {vdd}
vdrv     vdrv_pcb 0        {vdrv_level}
bclk     clk_src  0        v = 0.632*sin(2*pi*{fclk}*time)*u({tstopclk}-time)
rclk     clk_src  clk_rf   50
rdin     din_src  din      200
vsign0   sign0    0        {vdd*s0}
vsign1   sign1    0        {vdd*s1}
vsign2   sign2    0        {vdd*s2}

* ----------------------------------------------------------------------
* Package
* ----------------------------------------------------------------------
.include $ROOT/benches/package.spice

* ----------------------------------------------------------------------
* Chain, off-core coils and load
* ----------------------------------------------------------------------
xdut     clk_rf din sign0 sign1 sign2 rf_p rf_n l_p0 l_p1 l_p2 l_n0 l_n1 l_n2 vdd vdd_drv vdd_clk vss_clk vss stepfir
vcoil_p0 l_p0 lc_p0 0
vcoil_p1 l_p1 lc_p1 0
vcoil_p2 l_p2 lc_p2 0
vcoil_n0 l_n0 lc_n0 0
vcoil_n1 l_n1 lc_n1 0
vcoil_n2 l_n2 lc_n2 0
xcoils   lc_p0 lc_p1 lc_p2 lc_n0 lc_n1 lc_n2 rf_p rf_n coils
rload    rf_p     rf_n     100

* DC blocks start at their mean charge, the bleed would take 1 us
.ic v(xdut.d_p0)={block_start} v(xdut.d_p1)={block_start} v(xdut.d_p2)={block_start}
.ic v(xdut.d_n0)={block_start} v(xdut.d_n1)={block_start} v(xdut.d_n2)={block_start}
.ic v(l_p0)=0 v(l_p1)=0 v(l_p2)=0 v(l_n0)=0 v(l_n1)=0 v(l_n2)=0 v(rf_p)=0 v(rf_n)=0
* The retime flops start with complementary outputs, as after any clock
* edge. The operating point of a stopped TSPC flop has both at one level,
* and the drivers' cross-couplers then fight the DC blocks' initial charge
* hard enough at ff_cold that the first time steps collapse.
.ic v(xdut.qp0)=0 v(xdut.qn0)={vdd} v(xdut.qp1)=0 v(xdut.qn1)={vdd} v(xdut.qp2)=0 v(xdut.qn2)={vdd}

* ----------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------
.include $ROOT/cells/stepfir.spice
.include $ROOT/cells/delay_line.spice
.include $ROOT/cells/combiner.spice
.include $ROOT/cells/decoupling.spice
.include $ROOT/cells/clock_rx.spice
.include $ROOT/cells/clock_tree.spice
.include $ROOT/cells/tspc_ff.spice
.include $ROOT/cells/retime_ff.spice
.include $ROOT/cells/driver.spice
.include $ROOT/benches/coils.spice
