* Droop comparator

.subckt comparator_inv in out vdda vss
* minimum size, static levels
XMP out in vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends comparator_inv

.subckt comparator_nand4 a b c d out vdda vss
* near minimum, drives the stretch latch's set gate
XMPA out a vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPB out b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPC out c vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPD out d vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* stack of four at four times the width, only the release of a trip goes through it
XMNA out a m1 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMNB m1 b m2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMNC m2 c m3 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMND m3 d vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends comparator_nand4

.subckt comparator_nand2 a b out vdda vss
* near minimum, drives one gate
XMPA out a vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPB out b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* stacked pair at twice the width
XMNA out a mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNB mid b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends comparator_nand2

.subckt comparator_nor2 a b out vdda vss
* stacked pmos at four times the width
XMPA mid a vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMPB out b mid vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* minimum
XMNA out a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNB out b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends comparator_nor2

.subckt comparator_select low high sel selb out vdda
* pmos only, every level passed sits within 0.5 V of vdda
XMLOW out sel low vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMHIGH out selb high vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends comparator_select

.subckt comparator_mux16 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 b3 b2 b1 b0 out vdda vss
* complement of each select bit
Xinv3 b3 b3b vdda vss comparator_inv
Xinv2 b2 b2b vdda vss comparator_inv
Xinv1 b1 b1b vdda vss comparator_inv
Xinv0 b0 b0b vdda vss comparator_inv

* stage on b0
Xs0_0 t0 t1 b0 b0b s0_0 vdda comparator_select
Xs0_1 t2 t3 b0 b0b s0_1 vdda comparator_select
Xs0_2 t4 t5 b0 b0b s0_2 vdda comparator_select
Xs0_3 t6 t7 b0 b0b s0_3 vdda comparator_select
Xs0_4 t8 t9 b0 b0b s0_4 vdda comparator_select
Xs0_5 t10 t11 b0 b0b s0_5 vdda comparator_select
Xs0_6 t12 t13 b0 b0b s0_6 vdda comparator_select
Xs0_7 t14 t15 b0 b0b s0_7 vdda comparator_select

* stage on b1
Xs1_0 s0_0 s0_1 b1 b1b s1_0 vdda comparator_select
Xs1_1 s0_2 s0_3 b1 b1b s1_1 vdda comparator_select
Xs1_2 s0_4 s0_5 b1 b1b s1_2 vdda comparator_select
Xs1_3 s0_6 s0_7 b1 b1b s1_3 vdda comparator_select

* stage on b2
Xs2_0 s1_0 s1_1 b2 b2b s2_0 vdda comparator_select
Xs2_1 s1_2 s1_3 b2 b2b s2_1 vdda comparator_select

* stage on b3
Xs3_0 s2_0 s2_1 b3 b3b out vdda comparator_select
.ends comparator_mux16

.subckt comparator_mux32 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 b4 b3 b2 b1 b0 out vdda vss
* complement of each select bit
Xinv4 b4 b4b vdda vss comparator_inv
Xinv3 b3 b3b vdda vss comparator_inv
Xinv2 b2 b2b vdda vss comparator_inv
Xinv1 b1 b1b vdda vss comparator_inv
Xinv0 b0 b0b vdda vss comparator_inv

* stage on b0
Xs0_0 t0 t1 b0 b0b s0_0 vdda comparator_select
Xs0_1 t2 t3 b0 b0b s0_1 vdda comparator_select
Xs0_2 t4 t5 b0 b0b s0_2 vdda comparator_select
Xs0_3 t6 t7 b0 b0b s0_3 vdda comparator_select
Xs0_4 t8 t9 b0 b0b s0_4 vdda comparator_select
Xs0_5 t10 t11 b0 b0b s0_5 vdda comparator_select
Xs0_6 t12 t13 b0 b0b s0_6 vdda comparator_select
Xs0_7 t14 t15 b0 b0b s0_7 vdda comparator_select
Xs0_8 t16 t17 b0 b0b s0_8 vdda comparator_select
Xs0_9 t18 t19 b0 b0b s0_9 vdda comparator_select
Xs0_10 t20 t21 b0 b0b s0_10 vdda comparator_select
Xs0_11 t22 t23 b0 b0b s0_11 vdda comparator_select
Xs0_12 t24 t25 b0 b0b s0_12 vdda comparator_select
Xs0_13 t26 t27 b0 b0b s0_13 vdda comparator_select
Xs0_14 t28 t29 b0 b0b s0_14 vdda comparator_select
Xs0_15 t30 t31 b0 b0b s0_15 vdda comparator_select

