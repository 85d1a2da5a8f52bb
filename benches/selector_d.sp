Selector case d, word change from 4 to 5.25
.param vdd=1.8
.include ../spice/selector.spice

* supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}

* eight 400 MHz ring phases through the phase buffers, with a second buffer on every node as in
* the loop; those on phases 0 and 4 clock the run synchroniser
Vring0 ring0 0 pulse(0 {vdd} 0.5000n 100p 100p 1.15n 2.5n)
Rring0 ring0 node0 300
Xphasebuf0 node0 ph0 vdda 0 phasebuf
Xaux0 node0 aux0 vdda 0 phasebuf
Vring1 ring1 0 pulse(0 {vdd} 0.8125n 100p 100p 1.15n 2.5n)
Rring1 ring1 node1 300
Xphasebuf1 node1 ph1 vdda 0 phasebuf
Xaux1 node1 aux1 vdda 0 phasebuf
Vring2 ring2 0 pulse(0 {vdd} 1.1250n 100p 100p 1.15n 2.5n)
Rring2 ring2 node2 300
Xphasebuf2 node2 ph2 vdda 0 phasebuf
Xaux2 node2 aux2 vdda 0 phasebuf
Vring3 ring3 0 pulse(0 {vdd} 1.4375n 100p 100p 1.15n 2.5n)
Rring3 ring3 node3 300
Xphasebuf3 node3 ph3 vdda 0 phasebuf
Xaux3 node3 aux3 vdda 0 phasebuf
Vring4 ring4 0 pulse(0 {vdd} 1.7500n 100p 100p 1.15n 2.5n)
Rring4 ring4 node4 300
Xphasebuf4 node4 ph4 vdda 0 phasebuf
Xaux4 node4 aux4 vdda 0 phasebuf
Vring5 ring5 0 pulse(0 {vdd} 2.0625n 100p 100p 1.15n 2.5n)
Rring5 ring5 node5 300
Xphasebuf5 node5 ph5 vdda 0 phasebuf
Xaux5 node5 aux5 vdda 0 phasebuf
Vring6 ring6 0 pulse(0 {vdd} 2.3750n 100p 100p 1.15n 2.5n)
Rring6 ring6 node6 300
Xphasebuf6 node6 ph6 vdda 0 phasebuf
Xaux6 node6 aux6 vdda 0 phasebuf
Vring7 ring7 0 pulse(0 {vdd} 2.6875n 100p 100p 1.15n 2.5n)
Rring7 ring7 node7 300
Xphasebuf7 node7 ph7 vdda 0 phasebuf
Xaux7 node7 aux7 vdda 0 phasebuf
* ring wire estimates, as in the phase-locked ring
Cw_ph0 ph0 0 25f
Cw_ph1 ph1 0 25f
Cw_ph2 ph2 0 25f
Cw_ph3 ph3 0 25f
Cw_ph4 ph4 0 25f
Cw_ph5 ph5 0 25f
Cw_ph6 ph6 0 25f
Cw_ph7 ph7 0 25f

* word and depth as the register block holds them
Vword4 word4_src 0 {vdd}
Rword4 word4_src word4 1k
Vword3 word3_src 0 0
Rword3 word3_src word3 1k
Vword2 word2_src 0 pwl(0 0 6n 0 6.1n {vdd})
Rword2 word2_src word2 1k
Vword1 word1_src 0 0
Rword1 word1_src word1 1k
Vword0 word0_src 0 pwl(0 0 6n 0 6.1n {vdd})
Rword0 word0_src word0 1k
Vdepth1 depth1_src 0 0
Rdepth1 depth1_src depth1 1k
Vdepth0 depth0_src 0 {vdd}
Rdepth0 depth0_src depth0 1k
Vload load_src 0 pwl(0 0 6.5n 0 6.6n {vdd} 10.5n {vdd} 10.6n 0)
Rload load_src word_load 1k

* run request, asynchronous to the ring
Vrstb rstb_src 0 pwl(0 0 0.1n 0 0.2n {vdd})
Rrstb rstb_src rstb 1k

* stretch request
Vstretch stretch_src 0 0
Rstretch stretch_src stretching 1k

* selector and the tile clock root
Xselector ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 aux0 aux4 word4 word3 word2 word1 word0 depth1 depth0
+ word_load rstb stretching clk_out vddd 0 selector
Cload clk_out 0 1p

