retime flop: clock-to-q, rise-to-fall skew, setup and sign check
* ----------------------------------------------------------------------
* retime.sp   retime flops behind the delay line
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
.param nsw   = 44
.param step  = 3p
.param tsw0  = {tck+2*per+tins-200p}

.csparam per   = {per}
.csparam tck   = {tck}
.csparam nbits = {nbits}
.csparam nsw   = {nsw}
.csparam vsup  = {vdd}
.csparam tsw0_v = {tsw0+3*(per+step)}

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
* Signs, swapped halfway
* ----------------------------------------------------------------------
Vsign0  sign0  0 pwl(0 0      {tck+nsw*per+per/2-20p} 0      {tck+nsw*per+per/2+20p} {vdd})
Vsign8  sign8  0 pwl(0 {vdd}  {tck+nsw*per+per/2-20p} {vdd}  {tck+nsw*per+per/2+20p} 0)
Vsign16 sign16 0 pwl(0 0      {tck+nsw*per+per/2-20p} 0      {tck+nsw*per+per/2+20p} {vdd})

* ----------------------------------------------------------------------
* Line and retime flops
* ----------------------------------------------------------------------
Xline   din clk_line tap0 tap8 tap16 vdd 0 delay_line
Xrt0    tap0  sign0  clk_rt qp0  qn0  vdd 0 retime_ff
Xrt8    tap8  sign8  clk_rt qp8  qn8  vdd 0 retime_ff
Xrt16   tap16 sign16 clk_rt qp16 qn16 vdd 0 retime_ff

* ----------------------------------------------------------------------
* Setup sweep flops
* ----------------------------------------------------------------------
* The data period is one step longer than the clock period, so each data
* edge lands one step later against its capture edge until capture fails.
* A squared sine carries the sweep because a pulse or pwl source with these
* edge times stops the run with a timestep too small.
Vsweep  sweep_sin 0 sin({vdd/2} {vdd/2} {1/(2*(per+step))} 0 0 {-180*tsw0/(per+step)})
Xs1p    sweep_b   sweep_sin vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xs1n    sweep_b   sweep_sin 0   0   sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xs2p    sweep_src sweep_b   vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xs2n    sweep_src sweep_b   0   0   sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Rsweep  sweep_src sweep 200
Vprobe_c clk_rt  clk_probe 0
Xsu0    sweep 0   clk_probe qp_su0 qn_su0 vdd 0 retime_ff
Xsu1    sweep vdd clk_rt    qp_su1 qn_su1 vdd 0 retime_ff

* ----------------------------------------------------------------------
* Driver input loads
* ----------------------------------------------------------------------
Xlqp0_p    op0     qp0     vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlqp0_n    op0     qp0     0   0   sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Clqp0      qp0     0 5f   $ wire load, estimated
Xlqn0_p    on0     qn0     vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlqn0_n    on0     qn0     0   0   sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Clqn0      qn0     0 5f   $ wire load, estimated
Xlqp8_p    op8     qp8     vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlqp8_n    op8     qp8     0   0   sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Clqp8      qp8     0 5f   $ wire load, estimated
Xlqn8_p    on8     qn8     vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlqn8_n    on8     qn8     0   0   sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Clqn8      qn8     0 5f   $ wire load, estimated
Xlqp16_p   op16    qp16    vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlqp16_n   op16    qp16    0   0   sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Clqp16     qp16    0 5f   $ wire load, estimated
Xlqn16_p   on16    qn16    vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlqn16_n   on16    qn16    0   0   sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Clqn16     qn16    0 5f   $ wire load, estimated
Xlqp_su0_p op_su0  qp_su0  vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlqp_su0_n op_su0  qp_su0  0   0   sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Clqp_su0   qp_su0  0 5f   $ wire load, estimated
Xlqn_su0_p on_su0  qn_su0  vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlqn_su0_n on_su0  qn_su0  0   0   sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Clqn_su0   qn_su0  0 5f   $ wire load, estimated
Xlqp_su1_p op_su1  qp_su1  vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlqp_su1_n op_su1  qp_su1  0   0   sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Clqp_su1   qp_su1  0 5f   $ wire load, estimated
Xlqn_su1_p on_su1  qn_su1  vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlqn_su1_n on_su1  qn_su1  0   0   sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Clqn_su1   qn_su1  0 5f   $ wire load, estimated

.option klu