* stage on b1
Xs1_0 s0_0 s0_1 b1 b1b s1_0 vdda comparator_select
Xs1_1 s0_2 s0_3 b1 b1b s1_1 vdda comparator_select
Xs1_2 s0_4 s0_5 b1 b1b s1_2 vdda comparator_select
Xs1_3 s0_6 s0_7 b1 b1b s1_3 vdda comparator_select
Xs1_4 s0_8 s0_9 b1 b1b s1_4 vdda comparator_select
Xs1_5 s0_10 s0_11 b1 b1b s1_5 vdda comparator_select
Xs1_6 s0_12 s0_13 b1 b1b s1_6 vdda comparator_select
Xs1_7 s0_14 s0_15 b1 b1b s1_7 vdda comparator_select

* stage on b2
Xs2_0 s1_0 s1_1 b2 b2b s2_0 vdda comparator_select
Xs2_1 s1_2 s1_3 b2 b2b s2_1 vdda comparator_select
Xs2_2 s1_4 s1_5 b2 b2b s2_2 vdda comparator_select
Xs2_3 s1_6 s1_7 b2 b2b s2_3 vdda comparator_select

* stage on b3
Xs3_0 s2_0 s2_1 b3 b3b s3_0 vdda comparator_select
Xs3_1 s2_2 s2_3 b3 b3b s3_1 vdda comparator_select

* stage on b4
Xs4_0 s3_0 s3_1 b4 b4b out vdda comparator_select
.ends comparator_mux32

.subckt comparator_core inp inn trimp trimn clk trip held_b vdda vss
* tail sized for a 150 ps decision at the ss corner
XMT tail clk vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* input pair, small to limit kickback into the preamplifier
XM1 p inp tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2 q inn tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
* trim pair, equal to the input pair, so an 8 mV ladder step is 2 mV at the preamplifier input
XM1T p trimp tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2T q trimn tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
* regenerative nmos, half the input width
XM3 x y p vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4 y x q vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* regenerative pmos
XM5 x y vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6 y x vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* precharge, both output and both internal nodes
XM7 x clk vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM8 y clk vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM9 p clk vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM10 q clk vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Buffer both outputs alike
* The latch gates load x and y differently with its state, so equal inverters isolate them to avoid a decision memory.
Xbufx x x_b vdda vss comparator_inv
Xbufy y y_b vdda vss comparator_inv

* Hold the last decision, y low is a trip
* held_b is also a port. It falls one gate after a trip and sets the stretch latch ahead of the
* output buffers, and held carries the first buffer, so both sides of the latch stay loaded alike.
Xset x_b held_b held vdda vss comparator_nor2
Xreset y_b held held_b vdda vss comparator_nor2

* Buffer the output
Xbuf1 held held_n vdda vss comparator_inv
Xbuf2 held_n trip vdda vss comparator_inv
.ends comparator_core

.subckt comparator_nand3 a b c out vdda vss
* Keep the drains on out smaller than in the two-input gate, so a trip on a sets the stretch latch no later.
* a sets the latch, near minimum
XMPA out a vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* b and c are slow inputs, minimum
XMPB out b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPC out c vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum stack, only a release pulls out low and it has a reference cycle to do so
XMNA out a m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNB m1 b m2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNC m2 c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends comparator_nand3

.subckt comparator vtile vavg clk_a clk_b clk_c clk_d threshold3 threshold2 threshold1 threshold0 trim_a4 trim_a3 trim_a2 trim_a1 trim_a0 trim_b4 trim_b3 trim_b2 trim_b1 trim_b0 trim_c4 trim_c3 trim_c2 trim_c1 trim_c0 trim_d4 trim_d3 trim_d2 trim_d1 trim_d0 trim_mode clear release hold_stretch trip trip_a trip_b trip_c trip_d trip_seen stretching vdda vss

