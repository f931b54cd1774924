source layout/draw.tcl
begin averaging_filter

# unit sizes
set feedback_unit {w 8 l 6.2}
set input_unit {w 8.7 l 6.2}
set tail_unit {w 1 l 2}
set mirror_unit {w 16 l 8}
set resistor_unit {w 1 l 1}
set pullup_unit {w 1 l 8}
set switch_unit {w 0.42 l 1}

# grid
set pitch 7.8
set tail_pitch 3.6
set mirror_pitch 9.6
set mirror_row 20.0
set tail_x -18.0
set tail_y 7.0
set mirror_x -13.0
set mirror_y -18.7
set cap_x 26.0
set cap_y -23.2
set cap_step 26.4
set resistor_x {-40.5 -36.9}
set resistor_y -12.0
set tap_reach 1.395
# each pseudo-resistor well spans 2.9 x 2.0 um around its unit and tap, and
# benches/average_wells.spice sizes the well diodes from it, so change both together
set well_box {-1.9 -0.9 1.0 1.1}
set plate {15.93 12.7}
set bus_offset 2.0
set riser_gap 1.2

# rings and trunks
set ring_x 44.0
set n_south -6.1
set n_north 9.2
set p_north -9.1
set p_south -68.0
set avg_y -7.6
set edge 45.5
set north_edge [expr {$n_north + 1.0}]

# hold group, west of the mirror
set hold_x -38.2
set hold_y -50.6
set hold_pitch 2.2
set hold_tap -43.15
set bias_x -37.4
set switch_at {-40.5 -13.8}
# the via stack onto hold sits 1.34 um or more above the hold capacitor, the kit's spacing from
# a mim to any metal 3 but its bottom plate's
set hold_via -15.4
set hold_cap {4 4}
set hold_cap_at {-41.0 -19.5}

# via onto a contact strip, kept inside the strip
proc hop {name terminal y} {
    lassign [dict get $::pins $name $terminal] x low high
    via via1 $x [expr {min(max($y, $low + 0.13), $high - 0.13)}]
    return $x
}

proc drop {x y} {
    via via1 $x $y
    via via2 $x $y
}

proc pad {name} {
    return [lrange [dict get $::pins $name gate] 0 1]
}

# a capacitor cell, centred on its bottom plate
proc capacitor {width length} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 probe w $width l $length
    select cell probe
    set def [cellname list self]
    delete
    return $def
}

# a row of units, west to east, with metal 1 links where neighbours share a net
proc row {units x y step cells} {
    set first [expr {$x - ([llength $units] / 4 - 1) / 2.0 * $step}]
    set column 0
    set previous {}
    foreach {name role west east} $units {
        place $name [dict get $cells $role] [expr {$first + $column * $step}] $y
        dict set ::nets $name [list $west $east]
        if {$previous ne "" && $west ne "" && $west eq [lindex [dict get $::nets $previous] 1]} {
            wire m1 0.3 [pin $previous east] $y [pin $name west] $y
        }
        lappend ::members($role) $name
        set previous $name
        incr column
    }
}

# unit cells
set feedback_cell [unit sky130_fd_pr__pfet_01v8_lvt $feedback_unit 1]
set input_cell [unit sky130_fd_pr__pfet_01v8_lvt $input_unit -1]
set tail_cell [unit sky130_fd_pr__pfet_01v8 $tail_unit 1]
set mirror_cell [unit sky130_fd_pr__nfet_01v8_lvt $mirror_unit 1]
set resistor_cell [unit sky130_fd_pr__pfet_01v8 $resistor_unit 1]
set pullup_cell [unit sky130_fd_pr__pfet_01v8 $pullup_unit 1]
set switch_cell [unit sky130_fd_pr__nfet_01v8 $switch_unit -1]

# follower row, input unit at the centre
row {
    xfd0 dummy    {}   {}
    xpf1 feedback tail f1
    xpf2 feedback f1   f2
    xpf3 feedback f2   f3
    xpf4 feedback f3   f4
    xpi1 input    tail dg
    xpf5 feedback f4   f5
    xpf6 feedback f5   f6
    xpf7 feedback f6   f7
    xpf8 feedback f7   avg
    xfd1 dummy    {}   {}
} 0.0 0.0 $pitch [dict create dummy $feedback_cell feedback $feedback_cell input $input_cell]
matched input feedback
foreach name {xfd0 xfd1} side [list -$ring_x $ring_x] {
    tie $name
    lassign [pad $name] x y
    wire m1 0.3 $x $y $side $y
}

