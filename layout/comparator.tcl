source layout/draw.tcl
begin comparator

# unit sizes
set pair_unit {w 8 l 1.6}
set bias_unit {w 1 l 2}
set latch_unit {w 0.42 l 3}
set sink_unit {w 1 l 16}
set cascode_unit {w 4 l 0.5}
set mirror_unit {w 0.42 l 1}
set buffer_units {n {w 0.42 l 0.5} p {w 1 l 0.5}}
set follower_unit {w 1 l 0.5}

# grid
set pitch [expr {[dict get $pair_unit l] + 1.6}]
set latch_pitch [expr {[dict get $latch_unit l] + 0.9}]
set sink_row 2.0
set cascode_pitch 1.6
set buffer_pitch 1.8
set track 0.6
set right_gap 0.3
set channel 1.6
set guard_gap 1.4
set tail_gap 1.3
set well_gap 1.4
set strap 0.2

# nets on the west contact, east contact and gate of each kind of unit
# a single finger is symmetric, so either contact can take the drain
set roles {
    inp       {west foldl  east tail   gate inp}
    inn       {west foldr  east tail   gate inn}
    tail      {west tail   east vdd    gate pbias}
    sb2       {west vdd    east sbmid1 gate pbias}
    sb1       {west sbmid1 east sinkb  gate pbias}
    sb3       {west sinkb  east sbmid2 gate pbias}
    sb4       {west sbmid2 east vdd    gate pbias}
    kp2       {west vdd    east kmid   gate pbias}
    kp1       {west kmid   east kick   gate pbias}
    dl        {west left   east vdd    gate left}
    dr        {west right  east vdd    gate right}
    xl        {west left   east vdd    gate right}
    xr        {west right  east vdd    gate left}
    ol        {west single east vdd    gate left}
    or        {west vdd    east mirror gate right}
    bp        {west vdd    east out    gate single}
    cl        {west left   east foldl  gate sinkb}
    cr        {west foldr  east right  gate sinkb}
    sd        {west sinkb  east vss    gate sinkb}
    kd        {west kick   east vss    gate sinkb}
    kk        {west vdd    east sinkb  gate kick}
    sl        {west foldl  east vss    gate sinkb}
    sr        {west foldr  east vss    gate sinkb}
    bn        {west out    east vss    gate single}
    ms        {west vss    east single gate mirror}
    md        {west mirror east vss    gate mirror}
    vdd_dummy {west vdd    east vdd}
    vss_dummy {west vss    east vss}
    dummy     {}
}

# common-centroid orders
# pair rows upper first, each with its direction away from the channel
set pair_rows {
    a  1 {dummy inn inn inp inn inn inn dummy}
    b -1 {dummy inn inn inn inp inn inn dummy}
}
set bias_order {sb2 sb1 tail tail tail tail tail tail tail tail tail sb3 sb4}
# latch rows upper first, with a dummy column in the middle to carry the risers
# three diode units a side cannot sit on the array's centre, so dl and dr share a centroid of their own
set latch_rows {
    l0 {vdd_dummy dl xl vdd_dummy vdd_dummy dr xr vdd_dummy vdd_dummy}
    l1 {vdd_dummy xl xr dr vdd_dummy dl xr xl vdd_dummy}
    l2 {vdd_dummy dr xr dl vdd_dummy vdd_dummy xl vdd_dummy vdd_dummy}
}
# sink column from the top, foldr's ten units on the even places around foldl's nine
set sink_order {vss_dummy sd sr sl sr sl sr sl sr sl sr sl sr sl sr sl sr sl sr sl sr vss_dummy}

# risers beyond each end of the pair array, by distance from the end column
set end_risers {foldr 0.0 tail 1.2 inn 2.4}

