* ----------------------------------------------------------------------
* driver.spice   tapered differential inverter-chain driver
* ----------------------------------------------------------------------

.subckt driver ip in op on vdd vdd_drv vss

* ----------------------------------------------------------------------
* P chain
* ----------------------------------------------------------------------
xpn1   p1  ip   vss      vss      sky130_fd_pr__nfet_01v8  w=3      l=0.15  nf=1    ad=0.87     as=0.87     pd=6.58      ps=6.58      $ retime flop load, fanout 3, fanout 9 into stage 2
xpp1   p1  ip   vdd      vdd      sky130_fd_pr__pfet_01v8  w=6      l=0.15  nf=1    ad=1.74     as=1.74     pd=12.58     ps=12.58     $ retime flop load, fanout 3, fanout 9 into stage 2
xpn2   p2  p1   vss      vss      sky130_fd_pr__nfet_01v8  w=27     l=0.15  nf=6    ad=3.915    as=5.22     pd=28.74     ps=38.32     $ fanout 7 into stage 3
xpp2   p2  p1   vdd      vdd      sky130_fd_pr__pfet_01v8  w=54     l=0.15  nf=12   ad=7.83     as=9.135    pd=57.48     ps=67.06     $ fanout 7 into stage 3
xpn3   p3  p2   vss      vss      sky130_fd_pr__nfet_01v8  w=156    l=0.15  nf=26   ad=22.62    as=24.36    pd=163.54    ps=176.12    $ fanout 4 into the final stage, sharp gate edge
xpp3   p3  p2   vdd      vdd      sky130_fd_pr__pfet_01v8  w=390    l=0.15  nf=78   ad=56.55    as=58       pd=412.62    ps=423.2     $ fanout 4 into the final stage, sharp gate edge
xpn4   op  p3   vss      vss      sky130_fd_pr__nfet_01v8  w=450    l=0.15  nf=90   ad=65.25    as=66.7     pd=476.1     ps=486.68    $ 2 ohm at tt, charges C1 against the coil current
xpp4   op  p3   vdd_drv  vdd_drv  sky130_fd_pr__pfet_01v8  w=1620   l=0.15  nf=324  ad=234.9    as=236.3    pd=1714      ps=1724.5    $ 2 ohm at tt, charges C1 against the coil current

* ----------------------------------------------------------------------
* N chain
* ----------------------------------------------------------------------
xnn1   n1  in   vss      vss      sky130_fd_pr__nfet_01v8  w=3      l=0.15  nf=1    ad=0.87     as=0.87     pd=6.58      ps=6.58      $ retime flop load, fanout 3, fanout 9 into stage 2
xnp1   n1  in   vdd      vdd      sky130_fd_pr__pfet_01v8  w=6      l=0.15  nf=1    ad=1.74     as=1.74     pd=12.58     ps=12.58     $ retime flop load, fanout 3, fanout 9 into stage 2
xnn2   n2  n1   vss      vss      sky130_fd_pr__nfet_01v8  w=27     l=0.15  nf=6    ad=3.915    as=5.22     pd=28.74     ps=38.32     $ fanout 7 into stage 3
xnp2   n2  n1   vdd      vdd      sky130_fd_pr__pfet_01v8  w=54     l=0.15  nf=12   ad=7.83     as=9.135    pd=57.48     ps=67.06     $ fanout 7 into stage 3
xnn3   n3  n2   vss      vss      sky130_fd_pr__nfet_01v8  w=156    l=0.15  nf=26   ad=22.62    as=24.36    pd=163.54    ps=176.12    $ fanout 4 into the final stage, sharp gate edge
xnp3   n3  n2   vdd      vdd      sky130_fd_pr__pfet_01v8  w=390    l=0.15  nf=78   ad=56.55    as=58       pd=412.62    ps=423.2     $ fanout 4 into the final stage, sharp gate edge
xnn4   on  n3   vss      vss      sky130_fd_pr__nfet_01v8  w=450    l=0.15  nf=90   ad=65.25    as=66.7     pd=476.1     ps=486.68    $ 2 ohm at tt, charges C1 against the coil current
xnp4   on  n3   vdd_drv  vdd_drv  sky130_fd_pr__pfet_01v8  w=1620   l=0.15  nf=324  ad=234.9    as=236.3    pd=1714      ps=1724.5    $ 2 ohm at tt, charges C1 against the coil current

* ----------------------------------------------------------------------
* Cross-coupling
* ----------------------------------------------------------------------
* Each pair is a quarter of the stage that drives the node, so it pulls
* the two edges together without holding either chain against its input.
xc2pn  n2  p2   vss      vss      sky130_fd_pr__nfet_01v8  w=6.8    l=0.15  nf=2    ad=0.986    as=1.972    pd=7.38      ps=14.76     $ quarter of stage 2
xc2pp  n2  p2   vdd      vdd      sky130_fd_pr__pfet_01v8  w=13.6   l=0.15  nf=2    ad=1.972    as=3.944    pd=14.18     ps=28.36     $ quarter of stage 2
xc2nn  p2  n2   vss      vss      sky130_fd_pr__nfet_01v8  w=6.8    l=0.15  nf=2    ad=0.986    as=1.972    pd=7.38      ps=14.76     $ quarter of stage 2
xc2np  p2  n2   vdd      vdd      sky130_fd_pr__pfet_01v8  w=13.6   l=0.15  nf=2    ad=1.972    as=3.944    pd=14.18     ps=28.36     $ quarter of stage 2
xc3pn  n3  p3   vss      vss      sky130_fd_pr__nfet_01v8  w=40     l=0.15  nf=10   ad=5.8      as=6.96     pd=42.9      ps=51.48     $ quarter of stage 3
xc3pp  n3  p3   vdd      vdd      sky130_fd_pr__pfet_01v8  w=96     l=0.15  nf=24   ad=13.92    as=15.08    pd=102.96    ps=111.54    $ quarter of stage 3
xc3nn  p3  n3   vss      vss      sky130_fd_pr__nfet_01v8  w=40     l=0.15  nf=10   ad=5.8      as=6.96     pd=42.9      ps=51.48     $ quarter of stage 3
xc3np  p3  n3   vdd      vdd      sky130_fd_pr__pfet_01v8  w=96     l=0.15  nf=24   ad=13.92    as=15.08    pd=102.96    ps=111.54    $ quarter of stage 3

.ends driver
