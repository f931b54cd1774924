source layout/draw.tcl
begin beta_reference

# unit sizes
set bias_unit {w 1 l 2}
set kick_unit {w 0.42 l 1}
set segment {w 0.35 l 86}
set segment_pitch 0.83
set pitch 3.2
set track 0.6

# nets on the west contact, east contact and gate of each kind of unit
set roles {
    nd        {west nbias east vss   gate nbias}
    nk        {west pbias east tail  gate nbias}
    pd        {west pbias east vdd   gate pbias}
    pm        {west nbias east vdd   gate pbias}
    sd        {west start east pbias gate nbias}
    ss        {west vss   east start gate nbias}
    si        {west pbias east vss   gate start}
    vss_dummy {west vss   east vss}
    vdd_dummy {west vdd   east vdd}
}

# five diode units among the forty ratioed ones, one in each row, around the centre
set nmos_rows {
    {vss_dummy nk nd nk nk nk nk nk nk nk vss_dummy}
    {vss_dummy nk nk nk nk nk nk nd nk nk vss_dummy}
    {vss_dummy nk nk nk nk nd nk nk nk nk vss_dummy}
    {vss_dummy nk nk nd nk nk nk nk nk nk vss_dummy}
    {vss_dummy nk nk nk nk nk nk nk nd nk vss_dummy}
}
set pmos_rows {
    {vdd_dummy pd pm pd pm pd vdd_dummy}
    {vdd_dummy pm pd pm pd pm vdd_dummy}
}

# buses
# a bus is a metal 2 strap at a fixed y, drawn last across every via on it. a contact
# reaches it by a metal 1 stub away from the gate pads, a gate by a stub from its pad
proc bus {key y} {
    set ::buses($key) [list $y]
}

proc bus_y {key} {
    return [lindex $::buses($key) 0]
}

proc tap {key name terminal} {
    lassign [dict get $::pins $name $terminal] x low high
    set y [bus_y $key]
    set land [expr {$low == $high ? $low : min(max($y, $low + 0.13), $high - 0.13)}]
    if {abs($land - $y) > 1e-6} {
        wire m1 0.23 $x $land $x $y
    }
    via via1 $x $y
    lappend ::buses($key) $x
}

proc connect {row name role} {
    dict for {terminal net} [dict get $::roles $role] {
        foreach key [expr {$terminal eq "gate" ? [list $row.gate.$net $net] : [list $row.$net $net]}] {
            if {[info exists ::buses($key)]} {
                tap $key $name $terminal
                break
            }
        }
    }
}

# a metal 3 vertical through the named buses, with a via onto each
proc riser {x args} {
    set levels {}
    foreach key $args {
        via via2 $x [bus_y $key]
        lappend ::buses($key) $x
        lappend levels [bus_y $key]
    }
    wire m3 0.5 $x [tcl::mathfunc::min {*}$levels] $x [tcl::mathfunc::max {*}$levels]
}

# a bus ending on a tap ring or strip under it
proc ground {key x} {
    via via1 $x [bus_y $key]
    lappend ::buses($key) $x
}

proc straps {} {
    foreach key [array names ::buses] {
        set xs [lassign $::buses($key) y]
        if {[llength $xs] > 1} {
            wire m2 0.2 [tcl::mathfunc::min {*}$xs] $y [tcl::mathfunc::max {*}$xs] $y
        }
    }
}

proc row {row order x y cell} {
    set column 0
    foreach role $order {
        set name ${row}_$column
        place $name $cell [expr {$x + $column * $::pitch}] $y
        connect $row $name $role
        if {[string match *dummy $role]} {
            tie $name
        }
        lappend ::members($role) $name
        incr column
    }
}

# unit cells
set nfet [unit sky130_fd_pr__nfet_01v8 $bias_unit 1]
set pfet [unit sky130_fd_pr__pfet_01v8 $bias_unit 1]
set kick_n [unit sky130_fd_pr__nfet_01v8 $bias_unit -1]
set kick_p [unit sky130_fd_pr__pfet_01v8 $kick_unit -1]
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 probe {*}$segment nx 10 guard 0
select cell probe
set ladder [cellname list self]
delete

# floorplan
# x from the outer ring's west side, y from the nbias trunk
set west 0.0
set east 94.3
set south -3.2
set riser_tail 3.8
set nmos_x 6.0
set nmos_top 18.9
set row_step 3.9
set riser_nbias 40.5
set riser_pbias 41.7
set kick_x 44.5
set start_riser 49.7
set wall 51.2
set well_west 53.2
set well_east 88.0
set well_south -1.6
set well_north 7.5
set sd_x 57.0
set pmos_riser_pbias 61.0
set pmos_riser_nbias 62.2
set pmos_x 64.5
set pmos_top 5.25
set pmos_step 3.05
set kick_y 2.0
set bar 20.7
set ladder_y 26.1
set north 31.5

# trunks to the mirror rows and the start-up
bus nbias 0.0
bus pbias -$track

