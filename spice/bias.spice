* Bias generator

.subckt bias ipump itail vmid vmid_high vdda vss

* Core mirror
* 10 uA a branch, wide enough to leave the driver its headroom at ss and -40 C
XP1 na vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8
XP2 nb vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8
XPD vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8

* Bipolar pair, 1 to 8
XQ1 vss vss na sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2 vss vss qb sky130_fd_pr__pnp_05v5_W0p68L0p68 m=8
* about 11 kohm, sets the PTAT share
XR2 nb qb vss sky130_fd_pr__res_generic_nd w=1 l=91

* VBE resistors, split at the amplifier taps
* The diffusion resistors move only 10% over the process corners, and their positive
* temperature coefficient is cancelled by the PTAT share of the current.
* The pair on na is drawn 4% longer. Below about 2 uA neither bipolar conducts and both
* sides are plain resistors, so this tilt lifts ta and drives the loop up out of that
* region, while in operation it moves the bipolar currents by under 2%.
XR1A na ta vss sky130_fd_pr__res_generic_nd w=0.5 l=417
XR1B ta vss vss sky130_fd_pr__res_generic_nd w=0.5 l=417
XR1C nb tb vss sky130_fd_pr__res_generic_nd w=0.5 l=400
XR1D tb vss vss sky130_fd_pr__res_generic_nd w=0.5 l=400

* Error amplifier
* 2.5 uA tail from the core mirror
XAT atail vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
XA1 ad ta atail atail sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
XA2 vbn tb atail atail sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
* one unit of XMN at its unit current
XA3 ad ad vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XA4 vbn ad vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* dominant pole, about 1 pF
XCC vbn vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* Loop driver
XMN vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8

* Start-up
* weak pull-down from the mid-supply tap, under 1 uA
* Two devices of L = 8 stand in for one of L = 16, because the kit's nfet model bin at L = 20 is invalid at ss.
XS1A st vmid sm vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS1B sm vmid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
* a quarter of a core branch, lifts st once the core runs
XS2 st vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
* lifts the driver gate while the core is off
XS3 vbn st vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Current outputs
* copy of XMN, 10 uA
XO1 ipump vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8
* two copies of XMN, 20 uA
XO2 itail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16

* Mid-supply taps from 18 equal units of about 9.9 kohm, so vmid and vmid_high each see about 45 kohm.
XRD1 vdda ra1 vss sky130_fd_pr__res_high_po w=1 l=30
XRD2 ra1 ra2 vss sky130_fd_pr__res_high_po w=1 l=30
XRD3 ra2 ra3 vss sky130_fd_pr__res_high_po w=1 l=30
XRD4 ra3 ra4 vss sky130_fd_pr__res_high_po w=1 l=30
XRD5 ra4 ra5 vss sky130_fd_pr__res_high_po w=1 l=30
XRD6 ra5 ra6 vss sky130_fd_pr__res_high_po w=1 l=30
XRD7 ra6 ra7 vss sky130_fd_pr__res_high_po w=1 l=30
XRD8 ra7 vmid_high vss sky130_fd_pr__res_high_po w=1 l=30
XRD9 vmid_high vmid vss sky130_fd_pr__res_high_po w=1 l=30
XRD10 vmid rc1 vss sky130_fd_pr__res_high_po w=1 l=30
XRD11 rc1 rc2 vss sky130_fd_pr__res_high_po w=1 l=30
XRD12 rc2 rc3 vss sky130_fd_pr__res_high_po w=1 l=30
XRD13 rc3 rc4 vss sky130_fd_pr__res_high_po w=1 l=30
XRD14 rc4 rc5 vss sky130_fd_pr__res_high_po w=1 l=30
XRD15 rc5 rc6 vss sky130_fd_pr__res_high_po w=1 l=30
XRD16 rc6 rc7 vss sky130_fd_pr__res_high_po w=1 l=30
XRD17 rc7 rc8 vss sky130_fd_pr__res_high_po w=1 l=30
XRD18 rc8 vss vss sky130_fd_pr__res_high_po w=1 l=30
.ends bias
