VCO tuning curves, power and start-up
.param vdd=1.8
.csparam vddv={vdd}

* Tuning curves alone, for the block parameters of the loop model
.param curves_only=0
.csparam curves_onlyv={curves_only}
.options method=trap klu

* Ring node levels at the start, in units of the supply
.param lp0=1 ln0=0 lp1=0 ln1=1 lp2=1 ln2=0 lp3=0 ln3=1

* Supplies
* The bias block has its own source, so the ring's power is read from Vdda alone.
Vdda vdda 0 {vdd}
Vbias vbias 0 {vdd}

* Bias block, as in the loop
Xbias ipump itail vmid vmid_high vbias 0 bias
* pump reference diode
XLP ipump ipump vbias vbias sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=10
* filter preset switch and calibration inputs
Cmid vmid 0 1p
Cmidh vmid_high 0 1p

* Control and band inputs
Vc vcs 0 0.9
Rc vcs vctrl 2k
Vb2 b2s 0 0
Rb2 b2s band2 2k
Vb1 b1s 0 0
Rb1 b1s band1 2k
Vb0 b0s 0 0
Rb0 b0s band0 2k

Xring vctrl band2 band1 band0 itail p0 p1 p2 p3 n0 n1 n2 n3 vdda 0 ring

* Phase buffers in phase order
Xb0 p0 ph0 vdda 0 phasebuf
Xb1 n1 ph1 vdda 0 phasebuf
Xb2 p2 ph2 vdda 0 phasebuf
Xb3 n3 ph3 vdda 0 phasebuf
Xb4 n0 ph4 vdda 0 phasebuf
Xb5 p1 ph5 vdda 0 phasebuf
Xb6 n2 ph6 vdda 0 phasebuf
Xb7 p3 ph7 vdda 0 phasebuf

* Second buffer on every node, as the divider and comparator taps and their dummies load it
Xa0 p0 aux0 vdda 0 phasebuf
Xa1 n1 aux1 vdda 0 phasebuf
Xa2 p2 aux2 vdda 0 phasebuf
Xa3 n3 aux3 vdda 0 phasebuf
Xa4 n0 aux4 vdda 0 phasebuf
Xa5 p1 aux5 vdda 0 phasebuf
Xa6 n2 aux6 vdda 0 phasebuf
Xa7 p3 aux7 vdda 0 phasebuf

* Line loads as in the whole IP
* The gates on each line are given as the capacitance that draws the same charge from a phase
* buffer over a 400 MHz cycle, measured at tt on the schematics of the blocks. Wires are as in the
* phase-locked ring and the comparator.
* clk_c: 25 fF of wire, divider 8.3 fF, comparator core 10.8 fF
Ca0 aux0 0 44.1f
* clk_a, clk_d and clk_b: 20 fF of wire, comparator core 10.8 fF
Ca2 aux2 0 30.8f
Ca4 aux4 0 30.8f
Ca6 aux6 0 30.8f
* The dummy taps on aux1, aux3, aux5 and aux7 drive nothing in the phase-locked ring.

* Phase lines: 25 fF of wire, phase mux 14.2 fF with its own wire, stretch copy flop 5.4 fF
C0 ph0 0 44.6f
C1 ph1 0 44.6f
C2 ph2 0 44.6f
C3 ph3 0 44.6f
C4 ph4 0 44.6f
C5 ph5 0 44.6f
C6 ph6 0 44.6f
C7 ph7 0 44.6f
* The toggle's run synchroniser clocks two flip-flops from aux0 (clk_c) and one from aux4 (clk_d)
Csync0 aux0 0 7.9f
Csync4 aux4 0 3.8f

* Ring nodes held during the operating point and released at time 0
.ic v(p0)={lp0*vdd} v(n0)={ln0*vdd} v(p1)={lp1*vdd} v(n1)={ln1*vdd}
.ic v(p2)={lp2*vdd} v(n2)={ln2*vdd} v(p3)={lp3*vdd} v(n3)={ln3*vdd}

