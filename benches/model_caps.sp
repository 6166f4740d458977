model_caps: driver output capacitance and saturation current, combiner capacitors
* ----------------------------------------------------------------------
* model_caps.sp   driver and combiner figures of the model
* ----------------------------------------------------------------------

* ----------------------------------------------------------------------
* Driver held at each level
* ----------------------------------------------------------------------
* Each output is held by a source at its own level, so the final stage
* carries no current and the source reads the drain's capacitance. The
* on device returns the test current to its rail, so this driver has
* stiff supplies: a package in that path reads as reactance at 300 MHz
* and swamps the 1 pF.
vref     vref     0        {vdd}
vip      ip       0        {vdd}
vin      in       0        0
xdrv     ip       in       op    on   vref  vref  0  driver
vop      op       0        dc {vdd}  ac 1
von      on       0        dc 0      ac 1

* ----------------------------------------------------------------------
* Driver shorted to the other rail, supplies through the package
* ----------------------------------------------------------------------
* Each final device then carries its saturation current with the whole
* supply across it, as at the start of an edge into C1.
vdd      vdd_pcb  0        {vdd}
vdrv     vdrv_pcb 0        {vdd}
.include $ROOT/benches/package.spice
xsat     ip       in       sd    sdn  vdd  vdd_drv  vss  driver
xsat_mp  sd       sp       output_metal
xsat_mn  sdn      sn       output_metal
vsat_p   sp       0        dc 0
vsat_n   sn       0        dc {vdd}

* ----------------------------------------------------------------------
* Combiner capacitors as in the combiner
* ----------------------------------------------------------------------
vc1      c1       0        dc 0.9 ac 1
xc1      c1       0        combiner_c1
* the DC block and its snubber, each driven on its driver side with its
* coil side held
vcb      cb       0        dc 0.9 ac 1
xcb      cb       0        combiner_dc_block
vsnb     snb      0        dc 0.9 ac 1
xsnb     snb      0        0        combiner_snubber
* the three sections' C2 at one summing node
vc2      c2       0        dc 0   ac 1
xc2a     c2       0        combiner_c2
xc2b     c2       0        combiner_c2
xc2c     c2       0        combiner_c2
.include $ROOT/cells/combiner.spice

.control
op
let isat_up = abs(i(vsat_p))
let isat_dn = abs(i(vsat_n))
print isat_up isat_dn
ac lin 1 300meg 300meg
let w = 2*pi*300e6
let cout_high = -imag(i(vop))/w
let cout_low  = -imag(i(von))/w
let c1  = -imag(i(vc1))/w
let cb  = -imag(i(vcb))/w
let zsn = -1/i(vsnb)
let r_snub = real(zsn)
let c_snub = -1/(w*imag(zsn))
let c2  = -imag(i(vc2))/w
print cout_high cout_low c1 cb r_snub c_snub c2
.endc
.end
