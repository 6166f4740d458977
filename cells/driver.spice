* ----------------------------------------------------------------------
* driver.spice   tapered differential inverter-chain driver
* ----------------------------------------------------------------------

.subckt driver ip in op on vdd vdd_drv vss

* ----------------------------------------------------------------------
* P chain
* ----------------------------------------------------------------------
xpn1   p1  ip   vss      vss      sky130_fd_pr__nfet_01v8  w=2    l=0.15  nf=1    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ retime flop load, fanout 7 into stage 2
xpp1   p1  ip   vdd      vdd      sky130_fd_pr__pfet_01v8  w=4    l=0.15  nf=1    ad=1.16   as=1.16   pd=8.58    ps=8.58    $ retime flop load, fanout 7 into stage 2
xpn2   p2  p1   vss      vss      sky130_fd_pr__nfet_01v8  w=13.5  l=0.15  nf=3    ad=2.61    as=2.61    pd=19.16    ps=19.16      $ fanout 13 from the light input stage
xpp2   p2  p1   vdd      vdd      sky130_fd_pr__pfet_01v8  w=27    l=0.15  nf=6    ad=3.915   as=5.22    pd=28.74    ps=38.32      $ fanout 13 from the light input stage
xpn3   p3  p2   vss      vss      sky130_fd_pr__nfet_01v8  w=78    l=0.15  nf=13   ad=12.18   as=12.18   pd=88.06    ps=88.06      $ fanout 4 into the final stage, sharp gate edge
xpp3   p3  p2   vdd      vdd      sky130_fd_pr__pfet_01v8  w=195   l=0.15  nf=39   ad=29      as=29      pd=211.6    ps=211.6     $ fanout 4 into the final stage, sharp gate edge
xpn4   op  p3   vss      vss      sky130_fd_pr__nfet_01v8  w=225   l=0.15  nf=45   ad=33.35   as=33.35   pd=243.34   ps=243.34    $ 4 ohm at tt, PRBS back voltage and skew
xpp4   op  p3   vdd_drv  vdd_drv  sky130_fd_pr__pfet_01v8  w=810   l=0.15  nf=162  ad=117.4   as=118.9   pd=856.98   ps=867.56     $ 4 ohm at tt, PRBS back voltage and skew

* ----------------------------------------------------------------------
* N chain
* ----------------------------------------------------------------------
xnn1   n1  in   vss      vss      sky130_fd_pr__nfet_01v8  w=2    l=0.15  nf=1    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ retime flop load, fanout 7 into stage 2
xnp1   n1  in   vdd      vdd      sky130_fd_pr__pfet_01v8  w=4    l=0.15  nf=1    ad=1.16   as=1.16   pd=8.58    ps=8.58    $ retime flop load, fanout 7 into stage 2
xnn2   n2  n1   vss      vss      sky130_fd_pr__nfet_01v8  w=13.5  l=0.15  nf=3    ad=2.61    as=2.61    pd=19.16    ps=19.16      $ fanout 13 from the light input stage
xnp2   n2  n1   vdd      vdd      sky130_fd_pr__pfet_01v8  w=27    l=0.15  nf=6    ad=3.915   as=5.22    pd=28.74    ps=38.32      $ fanout 13 from the light input stage
xnn3   n3  n2   vss      vss      sky130_fd_pr__nfet_01v8  w=78    l=0.15  nf=13   ad=12.18   as=12.18   pd=88.06    ps=88.06      $ fanout 4 into the final stage, sharp gate edge
xnp3   n3  n2   vdd      vdd      sky130_fd_pr__pfet_01v8  w=195   l=0.15  nf=39   ad=29      as=29      pd=211.6    ps=211.6     $ fanout 4 into the final stage, sharp gate edge
xnn4   on  n3   vss      vss      sky130_fd_pr__nfet_01v8  w=225   l=0.15  nf=45   ad=33.35   as=33.35   pd=243.34   ps=243.34    $ 4 ohm at tt, PRBS back voltage and skew
xnp4   on  n3   vdd_drv  vdd_drv  sky130_fd_pr__pfet_01v8  w=810   l=0.15  nf=162  ad=117.4   as=118.9   pd=856.98   ps=867.56     $ 4 ohm at tt, PRBS back voltage and skew

* ----------------------------------------------------------------------
* Cross-coupling
* ----------------------------------------------------------------------
* Each pair is a quarter of the stage that drives the node, so it pulls
* the two edges together without holding either chain against its input.
xc2pn  n2  p2   vss      vss      sky130_fd_pr__nfet_01v8  w=3.4   l=0.15  nf=1    ad=0.986   as=0.986   pd=7.38     ps=7.38        $ quarter of stage 2
xc2pp  n2  p2   vdd      vdd      sky130_fd_pr__pfet_01v8  w=6.8   l=0.15  nf=1    ad=1.972   as=1.972   pd=14.18    ps=14.18       $ quarter of stage 2
xc2nn  p2  n2   vss      vss      sky130_fd_pr__nfet_01v8  w=3.4   l=0.15  nf=1    ad=0.986   as=0.986   pd=7.38     ps=7.38        $ quarter of stage 2
xc2np  p2  n2   vdd      vdd      sky130_fd_pr__pfet_01v8  w=6.8   l=0.15  nf=1    ad=1.972   as=1.972   pd=14.18    ps=14.18       $ quarter of stage 2
xc3pn  n3  p3   vss      vss      sky130_fd_pr__nfet_01v8  w=20    l=0.15  nf=5    ad=3.48    as=3.48    pd=25.74    ps=25.74      $ quarter of stage 3
xc3pp  n3  p3   vdd      vdd      sky130_fd_pr__pfet_01v8  w=48    l=0.15  nf=12   ad=6.96    as=8.12    pd=51.48    ps=60.06       $ quarter of stage 3
xc3nn  p3  n3   vss      vss      sky130_fd_pr__nfet_01v8  w=20    l=0.15  nf=5    ad=3.48    as=3.48    pd=25.74    ps=25.74      $ quarter of stage 3
xc3np  p3  n3   vdd      vdd      sky130_fd_pr__pfet_01v8  w=48    l=0.15  nf=12   ad=6.96    as=8.12    pd=51.48    ps=60.06       $ quarter of stage 3

.ends driver