* Sense divider on vtile
* Its ratio copies droop_average against the tap string, which cancels the string's drop across the average resistor.
* The 2 kohm units keep the sensed node at 3.6 kohm, so it follows a 10 mV/ns dip within 0.1 ns.
XRDT0 vtile dt1 vss sky130_fd_pr__res_high_po w=2.85 l=16.67
XRDT1 dt1 vsense vss sky130_fd_pr__res_high_po w=2.85 l=16.67
XRDB0 vsense db1 vss sky130_fd_pr__res_high_po w=2.85 l=16.67
XRDB1 db1 db2 vss sky130_fd_pr__res_high_po w=2.85 l=16.67
XRDB2 db2 db3 vss sky130_fd_pr__res_high_po w=2.85 l=16.67
XRDB3 db3 db4 vss sky130_fd_pr__res_high_po w=2.85 l=16.67
XRDB4 db4 db5 vss sky130_fd_pr__res_high_po w=2.85 l=16.67
XRDB5 db5 db6 vss sky130_fd_pr__res_high_po w=2.85 l=16.67
XRDB6 db6 db7 vss sky130_fd_pr__res_high_po w=2.85 l=16.67
XRDB7 db7 db8 vss sky130_fd_pr__res_high_po w=2.85 l=16.67
XRDB8 db8 db9 vss sky130_fd_pr__res_high_po w=2.85 l=16.67
XRDB9 db9 db10 vss sky130_fd_pr__res_high_po w=2.85 l=16.67
XRDB10 db10 db11 vss sky130_fd_pr__res_high_po w=2.85 l=16.67
XRDB11 db11 db12 vss sky130_fd_pr__res_high_po w=2.85 l=16.67
XRDB12 db12 db13 vss sky130_fd_pr__res_high_po w=2.85 l=16.67
XRDB13 db13 db14 vss sky130_fd_pr__res_high_po w=2.85 l=16.67
XRDB14 db14 db15 vss sky130_fd_pr__res_high_po w=2.85 l=16.67
XRDB15 db15 db16 vss sky130_fd_pr__res_high_po w=2.85 l=16.67
XRDB16 db16 db17 vss sky130_fd_pr__res_high_po w=2.85 l=16.67
XRDB17 db17 db18 vss sky130_fd_pr__res_high_po w=2.85 l=16.67
XRDB18 db18 db19 vss sky130_fd_pr__res_high_po w=2.85 l=16.67
XRDB19 db19 vss vss sky130_fd_pr__res_high_po w=2.85 l=16.67

* Threshold tap string on vavg
* The 50 um units match droop_average, and each 4.68 um step is a ninth of a unit, 5 mV at 1.8 V.
XRTH0 vavg tt0 vss sky130_fd_pr__res_high_po w=0.35 l=4.68
XRTH1 tt0 tap0 vss sky130_fd_pr__res_high_po w=0.35 l=4.68
XRTS0 tap0 tap1 vss sky130_fd_pr__res_high_po w=0.35 l=4.68
XRTS1 tap1 tap2 vss sky130_fd_pr__res_high_po w=0.35 l=4.68
XRTS2 tap2 tap3 vss sky130_fd_pr__res_high_po w=0.35 l=4.68
XRTS3 tap3 tap4 vss sky130_fd_pr__res_high_po w=0.35 l=4.68
XRTS4 tap4 tap5 vss sky130_fd_pr__res_high_po w=0.35 l=4.68
XRTS5 tap5 tap6 vss sky130_fd_pr__res_high_po w=0.35 l=4.68
XRTS6 tap6 tap7 vss sky130_fd_pr__res_high_po w=0.35 l=4.68
XRTS7 tap7 tap8 vss sky130_fd_pr__res_high_po w=0.35 l=4.68
XRTS8 tap8 tap9 vss sky130_fd_pr__res_high_po w=0.35 l=4.68
XRTS9 tap9 tap10 vss sky130_fd_pr__res_high_po w=0.35 l=4.68
XRTS10 tap10 tap11 vss sky130_fd_pr__res_high_po w=0.35 l=4.68
XRTS11 tap11 tap12 vss sky130_fd_pr__res_high_po w=0.35 l=4.68
XRTS12 tap12 tap13 vss sky130_fd_pr__res_high_po w=0.35 l=4.68
XRTS13 tap13 tap14 vss sky130_fd_pr__res_high_po w=0.35 l=4.68
XRTS14 tap14 tap15 vss sky130_fd_pr__res_high_po w=0.35 l=4.68
XRTR tap15 tr0 vss sky130_fd_pr__res_high_po w=0.35 l=4.68
XRTU0 tr0 tr1 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRTU1 tr1 tr2 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRTU2 tr2 tr3 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRTU3 tr3 tr4 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRTU4 tr4 tr5 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRTU5 tr5 tr6 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRTU6 tr6 tr7 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRTU7 tr7 tr8 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRTU8 tr8 tr9 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRTU9 tr9 tr10 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRTU10 tr10 tr11 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRTU11 tr11 tr12 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRTU12 tr12 tr13 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRTU13 tr13 tr14 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRTU14 tr14 tr15 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRTU15 tr15 tr16 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRTU16 tr16 tr17 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRTU17 tr17 tr18 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRTU18 tr18 tr19 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRTU19 tr19 tr20 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRTU20 tr20 tr21 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRTU21 tr21 tr22 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRTU22 tr22 tr23 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRTU23 tr23 tr24 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRTU24 tr24 tr25 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRTU25 tr25 tr26 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRTU26 tr26 tr27 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRTU27 tr27 tr28 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRTU28 tr28 tr29 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRTU29 tr29 tr30 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRTU30 tr30 tr31 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRTU31 tr31 tr32 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRTU32 tr32 tr33 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRTU33 tr33 tr34 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRTU34 tr34 tr35 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRTU35 tr35 tr36 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRTU36 tr36 tr37 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRTU37 tr37 vss vss sky130_fd_pr__res_high_po w=0.35 l=50

