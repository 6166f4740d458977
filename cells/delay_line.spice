* ----------------------------------------------------------------------
* delay_line.spice   16-stage TSPC delay line with clock spine
* ----------------------------------------------------------------------

.subckt delay_line din clk tap0 tap8 tap16 vdd vss

* ----------------------------------------------------------------------
* Clock spine, 12 um of 0.6 um met2 a stage, fed at the D17 end
* ----------------------------------------------------------------------
* The spine runs against the data, so every stage is clocked no later than
* the stage that feeds it and hold cannot race.
Rspine17  clk    ck16   2.5   $ wire load, estimated
Rspine16  ck16   ck15   2.5   $ wire load, estimated
Rspine15  ck15   ck14   2.5   $ wire load, estimated
Rspine14  ck14   ck13   2.5   $ wire load, estimated
Rspine13  ck13   ck12   2.5   $ wire load, estimated
Rspine12  ck12   ck11   2.5   $ wire load, estimated
Rspine11  ck11   ck10   2.5   $ wire load, estimated
Rspine10  ck10   ck9    2.5   $ wire load, estimated
Rspine9   ck9    ck8    2.5   $ wire load, estimated
Rspine8   ck8    ck7    2.5   $ wire load, estimated
Rspine7   ck7    ck6    2.5   $ wire load, estimated
Rspine6   ck6    ck5    2.5   $ wire load, estimated
Rspine5   ck5    ck4    2.5   $ wire load, estimated
Rspine4   ck4    ck3    2.5   $ wire load, estimated
Rspine3   ck3    ck2    2.5   $ wire load, estimated
Rspine2   ck2    ck1    2.5   $ wire load, estimated
Rspine1   ck1    ck0    2.5   $ wire load, estimated
Cspine17  clk    vss   3f    $ wire load, estimated
Cspine16  ck16   vss   3f    $ wire load, estimated
Cspine15  ck15   vss   3f    $ wire load, estimated
Cspine14  ck14   vss   3f    $ wire load, estimated
Cspine13  ck13   vss   3f    $ wire load, estimated
Cspine12  ck12   vss   3f    $ wire load, estimated
Cspine11  ck11   vss   3f    $ wire load, estimated
Cspine10  ck10   vss   3f    $ wire load, estimated
Cspine9   ck9    vss   3f    $ wire load, estimated
Cspine8   ck8    vss   3f    $ wire load, estimated
Cspine7   ck7    vss   3f    $ wire load, estimated
Cspine6   ck6    vss   3f    $ wire load, estimated
Cspine5   ck5    vss   3f    $ wire load, estimated
Cspine4   ck4    vss   3f    $ wire load, estimated
Cspine3   ck3    vss   3f    $ wire load, estimated
Cspine2   ck2    vss   3f    $ wire load, estimated
Cspine1   ck1    vss   3f    $ wire load, estimated
Cspine0   ck0    vss   3f    $ wire load, estimated

* ----------------------------------------------------------------------
* Stages
* ----------------------------------------------------------------------
Xd0   din    ck0    tap0   vdd vss tspc_ff
Xd1   tap0   ck1    q1     vdd vss tspc_ff
Xd2   q1     ck2    q2     vdd vss tspc_ff
Xd3   q2     ck3    q3     vdd vss tspc_ff
Xd4   q3     ck4    q4     vdd vss tspc_ff
Xd5   q4     ck5    q5     vdd vss tspc_ff
Xd6   q5     ck6    q6     vdd vss tspc_ff
Xd7   q6     ck7    q7     vdd vss tspc_ff
Xd8   q7     ck8    tap8   vdd vss tspc_ff
Xd9   tap8   ck9    q9     vdd vss tspc_ff
Xd10  q9     ck10   q10    vdd vss tspc_ff
Xd11  q10    ck11   q11    vdd vss tspc_ff
Xd12  q11    ck12   q12    vdd vss tspc_ff
Xd13  q12    ck13   q13    vdd vss tspc_ff
Xd14  q13    ck14   q14    vdd vss tspc_ff
Xd15  q14    ck15   q15    vdd vss tspc_ff
Xd16  q15    ck16   tap16  vdd vss tspc_ff
Xd17  tap16  clk    q17    vdd vss tspc_ff