# ratioed array
# pbias keeps a wider gap to its neighbours, since its coupling to nets that stay low
# slows the start-up
set index 0
foreach order $nmos_rows {
    set y [expr {$nmos_top - $index * $row_step}]
    set row n$index
    bus $row.gate.nbias [expr {$y + [pad_offset $nfet]}]
    bus $row.tail [expr {$y - 0.3}]
    bus $row.pbias [expr {$y - 1.2}]
    bus $row.vss [expr {$y - 2.0}]
    bus $row.nbias [expr {$y - 2.6}]
    row $row $order $nmos_x $y $nfet
    ground $row.vss $west
    incr index
}
matched nd nk
set rows {n0 n1 n2 n3 n4}
riser $riser_nbias nbias {*}[lmap row $rows {list $row.gate.nbias}] {*}[lmap row $rows {list $row.nbias}]
riser $riser_pbias pbias {*}[lmap row $rows {list $row.pbias}]
riser $riser_tail {*}[lmap row $rows {list $row.tail}]

# mirror rows
set index 0
foreach order $pmos_rows {
    set y [expr {$pmos_top - $index * $pmos_step}]
    set row p$index
    bus $row.gate.pbias [expr {$y + [pad_offset $pfet]}]
    bus $row.vdd [expr {$y - 0.3}]
    bus $row.pbias [expr {$y - 1.0}]
    bus $row.nbias [expr {$y - 1.0 - $track}]
    row $row $order $pmos_x $y $pfet
    ground $row.vdd $well_east
    incr index
}
riser $pmos_riser_pbias pbias p0.gate.pbias p0.pbias p1.gate.pbias p1.pbias
riser $pmos_riser_nbias nbias p0.nbias p1.nbias

# start-up, gates down onto the trunks, with start kept short
bus s.start [expr {$kick_y + 0.2}]
bus s.pbias [expr {$kick_y + 1.0}]
bus s.vss [expr {$kick_y + 1.0 + $track}]
bus s.gate.start [expr {$kick_y - 1.4}]
foreach name {xss xsi xsd} role {ss si sd} cell [list $kick_n $kick_n $kick_p] \
        x [list $kick_x [expr {$kick_x + $pitch}] $sd_x] {
    place $name $cell $x $kick_y
    connect s $name $role
}
ground s.vss $wall
riser $start_riser s.start s.gate.start
riser $riser_pbias s.pbias pbias
wire m3 0.5 $riser_pbias [bus_y pbias] $riser_pbias [expr {$south - 0.4}]

# nbias leaves on the west through the middle row's gate bus
set port_y [bus_y n2.gate.nbias]
lappend buses(n2.gate.nbias) [expr {$west - 0.4}]

straps

# resistor ladder, turned to run east and west
# segments 0 and 9 are dummies tied to vss at both ends. tail enters segment 8 at its
# west end and vss leaves segment 1 at its west end
set reach [expr {[dict get $segment l] / 2.0}]
set ladder_x [expr {$riser_tail + $reach + 1.0}]
getcell $ladder 90 child 0 0 parent [um $ladder_x] [um $ladder_y]
proc segment_y {i} {
    return [expr {$::ladder_y + (4.5 - $i) * $::segment_pitch}]
}
foreach {first second side} {8 7 1 7 6 -1 6 5 1 5 4 -1 4 3 1 3 2 -1 2 1 1} {
    set x [expr {$ladder_x + $side * ($reach + 1.05)}]
    rect m1 [expr {$x - 1.0}] [expr {[segment_y $first] - 0.125}] [expr {$x + 1.0}] [expr {[segment_y $second] + 0.125}]
}
foreach {i side edge} [list 0 -1 $west 0 1 $east 9 -1 $west 9 1 $east 1 -1 $west] {
    wire m1 0.25 [expr {$ladder_x + $side * ($reach + 1.0)}] [segment_y $i] $edge [segment_y $i]
}
via via1 $riser_tail [segment_y 8]
via via2 $riser_tail [segment_y 8]
wire m3 0.5 $riser_tail [bus_y n0.tail] $riser_tail [segment_y 8]

# tap rings, the mirror's n-well and the strips between
ring p $west $south $east $north
taps p $west $bar $east $bar
taps p $wall $south $wall $bar
ring n $well_west $well_south $well_east $well_north
rect nwell [expr {$well_west - 0.6}] [expr {$well_south - 0.6}] \
    [expr {$well_east + 0.6}] [expr {$well_north + 0.6}]

# ports and probed nets
export pbias 1 metal3 $riser_pbias [expr {$south - 0.3}]
export nbias 2 metal2 [expr {$west - 0.3}] $port_y
export vdd 3 metal1 [expr {($well_west + $well_east) / 2.0}] $well_north
export vss 4 metal1 [expr {($west + $east) / 2.0}] $north
note tail metal3 $riser_tail [expr {$bar + 1.0}]
note start metal2 [expr {$start_riser + 0.6}] [bus_y s.start]

finish
