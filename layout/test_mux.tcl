source layout/draw.tcl
begin test_mux

# columns from the pad side: name, n unit, p unit, west net, east net, n gate, p gate
set nswitch {w 1 l 0.15}
set pswitch {w 1 l 0.35}
set nsmall {w 0.42 l 0.15}
set psmall {w 0.42 l 0.35}
set columns [list \
    pad   nfet_01v8_lvt $nswitch pfet_01v8_lvt $pswitch tavg  mid     test  testb \
    avg   nfet_01v8_lvt $nsmall  pfet_01v8_lvt $psmall  mid   avg     test  testb \
    mid   nfet_01v8_lvt $nsmall  pfet_01v8_lvt $psmall  mid   env_sel testb test \
    env   nfet_01v8_lvt $nswitch pfet_01v8_lvt $pswitch env   env_sel testb test \
    tin   nfet_01v8_lvt $nswitch pfet_01v8_lvt $pswitch env_sel tin   test  testb \
    inv   nfet_01v8 {w 0.42 l 0.15} pfet_01v8 {w 0.84 l 0.15} testb {} test test]

# grid
set pitch 2.0
set first 1.8
set west 0.0
set east 14.4
set p_row 4.0
set jog 0.75
set p_north 1.2
set n_south 2.8
set south -2.6
set north [expr {$p_row + 2.6}]

# buses, as y and the x of every via on them
set levels {
    s.testb -1.25  s.test -1.85  n.testb 5.3  n.test 5.9
    low 1.2  mid 1.8  env_sel 2.4  avg 3.0  high 3.6
}
foreach {key y} $levels {
    set buses($key) [list $y]
}

proc bus_y {key} {
    return [lindex $::buses($key) 0]
}

proc drop {key x {from ""}} {
    set y [bus_y $key]
    if {$from ne ""} {
        wire m1 0.23 $x $from $x $y
    }
    via via1 $x $y
    lappend ::buses($key) $x
}

# a via stack from a gap connector to metal 3, running to the edge at y
proc lift {x key y} {
    set from [bus_y $key]
    via via1 $x $from
    via via2 $x $from
    wire m3 0.5 $x $from $x $y
}

# switch pairs, each contact of the n unit joined to the same contact of the p unit
set index 0
foreach {name ntype nsize ptype psize westnet eastnet ngate pgate} $columns {
    set x [expr {$first + $index * $pitch}]
    set ncell [unit sky130_fd_pr__$ntype $nsize -1]
    set pcell [unit sky130_fd_pr__$ptype $psize 1]
    place n_$name $ncell $x 0.0
    place p_$name $pcell $x $p_row
    drop s.$ngate $x [pad_offset $ncell]
    drop n.$pgate $x [expr {$p_row + [pad_offset $pcell]}]
    foreach side {west east} net [list $westnet $eastnet] {
        if {$net eq ""} {
            continue
        }
        set xn [pin n_$name $side]
        set xp [pin p_$name $side]
        wire m1 0.23 $xn 0.0 $xn $jog $xp $jog $xp $p_row
        set at($net) $xp
        if {[info exists buses($net)]} {
            drop $net $xp
        }
    }
    incr index
}

# inverter supplies and the two control risers
set riser_test [expr {$east - 1.4}]
wire m1 0.23 [pin n_inv east] 0.0 $east 0.0
wire m1 0.23 [pin p_inv east] $p_row $east $p_row
lift $at(testb) high [bus_y s.testb]
wire m3 0.5 $at(testb) [bus_y high] $at(testb) [bus_y n.testb]
via via2 $at(testb) [bus_y s.testb]
via via2 $at(testb) [bus_y n.testb]
lappend buses(s.testb) $at(testb)
lappend buses(n.testb) $at(testb)
foreach key {s.test n.test} {
    via via2 $riser_test [bus_y $key]
    lappend buses($key) $riser_test
}
wire m3 0.5 $riser_test [expr {$south - 0.4}] $riser_test [bus_y n.test]

# port risers, pads to the south and the detector to the north
lift $at(tavg) low [expr {$south - 0.4}]
lift $at(tin) low [expr {$south - 0.4}]
lift $at(env) high [expr {$north + 0.4}]
foreach key {env_sel avg} {
    lappend buses($key) [expr {$east + 0.4}]
}

foreach key {s.testb s.test n.testb n.test mid env_sel avg} {
    set xs [lassign $buses($key) y]
    wire m2 0.2 [tcl::mathfunc::min {*}$xs] $y [tcl::mathfunc::max {*}$xs] $y
}

# tap rings, with the two strips in the gap on local interconnect only, since the
# switch connectors cross them on metal 1
proc strip {kind x1 y x2} {
    foreach {layer width} [list ${kind}sd 0.5 ${kind}sc 0.17 li 0.33] {
        wire $layer $width $x1 $y $x2 $y
    }
}
taps p $west $south $east $south
taps p $west $south $west $p_north
taps p $east $south $east $p_north
strip p $west $p_north $east
taps n $west $north $east $north
taps n $west $n_south $west $north
taps n $east $n_south $east $north
strip n $west $n_south $east
rect nwell [expr {$west - 0.6}] [expr {$n_south - 0.6}] [expr {$east + 0.6}] [expr {$north + 0.6}]

# ports and probed nets
export test 1 metal3 $riser_test [expr {$south - 0.3}]
export env 2 metal3 $at(env) [expr {$north + 0.3}]
export tin 3 metal3 $at(tin) [expr {$south - 0.3}]
export avg 4 metal2 [expr {$east + 0.3}] [bus_y avg]
export tavg 5 metal3 $at(tavg) [expr {$south - 0.3}]
export env_sel 6 metal2 [expr {$east + 0.3}] [bus_y env_sel]
export vdd 7 metal1 [expr {($west + $east) / 2.0}] $north
export vss 8 metal1 [expr {($west + $east) / 2.0}] $south
note mid metal2 [expr {[pin n_mid west] - 0.6}] [bus_y mid]
note testb metal3 $at(testb) [expr {$p_row - 1.0}]

finish
