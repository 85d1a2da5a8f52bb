Phase multiplexer step bench
.param vdd=1.8
.options method=trap klu

* Accumulator cells that load the phase, armedb and pulse lines as in the selector, and the phase
* buffers and toggle around the mux, for a configuration that lists the mux alone
.include ../spice/accumulator.spice
.include ../spice/phasebuf.spice
.include ../spice/toggle.spice

* Schedule
* Firing n takes cell 5n mod 8 at the rise of its phase, first + 5n delta, so every cell fires once
* in eight firings and the pulse line is low for two steps between them. The latches open a time
* arm ahead of that rise. The control block sets arm so that the least lead of an armedb fall
* before the rise of its own phase line is the selector's least arming slack (lead).
.param delta=312.5p
.param period=2.5n
.param start=0.3n
.param first=2.8n
.param gap=150p

* Least arming slack of the selector, from the corner's supply
* Least over W = 4.25, 4.5 and 4.75 in the word bench on the schematic of 35e350b. The corner's
* .param vdd, which signoff appends after this deck, also sets this expression.
.param lead={vdd < 1.75 ? 273p : vdd > 1.85 ? 783p : 615p}
.param arm={lead-50p}
.param open={first-arm-25p}
.csparam first={first}
.csparam delta={delta}
.csparam lead_target={lead}
.csparam arm={arm}

* Supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
Vhigh high 0 {vdd}

* Eight 400 MHz ring phases, each node buffered twice as in the loop
* Phases 4 to 7 start high, as in a running ring, so that every cell is cleared before the first firing.
Vring0 ring0 0 pulse(0 {vdd} {start-25p} 50p 50p {period/2-50p} {period})
Vring1 ring1 0 pulse(0 {vdd} {start+delta-25p} 50p 50p {period/2-50p} {period})
Vring2 ring2 0 pulse(0 {vdd} {start+2*delta-25p} 50p 50p {period/2-50p} {period})
Vring3 ring3 0 pulse(0 {vdd} {start+3*delta-25p} 50p 50p {period/2-50p} {period})
Vring4 ring4 0 pulse({vdd} 0 {start+4*delta-period/2-25p} 50p 50p {period/2-50p} {period})
Vring5 ring5 0 pulse({vdd} 0 {start+5*delta-period/2-25p} 50p 50p {period/2-50p} {period})
Vring6 ring6 0 pulse({vdd} 0 {start+6*delta-period/2-25p} 50p 50p {period/2-50p} {period})
Vring7 ring7 0 pulse({vdd} 0 {start+7*delta-period/2-25p} 50p 50p {period/2-50p} {period})
Rring0 ring0 node0 300
Rring1 ring1 node1 300
Rring2 ring2 node2 300
Rring3 ring3 node3 300
Rring4 ring4 node4 300
Rring5 ring5 node5 300
Rring6 ring6 node6 300
Rring7 ring7 node7 300
Xphasebuf0 node0 ph0 vdda 0 phasebuf
Xphasebuf1 node1 ph1 vdda 0 phasebuf
Xphasebuf2 node2 ph2 vdda 0 phasebuf
Xphasebuf3 node3 ph3 vdda 0 phasebuf
Xphasebuf4 node4 ph4 vdda 0 phasebuf
Xphasebuf5 node5 ph5 vdda 0 phasebuf
Xphasebuf6 node6 ph6 vdda 0 phasebuf
Xphasebuf7 node7 ph7 vdda 0 phasebuf
Xaux0 node0 aux0 vdda 0 phasebuf
Xaux1 node1 aux1 vdda 0 phasebuf
Xaux2 node2 aux2 vdda 0 phasebuf
Xaux3 node3 aux3 vdda 0 phasebuf
Xaux4 node4 aux4 vdda 0 phasebuf
Xaux5 node5 aux5 vdda 0 phasebuf
Xaux6 node6 aux6 vdda 0 phasebuf
Xaux7 node7 aux7 vdda 0 phasebuf

* Phase lines: the loop's wire estimate and the stretch copy flip-flops, stretch low
Cw_ph0 ph0 0 25f
Cw_ph1 ph1 0 25f
Cw_ph2 ph2 0 25f
Cw_ph3 ph3 0 25f
Cw_ph4 ph4 0 25f
Cw_ph5 ph5 0 25f
Cw_ph6 ph6 0 25f
Cw_ph7 ph7 0 25f
Xcopy0 0 ph0 copy0 copyb0 vddd 0 accumulator_copy_flop
Xcopy1 0 ph1 copy1 copyb1 vddd 0 accumulator_copy_flop
Xcopy2 0 ph2 copy2 copyb2 vddd 0 accumulator_copy_flop
Xcopy3 0 ph3 copy3 copyb3 vddd 0 accumulator_copy_flop
Xcopy4 0 ph4 copy4 copyb4 vddd 0 accumulator_copy_flop
Xcopy5 0 ph5 copy5 copyb5 vddd 0 accumulator_copy_flop
Xcopy6 0 ph6 copy6 copyb6 vddd 0 accumulator_copy_flop
Xcopy7 0 ph7 copy7 copyb7 vddd 0 accumulator_copy_flop

