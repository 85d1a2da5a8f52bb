Preset ladder taps, output resistance and filter settling
.param vdd=1.8
.csparam vddv={vdd}
.options method=trap klu

* Supplies
Vdda vdda 0 {vdd}

* Code inputs through 1 kohm, as from the register block
* Each static level has a step source under it that is at 0 V until the settling run.
Vc4 c4s m4 0
Vs4 m4 0 pwl(0 0 1u 0 1.002u {vdd} 21u {vdd} 21.002u 0)
Rc4 c4s code4 1k
Vc3 c3s m3 0
Vs3 m3 0 pwl(0 0 1u 0 1.002u {vdd} 21u {vdd} 21.002u 0)
Rc3 c3s code3 1k
Vc2 c2s m2 0
Vs2 m2 0 pwl(0 0 1u 0 1.002u {vdd} 21u {vdd} 21.002u 0)
Rc2 c2s code2 1k
Vc1 c1s m1 0
Vs1 m1 0 pwl(0 0 1u 0 1.002u {vdd} 21u {vdd} 21.002u 0)
Rc1 c1s code1 1k
Vc0 c0s m0 0
Vs0 m0 0 0
Rc0 c0s code0 1k

Xladder code4 code3 code2 code1 code0 vpreset vdda 0 ladder

* Filter with its preset switch closed
Vpre pres 0 {vdd}
Rpre pres preset 1k
Xfilter vctrl preset vpreset vdda 0 filter

* Test current into the tap for the output resistance
Itest 0 vpreset dc 0 ac 1

.control
set num_threads=1

* Tap voltages and output resistance at every code
let rworst = 0
let vlast = 0
let steperr = 0
let code = 0
while code < 31
  let bit4 = floor(code/16)
  let bit3 = floor(code/8) - 2*bit4
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit0 = code - 2*floor(code/2)
  let level = bit4*vddv
  alter vc4 dc = $&level
  let level = bit3*vddv
  alter vc3 dc = $&level
  let level = bit2*vddv
  alter vc2 dc = $&level
  let level = bit1*vddv
  alter vc1 dc = $&level
  let level = bit0*vddv
  alter vc0 dc = $&level
  op
  let vtap = v(vctrl)
  echo ladder_c$&code = $&vtap
  if code > 0
    let step = vtap - vlast
    let err = abs(step*1000 - vddv*1000/76)
    if err > steperr
      let steperr = err
    end
  end
  let vlast = vtap
  destroy all
  ac lin 1 1k 1k
  let rout = abs(v(vpreset))
  if rout > rworst
    let rworst = rout
  end
  destroy all
  let code = code + 1
end
echo ladder_r = $&rworst
echo ladder_step_error_mv = $&steperr

* Settling of the filter from code 0 to code 30 and back
alter vc4 dc = 0
alter vc3 dc = 0
alter vc2 dc = 0
alter vc1 dc = 0
alter vc0 dc = 0
echo "settling run, code 0 to 30 at 1 us and back at 21 us"
tran 5n 41u 0 20n
meas tran vhigh find v(xfilter.vz) at=20.9u
meas tran vlow find v(xfilter.vz) at=40.9u
let band = 2e-3
let upper = vhigh - band
let lower = vlow + band
meas tran t_up when v(xfilter.vz)=$&upper rise=1 from=1u
meas tran t_down when v(xfilter.vz)=$&lower fall=1 from=21u
let settle_up = (t_up - 1e-6)*1e6
let settle_down = (t_down - 21e-6)*1e6
let ladder_settle_us = settle_up
if settle_down > settle_up
  let ladder_settle_us = settle_down
end
echo ladder_settle_us = $&ladder_settle_us
let span = vhigh - vlow
echo ladder_span_v = $&span
.endc
.end
