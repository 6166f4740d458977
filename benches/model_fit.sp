model_fit: retime flop and driver into resistors, then into C1, switch of the model
* ----------------------------------------------------------------------
* model_fit.sp   switch fit of the drawn retime flop and driver
* ----------------------------------------------------------------------

.param fclk  = 1.2e9
.param tb    = {1/fclk}
.param tins  = 100p
.param tdin  = {tins + tb/2}
.param rload = 100
.include fit.inc

* ----------------------------------------------------------------------
* Supplies through the package
* ----------------------------------------------------------------------
* The chip's pads, decoupling and damped banks, so the switch is fitted
* on quiet rails. With one wire and 10 pF, vdd rang from 1.33 to 1.93 V
* at ss_hot and moved single edges by 400 ps.
vdd       vdd_pcb  0        {vdd}
vdrv      vdrv_pcb 0        {vdd}
.include $ROOT/benches/package.spice
xdec      vdd vdd_drv vdd_clk vss_clk vss decoupling
.include $ROOT/cells/decoupling.spice

* ----------------------------------------------------------------------
* Clock, sine from 50 ohm into two buffers
* ----------------------------------------------------------------------
vclk     clk_src  0        sin({vdd/2} {vdd/2} {fclk})
rclk     clk_src  clk_pad  50
xc1p     clk_b    clk_pad  vdd  vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc1n     clk_b    clk_pad  vss  vss  sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc2p     clk_buf  clk_b    vdd  vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=9 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
xc2n     clk_buf  clk_b    vss  vss  sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
cstar_a  clk_buf  vss      7.5f
rstar    clk_buf  clk      25
cstar_b  clk      vss      7.5f

* ----------------------------------------------------------------------
* Flop, driver and resistive load
* ----------------------------------------------------------------------
* A line flop on the same clock launches the data, so it reaches the
* retime flop a clock-to-q after the edge, as a tap does in the chain.
* 100 ohm to each rail is 50 ohm to mid-rail, about the current that a
* driver delivers into its section at 300 MHz. The load has no capacitor,
* so the output follows the switch within the driver's own RC.
rdin     din_src  dl       200
xline    dl       clk      d     vdd  vss  tspc_ff
vsign    sign     0        0
xrt      d        sign     clk   qp   qn   vdd  vss  retime_ff
cwp      qp       vss      5f   $ wire to the driver, estimated
cwn      qn       vss      5f
* The top level's estimated output wiring sits between driver and load.
xdrv     qp       qn       dp    dn   vdd  vdd_drv  vss  driver
xout_p   dp       op       output_metal
xout_n   dn       on       output_metal
rup_p    vdd_drv  op       {rload}
rdn_p    op       vss      {rload}
rup_n    vdd_drv  on       {rload}
rdn_n    on       vss      {rload}

* A second path into the same resistors and the combiner's C1 gives the
* current that the switch delivers into C1 while its gate still ramps.
xrtc     d        sign     clk   qpc  qnc  vdd  vss  retime_ff
cwpc     qpc      vss      5f
cwnc     qnc      vss      5f
xdrvc    qpc      qnc      dpc   dnc  vdd  vdd_drv  vss  driver
xoutc_p  dpc      opc      output_metal
xoutc_n  dnc      onc      output_metal
rupc_p   vdd_drv  opc      {rload}
rdnc_p   opc      vss      {rload}
rupc_n   vdd_drv  onc      {rload}
rdnc_n   onc      vss      {rload}
xc1_p    opc      vss      combiner_c1
xc1_n    onc      vss      combiner_c1
.include $ROOT/cells/combiner.spice

.tran 2p {tstop} 0 5p

.control
save v(clk) v(op) v(on) v(opc) v(onc) v(vdd_drv) v(vss) v(vdd) v(xdrv.p3) v(xdrv.n3)
run
set wr_singlescale
set wr_vecnames
wrdata fit.txt v(clk) v(op) v(on) v(opc) v(onc) v(vdd_drv) v(vss) v(vdd) v(xdrv.p3) v(xdrv.n3)
rusage time
.endc
.end
