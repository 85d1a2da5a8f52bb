# Phase multiplexer layout

set out build/layout
file mkdir $out

# Set the metal 4 bundles: pair lines at the left edge, then the phase lines, shields on even tracks
set track_pitch 0.8
set line_x0 0.5
set phase_x0 [expr {$line_x0 + 8 * $track_pitch + 1.7}]
set line_stub_left [expr {$line_x0 - 0.35}]
set stub_left [expr {$phase_x0 - 0.35}]

# Set the slice grid in microns; devices sit on slots of 0.45, three slots each
set slice_height 7.04
set slot_x0 [expr {$phase_x0 + 16 * $track_pitch + 3.6}]
set slot_pitch 0.45
set nfet_bottom 0.55
set pfet_top [expr {$slice_height - 0.55}]
set pulse_height 11.0

# Set the control lines on metal 4, by slot
array set control {latch_en 89.5 latch_enb 92.5 select 107.5 selectb 113.5 rst 125.5 rstb 129.5}

proc um {value} {format %.3fum $value}
proc slot {s} {expr {$::slot_x0 + $::slot_pitch * $s}}
proc row {r} {expr {0.32 + 0.64 * $r}}
proc phase_x {k} {expr {$::phase_x0 + $::track_pitch * (2 * $k + 1)}}
proc line_x {j} {expr {$::line_x0 + $::track_pitch * (2 * $j + 1)}}

# Odd slices are mirrored, so that each pair of slices shares a vddd rail and a nor pair
proc slice_y {k r} {
    if {$k % 2} {return [expr {($k + 1) * $::slice_height - [row $r]}]}
    return [expr {$k * $::slice_height + [row $r]}]
}

