Phase-frequency detector bench
.param vdd=1.8
.options method=trap klu

* Supplies
Vdda vdda 0 {vdd}
Vss vss 0 0

* Reference at 50 MHz with its edge at 2 ns, feedback offset from it
.subckt pfd_bench_case vdda vss up upb dn dnb offset=0 vdd=1.8
Vref rsrc vss pulse(0 {vdd} 2n 100p 100p 9.9n 20n)
Rref rsrc ref 200
Vfb fsrc vss pulse(0 {vdd} {2n+offset} 100p 100p 9.9n 20n)
Rfb fsrc fb 200
Xdut ref fb up upb dn dnb vdda vss pfd
* pump switch gates
Cup up vss 10f
Cupb upb vss 10f
Cdn dn vss 10f
Cdnb dnb vss 10f
* dn buffer of the loop, for the logic's missed-reference detector
Xdn1 dn dn_n vdda vss pfd_inv wn=0.42 wp=0.42 l=0.15
Xdn2 dn_n pfd_dn vdda vss pfd_inv wn=0.42 wp=0.84 l=0.15
Cpfd_dn pfd_dn vss 15f
.ends pfd_bench_case

Xp500 vdda vss up_p500 upb_p500 dn_p500 dnb_p500 pfd_bench_case offset=500p vdd={vdd}
Xp100 vdda vss up_p100 upb_p100 dn_p100 dnb_p100 pfd_bench_case offset=100p vdd={vdd}
Xp20 vdda vss up_p20 upb_p20 dn_p20 dnb_p20 pfd_bench_case offset=20p vdd={vdd}
X0 vdda vss up_0 upb_0 dn_0 dnb_0 pfd_bench_case offset=0 vdd={vdd}
Xm20 vdda vss up_m20 upb_m20 dn_m20 dnb_m20 pfd_bench_case offset=-20p vdd={vdd}
Xm100 vdda vss up_m100 upb_m100 dn_m100 dnb_m100 pfd_bench_case offset=-100p vdd={vdd}
Xm500 vdda vss up_m500 upb_m500 dn_m500 dnb_m500 pfd_bench_case offset=-500p vdd={vdd}

* Start every case with both flip-flops clear
* the DC solution can leave up set at ff, which pairs each ref edge with the next cycle's fb edge
.ic v(xp500.xdut.qu)=0 v(xp100.xdut.qu)=0 v(xp20.xdut.qu)=0 v(x0.xdut.qu)=0
.ic v(xm20.xdut.qu)=0 v(xm100.xdut.qu)=0 v(xm500.xdut.qu)=0
.ic v(xp500.xdut.qd)=0 v(xp100.xdut.qd)=0 v(xp20.xdut.qd)=0 v(x0.xdut.qd)=0
.ic v(xm20.xdut.qd)=0 v(xm100.xdut.qd)=0 v(xm500.xdut.qd)=0

.control
set num_threads=1
echo pfd: transient, seven offsets, two reference cycles
tran 1p 26n 0 5p
let half = v(vdda)[0]/2
let skew_max = 0

* Pulse widths in the second cycle
* The second cycle gives the third cycle's widths to 0.01 ps at tt, ss and ff. The first
* does not, because it starts from the operating point (up to 2.4 ps apart at tt).
foreach case p500 p100 p20 0 m20 m100 m500
  meas tran ur_$case when v(up_$case)=$&half rise=1 td=21n > /dev/null
  meas tran uf_$case when v(up_$case)=$&half fall=1 td=21n > /dev/null
  meas tran dr_$case when v(dn_$case)=$&half rise=1 td=21n > /dev/null
  meas tran df_$case when v(dn_$case)=$&half fall=1 td=21n > /dev/null
  meas tran ubf_$case when v(upb_$case)=$&half fall=1 td=21n > /dev/null
  meas tran dbf_$case when v(dnb_$case)=$&half fall=1 td=21n > /dev/null
  let width_up = (uf_$case - ur_$case)*1e12
  let width_dn = (df_$case - dr_$case)*1e12
  let up_w_$case = width_up
  let dn_w_$case = width_dn
  let skew_up = abs(ubf_$case - ur_$case)*1e12
  let skew_dn = abs(dbf_$case - dr_$case)*1e12
  if skew_up > skew_max
    let skew_max = skew_up
  end
  if skew_dn > skew_max
    let skew_max = skew_dn
  end
  echo "up_w_$case = $&width_up"
  echo "dn_w_$case = $&width_dn"
end

* Net width against offset
let net_0 = up_w_0 - dn_w_0
let err = abs(up_w_p500 - dn_w_p500 - net_0 - 500)
let track_err = err
let err = abs(up_w_p100 - dn_w_p100 - net_0 - 100)
if err > track_err
  let track_err = err
end
let err = abs(up_w_p20 - dn_w_p20 - net_0 - 20)
if err > track_err
  let track_err = err
end
let err = abs(up_w_m20 - dn_w_m20 - net_0 + 20)
if err > track_err
  let track_err = err
end
let err = abs(up_w_m100 - dn_w_m100 - net_0 + 100)
if err > track_err
  let track_err = err
end
let err = abs(up_w_m500 - dn_w_m500 - net_0 + 500)
if err > track_err
  let track_err = err
end
* Buffered dn for the logic, delay and width at zero offset
meas tran bdr when v(x0.pfd_dn)=$&half rise=1 td=21n > /dev/null
meas tran bdf when v(x0.pfd_dn)=$&half fall=1 td=21n > /dev/null
let dn_buffer_delay_ps = (bdr - dr_0)*1e12
let dn_buffer_width_ps = (bdf - bdr)*1e12

let reset_pulse_ps = (up_w_0 + dn_w_0)/2
let up_dn_offset_ps = net_0
echo "reset_pulse_ps = $&reset_pulse_ps"
echo "up_dn_offset_ps = $&up_dn_offset_ps"
echo "gain_error_max_ps = $&track_err"
echo "complement_skew_max_ps = $&skew_max"
echo "dn_buffer_delay_ps = $&dn_buffer_delay_ps"
echo "dn_buffer_width_ps = $&dn_buffer_width_ps"
.endc
.end
