clock receiver and tree on the line and retime flops, arrival, duty, edges and stopped clock
* ----------------------------------------------------------------------
* clock.sp   clock receiver and tree transient
* ----------------------------------------------------------------------

.param fclk = 1.2e9
.param tb   = {1/fclk}
.param tins = 253p
.csparam fclk={fclk}
.csparam supply_param={vdd}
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
* the clock input stops at 30 ns, and the tree must then rest
bclk     clk_src  0        v = 0.632*sin(2*pi*{fclk}*time)*u(30n-time)
rclk     clk_src  clk_rf   50
* din toggles every eight cycles half a period from D0's capture edge, so
* half the line holds each level and every flop sees data move
vdin     din_src  0        pulse(0 {vdd} {tins+tb/2} 40p 40p {8*tb-40p} {16*tb})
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

.option klu
.tran 1p 50n 0 5p
.save v(clk_rf) v(clk) v(xline.ck0) v(xline.ck8) v(xline.ck16) v(clk_retime)
+ v(vdd) v(vss) v(vdd_clk) v(vss_clk) i(vsup)

.control
run

* Measures print to /dev/null, so that only the figures echoed below
* reach the log.

* ----------------------------------------------------------------------
* Thresholds and window
* ----------------------------------------------------------------------
let supply  = supply_param
let half    = supply/2
let low     = supply/10
let high    = supply*9/10
let period  = 1/fclk
let begin   = 20e-9 + period/4
let finish  = begin + 8*period

* ----------------------------------------------------------------------
* Insertion delay and skew
* ----------------------------------------------------------------------
* Each delay is taken to the first rising edge after the sine's rising
* zero crossing, so a delay longer than one period would read short by
* a period.
meas tran t_rf      when v(clk_rf)=0            rise=1 from=$&begin > /dev/null
let start_edge = t_rf
meas tran t_clk     when v(clk)=half            rise=1 from=$&start_edge > /dev/null
meas tran t_d0      when v(xline.ck0)=half      rise=1 from=$&start_edge > /dev/null
meas tran t_d8      when v(xline.ck8)=half      rise=1 from=$&start_edge > /dev/null
meas tran t_d16     when v(xline.ck16)=half     rise=1 from=$&start_edge > /dev/null
meas tran t_retime  when v(clk_retime)=half     rise=1 from=$&start_edge > /dev/null
let delay_clk_ps    = (t_clk - t_rf)*1e12
let delay_d0_ps     = (t_d0 - t_rf)*1e12
let delay_d8_ps     = (t_d8 - t_rf)*1e12
let delay_d16_ps    = (t_d16 - t_rf)*1e12
let delay_retime_ps = (t_retime - t_rf)*1e12
let skew_d0_ps      = (t_retime - t_d0)*1e12
let skew_d8_ps      = (t_retime - t_d8)*1e12
let skew_d16_ps     = (t_retime - t_d16)*1e12

* ----------------------------------------------------------------------
* Duty
* ----------------------------------------------------------------------
meas tran clk_up1   when v(clk)=half            rise=1 from=$&begin > /dev/null
meas tran clk_dn1   when v(clk)=half            fall=1 from=$&clk_up1 > /dev/null
meas tran clk_up2   when v(clk)=half            rise=1 from=$&clk_dn1 > /dev/null
meas tran d0_up1    when v(xline.ck0)=half      rise=1 from=$&begin > /dev/null
meas tran d0_dn1    when v(xline.ck0)=half      fall=1 from=$&d0_up1 > /dev/null
meas tran d0_up2    when v(xline.ck0)=half      rise=1 from=$&d0_dn1 > /dev/null
meas tran ret_up1   when v(clk_retime)=half     rise=1 from=$&begin > /dev/null
meas tran ret_dn1   when v(clk_retime)=half     fall=1 from=$&ret_up1 > /dev/null
meas tran ret_up2   when v(clk_retime)=half     rise=1 from=$&ret_dn1 > /dev/null
let duty_clk_pct    = 100*(clk_dn1 - clk_up1)/(clk_up2 - clk_up1)
let duty_d0_pct     = 100*(d0_dn1 - d0_up1)/(d0_up2 - d0_up1)
let duty_retime_pct = 100*(ret_dn1 - ret_up1)/(ret_up2 - ret_up1)

