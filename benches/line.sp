delay line: spine arrival, tap clock-to-q and tap alignment
* ----------------------------------------------------------------------
* line.sp   delay line timing and tap check
* ----------------------------------------------------------------------

.include $ROOT/cells/tspc_ff.spice
.include $ROOT/cells/retime_ff.spice
.include $ROOT/cells/delay_line.spice

.param fclk  = 1.2e9
.param per   = {1/fclk}
.param tck   = 1n
.param tins  = 90p
.param tdat  = {tck+tins-per/2}
.param nbits = 84

.csparam per   = {per}
.csparam tck   = {tck}
.csparam nbits = {nbits}
.csparam vsup  = {vdd}

* ----------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------
Vdd     vdd     0  {vdd}

* ----------------------------------------------------------------------
* Clock, pulse through two inverters
* ----------------------------------------------------------------------
Vclk    clk_src 0  pulse(0 {vdd} {tck} 30p 30p {per/2-30p} {per})
Xc1p    clk_b   clk_src vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=10  nf=1 ad=2.9   as=2.9   pd=20.58 ps=20.58
Xc1n    clk_b   clk_src 0   0   sky130_fd_pr__nfet_01v8 l=0.15 w=5   nf=1 ad=1.45  as=1.45  pd=10.58 ps=10.58
Xc2p    clk_line clk_b  vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=40  nf=1 ad=11.6  as=11.6  pd=80.58 ps=80.58
Xc2n    clk_line clk_b  0   0   sky130_fd_pr__nfet_01v8 l=0.15 w=20  nf=1 ad=5.8   as=5.8   pd=40.58 ps=40.58
Xc3p    clk_rt  clk_b   vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=12  nf=1 ad=3.48  as=3.48  pd=24.58 ps=24.58
Xc3n    clk_rt  clk_b   0   0   sky130_fd_pr__nfet_01v8 l=0.15 w=6   nf=1 ad=1.74  as=1.74  pd=12.58 ps=12.58
Crt     clk_rt  0  20f   $ wire load, estimated

* ----------------------------------------------------------------------
* Data, PRBS7 through 200 ohm
* ----------------------------------------------------------------------
Vdin din_src 0 pwl(
+ 0 {vdd} {tdat+2*per-20p} {vdd} {tdat+2*per+20p} 0 {tdat+3*per-20p} 0 {tdat+3*per+20p} {vdd}
+ {tdat+5*per-20p} {vdd} {tdat+5*per+20p} 0 {tdat+8*per-20p} 0 {tdat+8*per+20p} {vdd}
+ {tdat+10*per-20p} {vdd} {tdat+10*per+20p} 0 {tdat+11*per-20p} 0 {tdat+11*per+20p} {vdd}
+ {tdat+12*per-20p} {vdd} {tdat+12*per+20p} 0 {tdat+14*per-20p} 0 {tdat+14*per+20p} {vdd}
+ {tdat+15*per-20p} {vdd} {tdat+15*per+20p} 0 {tdat+16*per-20p} 0 {tdat+16*per+20p} {vdd}
+ {tdat+19*per-20p} {vdd} {tdat+19*per+20p} 0 {tdat+20*per-20p} 0 {tdat+20*per+20p} {vdd}
+ {tdat+23*per-20p} {vdd} {tdat+23*per+20p} 0 {tdat+25*per-20p} 0 {tdat+25*per+20p} {vdd}
+ {tdat+27*per-20p} {vdd} {tdat+27*per+20p} 0 {tdat+29*per-20p} 0 {tdat+29*per+20p} {vdd}
+ {tdat+30*per-20p} {vdd} {tdat+30*per+20p} 0 {tdat+31*per-20p} 0 {tdat+31*per+20p} {vdd}
+ {tdat+32*per-20p} {vdd} {tdat+32*per+20p} 0 {tdat+33*per-20p} 0 {tdat+33*per+20p} {vdd}
+ {tdat+34*per-20p} {vdd} {tdat+34*per+20p} 0 {tdat+35*per-20p} 0 {tdat+35*per+20p} {vdd}
+ {tdat+42*per-20p} {vdd} {tdat+42*per+20p} 0 {tdat+48*per-20p} 0 {tdat+48*per+20p} {vdd}
+ {tdat+49*per-20p} {vdd} {tdat+49*per+20p} 0 {tdat+54*per-20p} 0 {tdat+54*per+20p} {vdd}
+ {tdat+56*per-20p} {vdd} {tdat+56*per+20p} 0 {tdat+60*per-20p} 0 {tdat+60*per+20p} {vdd}
+ {tdat+61*per-20p} {vdd} {tdat+61*per+20p} 0 {tdat+62*per-20p} 0 {tdat+62*per+20p} {vdd}
+ {tdat+63*per-20p} {vdd} {tdat+63*per+20p} 0 {tdat+66*per-20p} 0 {tdat+66*per+20p} {vdd}
+ {tdat+70*per-20p} {vdd} {tdat+70*per+20p} 0 {tdat+72*per-20p} 0 {tdat+72*per+20p} {vdd}
+ {tdat+73*per-20p} {vdd} {tdat+73*per+20p} 0 {tdat+76*per-20p} 0 {tdat+76*per+20p} {vdd}
+ {tdat+77*per-20p} {vdd} {tdat+77*per+20p} 0 {tdat+78*per-20p} 0 {tdat+78*per+20p} {vdd}
+ {tdat+80*per-20p} {vdd} {tdat+80*per+20p} 0 {tdat+82*per-20p} 0 {tdat+82*per+20p} {vdd} )
Rdin    din_src din  200