.save v(clk_rt) v(tap0) v(tap8) v(tap16) v(qp0) v(qn0) v(qp8) v(qn8) v(qp16) v(qn16)
.save v(sweep) v(qp_su0) v(qn_su0) v(qp_su1) v(qn_su1) v(sweep_src) i(vprobe_c)
.tran 1p {tck+(nbits+1)*per} 0 5p

.control
run
let dq0  = v(qp0) - v(qn0)
let dq8  = v(qp8) - v(qn8)
let dq16 = v(qp16) - v(qn16)
linearize v(clk_rt) v(tap0) v(tap8) v(tap16) v(qp0) v(qn0) v(qp8) v(qn8) v(qp16) v(qn16) dq0 dq8 dq16 v(sweep) v(qp_su0) v(qn_su0) v(qp_su1) v(qn_su1) v(sweep_src) vprobe_c#branch
compose bits values 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1
let vh = vsup/2
let dt = time[1] - time[0]
let nper = floor(per/dt + 0.5)
let nwin = floor(0.8*nper)

* ----------------------------------------------------------------------
* Retime clock edges
* ----------------------------------------------------------------------
let i1 = floor((tck + 20*per)/dt)
let seg = v(clk_rt)[i1,i1+floor(nper/2)]
let k = i1 + floor(length(seg) - mean(seg gt vh)*length(seg) + 0.5)
let va = v(clk_rt)[k-1]
let vb = v(clk_rt)[k]
let edge0 = time[k-1] + dt*(vh - va)/(vb - va) - 20*per

* ----------------------------------------------------------------------
* Clock-to-q, skew and bit errors of the three paths
* ----------------------------------------------------------------------
let errors = 0
let skew_rf = 0
let qp_rise = 0
let qp_fall = 0
let qn_rise = 0
let qn_fall = 0
let n_rise = 0
let n_fall = 0
foreach idx 0 8 16
  let dq = dq$idx
  let dr_sum = 0
  let dr_n = 0
  let df_sum = 0
  let df_n = 0
  let last = -1
  let n = 2
  while n < nbits
    let i1 = floor((edge0 + n*per)/dt + 0.5)
    let segp = v(qp$idx)[i1,i1+nwin]
    let segn = v(qn$idx)[i1,i1+nwin]
    let segd = dq[i1,i1+nwin]
    let now = segp[nwin] gt vh
    let nowb = segn[nwin] gt vh
    if n lt nsw
      let sgn = $idx eq 8
    else
      let sgn = $idx ne 8
    end
    if ((n lt nsw) | (n gt nsw + 2)) & (n ge $idx + 1)
      let want = bits[n - 1 - $idx] ne sgn
      if (now ne want) | (nowb eq want)
        let errors = errors + 1
      end
    end
    if (last ge 0) & (now ne last) & (nowb ne now)
      let above = floor(mean(segp gt vh)*length(segp) + 0.5)
      if now
        let k = i1 + length(segp) - above
      else
        let k = i1 + above
      end
      let va = v(qp$idx)[k-1]
      let vb = v(qp$idx)[k]
      let tp = time[k-1] + dt*(vh - va)/(vb - va) - edge0 - n*per
      let above = floor(mean(segn gt vh)*length(segn) + 0.5)
      if nowb
        let k = i1 + length(segn) - above
      else
        let k = i1 + above
      end
      let va = v(qn$idx)[k-1]
      let vb = v(qn$idx)[k]
      let tn = time[k-1] + dt*(vh - va)/(vb - va) - edge0 - n*per
      let above = floor(mean(segd gt 0)*length(segd) + 0.5)
      if now
        let k = i1 + length(segd) - above
      else
        let k = i1 + above
      end
      let va = dq[k-1]
      let vb = dq[k]
      let td = time[k-1] + dt*(0 - va)/(vb - va) - edge0 - n*per
      if now
        let qp_rise = qp_rise + tp
        let qn_fall = qn_fall + tn
        let n_rise = n_rise + 1
        let dr_sum = dr_sum + td
        let dr_n = dr_n + 1
      else
        let qp_fall = qp_fall + tp
        let qn_rise = qn_rise + tn
        let n_fall = n_fall + 1
        let df_sum = df_sum + td
        let df_n = df_n + 1
      end
    end
    let last = now
    let n = n + 1
  end
  let skew = abs(dr_sum/dr_n - df_sum/df_n)
  if skew > skew_rf
    let skew_rf = skew
  end
