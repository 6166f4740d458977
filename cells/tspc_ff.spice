* ----------------------------------------------------------------------
* tspc_ff.spice   rising-edge TSPC flop with static output
* ----------------------------------------------------------------------

.subckt tspc_ff d clk q vdd vss

* ----------------------------------------------------------------------
* Input stage, transparent while clk is low
* ----------------------------------------------------------------------
Xpd     s1     d      vdd  vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.0  nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ light d load on the previous stage
Xpc1    x      clk    s1   vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.0  nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ series pair, x settles in T/4 at ss
Xnd     x      d      vss  vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5  nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ pulls x low only

* ----------------------------------------------------------------------
* Precharge stage, evaluates while clk is high
* ----------------------------------------------------------------------
Xpc2    y      clk    vdd  vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.0  nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ precharges y in the low phase
Xnx     y      x      s2   vss sky130_fd_pr__nfet_01v8 l=0.15 w=3.0  nf=1 ad=0.87  as=0.87  pd=6.58 ps=6.58  $ y falls before z can dip far
Xnc2    s2     clk    vss  vss sky130_fd_pr__nfet_01v8 l=0.15 w=3.0  nf=1 ad=0.87  as=0.87  pd=6.58 ps=6.58  $ stacked with xnx

* ----------------------------------------------------------------------
* Output latch stage, transparent while clk is high
* ----------------------------------------------------------------------
Xpy     z      y      vdd  vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2.5  nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ z rise, on the slow q fall path
Xnc3    z      clk    s3   vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.8  nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18  $ weaker than the y stack, small z dip
Xny     s3     y      vss  vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.8  nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18  $ stacked with xnc3

* ----------------------------------------------------------------------
* Output buffer
* ----------------------------------------------------------------------
Xpq     q      z      vdd  vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4.0  nf=1 ad=1.16  as=1.16  pd=8.58 ps=8.58  $ 25 fF of next stage, tap wire and tap load
Xnq     q      z      vss  vss sky130_fd_pr__nfet_01v8 l=0.15 w=2.5  nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ ends the three-stage q fall path

.ends tspc_ff
