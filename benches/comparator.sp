Droop comparator bench
.param vdd=1.8
* Use KLU, because the default sparse solver takes twice as long
.options method=trap klu

* Supplies
Vdda vdda 0 {vdd}
Vss vss 0 0

* Tile supply through its route, a 30 mV step then 0.5 mV/ns down
* The step starts at 7.5 ns, a whole number of clock periods, once the preamplifier and the
* threshold tap have settled within 0.1 mV.
Vtile tile_src 0 pwl(0 {vdd} 7.5n {vdd} 9.5n {vdd-0.03} 109.5n {vdd-0.08})
Rtile tile_src vtile 50

* Core clocks on phases 2, 6, 0 and 4 of a 400 MHz ring
Vclka clka_src 0 pulse(0 {vdd} 0 100p 100p 1.15n 2.5n)
Rclka clka_src clk_a 200
Vclkb clkb_src 0 pulse(0 {vdd} 1.25n 100p 100p 1.15n 2.5n)
Rclkb clkb_src clk_b 200
Vclkc clkc_src 0 pulse(0 {vdd} 1.875n 100p 100p 1.15n 2.5n)
Rclkc clkc_src clk_c 200
Vclkd clkd_src 0 pulse(0 {vdd} 0.625n 100p 100p 1.15n 2.5n)
Rclkd clkd_src clk_d 200

* Threshold code 8, 50 mV
Vth3 th3_src 0 {vdd}
Rth3 th3_src threshold3 1k
Vth2 th2_src 0 0
Rth2 th2_src threshold2 1k
Vth1 th1_src 0 0
Rth1 th1_src threshold1 1k
Vth0 th0_src 0 0
Rth0 th0_src threshold0 1k

* Trim codes, set by the search below
Vta4 ta4_src 0 0
Rta4 ta4_src trim_a4 1k
Vta3 ta3_src 0 0
Rta3 ta3_src trim_a3 1k
Vta2 ta2_src 0 0
Rta2 ta2_src trim_a2 1k
Vta1 ta1_src 0 0
Rta1 ta1_src trim_a1 1k
Vta0 ta0_src 0 0
Rta0 ta0_src trim_a0 1k
Vtb4 tb4_src 0 0
Rtb4 tb4_src trim_b4 1k
Vtb3 tb3_src 0 0
Rtb3 tb3_src trim_b3 1k
Vtb2 tb2_src 0 0
Rtb2 tb2_src trim_b2 1k
Vtb1 tb1_src 0 0
Rtb1 tb1_src trim_b1 1k
Vtb0 tb0_src 0 0
Rtb0 tb0_src trim_b0 1k
Vtc4 tc4_src 0 0
Rtc4 tc4_src trim_c4 1k
Vtc3 tc3_src 0 0
Rtc3 tc3_src trim_c3 1k
Vtc2 tc2_src 0 0
Rtc2 tc2_src trim_c2 1k
Vtc1 tc1_src 0 0
Rtc1 tc1_src trim_c1 1k
Vtc0 tc0_src 0 0
Rtc0 tc0_src trim_c0 1k
Vtd4 td4_src 0 0
Rtd4 td4_src trim_d4 1k
Vtd3 td3_src 0 0
Rtd3 td3_src trim_d3 1k
Vtd2 td2_src 0 0
Rtd2 td2_src trim_d2 1k
Vtd1 td1_src 0 0
Rtd1 td1_src trim_d1 1k
Vtd0 td0_src 0 0
Rtd0 td0_src trim_d0 1k

* Mode and latch controls
Vmode mode_src 0 {vdd}
Rmode mode_src trim_mode 1k
Vclear clear_src 0 pulse(0 {vdd} 1n 100p 100p 2n 1)
Rclear clear_src clear 1k
Vrelease release_src 0 pulse(0 {vdd} 1n 100p 100p 2n 1)
Rrelease release_src release 1k
Vhold hold_src 0 0
Rhold hold_src hold_stretch 1k

