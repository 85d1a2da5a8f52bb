* Phase multiplexer

.subckt phase_mux_inv a y vddd vss
* minimum size, logic
XM1 y a vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM2 y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends phase_mux_inv

.subckt phase_mux_choose ab bb sel selb rst d vddd vss
* d is the incoming path's bit (pick inputs active low), cleared in reset
* lvt pull-downs drop an unpicked cell quickly
XM1 d ab n1 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM2 d sel n1 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM3 n1 bb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM4 n1 selb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM5 d rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pull-up pairs in series with the reset pfet, wide for the stack of three
XM6 d ab p1 vddd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XM7 p1 sel p3 vddd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XM8 d bb p2 vddd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XM9 p2 selb p3 vddd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XM10 p3 rst vddd vddd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
.ends phase_mux_choose

.subckt phase_mux_choose_set ab bb sel selb rstb d vddd vss
* d is the incoming path's bit (pick inputs active low), set in reset
* lvt stack of three, same drop as the other cells
XM1 d ab n1 vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XM2 d sel n1 vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XM3 n1 bb n2 vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XM4 n1 selb n2 vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XM5 n2 rstb vss vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* pull-up pairs, wide for the stack
XM6 d ab p1 vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XM7 p1 sel vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XM8 d bb p2 vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XM9 p2 selb vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XM10 d rstb vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends phase_mux_choose_set

.subckt phase_mux_nor2_pair a b y vddd vss
* one pull-down per cell, lvt for a short set delay
XM1 y a vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM2 y b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* two pull-up stacks of half width in opposite order, so both cells of the pair
* discharge the same stack node and get the same delay to the line
XM3 y a pa vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4 pa b vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM5 y b pb vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6 pb a vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends phase_mux_nor2_pair

.subckt phase_mux_nand4_pulse a b c d y vddd vss
* two stacks of four in opposite order, so every input sees the same
* stack charge and the eight cells get the same set delay
XM1 y a n1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM2 n1 b n2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM3 n2 c n3 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM4 n3 d vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM5 y d r1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM6 r1 c r2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM7 r2 b r3 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM8 r3 a vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* rising pulse is the timed edge, it clocks six flops directly
XM9 y a vddd vddd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM10 y b vddd vddd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM11 y c vddd vddd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM12 y d vddd vddd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends phase_mux_nand4_pulse

.subckt phase_mux_cell d en enb ph clr armedb q vddd vss
* glitch latch, open while en is high, lvt pass for the short W = 4 window
XM1 d en x vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM2 d enb x vddd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* latch store, also drives the encoder
XM3 armedb x vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XM4 armedb x vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* clocked latch keeper
XM5 tlp armedb vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM6 x en tlp vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM7 x enb tln vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM8 tln armedb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* armed bit, wide to charge the flop master quickly
XM9 armed armedb vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XM10 armed armedb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* local phase inverter
XM11 phb ph vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM12 phb ph vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* master pass, lvt and wide for a short setup
XM13 armed phb m1 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM14 armed ph m1 vddd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* master store, strong enough to pull the slave
XM15 m2 m1 vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XM16 m2 m1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* clocked master keeper
XM17 tmp m2 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM18 m1 phb tmp vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM19 m1 ph tmn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM20 tmn m2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* slave pass gate, its lvt nfet sets the capture delay
XM21 m2 ph s1 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM22 m2 phb s1 vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* cell output, cleared while the clear phase is high
XM23 q s1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM24 q clr vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM25 q s1 qp vddd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
XM26 qp clr vddd vddd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
* clocked slave keeper
XM27 tsp q vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM28 s1 ph tsp vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM29 s1 phb tsn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM30 tsn q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends phase_mux_cell

.subckt phase_mux ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 pick_a7 pick_a6 pick_a5 pick_a4 pick_a3 pick_a2 pick_a1 pick_a0 pick_b7 pick_b6 pick_b5 pick_b4 pick_b3 pick_b2 pick_b1 pick_b0 select selectb latch_en latch_enb rstb armedb7 armedb6 armedb5 armedb4 armedb3 armedb2 armedb1 armedb0 pulse vddd vss
* local controls
Xrst rstb rst vddd vss phase_mux_inv

* incoming path; reset arms cell 0 and clears the others through the open latches
Xchoose0 pick_a0 pick_b0 select selectb rstb d0 vddd vss phase_mux_choose_set
Xchoose1 pick_a1 pick_b1 select selectb rst d1 vddd vss phase_mux_choose
Xchoose2 pick_a2 pick_b2 select selectb rst d2 vddd vss phase_mux_choose
Xchoose3 pick_a3 pick_b3 select selectb rst d3 vddd vss phase_mux_choose
Xchoose4 pick_a4 pick_b4 select selectb rst d4 vddd vss phase_mux_choose
Xchoose5 pick_a5 pick_b5 select selectb rst d5 vddd vss phase_mux_choose
Xchoose6 pick_a6 pick_b6 select selectb rst d6 vddd vss phase_mux_choose
Xchoose7 pick_a7 pick_b7 select selectb rst d7 vddd vss phase_mux_choose

* phase cells
Xcell0 d0 latch_en latch_enb ph0 ph3 armedb0 q0 vddd vss phase_mux_cell
Xcell1 d1 latch_en latch_enb ph1 ph4 armedb1 q1 vddd vss phase_mux_cell
Xcell2 d2 latch_en latch_enb ph2 ph5 armedb2 q2 vddd vss phase_mux_cell
Xcell3 d3 latch_en latch_enb ph3 ph6 armedb3 q3 vddd vss phase_mux_cell
Xcell4 d4 latch_en latch_enb ph4 ph7 armedb4 q4 vddd vss phase_mux_cell
Xcell5 d5 latch_en latch_enb ph5 ph0 armedb5 q5 vddd vss phase_mux_cell
Xcell6 d6 latch_en latch_enb ph6 ph1 armedb6 q6 vddd vss phase_mux_cell
Xcell7 d7 latch_en latch_enb ph7 ph2 armedb7 q7 vddd vss phase_mux_cell

* pulse line
Xline0 q0 q1 line0 vddd vss phase_mux_nor2_pair
Xline1 q2 q3 line1 vddd vss phase_mux_nor2_pair
Xline2 q4 q5 line2 vddd vss phase_mux_nor2_pair
Xline3 q6 q7 line3 vddd vss phase_mux_nor2_pair
Xpulse line0 line1 line2 line3 pulse vddd vss phase_mux_nand4_pulse

* wire estimates
Cw_ph0 ph0 vss 4f
Cw_ph1 ph1 vss 4f
Cw_ph2 ph2 vss 4f
Cw_ph3 ph3 vss 4f
Cw_ph4 ph4 vss 4f
Cw_ph5 ph5 vss 4f
Cw_ph6 ph6 vss 4f
Cw_ph7 ph7 vss 4f
Cw_line0 line0 vss 4f
Cw_line1 line1 vss 4f
Cw_line2 line2 vss 4f
Cw_line3 line3 vss 4f
Cw_pulse pulse vss 15f
Cw_armedb0 armedb0 vss 4f
Cw_armedb1 armedb1 vss 4f
Cw_armedb2 armedb2 vss 4f
Cw_armedb3 armedb3 vss 4f
Cw_armedb4 armedb4 vss 4f
Cw_armedb5 armedb5 vss 4f
Cw_armedb6 armedb6 vss 4f
Cw_armedb7 armedb7 vss 4f
.ends phase_mux
