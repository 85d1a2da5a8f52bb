* Accumulator paths

.subckt accumulator_inv a y vddd vss
* minimum size, logic
XM1 y a vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM2 y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends accumulator_inv

.subckt accumulator_inv_x2 a y vddd vss
* drives eight rotate inputs or a bus
XM1 y a vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XM2 y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends accumulator_inv_x2

.subckt accumulator_inv_x4 a y vddd vss
* drives the enable muxes of both paths
XM1 y a vddd vddd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XM2 y a vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends accumulator_inv_x4

.subckt accumulator_nand2 a b y vddd vss
* stacked nfets widened for the series pair
XM1 y a mid vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XM2 mid b vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
* minimum pull-up
XM3 y a vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM4 y b vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends accumulator_nand2

.subckt accumulator_nor2 a b y vddd vss
* minimum pull-down
XM1 y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2 y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* stacked pfets widened for the series pair
XM3 y a mid vddd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XM4 mid b vddd vddd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
.ends accumulator_nor2

.subckt accumulator_nand3 a b c y vddd vss
* stack of three, so 2x nfet width
XM1 y a m1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM2 m1 b m2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM3 m2 c vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum pull-up
XM4 y a vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM5 y b vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM6 y c vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends accumulator_nand3

.subckt accumulator_aoi22 a1 a2 b1 b2 y vddd vss
* pull-down pairs widened for the stack
XM1 y a1 na vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XM2 na a2 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XM3 y b1 nb vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XM4 nb b2 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
* pull-up pairs widened for the stack
XM5 y a1 pm vddd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XM6 y a2 pm vddd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XM7 pm b1 vddd vddd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XM8 pm b2 vddd vddd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
.ends accumulator_aoi22

.subckt accumulator_aoi222 a1 a2 b1 b2 c1 c2 y vddd vss
* pull-down pairs widened for the stack
XM1 y a1 na vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XM2 na a2 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XM3 y b1 nb vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XM4 nb b2 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XM5 y c1 nc vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XM6 nc c2 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
* three pfet levels, so 2x pull-up width
XM7 y a1 p1 vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XM8 y a2 p1 vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XM9 p1 b1 p2 vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XM10 p1 b2 p2 vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XM11 p2 c1 vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XM12 p2 c2 vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends accumulator_aoi222

.subckt accumulator_mux2 d0 d1 s sb y vddd vss
X1 d1 s d0 sb yb vddd vss accumulator_aoi22
X2 yb y vddd vss accumulator_inv
.ends accumulator_mux2

.subckt accumulator_adder a b ci co s vddd vss
* mirror carry, stacks of two, with the carry-in branch and the carry output twice the
* minimum because the carry chain sets the adder's delay at fractional words
XM1 cob a n1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM2 n1 b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM3 cob ci n2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4 n2 a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM5 n2 b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6 cob a p1 vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM7 p1 b vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM8 cob ci p2 vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM9 p2 a vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM10 p2 b vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* mirror sum, stacks of three
XM11 sb cob n3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM12 n3 a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM13 n3 b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM14 n3 ci vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM15 sb a n4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM16 n4 b n5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM17 n5 ci vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM18 sb cob p3 vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM19 p3 a vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM20 p3 b vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM21 p3 ci vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM22 sb a p4 vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM23 p4 b p5 vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM24 p5 ci vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* output inverters
XM25 co cob vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XM26 co cob vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM27 s sb vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XM28 s sb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends accumulator_adder

.subckt accumulator_dffr d clk rst rstb q vddd vss
* local clock inverter
XM1 clkb clk vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM2 clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* master, open while clk is low
XM3 d clkb m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM4 d clk m1 vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* master store, forced to d = 0 by reset
XM5 m2 m1 mn vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XM6 mn rstb vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XM7 m2 m1 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM8 m2 rstb vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* clocked master keeper
XM9 tmp m2 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM10 m1 clkb tmp vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM11 m1 clk tmn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM12 tmn m2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* slave, open while clk is high
XM13 m2 clk s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM14 m2 clkb s1 vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* slave store, q forced low by reset
XM15 q s1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM16 q rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM17 q s1 sp vddd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XM18 sp rst vddd vddd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* clocked slave keeper
XM19 tsp q vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM20 s1 clk tsp vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM21 s1 clkb tsn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM22 tsn q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends accumulator_dffr

.subckt accumulator_dff d clk q vddd vss
* local clock inverter
XM1 clkb clk vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM2 clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* master, open while clk is low
XM3 d clkb m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM4 d clk m1 vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* master store
XM5 m2 m1 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM6 m2 m1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* clocked master keeper
XM7 tmp m2 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM8 m1 clkb tmp vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM9 m1 clk tmn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM10 tmn m2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* slave, open while clk is high
XM11 m2 clk s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM12 m2 clkb s1 vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* slave store
XM13 q s1 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM14 q s1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* clocked slave keeper
XM15 tsp q vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM16 s1 clk tsp vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM17 s1 clkb tsn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM18 tsn q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends accumulator_dff