* ----------------------------------------------------------------------
* Tap wires, 50 um to the retime flop
* ----------------------------------------------------------------------
Ctap0   tap0   vss 10f  $ wire load, estimated
Ctap1   q1     vss 21f  $ tap wire and the drawn flop's d wire
Ctap2   q2     vss 21f  $ tap wire and the drawn flop's d wire
Ctap3   q3     vss 21f  $ tap wire and the drawn flop's d wire
Ctap4   q4     vss 21f  $ tap wire and the drawn flop's d wire
Ctap5   q5     vss 21f  $ tap wire and the drawn flop's d wire
Ctap6   q6     vss 21f  $ tap wire and the drawn flop's d wire
Ctap7   q7     vss 21f  $ tap wire and the drawn flop's d wire
Ctap8   tap8   vss 10f  $ wire load, estimated
Ctap9   q9     vss 21f  $ tap wire and the drawn flop's d wire
Ctap10  q10    vss 21f  $ tap wire and the drawn flop's d wire
Ctap11  q11    vss 21f  $ tap wire and the drawn flop's d wire
Ctap12  q12    vss 21f  $ tap wire and the drawn flop's d wire
Ctap13  q13    vss 21f  $ tap wire and the drawn flop's d wire
Ctap14  q14    vss 21f  $ tap wire and the drawn flop's d wire
Ctap15  q15    vss 21f  $ tap wire and the drawn flop's d wire
Ctap16  tap16  vss 10f  $ wire load, estimated
Ctap17  q17    vss 10f  $ wire load, estimated

* ----------------------------------------------------------------------
* Dummy tap loads
* ----------------------------------------------------------------------
* Each dummy copies the retime_ff input (data inverter, sign select and the
* first stage of both halves) with sign low and clk high, the state the
* retime flop is in when a tap switches. Keep it in step with retime_ff.
Xdip1      db1      q1       vdd      vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1.2  nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ as xip
Xdin1      db1      q1       vss      vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.6  nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ as xin
Xdtpa_n1   dp1      vdd      q1       vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.6  nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ as xtpa_n
Xdtpa_p1   dp1      vss      q1       vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=0.9  nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38  $ as xtpa_p
Xdtpb_n1   dp1      vss      db1      vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.6  nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ as xtpb_n
Xdtpb_p1   dp1      vdd      db1      vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=0.9  nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38  $ as xtpb_p
Xdtna_n1   dn1      vdd      db1      vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.6  nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ as xtna_n
Xdtna_p1   dn1      vss      db1      vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=0.9  nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38  $ as xtna_p
Xdtnb_n1   dn1      vss      q1       vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.6  nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ as xtnb_n
Xdtnb_p1   dn1      vdd      q1       vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=0.9  nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38  $ as xtnb_p
Xdpd_p1    dsp1     dp1      vdd      vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1.0  nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ as xpd_p
Xdpc_p1    dxp1     vdd      dsp1     vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1.0  nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ as xpc1_p
Xdnd_p1    dxp1     dp1      vss      vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.5  nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as xnd_p
Xdpd_n1    dsn1     dn1      vdd      vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1.0  nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ as xpd_n
Xdpc_n1    dxn1     vdd      dsn1     vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1.0  nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ as xpc1_n
Xdnd_n1    dxn1     dn1      vss      vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.5  nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as xnd_n

Xdip2      db2      q2       vdd      vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1.2  nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ as xip
Xdin2      db2      q2       vss      vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.6  nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ as xin
Xdtpa_n2   dp2      vdd      q2       vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.6  nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ as xtpa_n
Xdtpa_p2   dp2      vss      q2       vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=0.9  nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38  $ as xtpa_p
Xdtpb_n2   dp2      vss      db2      vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.6  nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ as xtpb_n
Xdtpb_p2   dp2      vdd      db2      vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=0.9  nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38  $ as xtpb_p
Xdtna_n2   dn2      vdd      db2      vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.6  nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ as xtna_n
Xdtna_p2   dn2      vss      db2      vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=0.9  nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38  $ as xtna_p
Xdtnb_n2   dn2      vss      q2       vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.6  nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ as xtnb_n
Xdtnb_p2   dn2      vdd      q2       vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=0.9  nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38  $ as xtnb_p
Xdpd_p2    dsp2     dp2      vdd      vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1.0  nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ as xpd_p
Xdpc_p2    dxp2     vdd      dsp2     vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1.0  nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ as xpc1_p
Xdnd_p2    dxp2     dp2      vss      vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.5  nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as xnd_p
Xdpd_n2    dsn2     dn2      vdd      vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1.0  nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ as xpd_n
Xdpc_n2    dxn2     vdd      dsn2     vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1.0  nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ as xpc1_n
Xdnd_n2    dxn2     dn2      vss      vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.5  nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as xnd_n