* Select the threshold
Xthreshold tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 threshold3 threshold2 threshold1 threshold0 vref vdda vss comparator_mux16
* holds vref against kickback, 0.5 pF
XCREF vref vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* Trim ladder, 8 mV steps around 0.86 vdda
XRLH vdda lt31 vss sky130_fd_pr__res_high_po w=0.35 l=14.1
XRL31 lt31 lt30 vss sky130_fd_pr__res_high_po w=2.85 l=6.7
XRL30 lt30 lt29 vss sky130_fd_pr__res_high_po w=2.85 l=6.7
XRL29 lt29 lt28 vss sky130_fd_pr__res_high_po w=2.85 l=6.7
XRL28 lt28 lt27 vss sky130_fd_pr__res_high_po w=2.85 l=6.7
XRL27 lt27 lt26 vss sky130_fd_pr__res_high_po w=2.85 l=6.7
XRL26 lt26 lt25 vss sky130_fd_pr__res_high_po w=2.85 l=6.7
XRL25 lt25 lt24 vss sky130_fd_pr__res_high_po w=2.85 l=6.7
XRL24 lt24 lt23 vss sky130_fd_pr__res_high_po w=2.85 l=6.7
XRL23 lt23 lt22 vss sky130_fd_pr__res_high_po w=2.85 l=6.7
XRL22 lt22 lt21 vss sky130_fd_pr__res_high_po w=2.85 l=6.7
XRL21 lt21 lt20 vss sky130_fd_pr__res_high_po w=2.85 l=6.7
XRL20 lt20 lt19 vss sky130_fd_pr__res_high_po w=2.85 l=6.7
XRL19 lt19 lt18 vss sky130_fd_pr__res_high_po w=2.85 l=6.7
XRL18 lt18 lt17 vss sky130_fd_pr__res_high_po w=2.85 l=6.7
XRL17 lt17 lt16 vss sky130_fd_pr__res_high_po w=2.85 l=6.7
XRL16 lt16 lt15 vss sky130_fd_pr__res_high_po w=2.85 l=6.7
XRL15 lt15 lt14 vss sky130_fd_pr__res_high_po w=2.85 l=6.7
XRL14 lt14 lt13 vss sky130_fd_pr__res_high_po w=2.85 l=6.7
XRL13 lt13 lt12 vss sky130_fd_pr__res_high_po w=2.85 l=6.7
XRL12 lt12 lt11 vss sky130_fd_pr__res_high_po w=2.85 l=6.7
XRL11 lt11 lt10 vss sky130_fd_pr__res_high_po w=2.85 l=6.7
XRL10 lt10 lt9 vss sky130_fd_pr__res_high_po w=2.85 l=6.7
XRL9 lt9 lt8 vss sky130_fd_pr__res_high_po w=2.85 l=6.7
XRL8 lt8 lt7 vss sky130_fd_pr__res_high_po w=2.85 l=6.7
XRL7 lt7 lt6 vss sky130_fd_pr__res_high_po w=2.85 l=6.7
XRL6 lt6 lt5 vss sky130_fd_pr__res_high_po w=2.85 l=6.7
XRL5 lt5 lt4 vss sky130_fd_pr__res_high_po w=2.85 l=6.7
XRL4 lt4 lt3 vss sky130_fd_pr__res_high_po w=2.85 l=6.7
XRL3 lt3 lt2 vss sky130_fd_pr__res_high_po w=2.85 l=6.7
XRL2 lt2 lt1 vss sky130_fd_pr__res_high_po w=2.85 l=6.7
XRL1 lt1 lt0 vss sky130_fd_pr__res_high_po w=2.85 l=6.7
XRLL0 lt0 ll1 vss sky130_fd_pr__res_high_po w=0.35 l=80.4
XRLL1 ll1 vss vss sky130_fd_pr__res_high_po w=0.35 l=80.4