.subckt accumulator_record_flop d clk rst rstb q vddd vss
* local clock inverter
XM1 clkb clk vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM2 clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* master, open while clk is low
XM3 d clkb m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM4 d clk m1 vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* master store, forced to d = 0 by reset
XM5 m2 m1 mn vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XM6 mn rstb vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XM7 m2 m1 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM8 m2 rstb vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* clocked master keeper
XM9 tmp m2 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM10 m1 clkb tmp vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM11 m1 clk tmn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM12 tmn m2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* slave, open while clk is high
XM13 m2 clk s1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM14 m2 clkb s1 vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* slave store, q forced low by reset
XM15 q s1 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM16 q rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM17 q s1 sp vddd sky130_fd_pr__pfet_01v8 w=3.78 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XM18 sp rst vddd vddd sky130_fd_pr__pfet_01v8 w=3.78 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* clocked slave keeper
XM19 tsp q vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM20 s1 clk tsp vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM21 s1 clkb tsn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM22 tsn q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends accumulator_record_flop

.subckt accumulator_nand3_x2 a b c y vddd vss
* stack of three, so 2x nfet width
XM1 y a m1 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XM2 m1 b m2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XM3 m2 c vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* minimum pull-up
XM4 y a vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XM5 y b vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XM6 y c vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends accumulator_nand3_x2

.subckt accumulator_nor2_x6 a b y vddd vss
* minimum pull-down
XM1 y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2 y b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* stacked pfets widened for the series pair
XM3 y a mid vddd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4 mid b vddd vddd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends accumulator_nor2_x6

.subckt accumulator_inv_x6 a y vddd vss
* drives eight rotate inputs off the timed path
XM1 y a vddd vddd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XM2 y a vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
.ends accumulator_inv_x6

.subckt accumulator_nor2_x8 a b y vddd vss
* lvt pull-down for the falling select
XM1 y a vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2 y b vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* stacked pfets widened for the series pair
XM3 y a mid vddd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM4 mid b vddd vddd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends accumulator_nor2_x8

.subckt accumulator_inv_x8 a y vddd vss
* drives the eight pick gates
XM1 y a vddd vddd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM2 y a vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends accumulator_inv_x8

.subckt accumulator_nand4 a b c d y vddd vss
* stack of four, off the timed path
XM1 y a n1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM2 n1 b n2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM3 n2 c n3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM4 n3 d vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum pull-up
XM5 y a vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM6 y b vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM7 y c vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM8 y d vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends accumulator_nand4

.subckt accumulator_aoi222_x2 a1 a2 b1 b2 c1 c2 y vddd vss
* drives the pick bus, lvt and wide because a slip must settle within 4 steps
XM1 y a1 na vss sky130_fd_pr__nfet_01v8_lvt w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
XM2 na a2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
XM3 y b1 nb vss sky130_fd_pr__nfet_01v8_lvt w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
XM4 nb b2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
XM5 y c1 nc vss sky130_fd_pr__nfet_01v8_lvt w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
XM6 nc c2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
* three pfet levels, so 2x pull-up width
XM7 y a1 p1 vddd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
XM8 y a2 p1 vddd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
XM9 p1 b1 p2 vddd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
XM10 p1 b2 p2 vddd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
XM11 p2 c1 vddd vddd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
XM12 p2 c2 vddd vddd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
.ends accumulator_aoi222_x2

.subckt accumulator_nand2_x3 a b y vddd vss
* drives three large rotate drivers
XM1 y a mid vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2 mid b vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM3 y a vddd vddd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XM4 y b vddd vddd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
.ends accumulator_nand2_x3

.subckt accumulator_copy_flop d clk q qb vddd vss
* local clock inverter
XM1 clkb clk vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM2 clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* master, open while clk is low
XM3 d clkb m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM4 d clk m1 vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* master store
XM5 m2 m1 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM6 m2 m1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* clocked master keeper
XM7 tmp m2 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM8 m1 clkb tmp vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM9 m1 clk tmn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM10 tmn m2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* slave, open while clk is high, its store node is the inverted output
XM11 m2 clk qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM12 m2 clkb qb vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* slave store and keeper twice the minimum, for a short regeneration time when the
* stretch changes inside the aperture
XM13 q qb vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XM14 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM15 tsp q vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XM16 qb clk tsp vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XM17 qb clkb tsn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM18 tsn q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends accumulator_copy_flop

.subckt accumulator_hold_latch d en enb rst rstb q qb vddd vss
* pass, open while en is low
XM1 d enb x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2 d en x vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* no cell in reset
XM3 x rstb vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* store, q low in reset
XM4 q x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM5 q rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM6 q x qp vddd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XM7 qp rst vddd vddd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* clocked keeper
XM8 tkp q vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM9 x enb tkp vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM10 x en tkn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM11 tkn q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* inverted output for the pfets of the copy selects
XM12 qb q vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM13 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends accumulator_hold_latch

.subckt accumulator_copy_select a y on onb vddd vss
* one of eight on a select node, lvt and wide because the copy behind it has the least time
XM1 a on y vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM2 a onb y vddd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
.ends accumulator_copy_select

.subckt accumulator pulse tick turn word4 word3 word2 word1 word0 depth1 depth0 word_load stretching ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 select selectb latch_en latch_enb rstb armedb7 armedb6 armedb5 armedb4 armedb3 armedb2 armedb1 armedb0 pick_a7 pick_a6 pick_a5 pick_a4 pick_a3 pick_a2 pick_a1 pick_a0 pick_b7 pick_b6 pick_b5 pick_b4 pick_b3 pick_b2 pick_b1 pick_b0 vddd vss
* local controls
Xrst rstb rst vddd vss accumulator_inv
* local copies of the turn keep the enable muxes off the mux select line
Xturnb turn turnb vddd vss accumulator_inv_x2
Xturnl turnb turn_l vddd vss accumulator_inv_x4
* two inverters square up a slow stretching edge before the copies sample it
Xstb stretching stretching_b vddd vss accumulator_inv
Xst stretching_b stretch vddd vss accumulator_inv_x2