end
let tcq_qp_rise_ps = qp_rise/n_rise*1e12
let tcq_qp_fall_ps = qp_fall/n_fall*1e12
let tcq_qn_rise_ps = qn_rise/n_fall*1e12
let tcq_qn_fall_ps = qn_fall/n_rise*1e12
let skew_rf_ps = skew_rf*1e12
echo "tcq_qp_rise_ps = $&tcq_qp_rise_ps"
echo "tcq_qp_fall_ps = $&tcq_qp_fall_ps"
echo "tcq_qn_rise_ps = $&tcq_qn_rise_ps"
echo "tcq_qn_fall_ps = $&tcq_qn_fall_ps"
echo "skew_rf_ps = $&skew_rf_ps"
echo "errors = $&errors"

* ----------------------------------------------------------------------
* Tap arrival against the next retime edge
* ----------------------------------------------------------------------
let tap_slack = per
foreach idx 0 8 16
  let last = -1
  let n = 2
  while n < nbits - 1
    let i1 = floor((edge0 + n*per)/dt + 0.5)
    let seg = v(tap$idx)[i1,i1+nwin]
    let now = seg[nwin] gt vh
    if (last ge 0) & (now ne last)
      let above = floor(mean(seg gt vh)*length(seg) + 0.5)
      if now
        let k = i1 + length(seg) - above
      else
        let k = i1 + above
      end
      let va = v(tap$idx)[k-1]
      let vb = v(tap$idx)[k]
      let slack = edge0 + (n + 1)*per - time[k-1] - dt*(vh - va)/(vb - va)
      if slack < tap_slack
        let tap_slack = slack
      end
    end
    let last = now
    let n = n + 1
  end
end

* ----------------------------------------------------------------------
* Setup from the sweep flops
* ----------------------------------------------------------------------
* A sweep flop passes a cycle when both outputs toggled and stay
* complementary. Setup is the data lead of the last passing cycle.
* This figure reads 6 to 113 ps over the corners and is not trusted, so
* tap_slack_ps stands for the setup check until the sweep is mended.
let setup = 0
foreach half 0 1
  let lead_pass = per
  let failed = 0
  let last = -1
  let n = 3
  while (n < nbits) & (failed eq 0)
    let i1 = floor((edge0 + n*per)/dt + 0.5)
    let now = v(qp_su$half)[i1+nwin] gt vh
    let nowb = v(qn_su$half)[i1+nwin] gt vh
    let j1 = floor((edge0 + n*per - per/2)/dt + 0.5)
    let seg = v(sweep)[j1,j1+nper-1]
    if vecmax(seg) - vecmin(seg) > vh
      let above = floor(mean(seg gt vh)*length(seg) + 0.5)
      if seg[0] < vh
        let k = j1 + length(seg) - above
      else
        let k = j1 + above
      end
      let va = v(sweep)[k-1]
      let vb = v(sweep)[k]
      let lead = edge0 + n*per - time[k-1] - dt*(vh - va)/(vb - va)
      if (last ge 0) & ((now eq last) | (nowb eq now))
        let failed = 1
      else
        let lead_pass = lead
      end
    end
    let last = now
    let n = n + 1
  end
  if lead_pass > setup
    let setup = lead_pass
  end
end
let setup_ps = setup*1e12
let setup_margin_ps = (tap_slack - setup)*1e12
echo "setup_ps = $&setup_ps"
let tap_slack_ps = tap_slack*1e12
echo "tap_slack_ps = $&tap_slack_ps"
echo "setup_margin_ps = $&setup_margin_ps"

* ----------------------------------------------------------------------
* Input capacitance of one retime flop
* ----------------------------------------------------------------------
let i1 = floor((edge0 + 20*per - per/4)/dt)
let half = floor(nper/2)
let q_rise = mean(vprobe_c#branch[i1,i1+half])*(half + 1)*dt
let q_fall = mean(vprobe_c#branch[i1+half,i1+2*half])*(half + 1)*dt
let cin_clk_rt = (q_rise - q_fall)/2/vsup*1e15
let i1 = floor((tsw0_v - per/2)/dt)
let i_d = (v(sweep_src) - v(sweep))/200
let q_a = mean(i_d[i1,i1+nper])*(nper + 1)*dt
let q_b = mean(i_d[i1+nper,i1+2*nper])*(nper + 1)*dt
* both sweep flops hang on the probe
let cin_d_rt = abs(q_a - q_b)/4/vsup*1e15
echo "cin_clk_rt = $&cin_clk_rt"
echo "cin_d_rt = $&cin_d_rt"
.endc

.end
