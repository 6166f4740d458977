* ----------------------------------------------------------------------
* driver.spice   tapered differential inverter-chain driver
* ----------------------------------------------------------------------

.subckt driver ip in op on vdd vdd_drv vss

* ----------------------------------------------------------------------
* P chain
* ----------------------------------------------------------------------
xpn1   p1  ip   vss      vss      sky130_fd_pr__nfet_01v8  w=6      l=0.15  nf=2    ad=0.87     as=1.74     pd=6.58      ps=13.16     $ retime flop load, fanout 4, fanout 7.5 into stage 2
xpp1   p1  ip   vdd      vdd      sky130_fd_pr__pfet_01v8  w=12     l=0.15  nf=2    ad=1.74     as=3.48     pd=12.58     ps=25.16     $ retime flop load, fanout 4, fanout 7.5 into stage 2
xpn2   p2  p1   vss      vss      sky130_fd_pr__nfet_01v8  w=45     l=0.15  nf=10   ad=6.525    as=7.83     pd=47.9      ps=57.48     $ fanout 8 into stage 3 and its cross-couplers
xpp2   p2  p1   vdd      vdd      sky130_fd_pr__pfet_01v8  w=90     l=0.15  nf=20   ad=13.05    as=14.355   pd=95.8      ps=105.38    $ fanout 8 into stage 3 and its cross-couplers
xpn3   p3  p2   vss      vss      sky130_fd_pr__nfet_01v8  w=240    l=0.15  nf=40   ad=34.8     as=36.54    pd=251.6     ps=264.18    $ fanout 5 into the final stage, sharp gate edge
xpp3   p3  p2   vdd      vdd      sky130_fd_pr__pfet_01v8  w=600    l=0.15  nf=120  ad=87       as=88.45    pd=634.8     ps=645.38    $ fanout 5 into the final stage, sharp gate edge
xpn4   op  p3   vss      vss      sky130_fd_pr__nfet_01v8  w=900    l=0.15  nf=90   ad=130.5    as=133.4    pd=926.1     ps=946.68    $ 1 ohm at tt, twice the edge current into C1 of the first drawing
xpp4   op  p3   vdd_drv  vdd_drv  sky130_fd_pr__pfet_01v8  w=3240   l=0.15  nf=324  ad=469.8    as=472.7    pd=3333.96   ps=3354.54   $ 1 ohm at tt, twice the edge current into C1 of the first drawing

* ----------------------------------------------------------------------
* N chain
* ----------------------------------------------------------------------
xnn1   n1  in   vss      vss      sky130_fd_pr__nfet_01v8  w=6      l=0.15  nf=2    ad=0.87     as=1.74     pd=6.58      ps=13.16     $ retime flop load, fanout 4, fanout 7.5 into stage 2
xnp1   n1  in   vdd      vdd      sky130_fd_pr__pfet_01v8  w=12     l=0.15  nf=2    ad=1.74     as=3.48     pd=12.58     ps=25.16     $ retime flop load, fanout 4, fanout 7.5 into stage 2
xnn2   n2  n1   vss      vss      sky130_fd_pr__nfet_01v8  w=45     l=0.15  nf=10   ad=6.525    as=7.83     pd=47.9      ps=57.48     $ fanout 8 into stage 3 and its cross-couplers
xnp2   n2  n1   vdd      vdd      sky130_fd_pr__pfet_01v8  w=90     l=0.15  nf=20   ad=13.05    as=14.355   pd=95.8      ps=105.38    $ fanout 8 into stage 3 and its cross-couplers
xnn3   n3  n2   vss      vss      sky130_fd_pr__nfet_01v8  w=240    l=0.15  nf=40   ad=34.8     as=36.54    pd=251.6     ps=264.18    $ fanout 5 into the final stage, sharp gate edge
xnp3   n3  n2   vdd      vdd      sky130_fd_pr__pfet_01v8  w=600    l=0.15  nf=120  ad=87       as=88.45    pd=634.8     ps=645.38    $ fanout 5 into the final stage, sharp gate edge
xnn4   on  n3   vss      vss      sky130_fd_pr__nfet_01v8  w=900    l=0.15  nf=90   ad=130.5    as=133.4    pd=926.1     ps=946.68    $ 1 ohm at tt, twice the edge current into C1 of the first drawing
xnp4   on  n3   vdd_drv  vdd_drv  sky130_fd_pr__pfet_01v8  w=3240   l=0.15  nf=324  ad=469.8    as=472.7    pd=3333.96   ps=3354.54   $ 1 ohm at tt, twice the edge current into C1 of the first drawing

* ----------------------------------------------------------------------
* Cross-coupling
* ----------------------------------------------------------------------
* Each pair is a quarter of the stage that drives the node, so it pulls
* the two edges together without holding either chain against its input.
xc2pn  n2  p2   vss      vss      sky130_fd_pr__nfet_01v8  w=11.2   l=0.15  nf=4    ad=1.624    as=2.436    pd=12.36     ps=18.54     $ quarter of stage 2
xc2pp  n2  p2   vdd      vdd      sky130_fd_pr__pfet_01v8  w=22.4   l=0.15  nf=4    ad=3.248    as=4.872    pd=23.56     ps=35.34     $ quarter of stage 2
xc2nn  p2  n2   vss      vss      sky130_fd_pr__nfet_01v8  w=11.2   l=0.15  nf=4    ad=1.624    as=2.436    pd=12.36     ps=18.54     $ quarter of stage 2
xc2np  p2  n2   vdd      vdd      sky130_fd_pr__pfet_01v8  w=22.4   l=0.15  nf=4    ad=3.248    as=4.872    pd=23.56     ps=35.34     $ quarter of stage 2
xc3pn  n3  p3   vss      vss      sky130_fd_pr__nfet_01v8  w=64     l=0.15  nf=16   ad=9.28     as=10.44    pd=68.64     ps=77.22     $ quarter of stage 3
xc3pp  n3  p3   vdd      vdd      sky130_fd_pr__pfet_01v8  w=144    l=0.15  nf=36   ad=20.88    as=22.04    pd=154.44    ps=163.02    $ quarter of stage 3
xc3nn  p3  n3   vss      vss      sky130_fd_pr__nfet_01v8  w=64     l=0.15  nf=16   ad=9.28     as=10.44    pd=68.64     ps=77.22     $ quarter of stage 3
xc3np  p3  n3   vdd      vdd      sky130_fd_pr__pfet_01v8  w=144    l=0.15  nf=36   ad=20.88    as=22.04    pd=154.44    ps=163.02    $ quarter of stage 3

.ends driver