# tail and f4 buses across the row
set low -$bus_offset
set high $bus_offset
wire m2 0.26 [hop xpf1 west $low] $low [hop xpi1 west $low] $low
wire m2 0.26 [hop xpf4 east $high] $high [hop xpf5 west $high] $high

# avg on the feedback gates and the stack's top
set gate_y [lindex [pad xpf1] 1]
set avg_x [pin xpf8 east]
foreach name {xpf1 xpf2 xpf3 xpf4 xpf5 xpf6 xpf7 xpf8} {
    via via1 [lindex [pad $name] 0] $gate_y
}
wire m2 0.26 [lindex [pad xpf1] 0] $gate_y $avg_x $gate_y
via via2 $avg_x $gate_y
drop [hop xpf8 east 0.0] 0.0
via via2 $avg_x $avg_y
wire m3 0.5 $avg_x $gate_y $avg_x $avg_y

# input gate out to the west edge
lassign [pad xpi1] in_x in_y
via via1 $in_x $in_y
wire m2 0.26 $in_x $in_y -$edge $in_y

# tail row
row {
    xt1 tail vdd  t1
    xt2 tail t1   t2
    xt3 tail t2   t3
    xt4 tail t3   t4
    xt5 tail t4   t5
    xt6 tail t5   t6
    xt7 tail t6   t7
    xt8 tail t7   tail
} $tail_x $tail_y $tail_pitch [dict create tail $tail_cell]
lassign [pad xt1] west_pad pbias_y
wire m1 0.23 $west_pad $pbias_y [lindex [pad xt8] 0] $pbias_y
wire m1 0.3 [pin xt1 west] $tail_y -$ring_x $tail_y
set tail_riser [hop xt8 east $tail_y]
via via2 $tail_riser $tail_y
via via2 $tail_riser $low
wire m3 0.5 $tail_riser $tail_y $tail_riser $low
set pbias_x [lindex [pad xt4] 0]
via via1 $pbias_x $pbias_y
wire m2 0.3 $pbias_x $pbias_y $pbias_x $north_edge

# mirror, diode units on two opposite corners around one centroid
set mirror_rows {
    {xnd1 diode dg  d1  xnd2 diode d1  vss xno1 output avg m1  xno2 output m1 m2}
    {xno6 output m6 m5  xno5 output m5 m4  xno4 output m4 m3  xno3 output m3 m2}
    {xno7 output m6 m7  xno8 output m7 vss xnd4 diode vss d2  xnd3 diode d2 dg}
}
set index 0
foreach units $mirror_rows {
    set y [expr {$mirror_y - $index * $mirror_row}]
    set row_y($index) $y
    row $units $mirror_x $y $mirror_pitch [dict create diode $mirror_cell output $mirror_cell]
    incr index
}
matched diode output

# dg risers at both ends, one gate bar a row
set dg_west [expr {[pin xnd1 west] - $riser_gap}]
set dg_east [expr {[pin xnd3 east] + $riser_gap}]
foreach index {0 1 2} {
    set bar_y [expr {$row_y($index) + [pad_offset $mirror_cell]}]
    set bar($index) $bar_y
    wire m1 0.23 $dg_west $bar_y $dg_east $bar_y
    drop $dg_west $bar_y
    drop $dg_east $bar_y
}
wire m1 0.3 [pin xnd1 west] $row_y(0) $dg_west $row_y(0)
drop $dg_west $row_y(0)
wire m1 0.3 [pin xnd3 east] $row_y(2) $dg_east $row_y(2)
drop $dg_east $row_y(2)
wire m3 0.5 $dg_west $bar(0) $dg_west $bar(2)
wire m3 0.5 $dg_east $bar(0) $dg_east $row_y(2)

# substrate taps between the rows, for latch-up
foreach {upper lower} {0 1 1 2} {
    set y [expr {($row_y($upper) + $row_y($lower)) / 2.0}]
    taps p -$ring_x $y [expr {$dg_east + $riser_gap}] $y
}

# dg from the input unit onto the top gate bar
set dg_x [hop xpi1 east $low]
via via2 $dg_x $low
drop $dg_x $bar(0)
wire m3 0.5 $dg_x $low $dg_x $bar(0)