* word_load synchroniser and edge detect
Xsync1 word_load tick rst rstb sync1 vddd vss accumulator_dffr
Xsync2 sync1 tick rst rstb sync2 vddd vss accumulator_dffr
Xsync3 sync2 tick rst rstb sync3 vddd vss accumulator_dffr
Xsync3b sync3 sync3_b vddd vss accumulator_inv
Xloadb sync2 sync3_b load_b vddd vss accumulator_nand2
Xload load_b load vddd vss accumulator_inv_x2
Xtake load_b rstb take vddd vss accumulator_nand2
Xtakeb take take_b vddd vss accumulator_inv_x2

* word and depth in force, reloaded from the inputs through reset
Xwmux0 word_cur0 word0 take take_b word_next0 vddd vss accumulator_mux2
Xwreg0 word_next0 tick word_cur0 vddd vss accumulator_dff
Xwmux1 word_cur1 word1 take take_b word_next1 vddd vss accumulator_mux2
Xwreg1 word_next1 tick word_cur1 vddd vss accumulator_dff
Xwmux2 word_cur2 word2 take take_b word_next2 vddd vss accumulator_mux2
Xwreg2 word_next2 tick word_cur2 vddd vss accumulator_dff
Xwmux3 word_cur3 word3 take take_b word_next3 vddd vss accumulator_mux2
Xwreg3 word_next3 tick word_cur3 vddd vss accumulator_dff
Xwmux4 word_cur4 word4 take take_b word_next4 vddd vss accumulator_mux2
Xwreg4 word_next4 tick word_cur4 vddd vss accumulator_dff
Xdmux0 depth_cur0 depth0 take take_b depth_next0 vddd vss accumulator_mux2
Xdreg0 depth_next0 tick depth_cur0 vddd vss accumulator_dff
Xdmux1 depth_cur1 depth1 take take_b depth_next1 vddd vss accumulator_mux2
Xdreg1 depth_next1 tick depth_cur1 vddd vss accumulator_dff

* old plus new word
Xwadd0 word_cur0 word0 vss wc1 word_pair0 vddd vss accumulator_adder
Xwadd1 word_cur1 word1 wc1 wc2 word_pair1 vddd vss accumulator_adder
Xwadd2 word_cur2 word2 wc2 wc3 word_pair2 vddd vss accumulator_adder
Xwadd3 word_cur3 word3 wc3 wc4 word_pair3 vddd vss accumulator_adder
Xwadd4 word_cur4 word4 wc4 wc5 word_pair4 vddd vss accumulator_adder
* sum taken by the path that fires
Xsmux0 vss word_pair0 load load_b step_sum0 vddd vss accumulator_mux2
Xsmux1 word_cur0 word_pair1 load load_b step_sum1 vddd vss accumulator_mux2
Xsmux2 word_cur1 word_pair2 load load_b step_sum2 vddd vss accumulator_mux2
Xsmux3 word_cur2 word_pair3 load load_b step_sum3 vddd vss accumulator_mux2
Xsmux4 word_cur3 word_pair4 load load_b step_sum4 vddd vss accumulator_mux2

* path B starts one word ahead
Xenb_b turnb rstb load_b_path vddd vss accumulator_nand2
Xenb_bb load_b_path hold_b_path vddd vss accumulator_inv_x2
Xbstart0 step_sum0 word0 rst rstb b_start0 vddd vss accumulator_mux2
Xbstart1 step_sum1 word1 rst rstb b_start1 vddd vss accumulator_mux2
Xbstart2 step_sum2 word2 rst rstb b_start2 vddd vss accumulator_mux2
Xbstart3 step_sum3 word3 rst rstb b_start3 vddd vss accumulator_mux2
Xbstart4 step_sum4 word4 rst rstb b_start4 vddd vss accumulator_mux2

* step sums of the two paths
Xasum_mux0 step_sum0 sum_a0 turn_l turnb sum_a_next0 vddd vss accumulator_mux2
Xasum0 sum_a_next0 tick rst rstb sum_a0 vddd vss accumulator_dffr
Xbsum_mux0 sum_b0 b_start0 load_b_path hold_b_path sum_b_next0 vddd vss accumulator_mux2
Xbsum0 sum_b_next0 tick sum_b0 vddd vss accumulator_dff
Xasum_mux1 step_sum1 sum_a1 turn_l turnb sum_a_next1 vddd vss accumulator_mux2
Xasum1 sum_a_next1 tick rst rstb sum_a1 vddd vss accumulator_dffr
Xbsum_mux1 sum_b1 b_start1 load_b_path hold_b_path sum_b_next1 vddd vss accumulator_mux2
Xbsum1 sum_b_next1 tick sum_b1 vddd vss accumulator_dff
Xasum_mux2 step_sum2 sum_a2 turn_l turnb sum_a_next2 vddd vss accumulator_mux2
Xasum2 sum_a_next2 tick rst rstb sum_a2 vddd vss accumulator_dffr
Xbsum_mux2 sum_b2 b_start2 load_b_path hold_b_path sum_b_next2 vddd vss accumulator_mux2
Xbsum2 sum_b_next2 tick sum_b2 vddd vss accumulator_dff
Xasum_mux3 step_sum3 sum_a3 turn_l turnb sum_a_next3 vddd vss accumulator_mux2
Xasum3 sum_a_next3 tick rst rstb sum_a3 vddd vss accumulator_dffr
Xbsum_mux3 sum_b3 b_start3 load_b_path hold_b_path sum_b_next3 vddd vss accumulator_mux2
Xbsum3 sum_b_next3 tick sum_b3 vddd vss accumulator_dff
Xasum_mux4 step_sum4 sum_a4 turn_l turnb sum_a_next4 vddd vss accumulator_mux2
Xasum4 sum_a_next4 tick rst rstb sum_a4 vddd vss accumulator_dffr
Xbsum_mux4 sum_b4 b_start4 load_b_path hold_b_path sum_b_next4 vddd vss accumulator_mux2
Xbsum4 sum_b_next4 tick sum_b4 vddd vss accumulator_dff

