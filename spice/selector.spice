* Flying-adder selector

.subckt selector ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 aux0 aux4 word4 word3 word2 word1 word0 depth1 depth0 word_load rstb stretching clk_out vddd vss
* two accumulator paths and the stretch copies
Xaccumulator pulse tick turn word4 word3 word2 word1 word0 depth1 depth0 word_load stretching
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 select selectb latch_en latch_enb run
+ armedb7 armedb6 armedb5 armedb4 armedb3 armedb2 armedb1 armedb0
+ pick_a7 pick_a6 pick_a5 pick_a4 pick_a3 pick_a2 pick_a1 pick_a0
+ pick_b7 pick_b6 pick_b5 pick_b4 pick_b3 pick_b2 pick_b1 pick_b0 vddd vss accumulator

* latches, phase cells and pulse line
Xphase_mux ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
+ pick_a7 pick_a6 pick_a5 pick_a4 pick_a3 pick_a2 pick_a1 pick_a0
+ pick_b7 pick_b6 pick_b5 pick_b4 pick_b3 pick_b2 pick_b1 pick_b0
+ select selectb latch_en latch_enb run
+ armedb7 armedb6 armedb5 armedb4 armedb3 armedb2 armedb1 armedb0 pulse vddd vss phase_mux

* run synchroniser, turn, path select and latch window
Xtoggle pulse rstb aux0 aux4 run tick turn select selectb latch_en latch_enb drive vddd vss toggle

* tile clock root
Xclock_buffer drive clk_out vddd vss clock_buffer
.ends selector