proc rect {layer x0 y0 x1 y1} {
    if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc square {layer x y width {height ""}} {
    if {$height eq ""} {set height $width}
    set w [expr {$width / 2.0}]
    set h [expr {$height / 2.0}]
    rect $layer [expr {$x - $w}] [expr {$y - $h}] [expr {$x + $w}] [expr {$y + $h}]
}

# Paint each via after its metals, so that the cut is not painted over
proc via1 {x y} {
    square m1 $x $y 0.32 0.26
    square m2 $x $y 0.26 0.32
    square via1 $x $y 0.26
}

proc via2 {x y} {
    square m2 $x $y 0.28 0.37
    square m3 $x $y 0.34
    square via2 $x $y 0.28
}

proc via3 {x y} {
    square m3 $x $y 0.38 0.34
    square m4 $x $y 0.34
    square via3 $x $y 0.32
}

# Draw a metal 2 riser as wide as the via2 pad, to leave no notch between close vias
proc riser {x y0 y1} {
    rect m2 [expr {$x - 0.14}] [expr {min($y0, $y1) - 0.185}] \
        [expr {$x + 0.14}] [expr {max($y0, $y1) + 0.185}]
}

proc new_cell {name} {
    global wired bar_ends
    cellname create $name
    load $name
    array unset wired
    array unset bar_ends
}

# Name the kit's devices
array set model {
    p  sky130_fd_pr__pfet_01v8
    n  sky130_fd_pr__nfet_01v8
    nl sky130_fd_pr__nfet_01v8_lvt
}

# Generate one device cell per kind and width, and measure its diffusion and gate contact.
# Pfets have their gate contact below, nfets above, so the power drops run straight to the rails.
proc device_cell {kind width} {
    global model device
    if {[info exists device($kind,$width)]} return
    if {$kind eq "p"} {
        set contacts {topc 0 botc 1}
        set diffusion pdiff
    } else {
        set contacts {topc 1 botc 0}
        set diffusion ndiff
    }
    set name [magic::gencell_makecell sky130::$model($kind) \
        w $width l 0.15 m 1 nf 1 guard 0 {*}$contacts]
    load $name

    # Measure in internal units of 5 nm, since select bbox answers in the current units
    units internal
    box values -2000 -2000 2000 2000
    select clear
    select area $diffusion
    lassign [select bbox] x0 bottom x1 top
    select clear
    select area polycont
    lassign [select bbox] x0 pad0 x1 pad1
    select clear
    set device($kind,$width) [list $name [expr {$bottom / 200.0}] [expr {$top / 200.0}] \
        [expr {($pad0 + $pad1) / 400.0}]]
}

# Connect a terminal at slot s and height y to its net's metal 3 row
proc connect {net s y} {
    global rows wired
    set x [slot $s]
    set yr [row [dict get $rows $net]]
    riser $x $y $yr
    via1 $x $y
    via2 $x $yr
    lappend wired($net) $x
}

# Wire one side of a device with a drop to its rail, a bar to a neighbour or a jog to its slot
proc side {kind position direction net bottom top} {
    global bars bar_ends
    set centre [slot [expr {3 * $position + 1}]]
    set strip [expr {$centre + 0.22 * $direction}]
    set s [expr {3 * $position + 1 + $direction}]
    set x [slot $s]
    if {$net eq "vddd"} {
        rect m1 [expr {$strip - 0.115}] [expr {$top - 0.1}] [expr {$strip + 0.115}] $::pfet_rail
        return
    }
    if {$net eq "vss"} {
        rect m1 [expr {$strip - 0.115}] 0 [expr {$strip + 0.115}] [expr {$bottom + 0.1}]
        return
    }
    if {$net in $bars} {
        if {$kind eq "p"} {set y [expr {$::pfet_top - 0.2}]} else {set y [expr {$::nfet_bottom + 0.2}]}
        lappend bar_ends($net) $strip $y
        return
    }
    if {$kind eq "p"} {set y [expr {$bottom + 0.2}]} else {set y [expr {$top - 0.2}]}
    rect m1 $strip [expr {$y - 0.13}] [expr {$x + 0.16 * $direction}] [expr {$y + 0.13}]
    rect m1 [expr {$strip - 0.115}] [expr {$y - 0.13}] [expr {$strip + 0.115}] [expr {$y + 0.13}]
    connect $net $s $y
}

# Place a device at a position and wire its three terminals
proc place {position kind width nets} {
    global device
    lassign $device($kind,$width) name bottom top pad
    set x [slot [expr {3 * $position + 1}]]
    if {$kind eq "p"} {
        set y [expr {$::pfet_top - $top}]
    } else {
        set y [expr {$::nfet_bottom - $bottom}]
    }
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $name child 0 0
    set bottom [expr {$y + $bottom}]
    set top [expr {$y + $top}]
    lassign $nets left gate right
    side $kind $position -1 $left $bottom $top
    connect $gate [expr {3 * $position + 1}] [expr {$y + $pad}]
    side $kind $position 1 $right $bottom $top
}

# Draw the bars, then one metal 3 track per net, out to any reach given
proc finish {reach} {
    global wired bar_ends rows
    foreach net [array names bar_ends] {
        lassign $bar_ends($net) xa y xb
        rect m1 [expr {$xa - 0.115}] [expr {$y - 0.13}] [expr {$xb + 0.115}] [expr {$y + 0.13}]
    }
    foreach net [array names wired] {
        set xs $wired($net)
        if {[dict exists $reach $net]} {lappend xs {*}[dict get $reach $net]}
        set xs [lsort -real $xs]
        set y [row [dict get $rows $net]]
        rect m3 [expr {[lindex $xs 0] - 0.17}] [expr {$y - 0.17}] \
            [expr {[lindex $xs end] + 0.17}] [expr {$y + 0.17}]
    }
}

# Draw grounded metal 3 rows from x0 to x1, tied to the left vss strap
proc shield_rows {rows x0 x1} {
    foreach r $rows {
        rect m3 $x0 [expr {[row $r] - 0.17}] [expr {max([slot -4], $x1) + 0.17}] [expr {[row $r] + 0.17}]
        via2 [slot -4] [row $r]
    }
}

# Build a cell from a device table
proc build {name table reach} {
    new_cell $name
    foreach {position kind width nets} $table {
        place $position $kind $width $nets
    }
    finish $reach
}

# List the nor half, then the phase cell, by position, kind, width and left, gate and right nets
set core {
    0  p  2.0  {line q pn}
    1  nl 0.84 {vss q line}
    2  p  2.0  {pf q vddd}
    3  p  3.5  {vddd clr qp}
    4  nl 1.0  {vss clr q}
    5  p  3.5  {qp s1 q}
    6  nl 0.42 {vss s1 q}
    7  p  0.84 {vddd q tsp}
    8  n  0.42 {vss q tsn}
    9  p  0.84 {tsp ph s1}
    10 n  0.42 {tsn phb s1}
    11 p  0.84 {vddd ph phb}
    12 n  0.42 {vss ph phb}
    13 p  0.84 {s1 phb m2}
    14 nl 0.84 {s1 ph m2}
    15 p  0.84 {vddd m2 tmp}
    16 n  0.42 {vss m2 tmn}
    17 p  0.84 {tmp phb m1}
    18 n  0.42 {tmn ph m1}
    19 p  1.68 {m2 m1 vddd}
    20 nl 0.84 {m2 m1 vss}
    21 p  1.26 {m1 ph armed}
    22 nl 0.84 {m1 phb armed}
    23 p  1.68 {armed armedb vddd}
    24 nl 0.84 {armed armedb vss}
    25 p  1.68 {armedb x vddd}
    26 nl 0.84 {armedb x vss}
    27 p  0.84 {vddd armedb tlp}
    28 n  0.42 {vss armedb tln}
    29 p  0.84 {tlp en x}
    30 n  0.42 {tln enb x}
    31 p  1.26 {x enb d}
    32 nl 0.84 {x en d}
}
set core_rows {m1 0 d 0 line 1 q 2 clr 3 phb 3 armedb 4 ph 5 x 6 m2 7 en 7 s1 8 armed 8 enb 8 pf 9 pn 10}
set core_bars {qp tsp tsn tmp tmn tlp tln}

# List the incoming path, cleared in reset
set choose {
    33 p  3.36 {d ab p1}
    34 nl 0.84 {d ab n1}
    35 p  3.36 {p1 sel p3}
    36 nl 0.84 {n1 sel d}
    37 p  3.36 {p3 selb p2}
    38 nl 0.84 {n1 selb vss}
    39 p  3.36 {p2 bb d}
    40 nl 0.84 {vss bb n1}
    41 p  3.36 {p3 rst vddd}
    42 n  0.42 {d rst vss}
}
set choose_rows {d 0 p3 1 n1 3 ab 5 bb 5 sel 9 rst 9 selb 10}

# List the incoming path of cell 0, set in reset
set choose_set {
    33 p  1.68 {d ab p1}
    34 nl 1.26 {d ab n1}
    35 p  1.68 {p1 sel vddd}
    36 nl 1.26 {n1 sel d}
    37 p  1.68 {vddd selb p2}
    38 nl 1.26 {n1 selb n2}
    39 p  1.68 {p2 bb d}
    40 nl 1.26 {n2 bb n1}
    41 p  0.84 {vddd rstb d}
    42 nl 1.26 {n2 rstb vss}
}
set choose_set_rows {d 0 n2 1 n1 3 ab 5 bb 5 sel 9 rstb 9 selb 10}
set choose_bars {p1 p2}

# List the nand of the four pair lines, in two stacks of opposite order, and the reset inverter
set pulse_row {
    1  n 3.0  {pulse line0 n1}
    3  n 3.0  {n1 line1 n2}
    5  n 3.0  {n2 line2 n3}
    7  n 3.0  {n3 line3 vss}
    9  n 3.0  {vss line0 r3}
    11 n 3.0  {r3 line1 r2}
    13 n 3.0  {r2 line2 r1}
    15 n 3.0  {r1 line3 pulse}
    4  p 6.0  {pulse line0 vddd}
    6  p 6.0  {vddd line1 pulse}
    8  p 6.0  {pulse line2 vddd}
    10 p 6.0  {vddd line3 pulse}
    40 p 0.84 {vddd rstb rst}
    41 n 0.42 {rst rstb vss}
}
set pulse_rows {line0 3 line1 5 line2 7 line3 9 pulse 11 rst 12 rstb 13}
set pulse_bars {n1 n2 n3 r1 r2 r3}

# Generate every device before any cell is drawn
puts "phase_mux: generating devices"
foreach table [list $core $choose $choose_set $pulse_row] {
    foreach {position kind width nets} $table {device_cell $kind $width}
}

# Draw the slice core. Its clock and clear stubs cross the whole phase bundle, and the
# pair line crosses both bundles, so every line carries the same wire whichever track it taps.
puts "phase_mux: drawing the slice"
set pfet_rail $slice_height
set rows $core_rows
set bars $core_bars
build phase_mux_core $core [list \
    ph $stub_left clr $stub_left line $line_stub_left \
    pn [slot -2] pf [slot -2]]
shield_rows {0 2} $line_stub_left [slot -4]

# Draw both incoming paths and join each to a core
set bars $choose_bars
set rows $choose_rows
build phase_mux_choose $choose [list d [slot 95]]
set rows $choose_set_rows
build phase_mux_choose_set $choose_set [list d [slot 95] rstb [expr {[slot $control(rstb)] + 0.2}]]

foreach {slice choice} {phase_mux_slice phase_mux_choose phase_mux_slice_set phase_mux_choose_set} {
    new_cell $slice
    box values 0 0 0 0
    getcell phase_mux_core child 0 0
    box values 0 0 0 0
    getcell $choice child 0 0
}

# Draw the pulse row, with the four nand inputs equally long and shielded alike
puts "phase_mux: drawing the pulse row"
set pfet_top [expr {$pulse_height - 0.55}]
set pfet_rail $pulse_height
set rows $pulse_rows
set bars $pulse_bars
set line_end [slot 48]
build phase_mux_pulse $pulse_row [list \
    line0 [list $line_stub_left $line_end] line1 [list $line_stub_left $line_end] \
    line2 [list $line_stub_left $line_end] line3 [list $line_stub_left $line_end] \
    rst [expr {[slot $control(rst)] + 0.2}] rstb [expr {[slot $control(rstb)] + 0.2}]]
shield_rows {2 4 6 8 10} $line_stub_left $line_end

# Stack the eight slices and the pulse row
puts "phase_mux: assembling the block"
new_cell phase_mux
set top_y [expr {8 * $slice_height}]
for {set k 0} {$k < 8} {incr k} {
    set slice [expr {$k == 0 ? "phase_mux_slice_set" : "phase_mux_slice"}]
    if {$k % 2} {
        box values 0um [um [expr {($k + 1) * $slice_height}]] 0um [um [expr {($k + 1) * $slice_height}]]
        getcell $slice v child 0 0
    } else {
        box values 0um [um [expr {$k * $slice_height}]] 0um [um [expr {$k * $slice_height}]]
        getcell $slice child 0 0
    }
}
box values 0um [um $top_y] 0um [um $top_y]
getcell phase_mux_pulse child 0 0

# Draw the rails with their well taps
set rail_left [slot -5.6]
set rail_right [slot 132.6]
proc rail {y tap contact} {
    global rail_left rail_right
    set x0 [expr {$rail_left + 0.1}]
    set x1 [expr {$rail_right - 0.1}]
    rect $tap $x0 [expr {$y - 0.145}] $x1 [expr {$y + 0.145}]
    rect li $x0 [expr {$y - 0.085}] $x1 [expr {$y + 0.085}]
    for {set x [expr {$x0 + 0.2}]} {$x + 1.9 < $x1} {set x [expr {$x + 2.0}]} {
        rect $contact $x [expr {$y - 0.085}] [expr {$x + 0.8}] [expr {$y + 0.085}]
        rect mcon [expr {$x + 1.1}] [expr {$y - 0.085}] [expr {$x + 1.7}] [expr {$y + 0.085}]
    }
    rect m1 $rail_left [expr {$y - 0.24}] $rail_right [expr {$y + 0.24}]
}
set vss_rails {}
set vddd_rails {}
for {set k 0} {$k <= 8} {incr k} {
    if {$k % 2} {lappend vddd_rails [expr {$k * $slice_height}]} else {lappend vss_rails [expr {$k * $slice_height}]}
}
lappend vddd_rails [expr {$top_y + $pulse_height}]
foreach y $vss_rails {rail $y psubdiff psubdiffcont}
foreach y $vddd_rails {rail $y nsubdiff nsubdiffcont}

# Draw one n well for each pair of slices and one for the pulse row
for {set j 0} {$j < 4} {incr j} {
    rect nwell [expr {$rail_left - 0.3}] [expr {2 * $j * $slice_height + 2.5}] \
        [expr {$rail_right + 0.3}] [expr {(2 * $j + 2) * $slice_height - 2.5}]
}
rect nwell [expr {$rail_left - 0.3}] [expr {$top_y + 4.05}] \
    [expr {$rail_right + 0.3}] [expr {$top_y + $pulse_height + 0.6}]

# Join the rails by straps at both ends
set strap_top [expr {$top_y + $pulse_height + 0.3}]
foreach {s net y0 y1} [list \
    -5 vddd [expr {$slice_height - 0.3}] $strap_top \
    -4 vss -1.05 [expr {$top_y + [row 10] + 0.4}] \
    131 vss -0.3 [expr {$top_y + 0.3}] \
    132 vddd [expr {$slice_height - 0.3}] $strap_top] {
    set x [slot $s]
    rect m2 [expr {$x - 0.15}] $y0 [expr {$x + 0.15}] $y1
    foreach y [set ${net}_rails] {via1 $x $y}
    set strap($net,[expr {$s < 0 ? "left" : "right"}]) $x
}

# Run the phase bundle over all slices, with a shield on each side of every line
set phase_top [expr {[slice_y 7 3] + 0.5}]
set shield_bottom -0.9
for {set i 0} {$i <= 16} {incr i} {
    set x [expr {$phase_x0 + $track_pitch * $i}]
    if {$i % 2} {
        rect m4 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] $phase_top
    } else {
        rect m4 [expr {$x - 0.15}] $shield_bottom [expr {$x + 0.15}] [expr {$phase_top + 0.45}]
    }
}

