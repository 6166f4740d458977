jitter: clock receiver and tree noise at the trip point, retime clock edge slope
* ----------------------------------------------------------------------
* jitter.sp   retime clock jitter estimate from .noise
* ----------------------------------------------------------------------

.param fclk = 1.2e9
.csparam fclk={fclk}
.csparam supply_param={vdd}
.include $ROOT/cells/clock_rx.spice
.include $ROOT/cells/clock_tree.spice
.include $ROOT/cells/tspc_ff.spice
.include $ROOT/cells/retime_ff.spice
.include $ROOT/cells/delay_line.spice

* KLU returns no noise, so this deck takes the default sparse solver
.option sparse

* ----------------------------------------------------------------------
* Supplies through the package, decoupling as in the top level
* ----------------------------------------------------------------------
vsup     vdd_pcb  0        {vdd}
vdrv     vdrv_pcb 0        {vdd}
.include $ROOT/benches/package.spice
xdec     vdd vdd_drv vdd_clk vss_clk vss decoupling
.include $ROOT/cells/decoupling.spice

* ----------------------------------------------------------------------
* Clock and data
* ----------------------------------------------------------------------
vclk     clk_src  0        dc 0 ac 1 sin(0 0.632 {fclk})
rclk     clk_src  clk_rf   50
vdin     din_src  0        0
rdin     din_src  din      200

* ----------------------------------------------------------------------
* Receiver, tree, line and retime flops
* ----------------------------------------------------------------------
xrx      clk_rf   clk      vdd_clk  vss_clk  clock_rx
xtree    clk      clk_line clk_retime vdd_clk vss_clk clock_tree
xline    din      clk_line tap0     tap8     tap16    vdd      vss      delay_line
xrt0     tap0     vss      clk_retime qp0    qn0      vdd      vss      retime_ff
xrt1     tap8     vdd      clk_retime qp1    qn1      vdd      vss      retime_ff
xrt2     tap16    vss      clk_retime qp2    qn2      vdd      vss      retime_ff

* ----------------------------------------------------------------------
* Driver input loads
* ----------------------------------------------------------------------
.include $ROOT/benches/driver_inputs.spice

* ----------------------------------------------------------------------
* Trip-point probe
* ----------------------------------------------------------------------
* A DC current into the input node moves the self-biased stage until the
* retime clock rests at half supply, so that every stage of the receiver
* and tree sits at its own trip point, where an edge crosses. It carries
* no current in the transient and makes no noise.
iprobe   0        xrx.in   dc 0

.control
save v(clk_retime)

* ----------------------------------------------------------------------
* Edge slope under the sine
* ----------------------------------------------------------------------
* 1 ps steps over 6 ns after the receiver's bias has settled
tran 1p 16n 10n 1p
set wr_singlescale
set wr_vecnames
wrdata jitter_tran.txt v(clk_retime)

* ----------------------------------------------------------------------
* Bias at the trip point
* ----------------------------------------------------------------------
* Four sweeps, each a tenth as wide about the last crossing, find the
* probe current to a few nA. One sweep at that resolution needs gmin
* stepping at every point near the trip and takes many times longer.
* The search's vectors live in the constants plot, which every sweep sees.
setplot const
let half  = supply_param/2
let start = -30e-6
let width = 60e-6
let round = 0
let found = 0
while round < 4
  let stop = start + width
  let step = width/20
  dc iprobe $&start $&stop $&step
  meas dc probe_a when v(clk_retime)=half > /dev/null
  let found = probe_a
  let width = width/10
  let start = found - width/2
  let round = round + 1
end
alter iprobe dc = $&found
op
let trip_v   = v(clk_retime)
let probe_ua = found*1e6
echo "probe_ua = $&probe_ua"
echo "trip_v = $&trip_v"
echo "trip_v = $&trip_v" > jitter_trip.txt

* ----------------------------------------------------------------------
* Output noise at the retime clock
* ----------------------------------------------------------------------
* The noise analysis writes nothing under a save list that lacks its vectors
save all
noise v(clk_retime) vclk dec 40 1e3 40e9
setplot previous
wrdata jitter_noise.txt onoise_spectrum
rusage time
.endc

.end
