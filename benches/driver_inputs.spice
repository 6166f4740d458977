* ----------------------------------------------------------------------
* driver_inputs.spice   the three drivers' inputs on the retime flops
* ----------------------------------------------------------------------
* Each retime flop output qp/qn of path 0 to 2 drives the first stage of
* its driver, as in the top level; the clock benches load their flops so.
.include $ROOT/benches/driver_input.spice
xlp0     qp0      vdd      vss      driver_input
xln0     qn0      vdd      vss      driver_input
xlp1     qp1      vdd      vss      driver_input
xln1     qn1      vdd      vss      driver_input
xlp2     qp2      vdd      vss      driver_input
xln2     qn2      vdd      vss      driver_input
