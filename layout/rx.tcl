# Receiver macro

source [file join [file dirname [info script]] draw.tcl]
source build/layout/pins.tcl
foreach block {bias fvf mirror trim_array load follower trim_pad alc} {
    gds read build/layout/$block.gds
}
load rx -force

# Place a block with the lower-left corner of its outline at x y
# Magic keeps that corner where it is when it turns or flips the cell.
proc place {instance block x y {orientation ""}} {
    global placed
    box [um $x] [um $y] [um $x] [um $y]
    getcell $block
    identify $instance
    switch -- $orientation {
        "" {}
        upsidedown { upsidedown }
        clockwise { rotate 90 }
        default { error "unknown orientation $orientation" }
    }
    select clear
    set placed($instance) [list $block $x $y $orientation]
}

# Point of a block's label, moved by dx dy in the block's own axes, in the top cell
proc at {instance label {dx 0} {dy 0}} {
    global placed outline pin
    lassign $placed($instance) block x y orientation
    lassign $outline($block) left bottom right top
    lassign $pin($block,$label) px py
    set px [expr {$px + $dx}]
    set py [expr {$py + $dy}]
    switch -- $orientation {
        "" { return [list [expr {$x + $px - $left}] [expr {$y + $py - $bottom}]] }
        upsidedown { return [list [expr {$x + $px - $left}] [expr {$y + $top - $py}]] }
        clockwise { return [list [expr {$x + $py - $bottom}] [expr {$y + $right - $px}]] }
    }
}

