source layout/draw.tcl
begin envelope_detector

# unit sizes
set coupling_unit {w 22.5 l 22.5}
set hold_unit {w 9 l 9}
set bleed_unit {w 1 l 2}
set bleed_units {xb1 xb2}

# grid
set cap_gap 3.0
set pump_bar 1.4
set ring_gap 1.6
set stack_gap 1.5
set bleed_pitch 4.0
set bleed_clear 10.0

# mim units, measured by their top plate and bottom plate
proc mim {size} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 probe {*}$size
    select cell probe
    set def [cellname list self]
    delete
    if {![info exists ::plates($def)]} {
        load $def
        box values -100000 -100000 100000 100000
        foreach layer {mimcap m3} {
            select area $layer
            lappend ::plates($def) {*}[lmap value [select bbox] {expr {$value * 0.005}}]
            select clear
        }
        load $::drawn_cell
    }
    return $def
}

# places a mim unit with the lower left corner of its top plate at x y, and
# returns its bottom plate's box
proc put {name def x y} {
    lassign $::plates($def) tx1 ty1 tx2 ty2 bx1 by1 bx2 by2
    getcell $def child 0 0 parent [um [expr {$x - $tx1}]] [um [expr {$y - $ty1}]]
    identify $name
    return [list [expr {$x + $bx1 - $tx1}] [expr {$y + $by1 - $ty1}] \
                [expr {$x + $bx2 - $tx1}] [expr {$y + $by2 - $ty1}]]
}

# a via stack, with a metal 3 pad large enough for its minimum area
proc stack {x y args} {
    foreach kind $args {
        via $kind $x $y
    }
    if {[lsearch -regexp $args {via[23]}] >= 0} {
        rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    }
}

# coupling capacitor, 2 by 2, with pump on metal 4 through the middle gap
# each unit's bottom plate reaches metal 4 along its east side, so the plates join
# across the gap between the rows, where no such strip runs
set coupling [mim $coupling_unit]
set side [dict get $coupling_unit w]
set step [expr {$side + $cap_gap}]
foreach {name column row} {xc1a 0 1 xc1b 1 1 xc1c 0 0 xc1d 1 0} {
    set plate [put $name $coupling [expr {$column * $step}] [expr {$row * $step}]]
    lappend rf_plates {*}$plate
}
set rf_west [tcl::mathfunc::min {*}[lmap {x1 y1 x2 y2} $rf_plates {set x1}]]
set rf_east [tcl::mathfunc::max {*}[lmap {x1 y1 x2 y2} $rf_plates {set x2}]]
set rf_south [tcl::mathfunc::min {*}[lmap {x1 y1 x2 y2} $rf_plates {set y1}]]
set rf_north [tcl::mathfunc::max {*}[lmap {x1 y1 x2 y2} $rf_plates {set y2}]]
rect m3 $rf_west $rf_south $rf_east $rf_north

set pump_y [expr {$side + $cap_gap / 2.0}]
set pump_x [expr {$rf_east + $stack_gap}]
wire m4 $pump_bar 1.0 $pump_y $pump_x $pump_y
foreach column {0 1} {
    rect m4 [expr {$column * $step + 1.0}] [expr {$side - 1.0}] \
        [expr {$column * $step + $side - 1.0}] [expr {$step + 1.0}]
}
stack $pump_x $pump_y via3 via2

# clamp, four fingers with pump on the two inner diffusions
# metal 1 covers a short piece of each strip only, pump's in the middle and vss's at the
# top, since its fringe onto the other net's strips loads pump and lowers the floor
set clamp [generate sky130_fd_pr__nfet_01v8_lvt w 40 l 0.15 nf 4 guard 0 topc 1 botc 0 viasrc 10 viadrn -10]
set clamp_w 40
set ring_west [expr {$pump_x + 2.3}]
set clamp_x [expr {$ring_west + 3.0}]
place xd1 $clamp $clamp_x $pump_y
set finger [expr {([pin xd1 east] - [pin xd1 west]) / 4.0}]
foreach n {1 3} {
    via via1 [expr {[pin xd1 west] + $n * $finger}] $pump_y
}
foreach sign {1 -1} {
    set inner [expr {$pump_y + $sign * ($clamp_w / 2.0 - 0.3)}]
    set outer [expr {$pump_y + $sign * ($clamp_w / 2.0 + 0.45)}]
    rect m1 $ring_west $inner [expr {[pin xd1 east] + 0.115}] $outer
}

