* ----------------------------------------------------------------------
* stepfir.spice   top level of the RF DAC with embedded FIR
* ----------------------------------------------------------------------

.subckt stepfir clk_rf din sign0 sign1 sign2 rf_p rf_n l_p0 l_p1 l_p2 l_n0 l_n1 l_n2
+ vdd vdd_drv vdd_clk vss_clk vss

* ----------------------------------------------------------------------
* Clock
* ----------------------------------------------------------------------
* The receiver and tree have pads of their own. On the core's supply the
* data-dependent bounce of the drivers moved the clock edges by 22 ps.
xrx      clk_rf clk vdd_clk vss_clk                  clock_rx
xtree    clk clk_line clk_retime vdd_clk vss_clk     clock_tree

* ----------------------------------------------------------------------
* Line and retiming
* ----------------------------------------------------------------------
xline    din clk_line tap0 tap8 tap16 vdd vss        delay_line
xrt0     tap0  sign0 clk_retime qp0 qn0 vdd vss      retime_ff
xrt1     tap8  sign1 clk_retime qp1 qn1 vdd vss      retime_ff
xrt2     tap16 sign2 clk_retime qp2 qn2 vdd vss      retime_ff

* ----------------------------------------------------------------------
* Drivers and combiner
* ----------------------------------------------------------------------
xdrv0    qp0 qn0 o_p0 o_n0 vdd vdd_drv vss           driver
xdrv1    qp1 qn1 o_p1 o_n1 vdd vdd_drv vss           driver
xdrv2    qp2 qn2 o_p2 o_n2 vdd vdd_drv vss           driver

* drawn output metal between each driver and its section
xout_p0  o_p0 d_p0                                   output_metal
xout_n0  o_n0 d_n0                                   output_metal
xout_p1  o_p1 d_p1                                   output_metal
xout_n1  o_n1 d_n1                                   output_metal
xout_p2  o_p2 d_p2                                   output_metal
xout_n2  o_n2 d_n2                                   output_metal
xcomb    d_p0 d_p1 d_p2 d_n0 d_n1 d_n2 l_p0 l_p1 l_p2 l_n0 l_n1 l_n2 rf_p rf_n vss combiner

* ----------------------------------------------------------------------
* Decoupling
* ----------------------------------------------------------------------
xdec     vdd vdd_drv vdd_clk vss_clk vss             decoupling

.ends stepfir