* fired cell in binary
Xe0 armedb1 armedb3 armedb5 armedb7 fired0 vddd vss accumulator_nand4
Xe1 armedb2 armedb3 armedb6 armedb7 fired1 vddd vss accumulator_nand4
Xe2 armedb4 armedb5 armedb6 armedb7 fired2 vddd vss accumulator_nand4

* a path records the cell that really fired, so its sums always agree with the mux;
* the record runs on the pulse, ahead of the latches opening again
Xatmux0 z_a0 t_a0 turn_l turnb t_a_next0 vddd vss accumulator_mux2
Xatreg0 t_a_next0 pulse rst rstb t_a0 vddd vss accumulator_record_flop
Xatmux1 z_a1 t_a1 turn_l turnb t_a_next1 vddd vss accumulator_mux2
Xatreg1 t_a_next1 pulse rst rstb t_a1 vddd vss accumulator_record_flop
Xatmux2 fired0 t_a2 turn_l turnb t_a_next2 vddd vss accumulator_mux2
Xatreg2 t_a_next2 pulse rst rstb t_a2 vddd vss accumulator_record_flop
Xatmux3 fired1 t_a3 turn_l turnb t_a_next3 vddd vss accumulator_mux2
Xatreg3 t_a_next3 pulse rst rstb t_a3 vddd vss accumulator_record_flop
Xatmux4 fired2 t_a4 turn_l turnb t_a_next4 vddd vss accumulator_mux2
Xatreg4 t_a_next4 pulse rst rstb t_a4 vddd vss accumulator_record_flop
Xbtmux0 z_b0 t_b0 turnb turn_l t_b_next0 vddd vss accumulator_mux2
Xbtreg0 t_b_next0 pulse rst rstb t_b0 vddd vss accumulator_record_flop
Xbtmux1 z_b1 t_b1 turnb turn_l t_b_next1 vddd vss accumulator_mux2
Xbtreg1 t_b_next1 pulse rst rstb t_b1 vddd vss accumulator_record_flop
Xbtmux2 fired0 t_b2 turnb turn_l t_b_next2 vddd vss accumulator_mux2
Xbtreg2 t_b_next2 pulse rst rstb t_b2 vddd vss accumulator_record_flop
Xbtmux3 fired1 t_b3 turnb turn_l t_b_next3 vddd vss accumulator_mux2
Xbtreg3 t_b_next3 pulse rst rstb t_b3 vddd vss accumulator_record_flop
Xbtmux4 fired2 t_b4 turnb turn_l t_b_next4 vddd vss accumulator_mux2
Xbtreg4 t_b_next4 pulse rst rstb t_b4 vddd vss accumulator_record_flop

* stretch copies, one on the rising edge of each ring phase
Xcopy0 stretch ph0 copy0 copyb0 vddd vss accumulator_copy_flop
Xcopy1 stretch ph1 copy1 copyb1 vddd vss accumulator_copy_flop
Xcopy2 stretch ph2 copy2 copyb2 vddd vss accumulator_copy_flop
Xcopy3 stretch ph3 copy3 copyb3 vddd vss accumulator_copy_flop
Xcopy4 stretch ph4 copy4 copyb4 vddd vss accumulator_copy_flop
Xcopy5 stretch ph5 copy5 copyb5 vddd vss accumulator_copy_flop
Xcopy6 stretch ph6 copy6 copyb6 vddd vss accumulator_copy_flop
Xcopy7 stretch ph7 copy7 copyb7 vddd vss accumulator_copy_flop

* depth in force, decoded for the amount
Xd0b depth_cur0 depth_cur0b vddd vss accumulator_inv
Xd1b depth_cur1 depth_cur1b vddd vss accumulator_inv
Xdepth1n depth_cur0 depth_cur1b depth_one_b vddd vss accumulator_nand2
Xdepth1 depth_one_b depth_one vddd vss accumulator_inv
Xdepth2n depth_cur1 depth_cur0b depth_two_b vddd vss accumulator_nand2
Xdepth2 depth_two_b depth_two vddd vss accumulator_inv
Xdepthz depth_one depth_two depth_any_b vddd vss accumulator_nor2

* Each path's amount comes from the copy taken two steps before its coming edge. That edge's
* cell is the other path's target before its own amount. A path's select follows it while the
* mux shows the other path and holds it from the close before that edge to the close after it,
* so the copy is the last input to arrive. The copy then has until the latches close, about 4
* steps after the edge, and it drives the pick through one pass gate and two gates.

