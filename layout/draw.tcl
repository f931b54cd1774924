# drawing primitives shared by every block script
# a block script sources this file from the project root, calls begin, draws, then calls finish

proc begin {top} {
    units internal
    snap internal
    set ::drawn_cell $top
    file mkdir build/layout
    cd build/layout
    file delete $top.mag $top.gds
    cellname rename (UNNAMED) $top
}

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# a manhattan path through x y pairs, each segment extended by half its width
proc wire {layer width args} {
    set half [expr {$width / 2.0}]
    foreach {x1 y1} [lrange $args 0 end-2] {x2 y2} [lrange $args 2 end] {
        rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

# one contact cut with the kit's enclosures, centred on x y
proc via {kind x y} {
    set half [dict get {mcon 0.085 via1 0.13 via2 0.14 via3 0.16} $kind]
    box [um [expr {$x - $half}]] [um [expr {$y - $half}]] \
        [um [expr {$x + $half}]] [um [expr {$y + $half}]]
    sky130::${kind}_draw
}

proc note {name layer x y} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
}

proc export {name index layer x y} {
    note $name $layer $x $y
    port make $index
}

# substrate or well taps along a path, n or p
proc taps {kind args} {
    foreach {layer width} [list ${kind}sd 0.5 ${kind}sc 0.17 li 0.33 mcon 0.17 m1 0.34] {
        wire $layer $width {*}$args
    }
}

proc ring {kind x1 y1 x2 y2} {
    foreach side [list [list $x1 $y1 $x2 $y1] [list $x1 $y2 $x2 $y2] \
                      [list $x1 $y1 $x1 $y2] [list $x2 $y1 $x2 $y2]] {
        taps $kind {*}$side
    }
}

# device generators
# the generator centres a cell on its bounding box rather than on its gate, so the
# gate, the contact strips and the gate contact of each generated cell are measured
proc generate {type args} {
    box 0 0 0 0
    magic::gencell sky130::$type probe {*}$args
    select cell probe
    set def [cellname list self]
    delete
    if {![info exists ::geometry($def)]} {
        load $def
        box values -100000 -100000 100000 100000
        set found {}
        foreach layers {allfets pdc,ndc pc} {
            select area $layers
            lappend found {*}[lmap value [select bbox] {expr {$value * 0.005}}]
            select clear
        }
        load $::drawn_cell
        lassign $found gx1 gy1 gx2 gy2 dx1 dy1 dx2 dy2 px1 py1 px2 py2
        set half [expr {[dict get $sky130::ruleset contact_size] / 2.0}]
        set cx [expr {($gx1 + $gx2) / 2.0}]
        set cy [expr {($gy1 + $gy2) / 2.0}]
        set strip [list [expr {$dy1 - $cy}] [expr {$dy2 - $cy}]]
        set pad [expr {($py1 + $py2) / 2.0 - $cy}]
        set ::geometry($def) [dict create centre [list $cx $cy] \
            west [list [expr {$dx1 + $half - $cx}] {*}$strip] \
            east [list [expr {$dx2 - $half - $cx}] {*}$strip] \
            gate [list 0.0 $pad $pad]]
    }
    return $def
}

# one finger, with its gate contact above (1) or below (-1)
proc unit {type size side} {
    set contacts [dict get {1 {topc 1 botc 0} -1 {topc 0 botc 1}} $side]
    return [generate $type {*}$size nf 1 guard 0 {*}$contacts]
}

proc pad_offset {def} {
    return [lindex [dict get $::geometry($def) gate] 1]
}

# places a generated cell with its gate centre at x y, and records each terminal
# as its x and the span of y where a via can land
proc place {name def x y} {
    lassign [dict get $::geometry($def) centre] cx cy
    getcell $def child 0 0 parent [um [expr {$x - $cx}]] [um [expr {$y - $cy}]]
    identify $name
    dict set ::centres $name [list $x $y]
    foreach terminal {west east gate} {
        lassign [dict get $::geometry($def) $terminal] dx low high
        dict set ::pins $name $terminal \
            [list [expr {$x + $dx}] [expr {$y + $low}] [expr {$y + $high}]]
    }
}

proc pin {name terminal} {
    return [lindex [dict get $::pins $name $terminal] 0]
}

# shorts a dummy's contacts and gate on metal 1, so LVS drops it
proc tie {name} {
    lassign [dict get $::centres $name] x y
    set pad [lindex [dict get $::pins $name gate] 1]
    set edge [expr {$pad > $y ? 0.115 : -0.115}]
    rect m1 [expr {[pin $name west] - 0.115}] $y [expr {[pin $name east] + 0.115}] [expr {$pad + $edge}]
}

# matched groups, as lists of placed names in ::members, must share one centroid
proc centroid {names} {
    set sums {0.0 0.0}
    foreach name $names {
        set sums [lmap sum $sums value [dict get $::centres $name] {expr {$sum + $value}}]
    }
    return [lmap sum $sums {format %.3f [expr {$sum / [llength $names]}]}]
}

proc matched {first second} {
    if {[centroid $::members($first)] ne [centroid $::members($second)]} {
        error "$first centroid [centroid $::members($first)] differs from $second centroid [centroid $::members($second)]"
    }
}

# magic exits 0 after a script error, so the make target checks that the cell was written
proc finish {} {
    select top cell
    drc check
    drc catchup
    puts "$::drawn_cell: [drc list count total] Magic DRC errors"
    writeall force
    gds write $::drawn_cell
    quit -noprompt
}
