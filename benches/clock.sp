clock receiver and tree, insertion delay, duty and edges
* ----------------------------------------------------------------------
* clock.sp   clock receiver and tree transient
* ----------------------------------------------------------------------

.param fclk=1.2e9
.csparam fclk={fclk}
.csparam supply_param={vdd}
.include $ROOT/cells/clock_rx.spice
.include $ROOT/cells/clock_tree.spice

* ----------------------------------------------------------------------
* Supplies and clock source
* ----------------------------------------------------------------------
vsup     vdd      0        {vdd}
vgnd     vss      0        0
vclk     clk_src  0        sin(0 0.632 {fclk})
rclk     clk_src  clk_rf   50

* ----------------------------------------------------------------------
* Receiver, tree and flop loads
* ----------------------------------------------------------------------
xrx      clk_rf   clk      vdd      vss      clock_rx
xtree    clk      clk_line clk_retime vdd    vss      clock_tree
* 18 TSPC clock pins and the spine wire, estimated
cline    clk_line vss      130f
* 3 retime flops of two TSPC halves, estimated
cretime  clk_retime vss    24f

.tran 1p 30n 0 2p
.save v(clk_rf) v(clk) v(clk_line) v(clk_retime) v(vdd) i(vsup)

.control
run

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
meas tran t_rf      when v(clk_rf)=0       rise=1 from=$&begin
let start_edge = t_rf
meas tran t_line    when v(clk_line)=half  rise=1 from=$&start_edge
meas tran t_retime  when v(clk_retime)=half rise=1 from=$&start_edge
meas tran t_clk     when v(clk)=half       rise=1 from=$&start_edge
let delay_clk_ps    = (t_clk - t_rf)*1e12
let delay_line_ps   = (t_line - t_rf)*1e12
let delay_retime_ps = (t_retime - t_rf)*1e12
let skew_ps         = (t_retime - t_line)*1e12

* ----------------------------------------------------------------------
* Duty
* ----------------------------------------------------------------------
meas tran clk_up1   when v(clk)=half        rise=1 from=$&begin
meas tran clk_dn1   when v(clk)=half        fall=1 from=$&clk_up1
meas tran clk_up2   when v(clk)=half        rise=1 from=$&clk_dn1
meas tran line_up1  when v(clk_line)=half   rise=1 from=$&begin
meas tran line_dn1  when v(clk_line)=half   fall=1 from=$&line_up1
meas tran line_up2  when v(clk_line)=half   rise=1 from=$&line_dn1
meas tran ret_up1   when v(clk_retime)=half rise=1 from=$&begin
meas tran ret_dn1   when v(clk_retime)=half fall=1 from=$&ret_up1
meas tran ret_up2   when v(clk_retime)=half rise=1 from=$&ret_dn1
let duty_clk_pct    = 100*(clk_dn1 - clk_up1)/(clk_up2 - clk_up1)
let duty_line_pct   = 100*(line_dn1 - line_up1)/(line_up2 - line_up1)
let duty_retime_pct = 100*(ret_dn1 - ret_up1)/(ret_up2 - ret_up1)

* ----------------------------------------------------------------------
* Edges, 10 to 90 %
* ----------------------------------------------------------------------
meas tran line_r10  when v(clk_line)=low    rise=1 from=$&line_dn1
meas tran line_r90  when v(clk_line)=high   rise=1 from=$&line_dn1
meas tran line_f90  when v(clk_line)=high   fall=1 from=$&line_up1
meas tran line_f10  when v(clk_line)=low    fall=1 from=$&line_up1
meas tran ret_r10   when v(clk_retime)=low  rise=1 from=$&ret_dn1
meas tran ret_r90   when v(clk_retime)=high rise=1 from=$&ret_dn1
meas tran ret_f90   when v(clk_retime)=high fall=1 from=$&ret_up1
meas tran ret_f10   when v(clk_retime)=low  fall=1 from=$&ret_up1
let rise_line_ps    = (line_r90 - line_r10)*1e12
let fall_line_ps    = (line_f10 - line_f90)*1e12
let rise_retime_ps  = (ret_r90 - ret_r10)*1e12
let fall_retime_ps  = (ret_f10 - ret_f90)*1e12

* ----------------------------------------------------------------------
* Levels and supply current
* ----------------------------------------------------------------------
meas tran clk_high  max v(clk)              from=$&begin to=$&finish
meas tran clk_low   min v(clk)              from=$&begin to=$&finish
meas tran supply_i  avg i(vsup)             from=$&begin to=$&finish
let idd_ma          = -supply_i*1e3

echo "delay_clk_ps = $&delay_clk_ps"
echo "delay_line_ps = $&delay_line_ps"
echo "delay_retime_ps = $&delay_retime_ps"
echo "skew_ps = $&skew_ps"
echo "duty_clk_pct = $&duty_clk_pct"
echo "duty_line_pct = $&duty_line_pct"
echo "duty_retime_pct = $&duty_retime_pct"
echo "rise_line_ps = $&rise_line_ps"
echo "fall_line_ps = $&fall_line_ps"
echo "rise_retime_ps = $&rise_retime_ps"
echo "fall_retime_ps = $&fall_retime_ps"
echo "idd_ma = $&idd_ma"
.endc

.end