# series diode, pump and its gate tied at the top, env out at the far end
# contacts cover only the middle fifth of each row, and metal 1 leaves pump's row upward and
# env's downward, because full-length contact strips put 1.1 fF between pump and env
set series_w 14.0
set series [generate sky130_fd_pr__nfet_01v8_lvt w $series_w l 0.15 nf 1 guard 0 topc 1 botc 0 diffcov 20 viadrn 0 viasrc 0]
set series_x [expr {[pin xd1 east] + 2.5}]
set series_y [expr {$pump_y - $series_w / 2.0 + 1.0}]
place xd2 $series $series_x $series_y
set series_top [expr {$series_y + $series_w / 2.0}]
rect m1 [expr {[pin xd2 west] - 0.115}] [expr {$series_top - 0.6}] [expr {[pin xd2 gate] + 0.145}] [expr {$series_top + 0.39}]
lassign [dict get $pins xd2 west] drain_x drain_low drain_high
rect m1 [expr {$drain_x - 0.115}] $drain_low [expr {$drain_x + 0.115}] [expr {$series_top - 0.5}]
via mcon $drain_x [expr {($drain_low + $drain_high) / 2.0}]
via via1 [pin xd2 west] $pump_y
wire m2 0.4 $pump_x $pump_y [pin xd2 west] $pump_y
set env_y [expr {$series_y - $series_w / 2.0 + 0.7}]
lassign [dict get $pins xd2 east] source_x source_low source_high
rect m1 [expr {$source_x - 0.115}] [expr {$env_y - 0.2}] [expr {$source_x + 0.115}] $source_high
via mcon $source_x [expr {($source_low + $source_high) / 2.0}]
via via1 [pin xd2 east] $env_y

# p-tap ring round the clamp and the series diode
set ring_east [expr {[pin xd2 east] + 2.2}]
set ring_south [expr {$pump_y - $clamp_w / 2.0 - $ring_gap}]
set ring_north [expr {$pump_y + $clamp_w / 2.0 + $ring_gap}]
ring p $ring_west $ring_south $ring_east $ring_north

# hold capacitor, env on its top plate
set hold [mim $hold_unit]
set env_x [expr {$ring_east + 2.0}]
set hold_x [expr {$env_x + 2.0}]
set hold_plate [put xc2 $hold $hold_x [expr {$env_y - [dict get $hold_unit l] / 2.0}]]
wire m2 0.4 [pin xd2 east] $env_y $env_x $env_y
stack $env_x $env_y via2 via3
rect m4 [expr {$env_x - 0.2}] [expr {$env_y - 0.5}] [expr {$hold_x + 1.0}] [expr {$env_y + 0.5}]

# bleed sink, side by side on a tap strip, nbias above and env on metal 2 below c2
set bleed [unit sky130_fd_pr__nfet_01v8 $bleed_unit 1]
set bleed_y [expr {$ring_south + 1.6}]
set bleed_x [expr {[pin xd1 east] + $bleed_clear + 1.5}]
set east_edge [expr {[lindex $hold_plate 2] + 2.5}]
taps p $ring_east $ring_south [expr {$east_edge - 0.5}] $ring_south
set index 0
foreach name $bleed_units {
    place $name $bleed [expr {$bleed_x + $index * $bleed_pitch}] $bleed_y
    via via1 [pin $name west] $bleed_y
    wire m1 0.23 [pin $name east] $bleed_y [pin $name east] $ring_south
    incr index
}
set last [lindex $bleed_units end]
set nbias_y [lindex [dict get $pins xb1 gate] 1]
wire m1 0.23 [pin xb1 gate] $nbias_y $east_edge $nbias_y
wire m2 0.4 $env_x $env_y $env_x $bleed_y [pin $last west] $bleed_y
wire m2 0.4 $env_x $bleed_y $env_x [expr {$rf_south + 0.2}]

# c2's bottom plate down to the tap strip
set vss_x [expr {[lindex $hold_plate 2] - 0.6}]
rect m3 [expr {$vss_x - 0.4}] $ring_south [expr {$vss_x + 0.4}] [lindex $hold_plate 1]
stack $vss_x $ring_south via2 via1

# ports and probed nets
export rf 1 metal3 [expr {$rf_west + 0.5}] $pump_y
export env 2 metal2 $env_x [expr {$rf_south + 0.2}]
export nbias 3 metal1 [expr {$east_edge - 0.2}] $nbias_y
# vdd is only a stub for the level above, as nothing here draws from it
rect m1 [expr {$series_x - 1.0}] [expr {$ring_north + 1.5}] [expr {$series_x + 1.0}] [expr {$ring_north + 1.9}]
export vdd 4 metal1 $series_x [expr {$ring_north + 1.7}]
export vss 5 metal1 [expr {$clamp_x - 0.8}] [expr {$pump_y + $clamp_w / 2.0 + 0.2}]
note pump metal2 [expr {$pump_x + 1.0}] $pump_y

finish