* Go straight to source stepping when Newton fails. Gmin stepping fails on the held ring at ff
* before it recovers, and its warning reads as a failed run to the scripts that call this deck.
.options gminsteps=0

* Guess the bias block's operating point, which plain Newton iterations otherwise miss
.nodeset v(xbias.vbp)={vdd-1.13} v(xbias.vbn)=0.69 v(xbias.ad)=0.69 v(xbias.atail)={vdd-0.4}
.nodeset v(xbias.na)=0.8 v(xbias.nb)=0.8 v(xbias.ta)=0.4 v(xbias.tb)=0.4 v(xbias.qb)=0.73

* Bias block held at its own operating point through every transient's operating point
* The values come from one free operating point at the start of the run. Without them the
* held ring's operating point sometimes fails to converge after many runs at ss and -40 C.
.param hvbp=0 hvbn=0 had=0 hatail=0 hna=0 hnb=0 hta=0 htb=0 hqb=0
.ic v(xbias.vbp)={hvbp} v(xbias.vbn)={hvbn} v(xbias.ad)={had} v(xbias.atail)={hatail}
.ic v(xbias.na)={hna} v(xbias.nb)={hnb} v(xbias.ta)={hta} v(xbias.tb)={htb} v(xbias.qb)={hqb}

.control
set num_threads=1
set noaskquit
save ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 p0 n1 p2 n3 n0 p1 n2 p3 vdda#branch xbias.vbp xbias.vbn xbias.ad xbias.atail xbias.na xbias.nb xbias.ta xbias.tb xbias.qb
let vhalf = vddv/2
compose vlist values 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3
let npts = length(vlist)
let ftab = vector(8*npts)
let tstop = 24n
let tskip = 7n

* Find the bias block's operating point once
op
foreach node vbp vbn ad atail na nb ta tb qb
  let level = v(xbias.$node)
  alterparam h$node = $&level
end
destroy all
reset

* Edges are found from the waveform vectors rather than by meas, so that a ring
* that does not run leaves a count of zero and never an ngspice error.

* Tuning curves from a differential start
set sep = _v
let b = 0
while b < 8
  let bit2 = floor(b/4)
  let bit1 = floor(b/2) - 2*bit2
  let bit0 = b - 2*floor(b/2)
  let vb2v = bit2*vddv
  let vb1v = bit1*vddv
  let vb0v = bit0*vddv
  alter vb2 dc = $&vb2v
  alter vb1 dc = $&vb1v
  alter vb0 dc = $&vb0v
  echo "band $&b running"
  let k = 0
  while k < npts
    let vc = vlist[k]
    alter vc dc = $&vc
    tran 10p $&tstop 0 50p
    let npt = length(time)
    let above = v(ph0) gt vhalf
    let told = time[0,npt-2]
    let tnew = time[1,npt-2+1]
    let vold = v(ph0)[0,npt-2]
    let vnew = v(ph0)[1,npt-2+1]
    let pick = ((above[1,npt-2+1] - above[0,npt-2]) gt 0.5)*(tnew gt tskip)
    let tcross = told + (vhalf - vold)*(tnew - told)/(vnew - vold + 1 - pick)
    let count = mean(pick)*length(pick)
    let fmhz = 0
    if count >= 3
      let first = vecmin(tcross*pick + 1 - pick)
      let last = vecmax(tcross*pick)
      let fmhz = (count - 1)/(last - first)/1e6
    end
    let idx = b*npts + k
    let ftab[idx] = fmhz
    let mv = floor(vc*1000 + 0.5)
    echo f_b$&b$sep$&mv = $&fmhz
    destroy all
    let k = k + 1
  end
  let b = b + 1
end