Xdip3      db3      q3       vdd      vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1.2  nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ as xip
Xdin3      db3      q3       vss      vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.6  nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ as xin
Xdtpa_n3   dp3      vdd      q3       vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.6  nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ as xtpa_n
Xdtpa_p3   dp3      vss      q3       vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=0.9  nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38  $ as xtpa_p
Xdtpb_n3   dp3      vss      db3      vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.6  nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ as xtpb_n
Xdtpb_p3   dp3      vdd      db3      vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=0.9  nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38  $ as xtpb_p
Xdtna_n3   dn3      vdd      db3      vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.6  nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ as xtna_n
Xdtna_p3   dn3      vss      db3      vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=0.9  nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38  $ as xtna_p
Xdtnb_n3   dn3      vss      q3       vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.6  nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ as xtnb_n
Xdtnb_p3   dn3      vdd      q3       vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=0.9  nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38  $ as xtnb_p
Xdpd_p3    dsp3     dp3      vdd      vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1.0  nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ as xpd_p
Xdpc_p3    dxp3     vdd      dsp3     vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1.0  nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ as xpc1_p
Xdnd_p3    dxp3     dp3      vss      vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.5  nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as xnd_p
Xdpd_n3    dsn3     dn3      vdd      vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1.0  nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ as xpd_n
Xdpc_n3    dxn3     vdd      dsn3     vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1.0  nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ as xpc1_n
Xdnd_n3    dxn3     dn3      vss      vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.5  nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as xnd_n

Xdip4      db4      q4       vdd      vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1.2  nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ as xip
Xdin4      db4      q4       vss      vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.6  nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ as xin
Xdtpa_n4   dp4      vdd      q4       vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.6  nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ as xtpa_n
Xdtpa_p4   dp4      vss      q4       vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=0.9  nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38  $ as xtpa_p
Xdtpb_n4   dp4      vss      db4      vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.6  nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ as xtpb_n
Xdtpb_p4   dp4      vdd      db4      vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=0.9  nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38  $ as xtpb_p
Xdtna_n4   dn4      vdd      db4      vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.6  nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ as xtna_n
Xdtna_p4   dn4      vss      db4      vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=0.9  nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38  $ as xtna_p
Xdtnb_n4   dn4      vss      q4       vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.6  nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ as xtnb_n
Xdtnb_p4   dn4      vdd      q4       vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=0.9  nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38  $ as xtnb_p
Xdpd_p4    dsp4     dp4      vdd      vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1.0  nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ as xpd_p
Xdpc_p4    dxp4     vdd      dsp4     vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1.0  nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ as xpc1_p
Xdnd_p4    dxp4     dp4      vss      vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.5  nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as xnd_p
Xdpd_n4    dsn4     dn4      vdd      vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1.0  nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ as xpd_n
Xdpc_n4    dxn4     vdd      dsn4     vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1.0  nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ as xpc1_n
Xdnd_n4    dxn4     dn4      vss      vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.5  nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as xnd_n

Xdip5      db5      q5       vdd      vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1.2  nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ as xip
Xdin5      db5      q5       vss      vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.6  nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ as xin
Xdtpa_n5   dp5      vdd      q5       vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.6  nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ as xtpa_n
Xdtpa_p5   dp5      vss      q5       vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=0.9  nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38  $ as xtpa_p
Xdtpb_n5   dp5      vss      db5      vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.6  nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ as xtpb_n
Xdtpb_p5   dp5      vdd      db5      vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=0.9  nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38  $ as xtpb_p
Xdtna_n5   dn5      vdd      db5      vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.6  nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ as xtna_n
Xdtna_p5   dn5      vss      db5      vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=0.9  nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38  $ as xtna_p
Xdtnb_n5   dn5      vss      q5       vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.6  nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ as xtnb_n
Xdtnb_p5   dn5      vdd      q5       vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=0.9  nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38  $ as xtnb_p
Xdpd_p5    dsp5     dp5      vdd      vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1.0  nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ as xpd_p
Xdpc_p5    dxp5     vdd      dsp5     vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1.0  nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ as xpc1_p
Xdnd_p5    dxp5     dp5      vss      vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.5  nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as xnd_p
Xdpd_n5    dsn5     dn5      vdd      vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1.0  nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ as xpd_n
Xdpc_n5    dxn5     vdd      dsn5     vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1.0  nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ as xpc1_n
Xdnd_n5    dxn5     dn5      vss      vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.5  nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as xnd_n

