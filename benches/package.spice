* ----------------------------------------------------------------------
* package.spice   bond wires of the stepfir chip
* ----------------------------------------------------------------------

* Every supply and ground pad is bonded with one wire of 1 nH and
* 0.2 ohm, the wires of one rail in parallel with their mutual coupling
* neglected. The board feeds vdd_pcb (core and clock) and vdrv_pcb
* (drivers); every ground pad returns to board ground, node 0.
.param lbond    = 1n
.param rbond    = 0.2
.param pads_vdd = 2
.param pads_drv = 4
.param pads_vss = 6
lpkg_vdd vdd_pcb  vdd_bw   {lbond/pads_vdd}
rpkg_vdd vdd_bw   vdd      {rbond/pads_vdd}
lpkg_drv vdrv_pcb vdrv_bw  {lbond/pads_drv}
rpkg_drv vdrv_bw  vdd_drv  {rbond/pads_drv}
lpkg_clk vdd_pcb  vclk_bw  {lbond}
rpkg_clk vclk_bw  vdd_clk  {rbond}
lpkg_gck 0        gclk_bw  {lbond}
rpkg_gck gclk_bw  vss_clk  {rbond}
lpkg_vss 0        vss_bw   {lbond/pads_vss}
rpkg_vss vss_bw   vss      {rbond/pads_vss}
