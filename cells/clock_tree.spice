* ----------------------------------------------------------------------
* clock_tree.spice   matched line and retime clock buffers
* ----------------------------------------------------------------------

.subckt clock_tree clk clk_line clk_retime vdd vss

* ----------------------------------------------------------------------
* Shared first stage
* ----------------------------------------------------------------------
* fanout of about 4 into both branches, wide N for the line's rising edge
xfirstp  trunk    clk      vdd      vdd      sky130_fd_pr__pfet_01v8     w=26   l=0.15 nf=4  ad=3.77  as=5.655 pd=27.16 ps=40.74
xfirstn  trunk    clk      vss      vss      sky130_fd_pr__nfet_01v8     w=12   l=0.15 nf=2  ad=1.74  as=3.48  pd=12.58 ps=25.16

* ----------------------------------------------------------------------
* Line branch
* ----------------------------------------------------------------------
* spine and 18 clock pins, about 206 fF, edges at D0 under 75 ps at ss_hot
xlinep   clk_line trunk    vdd      vdd      sky130_fd_pr__pfet_01v8     w=76   l=0.15 nf=14 ad=11.02 as=12.59 pd=80.06 ps=91.5
xlinen   clk_line trunk    vss      vss      sky130_fd_pr__nfet_01v8     w=22   l=0.15 nf=4  ad=3.19  as=4.785 pd=23.16 ps=34.74

* ----------------------------------------------------------------------
* Retime branch and star
* ----------------------------------------------------------------------
* star and three drawn retime flops, about 115 fF, arrives between D16 and D0
xretimep hub      trunk    vdd      vdd      sky130_fd_pr__pfet_01v8     w=47   l=0.15 nf=8  ad=6.815 as=8.519 pd=49.32 ps=61.65
xretimen hub      trunk    vss      vss      sky130_fd_pr__nfet_01v8     w=15   l=0.15 nf=2  ad=2.175 as=4.35  pd=15.58 ps=31.16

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