Xdip6      db6      q6       vdd      vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1.2  nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ as xip
Xdin6      db6      q6       vss      vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.6  nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ as xin
Xdtpa_n6   dp6      vdd      q6       vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.6  nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ as xtpa_n
Xdtpa_p6   dp6      vss      q6       vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=0.9  nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38  $ as xtpa_p
Xdtpb_n6   dp6      vss      db6      vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.6  nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ as xtpb_n
Xdtpb_p6   dp6      vdd      db6      vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=0.9  nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38  $ as xtpb_p
Xdtna_n6   dn6      vdd      db6      vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.6  nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ as xtna_n
Xdtna_p6   dn6      vss      db6      vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=0.9  nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38  $ as xtna_p
Xdtnb_n6   dn6      vss      q6       vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.6  nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ as xtnb_n
Xdtnb_p6   dn6      vdd      q6       vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=0.9  nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38  $ as xtnb_p
Xdpd_p6    dsp6     dp6      vdd      vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1.0  nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ as xpd_p
Xdpc_p6    dxp6     vdd      dsp6     vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1.0  nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ as xpc1_p
Xdnd_p6    dxp6     dp6      vss      vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.5  nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as xnd_p
Xdpd_n6    dsn6     dn6      vdd      vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1.0  nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ as xpd_n
Xdpc_n6    dxn6     vdd      dsn6     vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1.0  nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ as xpc1_n
Xdnd_n6    dxn6     dn6      vss      vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.5  nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as xnd_n

Xdip7      db7      q7       vdd      vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1.2  nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ as xip
Xdin7      db7      q7       vss      vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.6  nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ as xin
Xdtpa_n7   dp7      vdd      q7       vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.6  nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ as xtpa_n
Xdtpa_p7   dp7      vss      q7       vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=0.9  nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38  $ as xtpa_p
Xdtpb_n7   dp7      vss      db7      vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.6  nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ as xtpb_n
Xdtpb_p7   dp7      vdd      db7      vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=0.9  nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38  $ as xtpb_p
Xdtna_n7   dn7      vdd      db7      vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.6  nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ as xtna_n
Xdtna_p7   dn7      vss      db7      vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=0.9  nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38  $ as xtna_p
Xdtnb_n7   dn7      vss      q7       vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.6  nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ as xtnb_n
Xdtnb_p7   dn7      vdd      q7       vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=0.9  nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38  $ as xtnb_p
Xdpd_p7    dsp7     dp7      vdd      vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1.0  nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ as xpd_p
Xdpc_p7    dxp7     vdd      dsp7     vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1.0  nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ as xpc1_p
Xdnd_p7    dxp7     dp7      vss      vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.5  nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as xnd_p
Xdpd_n7    dsn7     dn7      vdd      vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1.0  nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ as xpd_n
Xdpc_n7    dxn7     vdd      dsn7     vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1.0  nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ as xpc1_n
Xdnd_n7    dxn7     dn7      vss      vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.5  nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as xnd_n

