clock receiver bias loop, phase margin, line and retime flops as load
* ----------------------------------------------------------------------
* rx_loop.sp   clock receiver feedback loop stability
* ----------------------------------------------------------------------

.param fclk=1.2e9
.include $ROOT/cells/clock_rx.spice
.include $ROOT/cells/clock_tree.spice
.include $ROOT/cells/tspc_ff.spice
.include $ROOT/cells/retime_ff.spice
.include $ROOT/cells/delay_line.spice

* ----------------------------------------------------------------------
* Supplies through the package, decoupling as in the top level
* ----------------------------------------------------------------------
* The receiver and tree have pads of their own, as in the top level.
vsup     vdd_pcb  0        {vdd}
vdrv     vdrv_pcb 0        {vdd}
.include $ROOT/benches/package.spice
xdec     vdd vdd_drv vdd_clk vss_clk vss decoupling
.include $ROOT/cells/decoupling.spice

* ----------------------------------------------------------------------
* Clock and data
* ----------------------------------------------------------------------
vclk     clk_src  0        sin(0 0.632 {fclk})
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
* Loop probes
* ----------------------------------------------------------------------
* The loop is the input stage and its bias resistor between xrx.in and
* xrx.out. A current is injected at each node in turn, which leaves the
* loop closed and its bias untouched. With A = out/in for the first and
* B = in/out for the second, the loop's determinant is zero where AB = 1,
* so -AB is the loop gain. The margin is small-signal, taken at the
* self-biased point with the clock source idle. Under the sine the stage
* swings rail to rail and its bias is the average, which this analysis
* does not cover.
iprobe_in   0     xrx.in   dc 0 ac 1
iprobe_out  0     xrx.out  dc 0 ac 0

.control
save v(xrx.in) v(xrx.out)

* ----------------------------------------------------------------------
* Forward and return gains
* ----------------------------------------------------------------------
ac dec 40 1e3 20e9
let forward = v(xrx.out)/v(xrx.in)
set forward_plot = $curplot
alter iprobe_in  acmag=0
alter iprobe_out acmag=1
ac dec 40 1e3 20e9
let loop       = -{$forward_plot}.forward*v(xrx.in)/v(xrx.out)
let loop_mag   = db(loop)
let loop_phase = 180/pi*cph(loop)

* Measures print to /dev/null, so that only the figures echoed below
* reach the log.

* ----------------------------------------------------------------------
* Crossover and margin
* ----------------------------------------------------------------------
* A loop without gain at low frequency never crosses 0 dB and has no
* margin to print: the stage then cannot square the clock, which the
* gain figure shows, and the margin row reads no value.
meas ac gain_low    find loop_mag   at=1e4 > /dev/null
let loop_gain_db     = gain_low
echo "loop_gain_db = $&loop_gain_db"
if gain_low gt 0
  meas ac f_cross     when loop_mag=0 fall=1 > /dev/null
  meas ac phase_cross find loop_phase at=f_cross > /dev/null
  let phase_margin_deg = 180 + phase_cross
  let crossover_mhz    = f_cross/1e6
  echo "phase_margin_deg = $&phase_margin_deg"
  echo "crossover_mhz = $&crossover_mhz"
end
rusage time
.endc

.end