# buses
# a bus is a metal 2 strap at a fixed y, drawn last across every tap and riser on it.
# a contact off the bus reaches it by a stub on metal 1, or on metal 2 where no other
# bus lies between, and a gate always by metal 1. a bus on a tap strip either drops a
# via onto the strip at every tap, or is bare, reached by metal 1 alone with no strap
proc bus {key y {stub m1} {mode ""}} {
    set ::buses($key) [list $y]
    set ::bus_style($key) [list $stub $mode]
}

proc bus_y {key} {
    return [lindex $::buses([canonical $key]) 0]
}

proc canonical {key} {
    return [expr {[info exists ::alias($key)] ? $::alias($key) : $key}]
}

# a line is a vertical strap of metal 2 or 3 at a fixed x, reached by metal 1 stubs
proc line {key x layer} {
    set ::lines($key) [list $x]
    set ::line_layer($key) $layer
}

proc line_x {key} {
    return [lindex $::lines($key) 0]
}

proc stack {layer x y} {
    via via1 $x $y
    if {$layer eq "m3"} {
        via via2 $x $y
    }
}

proc tap {key name terminal} {
    lassign [dict get $::pins $name $terminal] x low high
    if {[info exists ::lines($key)]} {
        set y [expr {($low + $high) / 2.0}]
        set lx [line_x $key]
        if {abs($lx - $x) > 1e-6} {
            wire m1 0.26 $x $y $lx $y
        }
        stack $::line_layer($key) $lx $y
        lappend ::lines($key) $y
        return
    }
    lassign $::bus_style($key) stub mode
    set y [bus_y $key]
    set land [expr {$low == $high ? $low : min(max($y, $low + 0.13), $high - 0.13)}]
    if {$mode eq "bare"} {
        wire m1 0.23 $x $land $x $y
    } elseif {abs($land - $y) < 1e-6} {
        via via1 $x $y
    } elseif {$stub eq "m1" || $terminal eq "gate"} {
        wire m1 0.23 $x $land $x $y
        via via1 $x $y
    } else {
        via via1 $x $land
        wire m2 0.26 $x $land $x $y
        if {$mode eq "drop"} {
            via via1 $x $y
        }
    }
    lappend ::buses($key) $x
}

# the bus of a terminal: the row's own gate or contact bus, else a shared bus or line
proc find {row terminal net} {
    set keys [expr {$terminal eq "gate" ? [list $row.gate.$net $net] : [list $row.$net $net]}]
    foreach key [lmap key $keys {canonical $key}] {
        if {[info exists ::buses($key)] || [info exists ::lines($key)]} {
            return $key
        }
    }
    return ""
}

proc connect {row name role} {
    dict for {terminal net} [dict get $::roles $role] {
        set key [find $row $terminal $net]
        if {$key ne ""} {
            tap $key $name $terminal
        }
    }
}

# a metal 3 vertical through the named buses, with a via onto each
proc riser {x args} {
    set levels {}
    foreach key [lmap key $args {canonical $key}] {
        via via2 $x [bus_y $key]
        lappend ::buses($key) $x
        lappend levels [bus_y $key]
    }
    wire m3 0.5 $x [tcl::mathfunc::min {*}$levels] $x [tcl::mathfunc::max {*}$levels]
}

# a metal 2 jog between two buses on nearby levels
proc link {x first second} {
    set first [canonical $first]
    set second [canonical $second]
    wire m2 0.3 $x [bus_y $first] $x [bus_y $second]
    lappend ::buses($first) $x
    lappend ::buses($second) $x
}

# a bus ending on a line
proc meet {line key} {
    set key [canonical $key]
    set x [line_x $line]
    set y [bus_y $key]
    if {$::line_layer($line) eq "m3"} {
        via via2 $x $y
    }
    lappend ::buses($key) $x
    lappend ::lines($line) $y
}

# a bus ending on a tap ring or bar below it
proc ground {key x} {
    set key [canonical $key]
    via via1 $x [bus_y $key]
    lappend ::buses($key) $x
}