* ----------------------------------------------------------------------
* Edges at the flop pins, 10 to 90 %
* ----------------------------------------------------------------------
meas tran d0_r10    when v(xline.ck0)=low       rise=1 from=$&d0_dn1 > /dev/null
meas tran d0_r90    when v(xline.ck0)=high      rise=1 from=$&d0_dn1 > /dev/null
meas tran d0_f90    when v(xline.ck0)=high      fall=1 from=$&d0_up1 > /dev/null
meas tran d0_f10    when v(xline.ck0)=low       fall=1 from=$&d0_up1 > /dev/null
meas tran ret_r10   when v(clk_retime)=low      rise=1 from=$&ret_dn1 > /dev/null
meas tran ret_r90   when v(clk_retime)=high     rise=1 from=$&ret_dn1 > /dev/null
meas tran ret_f90   when v(clk_retime)=high     fall=1 from=$&ret_up1 > /dev/null
meas tran ret_f10   when v(clk_retime)=low      fall=1 from=$&ret_up1 > /dev/null
let rise_d0_ps      = (d0_r90 - d0_r10)*1e12
let fall_d0_ps      = (d0_f10 - d0_f90)*1e12
let rise_retime_ps  = (ret_r90 - ret_r10)*1e12
let fall_retime_ps  = (ret_f10 - ret_f90)*1e12

* ----------------------------------------------------------------------
* Levels, supply current and ripple on the die
* ----------------------------------------------------------------------
meas tran clk_high  max v(clk)                  from=$&begin to=$&finish > /dev/null
meas tran clk_low   min v(clk)                  from=$&begin to=$&finish > /dev/null
meas tran supply_i  avg i(vsup)                 from=$&begin to=$&finish > /dev/null
let clock_rail = v(vdd_clk) - v(vss_clk)
let core_rail  = v(vdd) - v(vss)
let ground_gap = v(vss_clk) - v(vss)
meas tran clk_max   max clock_rail              from=$&begin to=$&finish > /dev/null
meas tran clk_min   min clock_rail              from=$&begin to=$&finish > /dev/null
meas tran core_max  max core_rail               from=$&begin to=$&finish > /dev/null
meas tran core_min  min core_rail               from=$&begin to=$&finish > /dev/null
meas tran gnd_max   max ground_gap              from=$&begin to=$&finish > /dev/null
meas tran gnd_min   min ground_gap              from=$&begin to=$&finish > /dev/null
let idd_ma            = -supply_i*1e3
let vdd_clk_ripple_mv = (clk_max - clk_min)*1e3
let vdd_ripple_mv     = (core_max - core_min)*1e3
let ground_split_mv   = (gnd_max - gnd_min)*1e3

echo "delay_clk_ps = $&delay_clk_ps"
echo "delay_d0_ps = $&delay_d0_ps"
echo "delay_d8_ps = $&delay_d8_ps"
echo "delay_d16_ps = $&delay_d16_ps"
echo "delay_retime_ps = $&delay_retime_ps"
echo "skew_d0_ps = $&skew_d0_ps"
echo "skew_d8_ps = $&skew_d8_ps"
echo "skew_d16_ps = $&skew_d16_ps"
echo "duty_clk_pct = $&duty_clk_pct"
echo "duty_d0_pct = $&duty_d0_pct"
echo "duty_retime_pct = $&duty_retime_pct"
echo "rise_d0_ps = $&rise_d0_ps"
echo "fall_d0_ps = $&fall_d0_ps"
echo "rise_retime_ps = $&rise_retime_ps"
echo "fall_retime_ps = $&fall_retime_ps"
echo "idd_ma = $&idd_ma"
echo "vdd_clk_ripple_mv = $&vdd_clk_ripple_mv"
echo "vdd_ripple_mv = $&vdd_ripple_mv"
echo "ground_split_mv = $&ground_split_mv"

* ----------------------------------------------------------------------
* Stopped clock
* ----------------------------------------------------------------------
* From 10 ns after the input stops, the retime clock must rest at one
* level: a swing here is the receiver and tree oscillating on their own.
meas tran idle_high max v(clk_retime)           from=40n to=50n > /dev/null
meas tran idle_low  min v(clk_retime)           from=40n to=50n > /dev/null
meas tran idle_clk  avg v(clk)                  from=40n to=50n > /dev/null
meas tran idle_i    avg i(vsup)                 from=40n to=50n > /dev/null
let idle_swing_v  = idle_high - idle_low
let idle_clk_v    = idle_clk
let idle_idd_ma   = -idle_i*1e3
echo "idle_swing_v = $&idle_swing_v"
echo "idle_clk_v = $&idle_clk_v"
echo "idle_idd_ma = $&idle_idd_ma"
rusage time
.endc

.end
