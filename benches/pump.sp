Pump currents, matching and charge per reference cycle
.param vdd=1.8
.csparam vddv={vdd}
.options method=trap klu

* Supplies
* The pump has its own source, so its power is read alone.
Vdda vdda 0 {vdd}
Vpump vpump 0 {vdd}

* Bias block, as in the loop
Xbias ipump itail vmid vmid_high vdda 0 bias
* ring tail reference
XLT itail itail vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8
* filter preset switch and calibration inputs
Cmid vmid 0 1p
Cmidh vmid_high 0 1p

* Reference and feedback edges at the detector, 100 ps edges through 200 ohm
* Each run sets the two delays; a delay of 1 s leaves that input low.
Vref rsrc 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
Rref rsrc ref 200
Vfb fsrc 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
Rfb fsrc fb 200
Xpfd ref fb up upb dn dnb vdda 0 pfd

* Pump into a held vctrl through a current probe
Vc1 c1s 0 {vdd}
Rc1 c1s code1 1k
Vc0 c0s 0 {vdd}
Rc0 c0s code0 1k
Ven ens 0 {vdd}
Ren ens en 1k
Xpump up upb dn dnb ipump code1 code0 en out vpump 0 pump
Vprobe out vc 0
Vvc vc 0 0.9

* Start with both detector flip-flops clear
.ic v(xpfd.qu)=0 v(xpfd.qd)=0

* Go straight to source stepping when Newton fails, because gmin stepping fails here at some
* levels before it recovers, and its warning reads as a failed run to the scripts that call this deck.
.options gminsteps=0

* Guess the bias block's operating point, which plain Newton iterations otherwise miss
.nodeset v(xbias.vbp)={vdd-1.13} v(xbias.vbn)=0.69 v(xbias.ad)=0.69 v(xbias.atail)={vdd-0.4}
.nodeset v(xbias.na)=0.8 v(xbias.nb)=0.8 v(xbias.ta)=0.4 v(xbias.tb)=0.4 v(xbias.qb)=0.73

* Bias block held at its own operating point through every transient's operating point
* The values come from one free operating point at the start of the run, because later
* operating points otherwise need source stepping, which fails at some levels at ff.
.param hvbp=0 hvbn=0 had=0 hatail=0 hna=0 hnb=0 hta=0 htb=0 hqb=0
.ic v(xbias.vbp)={hvbp} v(xbias.vbn)={hvbn} v(xbias.ad)={had} v(xbias.atail)={hatail}
.ic v(xbias.na)={hna} v(xbias.nb)={hnb} v(xbias.ta)={hta} v(xbias.tb)={htb} v(xbias.qb)={hqb}

.control
set num_threads=1

* Find the bias block's operating point once
op
foreach node vbp vbn ad atail na nb ta tb qb
  let level = v(xbias.$node)
  alterparam h$node = $&level
end
destroy all
reset
* Each run holds vctrl at one level, because a step of vctrl settles slowly through the
* high-impedance drains of the current sources.
compose vlist values 0.5 0.7 0.9 1.1 1.3
let levels = length(vlist)
let ion = vector(4*levels)
let ioff = vector(4*levels)
let worst = 0

* Currents with one side held on
* The reference leads with no feedback edge, so up stays asserted (side 1), and the
* other way round (side 2).
foreach side 1 2
  if $side = 1
    alter @vref[pulse] = [ 0 $&vddv 5n 100p 100p 9.9n 20n ]
    alter @vfb[pulse] = [ 0 $&vddv 1 100p 100p 9.9n 20n ]
  else
    alter @vref[pulse] = [ 0 $&vddv 1 100p 100p 9.9n 20n ]
    alter @vfb[pulse] = [ 0 $&vddv 5n 100p 100p 9.9n 20n ]
  end
  let code = 0
  while code < 4
    let bit1 = floor(code/2)*vddv
    let bit0 = (code - 2*floor(code/2))*vddv
    alter vc1 dc = $&bit1
    alter vc0 dc = $&bit0
    echo "pump with side $side held on (1 up, 2 down), code $&code"
    let j = 0
    while j < levels
      let vlevel = vlist[j]
      alter vvc dc = $&vlevel
      tran 10p 40n 0 1n
      meas tran iavg avg i(vprobe) from=30n to=38n
      meas tran dump_hi max v(xpump.dump) from=30n to=38n
      meas tran dump_lo min v(xpump.dump) from=30n to=38n
      let dump_mv = 1e3*max(abs(dump_hi - vlevel), abs(dump_lo - vlevel))
      if dump_mv > worst
        let worst = dump_mv
      end
      let idx = code*levels + j
      if $side = 1
        let ion[idx] = iavg*1e6
      else
        let ioff[idx] = -iavg*1e6
      end
      destroy all
      let j = j + 1
    end
    let code = code + 1
  end
end
echo dump_error_mv = $&worst

* Up and down currents and matching per code
let mismatch = 0
let code = 0
while code < 4
  let j = 0
  while j < levels
    let mv = 500 + 200*j
    let idx = code*levels + j
    let a = ion[idx]
    let b = ioff[idx]
    echo "i_up_c{$&code}_v{$&mv} = $&a"
    echo "i_dn_c{$&code}_v{$&mv} = $&b"
    let mm = 200*abs(a - b)/(a + b)
    if mm > mismatch
      let mismatch = mm
    end
    let j = j + 1
  end
  let mid = code*levels + 2
  let a = ion[mid]
  let b = ioff[mid]
  let icp = (a + b)/2
  echo icp_up_c$&code = $&a
  echo icp_dn_c$&code = $&b
  echo icp_c$&code = $&icp
  let code = code + 1
