Droop comparator, trip against clear and release
.param vdd=1.8
* Use KLU, because the default sparse solver takes twice as long
.options method=trap klu

* Supplies
Vdda vdda 0 {vdd}
Vss vss 0 0

* Tile supply through its route, two dips of 10 mV/ns to 100 mV below the average
* The first crosses the threshold inside a clear pulse and the second inside a release pulse.
Vtile tile_src 0 pwl(0 {vdd} 15n {vdd} 25n {vdd-0.1} 35n {vdd-0.1} 45n {vdd}
+ 65n {vdd} 75n {vdd-0.1} 85n {vdd-0.1})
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

* Threshold code 8 (50 mV), trim codes at mid scale, trim_mode low
Vth3 th3_src 0 {vdd}
Rth3 th3_src threshold3 1k
Vth2 th2_src 0 0
Rth2 th2_src threshold2 1k
Vth1 th1_src 0 0
Rth1 th1_src threshold1 1k
Vth0 th0_src 0 0
Rth0 th0_src threshold0 1k
Vtrim_high trim_high_src 0 {vdd}
Rtrim_high trim_high_src trim_high 1k
Vtrim_low trim_low_src 0 0
Rtrim_low trim_low_src trim_low 1k
Vmode mode_src 0 0
Rmode mode_src trim_mode 1k

* Logic pulses of a reference cycle each, clear at 10 ns and release at 60 ns
Vclear clear_src 0 pwl(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0 10n 0 10.1n {vdd} 30n {vdd} 30.1n 0)
Rclear clear_src clear 1k
Vrelease release_src 0 pwl(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0 60n 0 60.1n {vdd} 80n {vdd} 80.1n 0)
Rrelease release_src release 1k

* Device under test
Xavg vtile vavg vss droop_average
Xdut vtile vavg clk_a clk_b clk_c clk_d threshold3 threshold2 threshold1 threshold0
+ trim_high trim_low trim_low trim_low trim_low trim_high trim_low trim_low trim_low trim_low
+ trim_high trim_low trim_low trim_low trim_low trim_high trim_low trim_low trim_low trim_low
+ trim_mode clear release trip trip_a trip_b trip_c trip_d trip_seen stretching vdda vss comparator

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
echo comparator_cases: two dips, one inside clear and one inside release
save trip_seen stretching vtile vavg vdda
tran 50p 82n 0 50p
let sup = v(vdda)[0]
let half = sup/2
set vhalf = "$&half"

* Threshold crossings of the two dips
meas tran vtile0 find v(vtile) at=14n
meas tran vavg0 find v(vavg) at=14n
let dip = vtile0*v(vavg)/vavg0 - v(vtile)
meas tran t_clear_dip when dip=0.05 rise=1 td=15n
meas tran t_release_dip when dip=0.05 rise=1 td=65n
if t_clear_dip > 30n
  echo "comparator_cases: the first dip crossed after the clear"
  quit 1
end
if t_release_dip > 80n
  echo "comparator_cases: the second dip crossed after the release"
  quit 1
end

* Trip during clear, trip_seen cleared before the dip and set after the clear
meas tran seen_before find v(trip_seen) at=16n
meas tran seen_after find v(trip_seen) at=33n
let seen_after_clear = 0
if seen_before < $vhalf
  if seen_after > $vhalf
    let seen_after_clear = 1
  end
end

* Stretch of the first dip, with release low
meas tran t_plain when v(stretching)=$vhalf rise=1 td=15n
let plain_stretch_ns = (t_plain - t_clear_dip)*1e9

* Dip during release, stretch reset before the dip and set while release is high
meas tran stretch_before find v(stretching) at=66n
meas tran t_release when v(stretching)=$vhalf rise=1 td=66n
let stretch_in_release = 0
if stretch_before < $vhalf
  if t_release < 80n
    let stretch_in_release = 1
  end
end
let release_stretch_ns = (t_release - t_release_dip)*1e9

print seen_after_clear
print stretch_in_release
print plain_stretch_ns
print release_stretch_ns
.endc
.end