* ----------------------------------------------------------------------
* Line and its real tap loads
* ----------------------------------------------------------------------
Xline   din clk_line tap0 tap8 tap16 vdd 0 delay_line
Xrt0    tap0  0 clk_rt qp0  qn0  vdd 0 retime_ff
Xrt8    tap8  0 clk_rt qp8  qn8  vdd 0 retime_ff
Xrt16   tap16 0 clk_rt qp16 qn16 vdd 0 retime_ff

* ----------------------------------------------------------------------
* Driver input loads
* ----------------------------------------------------------------------
Xlqp0_p    op0   qp0   vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xlqp0_n    op0   qp0   0   0   sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Clqp0      qp0   0 5f   $ wire load, estimated
Xlqn0_p    on0   qn0   vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xlqn0_n    on0   qn0   0   0   sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Clqn0      qn0   0 5f   $ wire load, estimated
Xlqp8_p    op8   qp8   vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xlqp8_n    op8   qp8   0   0   sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Clqp8      qp8   0 5f   $ wire load, estimated
Xlqn8_p    on8   qn8   vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xlqn8_n    on8   qn8   0   0   sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Clqn8      qn8   0 5f   $ wire load, estimated
Xlqp16_p   op16  qp16  vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xlqp16_n   op16  qp16  0   0   sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Clqp16     qp16  0 5f   $ wire load, estimated
Xlqn16_p   on16  qn16  vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xlqn16_n   on16  qn16  0   0   sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Clqn16     qn16  0 5f   $ wire load, estimated

* ----------------------------------------------------------------------
* Clock input probe, one flop on its own
* ----------------------------------------------------------------------
Vprobe  clk_line clk_probe 0
Vdprobe d_probe 0 pulse(0 {vdd} {tdat} 40p 40p {per-40p} {2*per})
Xprobe  d_probe clk_probe q_probe vdd 0 tspc_ff

.option klu

.save v(clk_line) v(xline.ck0) v(xline.ck8) v(xline.ck16) v(tap0) v(tap8) v(tap16) i(vprobe)
.tran 1p {tck+(nbits+1)*per} 0 5p

.control
run
linearize v(clk_line) v(xline.ck0) v(xline.ck8) v(xline.ck16) v(tap0) v(tap8) v(tap16) vprobe#branch
compose bits values 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1
let vh = vsup/2
let dt = time[1] - time[0]
let nper = floor(per/dt + 0.5)
let nwin = floor(0.8*nper)

* ----------------------------------------------------------------------
* Spine arrival, rising edge of cycle 20
* ----------------------------------------------------------------------
let arrive = vector(4)
let j = 0
foreach node clk_line xline.ck16 xline.ck8 xline.ck0
  let i1 = floor((tck + 20*per)/dt)
  let seg = v($node)[i1,i1+floor(nper/2)]
  let k = i1 + floor(length(seg) - mean(seg gt vh)*length(seg) + 0.5)
  let va = v($node)[k-1]
  let vb = v($node)[k]
  let arrive[j] = time[k-1] + dt*(vh - va)/(vb - va)
  let j = j + 1
