Droop comparator, trip against clear, release, hold and the trim end
.param vdd=1.8
* Use KLU, because the default sparse solver takes twice as long
.options method=trap klu

* Supplies
Vdda vdda 0 {vdd}
Vss vss 0 0

* Tile supply through its route, two dips of 10 mV/ns to 100 mV below the average
* The first crosses the threshold inside a clear pulse and the second inside a release pulse.
* The supply is back by 95 ns, ahead of the hold and trim cases.
Vtile tile_src 0 pwl(0 {vdd} 15n {vdd} 25n {vdd-0.1} 35n {vdd-0.1} 45n {vdd}
+ 65n {vdd} 75n {vdd-0.1} 85n {vdd-0.1} 95n {vdd})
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

* Threshold code 8 (50 mV), trim codes at mid scale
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

* Core a drops to code 8 at the trim case, so it trips on every trial with its inputs shorted
* but not on the sensed supply after the trim.
Vtrim_a4 trim_a4_src 0 pwl(0 {vdd} 200n {vdd} 200.1n 0)
Rtrim_a4 trim_a4_src trim_a4 1k
Vtrim_a3 trim_a3_src 0 pwl(0 0 200n 0 200.1n {vdd})
Rtrim_a3 trim_a3_src trim_a3 1k

* Trim from 200 ns, ending 0.3 ns after a sample of core a, so its trip is held 2.2 ns into the run
Vmode mode_src 0 pwl(0 0 200n 0 200.1n {vdd} 220.3n {vdd} 220.4n 0)
Rmode mode_src trim_mode 1k

* Logic pulses of a reference cycle each, clear at 10 ns and release at 60 ns
* Three more releases come at 100, 135 and 175 ns for the hold case.
* Clear and release come together at 260.3 ns, two reference cycles after the trim ends, as the logic sends them.
Vclear clear_src 0 pwl(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0 10n 0 10.1n {vdd} 30n {vdd} 30.1n 0
+ 260.3n 0 260.4n {vdd} 280.3n {vdd} 280.4n 0)
Rclear clear_src clear 1k
Vrelease release_src 0 pwl(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0 60n 0 60.1n {vdd} 80n {vdd} 80.1n 0
+ 100n 0 100.1n {vdd} 120n {vdd} 120.1n 0 135n 0 135.1n {vdd} 155n {vdd} 155.1n 0
+ 175n 0 175.1n {vdd} 195n {vdd} 195.1n 0 260.3n 0 260.4n {vdd} 280.3n {vdd} 280.4n 0)
Rrelease release_src release 1k

* Lost reference from 125 to 165 ns, with no trip
Vhold hold_src 0 pwl(0 0 125n 0 125.1n {vdd} 165n {vdd} 165.1n 0)
Rhold hold_src hold_stretch 1k

* Device under test
Xavg vtile vavg vss droop_average
Xdut vtile vavg clk_a clk_b clk_c clk_d threshold3 threshold2 threshold1 threshold0
+ trim_a4 trim_a3 trim_low trim_low trim_low trim_high trim_low trim_low trim_low trim_low
+ trim_high trim_low trim_low trim_low trim_low trim_high trim_low trim_low trim_low trim_low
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
echo comparator_cases: two dips, one inside clear and one inside release, then a hold and a trim end
save trip_seen stretching trip vtile vavg vdda
tran 50p 292n 0 50p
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

* Hold case, the stretch cleared before hold_stretch rises
echo comparator_cases: hold from 125 to 165 ns, releases at 135 and 175 ns
let hold_clear = -1
meas tran hold_clear find v(stretching) at=123n
if hold_clear < -0.5
  echo "comparator_cases: no stretch level before the hold"
  quit 1
end
if hold_clear > $vhalf
  echo "comparator_cases: the release at 100 ns left the stretch set"
  quit 1
end
let hold_trip = -1
meas tran hold_trip max v(trip) from=123n to=198n
if hold_trip < -0.5
  echo "comparator_cases: no trip level in the hold case"
  quit 1
end
if hold_trip > $vhalf
  echo "comparator_cases: a core tripped in the hold case"
  quit 1
end

* Stretch set by the hold alone, kept through a release while held and until the next release
let t_hold = -1
meas tran t_hold when v(stretching)=$vhalf rise=1 td=123n
let held_low = -1
meas tran held_low min v(stretching) from=130n to=175n
let hold_after = -1
meas tran hold_after find v(stretching) at=198n
* hold_stretch_ns stays -1 unless the stretch follows the hold within 5 ns
let stretch_while_held = 0
let hold_stretch_ns = -1
if t_hold > 125n
  if t_hold < 130n
    let hold_stretch_ns = (t_hold - 125.05n)*1e9
    if held_low > $vhalf
      if hold_after > -0.5
        if hold_after < $vhalf
          let stretch_while_held = 1
        end
      end
    end
  end
end

* Trim case, a core holding a trip when trim_mode falls
echo comparator_cases: trim from 200 to 220.3 ns, clear and release at 260.3 ns
let trim_trip = -1
meas tran trim_trip find v(trip) at=220.2n
if trim_trip < -0.5
  echo "comparator_cases: no trip level at the trim end"
  quit 1
end
if trim_trip < $vhalf
  echo "comparator_cases: no core held a trip at the trim end"
  quit 1
end
let trim_before = -1
meas tran trim_before find v(stretching) at=220.2n
if trim_before < -0.5
  echo "comparator_cases: no stretch level at the trim end"
  quit 1
end
if trim_before > $vhalf
  echo "comparator_cases: the stretch was set before the trim ended"
  quit 1
end

* The held trip sets the latch as trim_mode falls, and the release with the clear must reset it
let trim_peak = -1
meas tran trim_peak max v(stretching) from=220.3n to=260.3n
let trim_end_set = 0
if trim_peak > $vhalf
  let trim_end_set = 1
end
let trim_after = -1
meas tran trim_after find v(stretching) at=290.3n
if trim_after < -0.5
  echo "comparator_cases: no stretch level after the trim's clear"
  quit 1
end
let trim_end_stretching = 0
if trim_after > $vhalf
  let trim_end_stretching = 1
end

print seen_after_clear
print stretch_in_release
print plain_stretch_ns
print release_stretch_ns
print stretch_while_held
print hold_stretch_ns
print trim_end_set
print trim_end_stretching
.endc
.end