* Reset, released while the latches are closed
Vrstb rstb_src 0 pwl(0 0 {open-delta} 0 {open-delta+50p} {vdd})
Rrstb rstb_src rstb 1k

* Latch window of three steps for each firing
Vlatch_en latch_en_src 0 pulse(0 {vdd} {open-5*delta} 50p 50p {3*delta-50p} {5*delta})
Vlatch_enb latch_enb_src 0 pulse({vdd} 0 {open-5*delta} 50p 50p {3*delta-50p} {5*delta})
Rlatch_en latch_en_src latch_en 300
Rlatch_enb latch_enb_src latch_enb 300

* Path select, moved to the other path just after the latches close
* Even firings come from path A (select low), odd ones from path B.
Vselect select_src 0 pulse(0 {vdd} {open+3*delta+gap} 50p 50p {5*delta-50p} {10*delta})
Vselectb selectb_src 0 pulse({vdd} 0 {open+3*delta+gap} 50p 50p {5*delta-50p} {10*delta})
Rselect select_src select 300
Rselectb selectb_src selectb 300

* Picks, active low
* A path's pick moves halfway between the close that leaves it and the close that shows it again,
* and holds for two firings. Cell c fires at firing 5c mod 8, so even cells come from path A and
* odd cells from path B.
Vpick_a0 pick_a0_src 0 pulse({vdd} 0 {open-4.5*delta+gap} 50p 50p {10*delta-50p} {40*delta})
Vpick_a2 pick_a2_src 0 pulse({vdd} 0 {open+10*delta-4.5*delta+gap} 50p 50p {10*delta-50p} {40*delta})
Vpick_a4 pick_a4_src 0 pulse({vdd} 0 {open+20*delta-4.5*delta+gap} 50p 50p {10*delta-50p} {40*delta})
Vpick_a6 pick_a6_src 0 pulse({vdd} 0 {open+30*delta-4.5*delta+gap} 50p 50p {10*delta-50p} {40*delta})
Vpick_b5 pick_b5_src 0 pulse({vdd} 0 {open+5*delta-4.5*delta+gap} 50p 50p {10*delta-50p} {40*delta})
Vpick_b7 pick_b7_src 0 pulse({vdd} 0 {open+15*delta-4.5*delta+gap} 50p 50p {10*delta-50p} {40*delta})
Vpick_b1 pick_b1_src 0 pulse({vdd} 0 {open+25*delta-4.5*delta+gap} 50p 50p {10*delta-50p} {40*delta})
Vpick_b3 pick_b3_src 0 pulse({vdd} 0 {open+35*delta-4.5*delta+gap} 50p 50p {10*delta-50p} {40*delta})
Rpick_a0 pick_a0_src pick_a0 1k
Rpick_a2 pick_a2_src pick_a2 1k
Rpick_a4 pick_a4_src pick_a4 1k
Rpick_a6 pick_a6_src pick_a6 1k
Rpick_b5 pick_b5_src pick_b5 1k
Rpick_b7 pick_b7_src pick_b7 1k
Rpick_b1 pick_b1_src pick_b1 1k
Rpick_b3 pick_b3_src pick_b3 1k
Rpick_a1 high pick_a1 1k
Rpick_a3 high pick_a3 1k
Rpick_a5 high pick_a5 1k
Rpick_a7 high pick_a7 1k
Rpick_b0 high pick_b0 1k
Rpick_b2 high pick_b2 1k
Rpick_b4 high pick_b4 1k
Rpick_b6 high pick_b6 1k

* Device under test
Xdut ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
+ pick_a7 pick_a6 pick_a5 pick_a4 pick_a3 pick_a2 pick_a1 pick_a0
+ pick_b7 pick_b6 pick_b5 pick_b4 pick_b3 pick_b2 pick_b1 pick_b0
+ select selectb latch_en latch_enb rstb
+ armedb7 armedb6 armedb5 armedb4 armedb3 armedb2 armedb1 armedb0 pulse vddd 0 phase_mux

* Fired-cell encoder on the armedb lines
Xe0 armedb1 armedb3 armedb5 armedb7 fired0 vddd 0 accumulator_nand4
Xe1 armedb2 armedb3 armedb6 armedb7 fired1 vddd 0 accumulator_nand4
Xe2 armedb4 armedb5 armedb6 armedb7 fired2 vddd 0 accumulator_nand4
Cw_fired0 fired0 0 4f
Cw_fired1 fired1 0 4f
Cw_fired2 fired2 0 4f

