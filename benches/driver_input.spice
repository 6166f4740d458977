* ----------------------------------------------------------------------
* driver_input.spice   load of one driver input on a retime flop output
* ----------------------------------------------------------------------

* The first stage of one driver chain, as in cells/driver.spice, and its
* wire from the retime flop. Benches that stop at the retime flops load
* each of its outputs with one of these.
.subckt driver_input a vdd vss
xn       y        a        vss      vss      sky130_fd_pr__nfet_01v8 l=0.15 w=6  nf=2 ad=0.87 as=1.74 pd=6.58  ps=13.16  $ driver stage 1, N
xp       y        a        vdd      vdd      sky130_fd_pr__pfet_01v8 l=0.15 w=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16  $ driver stage 1, P
cwire    a        vss      5f   $ wire to the driver, estimated
.ends driver_input