proc straps {} {
    foreach key [array names ::buses] {
        set xs [lassign $::buses($key) y]
        if {[llength $xs] > 1 && [lindex $::bus_style($key) 1] ne "bare"} {
            wire m2 $::strap [tcl::mathfunc::min {*}$xs] $y [tcl::mathfunc::max {*}$xs] $y
        }
    }
    foreach key [array names ::lines] {
        set ys [lassign $::lines($key) x]
        wire $::line_layer($key) [expr {$::line_layer($key) eq "m3" ? 0.5 : 0.3}] \
            $x [tcl::mathfunc::min {*}$ys] $x [tcl::mathfunc::max {*}$ys]
    }
}

# a row of units at one pitch, centred on x, each tapped onto its row's buses
proc row {row order x y step cells} {
    set column 0
    set first [expr {$x - ([llength $order] - 1) / 2.0 * $step}]
    foreach role $order {
        set name $row$column
        place $name [dict get $cells $role] [expr {$first + $column * $step}] $y
        connect $row $name $role
        if {[string match *dummy $role]} {
            tie $name
        }
        lappend ::members($role) $name
        incr column
    }
}

# unit cells
foreach side {1 -1} {
    set finger($side) [unit sky130_fd_pr__pfet_01v8_lvt $pair_unit $side]
}
set bias_cell [unit sky130_fd_pr__pfet_01v8 $bias_unit -1]
set latch_cell [unit sky130_fd_pr__pfet_01v8_lvt $latch_unit 1]
set sink_cell [unit sky130_fd_pr__nfet_01v8 $sink_unit 1]
set cascode_cell [unit sky130_fd_pr__nfet_01v8_lvt $cascode_unit 1]
set mirror_cell [unit sky130_fd_pr__nfet_01v8 $mirror_unit -1]
set inverter_n [unit sky130_fd_pr__nfet_01v8 [dict get $buffer_units n] -1]
set inverter_p [unit sky130_fd_pr__pfet_01v8 [dict get $buffer_units p] 1]
set follower_cell [unit sky130_fd_pr__nfet_01v8 $follower_unit -1]

# floorplan, pfet side
set reach [pad_offset $finger(1)]
set span [expr {0.3 * [dict get $pair_unit w]}]
set columns [llength [lindex $pair_rows 2]]
set west 0.0
set east [expr {($columns - 1) * $pitch}]
set middle [expr {$east / 2.0}]
set outermost [tcl::mathfunc::max {*}[dict values $end_risers]]
set bias_half [expr {([llength $bias_order] - 1) / 2.0 * $pitch - [lindex [dict get $geometry($bias_cell) west] 0] + 0.5}]
set ring_west [expr {min($west - $outermost, $middle - $bias_half) - $guard_gap}]
set ring_east [expr {max($east + $outermost, $middle + $bias_half) + $guard_gap}]
set row_y(b) 0.0
set row_y(a) [expr {2 * $reach + $channel}]
set ring_north [expr {$row_y(a) + $reach + $guard_gap}]
set channel_y [expr {($row_y(a) + $row_y(b)) / 2.0}]
set tail_top [expr {$row_y(b) - $reach - $tail_gap}]
set bias_y [expr {$tail_top - $tail_gap - [dict get $bias_unit w] / 2.0}]
set pbias_y [expr {$bias_y + [pad_offset $bias_cell]}]
set bar_y [expr {$pbias_y - $guard_gap}]
set latch_pad [pad_offset $latch_cell]
set latch_row [expr {$latch_pad + 4 * $track + 2 * $right_gap}]
set right_reach [expr {2 * $track + $right_gap}]
set index 0
foreach {row order} $latch_rows {
    set latch_y($row) [expr {$bar_y - 0.8 - $latch_pad - $right_reach - $index * $latch_row}]
    incr index
}
set output_y [expr {$latch_y(l2) - $right_reach - 0.8 - [pad_offset $inverter_p]}]
set ring_south [expr {$output_y - 1.3}]
set p_south [expr {$ring_south - 1.3}]
set buffer_y [expr {$p_south - 0.9}]