# output stack turns between rows at the array's ends
set turn 7.0
foreach {upper lower} {xno2 xno3} {
    set x [hop $upper east [expr {$row_y(0) - $turn}]]
    hop $lower east [expr {$row_y(1) + $turn}]
    wire m2 0.26 $x [expr {$row_y(0) - $turn}] $x [expr {$row_y(1) + $turn}]
}
foreach {upper lower} {xno6 xno7} {
    set x [hop $upper west [expr {$row_y(1) - $turn}]]
    hop $lower west [expr {$row_y(2) + $turn}]
    wire m2 0.26 $x [expr {$row_y(1) - $turn}] $x [expr {$row_y(2) + $turn}]
}

# vss to the ring, avg up to the trunk
set landing [expr {$row_y(0) + 5.0}]
set vss_x [hop xnd2 east $landing]
wire m2 0.26 $vss_x $landing $vss_x $p_north
via via1 $vss_x $p_north
set x [expr {([pin xno8 east] + [pin xnd4 west]) / 2.0}]
wire m1 0.3 $x $row_y(2) $x $p_south
set x [hop xno1 west $landing]
via via2 $x $landing
via via2 $x $avg_y
wire m3 0.5 $x $avg_y $x $landing

# pseudo-resistor, two wells on their own sources
lassign $resistor_x west_x east_x
place xmra $resistor_cell $west_x $resistor_y
place xmrb $resistor_cell $east_x $resistor_y
set gate_top [expr {[pad_offset $resistor_cell] + 0.115}]
rect m1 $west_x [expr {$resistor_y - 0.15}] [expr {[pin xmra east] + 0.115}] [expr {$resistor_y + $gate_top}]
rect m1 [expr {[pin xmrb west] - 0.115}] [expr {$resistor_y - 0.15}] $east_x [expr {$resistor_y + $gate_top}]
wire m1 0.3 [pin xmra east] $resistor_y [pin xmrb west] $resistor_y
foreach name {xmra xmrb} x $resistor_x sign {-1 1} side {west east} {
    set tap_x [expr {$x + $sign * $tap_reach}]
    taps n $tap_x [expr {$resistor_y - 0.3}] $tap_x [expr {$resistor_y + 0.3}]
    wire m1 0.3 $tap_x $resistor_y [pin $name $side] $resistor_y
    lassign $well_box west south east north
    if {$sign > 0} {
        lassign [list [expr {-$east}] [expr {-$west}]] west east
    }
    rect nwell [expr {$x + $west}] [expr {$resistor_y + $south}] [expr {$x + $east}] [expr {$resistor_y + $north}]
    set tap($name) $tap_x
}
drop $tap(xmra) $resistor_y
via via2 $tap(xmra) $in_y
wire m3 0.5 $tap(xmra) $in_y $tap(xmra) $resistor_y
drop $tap(xmrb) $resistor_y
via via2 $tap(xmrb) $avg_y
wire m3 0.5 $tap(xmrb) $avg_y $tap(xmrb) $resistor_y

# averaging capacitor, two units clear of the follower
set cap_cell [capacitor 30 25]
foreach name {xca1 xca2} index {0 1} {
    getcell $cap_cell child 0 0 parent [um $cap_x] [um [expr {$cap_y - $index * $cap_step}]]
    identify $name
}
lassign $plate half_width half_height
set gap_top [expr {$cap_y - $half_height}]
set gap_bottom [expr {$cap_y - $cap_step + $half_height}]
rect m3 [expr {$cap_x - $half_width}] $gap_bottom [expr {$cap_x + $half_width}] $gap_top
rect m4 [expr {$cap_x - 6.0}] [expr {$gap_bottom - 0.5}] [expr {$cap_x + 6.0}] [expr {$gap_top + 0.5}]
wire m4 1.0 $cap_x [expr {$cap_y + $half_height - 0.7}] $cap_x $avg_y
via via3 $cap_x $avg_y
via via2 $cap_x $avg_y
rect m3 [expr {$cap_x - 0.4}] [expr {$avg_y - 0.4}] [expr {$cap_x + 0.4}] [expr {$avg_y + 0.4}]
wire m3 1.0 [expr {$cap_x + $half_width - 0.5}] $cap_y $ring_x $cap_y
drop $ring_x $cap_y