end
let clk_d16_ps = (arrive[1] - arrive[0])*1e12
let clk_d8_ps  = (arrive[2] - arrive[0])*1e12
let clk_d0_ps  = (arrive[3] - arrive[0])*1e12
echo "clk_d0_ps = $&clk_d0_ps"
echo "clk_d8_ps = $&clk_d8_ps"
echo "clk_d16_ps = $&clk_d16_ps"

let i1 = floor((tck + 20*per)/dt)
let seg = v(xline.ck0)[i1,i1+floor(nper/2)]
let clk_slew_ps = (mean(seg gt 0.2*vsup) - mean(seg gt 0.8*vsup))*length(seg)*dt*1e12
echo "clk_slew_ps = $&clk_slew_ps"

* ----------------------------------------------------------------------
* Tap sampling, clock-to-q and glitches
* ----------------------------------------------------------------------
* Every tap is sampled at 0.8 of a period after its own clock edge. A
* transition is timed inside that window, and a held level is checked there
* for a glitch.
let tap_errors = 0
let glitch_mv = 0
let rise_mean = vector(3)
let fall_mean = vector(3)
let j = 0
foreach idx 0 8 16
  let edge0 = arrive[3 - j] - 20*per
  let rise_sum = 0
  let rise_n = 0
  let fall_sum = 0
  let fall_n = 0
  let last = -1
  let n = 0
  while n < nbits
    let i1 = floor((edge0 + n*per)/dt + 0.5)
    let seg = v(tap$idx)[i1,i1+nwin]
    let now = seg[nwin] gt vh
    if n ge $idx
      let want = bits[n - $idx]
      if now ne want
        let tap_errors = tap_errors + 1
      end
    end
    if (last ge 0) & (now ne last)
      let above = floor(mean(seg gt vh)*length(seg) + 0.5)
      if now
        let k = i1 + length(seg) - above
      else
        let k = i1 + above
      end
      let va = v(tap$idx)[k-1]
      let vb = v(tap$idx)[k]
      let tcq = time[k-1] + dt*(vh - va)/(vb - va) - edge0 - n*per
      if now
        let rise_sum = rise_sum + tcq
        let rise_n = rise_n + 1
      else
        let fall_sum = fall_sum + tcq
        let fall_n = fall_n + 1
      end
    end
    if (last ge 0) & (now eq last)
      if now
        let dip = vsup - vecmin(seg)
      else
        let dip = vecmax(seg)
      end
      if dip*1000 > glitch_mv
        let glitch_mv = dip*1000
      end
    end
    let last = now
    let n = n + 1
  end
  let rise_mean[j] = rise_sum/rise_n
  let fall_mean[j] = fall_sum/fall_n
  let j = j + 1
end
let tcq_tap0_ps  = (rise_mean[0] + fall_mean[0])/2*1e12
let tcq_tap8_ps  = (rise_mean[1] + fall_mean[1])/2*1e12
let tcq_tap16_ps = (rise_mean[2] + fall_mean[2])/2*1e12
let tcq_rise_ps  = mean(rise_mean)*1e12
let tcq_fall_ps  = mean(fall_mean)*1e12
let rise_spread = vecmax(rise_mean) - vecmin(rise_mean)
let fall_spread = vecmax(fall_mean) - vecmin(fall_mean)
let tcq_spread_ps = rise_spread*1e12
if fall_spread > rise_spread
  let tcq_spread_ps = fall_spread*1e12
end
echo "tcq_tap0_ps = $&tcq_tap0_ps"
echo "tcq_tap8_ps = $&tcq_tap8_ps"
echo "tcq_tap16_ps = $&tcq_tap16_ps"
echo "tcq_rise_ps = $&tcq_rise_ps"
echo "tcq_fall_ps = $&tcq_fall_ps"
echo "tcq_spread_ps = $&tcq_spread_ps"
echo "tap_errors = $&tap_errors"
echo "glitch_mv = $&glitch_mv"

* ----------------------------------------------------------------------
* Clock input capacitance of one flop
* ----------------------------------------------------------------------
let i1 = floor((arrive[0] - per/4)/dt)
let q_rise = mean(vprobe#branch[i1,i1+floor(nper/2)])*(floor(nper/2) + 1)*dt
let i1 = i1 + floor(nper/2)
let q_fall = mean(vprobe#branch[i1,i1+floor(nper/2)])*(floor(nper/2) + 1)*dt
let cin_clk_ff = (q_rise - q_fall)/2/vsup*1e15
echo "cin_clk_ff = $&cin_clk_ff"
.endc

.end
