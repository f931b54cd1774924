source layout/draw.tcl
begin regenslicer

# placements, as the macro's coordinates of each block's origin
# the detector's coupling plate (rf) sits on the west edge, the comparator on the east
set origins {
    envelope_detector {0.2 91.525}
    beta_reference    {89.01 107.85}
    test_mux          {0.6 73.075}
    averaging_filter  {63.23 69.975}
    comparator        {122.575 55.775}
}
set names {envelope_detector xenv beta_reference xref test_mux xmux averaging_filter xavg comparator xcmp}
foreach {block origin} $origins {
    lassign $origin x y
    getcell $block child 0 0 parent [um $x] [um $y]
    identify [dict get $names $block]
}

# macro outline and the channel between the rows
set width 183.685
set height 139.725
set row_top 80.325
set channel_top 91.325

# channel tracks on metal 3, lowest first
# pbias keeps more than 10 um from the coupling plate, whose south edge is the channel's top,
# and the shield keeps the kit's 1.34 um from the plate's mim layer
set track_pbias 80.9
set track_avg 82.4
set track_env_sel 83.9
set track_env 88.4
set track_shield 89.6
set line_vdd 80.9
set line_dout 20.0

# a point given in a block's own coordinates
proc at {block x y} {
    lassign [dict get $::origins $block] ox oy
    return [list [expr {$x + $ox}] [expr {$y + $oy}]]
}

# a via stack between two metals, with a metal 3 pad for its minimum area
proc lift {from to x y} {
    set kinds {m1 via1 m2 via2 m3 via3 m4}
    foreach kind [lrange $kinds [expr {[lsearch $kinds $from] + 1}] [expr {[lsearch $kinds $to] - 1}]] {
        if {[string match via* $kind]} {
            via $kind $x $y
        } elseif {$kind eq "m3"} {
            rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
        }
    }
}

# vss: strap along the south edge, and the shield line along the channel's top
rect m4 0 0 $width 1.2
wire m3 0.7 0.35 $track_shield 181.91 $track_shield

# detector ring onto the shield
lassign [at envelope_detector 54.0 2.4] x y
lift m1 m2 $x $y
wire m2 0.4 $x $y $x $track_shield
lift m2 m3 $x $track_shield

# comparator's sink column up the east side to the reference's outer ring, and down to the strap
lassign [at comparator 59.335 24.355] x y
wire m2 0.3 $x [expr {$y - 0.2}] $x 104.65
lift m2 m3 $x $track_shield
lift m1 m2 $x 104.65
lassign [at comparator 50.0 -25.25] x y
lift m1 m4 $x $y
wire m4 0.6 $x $y $x 0.6

# averager and test multiplexer rings onto the strap
lassign [at averaging_filter 0.0 -68.0] x y
lift m1 m4 $x $y
wire m4 0.6 $x $y $x 0.6
lassign [at test_mux 5.5 -2.6] x y
lift m1 m4 $x $y
wire m4 0.6 $x $y $x 0.6

# vdd: a metal 2 line under the pbias track, fed from the west edge
wire m2 0.5 0.25 $line_vdd 150.0 $line_vdd
foreach {block x y} {test_mux 3.0 6.6 averaging_filter 0.0 9.2 comparator 20.0 15.96} {
    lassign [at $block $x $y] px py
    lift m1 m2 $px $py
    wire m2 0.4 $px $py $px $line_vdd
}

# reference's mirror ring from below, then up the gap to the detector's stub
lassign [at beta_reference 60.99 -1.6] x y
wire m2 0.4 150.0 $line_vdd 150.0 $y
lift m1 m2 150.0 $y
wire m2 0.4 86.5 $line_vdd 86.5 [lindex [at envelope_detector 0 47.3] 1]
lassign [at envelope_detector 60.5 47.3] x y
lift m1 m2 $x $y
wire m2 0.4 $x $y 86.5 $y

