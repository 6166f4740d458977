* ----------------------------------------------------------------------
* stepfir.spice   top level of the RF DAC with embedded FIR
* ----------------------------------------------------------------------

.subckt stepfir clk_rf din sign0 sign1 sign2 rf_p rf_n l_p0 l_p1 l_p2 l_n0 l_n1 l_n2
+ vdd vdd_drv vss

* ----------------------------------------------------------------------
* Clock
* ----------------------------------------------------------------------
xrx      clk_rf clk vdd vss                          clock_rx
xtree    clk clk_line clk_retime vdd vss             clock_tree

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
xdrv0    qp0 qn0 d_p0 d_n0 vdd vdd_drv vss           driver
xdrv1    qp1 qn1 d_p1 d_n1 vdd vdd_drv vss           driver
xdrv2    qp2 qn2 d_p2 d_n2 vdd vdd_drv vss           driver
xcomb    d_p0 d_p1 d_p2 d_n0 d_n1 d_n2 l_p0 l_p1 l_p2 l_n0 l_n1 l_n2 rf_p rf_n vss combiner

* ----------------------------------------------------------------------
* Decoupling
* ----------------------------------------------------------------------
* 20 pF on vdd, the flops and clock draw about 10 mA in 100 ps bursts
xdec_vdd vdd vss     sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=11
* 100 pF on vdd_drv, holds a 60 mA edge to under 50 mV droop for 80 ps
xdec_drv vdd_drv vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=56

.ends stepfir
