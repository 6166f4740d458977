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
* Supplies through the package
* ----------------------------------------------------------------------
* The receiver and tree have pads of their own, as in the top level. A bond
* wire is 1 nH and 0.2 ohm, one each on vdd_clk and vss_clk, two on vdd
* and six on vss.
vsup     vdd_pcb  0        {vdd}
lpkg_clk vdd_pcb  vclk_bw  1n
rpkg_clk vclk_bw  vdd_clk  0.2
lpkg_gck 0        gclk_bw  1n
rpkg_gck gclk_bw  vss_clk  0.2
lpkg_vdd vdd_pcb  vdd_bw   0.5n
rpkg_vdd vdd_bw   vdd      0.1
lpkg_vss 0        vss_bw   {1n/6}
rpkg_vss vss_bw   vss      {0.2/6}

* decoupling as in the top level
xdec_clk  vdd_clk  vss_clk  sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=11
xdec_vdd  vdd      vss      sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=11
xbank_vdd vss      bank_vdd vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1200
xdamp_vdd vdd      bank_vdd sky130_fd_pr__res_generic_po w=10 l=8 m=40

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
.subckt driver_input a vdd vss
xp       y        a        vdd      vdd      sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn       y        a        vss      vss      sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwire    a        vss      5f   $ wire load, estimated
.ends driver_input
xlp0     qp0      vdd      vss      driver_input
xln0     qn0      vdd      vss      driver_input
xlp1     qp1      vdd      vss      driver_input
xln1     qn1      vdd      vss      driver_input
xlp2     qp2      vdd      vss      driver_input
xln2     qn2      vdd      vss      driver_input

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
meas ac f_cross     when loop_mag=0 fall=1 > /dev/null
meas ac phase_cross find loop_phase at=f_cross > /dev/null
meas ac gain_low    find loop_mag   at=1e4 > /dev/null
let phase_margin_deg = 180 + phase_cross
let crossover_mhz    = f_cross/1e6
let loop_gain_db     = gain_low

echo "phase_margin_deg = $&phase_margin_deg"
echo "loop_gain_db = $&loop_gain_db"
echo "crossover_mhz = $&crossover_mhz"
rusage time
.endc

.end