Xdip9      db9      q9       vdd      vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1.2  nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ as xip
Xdin9      db9      q9       vss      vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.6  nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ as xin
Xdtpa_n9   dp9      vdd      q9       vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.6  nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ as xtpa_n
Xdtpa_p9   dp9      vss      q9       vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=0.9  nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38  $ as xtpa_p
Xdtpb_n9   dp9      vss      db9      vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.6  nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ as xtpb_n
Xdtpb_p9   dp9      vdd      db9      vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=0.9  nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38  $ as xtpb_p
Xdtna_n9   dn9      vdd      db9      vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.6  nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ as xtna_n
Xdtna_p9   dn9      vss      db9      vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=0.9  nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38  $ as xtna_p
Xdtnb_n9   dn9      vss      q9       vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.6  nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ as xtnb_n
Xdtnb_p9   dn9      vdd      q9       vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=0.9  nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38  $ as xtnb_p
Xdpd_p9    dsp9     dp9      vdd      vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1.0  nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ as xpd_p
Xdpc_p9    dxp9     vdd      dsp9     vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1.0  nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ as xpc1_p
Xdnd_p9    dxp9     dp9      vss      vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.5  nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as xnd_p
Xdpd_n9    dsn9     dn9      vdd      vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1.0  nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ as xpd_n
Xdpc_n9    dxn9     vdd      dsn9     vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1.0  nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ as xpc1_n
Xdnd_n9    dxn9     dn9      vss      vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.5  nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as xnd_n

Xdip10     db10     q10      vdd      vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1.2  nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ as xip
Xdin10     db10     q10      vss      vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.6  nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ as xin
Xdtpa_n10  dp10     vdd      q10      vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.6  nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ as xtpa_n
Xdtpa_p10  dp10     vss      q10      vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=0.9  nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38  $ as xtpa_p
Xdtpb_n10  dp10     vss      db10     vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.6  nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ as xtpb_n
Xdtpb_p10  dp10     vdd      db10     vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=0.9  nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38  $ as xtpb_p
Xdtna_n10  dn10     vdd      db10     vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.6  nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ as xtna_n
Xdtna_p10  dn10     vss      db10     vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=0.9  nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38  $ as xtna_p
Xdtnb_n10  dn10     vss      q10      vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.6  nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ as xtnb_n
Xdtnb_p10  dn10     vdd      q10      vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=0.9  nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38  $ as xtnb_p
Xdpd_p10   dsp10    dp10     vdd      vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1.0  nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ as xpd_p
Xdpc_p10   dxp10    vdd      dsp10    vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1.0  nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ as xpc1_p
Xdnd_p10   dxp10    dp10     vss      vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.5  nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as xnd_p
Xdpd_n10   dsn10    dn10     vdd      vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1.0  nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ as xpd_n
Xdpc_n10   dxn10    vdd      dsn10    vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1.0  nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ as xpc1_n
Xdnd_n10   dxn10    dn10     vss      vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.5  nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as xnd_n

Xdip11     db11     q11      vdd      vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1.2  nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ as xip
Xdin11     db11     q11      vss      vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.6  nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ as xin
Xdtpa_n11  dp11     vdd      q11      vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.6  nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ as xtpa_n
Xdtpa_p11  dp11     vss      q11      vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=0.9  nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38  $ as xtpa_p
Xdtpb_n11  dp11     vss      db11     vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.6  nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ as xtpb_n
Xdtpb_p11  dp11     vdd      db11     vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=0.9  nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38  $ as xtpb_p
Xdtna_n11  dn11     vdd      db11     vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.6  nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ as xtna_n
Xdtna_p11  dn11     vss      db11     vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=0.9  nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38  $ as xtna_p
Xdtnb_n11  dn11     vss      q11      vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.6  nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ as xtnb_n
Xdtnb_p11  dn11     vdd      q11      vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=0.9  nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38  $ as xtnb_p
Xdpd_p11   dsp11    dp11     vdd      vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1.0  nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ as xpd_p
Xdpc_p11   dxp11    vdd      dsp11    vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1.0  nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ as xpc1_p
Xdnd_p11   dxp11    dp11     vss      vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.5  nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as xnd_p
Xdpd_n11   dsn11    dn11     vdd      vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1.0  nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ as xpd_n
Xdpc_n11   dxn11    vdd      dsn11    vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1.0  nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ as xpc1_n
Xdnd_n11   dxn11    dn11     vss      vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.5  nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as xnd_n