end
echo mismatch_pct = $&mismatch
let icp3 = (ion[3*levels + 2] + ioff[3*levels + 2])/2

* Leakage with en low, code 3, each side held on
let leak = 0
alter vc1 dc = $&vddv
alter vc0 dc = $&vddv
alter ven dc = 0
foreach side 1 2
  if $side = 1
    alter @vref[pulse] = [ 0 $&vddv 5n 100p 100p 9.9n 20n ]
    alter @vfb[pulse] = [ 0 $&vddv 1 100p 100p 9.9n 20n ]
  else
    alter @vref[pulse] = [ 0 $&vddv 1 100p 100p 9.9n 20n ]
    alter @vfb[pulse] = [ 0 $&vddv 5n 100p 100p 9.9n 20n ]
  end
  echo "pump with en low and side $side held on (1 up, 2 down)"
  let j = 0
  while j < levels
    let vlevel = vlist[j]
    alter vvc dc = $&vlevel
    tran 10p 40n 0 1n
    meas tran iavg avg i(vprobe) from=30n to=38n
    if abs(iavg) > leak
      let leak = abs(iavg)
    end
    destroy all
    let j = j + 1
  end
end
let ioff_na = leak*1e9
echo i_off_na = $&ioff_na
alter ven dc = $&vddv

* Charge per reference cycle in lock and after a 2 ns error
* Both inputs rise together, so each cycle carries the reset pulse on both sides. Its net
* charge, which the loop cancels with a static phase offset, sets the reference spur.
let qmax = 0
let qworst = 0
let qlock = vector(levels)
let i50worst = 0
let i100worst = 0
let code = 0
while code < 5
  if code < 4
    let bit1 = floor(code/2)*vddv
    let bit0 = (code - 2*floor(code/2))*vddv
    alter vc1 dc = $&bit1
    alter vc0 dc = $&bit0
    alter @vfb[pulse] = [ 0 $&vddv 5n 100p 100p 9.9n 20n ]
    echo "pump in lock, code $&code"
  else
    alter @vfb[pulse] = [ 0 $&vddv 7n 100p 100p 9.9n 20n ]
    echo "pump after a 2 ns error, code 3"
  end
  alter @vref[pulse] = [ 0 $&vddv 5n 100p 100p 9.9n 20n ]
  let j = 0
  while j < levels
    let vlevel = vlist[j]
    alter vvc dc = $&vlevel
    tran 10p 60n 0 100p
    meas tran q_cycle integ i(vprobe) from=38n to=58n
    let mv = 500 + 200*j
    let qfc = q_cycle*1e15
    if code < 4
      echo "lock_charge_fc_c{$&code}_v{$&mv} = $&qfc"
      if abs(qfc) > qmax
        let qmax = abs(qfc)
      end
      if j > 0 and j < 4 and abs(qfc) > abs(qworst)
        let qworst = qfc
      end

      * Fourier components of the cycle's current at 50 and 100 MHz
      let angle = 2*pi*50e6*(time - 38n)
      let i_cos1 = i(vprobe)*cos(angle)
      let i_sin1 = i(vprobe)*sin(angle)
      let i_cos2 = i(vprobe)*cos(2*angle)
      let i_sin2 = i(vprobe)*sin(2*angle)
      meas tran a1 integ i_cos1 from=38n to=58n
      meas tran b1 integ i_sin1 from=38n to=58n
      meas tran a2 integ i_cos2 from=38n to=58n
      meas tran b2 integ i_sin2 from=38n to=58n
      let i50 = 2e6*sqrt(a1^2 + b1^2)/20n
      let i100 = 2e6*sqrt(a2^2 + b2^2)/20n
      echo "lock_i50_ua_c{$&code}_v{$&mv} = $&i50"
      echo "lock_i100_ua_c{$&code}_v{$&mv} = $&i100"
      if j > 0 and j < 4 and i50 > i50worst
        let i50worst = i50
      end
      if j > 0 and j < 4 and i100 > i100worst
        let i100worst = i100
      end
      if code = 3
        let qlock[j] = qfc
      end
    else
      let ratio = (qfc - qlock[j])/(icp3*2)
      if j = 0
        echo step_charge_ratio_v500 = $&ratio
      end
      if j = 2
        echo step_charge_ratio = $&ratio
      end
      if j = 4
        echo step_charge_ratio_v1300 = $&ratio
      end
    end
    if code = 3 and j = 2
      meas tran dump_max max v(xpump.dump) from=38n to=58n
      meas tran dump_min min v(xpump.dump) from=38n to=58n
      let dump_lock_mv = 1e3*max(abs(dump_max - vlevel), abs(dump_min - vlevel))
      echo dump_lock_error_mv = $&dump_lock_mv
      echo pulse_charge_fc = $&qfc
      meas tran i_pump avg i(vpump) from=38n to=58n
      let pump_power_uw = -i_pump*vddv*1e6
      echo pump_power_uw = $&pump_power_uw
    end
    destroy all
    let j = j + 1
  end
  let code = code + 1
end
echo lock_charge_max_fc = $&qmax
* Worst of every code at 0.7 to 1.1 V, where the loop locks, with its sign
echo lock_charge_fc = $&qworst
echo lock_i50_ua = $&i50worst
echo lock_i100_ua = $&i100worst
.endc
.end