* Pulse line: the toggle and the paths' ten target flip-flops, their inputs held low
Xtoggle pulse rstb aux0 aux4 run tick turn toggle_select toggle_selectb toggle_latch_en toggle_latch_enb drive
+ vddd 0 toggle
Xtarget0 0 pulse 0 vddd target0 vddd 0 accumulator_record_flop
Xtarget1 0 pulse 0 vddd target1 vddd 0 accumulator_record_flop
Xtarget2 0 pulse 0 vddd target2 vddd 0 accumulator_record_flop
Xtarget3 0 pulse 0 vddd target3 vddd 0 accumulator_record_flop
Xtarget4 0 pulse 0 vddd target4 vddd 0 accumulator_record_flop
Xtarget5 0 pulse 0 vddd target5 vddd 0 accumulator_record_flop
Xtarget6 0 pulse 0 vddd target6 vddd 0 accumulator_record_flop
Xtarget7 0 pulse 0 vddd target7 vddd 0 accumulator_record_flop
Xtarget8 0 pulse 0 vddd target8 vddd 0 accumulator_record_flop
Xtarget9 0 pulse 0 vddd target9 vddd 0 accumulator_record_flop

.control
set num_threads=1
set unit = "_ps"
save vdda pulse ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 armedb0 armedb1 armedb2 armedb3 armedb4 armedb5 armedb6 armedb7

* Run to the third firing after reset
let stop = first + 17*delta
echo mux: three firings after reset to $&stop s
tran 10p $&stop 0 10p
let half = v(vdda)[0]/2

* Measure the least lead of firings 1 to 3
* The latches open for every cell at once, as in the selector, so the cell whose armedb line
* carries the most encoder inputs (cell 7, firing 3) is armed last and sets the least lead.
let lead_least = 1
let n = 1
foreach cell 5 2 7
  let ideal = first + 5*n*delta
  let from = ideal - 5*delta
  let fall = -1
  meas tran fall when v(armedb$cell)=$&half fall=1 td=$&from > /dev/null
  let from = ideal - delta
  let rise = -1
  meas tran rise when v(ph$cell)=$&half rise=1 td=$&from > /dev/null
  if fall < 0
    echo "mux: cell $cell was never armed after reset"
    quit 1
  end
  if rise < 0
    echo "mux: phase $cell never rose after reset"
    quit 1
  end
  if rise - fall < lead_least
    let lead_least = rise - fall
  end
  let n = n + 1
end

* Move the latch window by what the lead lacks
let reached = lead_least*1e12
let aim = lead_target*1e12
let arm_set = arm + lead_target - lead_least
set arm_value = "$&arm_set"
echo mux: least lead $&reached ps against $&aim ps
alterparam arm = $arm_value
reset
destroy all

* Run two whole rounds of firings
let stop = first + 78*delta
echo mux: sixteen firings to $&stop s
tran 5p $&stop 0 5p
let sup = v(vdda)[0]
let half = sup/2

* Measure the delay and lead of each firing in the second round
let delay = vector(8)
let lead_least = 1
let n = 8
foreach cell 0 5 2 7 4 1 6 3
  let ideal = first + 5*n*delta
  let edge = -1
  meas tran edge when v(pulse)=$&half rise=1 td=$&ideal > /dev/null
  if edge < 0
    echo "mux: no pulse after phase $cell rose at $&ideal s"
    quit 1
  end
  if edge - ideal > 3*delta
    echo "mux: the pulse after phase $cell came more than three steps late"
    quit 1
  end
  let low = sup
  meas tran low min v(pulse) from=$&ideal to=$&edge > /dev/null
  if low > sup/10
    echo "mux: the pulse line did not fall before phase $cell"
    quit 1
  end
  let delay[$cell] = edge - ideal

  let from = ideal - 5*delta
  let fall = -1
  meas tran fall when v(armedb$cell)=$&half fall=1 td=$&from > /dev/null
  let from = ideal - delta
  let rise = -1
  meas tran rise when v(ph$cell)=$&half rise=1 td=$&from > /dev/null
  if fall < 0
    echo "mux: cell $cell was not armed before its phase"
    quit 1
  end
  if rise < 0
    echo "mux: phase $cell did not rise"
    quit 1
  end
  if rise - fall < lead_least
    let lead_least = rise - fall
  end
  let reached = (rise - fall)*1e12
  let late = (edge - ideal)*1e12
  echo mux: cell $cell delay $&late ps and lead $&reached ps
  let n = n + 1
end

* Take the adjacent steps about the common delay
let common_delay_ps = mean(delay)*1e12
let step_error_ps = 0
let k = 0
while k < 8
  let next = k + 1
  if next > 7
    let next = 0
  end
  let step = abs(delay[$&next] - delay[$&k])*1e12
  if step > step_error_ps
    let step_error_ps = step
  end
  let residual = delay[$&k]*1e12 - common_delay_ps
  echo "delay$&k$unit = $&residual"
  let k = k + 1
end
let arming_lead_ps = lead_least*1e12
let arming_target_ps = lead_target*1e12
print common_delay_ps
print arming_target_ps
print arming_lead_ps
print step_error_ps
.endc
.end