* path A copy select
Xahold0 x_b0b selectb select rst rstb held_a0 held_a0b vddd vss accumulator_hold_latch
Xahold1 x_b1b selectb select rst rstb held_a1 held_a1b vddd vss accumulator_hold_latch
Xahold2 x_b2b selectb select rst rstb held_a2 held_a2b vddd vss accumulator_hold_latch
Xahold3 x_b3b selectb select rst rstb held_a3 held_a3b vddd vss accumulator_hold_latch
Xahold4 x_b4b selectb select rst rstb held_a4 held_a4b vddd vss accumulator_hold_latch
Xahold5 x_b5b selectb select rst rstb held_a5 held_a5b vddd vss accumulator_hold_latch
Xahold6 x_b6b selectb select rst rstb held_a6 held_a6b vddd vss accumulator_hold_latch
Xahold7 x_b7b selectb select rst rstb held_a7 held_a7b vddd vss accumulator_hold_latch
Xapick_copy0 copy6 copied_a held_a0 held_a0b vddd vss accumulator_copy_select
Xapick_copyb0 copyb6 copiedb_a held_a0 held_a0b vddd vss accumulator_copy_select
Xapick_copy1 copy7 copied_a held_a1 held_a1b vddd vss accumulator_copy_select
Xapick_copyb1 copyb7 copiedb_a held_a1 held_a1b vddd vss accumulator_copy_select
Xapick_copy2 copy0 copied_a held_a2 held_a2b vddd vss accumulator_copy_select
Xapick_copyb2 copyb0 copiedb_a held_a2 held_a2b vddd vss accumulator_copy_select
Xapick_copy3 copy1 copied_a held_a3 held_a3b vddd vss accumulator_copy_select
Xapick_copyb3 copyb1 copiedb_a held_a3 held_a3b vddd vss accumulator_copy_select
Xapick_copy4 copy2 copied_a held_a4 held_a4b vddd vss accumulator_copy_select
Xapick_copyb4 copyb2 copiedb_a held_a4 held_a4b vddd vss accumulator_copy_select
Xapick_copy5 copy3 copied_a held_a5 held_a5b vddd vss accumulator_copy_select
Xapick_copyb5 copyb3 copiedb_a held_a5 held_a5b vddd vss accumulator_copy_select
Xapick_copy6 copy4 copied_a held_a6 held_a6b vddd vss accumulator_copy_select
Xapick_copyb6 copyb4 copiedb_a held_a6 held_a6b vddd vss accumulator_copy_select
Xapick_copy7 copy5 copied_a held_a7 held_a7b vddd vss accumulator_copy_select
Xapick_copyb7 copyb5 copiedb_a held_a7 held_a7b vddd vss accumulator_copy_select
* path A select nodes parked in reset, when no copy is selected
XMapark copied_a rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMaparkb copiedb_a rstb vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* path A rotate selects, a depth of 3 selects no slip
Xar1n copied_a depth_one r_a1n vddd vss accumulator_nand2
Xar1 r_a1n rot_a1 vddd vss accumulator_inv_x8
Xar2n copied_a depth_two r_a2n vddd vss accumulator_nand2
Xar2 r_a2n rot_a2 vddd vss accumulator_inv_x8
Xar0n copiedb_a depth_any_b r_a0n vddd vss accumulator_nor2
Xar0 r_a0n rot_a0 vddd vss accumulator_inv_x8

* path B copy select
Xbhold0 x_a0b select selectb rst rstb held_b0 held_b0b vddd vss accumulator_hold_latch
Xbhold1 x_a1b select selectb rst rstb held_b1 held_b1b vddd vss accumulator_hold_latch
Xbhold2 x_a2b select selectb rst rstb held_b2 held_b2b vddd vss accumulator_hold_latch
Xbhold3 x_a3b select selectb rst rstb held_b3 held_b3b vddd vss accumulator_hold_latch
Xbhold4 x_a4b select selectb rst rstb held_b4 held_b4b vddd vss accumulator_hold_latch
Xbhold5 x_a5b select selectb rst rstb held_b5 held_b5b vddd vss accumulator_hold_latch
Xbhold6 x_a6b select selectb rst rstb held_b6 held_b6b vddd vss accumulator_hold_latch
Xbhold7 x_a7b select selectb rst rstb held_b7 held_b7b vddd vss accumulator_hold_latch
Xbpick_copy0 copy6 copied_b held_b0 held_b0b vddd vss accumulator_copy_select
Xbpick_copyb0 copyb6 copiedb_b held_b0 held_b0b vddd vss accumulator_copy_select
Xbpick_copy1 copy7 copied_b held_b1 held_b1b vddd vss accumulator_copy_select
Xbpick_copyb1 copyb7 copiedb_b held_b1 held_b1b vddd vss accumulator_copy_select
Xbpick_copy2 copy0 copied_b held_b2 held_b2b vddd vss accumulator_copy_select
Xbpick_copyb2 copyb0 copiedb_b held_b2 held_b2b vddd vss accumulator_copy_select
Xbpick_copy3 copy1 copied_b held_b3 held_b3b vddd vss accumulator_copy_select
Xbpick_copyb3 copyb1 copiedb_b held_b3 held_b3b vddd vss accumulator_copy_select
Xbpick_copy4 copy2 copied_b held_b4 held_b4b vddd vss accumulator_copy_select
Xbpick_copyb4 copyb2 copiedb_b held_b4 held_b4b vddd vss accumulator_copy_select
Xbpick_copy5 copy3 copied_b held_b5 held_b5b vddd vss accumulator_copy_select
Xbpick_copyb5 copyb3 copiedb_b held_b5 held_b5b vddd vss accumulator_copy_select
Xbpick_copy6 copy4 copied_b held_b6 held_b6b vddd vss accumulator_copy_select
Xbpick_copyb6 copyb4 copiedb_b held_b6 held_b6b vddd vss accumulator_copy_select
Xbpick_copy7 copy5 copied_b held_b7 held_b7b vddd vss accumulator_copy_select
Xbpick_copyb7 copyb5 copiedb_b held_b7 held_b7b vddd vss accumulator_copy_select
* path B select nodes parked in reset, when no copy is selected
XMbpark copied_b rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbparkb copiedb_b rstb vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* path B rotate selects, a depth of 3 selects no slip
Xbr1n copied_b depth_one r_b1n vddd vss accumulator_nand2
Xbr1 r_b1n rot_b1 vddd vss accumulator_inv_x8
Xbr2n copied_b depth_two r_b2n vddd vss accumulator_nand2
Xbr2 r_b2n rot_b2 vddd vss accumulator_inv_x8
Xbr0n copiedb_b depth_any_b r_b0n vddd vss accumulator_nor2
Xbr0 r_b0n rot_b0 vddd vss accumulator_inv_x8

