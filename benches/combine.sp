combine: three differential drivers into the combiner and 100 ohm, 1100 pattern
* ----------------------------------------------------------------------
* combine.sp   driver and combiner output power bench
* ----------------------------------------------------------------------

.include $ROOT/cells/driver.spice
.include $ROOT/cells/combiner.spice
.include $ROOT/benches/coils.spice

.param fclk  = 1.2e9
.param idle  = 0
.param hold0 = 1
.param hold1 = 0
.param hold2 = 0

* ----------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------
vvdd    vdd       0  {vdd}
vdrv    vdd_drv   0  {vdd}
vsrc    vdd_src   0  {vdd}
vprobe  vdd_probe 0  {vdd}

* ----------------------------------------------------------------------
* Pattern sources
* ----------------------------------------------------------------------
* 1100 at fclk is a 300 MHz square. With idle=1 every source holds its
* path at hold0..hold2 instead, so the paths sit at opposite levels.
.subckt source_inverter a y vdd vss
xn  y  a  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
xp  y  a  vdd  vdd  sky130_fd_pr__pfet_01v8  w=2  l=0.15  nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58
.ends source_inverter

.param tedge  = 40p
.param tdelay = 0.2n
.param thigh  = {2/fclk - tedge}
.param period = {4/fclk}

vpat_p0  pat_p0  0  pulse({vdd*idle*hold0}     {vdd*(1-idle+idle*hold0)}  {tdelay}  {tedge}  {tedge}  {thigh}  {period})
vpat_n0  pat_n0  0  pulse({vdd*(1-idle*hold0)} {vdd*idle*(1-hold0)}       {tdelay}  {tedge}  {tedge}  {thigh}  {period})
vpat_p1  pat_p1  0  pulse({vdd*idle*hold1}     {vdd*(1-idle+idle*hold1)}  {tdelay}  {tedge}  {tedge}  {thigh}  {period})
vpat_n1  pat_n1  0  pulse({vdd*(1-idle*hold1)} {vdd*idle*(1-hold1)}       {tdelay}  {tedge}  {tedge}  {thigh}  {period})
vpat_p2  pat_p2  0  pulse({vdd*idle*hold2}     {vdd*(1-idle+idle*hold2)}  {tdelay}  {tedge}  {tedge}  {thigh}  {period})
vpat_n2  pat_n2  0  pulse({vdd*(1-idle*hold2)} {vdd*idle*(1-hold2)}       {tdelay}  {tedge}  {tedge}  {thigh}  {period})

rsrc_p0  pat_p0  src_p0  200
rsrc_n0  pat_n0  src_n0  200
rsrc_p1  pat_p1  src_p1  200
rsrc_n1  pat_n1  src_n1  200
rsrc_p2  pat_p2  src_p2  200
rsrc_n2  pat_n2  src_n2  200

xinv_p0a  src_p0  mid_p0  vdd_src  0  source_inverter
xinv_p0b  mid_p0  ip0     vdd_src  0  source_inverter
xinv_n0a  src_n0  mid_n0  vdd_src  0  source_inverter
xinv_n0b  mid_n0  in0     vdd_src  0  source_inverter
xinv_p1a  src_p1  mid_p1  vdd_src  0  source_inverter
xinv_p1b  mid_p1  ip1     vdd_src  0  source_inverter
xinv_n1a  src_n1  mid_n1  vdd_src  0  source_inverter
xinv_n1b  mid_n1  in1     vdd_src  0  source_inverter
xinv_p2a  src_p2  mid_p2  vdd_src  0  source_inverter
xinv_p2b  mid_p2  ip2     vdd_src  0  source_inverter
xinv_n2a  src_n2  mid_n2  vdd_src  0  source_inverter
xinv_n2b  mid_n2  in2     vdd_src  0  source_inverter

* ----------------------------------------------------------------------
* Drivers, combiner and load
* ----------------------------------------------------------------------
xdrv0  ip0  in0  d_p0  d_n0  vdd  vdd_drv  0  driver
xdrv1  ip1  in1  d_p1  d_n1  vdd  vdd_drv  0  driver
xdrv2  ip2  in2  d_p2  d_n2  vdd  vdd_drv  0  driver

xcomb  d_p0 d_p1 d_p2 d_n0 d_n1 d_n2 l_p0 l_p1 l_p2 l_n0 l_n1 l_n2 rf_p rf_n 0  combiner
xcoil  l_p0 l_p1 l_p2 l_n0 l_n1 l_n2 rf_p rf_n  coils
rload  rf_p  rf_n  100

* Start with every DC block charged to its mean of vdd/2, as in steady
* state, because the bleed settles it only in about 1 us. In the idle
* case these are the DC levels themselves.
.ic v(l_p0)={-vdd/2*(1-idle)} v(l_p1)={-vdd/2*(1-idle)} v(l_p2)={-vdd/2*(1-idle)} v(rf_p)={-vdd/2*(1-idle)}
.ic v(l_n0)={vdd/2*(1-idle)}  v(l_n1)={vdd/2*(1-idle)}  v(l_n2)={vdd/2*(1-idle)}  v(rf_n)={vdd/2*(1-idle)}

* ----------------------------------------------------------------------
* Capacitance probe
* ----------------------------------------------------------------------
* A static driver with every port held by a source, for the small-signal
* input and output capacitance at 300 MHz.
vcap_ip  cap_ip  0  dc {vdd}  ac 0
vcap_in  cap_in  0  dc 0      ac 0
vcap_op  cap_op  0  dc {vdd}  ac 0
vcap_on  cap_on  0  dc 0      ac 0
xdrvcap  cap_ip  cap_in  cap_op  cap_on  vdd_probe  vdd_probe  0  driver