* Gain and 400 MHz crossing per band
let bestb = -1
let bestv = 0
let bestd = 10
let bestk = 0
let b = 0
while b < 8
  let lo = b*npts + 3
  let hi = b*npts + 5
  let kv = (ftab[hi] - ftab[lo])/0.2
  echo kvco_b$&b = $&kv
  let k = 0
  while k < npts - 1
    let i0 = b*npts + k
    let i1 = i0 + 1
    let f0 = ftab[i0]
    let f1 = ftab[i1]
    if f0 > 0 and f1 > f0 and f0 <= 400 and f1 >= 400
      let v4 = vlist[k] + 0.1*(400 - f0)/(f1 - f0)
      let dv = abs(v4 - 0.9)
      if dv < bestd
        let bestd = dv
        let bestb = b
        let bestv = v4
        let bestk = (f1 - f0)/0.1
      end
    end
    let k = k + 1
  end
  let b = b + 1
end

* Band and vctrl at 400 MHz
* The figures are left out when no band reaches 400 MHz, which fails every row on them.
if bestb < 0
  echo "no band reaches 400 MHz inside the vctrl range"
else
  echo best_band = $&bestb
  echo vctrl_400 = $&bestv
  echo kvco_400 = $&bestk
end

* Stop after the tuning curves when only they are asked for
if curves_onlyv > 0.5
  echo "tuning curves only: power, phase order and start-up not run"
  quit 0
end

* Power and phase order at 400 MHz
if bestb >= 0
  let bit2 = floor(bestb/4)
  let bit1 = floor(bestb/2) - 2*bit2
  let bit0 = bestb - 2*floor(bestb/2)
  let vb2v = bit2*vddv
  let vb1v = bit1*vddv
  let vb0v = bit0*vddv
  alter vb2 dc = $&vb2v
  alter vb1 dc = $&vb1v
  alter vb0 dc = $&vb0v
  alter vc dc = $&bestv
  echo "power run at vctrl $&bestv"
  tran 10p 40n 0 50p
  let npt = length(time)
  let told = time[0,npt-2]
  let tnew = time[1,npt-2+1]
  let tfirst = vector(8)
  let q = 0
  let count = 0
  let ta = 0
  while q < 8
    let sig = v(ph$&q)
    let above = sig gt vhalf
    let vold = sig[0,npt-2]
    let vnew = sig[1,npt-2+1]
    let pick = ((above[1,npt-2+1] - above[0,npt-2]) gt 0.5)*(tnew gt tskip)
    let tcross = told + (vhalf - vold)*(tnew - told)/(vnew - vold + 1 - pick)
    if q = 0
      let count = mean(pick)*length(pick)
      let tzero = tcross
      let pzero = pick
      let ta = vecmin(tcross*pick + 1 - pick)
    end
    let late = pick*(tnew gt ta)
    let tfirst[q] = vecmin(tcross*late + 1 - late)
    let q = q + 1
  end
  if count < 12
    echo "power run has only $&count edges on phase 0"
  else
    * Take ten whole cycles from the first edge
    let tguess = (vecmax(tzero*pzero) - ta)/(count - 1)
    let tlimit = ta + 9.5*tguess
    let late = pzero*(tnew gt tlimit)
    let tb = vecmin(tzero*late + 1 - late)
    meas tran iavg avg i(vdda) from=$&ta to=$&tb
    let fpow = 10/(tb - ta)/1e6
    let pring = -iavg*vddv*1000
    echo f_power_run = $&fpow
    echo ring_power_mw = $&pring
    let tcyc = (tb - ta)/10
    let perr = 0
    let q = 1
    while q < 8
      let dq = (tfirst[q] - ta) - q*tcyc/8
      if abs(dq) > perr
        let perr = abs(dq)
      end
      let q = q + 1
    end
    let perrps = perr*1e12
    echo phase_error_ps = $&perrps
  end
  destroy all
end