# Run the pair lines up to the nand, shielded the same way
set line_top [expr {$top_y + [row 9] + 0.5}]
for {set i 0} {$i <= 8} {incr i} {
    set x [expr {$line_x0 + $track_pitch * $i}]
    if {$i % 2} {
        rect m4 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] $line_top
    } else {
        rect m4 [expr {$x - 0.15}] $shield_bottom [expr {$x + 0.15}] [expr {$line_top + 0.45}]
    }
}

# Tie the shields to vss below the port ends
rect m4 [expr {$line_x0 - 0.15}] $shield_bottom [expr {$strap(vss,left) + 0.17}] [expr {$shield_bottom + 0.3}]
square m3 $strap(vss,left) [expr {$shield_bottom + 0.15}] 0.4 0.7
via3 $strap(vss,left) [expr {$shield_bottom + 0.15}]
via2 $strap(vss,left) [expr {$shield_bottom + 0.15}]

# Tap each phase line for its clock in slice k and its clear in slice k - 3
for {set k 0} {$k < 8} {incr k} {
    via3 [phase_x $k] [slice_y $k 5]
    via3 [phase_x [expr {($k + 3) % 8}]] [slice_y $k 3]
}

# Tap each pair line in its two slices and at the nand
for {set j 0} {$j < 4} {incr j} {
    via3 [line_x $j] [slice_y [expr {2 * $j}] 1]
    via3 [line_x $j] [slice_y [expr {2 * $j + 1}] 1]
    via3 [line_x $j] [expr {$top_y + [row [expr {3 + 2 * $j}]]}]
}

