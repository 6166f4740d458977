combiner_ac: coil current per volt of drive, the combiner on its drivers
* ----------------------------------------------------------------------
* combiner_ac.sp   out-of-band impedance of the combiner sections
* ----------------------------------------------------------------------
* Each driver is its on-resistance and its drawn output capacitance, as
* in the model. The on-resistance is read first, at the corner, from a
* drawn driver resting with its P output high and its N output low: 1 A
* at 10 kHz into each output, where the DC blocks leave the driver
* alone. Then one path at a time is driven, 1 V on its P output against
* its N output, while the other two rest on their on-resistance: any
* stream is the sum of such drives, and the sections share the summing
* node, so a path that moves alone drives a current round the other
* sections that the load never sees. State 1 has every P output on its
* pull-up and every N output on its pull-down, state 0 the reverse.
.param probe  = 1
.param state  = 1
.param path   = 0
.param ron_up = 2
.param ron_dn = 2
* the first drawing's output capacitance, the share that C1 gave up then;
* the present driver's is 4.04 pF beside 1.26 pF of MIM, so this section's
* C1 is short (combiner_ac_cout in signoff/pending)
.param c_out  = 2.24p

* ----------------------------------------------------------------------
* Supplies, through the package
* ----------------------------------------------------------------------
vdd      vdd_pcb  0        {vdd}
vdrv     vdrv_pcb 0        {vdd}
.include $ROOT/benches/package.spice
xdec     vdd vdd_drv vdd_clk vss_clk vss decoupling

* ----------------------------------------------------------------------
* The drawn driver at rest, for its on-resistance
* ----------------------------------------------------------------------
vin_p    in_p     0        {vdd}
vin_n    in_n     0        0
xdrv     in_p in_n o_p o_n vdd vdd_drv vss driver
iron_p   0 o_p dc 0 ac {probe}
iron_n   0 o_n dc 0 ac {probe}

* ----------------------------------------------------------------------
* Three paths of switches, combiner, coils and load
* ----------------------------------------------------------------------
vsw_p0   s_p0 0 dc 0 ac {(1-probe)*(path==0)}
vsw_n0   s_n0 0 dc 0 ac {-(1-probe)*(path==0)}
rsw_p0   s_p0 o_p0 {state*ron_up+(1-state)*ron_dn}
rsw_n0   s_n0 o_n0 {state*ron_dn+(1-state)*ron_up}
cout_p0  o_p0 vss {c_out}
cout_n0  o_n0 vss {c_out}
xout_p0  o_p0 d_p0 output_metal
xout_n0  o_n0 d_n0 output_metal
vsw_p1   s_p1 0 dc 0 ac {(1-probe)*(path==1)}
vsw_n1   s_n1 0 dc 0 ac {-(1-probe)*(path==1)}
rsw_p1   s_p1 o_p1 {state*ron_up+(1-state)*ron_dn}
rsw_n1   s_n1 o_n1 {state*ron_dn+(1-state)*ron_up}
cout_p1  o_p1 vss {c_out}
cout_n1  o_n1 vss {c_out}
xout_p1  o_p1 d_p1 output_metal
xout_n1  o_n1 d_n1 output_metal
vsw_p2   s_p2 0 dc 0 ac {(1-probe)*(path==2)}
vsw_n2   s_n2 0 dc 0 ac {-(1-probe)*(path==2)}
rsw_p2   s_p2 o_p2 {state*ron_up+(1-state)*ron_dn}
rsw_n2   s_n2 o_n2 {state*ron_dn+(1-state)*ron_up}
cout_p2  o_p2 vss {c_out}
cout_n2  o_n2 vss {c_out}
xout_p2  o_p2 d_p2 output_metal
xout_n2  o_n2 d_n2 output_metal
xcomb    d_p0 d_p1 d_p2 d_n0 d_n1 d_n2 l_p0 l_p1 l_p2 l_n0 l_n1 l_n2 rf_p rf_n vss combiner
vcoil_p0 l_p0 lc_p0 0
vcoil_p1 l_p1 lc_p1 0
vcoil_p2 l_p2 lc_p2 0
vcoil_n0 l_n0 lc_n0 0
vcoil_n1 l_n1 lc_n1 0
vcoil_n2 l_n2 lc_n2 0
xcoils   lc_p0 lc_p1 lc_p2 lc_n0 lc_n1 lc_n2 rf_p rf_n coils
rload    rf_p rf_n 100

