* Tile clock buffer

.subckt clock_buffer drive clk_out vddd vss
* first stage, light load on the toggle
XM1 b1 drive vddd vddd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
XM2 b1 drive vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
* taper of about three
XM3 b2 b1 vddd vddd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 m=3
XM4 b2 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=2
* taper of about three
XM5 b3 b2 vddd vddd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 m=6
XM6 b3 b2 vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18 m=3
* sized for 1 pF in about 150 ps
XM7 clk_out b3 vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=18
XM8 clk_out b3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8

* wire estimate
Cw_clk_out clk_out vss 20f
.ends clock_buffer
