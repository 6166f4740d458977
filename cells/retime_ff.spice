* ----------------------------------------------------------------------
* retime_ff.spice   differential TSPC retime flop with sign select
* ----------------------------------------------------------------------

.subckt retime_ff d sign clk qp qn vdd vss

* ----------------------------------------------------------------------
* Sign and data complements
* ----------------------------------------------------------------------
Xsp     sign_b sign   vdd  vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ static, near minimum
Xsn     sign_b sign   vss  vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ static, near minimum
Xip     d_b    d      vdd  vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.2  nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ tap load kept light, d_b inside the 80 ps select
Xin     d_b    d      vss  vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.6  nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ balanced against xip

* ----------------------------------------------------------------------
* Sign select, low sign passes d to the p half
* ----------------------------------------------------------------------
Xtpa_n  dp     sign_b d    vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.6  nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ drives two stage-1 gates, about 3 fF
Xtpa_p  dp     sign   d    vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.9  nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38  $ pairs xtpa_n
Xtpb_n  dp     sign   d_b  vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.6  nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ mirror of xtpa_n
Xtpb_p  dp     sign_b d_b  vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.9  nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38  $ mirror of xtpa_p
Xtna_n  dn     sign_b d_b  vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.6  nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ mirror of xtpa_n
Xtna_p  dn     sign   d_b  vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.9  nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38  $ mirror of xtpa_p
Xtnb_n  dn     sign   d    vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.6  nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ mirror of xtpa_n
Xtnb_p  dn     sign_b d    vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.9  nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38  $ mirror of xtpa_p

* ----------------------------------------------------------------------
* P half
* ----------------------------------------------------------------------
Xpd_p   s1_p   dp     vdd  vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.0  nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ matches the line flop input
Xpc1_p  x_p    clk    s1_p vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.0  nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ series pair, x settles in T/4 at ss
Xnd_p   x_p    dp     vss  vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5  nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ pulls x low only
Xpc2_p  y_p    clk    vdd  vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.2  nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ precharges y in the low phase
Xnx_p   y_p    x_p    s2_p vss sky130_fd_pr__nfet_01v8 l=0.15 w=2.0  nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58  $ launch edge, sized for mismatch
Xnc2_p  s2_p   clk    vss  vss sky130_fd_pr__nfet_01v8 l=0.15 w=2.0  nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58  $ stacked with xnx_p
Xpy_p   z_p    y_p    vdd  vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2.0  nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58  $ launch edge, sized for mismatch
Xnc3_p  z_p    clk    s3_p vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.2  nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ weaker than the y stack, small z dip
Xny_p   s3_p   y_p    vss  vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.2  nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ stacked with xnc3_p
Xpq_p   qp     z_p    vdd  vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3.0  nf=1 ad=0.87  as=0.87  pd=6.58 ps=6.58  $ 11 fF driver input, sized for mismatch
Xnq_p   qp     z_p    vss  vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5  nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ balanced against xpq_p

* ----------------------------------------------------------------------
* N half, mirror of the p half
* ----------------------------------------------------------------------
Xpd_n   s1_n   dn     vdd  vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.0  nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ mirror of xpd_p
Xpc1_n  x_n    clk    s1_n vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.0  nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ mirror of xpc1_p
Xnd_n   x_n    dn     vss  vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5  nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ mirror of xnd_p
Xpc2_n  y_n    clk    vdd  vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.2  nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ mirror of xpc2_p
Xnx_n   y_n    x_n    s2_n vss sky130_fd_pr__nfet_01v8 l=0.15 w=2.0  nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58  $ mirror of xnx_p
Xnc2_n  s2_n   clk    vss  vss sky130_fd_pr__nfet_01v8 l=0.15 w=2.0  nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58  $ mirror of xnc2_p
Xpy_n   z_n    y_n    vdd  vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2.0  nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58  $ mirror of xpy_p
Xnc3_n  z_n    clk    s3_n vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.2  nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ mirror of xnc3_p
Xny_n   s3_n   y_n    vss  vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.2  nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ mirror of xny_p
Xpq_n   qn     z_n    vdd  vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3.0  nf=1 ad=0.87  as=0.87  pd=6.58 ps=6.58  $ mirror of xpq_p
Xnq_n   qn     z_n    vss  vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5  nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ mirror of xnq_p

.ends retime_ff