* Trim code of core a
Xtrim_a lt0 lt1 lt2 lt3 lt4 lt5 lt6 lt7 lt8 lt9 lt10 lt11 lt12 lt13 lt14 lt15 lt16 lt17 lt18 lt19 lt20 lt21 lt22 lt23 lt24 lt25 lt26 lt27 lt28 lt29 lt30 lt31 trim_a4 trim_a3 trim_a2 trim_a1 trim_a0 trimp_a vdda vss comparator_mux32
XCTP_a trimp_a vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* Mid code for the other trim input, through an equal mux so both see the same kickback
Xmid_a lt0 lt1 lt2 lt3 lt4 lt5 lt6 lt7 lt8 lt9 lt10 lt11 lt12 lt13 lt14 lt15 lt16 lt17 lt18 lt19 lt20 lt21 lt22 lt23 lt24 lt25 lt26 lt27 lt28 lt29 lt30 lt31 vdda vss vss vss vss trimn_a vdda vss comparator_mux32
XCTN_a trimn_a vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* Trim code of core b
Xtrim_b lt0 lt1 lt2 lt3 lt4 lt5 lt6 lt7 lt8 lt9 lt10 lt11 lt12 lt13 lt14 lt15 lt16 lt17 lt18 lt19 lt20 lt21 lt22 lt23 lt24 lt25 lt26 lt27 lt28 lt29 lt30 lt31 trim_b4 trim_b3 trim_b2 trim_b1 trim_b0 trimp_b vdda vss comparator_mux32
XCTP_b trimp_b vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* Mid code for the other trim input, through an equal mux so both see the same kickback
Xmid_b lt0 lt1 lt2 lt3 lt4 lt5 lt6 lt7 lt8 lt9 lt10 lt11 lt12 lt13 lt14 lt15 lt16 lt17 lt18 lt19 lt20 lt21 lt22 lt23 lt24 lt25 lt26 lt27 lt28 lt29 lt30 lt31 vdda vss vss vss vss trimn_b vdda vss comparator_mux32
XCTN_b trimn_b vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* Trim code of core c
Xtrim_c lt0 lt1 lt2 lt3 lt4 lt5 lt6 lt7 lt8 lt9 lt10 lt11 lt12 lt13 lt14 lt15 lt16 lt17 lt18 lt19 lt20 lt21 lt22 lt23 lt24 lt25 lt26 lt27 lt28 lt29 lt30 lt31 trim_c4 trim_c3 trim_c2 trim_c1 trim_c0 trimp_c vdda vss comparator_mux32
XCTP_c trimp_c vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* Mid code for the other trim input, through an equal mux so both see the same kickback
Xmid_c lt0 lt1 lt2 lt3 lt4 lt5 lt6 lt7 lt8 lt9 lt10 lt11 lt12 lt13 lt14 lt15 lt16 lt17 lt18 lt19 lt20 lt21 lt22 lt23 lt24 lt25 lt26 lt27 lt28 lt29 lt30 lt31 vdda vss vss vss vss trimn_c vdda vss comparator_mux32
XCTN_c trimn_c vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* Trim code of core d
Xtrim_d lt0 lt1 lt2 lt3 lt4 lt5 lt6 lt7 lt8 lt9 lt10 lt11 lt12 lt13 lt14 lt15 lt16 lt17 lt18 lt19 lt20 lt21 lt22 lt23 lt24 lt25 lt26 lt27 lt28 lt29 lt30 lt31 trim_d4 trim_d3 trim_d2 trim_d1 trim_d0 trimp_d vdda vss comparator_mux32
XCTP_d trimp_d vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* Mid code for the other trim input, through an equal mux so both see the same kickback
Xmid_d lt0 lt1 lt2 lt3 lt4 lt5 lt6 lt7 lt8 lt9 lt10 lt11 lt12 lt13 lt14 lt15 lt16 lt17 lt18 lt19 lt20 lt21 lt22 lt23 lt24 lt25 lt26 lt27 lt28 lt29 lt30 lt31 vdda vss vss vss vss trimn_d vdda vss comparator_mux32
XCTN_d trimn_d vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* Input switches
Xmode trim_mode trim_mode_b vdda vss comparator_inv
* wide for a fast vsense path
XMIN inp trim_mode vsense vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* shorts the core inputs after the tap
XMSH inp trim_mode_b vref vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Preamplifier
* It takes the kickback of every core on its symmetric loads, because the sensed input is fast and the tap is not.
* loads, wide for matching
XRPL1 vdda pre_n vss sky130_fd_pr__res_high_po w=1.41 l=65.35
XRPL2 vdda pre_p vss sky130_fd_pr__res_high_po w=1.41 l=65.35
* input pair, 0.5 um long for matching
XMPA1 pre_n inp pre_tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPA2 pre_p vref pre_tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* tail resistor sets 40 uA
XRPT pre_tail vss vss sky130_fd_pr__res_high_po w=1.41 l=92.0

