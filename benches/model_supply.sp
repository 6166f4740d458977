model_supply: package and decoupling of vdd and vdd_drv, small-signal
* ----------------------------------------------------------------------
* model_supply.sp   supply network of the model
* ----------------------------------------------------------------------

* ----------------------------------------------------------------------
* Package alone, board side grounded
* ----------------------------------------------------------------------
* A unit current into each die-side node reads the bond wires of that
* rail as an impedance.
vpcb_vdd  vdd_pcb  0        0
vpcb_drv  vdrv_pcb 0        0
.include $ROOT/benches/package.spice
ipkg_vdd  0        vdd      dc 0 ac 1
ipkg_drv  0        vdd_drv  dc 0 ac 1
ipkg_vss  0        vss      dc 0 ac 1
ipkg_clk  0        vdd_clk  dc 0 ac 0

* ----------------------------------------------------------------------
* Decoupling alone, biased at the supply
* ----------------------------------------------------------------------
xdec      dec_vdd  dec_drv  dec_clk  0  0  decoupling
.include $ROOT/cells/decoupling.spice
vdec_vdd  dec_vdd  0        dc {vdd} ac 1
vdec_drv  dec_drv  0        dc {vdd} ac 1
vdec_clk  dec_clk  0        dc {vdd} ac 0

.control
op
let v_board = v(dec_vdd)
print v_board
ac dec 10 1meg 10g
let pkg_vdd_re = real(v(vdd))
let pkg_vdd_im = imag(v(vdd))
let pkg_drv_re = real(v(vdd_drv))
let pkg_drv_im = imag(v(vdd_drv))
let pkg_vss_re = real(v(vss))
let pkg_vss_im = imag(v(vss))
let dec_vdd_re = -real(i(vdec_vdd))
let dec_vdd_im = -imag(i(vdec_vdd))
let dec_drv_re = -real(i(vdec_drv))
let dec_drv_im = -imag(i(vdec_drv))
let hz = real(frequency)
set wr_singlescale
set wr_vecnames
wrdata supply.txt hz pkg_vdd_re pkg_vdd_im pkg_drv_re pkg_drv_im pkg_vss_re pkg_vss_im dec_vdd_re dec_vdd_im dec_drv_re dec_drv_im
.endc
.end