.save v(ip0) v(in0) v(d_p0) v(d_n0) v(l_p0) v(rf_p) v(rf_n) v(vdd) i(vvdd) i(vdrv)
+ i(vcap_ip) i(vcap_in) i(vcap_op) i(vcap_on)

.control
set num_threads=1

* ----------------------------------------------------------------------
* Switching run
* ----------------------------------------------------------------------
tran 10p 60n 0 10p

meas tran vsupply avg v(vdd)    from=40n to=60n
meas tran idrv    avg i(vdrv)   from=40n to=60n
meas tran ivdd    avg i(vvdd)   from=40n to=60n
meas tran rfp_min min v(rf_p)   from=40n to=60n
meas tran rfp_max max v(rf_p)   from=40n to=60n
meas tran rfn_min min v(rf_n)   from=40n to=60n
meas tran rfn_max max v(rf_n)   from=40n to=60n
meas tran lp_min  min v(l_p0)   from=40n to=60n
meas tran lp_max  max v(l_p0)   from=40n to=60n
meas tran dp_min  min v(d_p0)   from=40n to=60n
meas tran dp_max  max v(d_p0)   from=40n to=60n

* path 0 delay from input to output differential crossing
let din0     = v(ip0) - v(in0)
let dout0    = v(d_p0) - v(d_n0)
let rise_sum = 0
let fall_sum = 0
foreach k 13 14 15 16 17 18
  meas tran rise_$k trig din0 val=0 rise=$k targ dout0 val=0 rise=$k
  meas tran fall_$k trig din0 val=0 fall=$k targ dout0 val=0 fall=$k
  let rise_sum = rise_sum + rise_$k
  let fall_sum = fall_sum + fall_$k
end
let delay_rise_ps = rise_sum/6*1e12
let delay_fall_ps = fall_sum/6*1e12
let skew_rf_ps    = abs(delay_rise_ps - delay_fall_ps)
let delay_ps      = (delay_rise_ps + delay_fall_ps)/2

let drv_supply_mw = -idrv*vsupply*1e3
let vdd_supply_mw = -ivdd*vsupply*1e3
let rf_min_v      = (rfp_min + rfn_min - abs(rfp_min - rfn_min))/2
let rf_max_v      = (rfp_max + rfn_max + abs(rfp_max - rfn_max))/2

echo "drv_supply_mw = $&drv_supply_mw"
echo "vdd_supply_mw = $&vdd_supply_mw"
echo "rf_min_v = $&rf_min_v"
echo "rf_max_v = $&rf_max_v"
echo "l_min_v = $&lp_min"
echo "l_max_v = $&lp_max"
echo "drv_min_v = $&dp_min"
echo "drv_max_v = $&dp_max"
echo "delay_rise_ps = $&delay_rise_ps"
echo "delay_fall_ps = $&delay_fall_ps"
echo "delay_ps = $&delay_ps"
echo "skew_rf_ps = $&skew_rf_ps"
set drv_supply = $&drv_supply_mw

* 300 MHz tone
* Projection over the last six whole periods on a uniform 10 ps grid,
* where points 4000 to 5999 span 40 ns to 60 ns.
linearize v(rf_p) v(rf_n)
let tw       = time[4000,5999]
let vw       = v(rf_p)[4000,5999] - v(rf_n)[4000,5999]
let wt       = 2*pi*300e6*tw
let a300     = 2*mean(vw*cos(wt))
let b300     = 2*mean(vw*sin(wt))
let v300     = sqrt(a300^2 + b300^2)
let start_ns = tw[0]*1e9
let end_ns   = tw[1999]*1e9
let pout_mw  = v300^2/2/100*1e3
let pout_dbm = 10*log10(pout_mw)
let drain_eff_pct = pout_mw/$drv_supply*100

echo "window_start_ns = $&start_ns"
echo "window_end_ns = $&end_ns"
echo "v300_peak_v = $&v300"
echo "pout_dbm = $&pout_dbm"
echo "pout_mw = $&pout_mw"
echo "drain_eff_pct = $&drain_eff_pct"

* ----------------------------------------------------------------------
* Capacitance
* ----------------------------------------------------------------------
foreach port ip in op on
  alter vcap_$port acmag=1
  ac lin 1 300e6 300e6
  let cap    = imag(-i(vcap_$port))/(2*pi*300e6)
  let cap_ff = cap*1e15
  set cap_$port = $&cap_ff
  alter vcap_$port acmag=0
end
let cin_high_ff  = $cap_ip
let cin_low_ff   = $cap_in
let cout_high_pf = $cap_op/1000
let cout_low_pf  = $cap_on/1000
let cout_pf      = (cout_high_pf + cout_low_pf)/2
let c1_share_pct = cout_pf/5.305*100
echo "cin_high_ff = $&cin_high_ff"
echo "cin_low_ff = $&cin_low_ff"
echo "cout_high_pf = $&cout_high_pf"
echo "cout_low_pf = $&cout_low_pf"
echo "cout_pf = $&cout_pf"
echo "c1_share_pct = $&c1_share_pct"

* ----------------------------------------------------------------------
* Idle run
* ----------------------------------------------------------------------
* Path 0 high and paths 1 and 2 low. Only leakage may flow, because the
* DC blocks open the loop through the coils.
alterparam idle=1
reset
tran 10p 4n 0 10p
meas tran iidle avg i(vdrv) from=2n to=4n
let idle_ma = abs(iidle)*1e3
echo "idle_ma = $&idle_ma"
.endc

.end