* Each path keeps the amount of its own half-period for the other path's next sum. A latch
* follows the amount while that path's window is open and holds it from the close.
Xakeep_n latch_en selectb keep_an vddd vss accumulator_nand2
Xakeep keep_an keep_a vddd vss accumulator_inv
Xbkeep_n latch_en select keep_bn vddd vss accumulator_nand2
Xbkeep keep_bn keep_b vddd vss accumulator_inv
Xas0 r_a1n keep_an keep_a rst rstb s_a0 s_a0b vddd vss accumulator_hold_latch
Xas1 r_a2n keep_an keep_a rst rstb s_a1 s_a1b vddd vss accumulator_hold_latch
Xbs0 r_b1n keep_bn keep_b rst rstb s_b0 s_b0b vddd vss accumulator_hold_latch
Xbs1 r_b2n keep_bn keep_b rst rstb s_b1 s_b1b vddd vss accumulator_hold_latch

* rotate selects for the other path's sums, which have a whole period
Xao0 s_a1 s_a0 rox_a0 vddd vss accumulator_nor2_x6
Xao1 s_a1 s_a0b rox_a1 vddd vss accumulator_nor2_x6
Xao2 s_a1b rox_a2 vddd vss accumulator_inv_x6
Xbo0 s_b1 s_b0 rox_b0 vddd vss accumulator_nor2_x6
Xbo1 s_b1 s_b0b rox_b1 vddd vss accumulator_nor2_x6
Xbo2 s_b1b rox_b2 vddd vss accumulator_inv_x6