* Phase spacing at 400 MHz
* Cap the steps at 5 ps, so that an edge between two time points is placed well within 1 ps.
* Each spacing is a mean over eight ring cycles from 28 ns, after the starve bias has settled, and
* its error is taken against an eighth of the period measured there. The loop holds that period at
* 2.5 ns, so the open ring's small offset from 400 MHz at vctrl_400 is not a spacing error.
if bestb >= 0
  echo "phase spacing run at vctrl $&bestv"
  tran 5p 56n 0 5p
  let npt = length(time)
  let told = time[0,npt-2]
  let tnew = time[1,npt-2+1]
  let ncyc = 8
  let nedge = ncyc + 1
  let tspace = 28n
  set psep = _ps
  foreach group 1 2
    if $group = 1
      set sigs = ( ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 )
    else
      set sigs = ( p0 n1 p2 n3 n0 p1 n2 p3 )
    end

    * Find each phase's rising and falling edge in every cycle
    let rise = vector(8*nedge)
    let fall = vector(8*nedge)
    let lost = 0
    let q = 0
    foreach name $sigs
      let sig = v($name)
      let above = sig gt vhalf
      let vold = sig[0,npt-2]
      let vnew = sig[1,npt-2+1]
      let up = (above[1,npt-2+1] - above[0,npt-2]) gt 0.5
      let down = (above[0,npt-2] - above[1,npt-2+1]) gt 0.5
      let tcross = told + (vhalf - vold)*(tnew - told)/(vnew - vold + 1 - up - down)
      let c = 0
      let tlast = tspace
      while c < nedge
        let idx = q*nedge + c
        if q = 0
          let late = up*(tcross gt tlast)
          let tr = vecmin(tcross*late + 1 - late)
          let late = down*(tcross gt tr)
          let tf = vecmin(tcross*late + 1 - late)
          let tlast = tr + 50p
        else
          let late = up*(tcross gt rise[c])
          let tr = vecmin(tcross*late + 1 - late)
          let late = down*(tcross gt fall[c])
          let tf = vecmin(tcross*late + 1 - late)
        end
        if tr > 1e-3 or tf > 1e-3
          let lost = 1
        end
        let rise[idx] = tr
        let fall[idx] = tf
        let c = c + 1
      end
      let q = q + 1
    end

    * Compare each adjacent spacing with a step, phase 7 closing on the next cycle's phase 0
    let tcyc = (rise[ncyc] - rise[0])/ncyc
    let rerr = 0
    let ferr = 0
    let skew = 0
    let rstep = vector(8)
    let q = 0
    while q < 8
      let rsum = 0
      let fsum = 0
      let hsum = 0
      let c = 0
      while c < ncyc
        let i0 = q*nedge + c
        let i1 = i0 + nedge
        if q = 7
          let i1 = c + 1
        end
        let rsum = rsum + rise[i1] - rise[i0]
        let fsum = fsum + fall[i1] - fall[i0]
        let hsum = hsum + fall[i0] - rise[i0]
        let c = c + 1
      end
      let rstep[q] = rsum/ncyc
      if abs(rsum/ncyc - tcyc/8) > rerr
        let rerr = abs(rsum/ncyc - tcyc/8)
      end
      if abs(fsum/ncyc - tcyc/8) > ferr
        let ferr = abs(fsum/ncyc - tcyc/8)
      end
      let skew = skew + (hsum/ncyc - tcyc/2)/8
      let q = q + 1
    end

    * Print the figures only when every edge was found
    if lost > 0
      echo "the phase spacing run lost an edge"
    else
      let rerrps = rerr*1e12
      let ferrps = ferr*1e12
      let skewps = skew*1e12
      if $group = 1
        let fspace = 1/tcyc/1e6
        echo spacing_frequency_mhz = $&fspace
        let q = 0
        while q < 8
          let next = q + 1 - 8*floor((q + 1)/8)
          let sps = rstep[q]*1e12
          echo spacing_$&q$&next$psep = $&sps
          let q = q + 1
        end
        echo spacing_error_ps = $&rerrps
        echo fall_spacing_error_ps = $&ferrps
        echo line_high_skew_ps = $&skewps
      else
        echo node_spacing_error_ps = $&rerrps
        echo node_fall_spacing_error_ps = $&ferrps
        echo node_high_skew_ps = $&skewps
      end
    end
  end
  destroy all