# floorplan, nfet side
# the sink rows are set on the latch's middle row, so every bus that crosses the
# folding lanes passes between two sink rows
set p_west [expr {$ring_east + $well_gap}]
set riser_sinkb [expr {$p_west + 0.8}]
set lane_foldl [expr {$p_west + 5.4}]
set lane_foldr [expr {$lane_foldl + 1.2}]
set sink_x [expr {$lane_foldr + 1.6 - [lindex [dict get $geometry($sink_cell) west] 0]}]
set sink_top [expr {$latch_y(l1) + ([llength $sink_order] - 3) * $sink_row}]
set p_east [expr {$sink_x + [lindex [dict get $geometry($sink_cell) east] 0] + $guard_gap}]
set p_north [expr {$sink_top + [pad_offset $sink_cell] + $guard_gap}]
set feed_row [expr {$sink_top - floor(($sink_top - $channel_y) / $sink_row) * $sink_row}]
# the cascodes' contacts reach both latch buses and both folding stubs, and their gate
# bus passes between two sink rows
set cascode_y [expr {$latch_y(l1) + 0.3}]
set cascode_pad [expr {$cascode_y + [pad_offset $cascode_cell]}]

# pair array
foreach {row away order} $pair_rows {
    set y $row_y($row)
    bus $row.gate.inn [expr {$y + $away * $reach}]
    bus $row.foldr [expr {$y + $away * $span}]
    bus $row.tail $y
    bus $row.foldl [expr {$y - $away * $span}]
    set column 0
    foreach role $order {
        set name $row$column
        set x [expr {$column * $pitch}]
        # inp takes its gate contact on the channel side, every other finger away from it
        set side [expr {$role eq "inp" ? -$away : $away}]
        place $name $finger($side) $x $y
        connect $row $name $role
        if {$role eq "dummy"} {
            tie $name
            wire m1 0.3 $x [lindex [dict get $pins $name gate] 1] \
                [expr {$column == 0 ? $ring_west : $ring_east}] [lindex [dict get $pins $name gate] 1]
        }
        if {$role eq "inp"} {
            set inp($row) $name
        }
        lappend members($role) $name
        incr column
    }
}
matched inp inn

# tail and sink bias row
bus t.tail $tail_top m2
bus t.sinkb [expr {($tail_top + [bus_y b.gate.inn]) / 2.0}]
bus t.sbmid1 $bias_y
bus t.sbmid2 $bias_y
# vdd runs over the tap bar and drops onto it at every source
bus t.vdd $bar_y m2 drop
row t $bias_order $middle $bias_y $pitch [dict create sb1 $bias_cell sb2 $bias_cell sb3 $bias_cell sb4 $bias_cell tail $bias_cell]
wire m1 0.23 [pin t0 gate] $pbias_y [pin t[expr {[llength $bias_order] - 1}] gate] $pbias_y
taps n $ring_west $bar_y $ring_east $bar_y

# latch array
# left's gate and contact buses run through each row between two vdd shields, and
# right's run between the rows, each shared by the rows on either side
set index 0
foreach {row order} $latch_rows {
    set y $latch_y($row)
    bus $row.gate.left [expr {$y + $latch_pad}]
    bus $row.shield [expr {$y + $latch_pad + $track}]
    bus $row.left $y
    bus $row.vdd [expr {$y - $track}]
    bus right$index [expr {$y + $latch_pad + $right_reach}]
    set alias($row.gate.right) right$index
    incr index
    set alias($row.right) right$index
}
bus right$index [expr {$y - $right_reach}]
set alias(left) l1.left
set alias(right) right2
foreach {row order} $latch_rows {
    row $row $order $middle $latch_y($row) $latch_pitch [dict create vdd_dummy $latch_cell dl $latch_cell dr $latch_cell xl $latch_cell xr $latch_cell]
    foreach key [list $row.vdd $row.shield] {
        ground $key $ring_west
        ground $key $ring_east
    }
}
matched dl dr
matched xl xr
set members(left) [concat $members(dl) $members(xl)]
set members(right) [concat $members(dr) $members(xr)]
matched left right