# Cross the pull-up stack nodes of each nor pair between its two slices. Each half holds
# its own cell's three gates, so the q wiring is the same in both, and only these two risers differ.
for {set j 0} {$j < 4} {incr j} {
    set lower [expr {2 * $j}]
    set upper [expr {2 * $j + 1}]
    foreach {s from to} [list -2 [slice_y $lower 10] [slice_y $upper 9] -1 [slice_y $upper 10] [slice_y $lower 9]] {
        set x [slot $s]
        riser $x $from $to
        via2 $x $from
        via2 $x $to
    }
}

# Run the control lines and tap them in each slice
proc control_line {name y0 y1 taps} {
    set x [slot $::control($name)]
    rect m4 [expr {$x - 0.15}] $y0 [expr {$x + 0.15}] $y1
    foreach y $taps {via3 $x $y}
}
foreach {name r} {latch_en 7 latch_enb 8 select 9 selectb 10} {
    set taps {}
    for {set k 0} {$k < 8} {incr k} {lappend taps [slice_y $k $r]}
    control_line $name 0 $top_y $taps
}
set taps {}
for {set k 1} {$k < 8} {incr k} {lappend taps [slice_y $k 9]}
lappend taps [expr {$top_y + [row 12]}]
control_line rst [expr {[slice_y 1 9] - 0.5}] [expr {$top_y + [row 12] + 0.5}] $taps
control_line rstb 0 [expr {$top_y + [row 13] + 0.5}] [list [slice_y 0 9] [expr {$top_y + [row 13]}]]

