Feedback divider bench
.param vdd=1.8
.options method=trap klu

* Supplies
Vdda vdda 0 {vdd}
Vss vss 0 0

* One case a clock frequency
.subckt divider_bench_case clk fb vdda vss period=2.5n vdd=1.8
Vsrc src vss pulse(0 {vdd} 1n 60p 60p {period/2-60p} {period})
Rsrc src node 500
* ring node stand-in loaded like the other phase buffers
Cnode node vss 5f
Xbuf node clk vdda vss phasebuf
Xdut clk fb vdda vss divider
* fb drives the PFD and the logic counter
Xpfd vss fb up upb dn dnb vdda vss pfd
Cup up vss 10f
Cupb upb vss 10f
Cdn dn vss 10f
Cdnb dnb vss 10f
Clogic fb vss 10f
.ends divider_bench_case

X150 clk150 fb150 vdda vss divider_bench_case period={1/150e6} vdd={vdd}
X400 clk400 fb400 vdda vss divider_bench_case period=2.5n vdd={vdd}
X600 clk600 fb600 vdda vss divider_bench_case period={1/600e6} vdd={vdd}
Xzero clkz fbz vdda vss divider_bench_case period=2.5n vdd={vdd}

* All-zero start of the last case
.ic v(xzero.xdut.q1)=0 v(xzero.xdut.q2)=0 v(xzero.xdut.q3)=0 v(xzero.xdut.q3b)=0 v(fbz)=0
.ic v(xzero.xdut.xs1.n1)=0 v(xzero.xdut.xs1.n2)=0 v(xzero.xdut.xs1.x)=0 v(xzero.xdut.xs1.y)=0 v(xzero.xdut.xs1.z)=0
.ic v(xzero.xdut.xs2.n1)=0 v(xzero.xdut.xs2.n2)=0 v(xzero.xdut.xs2.x)=0 v(xzero.xdut.xs2.y)=0 v(xzero.xdut.xs2.z)=0
.ic v(xzero.xdut.xs3.n1)=0 v(xzero.xdut.xs3.n2)=0 v(xzero.xdut.xs3.x)=0 v(xzero.xdut.xs3.y)=0 v(xzero.xdut.xs3.z)=0

.control
set num_threads=1
echo divider: transient at 150, 400 and 600 MHz, and from an all-zero start
tran 2p 240n 0 20p
let half = v(vdda)[0]/2

* Ratios from periods late in the run
* clock period averaged over eight cycles
foreach case 150 400 600
  meas tran tc1_$case when v(clk$case)=$&half rise=1 td=100n > /dev/null
  meas tran tc2_$case when v(clk$case)=$&half rise=9 td=100n > /dev/null
  meas tran tf1_$case when v(fb$case)=$&half rise=1 td=100n > /dev/null
  meas tran tf2_$case when v(fb$case)=$&half rise=2 td=100n > /dev/null
  let ratio = 8*(tf2_$case - tf1_$case)/(tc2_$case - tc1_$case)
  echo "divide_ratio_$case = $&ratio"
end
meas tran tc1_z when v(clkz)=$&half rise=1 td=100n > /dev/null
meas tran tc2_z when v(clkz)=$&half rise=9 td=100n > /dev/null
meas tran tf1_z when v(fbz)=$&half rise=1 td=100n > /dev/null
meas tran tf2_z when v(fbz)=$&half rise=2 td=100n > /dev/null
let ratio = 8*(tf2_z - tf1_z)/(tc2_z - tc1_z)
echo "divide_ratio_400_zero_start = $&ratio"

* Delay from the last clock edge before fb rises
let t_back = tf2_400 - (tc2_400 - tc1_400)/8
meas tran tc_edge when v(clk400)=$&half rise=1 td=$&t_back > /dev/null
let fb_delay_ps = (tf2_400 - tc_edge)*1e12
echo "fb_delay_ps = $&fb_delay_ps"

* Swing of fb
meas tran fb_max max v(fb400) from=100n to=240n > /dev/null
meas tran fb_min min v(fb400) from=100n to=240n > /dev/null
let fb_swing_pct = (fb_max - fb_min)/v(vdda)[0]*100
echo "fb_swing_pct = $&fb_swing_pct"
.endc
.end