.include $ROOT/cells/combiner.spice
.include $ROOT/cells/decoupling.spice
.include $ROOT/cells/driver.spice
.include $ROOT/benches/coils.spice

.control
set wr_singlescale
set wr_vecnames
op
ac lin 1 10k 10k
wrdata combiner_ac_ron.txt vm(o_p) vm(o_n)
let up = vm(o_p)
let dn = vm(o_n)
set ron_up = "$&up"
set ron_dn = "$&dn"
alterparam probe = 0
alterparam state = 1
alterparam path = 0
alterparam ron_up = $ron_up
alterparam ron_dn = $ron_dn
reset
ac dec 100 1meg 600meg
wrdata combiner_ac_sweep_s1_p0.txt vm(vcoil_p0#branch) vm(vcoil_n0#branch)
ac lin 1 300meg 300meg
wrdata combiner_ac_carrier_s1_p0.txt vm(vcoil_p0#branch) vm(vcoil_n0#branch)
alterparam probe = 0
alterparam state = 1
alterparam path = 1
alterparam ron_up = $ron_up
alterparam ron_dn = $ron_dn
reset
ac dec 100 1meg 600meg
wrdata combiner_ac_sweep_s1_p1.txt vm(vcoil_p1#branch) vm(vcoil_n1#branch)
ac lin 1 300meg 300meg
wrdata combiner_ac_carrier_s1_p1.txt vm(vcoil_p1#branch) vm(vcoil_n1#branch)
alterparam probe = 0
alterparam state = 1
alterparam path = 2
alterparam ron_up = $ron_up
alterparam ron_dn = $ron_dn
reset
ac dec 100 1meg 600meg
wrdata combiner_ac_sweep_s1_p2.txt vm(vcoil_p2#branch) vm(vcoil_n2#branch)
ac lin 1 300meg 300meg
wrdata combiner_ac_carrier_s1_p2.txt vm(vcoil_p2#branch) vm(vcoil_n2#branch)
alterparam probe = 0
alterparam state = 0
alterparam path = 0
alterparam ron_up = $ron_up
alterparam ron_dn = $ron_dn
reset
ac dec 100 1meg 600meg
wrdata combiner_ac_sweep_s0_p0.txt vm(vcoil_p0#branch) vm(vcoil_n0#branch)
ac lin 1 300meg 300meg
wrdata combiner_ac_carrier_s0_p0.txt vm(vcoil_p0#branch) vm(vcoil_n0#branch)
alterparam probe = 0
alterparam state = 0
alterparam path = 1
alterparam ron_up = $ron_up
alterparam ron_dn = $ron_dn
reset
ac dec 100 1meg 600meg
wrdata combiner_ac_sweep_s0_p1.txt vm(vcoil_p1#branch) vm(vcoil_n1#branch)
ac lin 1 300meg 300meg
wrdata combiner_ac_carrier_s0_p1.txt vm(vcoil_p1#branch) vm(vcoil_n1#branch)
alterparam probe = 0
alterparam state = 0
alterparam path = 2
alterparam ron_up = $ron_up
alterparam ron_dn = $ron_dn
reset
ac dec 100 1meg 600meg
wrdata combiner_ac_sweep_s0_p2.txt vm(vcoil_p2#branch) vm(vcoil_n2#branch)
ac lin 1 300meg 300meg
wrdata combiner_ac_carrier_s0_p2.txt vm(vcoil_p2#branch) vm(vcoil_n2#branch)
.endc
.end