# Square of one layer centred on a point
proc pad {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Stack of vias on a point from one metal up to another, 1 to 4
proc stack {point from to} {
    lassign $point x y
    for {set level $from} {$level < $to} {incr level} {
        switch $level {
            1 {
                via1 $x $y
                pad metal2 $x $y 0.4
            }
            2 {
                via2 $x $y {0.2 0.2} {0.25 0.25}
            }
            3 {
                via3 $x $y {0.25 0.25} {0.25 0.25}
            }
        }
    }
}

# Straight wires of the top cell, vertical on metal3 and horizontal on metal4
set signal 0.4
set strap 1.0
proc vertical {x y1 y2 {width 0.4}} {
    wire metal3 $width $x $y1 $x $y2
}
proc horizontal {y x1 x2 {width 0.4}} {
    wire metal4 $width $x1 $y $x2 $y
}

# Port on metal at the cell's edge, its label over the given area, with
# the direction and use that the LEF gives it
# Wires that end at an edge stop half their width short of it, so that
# nothing lies outside the outline.
proc edge {name layer x1 y1 x2 y2 class use} {
    rect $layer $x1 $y1 $x2 $y2
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
    port class $class
    port use $use
}

# Nearest routing track of the platform to a coordinate, the tracks lying
# half a pitch from the origin
proc track {value pitch} {
    set half [expr {$pitch / 2.0}]
    return [expr {$half + round(($value - $half) / $pitch) * $pitch}]
}

# Bottom-edge port on metal4 at the track nearest a wire that comes down on
# metal3, joined by a short metal3 jog above the supply rings
set jog_y 6.2
proc bottom {name point class use} {
    global jog_y
    set x [lindex $point 0]
    set pin_x [track $x 0.92]
    vertical $x [lindex $point 1] $jog_y
    wire metal3 0.4 $x $jog_y $pin_x $jog_y
    via3 $pin_x $jog_y
    wire metal4 0.4 $pin_x 0.2 $pin_x $jog_y
    edge $name metal4 [expr {$pin_x - 0.2}] 0 [expr {$pin_x + 0.2}] 0.6 $class $use
}

# Floorplan
# The DAC fills the left end, its slices and the in bus on its right edge
# and its code inputs on the bottom edge. The rest of the channel stands
# right of it: the mirror on its side left of the FVF, so in, g and out_i
# reach it from the FVF's left edge. The trim array lies under the FVF,
# turned so that its code inputs face the bottom edge and its divider faces
# the output line. The trim pad sits under the load, and the follower,
# turned so that its inputs face the bottom, under the bias.
set alc_x 7.5
lassign $outline(alc) alc_left alc_bottom alc_right alc_top
set east [expr {ceil(($alc_x + $alc_right - $alc_left + 2.0 - 7.0) / 0.5) * 0.5}]
set width [expr {235.0 + $east}]
set height 191.0
place xalc alc $alc_x 7.0
place xmirror mirror [expr {$east + 7.0}] 40.0 clockwise
place xfvf fvf [expr {$east + 24.0}] 34.0
place xtrim trim_array [expr {$east + 24.0}] 7.0 upsidedown
place xload load [expr {$east + 93.0}] 24.0
place xpad trim_pad [expr {$east + 96.0}] 7.0
place xfollower follower [expr {$east + 124.0}] 7.0 upsidedown
place xbias bias [expr {$east + 133.0}] 113.0

# Supply rings on metal2, vss outside and vdd inside
proc ring {x1 y1 x2 y2 band} {
    rect metal2 $x1 $y1 $x2 [expr {$y1 + $band}]
    rect metal2 $x1 [expr {$y2 - $band}] $x2 $y2
    rect metal2 $x1 $y1 [expr {$x1 + $band}] $y2
    rect metal2 [expr {$x2 - $band}] $y1 $x2 $y2
}
ring 0 0 $width $height 2.0
ring 3.0 3.0 [expr {$width - 3.0}] [expr {$height - 3.0}] 2.0
set vss_bottom 1.0
set vdd_bottom 4.0
set vss_top [expr {$height - 1.0}]
set vdd_top [expr {$height - 4.0}]
set vss_left 1.0
set vss_right [expr {$width - 1.0}]
set crossings {}

# Input node, from the left edge over the DAC to the FVF, the mirror and the
# trim array
# The line turns down to metal3 before the supply stripes, and its port
# lies on the metal3 track nearest the line. It crosses the DAC where only
# the unit rows, their collectors and the top of the in bus lie under it.
set in_y [lindex [at xfvf in] 1]
set in_turn 7.0
set in_pin_y [track $in_y 0.68]
set trim_in [at xtrim in -2.0 0]
horizontal $in_y $in_turn [lindex $trim_in 0]
via3 $in_turn $in_y
wire metal3 0.6 0.3 $in_pin_y $in_turn $in_pin_y
lappend crossings [list [expr {$in_pin_y - 0.3}] [expr {$in_pin_y + 0.3}]]
stack [at xfvf in] 2 4
stack [list [lindex [at xmirror in] 0] $in_y] 2 4
stack [list [lindex $trim_in 0] $in_y] 3 4
stack [list [lindex [at xalc in] 0] $in_y] 2 4
vertical [lindex $trim_in 0] $in_y [lindex $trim_in 1]
stack $trim_in 1 3

# Mirror gate line, from the FVF's g bus to the mirror's gate line
set g_y 69.0
set fvf_g [list [lindex [at xfvf g] 0] $g_y]
set mirror_g [list [lindex [at xmirror g] 0] $g_y]
horizontal $g_y [lindex $mirror_g 0] [lindex $fvf_g 0]
stack $fvf_g 1 4
stack $mirror_g 1 4

# Mirror output, down the gap beside the follower to its input, with the
# load's top and the trim pad on branches
set out_i_y 64.0
set out_i_x [expr {$east + 121.5}]
set mirror_out_i [list [lindex [at xmirror out_i] 0] $out_i_y]
set follower_inp [at xfollower inp]
set load_top [at xload top]
set pad_out_i [at xpad out_i 1.84 0]
horizontal $out_i_y [lindex $mirror_out_i 0] $out_i_x
stack $mirror_out_i 2 4
stack [list $out_i_x $out_i_y] 3 4
vertical $out_i_x $out_i_y [lindex $follower_inp 1]
stack [list $out_i_x [lindex $follower_inp 1]] 3 4
horizontal [lindex $follower_inp 1] $out_i_x [lindex $follower_inp 0]
stack $follower_inp 2 4
horizontal [lindex $load_top 1] [lindex $load_top 0] $out_i_x
stack $load_top 2 4
stack [list $out_i_x [lindex $load_top 1]] 3 4
horizontal [lindex $pad_out_i 1] [lindex $pad_out_i 0] $out_i_x
stack $pad_out_i 2 4
stack [list $out_i_x [lindex $pad_out_i 1]] 3 4

# Output, from the follower to the right edge, back to its inverting input
# and on to the divider of the trim array
set out [at xfollower out]
set out_x [expr {$width - 6.5}]
set inn [at xfollower inn]
set trim_out [at xtrim out]
set out_y [lindex $inn 1]
set out_pin_y [track [lindex $out 1] 0.68]
horizontal [lindex $out 1] [lindex $out 0] $out_x
stack $out 2 4
stack [list $out_x [lindex $out 1]] 3 4
wire metal3 0.6 $out_x $out_pin_y [expr {$width - 0.3}] $out_pin_y
lappend crossings [list [expr {$out_pin_y - 0.3}] [expr {$out_pin_y + 0.3}]]
vertical $out_x [lindex $out 1] $out_y
stack [list $out_x $out_y] 3 4
horizontal $out_y [lindex $trim_out 0] $out_x
stack $inn 2 4
stack [list [lindex $trim_out 0] $out_y] 3 4
vertical [lindex $trim_out 0] $out_y [lindex $trim_out 1]
stack $trim_out 1 3

# Replica rail, from the FVF down the gap left of it to the trim array
set vr_x [expr {$east + 22.0}]
set fvf_vr [at xfvf vr]
set trim_vr [at xtrim vr]
horizontal [lindex $fvf_vr 1] $vr_x [lindex $fvf_vr 0]
stack $fvf_vr 2 4
stack [list $vr_x [lindex $fvf_vr 1]] 3 4
vertical $vr_x [lindex $fvf_vr 1] [lindex $trim_vr 1]
stack [list $vr_x [lindex $trim_vr 1]] 3 4
horizontal [lindex $trim_vr 1] $vr_x [lindex $trim_vr 0]
stack $trim_vr 1 4

# Bias lines, each from its pad on the bias block's bottom edge down to a
# track in the channel above the follower and along it to the FVF
# pb reaches the follower's pad from 4.5 um inside, clear of the output,
# and runs on over the mirror to the DAC's start-up pair.
# The fvf landing of vf is moved along its gate strip, clear of the nc drop.
set track 107.6
foreach {net landing} [list vf [at xfvf vf -1.67 0] vfr [at xfvf vfr] nb [at xfvf nb] \
        pc [at xfvf pc] nc [at xfvf nc] pb [at xfvf pb]] {
    set source [at xbias $net]
    set ends [list [lindex $source 0] [lindex $landing 0]]
    if {$net eq "pb"} {
        set follower_pb [at xfollower pb]
        set pb_x [expr {[lindex $follower_pb 0] - 4.5}]
        lappend ends $pb_x
        stack $follower_pb 2 4
        horizontal [lindex $follower_pb 1] $pb_x [lindex $follower_pb 0]
        stack [list $pb_x [lindex $follower_pb 1]] 3 4
        vertical $pb_x $track [lindex $follower_pb 1]
        stack [list $pb_x $track] 3 4
        set alc_pb [at xalc pb]
        lappend ends [lindex $alc_pb 0]
        stack $alc_pb 2 3
        vertical [lindex $alc_pb 0] [lindex $alc_pb 1] $track
        stack [list [lindex $alc_pb 0] $track] 3 4
    }
    horizontal $track [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends]
    vertical [lindex $source 0] [lindex $source 1] $track
    stack $source 2 3
    stack [list [lindex $source 0] $track] 3 4
    stack [list [lindex $landing 0] $track] 3 4
    vertical [lindex $landing 0] $track [lindex $landing 1]
    stack $landing 1 3
    set track [expr {$track + 0.8}]
}

# Trim pad controls: load_en up to the load's switch, test and pad down to
# the bottom edge, test passing west of the pad and out_i
set load_en [at xpad load_en]
set load_en_y 21.5
set load_en_end [at xload en]
stack $load_en 2 3
vertical [lindex $load_en 0] [lindex $load_en 1] $load_en_y
stack [list [lindex $load_en 0] $load_en_y] 3 4
horizontal $load_en_y [lindex $load_en 0] [lindex $load_en_end 0]
stack [list [lindex $load_en_end 0] $load_en_y] 3 4
vertical [lindex $load_en_end 0] $load_en_y [lindex $load_en_end 1]
stack $load_en_end 2 3
set test [at xpad test]
set test_y 19.5
set test_x [expr {$east + 94.0}]
stack $test 2 3
vertical [lindex $test 0] [lindex $test 1] $test_y
stack [list [lindex $test 0] $test_y] 3 4
horizontal $test_y $test_x [lindex $test 0]
stack [list $test_x $test_y] 3 4
bottom test [list $test_x $test_y] input signal
set pad [at xpad pad -1.86 0]
stack $pad 2 3
bottom pad $pad inout analog

# Trim code, straight down from the array's inputs to the bottom edge
foreach bit {0 1 2 3} {
    set point [at xtrim t$bit]
    stack $point 2 3
    bottom t$bit $point input signal
}

# DAC enable and code, straight down from its NAND row to the bottom edge
set point [at xalc en]
stack $point 1 3
bottom alc_en $point input signal
foreach bit {0 1 2 3 4 5 6} {
    set point [at xalc a$bit]
    stack $point 1 3
    bottom a$bit $point input signal
}

# Supply straps from each block to the nearest side of its ring
proc strap {point level rail} {
    stack $point $level 3
    vertical [lindex $point 0] [lindex $point 1] $rail 1.0
    stack [list [lindex $point 0] $rail] 2 3
}
# Straps to a side of the ring turn down to metal3 before the supply
# stripes, because those cover the ring's sides on metal4.
proc across {point level rail turn} {
    global crossings
    lassign $point x y
    stack $point $level 4
    horizontal $y $x $turn 1.0
    stack [list $turn $y] 3 4
    wire metal3 1.0 $turn $y $rail $y
    stack [list $rail $y] 2 3
    lappend crossings [list [expr {$y - 0.5}] [expr {$y + 0.5}]]
}
strap [at xtrim vdd 4.595 0.3] 1 $vdd_bottom
strap [at xtrim vss] 1 $vss_bottom
strap [at xpad vdd] 1 $vdd_bottom
strap [at xpad vss] 1 $vss_bottom
strap [at xload vss 12.4 0] 1 $vss_bottom
strap [at xfollower vdd] 2 $vdd_bottom
strap [at xfvf vdd -42.09 77.115] 2 $vdd_top
strap [at xbias vdd] 2 $vdd_top
across [at xfvf vss] 2 $vss_left $in_turn
across [at xfollower vss] 2 $vss_right [expr {$width - 6.4}]
across [at xbias vss] 2 $vss_left $in_turn
strap [at xmirror vdd -30.0 0] 1 $vdd_top
strap [at xalc vdd] 1 $vdd_top
strap [at xalc vss] 2 $vss_bottom

# Supply ports, full-height metal4 stripes over the sides of each ring,
# joined to the ring below every 5 um
# The power grid's horizontal metal5 straps cross every stripe wherever
# the macro is placed. The vias skip the metal3 lines that pass under the
# stripes.
foreach {net x1 x2 use bottom_y top_y} [list \
        vss 0.0 2.0 ground 1.0 [expr {$height - 1.0}] \
        vdd 3.0 5.0 power 4.5 [expr {$height - 4.5}] \
        vdd [expr {$width - 5.0}] [expr {$width - 3.0}] power 4.5 [expr {$height - 4.5}] \
        vss [expr {$width - 2.0}] $width ground 1.0 [expr {$height - 1.0}]] {
    set x [expr {($x1 + $x2) / 2.0}]
    for {set y $bottom_y} {$y <= $top_y} {set y [expr {$y + 5.0}]} {
        set clear 1
        foreach band $crossings {
            lassign $band low high
            if {$y > $low - 1.0 && $y < $high + 1.0} {
                set clear 0
            }
        }
        if {$clear} {
            stack [list $x $y] 2 4
        }
    }
    edge $net metal4 $x1 0 $x2 $height inout $use
}

# Signal ports on the left and right edges
edge in metal3 0 [expr {$in_pin_y - 0.3}] 0.6 [expr {$in_pin_y + 0.3}] input analog
edge out metal3 [expr {$width - 0.6}] [expr {$out_pin_y - 0.3}] $width [expr {$out_pin_y + 0.3}] output analog

# Inner nets that the benches probe by name
foreach net {g out_i vr pb pc nb nc vf vfr load_en} point [list $fvf_g $mirror_out_i $fvf_vr \
        [at xfvf pb] [at xfvf pc] [at xfvf nb] [at xfvf nc] [at xfvf vf -1.67 0] [at xfvf vfr] $load_en] {
    box [um [lindex $point 0]] [um [lindex $point 1]] [um [lindex $point 0]] [um [lindex $point 1]]
    label $net c metal3
}

# Outline, GDS, LEF and Magic's full rule check
select top cell
file mkdir build/layout
gds write build/layout/rx.gds
puts "GDS build/layout/rx.gds"
lef write build/layout/rx.lef -hide
puts "LEF build/layout/rx.lef"
check rx
quit -noprompt
