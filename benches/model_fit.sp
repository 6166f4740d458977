model_fit: chain's clock and line, retime flops and drivers into resistors, into C1 with a load current
* ----------------------------------------------------------------------
* model_fit.sp   switch fit of the drawn retime flop and driver
* ----------------------------------------------------------------------

.param fclk  = 1.2e9
.param tb    = {1/fclk}
.param tins  = 253p
.param tdin  = {tins + tb/2}
.param rload = 100
* board supply offsets, moved by the model bench for the supply slopes
.param dvdd  = 0
.param ddrv  = 0
* load current of the C1 paths, into the output at each sign
.param iload = 20m
.include fit.inc

* ----------------------------------------------------------------------
* Supplies through the package
* ----------------------------------------------------------------------
vdd       vdd_pcb  0        {vdd + dvdd}
vdrv      vdrv_pcb 0        {vdd + ddrv}
.include $ROOT/benches/package.spice
xdec      vdd vdd_drv vdd_clk vss_clk vss decoupling
.include $ROOT/cells/decoupling.spice

* ----------------------------------------------------------------------
* Clock and line as in the chain
* ----------------------------------------------------------------------
* The receiver and tree run on their own pads, as in the chain. An earlier
* two-inverter buffer on the die's vdd, with the line flop and the retime
* flops hung straight on it, gave a retime clock whose edge and delay
* followed the drivers' vdd ripple: 12 ps of gate skew at ss_cold against
* the chain.
bclk      clk_src  0        v = 0.632*sin(2*pi*{fclk}*time)
rclk      clk_src  clk_rf   50
xrx       clk_rf   clk      vdd_clk  vss_clk  clock_rx
xtree     clk      clk_line clk_retime vdd_clk vss_clk  clock_tree
.include $ROOT/cells/clock_rx.spice
.include $ROOT/cells/clock_tree.spice
rdin      din_src  din      200
xline     din      clk_line d0    d8     d16    vdd  vss  delay_line
.include $ROOT/cells/delay_line.spice

* ----------------------------------------------------------------------
* Retime flops, drivers and loads
* ----------------------------------------------------------------------
* One retime flop on each tap, as in the chain, so each tap carries its
* own load and each path sees the stream 0, 8 and 16 bits late. Path r drives 100 ohm
* to each rail (50 ohm to mid-rail, about the section's current at
* 300 MHz) with no capacitor, so its output follows the switch within the
* driver's own RC; its pre-drivers take vdd through a sense source. Paths
* a and b add C1 and a load current of each sign, standing in for the coil
* current that meets an edge.
vsign     sign     0        0
xrt       d0       sign     clk_retime qp   qn   vdd  vss  retime_ff
vpre      vdd      vdd_pre  0
xdrv      qp       qn       dp    dn   vdd_pre vdd_drv vss driver
xout_p    dp       op       output_metal
xout_n    dn       on       output_metal
rup_p     vdd_drv  op       {rload}
rdn_p     op       vss      {rload}
rup_n     vdd_drv  on       {rload}
rdn_n     on       vss      {rload}

xrta      d8       sign     clk_retime qpa  qna  vdd  vss  retime_ff
xdrva     qpa      qna      dpa   dna  vdd  vdd_drv  vss  driver
xouta_p   dpa      opa      output_metal
xouta_n   dna      ona      output_metal
rupa_p    vdd_drv  opa      {rload}
rdna_p    opa      vss      {rload}
rupa_n    vdd_drv  ona      {rload}
rdna_n    ona      vss      {rload}
xc1a_p    opa      vss      combiner_c1
xc1a_n    ona      vss      combiner_c1
iloada_p  vss      opa      {iload}
iloada_n  vss      ona      {iload}

xrtb      d16      sign     clk_retime qpb  qnb  vdd  vss  retime_ff
xdrvb     qpb      qnb      dpb   dnb  vdd  vdd_drv  vss  driver
xoutb_p   dpb      opb      output_metal
xoutb_n   dnb      onb      output_metal
rupb_p    vdd_drv  opb      {rload}
rdnb_p    opb      vss      {rload}
rupb_n    vdd_drv  onb      {rload}
rdnb_n    onb      vss      {rload}
xc1b_p    opb      vss      combiner_c1
xc1b_n    onb      vss      combiner_c1
iloadb_p  opb      vss      {iload}
iloadb_n  onb      vss      {iload}
.include $ROOT/cells/combiner.spice

.tran 10p {tstop} 0 20p

.control
save v(clk_retime) v(op) v(on) v(opa) v(ona) v(opb) v(onb) v(vdd_drv) v(vss) v(vdd)
+ v(qp) v(qn) v(xdrv.p3) v(xdrv.n3) i(vpre)
run
set wr_singlescale
set wr_vecnames
wrdata fit.txt v(clk_retime) v(op) v(on) v(opa) v(ona) v(opb) v(onb) v(vdd_drv) v(vss) v(vdd)
+ v(qp) v(qn) v(xdrv.p3) v(xdrv.n3) i(vpre)
rusage time
.endc
.end