* Device under test
Xavg vtile vavg vss droop_average
Xdut vtile vavg clk_a clk_b clk_c clk_d threshold3 threshold2 threshold1 threshold0
+ trim_a4 trim_a3 trim_a2 trim_a1 trim_a0 trim_b4 trim_b3 trim_b2 trim_b1 trim_b0
+ trim_c4 trim_c3 trim_c2 trim_c1 trim_c0 trim_d4 trim_d3 trim_d2 trim_d1 trim_d0
+ trim_mode clear release hold_stretch trip trip_a trip_b trip_c trip_d trip_seen stretching vdda vss comparator

* Logic and selector inputs
Ctrip trip 0 5f
Ctrip_a trip_a 0 5f
Ctrip_b trip_b 0 5f
Ctrip_c trip_c 0 5f
Ctrip_d trip_d 0 5f
Cseen trip_seen 0 5f
Cstretch stretching 0 10f

.control
set num_threads=1
op
let sup = v(vdda)
set vsup = "$&sup"
let half = sup/2
set vhalf = "$&half"
echo comparator: supply $vsup V, offset trim search with trim_mode high

* Search each core's trim by successive approximation
save trip_a trip_b trip_c trip_d stretching vtile vavg
let code = 0
set stretch_flag = "0"
set code_a = "0"
set code_b = "0"
set code_c = "0"
set code_d = "0"
set weight = "16"
foreach bit 4 3 2 1 0
  alter vta$bit dc = $vsup
  alter vtb$bit dc = $vsup
  alter vtc$bit dc = $vsup
  alter vtd$bit dc = $vsup

* Read each core's third decision, the first after the preamplifier has settled within 0.1 mV.
* Steps of at most 20 ps, as in the ramp: at 50 ps one mismatch sample at ff kept a wrong bit and tripped at 66 mV.
  tran 20p 8n 0 20p
  meas tran dec_a find v(trip_a) at=6.0n
  meas tran dec_d find v(trip_d) at=6.625n
  meas tran dec_b find v(trip_b) at=7.25n
  meas tran dec_c find v(trip_c) at=7.875n
  meas tran stretch_peak max v(stretching) from=1n to=8n
  if stretch_peak > $vhalf
    set stretch_flag = "1"
  end

* keep the bit while the core still trips
  if dec_a < $vhalf
    alter vta$bit dc = 0
  else
    let code = $code_a + $weight
    set code_a = "$&code"
  end
  if dec_b < $vhalf
    alter vtb$bit dc = 0
  else
    let code = $code_b + $weight
    set code_b = "$&code"
  end
  if dec_c < $vhalf
    alter vtc$bit dc = 0
  else
    let code = $code_c + $weight
    set code_c = "$&code"
  end
  if dec_d < $vhalf
    alter vtd$bit dc = 0
  else
    let code = $code_d + $weight
    set code_d = "$&code"
  end
  echo comparator: bit $bit done, codes $code_a $code_b $code_c $code_d
  let next = $weight/2
  set weight = "$&next"
  destroy all
end

* The trim search must leave no stretch behind
let stretch_in_trim = $stretch_flag
print stretch_in_trim

* Ramp vtile below its average with the trim in place
alter vmode dc = 0
echo comparator: threshold ramp

* Stop once every core has tripped, since the ramp only deepens after that.
* Steps of at most 20 ps: at 50 ps a core's regeneration can be crossed in two steps and its decision flip
* (cores c and d at ff tripped 15 mV early); 20 ps gives the trips of a 10 ps run within 1 uV.
stop when time > 7.5n when v(trip_a) > $vhalf when v(trip_b) > $vhalf when v(trip_c) > $vhalf when v(trip_d) > $vhalf
tran 20p 112.5n 0 20p
delete all
meas tran vtile0 find v(vtile) at=6.5n
meas tran vavg0 find v(vavg) at=6.5n

* Find the cores that trip before the step
let rest_a = -1
let rest_b = -1
let rest_c = -1
let rest_d = -1
meas tran rest_a find v(trip_a) at=7.5n
meas tran rest_b find v(trip_b) at=7.5n
meas tran rest_c find v(trip_c) at=7.5n
meas tran rest_d find v(trip_d) at=7.5n
if rest_a < -0.5
  echo "comparator: no level of core a before the step"
  quit 1
