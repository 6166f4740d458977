clock receiver start-up on a supply ramp, retime flops and line clock load
* ----------------------------------------------------------------------
* rx_start.sp   clock start-up from the supply ramp
* ----------------------------------------------------------------------

.param fclk=1.2e9
.csparam fclk={fclk}
.csparam supply_param={vdd}
.include $ROOT/cells/clock_rx.spice
.include $ROOT/cells/clock_tree.spice
.include $ROOT/cells/retime_ff.spice

* ----------------------------------------------------------------------
* Supplies through the package, decoupling as in the top level
* ----------------------------------------------------------------------
* The receiver and tree have pads of their own, as in the top level.
vsup     vdd_pcb  0        pwl(0 0 1u {vdd})
vdrv     vdrv_pcb 0        pwl(0 0 1u {vdd})
.include $ROOT/benches/package.spice
xdec     vdd vdd_drv vdd_clk vss_clk vss decoupling
.include $ROOT/cells/decoupling.spice

* ----------------------------------------------------------------------
* Clock source
* ----------------------------------------------------------------------
vclk     clk_src  0        sin(0 0.632 {fclk})
rclk     clk_src  clk_rf   50

* ----------------------------------------------------------------------
* Receiver, tree and loads
* ----------------------------------------------------------------------
xrx      clk_rf   clk      vdd_clk  vss_clk  clock_rx
xtree    clk      clk_line clk_retime vdd_clk vss_clk clock_tree
* The line is its measured clock load, the spine's 54 fF and 18 flop pins
* of 8.5 fF, because its 470 devices would stretch the 1.1 us ramp to about
* 20 CPU-minutes. The retime flops, where the row is judged, are real.
cline    clk_line vss      206f
xrt0     vss      vss      clk_retime qp0    qn0      vdd      vss      retime_ff
xrt1     vdd      vdd      clk_retime qp1    qn1      vdd      vss      retime_ff
xrt2     vss      vdd      clk_retime qp2    qn2      vdd      vss      retime_ff

* ----------------------------------------------------------------------
* Driver input loads
* ----------------------------------------------------------------------
.include $ROOT/benches/driver_inputs.spice

.option klu

* Output before 0.88 us is dropped, because only the edges after the
* supply reaches 90 % are judged.
.tran 10p 1.125u 0.88u 20p
.save v(vdd) v(clk_retime)

.control
run

* Measures print to /dev/null, so that only the figures echoed below
* reach the log.

* ----------------------------------------------------------------------
* Thresholds
* ----------------------------------------------------------------------
let supply = supply_param
let half   = supply/2
let low    = supply/10
let high   = supply*9/10
let period = 1/fclk
let stop   = 1.125e-6 - 2*period
meas tran t90 when v(vdd)=high rise=1 > /dev/null
* ----------------------------------------------------------------------
* Cycle by cycle check
* ----------------------------------------------------------------------
* A cycle is valid when it crosses 10 and 90 % of the final supply, its
* duty is 40 to 60 % and its period is within 10 % of the clock's. The
* clock counts as started at the edge that follows the last bad cycle.
* A measure that finds no edge keeps the value set before it, so a
* receiver that never toggles leaves edge_a at zero and reads as never
* started.
let edge_a = 0
let edge_f = 0
let edge_b = 0
meas tran edge_a when v(clk_retime)=half rise=1 from=$&t90 > /dev/null
if edge_a lt t90
  let edge_a = 0
end
let first_edge = edge_a
let cycles     = 0
let bad_cycles = 0
let duty_pct   = 0
while edge_a lt stop
  meas tran edge_f when v(clk_retime)=half fall=1 from=$&edge_a > /dev/null
  meas tran edge_b when v(clk_retime)=half rise=1 from=$&edge_f > /dev/null
  if edge_b le edge_a
    break
  end
  meas tran top    max v(clk_retime) from=$&edge_a to=$&edge_b > /dev/null
  meas tran bottom min v(clk_retime) from=$&edge_a to=$&edge_b > /dev/null
  let length   = edge_b - edge_a
  let duty_pct = 100*(edge_f - edge_a)/length
  let good = (top gt high) and (bottom lt low) and (duty_pct ge 40) and (duty_pct le 60)
  let good = good and (length gt 0.9*period) and (length lt 1.1*period)
  if good eq 0
    let first_edge = edge_b
    let bad_cycles = bad_cycles + 1
  end
  let cycles = cycles + 1
  let edge_a = edge_b
end

* A clock that stops before the end counts as never started.
if edge_a lt stop
  let first_edge = 1.125e-6
end

let startup_ns = (first_edge - t90)*1e9
let judged_ns  = (edge_a - t90)*1e9
echo "startup_ns = $&startup_ns"
echo "duty_pct = $&duty_pct"
echo "bad_cycles = $&bad_cycles"
echo "cycles = $&cycles"
echo "judged_ns = $&judged_ns"
rusage time
.endc

.end
