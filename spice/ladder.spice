* Preset ladder

* Tap k lies at vdda (24 + k)/76, so code 14 is vdda/2 (vmid) and the taps reach 0.6 to 1.2 V at
* either end of the supply range, in steps of vdda/76. Code 31 gives the code 30 tap.
.subckt ladder code4 code3 code2 code1 code0 vpreset vdda vss

* Code complements
XI0 c0b code0 vdda vss ladder_inv
XI1 c1b code1 vdda vss ladder_inv
XI2 c2b code2 vdda vss ladder_inv
XI3 c3b code3 vdda vss ladder_inv
XI4 c4b code4 vdda vss ladder_inv

* String
* 24 units under code 0 and 22 over code 30, all drawn as the tap units for the ratio
XRB1 vss s10 vss ladder_ten
XRB2 s10 s20 vss ladder_ten
XRB3 s20 s21 vss ladder_unit
XRB4 s21 s22 vss ladder_unit
XRB5 s22 s23 vss ladder_unit
XRB6 s23 t0 vss ladder_unit
XRT1 t30 s70 vdda ladder_ten
XRT2 s70 s80 vdda ladder_ten
XRT3 s80 s81 vdda ladder_unit
XRT4 s81 vdda vdda ladder_unit
XR1 t0 t1 vss ladder_unit
XR2 t1 t2 vss ladder_unit
XR3 t2 t3 vss ladder_unit
XR4 t3 t4 vss ladder_unit
XR5 t4 t5 vss ladder_unit
XR6 t5 t6 vss ladder_unit
XR7 t6 t7 vss ladder_unit
XR8 t7 t8 vss ladder_unit
XR9 t8 t9 vss ladder_unit
XR10 t9 t10 vss ladder_unit
XR11 t10 t11 vss ladder_unit
XR12 t11 t12 vss ladder_unit
XR13 t12 t13 vss ladder_unit
XR14 t13 t14 vss ladder_unit
XR15 t14 t15 vss ladder_unit
XR16 t15 t16 vss ladder_unit
XR17 t16 t17 vss ladder_unit
XR18 t17 t18 vss ladder_unit
XR19 t18 t19 vss ladder_unit
XR20 t19 t20 vss ladder_unit
XR21 t20 t21 vss ladder_unit
XR22 t21 t22 vss ladder_unit
XR23 t22 t23 vss ladder_unit
XR24 t23 t24 vss ladder_unit
XR25 t24 t25 vss ladder_unit
XR26 t25 t26 vss ladder_unit
XR27 t26 t27 vss ladder_unit
XR28 t27 t28 vss ladder_unit
XR29 t28 t29 vss ladder_unit
XR30 t29 t30 vss ladder_unit

* First level, code0
XA0 t0 t1 a0 code0 c0b vdda vss ladder_pick
XA1 t2 t3 a1 code0 c0b vdda vss ladder_pick
XA2 t4 t5 a2 code0 c0b vdda vss ladder_pick
XA3 t6 t7 a3 code0 c0b vdda vss ladder_pick
XA4 t8 t9 a4 code0 c0b vdda vss ladder_pick
XA5 t10 t11 a5 code0 c0b vdda vss ladder_pick
XA6 t12 t13 a6 code0 c0b vdda vss ladder_pick
XA7 t14 t15 a7 code0 c0b vdda vss ladder_pick
XA8 t16 t17 a8 code0 c0b vdda vss ladder_pick
XA9 t18 t19 a9 code0 c0b vdda vss ladder_pick
XA10 t20 t21 a10 code0 c0b vdda vss ladder_pick
XA11 t22 t23 a11 code0 c0b vdda vss ladder_pick
XA12 t24 t25 a12 code0 c0b vdda vss ladder_pick
XA13 t26 t27 a13 code0 c0b vdda vss ladder_pick
XA14 t28 t29 a14 code0 c0b vdda vss ladder_pick
XA15 t30 t30 a15 code0 c0b vdda vss ladder_pick

* Second level, code1
XB0 a0 a1 b0 code1 c1b vdda vss ladder_pick
XB1 a2 a3 b1 code1 c1b vdda vss ladder_pick
XB2 a4 a5 b2 code1 c1b vdda vss ladder_pick
XB3 a6 a7 b3 code1 c1b vdda vss ladder_pick
XB4 a8 a9 b4 code1 c1b vdda vss ladder_pick
XB5 a10 a11 b5 code1 c1b vdda vss ladder_pick
XB6 a12 a13 b6 code1 c1b vdda vss ladder_pick
XB7 a14 a15 b7 code1 c1b vdda vss ladder_pick

* Third level, code2
XC0 b0 b1 c0 code2 c2b vdda vss ladder_pick
XC1 b2 b3 c1 code2 c2b vdda vss ladder_pick
XC2 b4 b5 c2 code2 c2b vdda vss ladder_pick
XC3 b6 b7 c3 code2 c2b vdda vss ladder_pick

* Fourth level, code3
XD0 c0 c1 d0 code3 c3b vdda vss ladder_pick
XD1 c2 c3 d1 code3 c3b vdda vss ladder_pick

* Last level, code4
XE0 d0 d1 vpreset code4 c4b vdda vss ladder_pick

* wire estimate of the tree
Cw_tree vpreset vss 20f
.ends ladder

* Ten string units in series
.subckt ladder_ten a b body
XU1 a u1 body ladder_unit
XU2 u1 u2 body ladder_unit
XU3 u2 u3 body ladder_unit
XU4 u3 u4 body ladder_unit
XU5 u4 u5 body ladder_unit
XU6 u5 u6 body ladder_unit
XU7 u6 u7 body ladder_unit
XU8 u7 u8 body ladder_unit
XU9 u8 u9 body ladder_unit
XU10 u9 b body ladder_unit
.ends ladder_ten

* One string unit, about 280 ohm
* Wide and short, so the string stays near 21 kohm and the tap resistance under 5 kohm.
.subckt ladder_unit a b body
XR a b body sky130_fd_pr__res_high_po w=4 l=2.2
.ends ladder_unit

* Two-input transmission-gate pick, in1 when sel is high
.subckt ladder_pick in0 in1 out sel selb vdda vss
* Both halves are weak at mid-supply, so the devices are wide and the pfet is lvt.
XN0 in0 selb out vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XP0 in0 sel out vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XN1 in1 sel out vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XP1 in1 selb out vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends ladder_pick

.subckt ladder_inv y a vdda vss
* minimum size, static inputs
XP y a vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends ladder_inv