end
let early_a = 0
if rest_a > $vhalf
  echo "comparator: core a trips with no dip"
  let early_a = 1
end
if rest_b < -0.5
  echo "comparator: no level of core b before the step"
  quit 1
end
let early_b = 0
if rest_b > $vhalf
  echo "comparator: core b trips with no dip"
  let early_b = 1
end
if rest_c < -0.5
  echo "comparator: no level of core c before the step"
  quit 1
end
let early_c = 0
if rest_c > $vhalf
  echo "comparator: core c trips with no dip"
  let early_c = 1
end
if rest_d < -0.5
  echo "comparator: no level of core d before the step"
  quit 1
end
let early_d = 0
if rest_d > $vhalf
  echo "comparator: core d trips with no dip"
  let early_d = 1
end

* Find each core's first trip after the step
let t_a = -1
let t_b = -1
let t_c = -1
let t_d = -1
if early_a > 0.5
  let t_a = 7.5n
else
  meas tran t_a when v(trip_a)=$vhalf rise=1 td=7.5n
end
if early_b > 0.5
  let t_b = 7.5n
else
  meas tran t_b when v(trip_b)=$vhalf rise=1 td=7.5n
end
if early_c > 0.5
  let t_c = 7.5n
else
  meas tran t_c when v(trip_c)=$vhalf rise=1 td=7.5n
end
if early_d > 0.5
  let t_d = 7.5n
else
  meas tran t_d when v(trip_d)=$vhalf rise=1 td=7.5n
end
if t_a < 0
  echo "comparator: core a never tripped"
  quit 1
end
if t_b < 0
  echo "comparator: core b never tripped"
  quit 1
end
if t_c < 0
  echo "comparator: core c never tripped"
  quit 1
end
if t_d < 0
  echo "comparator: core d never tripped"
  quit 1
end

* Dip below the average at each core's sampling edge
let s_a = floor((t_a - 0.05n)/2.5n)*2.5n + 0.05n
let s_b = floor((t_b - 1.3n)/2.5n)*2.5n + 1.3n
let s_c = floor((t_c - 1.925n)/2.5n)*2.5n + 1.925n
let s_d = floor((t_d - 0.675n)/2.5n)*2.5n + 0.675n
meas tran vt_a find v(vtile) at=$&s_a
meas tran va_a find v(vavg) at=$&s_a
meas tran vt_b find v(vtile) at=$&s_b
meas tran va_b find v(vavg) at=$&s_b
meas tran vt_c find v(vtile) at=$&s_c
meas tran va_c find v(vavg) at=$&s_c
meas tran vt_d find v(vtile) at=$&s_d
meas tran va_d find v(vavg) at=$&s_d
let trip_a_mv = (vtile0*va_a/vavg0 - vt_a)*1000
let trip_b_mv = (vtile0*va_b/vavg0 - vt_b)*1000
let trip_c_mv = (vtile0*va_c/vavg0 - vt_c)*1000
let trip_d_mv = (vtile0*va_d/vavg0 - vt_d)*1000

* A core that trips before any dip trips at no dip at all
if early_a > 0.5
  let trip_a_mv = 0
end
if early_b > 0.5
  let trip_b_mv = 0
end
if early_c > 0.5
  let trip_c_mv = 0
end
if early_d > 0.5
  let trip_d_mv = 0
end

* Worst core, farthest from 50 mV
let trip_mv = trip_a_mv
if abs(trip_b_mv - 50) > abs(trip_mv - 50)
  let trip_mv = trip_b_mv
end
if abs(trip_c_mv - 50) > abs(trip_mv - 50)
  let trip_mv = trip_c_mv
end
if abs(trip_d_mv - 50) > abs(trip_mv - 50)
  let trip_mv = trip_d_mv
end

let trim_a_code = $code_a
let trim_b_code = $code_b
let trim_c_code = $code_c
let trim_d_code = $code_d
print trim_a_code
print trim_b_code
print trim_c_code
print trim_d_code
print trip_a_mv
print trip_b_mv
print trip_c_mv
print trip_d_mv
print trip_mv
.endc
.end
