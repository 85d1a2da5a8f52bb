* Loop filter with its resistor in three pieces, for the filter reader's tests
.subckt filter vctrl preset vpreset vdda vss
XR1A vctrl n1 vss sky130_fd_pr__res_high_po w=1 l=15
XR1B n1 vz vss sky130_fd_pr__res_high_po w=1 l=15
XR1C n1 vz vss sky130_fd_pr__res_high_po
+ w=1 l=15
XC1A vz vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XC1B vss vz sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XC2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XTN vctrl preset vpreset vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
Cw_vctrl vctrl vss 30f
.ends filter