Xdip12     db12     q12      vdd      vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1.2  nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ as xip
Xdin12     db12     q12      vss      vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.6  nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ as xin
Xdtpa_n12  dp12     vdd      q12      vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.6  nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ as xtpa_n
Xdtpa_p12  dp12     vss      q12      vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=0.9  nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38  $ as xtpa_p
Xdtpb_n12  dp12     vss      db12     vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.6  nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ as xtpb_n
Xdtpb_p12  dp12     vdd      db12     vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=0.9  nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38  $ as xtpb_p
Xdtna_n12  dn12     vdd      db12     vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.6  nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ as xtna_n
Xdtna_p12  dn12     vss      db12     vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=0.9  nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38  $ as xtna_p
Xdtnb_n12  dn12     vss      q12      vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.6  nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ as xtnb_n
Xdtnb_p12  dn12     vdd      q12      vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=0.9  nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38  $ as xtnb_p
Xdpd_p12   dsp12    dp12     vdd      vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1.0  nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ as xpd_p
Xdpc_p12   dxp12    vdd      dsp12    vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1.0  nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ as xpc1_p
Xdnd_p12   dxp12    dp12     vss      vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.5  nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as xnd_p
Xdpd_n12   dsn12    dn12     vdd      vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1.0  nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ as xpd_n
Xdpc_n12   dxn12    vdd      dsn12    vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1.0  nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ as xpc1_n
Xdnd_n12   dxn12    dn12     vss      vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.5  nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as xnd_n

Xdip13     db13     q13      vdd      vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1.2  nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ as xip
Xdin13     db13     q13      vss      vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.6  nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ as xin
Xdtpa_n13  dp13     vdd      q13      vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.6  nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ as xtpa_n
Xdtpa_p13  dp13     vss      q13      vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=0.9  nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38  $ as xtpa_p
Xdtpb_n13  dp13     vss      db13     vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.6  nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ as xtpb_n
Xdtpb_p13  dp13     vdd      db13     vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=0.9  nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38  $ as xtpb_p
Xdtna_n13  dn13     vdd      db13     vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.6  nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ as xtna_n
Xdtna_p13  dn13     vss      db13     vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=0.9  nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38  $ as xtna_p
Xdtnb_n13  dn13     vss      q13      vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.6  nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ as xtnb_n
Xdtnb_p13  dn13     vdd      q13      vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=0.9  nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38  $ as xtnb_p
Xdpd_p13   dsp13    dp13     vdd      vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1.0  nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ as xpd_p
Xdpc_p13   dxp13    vdd      dsp13    vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1.0  nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ as xpc1_p
Xdnd_p13   dxp13    dp13     vss      vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.5  nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as xnd_p
Xdpd_n13   dsn13    dn13     vdd      vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1.0  nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ as xpd_n
Xdpc_n13   dxn13    vdd      dsn13    vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1.0  nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ as xpc1_n
Xdnd_n13   dxn13    dn13     vss      vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.5  nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as xnd_n

Xdip14     db14     q14      vdd      vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1.2  nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ as xip
Xdin14     db14     q14      vss      vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.6  nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ as xin
Xdtpa_n14  dp14     vdd      q14      vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.6  nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ as xtpa_n
Xdtpa_p14  dp14     vss      q14      vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=0.9  nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38  $ as xtpa_p
Xdtpb_n14  dp14     vss      db14     vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.6  nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ as xtpb_n
Xdtpb_p14  dp14     vdd      db14     vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=0.9  nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38  $ as xtpb_p
Xdtna_n14  dn14     vdd      db14     vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.6  nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ as xtna_n
Xdtna_p14  dn14     vss      db14     vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=0.9  nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38  $ as xtna_p
Xdtnb_n14  dn14     vss      q14      vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.6  nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ as xtnb_n
Xdtnb_p14  dn14     vdd      q14      vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=0.9  nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38  $ as xtnb_p
Xdpd_p14   dsp14    dp14     vdd      vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1.0  nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ as xpd_p
Xdpc_p14   dxp14    vdd      dsp14    vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1.0  nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ as xpc1_p
Xdnd_p14   dxp14    dp14     vss      vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.5  nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as xnd_p
Xdpd_n14   dsn14    dn14     vdd      vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1.0  nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ as xpd_n
Xdpc_n14   dxn14    vdd      dsn14    vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1.0  nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ as xpc1_n
Xdnd_n14   dxn14    dn14     vss      vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.5  nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as xnd_n