* path A sum of target and step
Xaadd0 t_a0 sum_a0 vss ac1 z_a0 vddd vss accumulator_adder
Xaadd1 t_a1 sum_a1 ac1 ac2 z_a1 vddd vss accumulator_adder
Xaadd2 t_a2 sum_a2 ac2 ac3 z_a2 vddd vss accumulator_adder
Xaadd3 t_a3 sum_a3 ac3 ac4 z_a3 vddd vss accumulator_adder
Xaadd4 t_a4 sum_a4 ac4 ac5 z_a4 vddd vss accumulator_adder
* path A decode
Xazb0 z_a2 z_a2b vddd vss accumulator_inv_x2
Xazb1 z_a3 z_a3b vddd vss accumulator_inv_x2
Xazb2 z_a4 z_a4b vddd vss accumulator_inv_x2
Xadec0 z_a2b z_a3b z_a4b dec_a0b vddd vss accumulator_nand3_x2
Xadeci0 dec_a0b dec_a0 vddd vss accumulator_inv_x2
Xadec1 z_a2 z_a3b z_a4b dec_a1b vddd vss accumulator_nand3_x2
Xadeci1 dec_a1b dec_a1 vddd vss accumulator_inv_x2
Xadec2 z_a2b z_a3 z_a4b dec_a2b vddd vss accumulator_nand3_x2
Xadeci2 dec_a2b dec_a2 vddd vss accumulator_inv_x2
Xadec3 z_a2 z_a3 z_a4b dec_a3b vddd vss accumulator_nand3_x2
Xadeci3 dec_a3b dec_a3 vddd vss accumulator_inv_x2
Xadec4 z_a2b z_a3b z_a4 dec_a4b vddd vss accumulator_nand3_x2
Xadeci4 dec_a4b dec_a4 vddd vss accumulator_inv_x2
Xadec5 z_a2 z_a3b z_a4 dec_a5b vddd vss accumulator_nand3_x2
Xadeci5 dec_a5b dec_a5 vddd vss accumulator_inv_x2
Xadec6 z_a2b z_a3 z_a4 dec_a6b vddd vss accumulator_nand3_x2
Xadeci6 dec_a6b dec_a6 vddd vss accumulator_inv_x2
Xadec7 z_a2 z_a3 z_a4 dec_a7b vddd vss accumulator_nand3_x2
Xadeci7 dec_a7b dec_a7 vddd vss accumulator_inv_x2
* path A adds the other path's slip, then picks by its own
Xax0 dec_a0 rox_b0 dec_a7 rox_b1 dec_a6 rox_b2 x_a0b vddd vss accumulator_aoi222
Xaxi0 x_a0b x_a0 vddd vss accumulator_inv_x4
Xax1 dec_a1 rox_b0 dec_a0 rox_b1 dec_a7 rox_b2 x_a1b vddd vss accumulator_aoi222
Xaxi1 x_a1b x_a1 vddd vss accumulator_inv_x4
Xax2 dec_a2 rox_b0 dec_a1 rox_b1 dec_a0 rox_b2 x_a2b vddd vss accumulator_aoi222
Xaxi2 x_a2b x_a2 vddd vss accumulator_inv_x4
Xax3 dec_a3 rox_b0 dec_a2 rox_b1 dec_a1 rox_b2 x_a3b vddd vss accumulator_aoi222
Xaxi3 x_a3b x_a3 vddd vss accumulator_inv_x4
Xax4 dec_a4 rox_b0 dec_a3 rox_b1 dec_a2 rox_b2 x_a4b vddd vss accumulator_aoi222
Xaxi4 x_a4b x_a4 vddd vss accumulator_inv_x4
Xax5 dec_a5 rox_b0 dec_a4 rox_b1 dec_a3 rox_b2 x_a5b vddd vss accumulator_aoi222
Xaxi5 x_a5b x_a5 vddd vss accumulator_inv_x4
Xax6 dec_a6 rox_b0 dec_a5 rox_b1 dec_a4 rox_b2 x_a6b vddd vss accumulator_aoi222
Xaxi6 x_a6b x_a6 vddd vss accumulator_inv_x4
Xax7 dec_a7 rox_b0 dec_a6 rox_b1 dec_a5 rox_b2 x_a7b vddd vss accumulator_aoi222
Xaxi7 x_a7b x_a7 vddd vss accumulator_inv_x4
* path A pick, active low on the bus
Xapick0 x_a0 rot_a0 x_a7 rot_a1 x_a6 rot_a2 pick_a0 vddd vss accumulator_aoi222_x2
Xapick1 x_a1 rot_a0 x_a0 rot_a1 x_a7 rot_a2 pick_a1 vddd vss accumulator_aoi222_x2
Xapick2 x_a2 rot_a0 x_a1 rot_a1 x_a0 rot_a2 pick_a2 vddd vss accumulator_aoi222_x2
Xapick3 x_a3 rot_a0 x_a2 rot_a1 x_a1 rot_a2 pick_a3 vddd vss accumulator_aoi222_x2
Xapick4 x_a4 rot_a0 x_a3 rot_a1 x_a2 rot_a2 pick_a4 vddd vss accumulator_aoi222_x2
Xapick5 x_a5 rot_a0 x_a4 rot_a1 x_a3 rot_a2 pick_a5 vddd vss accumulator_aoi222_x2
Xapick6 x_a6 rot_a0 x_a5 rot_a1 x_a4 rot_a2 pick_a6 vddd vss accumulator_aoi222_x2
Xapick7 x_a7 rot_a0 x_a6 rot_a1 x_a5 rot_a2 pick_a7 vddd vss accumulator_aoi222_x2

