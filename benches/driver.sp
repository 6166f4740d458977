driver: one driver into one combiner section, PRBS7, rise-to-fall skew of the output
* ----------------------------------------------------------------------
* driver.sp   driver block bench
* ----------------------------------------------------------------------

.param fclk  = 1.2e9
.param tb    = {1/fclk}
.param tdin  = 0.3n
.param tstop = {tdin + 59*tb}

* ----------------------------------------------------------------------
* Supplies through the package
* ----------------------------------------------------------------------
* bond wires in parallel, mutual coupling neglected
.param lbond    = 1n
.param rbond    = 0.2
.param pads_vdd = 2
.param pads_drv = 2
.param pads_vss = 3
vdd      vdd_pcb  0        {vdd}
vdrv     vdrv_pcb 0        {vdd}
lpkg_vdd vdd_pcb  vdd_bw   {lbond/pads_vdd}
rpkg_vdd vdd_bw   vdd      {rbond/pads_vdd}
lpkg_drv vdrv_pcb vdrv_bw  {lbond/pads_drv}
rpkg_drv vdrv_bw  vdd_drv  {rbond/pads_drv}
lpkg_vss 0        vss_bw   {lbond/pads_vss}
rpkg_vss vss_bw   vss      {rbond/pads_vss}
xdec_vdd vdd      vss      sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72 mult=6  m=6   $ 10 pF
xdec_drv vdd_drv  vss      sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72 mult=21 m=21  $ 35 pF

* ----------------------------------------------------------------------
* Inputs, PRBS7 through 200 ohm and two inverters a side
* ----------------------------------------------------------------------
.subckt feed a y vdd vss
xn1  mid  a    vss  vss  sky130_fd_pr__nfet_01v8 l=0.15 w=1   nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
xp1  mid  a    vdd  vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=2   nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58
xn2  y    mid  vss  vss  sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ the retime flop's output stage
xp2  y    mid  vdd  vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=3   nf=1 ad=0.87  as=0.87  pd=6.58 ps=6.58
.ends feed

.include $ROOT/build/stim/driver.inc
rdin_p   din_p    src_p    200
rdin_n   din_n    src_n    200
xfeed_p  src_p    ip       vdd  vss  feed
xfeed_n  src_n    in       vdd  vss  feed

* ----------------------------------------------------------------------
* Driver and one combiner section a side
* ----------------------------------------------------------------------
* 150 ohm to ground a side presents the 66.7 ohm that each driver sees
* through its section in the whole chain.
xdut     ip in o_p o_n vdd vdd_drv vss driver
.include $ROOT/cells/combiner.spice
.include $ROOT/benches/coils.spice

xout_p   o_p      d_p      output_metal
xc1_p    d_p      vss      combiner_c1
xcb_p    d_p      l_p      combiner_dc_block
xsn_p    d_p      l_p      vss      combiner_snubber
xcoil_p  l_p      rf_p     coil
xc2_p    rf_p     vss      combiner_c2
rload_p  rf_p     0        150

xout_n   o_n      d_n      output_metal
xc1_n    d_n      vss      combiner_c1
xcb_n    d_n      l_n      combiner_dc_block
xsn_n    d_n      l_n      vss      combiner_snubber
xcoil_n  l_n      rf_n     coil
xc2_n    rf_n     vss      combiner_c2
rload_n  rf_n     0        150

* DC blocks start at their mean charge
.ic v(d_p)={vdd/2} v(d_n)={vdd/2} v(l_p)=0 v(l_n)=0 v(rf_p)=0 v(rf_n)=0

* The extracted driver keeps every finger, so the step is 20 ps and the
* stream 58 bits, which holds a corner to about two CPU-minutes.
.tran 20p {tstop} 0 20p

.control
save v(din_p) v(din_n) v(d_p) v(d_n)
run
set wr_singlescale
set wr_vecnames
wrdata driver.txt v(din_p) v(din_n) v(d_p) v(d_n)
rusage time
.endc
.end