end

* Start-up from rest and from the common-mode state
* The zero state holds every ring node at 0 V with the bias running. The common-mode state
* holds p_i = n_i, the state that latches a plain pseudo-differential ring. Each start runs in every band at both
* ends of the vctrl range, and counts as failed unless phase 0 runs within 3% of its tuning
* curve with phase 4 half a period behind it.
let failures = 0
set bsep = _b
let tstart = 50n
let twindow = 32n
foreach mode 1 2
  if $mode = 1
    set state = zero
    alterparam lp0=0
    alterparam ln0=0
    alterparam lp1=0
    alterparam ln1=0
    alterparam lp2=0
    alterparam ln2=0
    alterparam lp3=0
    alterparam ln3=0
  else
    set state = common
    alterparam lp0=1
    alterparam ln0=1
    alterparam lp1=0
    alterparam ln1=0
    alterparam lp2=1
    alterparam ln2=1
    alterparam lp3=0
    alterparam ln3=0
  end
  reset
  let b = 0
  while b < 8
    let bit2 = floor(b/4)
    let bit1 = floor(b/2) - 2*bit2
    let bit0 = b - 2*floor(b/2)
    let vb2v = bit2*vddv
    let vb1v = bit1*vddv
    let vb0v = bit0*vddv
    alter vb2 dc = $&vb2v
    alter vb1 dc = $&vb1v
    alter vb0 dc = $&vb0v
    foreach point 0 8
      let k = $point
      let vc = vlist[k]
      let mv = floor(vc*1000 + 0.5)
      alter vc dc = $&vc
      echo "start-up from the $state state, band $&b, vctrl $&vc"
      tran 10p $&tstart 0 50p
      let npt = length(time)
      let told = time[0,npt-2]
      let tnew = time[1,npt-2+1]
      let above = v(ph0) gt vhalf
      let vold = v(ph0)[0,npt-2]
      let vnew = v(ph0)[1,npt-2+1]
      let pick = ((above[1,npt-2+1] - above[0,npt-2]) gt 0.5)*(tnew gt twindow)
      let tcross = told + (vhalf - vold)*(tnew - told)/(vnew - vold + 1 - pick)
      let count = mean(pick)*length(pick)
      let fst = 0
      let qst = -1
      if count >= 3
        let first = vecmin(tcross*pick + 1 - pick)
        let last = vecmax(tcross*pick)
        let fst = (count - 1)/(last - first)/1e6
        let above = v(ph4) gt vhalf
        let vold = v(ph4)[0,npt-2]
        let vnew = v(ph4)[1,npt-2+1]
        let pick = ((above[1,npt-2+1] - above[0,npt-2]) gt 0.5)*(tnew gt first)
        let tcross = told + (vhalf - vold)*(tnew - told)/(vnew - vold + 1 - pick)
        if mean(pick) > 0
          let tq = vecmin(tcross*pick + 1 - pick)
          let qst = 8*(tq - first)*fst*1e6
        end
      end
      let ftune = ftab[b*npts + k]
      let ok = 0
      if ftune > 0 and fst > 0
        if abs(fst/ftune - 1) < 0.03 and abs(qst - 4) < 0.25
          let ok = 1
        end
      end
      if ok = 0
        let failures = failures + 1
        echo "failed start: $state state, band $&b, vctrl $&vc, $&fst MHz, phase 4 at $&qst eighths"
      end
      echo start_$state$bsep$&b$sep$&mv = $&fst
      destroy all
    end
    let b = b + 1
  end
end
echo start_failures = $&failures
.endc
.end