# output stage
# the output nfets sit under the n-well's edge below xol and xor, so single, mirror
# and out drop straight down on metal 2 and stay short
bus o.gate.left [expr {$output_y + $latch_pad}]
bus o.gate.right [expr {$output_y + $latch_pad}]
bus single.top [expr {$output_y + [pad_offset $inverter_p]}]
bus o.vdd $ring_south m1 bare
bus out [expr {$buffer_y + [pad_offset $mirror_cell]}] m2
bus single [expr {[bus_y out] - $track}] m2
bus mirror [expr {[bus_y out] - 2 * $track}] m2
bus n.vss $p_south m1 bare
foreach {from to} {o.gate.single single.top o.single single o.mirror mirror o.out out n.gate.single single n.single single n.gate.mirror mirror n.out out} {
    set alias($from) $to
}
row o {ol or} $middle $output_y $latch_pitch [dict create ol $latch_cell or $latch_cell]
set sink_at [expr {[pin o0 west] - [lindex [dict get $geometry($mirror_cell) east] 0]}]
set buffer_at [expr {$sink_at - $buffer_pitch}]
place o2 $inverter_p [expr {$buffer_at + [lindex [dict get $geometry($inverter_n) west] 0] - [lindex [dict get $geometry($inverter_p) east] 0]}] $output_y
connect o o2 bp
place n0 $inverter_n $buffer_at $buffer_y
place n1 $mirror_cell $sink_at $buffer_y
place n2 $mirror_cell [expr {[pin o1 east] - [lindex [dict get $geometry($mirror_cell) west] 0]}] $buffer_y
foreach name {n0 n1 n2} role {bn ms md} {
    connect n $name $role
}
link [pin o0 west] single.top single
set port_x [expr {[pin n0 west] - 2.0}]
lappend buses(out) $port_x
taps p [expr {$port_x - 1.0}] $p_south $p_west $p_south

# left and right risers in the latch's dummy column
set riser_left [expr {$middle - 0.5}]
set riser_right [expr {$middle + 0.5}]
riser $riser_left l0.gate.left l0.left l1.gate.left l1.left l2.gate.left l2.left o.gate.left
riser $riser_right right0 right1 right2 right3 o.gate.right

# risers beyond both ends of the pair, and foldl across the channel at the centre line
# the folding nodes leave through the channel on their own feeders to the sink lanes
bus feed.foldl [expr {$feed_row - 0.5 * $sink_row}]
bus feed.foldr [expr {$feed_row + 0.5 * $sink_row}]
foreach {end sign feed} [list $west -1 {} $east 1 feed.foldr] {
    riser [expr {$end + $sign * [dict get $end_risers foldr]}] a.foldr b.foldr {*}$feed
    riser [expr {$end + $sign * [dict get $end_risers tail]}] a.tail b.tail t.tail
    riser [expr {$end + $sign * [dict get $end_risers inn]}] a.gate.inn b.gate.inn
}
riser $middle a.foldl b.foldl feed.foldl

# inp alone in the channel, on metal 1
lassign [dict get $pins $inp(a) gate] inp_a pad_a
lassign [dict get $pins $inp(b) gate] inp_b pad_b
wire m1 0.3 $inp_a $pad_a $inp_a $channel_y $inp_b $channel_y $inp_b $pad_b

# cascodes, mirrored about their shared folding contacts
bus c.foldl [expr {$latch_y(l1) + 0.65}]
bus c.foldr [expr {$latch_y(l1) + 1.35}]
bus c.gate.sinkb $cascode_pad
place c0 $cascode_cell [expr {$p_west + 2.0}] $cascode_y
place c1 $cascode_cell [expr {$p_west + 2.0 + $cascode_pitch}] $cascode_y
connect c c0 cl
connect c c1 cr
lappend buses(l1.vdd) [expr {[pin c1 east] + 0.6}]
riser $riser_sinkb t.sinkb c.gate.sinkb