# hold pull-up, a column in its own well from hp1 at the top to hp8 on vdd
for {set k 1} {$k <= 8} {incr k} {
    place xhp$k $pullup_cell $hold_x [expr {$hold_y - ($k - 1) * $hold_pitch}]
}
for {set k 1} {$k < 8} {incr k} {
    set side [expr {$k % 2 ? "east" : "west"}]
    set upper [expr {$hold_y - ($k - 1) * $hold_pitch}]
    set lower [expr {$upper - $hold_pitch}]
    set x [hop xhp$k $side $upper]
    hop xhp[expr {$k + 1}] $side $lower
    wire m2 0.26 $x $upper $x $lower
}
set hold_bottom [expr {$hold_y - 7 * $hold_pitch}]
# the well keeps 0.13 um off the ring's p taps on the west
rect nwell [expr {$hold_tap - 0.43}] [expr {$hold_bottom - 0.9}] [expr {$hold_x + 4.6}] [expr {$hold_y + 1.1}]
taps n $hold_tap $hold_y $hold_tap $hold_bottom
wire m1 0.3 $hold_tap $hold_bottom [pin xhp8 west] $hold_bottom

# pbias from the tail row onto the pull-up gates
wire m1 0.23 $bias_x $pbias_y $west_pad $pbias_y
drop $bias_x $pbias_y
set bias_top [lindex [pad xhp1] 1]
drop $bias_x $bias_top
wire m3 0.5 $bias_x $pbias_y $bias_x $bias_top
wire m1 0.23 $bias_x $bias_top $bias_x [lindex [pad xhp8] 1]

# detector unit on the middle mirror row, its gate on the row's dg bar
place xhd $mirror_cell $hold_x $row_y(1)
wire m1 0.23 $hold_x $bar(1) $dg_west $bar(1)
set x [pin xhd east]
wire m1 0.3 $x $row_y(1) $x [expr {($row_y(1) + $row_y(2)) / 2.0}]

# switch under the pseudo-resistor, between its two taps
lassign $switch_at switch_x switch_y
place xhs $switch_cell $switch_x $switch_y
wire m1 0.3 $tap(xmra) $resistor_y $tap(xmra) $switch_y [pin xhs west] $switch_y
wire m1 0.3 $tap(xmrb) $resistor_y $tap(xmrb) $switch_y [pin xhs east] $switch_y

# output stack's top node held low beside the switch group, m1 brought west on metal 2
set stack_y -24.0
place xhm $switch_cell $hold_x $stack_y
wire m1 0.3 [pin xhm west] $stack_y -$ring_x $stack_y
set x [hop xno1 east $stack_y]
hop xhm east $stack_y
wire m2 0.26 [pin xhm east] $stack_y $x $stack_y

# hold capacitor on the vdd riser from the ring to the pull-up's well tap
lassign $hold_cap_at hold_cap_x hold_cap_y
getcell [capacitor {*}$hold_cap] child 0 0 parent [um $hold_cap_x] [um $hold_cap_y]
identify xhc
drop $hold_tap $n_south
wire m3 0.5 $hold_tap $n_south $hold_tap $hold_y
drop $hold_tap $hold_y

# hold from the switch gate down the west side to the pull-up
lassign [pad xhs] x y
wire m1 0.23 $x $y $x $hold_via
drop $x $hold_via
via via3 $x $hold_via
rect m3 [expr {$x - 0.3}] [expr {$hold_via - 0.3}] [expr {$x + 0.3}] [expr {$hold_via + 0.3}]
wire m4 0.4 $x $hold_via $x [expr {$hold_cap_y + 1.0}]
set hold_riser [hop xhd west $row_y(1)]
lassign [pad xhm] x y
wire m1 0.23 $x $y $hold_riser $y
via via1 $hold_riser $y
hop xhp1 west $hold_y
wire m2 0.26 $x $hold_via $hold_riser $hold_via $hold_riser $hold_y

# avg trunk to the east edge
wire m2 0.4 $tap(xmrb) $avg_y $edge $avg_y

# tap rings and the follower's n-well
ring n -$ring_x $n_south $ring_x $n_north
rect nwell [expr {-$ring_x - 0.6}] [expr {$n_south - 0.6}] [expr {$ring_x + 0.6}] [expr {$n_north + 0.6}]
ring p -$ring_x $p_south $ring_x $p_north

# ports and probed nets
export in 1 metal2 [expr {-$edge + 0.3}] $in_y
export avg 2 metal2 [expr {$edge - 0.3}] $avg_y
export pbias 3 metal2 $pbias_x [expr {$north_edge - 0.3}]
export vdd 4 metal1 0.0 $n_north
export vss 5 metal1 0.0 $p_south
note dg metal3 $dg_x [expr {($low + $bar(0)) / 2.0}]
note tail metal3 $tail_riser [expr {($tail_y + $low) / 2.0}]
note hold metal2 $hold_riser $hold_via
note mid metal1 [expr {([pin xmra east] + [pin xmrb west]) / 2.0}] $resistor_y

finish