# nbias straight across the gap between the detector and the reference
lassign [at envelope_detector 79.3 4.775] x y
wire m1 0.23 $x $y 82.0 $y
lift m1 m2 82.0 $y
lassign [at beta_reference -0.3 11.875] bx by
wire m2 0.4 82.0 $y 82.0 $by
lift m1 m2 82.0 $by
wire m1 0.3 82.0 $by 87.5 $by
lift m1 m2 87.5 $by
wire m2 0.38 87.5 $by $bx $by

# env from the detector down to the multiplexer
lassign [at envelope_detector 64.34 0.0] ex ey
lassign [at test_mux 7.48 6.9] mx my
wire m2 0.4 $ex $ey $ex $track_env
lift m2 m3 $ex $track_env
wire m3 0.5 $ex $track_env $mx $track_env $mx $my

# env_sel from the multiplexer to the averager's input and along the channel to the comparator
lassign [at test_mux 14.7 2.4] sx sy
lassign [at averaging_filter -45.2 -4.67] ax ay
set riser 17.2
wire m2 0.36 $sx $sy $riser $sy
wire m2 0.38 $riser $ay $ax $ay
lift m2 m4 $riser $sy
lift m2 m4 $riser $ay
wire m4 0.5 $riser $ay $riser $track_env_sel
lift m3 m4 $riser $track_env_sel
lassign [at comparator 9.8 5.12] cx cy
wire m3 0.5 $riser $track_env_sel $cx $track_env_sel
lift m3 m4 $cx $track_env_sel
wire m4 0.5 $cx $track_env_sel $cx $cy
lift m1 m4 $cx $cy

# avg from the averager to the comparator's inn riser, and along the channel to the multiplexer
lassign [at averaging_filter 45.2 -7.6] ax ay
lassign [at comparator -2.4 5.12] nx ny
set gap 109.93
wire m2 0.4 $ax $ay $gap $ay
lift m2 m4 $gap $ay
wire m3 0.5 $gap $ay $nx $ay
wire m4 0.5 $gap $ay $gap $track_avg
lift m3 m4 $gap $track_avg
lassign [at test_mux 14.7 3.0] mx my
set riser 16.1
wire m3 0.5 $gap $track_avg $riser $track_avg $riser $my
lift m2 m3 $riser $my
wire m2 0.36 $mx $my $riser $my

# pbias from the reference to the averager and to the comparator's tail row
lassign [at beta_reference 41.7 -3.5] rx ry
lassign [at averaging_filter -19.8 10.1] ax ay
lassign [at comparator 1.145 -8.24] cx cy
lift m3 m4 $rx $ry
wire m4 0.5 $rx $ry $rx $track_pbias
lift m3 m4 $rx $track_pbias
wire m3 0.5 $rx $track_pbias $ax $track_pbias $ax $ay
lift m2 m3 $ax $ay
lift m3 m4 $cx $track_pbias
wire m4 0.5 $cx $track_pbias $cx $cy
lift m1 m4 $cx $cy

# dout below the comparator to the east edge
lassign [at comparator 3.265 -26.635] ox oy
wire m2 0.4 $ox $oy $ox $line_dout [expr {$width - 0.2}] $line_dout

# test pins straight down to the south edge
foreach name {test tin tavg} {
    lassign [at test_mux [dict get {test 13.0 tin 10.12 tavg 1.48} $name] -3.0] x y
    wire m3 0.5 $x $y $x 0.25
}

# ports
rect m3 0 114.7 0.6 115.3
export rf 1 metal3 0.3 115.0
export dout 2 metal2 [expr {$width - 0.2}] $line_dout
lassign [at test_mux 13.0 0] x y
export test 3 metal3 $x 0.25
lassign [at test_mux 10.12 0] x y
export tin 4 metal3 $x 0.25
lassign [at test_mux 1.48 0] x y
export tavg 5 metal3 $x 0.25
export vdd 6 metal2 0.3 $line_vdd
export vss 7 metal4 [expr {$width / 2.0}] 0.6

finish