# sink column
line foldl $lane_foldl m3
line foldr $lane_foldr m3
line sinkb $sink_x m2
line vss [expr {$sink_x + [lindex [dict get $geometry($sink_cell) east] 0]}] m2
set index 0
foreach role $sink_order {
    set name s$index
    place $name $sink_cell $sink_x [expr {$sink_top - $index * $sink_row}]
    connect s $name $role
    if {$role eq "vss_dummy"} {
        tie $name
    }
    lappend members($role) $name
    incr index
}
matched sl sr
foreach key {feed.foldl c.foldl} {
    meet foldl $key
}
foreach key {feed.foldr c.foldr} {
    meet foldr $key
}
meet sinkb c.gate.sinkb
lappend lines(vss) $p_south $p_north
via via1 [line_x vss] $p_south
via via1 [line_x vss] $p_north

# sink bias kick
# the kick sinks continue the sink column below its end dummy, the follower sits west of them, and
# the half bias unit takes the n-well's free corner below the latch, in the columns of sb3 and sb4
set kick_y [expr {$sink_top - [llength $sink_order] * $sink_row}]
set follower_y [expr {$kick_y + 1.0}]
bus kick $kick_y
bus k.kmid $kick_y
bus f.vdd $follower_y
bus f.sinkb $follower_y
# a long unit's gate contact runs the whole gate, so kp2 takes vdd from the bottom latch row's vdd bus
# above it, and the lower kick sink reaches kick by a line west of the column
set alias(k.vdd) l2.vdd
line s.kick [expr {($lane_foldr + [pin s0 west]) / 2.0}] m2

# half bias unit
# pbias comes down on metal 3 from sb4's gate, east of the latch, and crosses left and right once each
line pbias [pin t12 gate] m3
tap pbias t12 gate
row k {kp2 kp1} [expr {[pin t12 gate] - $pitch / 2.0}] $kick_y $pitch [dict create kp1 $bias_cell kp2 $bias_cell]

# kick sinks and follower
foreach index {0 1} {
    place d$index $sink_cell $sink_x [expr {$kick_y - $index * $sink_row}]
    connect s d$index kd
}
place f0 $follower_cell [expr {$p_west + 3.0}] $follower_y
connect f f0 kk
ground f.vdd $ring_east
meet sinkb f.sinkb
meet s.kick kick

straps

# tap rings and the shared n-well
ring n $ring_west $ring_south $ring_east $ring_north
rect nwell [expr {$ring_west - 0.6}] [expr {$ring_south - 0.6}] \
    [expr {$ring_east + 0.6}] [expr {$ring_north + 0.6}]
ring p $p_west $p_south $p_east $p_north

# ports and probed nets
set outside [expr {($ring_east + $p_west) / 2.0}]
export inp 1 metal1 [expr {($inp_a + $inp_b) / 2.0 - 0.8}] $channel_y
export inn 2 metal3 [expr {$west - [dict get $end_risers inn]}] $channel_y
export out 3 metal2 [expr {$port_x + 0.5}] [bus_y out]
export pbias 4 metal1 $middle $pbias_y
export vdd 5 metal1 $middle $ring_north
export vss 6 metal1 [expr {($p_west + $p_east) / 2.0}] $p_north
note tail metal2 [expr {$middle + 0.5 * $pitch}] $tail_top
note foldl metal2 $outside [bus_y feed.foldl]
note foldr metal2 $outside [bus_y feed.foldr]
note left metal2 $outside [bus_y left]
note right metal2 $outside [bus_y right]
note single metal2 [expr {([pin n0 gate] + [pin n1 gate]) / 2.0}] [bus_y single]

finish
