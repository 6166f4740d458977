clock receiver bias loop, phase margin
* ----------------------------------------------------------------------
* rx_loop.sp   clock receiver feedback loop stability
* ----------------------------------------------------------------------

.param fclk=1.2e9
.include $ROOT/cells/clock_rx.spice
.include $ROOT/cells/clock_tree.spice

* ----------------------------------------------------------------------
* Supplies, idle clock source and tree load
* ----------------------------------------------------------------------
vsup     vdd      0        {vdd}
vgnd     vss      0        0
vclk     clk_src  0        sin(0 0.632 {fclk})
rclk     clk_src  clk_rf   50
xrx      clk_rf   clk      vdd      vss      clock_rx
xtree    clk      clk_line clk_retime vdd    vss      clock_tree
* 18 TSPC clock pins and the spine wire, estimated
cline    clk_line vss      130f
* 3 retime flops of two TSPC halves, estimated
cretime  clk_retime vss    24f

* ----------------------------------------------------------------------
* Loop probes
* ----------------------------------------------------------------------
* The loop is the input stage and its bias resistor between xrx.in and
* xrx.out. A current is injected at each node in turn, which leaves the
* loop closed and its bias untouched. With A = out/in for the first and
* B = in/out for the second, the loop's determinant is zero where AB = 1,
* so -AB is the loop gain. The margin is small-signal, taken at the
* self-biased point with the clock source idle and the tree loads
* estimated. Under the sine the stage swings rail to rail and its bias
* is the average, which this analysis does not cover.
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

* ----------------------------------------------------------------------
* Crossover and margin
* ----------------------------------------------------------------------
meas ac f_cross     when loop_mag=0 fall=1
meas ac phase_cross find loop_phase at=f_cross
meas ac gain_low    find loop_mag   at=1e4
let phase_margin_deg = 180 + phase_cross
let crossover_mhz    = f_cross/1e6
let loop_gain_db     = gain_low

echo "phase_margin_deg = $&phase_margin_deg"
echo "loop_gain_db = $&loop_gain_db"
echo "crossover_mhz = $&crossover_mhz"
rusage time
.endc

.end
