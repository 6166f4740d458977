* ----------------------------------------------------------------------
* driver.spice   tapered differential inverter-chain driver
* ----------------------------------------------------------------------

.subckt driver ip in op on vdd vdd_drv vss

* ----------------------------------------------------------------------
* P chain
* ----------------------------------------------------------------------
xpn1   p1  ip   vss      vss      sky130_fd_pr__nfet_01v8  w=1    l=0.15  nf=1    ad=0.29   as=0.29   pd=2.58    ps=2.58    $ retime flop load
xpp1   p1  ip   vdd      vdd      sky130_fd_pr__pfet_01v8  w=2    l=0.15  nf=1    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ retime flop load
xpn2   p2  p1   vss      vss      sky130_fd_pr__nfet_01v8  w=9    l=0.15  nf=3    ad=1.74   as=1.74   pd=13.16   ps=13.16   $ fanout 9, sets the edge
xpp2   p2  p1   vdd      vdd      sky130_fd_pr__pfet_01v8  w=18   l=0.15  nf=6    ad=2.61   as=3.48   pd=19.74   ps=26.32   $ fanout 9, sets the edge
xpn3   p3  p2   vss      vss      sky130_fd_pr__nfet_01v8  w=52   l=0.15  nf=13   ad=8.12   as=8.12   pd=60.06   ps=60.06   $ fanout 3 into the final stage, sharp gate edge
xpp3   p3  p2   vdd      vdd      sky130_fd_pr__pfet_01v8  w=130  l=0.15  nf=26   ad=18.85  as=20.3   pd=137.54  ps=148.12  $ fanout 3 into the final stage, sharp gate edge
xpn4   op  p3   vss      vss      sky130_fd_pr__nfet_01v8  w=150  l=0.15  nf=30   ad=21.75  as=23.2   pd=158.7   ps=169.28  $ 8 ohm at ss hot
xpp4   op  p3   vdd_drv  vdd_drv  sky130_fd_pr__pfet_01v8  w=540  l=0.15  nf=108  ad=78.3   as=79.75  pd=571.32  ps=581.9   $ 8 ohm at ss hot

* ----------------------------------------------------------------------
* N chain
* ----------------------------------------------------------------------
xnn1   n1  in   vss      vss      sky130_fd_pr__nfet_01v8  w=1    l=0.15  nf=1    ad=0.29   as=0.29   pd=2.58    ps=2.58    $ retime flop load
xnp1   n1  in   vdd      vdd      sky130_fd_pr__pfet_01v8  w=2    l=0.15  nf=1    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ retime flop load
xnn2   n2  n1   vss      vss      sky130_fd_pr__nfet_01v8  w=9    l=0.15  nf=3    ad=1.74   as=1.74   pd=13.16   ps=13.16   $ fanout 9, sets the edge
xnp2   n2  n1   vdd      vdd      sky130_fd_pr__pfet_01v8  w=18   l=0.15  nf=6    ad=2.61   as=3.48   pd=19.74   ps=26.32   $ fanout 9, sets the edge
xnn3   n3  n2   vss      vss      sky130_fd_pr__nfet_01v8  w=52   l=0.15  nf=13   ad=8.12   as=8.12   pd=60.06   ps=60.06   $ fanout 3 into the final stage, sharp gate edge
xnp3   n3  n2   vdd      vdd      sky130_fd_pr__pfet_01v8  w=130  l=0.15  nf=26   ad=18.85  as=20.3   pd=137.54  ps=148.12  $ fanout 3 into the final stage, sharp gate edge
xnn4   on  n3   vss      vss      sky130_fd_pr__nfet_01v8  w=150  l=0.15  nf=30   ad=21.75  as=23.2   pd=158.7   ps=169.28  $ 8 ohm at ss hot
xnp4   on  n3   vdd_drv  vdd_drv  sky130_fd_pr__pfet_01v8  w=540  l=0.15  nf=108  ad=78.3   as=79.75  pd=571.32  ps=581.9   $ 8 ohm at ss hot

* ----------------------------------------------------------------------
* Cross-coupling
* ----------------------------------------------------------------------
* Each pair is a quarter of the stage that drives the node, so it pulls
* the two edges together without holding either chain against its input.
xc2pn  n2  p2   vss      vss      sky130_fd_pr__nfet_01v8  w=2.25 l=0.15  nf=1    ad=0.6525 as=0.6525 pd=5.08    ps=5.08    $ quarter of stage 2
xc2pp  n2  p2   vdd      vdd      sky130_fd_pr__pfet_01v8  w=4.5  l=0.15  nf=1    ad=1.305  as=1.305  pd=9.58    ps=9.58    $ quarter of stage 2
xc2nn  p2  n2   vss      vss      sky130_fd_pr__nfet_01v8  w=2.25 l=0.15  nf=1    ad=0.6525 as=0.6525 pd=5.08    ps=5.08    $ quarter of stage 2
xc2np  p2  n2   vdd      vdd      sky130_fd_pr__pfet_01v8  w=4.5  l=0.15  nf=1    ad=1.305  as=1.305  pd=9.58    ps=9.58    $ quarter of stage 2
xc3pn  n3  p3   vss      vss      sky130_fd_pr__nfet_01v8  w=13   l=0.15  nf=4    ad=1.885  as=2.8275 pd=14.16   ps=21.24   $ quarter of stage 3
xc3pp  n3  p3   vdd      vdd      sky130_fd_pr__pfet_01v8  w=32   l=0.15  nf=8    ad=4.64   as=5.8    pd=34.32   ps=42.9    $ quarter of stage 3
xc3nn  p3  n3   vss      vss      sky130_fd_pr__nfet_01v8  w=13   l=0.15  nf=4    ad=1.885  as=2.8275 pd=14.16   ps=21.24   $ quarter of stage 3
xc3np  p3  n3   vdd      vdd      sky130_fd_pr__pfet_01v8  w=32   l=0.15  nf=8    ad=4.64   as=5.8    pd=34.32   ps=42.9    $ quarter of stage 3

* ----------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------
cwp3  p3  vss  40f    $ wire load, estimated
cwn3  n3  vss  40f    $ wire load, estimated
cwop  op  vss  60f    $ wire load, estimated
cwon  on  vss  60f    $ wire load, estimated

.ends driver
