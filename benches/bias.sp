Bias start-up and outputs

.param vdd=1.8
.options method=trap klu

* supply ramp, loads on their own supply
Vdda vdda 0 pwl(0 0 10u {vdd})
Vlp vlp 0 pwl(0 0 10u {vdd})
Vlt vlt 0 pwl(0 0 10u {vdd})

Xbias ipump itail vmid vmid_high vdda 0 bias

* pump reference diode
XLP ipump ipump vlp vlp sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=10
* ring tail diode, as the ring's tail reference
XLT itail itail vlt vlt sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8
* filter preset switch and calibration inputs
Cmid vmid 0 1p
Cmidh vmid_high 0 1p

.control
set num_threads=1
echo "bias ramp transient"
tran 20n 30u 0 20n
let ip = -i(Vlp)*1e6
let it = -i(Vlt)*1e6
let pw = -i(Vdda)*v(vdda)*1e6
meas tran ipump_ua avg ip from=25u to=30u
meas tran itail_ua avg it from=25u to=30u
meas tran vmid avg v(vmid) from=25u to=30u
meas tran vmid_high avg v(vmid_high) from=25u to=30u
meas tran bias_power_uw avg pw from=25u to=30u
let thr = 0.9*ipump_ua
meas tran t_start when ip=$&thr rise=1
let start_us = t_start*1e6
echo "start_us = $&start_us"
meas tran ipump_max max ip from=25u to=30u
meas tran ipump_min min ip from=25u to=30u
let ipump_ripple_pct = 100*(ipump_max - ipump_min)/ipump_ua
echo "ipump_ripple_pct = $&ipump_ripple_pct"

* Check that the start-up kick has let go
let kick = v(vdda) - v(xbias.st)
meas tran v_kick avg kick from=25u to=30u
let startup_gate_mv = v_kick*1e3
echo "startup_gate_mv = $&startup_gate_mv"
.endc
.end
