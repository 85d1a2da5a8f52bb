Word bench, tile clock at one programmed word
.param vdd=1.8
.param word=4
.include ../spice/selector.spice

* word bits from the parameter, in quarter steps
.param quarters={floor(word*4+0.5)}
.param bit4={floor(quarters/16)}
.param bit3={floor(quarters/8)-2*floor(quarters/16)}
.param bit2={floor(quarters/4)-2*floor(quarters/8)}
.param bit1={floor(quarters/2)-2*floor(quarters/4)}
.param bit0={quarters-2*floor(quarters/2)}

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

* word as the register block holds it, no stretch
Vword4 wsrc4 0 {bit4*vdd}
Rword4 wsrc4 word4 1k
Vword3 wsrc3 0 {bit3*vdd}
Rword3 wsrc3 word3 1k
Vword2 wsrc2 0 {bit2*vdd}
Rword2 wsrc2 word2 1k
Vword1 wsrc1 0 {bit1*vdd}
Rword1 wsrc1 word1 1k
Vword0 wsrc0 0 {bit0*vdd}
Rword0 wsrc0 word0 1k
Vdepth1 dsrc1 0 0
Rdepth1 dsrc1 depth1 1k
Vdepth0 dsrc0 0 {vdd}
Rdepth0 dsrc0 depth0 1k
Vload lsrc 0 0
Rload lsrc word_load 1k
Vstretch ssrc 0 0
Rstretch ssrc stretching 1k

* reset released on a ph4 rising edge
Vrstb rsrc 0 pwl(0n 0 14.2n 0 14.3n {vdd})
Rrstb rsrc rstb 1k

* selector and the tile clock root
Xselector ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 aux0 aux4 word4 word3 word2 word1 word0 depth1 depth0
+ word_load rstb stretching clk_out vddd 0 selector
Cload clk_out 0 1p

.save v(clk_out)
.options method=trap klu
.tran 10p 90n 0 50p

.control
set num_threads=1
echo word: selector transient starting
run
echo word: transient done
set wr_vecnames
wrdata word_clk_out.txt v(clk_out)
.endc
.end
