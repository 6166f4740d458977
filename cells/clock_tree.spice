* ----------------------------------------------------------------------
* clock_tree.spice   matched line and retime clock buffers
* ----------------------------------------------------------------------

.subckt clock_tree clk clk_line clk_retime vdd vss

* ----------------------------------------------------------------------
* Shared first stage
* ----------------------------------------------------------------------
* fanout of about 3 into both final stages
xfirstp  trunk    clk      vdd      vdd      sky130_fd_pr__pfet_01v8     w=18   l=0.15 nf=4  ad=2.61  as=3.915 pd=19.16 ps=28.74
xfirstn  trunk    clk      vss      vss      sky130_fd_pr__nfet_01v8     w=6    l=0.15 nf=2  ad=0.87  as=1.74  pd=6.58  ps=13.16

* ----------------------------------------------------------------------
* Line branch
* ----------------------------------------------------------------------
* 130 fF of spine and clock pins, rise under 75 ps at ss
xlinep   clk_line trunk    vdd      vdd      sky130_fd_pr__pfet_01v8     w=50   l=0.15 nf=10 ad=7.25  as=8.7   pd=52.9  ps=63.48
xlinen   clk_line trunk    vss      vss      sky130_fd_pr__nfet_01v8     w=15   l=0.15 nf=4  ad=2.175 as=3.262 pd=16.16 ps=24.24

* ----------------------------------------------------------------------
* Retime branch and star
* ----------------------------------------------------------------------
* scaled to its 70 fF so it arrives with the line clock
xretimep hub      trunk    vdd      vdd      sky130_fd_pr__pfet_01v8     w=28   l=0.15 nf=6  ad=4.06  as=5.413 pd=29.74 ps=39.65
xretimen hub      trunk    vss      vss      sky130_fd_pr__nfet_01v8     w=9    l=0.15 nf=2  ad=1.305 as=2.61  pd=9.58  ps=19.16

* wire load, estimated
rstar0   hub      clk_retime 25
cstar0a  hub      vss        7.5f
cstar0b  clk_retime vss      7.5f
* wire load, estimated
rstar1   hub      clk_retime 25
cstar1a  hub      vss        7.5f
cstar1b  clk_retime vss      7.5f
* wire load, estimated
rstar2   hub      clk_retime 25
cstar2a  hub      vss        7.5f
cstar2b  clk_retime vss      7.5f

.ends clock_tree
