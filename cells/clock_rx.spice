* ----------------------------------------------------------------------
* clock_rx.spice   self-biased sine-to-square clock receiver
* ----------------------------------------------------------------------

.subckt clock_rx clk_rf clk vdd vss

* ----------------------------------------------------------------------
* Termination and coupling
* ----------------------------------------------------------------------
* 50 ohm at tt, 41 to 64 ohm over the resistor corners and temperature
xterm    clk_rf   vss      sky130_fd_pr__res_generic_po w=5    l=5.15
* 1 pF, high-pass corner with the bias resistor near 7 MHz
xcouple  clk_rf   in       sky130_fd_pr__cap_mim_m3_1   w=22   l=22

* ----------------------------------------------------------------------
* Self-biased input stage
* ----------------------------------------------------------------------
* 22 kohm, loads the stage output far less than its own drain
xbias    out      in       vss      sky130_fd_pr__res_high_po w=0.35 l=21

* LVT pair, trip point near mid-supply with overdrive left at ss_cold
xinp     out      in       vdd      vdd      sky130_fd_pr__pfet_01v8_lvt w=12   l=0.35 nf=2  ad=1.74  as=3.48  pd=12.58 ps=25.16
* small-signal gain near 6 at 1.2 GHz at ss
xinn     out      in       vss      vss      sky130_fd_pr__nfet_01v8_lvt w=3    l=0.15 nf=1  ad=0.87  as=0.87  pd=6.58  ps=6.58

* ----------------------------------------------------------------------
* Squaring stage
* ----------------------------------------------------------------------
* drives the 30 fF tree input, edges 60 to 110 ps at ss
xsqp     clk      out      vdd      vdd      sky130_fd_pr__pfet_01v8_lvt w=8    l=0.35 nf=2  ad=1.16  as=2.32  pd=8.58  ps=17.16
* N 1.75 times the input stage's ratio: trips below the input stage's rest
* level, so a stopped clock leaves clk low (0.23 to 0.31 V) rather than at
* mid-rail, where the stages' gain oscillated through the clock pads;
* costs 2 to 5 points of duty
xsqn     clk      out      vss      vss      sky130_fd_pr__nfet_01v8_lvt w=3.5  l=0.15 nf=1  ad=1.015 as=1.015 pd=7.58  ps=7.58

.ends clock_rx
