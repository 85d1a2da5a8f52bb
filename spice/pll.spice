* Phase-locked ring

.subckt pll ref_in band2 band1 band0 code1 code0 en preset preset_code4 preset_code3 preset_code2 preset_code1 preset_code0
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 clk_a clk_b clk_c clk_d ref fb vctrl pfd_dn vdda vss

* reference, detector, pump and filter
xrefbuf ref_in ref vdda vss refbuf
xpfd ref fb up upb dn dnb vdda vss pfd
* dn for the logic's missed-reference detector
* minimum pair, so dn sees about 1.5 fF beside its 10 fF of pump switch gates
xdn1 dn dn_n vdda vss pfd_inv wn=0.42 wp=0.42 l=0.15
xdn2 dn_n pfd_dn vdda vss pfd_inv wn=0.42 wp=0.84 l=0.15
xbias ipump itail vmid vmid_high vdda vss bias
xpump up upb dn dnb ipump code1 code0 en vctrl vdda vss pump
xladder preset_code4 preset_code3 preset_code2 preset_code1 preset_code0 vpreset vdda vss ladder
xfilter vctrl preset vpreset vdda vss filter

* ring
xring vctrl band2 band1 band0 itail p0 p1 p2 p3 n0 n1 n2 n3 vdda vss ring

* selector phase buffers
xph0 p0 ph0 vdda vss phasebuf
xph1 n1 ph1 vdda vss phasebuf
xph2 p2 ph2 vdda vss phasebuf
xph3 n3 ph3 vdda vss phasebuf
xph4 n0 ph4 vdda vss phasebuf
xph5 p1 ph5 vdda vss phasebuf
xph6 n2 ph6 vdda vss phasebuf
xph7 p3 ph7 vdda vss phasebuf

* Give every ring node a second buffer, so the divider and comparator taps load it like the others.
* The divider's buffer also clocks comparator core c on phase 0.
xaux0 p0 clk_c vdda vss phasebuf
xaux1 n1 dummy1 vdda vss phasebuf
xaux2 p2 clk_a vdda vss phasebuf
xaux3 n3 dummy3 vdda vss phasebuf
xaux4 n0 clk_d vdda vss phasebuf
xaux5 p1 dummy5 vdda vss phasebuf
xaux6 n2 clk_b vdda vss phasebuf
xaux7 p3 dummy7 vdda vss phasebuf

* divider
xdivider clk_c fb vdda vss divider

* phase line wire estimates
cw_ph0 ph0 vss 25f
cw_ph1 ph1 vss 25f
cw_ph2 ph2 vss 25f
cw_ph3 ph3 vss 25f
cw_ph4 ph4 vss 25f
cw_ph5 ph5 vss 25f
cw_ph6 ph6 vss 25f
cw_ph7 ph7 vss 25f
cw_clk_a clk_a vss 15f
cw_clk_b clk_b vss 15f
cw_clk_c clk_c vss 20f
cw_clk_d clk_d vss 15f
cw_pfd_dn pfd_dn vss 15f
.ends pll