Xdip15     db15     q15      vdd      vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1.2  nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ as xip
Xdin15     db15     q15      vss      vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.6  nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ as xin
Xdtpa_n15  dp15     vdd      q15      vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.6  nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ as xtpa_n
Xdtpa_p15  dp15     vss      q15      vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=0.9  nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38  $ as xtpa_p
Xdtpb_n15  dp15     vss      db15     vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.6  nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ as xtpb_n
Xdtpb_p15  dp15     vdd      db15     vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=0.9  nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38  $ as xtpb_p
Xdtna_n15  dn15     vdd      db15     vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.6  nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ as xtna_n
Xdtna_p15  dn15     vss      db15     vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=0.9  nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38  $ as xtna_p
Xdtnb_n15  dn15     vss      q15      vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.6  nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ as xtnb_n
Xdtnb_p15  dn15     vdd      q15      vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=0.9  nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38  $ as xtnb_p
Xdpd_p15   dsp15    dp15     vdd      vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1.0  nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ as xpd_p
Xdpc_p15   dxp15    vdd      dsp15    vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1.0  nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ as xpc1_p
Xdnd_p15   dxp15    dp15     vss      vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.5  nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as xnd_p
Xdpd_n15   dsn15    dn15     vdd      vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1.0  nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ as xpd_n
Xdpc_n15   dxn15    vdd      dsn15    vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1.0  nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ as xpc1_n
Xdnd_n15   dxn15    dn15     vss      vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.5  nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as xnd_n

Xdip17     db17     q17      vdd      vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1.2  nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ as xip
Xdin17     db17     q17      vss      vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.6  nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ as xin
Xdtpa_n17  dp17     vdd      q17      vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.6  nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ as xtpa_n
Xdtpa_p17  dp17     vss      q17      vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=0.9  nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38  $ as xtpa_p
Xdtpb_n17  dp17     vss      db17     vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.6  nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ as xtpb_n
Xdtpb_p17  dp17     vdd      db17     vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=0.9  nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38  $ as xtpb_p
Xdtna_n17  dn17     vdd      db17     vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.6  nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ as xtna_n
Xdtna_p17  dn17     vss      db17     vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=0.9  nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38  $ as xtna_p
Xdtnb_n17  dn17     vss      q17      vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.6  nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ as xtnb_n
Xdtnb_p17  dn17     vdd      q17      vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=0.9  nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38  $ as xtnb_p
Xdpd_p17   dsp17    dp17     vdd      vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1.0  nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ as xpd_p
Xdpc_p17   dxp17    vdd      dsp17    vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1.0  nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ as xpc1_p
Xdnd_p17   dxp17    dp17     vss      vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.5  nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as xnd_p
Xdpd_n17   dsn17    dn17     vdd      vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1.0  nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ as xpd_n
Xdpc_n17   dxn17    vdd      dsn17    vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1.0  nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ as xpc1_n
Xdnd_n17   dxn17    dn17     vss      vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.5  nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as xnd_n

* dp and dn wires of the drawn retime flop, from its extraction
Cdwp1   dp1    vss 5.4f
Cdwn1   dn1    vss 5.4f
Cdwp2   dp2    vss 5.4f
Cdwn2   dn2    vss 5.4f
Cdwp3   dp3    vss 5.4f
Cdwn3   dn3    vss 5.4f
Cdwp4   dp4    vss 5.4f
Cdwn4   dn4    vss 5.4f
Cdwp5   dp5    vss 5.4f
Cdwn5   dn5    vss 5.4f
Cdwp6   dp6    vss 5.4f
Cdwn6   dn6    vss 5.4f
Cdwp7   dp7    vss 5.4f
Cdwn7   dn7    vss 5.4f
Cdwp9   dp9    vss 5.4f
Cdwn9   dn9    vss 5.4f
Cdwp10  dp10   vss 5.4f
Cdwn10  dn10   vss 5.4f
Cdwp11  dp11   vss 5.4f
Cdwn11  dn11   vss 5.4f
Cdwp12  dp12   vss 5.4f
Cdwn12  dn12   vss 5.4f
Cdwp13  dp13   vss 5.4f
Cdwn13  dn13   vss 5.4f
Cdwp14  dp14   vss 5.4f
Cdwn14  dn14   vss 5.4f
Cdwp15  dp15   vss 5.4f
Cdwn15  dn15   vss 5.4f

.ends delay_line
