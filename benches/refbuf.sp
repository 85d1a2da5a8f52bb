Reference receiver bench
.param vdd=1.8
.options method=trap klu

* Supplies
Vdda vdda 0 {vdd}
Vss vss 0 0

* 50 MHz reference from a 50 ohm source
Vclk src 0 pulse(0 {vdd} 2n 100p 100p 9.9n 20n)
Rsrc src ref_in 50
Xdut ref_in ref vdda vss refbuf
Xload_pfd ref vss up upb dn dnb vdda vss pfd
Cload_logic ref vss 30f
Cup up vss 10f
Cupb upb vss 10f
Cdn dn vss 10f
Cdnb dnb vss 10f

* Slow triangle for the thresholds
Vtri tsrc 0 pwl(0 0 100n {vdd} 200n 0)
Rtri tsrc tri_in 50
Xdut_tri tri_in tri_out vdda vss refbuf
Ctri tri_out vss 40f

.control
set num_threads=1
echo refbuf: transient, clock and triangle
tran 5p 200n
let half = v(vdda)[0]/2
let lo = v(vdda)[0]*0.1
let hi = v(vdda)[0]*0.9

* Delay and edge in the third cycle
meas tran t_in when v(ref_in)=$&half rise=3 > /dev/null
meas tran t_out when v(ref)=$&half rise=3 > /dev/null
meas tran t_lo when v(ref)=$&lo rise=3 > /dev/null
meas tran t_hi when v(ref)=$&hi rise=3 > /dev/null
meas tran t_in_lo when v(ref_in)=$&lo rise=3 > /dev/null
meas tran t_in_hi when v(ref_in)=$&hi rise=3 > /dev/null
meas tran t_inf when v(ref_in)=$&half fall=3 > /dev/null
meas tran t_outf when v(ref)=$&half fall=3 > /dev/null
let refbuf_delay_ps = (t_out - t_in)*1e12
let refbuf_delay_fall_ps = (t_outf - t_inf)*1e12
let ref_rise_ps = (t_hi - t_lo)*1e12
let ref_in_rise_ps = (t_in_hi - t_in_lo)*1e12

* Input charge over one rising edge
meas tran q_in integ i(Vclk) from=41.9n to=43.5n > /dev/null
let input_cap_ff = -q_in/v(vdda)[0]*1e15

* Thresholds on the triangle
meas tran v_up find v(tri_in) when v(tri_out)=$&half rise=1 > /dev/null
meas tran v_down find v(tri_in) when v(tri_out)=$&half fall=1 > /dev/null
let hysteresis_mv = (v_up - v_down)*1e3

echo "refbuf_delay_ps = $&refbuf_delay_ps"
echo "refbuf_delay_fall_ps = $&refbuf_delay_fall_ps"
echo "ref_rise_ps = $&ref_rise_ps"
echo "ref_in_rise_ps = $&ref_in_rise_ps"
echo "input_cap_ff = $&input_cap_ff"
echo "hysteresis_mv = $&hysteresis_mv"
.endc
.end