# Label the ports in the schematic's order
set ports {}
for {set k 0} {$k < 8} {incr k} {lappend ports ph$k}
for {set k 7} {$k >= 0} {incr k -1} {lappend ports pick_a$k}
for {set k 7} {$k >= 0} {incr k -1} {lappend ports pick_b$k}
lappend ports select selectb latch_en latch_enb rstb
for {set k 7} {$k >= 0} {incr k -1} {lappend ports armedb$k}
lappend ports pulse vddd vss

proc port_label {name layer x y width height} {
    square $layer $x $y $width $height
    label $name c $layer
    port make [expr {[lsearch $::ports $name] + 1}]
}
for {set k 0} {$k < 8} {incr k} {
    port_label ph$k m4 [phase_x $k] 0.3 0.3 0.6
    port_label pick_a$k m3 [slot 101.5] [slice_y $k 5] 0.6 0.34
    port_label pick_b$k m3 [slot 119.5] [slice_y $k 5] 0.6 0.34
    port_label armedb$k m3 [slot 77.5] [slice_y $k 4] 0.6 0.34
}
foreach name {select selectb latch_en latch_enb rstb} {
    port_label $name m4 [slot $control($name)] 0.3 0.3 0.6
}
port_label pulse m3 [slot 25] [expr {$top_y + [row 11]}] 0.6 0.34
port_label vddd m2 $strap(vddd,right) [expr {$strap_top - 0.3}] 0.3 0.6
port_label vss m2 $strap(vss,right) 0 0.3 0.6

# Write the layout
select top cell
lassign [box values] x0 y0 x1 y1
puts [format "phase_mux: %.2f x %.2f um" [expr {($x1 - $x0) / 200.0}] [expr {($y1 - $y0) / 200.0}]]
gds write $out/phase_mux.gds
puts "phase_mux: wrote $out/phase_mux.gds"
quit -noprompt