* Cores on phases 2, 6, 0 and 4, so the tile supply is sampled every two phase steps
Xcore_a pre_p pre_n trimp_a trimn_a clk_a trip_a held_b_a vdda vss comparator_core
Xcore_b pre_p pre_n trimp_b trimn_b clk_b trip_b held_b_b vdda vss comparator_core
Xcore_c pre_p pre_n trimp_c trimn_c clk_c trip_c held_b_c vdda vss comparator_core
Xcore_d pre_p pre_n trimp_d trimn_d clk_d trip_d held_b_d vdda vss comparator_core
* wire estimate
Cw_clk_a clk_a vss 5f
* wire estimate
Cw_clk_b clk_b vss 5f
* wire estimate
Cw_clk_c clk_c vss 5f
* wire estimate
Cw_clk_d clk_d vss 5f

* Any core trips, taken from the latches ahead of the core output buffers
Xany held_b_a held_b_b held_b_c held_b_d trip vdda vss comparator_nand4
Xtrip trip trip_n vdda vss comparator_inv
Xclear clear clear_b vdda vss comparator_inv

* Hold the stretch latch reset during trim, so the search never leaves a stretch behind
Xrelease release trim_mode release_b vdda vss comparator_nor2
Xset trip trim_mode_b set_n vdda vss comparator_nand2

* Hold the stretch from a lost reference until lock
Xhold hold_stretch hold_n vdda vss comparator_inv

* Stretch latch, a trip or the hold wins over release
Xst1 stretch_q release_b stretch_hold vdda vss comparator_nand2
Xst2 set_n hold_n stretch_hold stretch_q vdda vss comparator_nand3
Xst3 stretch_q stretch_n vdda vss comparator_inv
Xst4 stretch_n stretching vdda vss comparator_inv
* wire estimate
Cw_stretching stretching vss 10f

* Sticky flag, a trip wins over clear
Xsn1 seen_q clear_b seen_hold vdda vss comparator_nand2
Xsn2 trip_n seen_hold seen_q vdda vss comparator_nand2
Xsn3 seen_q seen_n vdda vss comparator_inv
Xsn4 seen_n trip_seen vdda vss comparator_inv
.ends comparator
