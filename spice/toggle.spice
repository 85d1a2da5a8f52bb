* Output toggle and reset synchroniser

.subckt toggle_inv a y vddd vss
* minimum size, logic
XM1 y a vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM2 y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends toggle_inv

.subckt toggle_inv_x2 a y vddd vss
* drives the turn mux or the buffer
XM1 y a vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XM2 y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends toggle_inv_x2

.subckt toggle_inv_x3 a y vddd vss
* first stage of the clock driver
XM1 y a vddd vddd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XM2 y a vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
.ends toggle_inv_x3

.subckt toggle_nand2 a b y vddd vss
* stacked nfets widened for the series pair
XM1 y a mid vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XM2 mid b vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
* minimum pull-up
XM3 y a vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM4 y b vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends toggle_nand2

.subckt toggle_nand2_x3 a b y vddd vss
* stacked nfets widened for the series pair
XM1 y a mid vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XM2 mid b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
* minimum pull-up
XM3 y a vddd vddd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XM4 y b vddd vddd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
.ends toggle_nand2_x3

.subckt toggle_nor2_x3 a b y vddd vss
* minimum pull-down
XM1 y a vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XM2 y b vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* stacked pfets widened for the series pair
XM3 y a mid vddd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.462 as=1.462 pd=10.66 ps=10.66
XM4 mid b vddd vddd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.462 as=1.462 pd=10.66 ps=10.66
.ends toggle_nor2_x3

.subckt toggle_dffr d clk rst rstb q vddd vss
* local clock inverter, sized for the wide slave gate
XM1 clkb clk vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XM2 clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* master, open while clk is low, wide pass for a short setup
XM3 d clkb m1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM4 d clk m1 vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* master store, forced to d = 0 by reset, wide to drive the slave quickly
XM5 m2 m1 mn vss sky130_fd_pr__nfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
XM6 mn rstb vss vss sky130_fd_pr__nfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
XM7 m2 m1 vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XM8 m2 rstb vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* clocked master keeper
XM9 tmp m2 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM10 m1 clkb tmp vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM11 m1 clk tmn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM12 tmn m2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* slave, open while clk is high, wide for a short clock to q
XM13 m2 clk s1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM14 m2 clkb s1 vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* slave store, q forced low by reset
XM15 q s1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM16 q rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM17 q s1 sp vddd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XM18 sp rst vddd vddd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
* clocked slave keeper
XM19 tsp q vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM20 s1 clk tsp vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM21 s1 clkb tsn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM22 tsn q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends toggle_dffr

.subckt toggle_dffr_select d clk rst rstb q vddd vss
* local clock inverter, sized for the wide slave gate
XM1 clkb clk vddd vddd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XM2 clkb clk vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* master, open while clk is low, wide pass for a short setup
XM3 d clkb m1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM4 d clk m1 vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* master store, forced to d = 0 by reset, wide to drive the slave quickly
XM5 m2 m1 mn vss sky130_fd_pr__nfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
XM6 mn rstb vss vss sky130_fd_pr__nfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
XM7 m2 m1 vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XM8 m2 rstb vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* clocked master keeper
XM9 tmp m2 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM10 m1 clkb tmp vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM11 m1 clk tmn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM12 tmn m2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* slave, open while clk is high, wide for a short clock to q
XM13 m2 clk s1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XM14 m2 clkb s1 vddd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* slave store, q forced low by reset
XM15 q s1 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XM16 q rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM17 q s1 sp vddd sky130_fd_pr__pfet_01v8 w=3.78 l=0.15 ad=1.096 as=1.096 pd=8.14 ps=8.14
XM18 sp rst vddd vddd sky130_fd_pr__pfet_01v8 w=3.78 l=0.15 ad=1.096 as=1.096 pd=8.14 ps=8.14
* clocked slave keeper
XM19 tsp q vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM20 s1 clk tsp vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM21 s1 clkb tsn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM22 tsn q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends toggle_dffr_select

.subckt toggle_sync_flop d clk rst rstb q vddd vss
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
.ends toggle_sync_flop

.subckt toggle_tick_driver a y vddd vss
* drives about 35 flop clocks
XM1 y a vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=7
XM2 y a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3
.ends toggle_tick_driver

.subckt toggle_turn_driver a y vddd vss
* drives the turn and enable muxes
XM1 y a vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=5
XM2 y a vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=2
.ends toggle_turn_driver

.subckt toggle pulse rstb aux0 aux4 run tick turn select selectb latch_en latch_enb drive vddd vss
* run request synchroniser
* rstb is asynchronous to the ring. Two flops on phase 0 release the path select, and a third on
* the following phase 4 releases the latches and paths 4 steps later, so the select is out of reset
* well before the closing latches clock it. They are clocked from the copies of phases 0 and 4 that
* also clock comparator cores c and d, so they add no load to the selector's phase lines.
Xreq rstb request_b vddd vss toggle_inv
Xsync1 vddd aux0 request_b rstb sync1 vddd vss toggle_sync_flop
Xsync2 sync1 aux0 request_b rstb select_run vddd vss toggle_sync_flop
Xsync3 select_run aux4 request_b rstb run_q vddd vss toggle_sync_flop
Xrunb run_q run_b vddd vss toggle_inv_x2
Xrun run_b run vddd vss toggle_inv_x3
Xselrst select_run select_rst vddd vss toggle_inv

* reset
Xrst run rst vddd vss toggle_inv

* clock for the paths
Xpb pulse pulse_b vddd vss toggle_inv_x3
Xtick pulse_b tick vddd vss toggle_tick_driver

* toggle, clocked by the pulse itself
Xflop state_b pulse rst run state vddd vss toggle_dffr
Xsb state state_b vddd vss toggle_inv_x3
Xturn state_b turn vddd vss toggle_turn_driver
Xdrive state_b drive vddd vss toggle_inv_x2

* path select
* The select moves to the next incoming path as the latches close, so the mux already shows that
* path when they open after the next edge. It is held on path A until phase 0 and moves to path B
* when the latches close at the release.
Xsel state_b select_clock select_rst select_run select_q vddd vss toggle_dffr_select
* selectb comes straight from the flop, one stage ahead of select, to shorten the switch to path B.
* While the two overlap, the mux shows the fired cell or none, which is harmless.
Xselp select_q select_pre vddd vss toggle_inv_x3
Xselect select_pre select vddd vss toggle_turn_driver
Xselectb select_q selectb vddd vss toggle_turn_driver

* latch window
Xwin pulse window_b vddd vss toggle_inv_x3
Xwinb window_b window vddd vss toggle_inv_x3
* Hold the latches open in reset, so the ring phases alone arm cell 0.
Xen window_b run latch_en vddd vss toggle_nand2_x3
Xenb window rst latch_enb vddd vss toggle_nor2_x3
* An unloaded copy of latch_enb clocks the select, so it moves as soon as the latches close.
Xselclk window rst select_clock vddd vss toggle_nor2_x3

* wire estimates
Cw_tick tick vss 30f
Cw_turn turn vss 30f
Cw_select select vss 20f
Cw_selectb selectb vss 20f
Cw_latch_enb latch_enb vss 12f
Cw_latch_en latch_en vss 12f
Cw_run run vss 30f
Cw_drive drive vss 3f
.ends toggle