* path B sum of target and step
Xbadd0 t_b0 sum_b0 vss bc1 z_b0 vddd vss accumulator_adder
Xbadd1 t_b1 sum_b1 bc1 bc2 z_b1 vddd vss accumulator_adder
Xbadd2 t_b2 sum_b2 bc2 bc3 z_b2 vddd vss accumulator_adder
Xbadd3 t_b3 sum_b3 bc3 bc4 z_b3 vddd vss accumulator_adder
Xbadd4 t_b4 sum_b4 bc4 bc5 z_b4 vddd vss accumulator_adder
* path B decode
Xbzb0 z_b2 z_b2b vddd vss accumulator_inv_x2
Xbzb1 z_b3 z_b3b vddd vss accumulator_inv_x2
Xbzb2 z_b4 z_b4b vddd vss accumulator_inv_x2
Xbdec0 z_b2b z_b3b z_b4b dec_b0b vddd vss accumulator_nand3_x2
Xbdeci0 dec_b0b dec_b0 vddd vss accumulator_inv_x2
Xbdec1 z_b2 z_b3b z_b4b dec_b1b vddd vss accumulator_nand3_x2
Xbdeci1 dec_b1b dec_b1 vddd vss accumulator_inv_x2
Xbdec2 z_b2b z_b3 z_b4b dec_b2b vddd vss accumulator_nand3_x2
Xbdeci2 dec_b2b dec_b2 vddd vss accumulator_inv_x2
Xbdec3 z_b2 z_b3 z_b4b dec_b3b vddd vss accumulator_nand3_x2
Xbdeci3 dec_b3b dec_b3 vddd vss accumulator_inv_x2
Xbdec4 z_b2b z_b3b z_b4 dec_b4b vddd vss accumulator_nand3_x2
Xbdeci4 dec_b4b dec_b4 vddd vss accumulator_inv_x2
Xbdec5 z_b2 z_b3b z_b4 dec_b5b vddd vss accumulator_nand3_x2
Xbdeci5 dec_b5b dec_b5 vddd vss accumulator_inv_x2
Xbdec6 z_b2b z_b3 z_b4 dec_b6b vddd vss accumulator_nand3_x2
Xbdeci6 dec_b6b dec_b6 vddd vss accumulator_inv_x2
Xbdec7 z_b2 z_b3 z_b4 dec_b7b vddd vss accumulator_nand3_x2
Xbdeci7 dec_b7b dec_b7 vddd vss accumulator_inv_x2
* path B adds the other path's slip, then picks by its own
Xbx0 dec_b0 rox_a0 dec_b7 rox_a1 dec_b6 rox_a2 x_b0b vddd vss accumulator_aoi222
Xbxi0 x_b0b x_b0 vddd vss accumulator_inv_x4
Xbx1 dec_b1 rox_a0 dec_b0 rox_a1 dec_b7 rox_a2 x_b1b vddd vss accumulator_aoi222
Xbxi1 x_b1b x_b1 vddd vss accumulator_inv_x4
Xbx2 dec_b2 rox_a0 dec_b1 rox_a1 dec_b0 rox_a2 x_b2b vddd vss accumulator_aoi222
Xbxi2 x_b2b x_b2 vddd vss accumulator_inv_x4
Xbx3 dec_b3 rox_a0 dec_b2 rox_a1 dec_b1 rox_a2 x_b3b vddd vss accumulator_aoi222
Xbxi3 x_b3b x_b3 vddd vss accumulator_inv_x4
Xbx4 dec_b4 rox_a0 dec_b3 rox_a1 dec_b2 rox_a2 x_b4b vddd vss accumulator_aoi222
Xbxi4 x_b4b x_b4 vddd vss accumulator_inv_x4
Xbx5 dec_b5 rox_a0 dec_b4 rox_a1 dec_b3 rox_a2 x_b5b vddd vss accumulator_aoi222
Xbxi5 x_b5b x_b5 vddd vss accumulator_inv_x4
Xbx6 dec_b6 rox_a0 dec_b5 rox_a1 dec_b4 rox_a2 x_b6b vddd vss accumulator_aoi222
Xbxi6 x_b6b x_b6 vddd vss accumulator_inv_x4
Xbx7 dec_b7 rox_a0 dec_b6 rox_a1 dec_b5 rox_a2 x_b7b vddd vss accumulator_aoi222
Xbxi7 x_b7b x_b7 vddd vss accumulator_inv_x4
* path B pick, active low on the bus
Xbpick0 x_b0 rot_b0 x_b7 rot_b1 x_b6 rot_b2 pick_b0 vddd vss accumulator_aoi222_x2
Xbpick1 x_b1 rot_b0 x_b0 rot_b1 x_b7 rot_b2 pick_b1 vddd vss accumulator_aoi222_x2
Xbpick2 x_b2 rot_b0 x_b1 rot_b1 x_b0 rot_b2 pick_b2 vddd vss accumulator_aoi222_x2
Xbpick3 x_b3 rot_b0 x_b2 rot_b1 x_b1 rot_b2 pick_b3 vddd vss accumulator_aoi222_x2
Xbpick4 x_b4 rot_b0 x_b3 rot_b1 x_b2 rot_b2 pick_b4 vddd vss accumulator_aoi222_x2
Xbpick5 x_b5 rot_b0 x_b4 rot_b1 x_b3 rot_b2 pick_b5 vddd vss accumulator_aoi222_x2
Xbpick6 x_b6 rot_b0 x_b5 rot_b1 x_b4 rot_b2 pick_b6 vddd vss accumulator_aoi222_x2
Xbpick7 x_b7 rot_b0 x_b6 rot_b1 x_b5 rot_b2 pick_b7 vddd vss accumulator_aoi222_x2

* wire estimates
Cw_pick_a0 pick_a0 vss 8f
Cw_pick_a1 pick_a1 vss 8f
Cw_pick_a2 pick_a2 vss 8f
Cw_pick_a3 pick_a3 vss 8f
Cw_pick_a4 pick_a4 vss 8f
Cw_pick_a5 pick_a5 vss 8f
Cw_pick_a6 pick_a6 vss 8f
Cw_pick_a7 pick_a7 vss 8f
Cw_pick_b0 pick_b0 vss 8f
Cw_pick_b1 pick_b1 vss 8f
Cw_pick_b2 pick_b2 vss 8f
Cw_pick_b3 pick_b3 vss 8f
Cw_pick_b4 pick_b4 vss 8f
Cw_pick_b5 pick_b5 vss 8f
Cw_pick_b6 pick_b6 vss 8f
Cw_pick_b7 pick_b7 vss 8f
Cw_rot_a0 rot_a0 vss 6f
Cw_rox_a0 rox_a0 vss 6f
Cw_rot_a1 rot_a1 vss 6f
Cw_rox_a1 rox_a1 vss 6f
Cw_rot_a2 rot_a2 vss 6f
Cw_rox_a2 rox_a2 vss 6f
Cw_rot_b0 rot_b0 vss 6f
Cw_rox_b0 rox_b0 vss 6f
Cw_rot_b1 rot_b1 vss 6f
Cw_rox_b1 rox_b1 vss 6f
Cw_rot_b2 rot_b2 vss 6f
Cw_rox_b2 rox_b2 vss 6f
Cw_fired0 fired0 vss 4f
Cw_stretch stretch vss 10f
Cw_copied_a copied_a vss 4f
Cw_copiedb_a copiedb_a vss 4f
Cw_copied_b copied_b vss 4f
Cw_copiedb_b copiedb_b vss 4f
Cw_fired1 fired1 vss 4f
Cw_fired2 fired2 vss 4f
.ends accumulator