* keep only what the measurements read
.save v(clk_out) v(xselector.pulse) v(xselector.latch_en) v(stretching)
+ v(xselector.xphase_mux.d0) v(xselector.xphase_mux.d1) v(xselector.xphase_mux.d2) v(xselector.xphase_mux.d3) v(xselector.xphase_mux.d4) v(xselector.xphase_mux.d5) v(xselector.xphase_mux.d6) v(xselector.xphase_mux.d7)
+ v(xselector.armedb0) v(xselector.armedb1) v(xselector.armedb2) v(xselector.armedb3) v(xselector.armedb4) v(xselector.armedb5) v(xselector.armedb6) v(xselector.armedb7)
+ v(xselector.xaccumulator.copy0) v(xselector.xaccumulator.copy1) v(xselector.xaccumulator.copy2) v(xselector.xaccumulator.copy3) v(xselector.xaccumulator.copy4) v(xselector.xaccumulator.copy5) v(xselector.xaccumulator.copy6) v(xselector.xaccumulator.copy7)
+ v(xselector.xaccumulator.held_a0) v(xselector.xaccumulator.held_a1) v(xselector.xaccumulator.held_a2) v(xselector.xaccumulator.held_a3) v(xselector.xaccumulator.held_a4) v(xselector.xaccumulator.held_a5) v(xselector.xaccumulator.held_a6) v(xselector.xaccumulator.held_a7) v(xselector.xaccumulator.held_b0) v(xselector.xaccumulator.held_b1) v(xselector.xaccumulator.held_b2) v(xselector.xaccumulator.held_b3) v(xselector.xaccumulator.held_b4) v(xselector.xaccumulator.held_b5) v(xselector.xaccumulator.held_b6) v(xselector.xaccumulator.held_b7)
+ v(xselector.select) v(xselector.xaccumulator.rot_a0) v(xselector.xaccumulator.rot_a1) v(xselector.xaccumulator.rot_a2) v(xselector.xaccumulator.rot_b0) v(xselector.xaccumulator.rot_b1) v(xselector.xaccumulator.rot_b2)
.options method=trap klu
.tran 10p 26n 0 50p

.control
set num_threads=1
set wr_vecnames
echo selector_d: transient starting
run
rusage all
echo selector_d: transient done
wrdata selector_d.txt v(clk_out) v(xselector.pulse) v(xselector.latch_en) v(stretching) v(xselector.xphase_mux.d0) v(xselector.xphase_mux.d1) v(xselector.xphase_mux.d2) v(xselector.xphase_mux.d3) v(xselector.xphase_mux.d4) v(xselector.xphase_mux.d5) v(xselector.xphase_mux.d6) v(xselector.xphase_mux.d7) v(xselector.armedb0) v(xselector.armedb1) v(xselector.armedb2) v(xselector.armedb3) v(xselector.armedb4) v(xselector.armedb5) v(xselector.armedb6) v(xselector.armedb7) v(xselector.xaccumulator.copy0) v(xselector.xaccumulator.copy1) v(xselector.xaccumulator.copy2) v(xselector.xaccumulator.copy3) v(xselector.xaccumulator.copy4) v(xselector.xaccumulator.copy5) v(xselector.xaccumulator.copy6) v(xselector.xaccumulator.copy7) v(xselector.xaccumulator.held_a0) v(xselector.xaccumulator.held_a1) v(xselector.xaccumulator.held_a2) v(xselector.xaccumulator.held_a3) v(xselector.xaccumulator.held_a4) v(xselector.xaccumulator.held_a5) v(xselector.xaccumulator.held_a6) v(xselector.xaccumulator.held_a7) v(xselector.xaccumulator.held_b0) v(xselector.xaccumulator.held_b1) v(xselector.xaccumulator.held_b2) v(xselector.xaccumulator.held_b3) v(xselector.xaccumulator.held_b4) v(xselector.xaccumulator.held_b5) v(xselector.xaccumulator.held_b6) v(xselector.xaccumulator.held_b7) v(xselector.select) v(xselector.xaccumulator.rot_a0) v(xselector.xaccumulator.rot_a1) v(xselector.xaccumulator.rot_a2) v(xselector.xaccumulator.rot_b0) v(xselector.xaccumulator.rot_b1) v(xselector.xaccumulator.rot_b2)
.endc
.end
