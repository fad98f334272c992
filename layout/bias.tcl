# Receiver bias

source [file join [file dirname [info script]] draw.tcl]
load bias_parts -force

# Draw a horizontal metal1 stub 0.3 um wide
proc stub {x1 x2 y} {
    rect metal1 [expr {min($x1, $x2)}] [expr {$y - 0.15}] [expr {max($x1, $x2)}] [expr {$y + 0.15}]
}

# Place two 20 um long devices left and right of the n-tap column, the left
# one on the vdd side
proc pair {prefix type width y} {
    global second_x
    device ${prefix}b sky130_fd_pr__$type 0 $y w $width l 20 nf 1 guard 0
    device ${prefix}a sky130_fd_pr__$type $second_x $y w $width l 20 nf 1 guard 0
}

# Join the two finger gate strips of a two-finger device at its bottom and top
proc finger_gates {x y height} {
    foreach edge [list [expr {$y + 0.065}] [expr {$y + $height - 0.295}]] {
        rect metal1 [expr {$x + 2.4}] $edge [expr {$x + 2.83}] [expr {$edge + 0.23}]
    }
}

# Place the PMOS units, one row for each series pair
# Rows from the bottom: fold gate, three nb reference units, the two core
# units, three more reference units, follower gates. The core pair sits in
# the middle, and the single units take the end rows beside the ring.
set second_x 21.8
set column_x 21.28
set unit_pitch 4.64
set units {f1 r1 r1 r1 pb nm r1 r1 r1 v1}
set rows [llength $units]
proc unit_middle {r} {
    global unit_pitch
    return [expr {$r * $unit_pitch + 2.5}]
}
for {set r 0} {$r < $rows} {incr r} {
    pair u$r pfet_01v8_lvt 4 [expr {$r * $unit_pitch}]
    stub 20.5 [expr {$second_x + 0.44}] [unit_middle $r]
}
set units_top [expr {$rows * $unit_pitch}]
set output_x [expr {$second_x + 20.615}]

# Draw the gate lines at the row edges and tie them by pb over the tap column
for {set r 0} {$r <= $rows} {incr r} {
    set y [expr {$r * $unit_pitch}]
    rect metal1 0.49 [expr {$y + 0.065}] [expr {$second_x + 20.45}] [expr {$y + 0.295}]
    via1 $column_x [expr {$y + 0.18}]
}
wire metal2 0.3 $column_x 0.18 $column_x [expr {$units_top + 0.18}]

# Drop the pb unit's drain onto the gate line below it
set core_row [lsearch $units pb]
set diode_y [expr {$core_row * $unit_pitch}]
rect metal1 [expr {$second_x + 20.3}] [expr {$diode_y + 0.065}] [expr {$second_x + 20.73}] [expr {$diode_y + 0.6}]

# Place the start-up pull-up and the pc diode above the units
# Three rows of plain PMOS snake from su on the right to vdd on the left and
# share their gate lines, which are vss. XMPC has the top row to itself.
set small_y 47.1
set small_pitch 1.14
set pc_y [expr {$small_y + 3 * $small_pitch + 0.58}]
pair sa pfet_01v8 0.5 $small_y
pair sb pfet_01v8 0.5 [expr {$small_y + $small_pitch}]
pair sc pfet_01v8 0.5 [expr {$small_y + 2 * $small_pitch}]
device xmpc sky130_fd_pr__pfet_01v8_lvt 0 $pc_y w 0.5 l 20 nf 1 guard 0
proc small_middle {k} {
    global small_y small_pitch
    return [expr {$small_y + $k * $small_pitch + 0.75}]
}
for {set k 0} {$k < 3} {incr k} {
    stub 20.5 [expr {$second_x + 0.44}] [small_middle $k]
}
for {set k 0} {$k <= 3} {incr k} {
    set y [expr {$small_y + $k * $small_pitch}]
    rect metal1 0.49 [expr {$y + 0.065}] [expr {$second_x + 20.45}] [expr {$y + 0.295}]
    via1 10.5 [expr {$y + 0.18}]
}
set vss_gate_y [expr {$small_y + 3 * $small_pitch + 0.18}]
wire metal2 0.3 10.5 [expr {$small_y + 0.18}] 10.5 $vss_gate_y

# Link the snake, s2b on the left in metal2 and s2d on the right
via1 0.325 [small_middle 0]
via1 0.325 [small_middle 1]
wire metal2 0.3 0.325 [small_middle 0] 0.325 [small_middle 1]
rect metal1 [expr {$output_x + 0.035}] [expr {[small_middle 1] - 0.15}] \
    [expr {$output_x + 0.335}] [expr {[small_middle 2] + 0.15}]

# Tie XMPC's drain to its top gate strip
set pc_middle [expr {$pc_y + 0.75}]
rect metal1 20.4 [expr {$pc_y + 0.9}] 20.73 [expr {$pc_y + 1.435}]

# Place the cascodes right of the units, sharing their gate strips
# XMRC is drawn as two 12/2 halves beside the reference rows, and XMFC and
# XMVC as two 4/2 fingers beside their single rows.
set cascode_x 43.3
set half_low_y $unit_pitch
set half_high_y [expr {9 * $unit_pitch + 0.065 - 12.705}]
set top_y [expr {9 * $unit_pitch}]
device xmrc1 sky130_fd_pr__pfet_01v8_lvt $cascode_x $half_low_y w 12 l 2 nf 1 guard 0
device xmrc2 sky130_fd_pr__pfet_01v8_lvt $cascode_x $half_high_y w 12 l 2 nf 1 guard 0
device xmfc sky130_fd_pr__pfet_01v8_lvt $cascode_x 0 w 4 l 2 nf 2 guard 0
device xmvc sky130_fd_pr__pfet_01v8_lvt $cascode_x $top_y w 4 l 2 nf 2 guard 0
finger_gates $cascode_x 0 5.0
finger_gates $cascode_x $top_y 5.0
set cascode_in [expr {$cascode_x + 0.325}]
set cascode_gate [expr {$cascode_x + 1.47}]
set cascode_out [expr {$cascode_x + 2.615}]
set cascode_far [expr {$cascode_x + 4.905}]

# Connect the unit outputs to the cascode sources
for {set r 0} {$r < $rows} {incr r} {
    if {[lindex $units $r] in {pb nm}} {
        continue
    }
    stub [expr {$output_x - 0.115}] [expr {$cascode_in + 0.115}] [unit_middle $r]
}

# Join the outer fingers of XMFC and XMVC over their drains
foreach y [list [unit_middle 0] [unit_middle 9]] {
    via1 $cascode_in $y
    via1 $cascode_far $y
    wire metal2 0.3 $cascode_in $y $cascode_far $y
}

# Join the XMRC halves in metal2 up the column
set r1_low [unit_middle 3]
set r1_high [unit_middle 6]
via1 $cascode_in $r1_low
via1 $cascode_in $r1_high
wire metal2 0.3 $cascode_in $r1_low $cascode_in $r1_high
set pc_low [expr {$half_low_y + 0.18}]
set pc_high [expr {$half_high_y + 12.82}]
foreach y [list $pc_low [expr {$half_low_y + 12.82}] [expr {$half_high_y + 0.18}] $pc_high] {
    via1 $cascode_gate $y
}
wire metal2 0.3 $cascode_gate $pc_low $cascode_gate $pc_high
set nb_exit [expr {$half_low_y + 3.0}]
set nb_high [expr {$half_high_y + 1.5}]
via1 $cascode_out $nb_exit
via1 $cascode_out $nb_high
wire metal2 0.3 $cascode_out $nb_exit $cascode_out $nb_high

# Draw the vdd well, its tap ring and the tap column
# The right side of the ring carries no metal1, because the core and pc
# lines cross it.
set ring_left -1.0
set ring_right 49.2
set ring_bottom -1.0
set ring_top [expr {$pc_y + 2.3}]
rect nwell [expr {$ring_left - 0.5}] [expr {$ring_bottom - 0.5}] [expr {$ring_right + 0.5}] [expr {$ring_top + 0.5}]
tap n $ring_left $ring_bottom $ring_right $ring_bottom
tap n $ring_left $ring_top $ring_right $ring_top
tap n $ring_left $ring_bottom $ring_left $ring_top
foreach layer {nsc locali nsd} {
    rect $layer [expr {$ring_right - 0.085}] $ring_bottom [expr {$ring_right + 0.085}] $ring_top
}
foreach layer {nsc locali nsd} {
    rect $layer [expr {$column_x - 0.085}] $ring_bottom [expr {$column_x + 0.085}] $ring_top
}

# Connect the vdd sources to the left side of the ring
for {set r 0} {$r < $rows} {incr r} {
    stub $ring_left 0.44 [unit_middle $r]
}
stub $ring_left 0.44 [small_middle 2]
stub $ring_left 0.44 $pc_middle

# Place the NMOS core, each 16/4 unit as two 8/4 fingers
# Rows from the bottom: b6 b7 b8, b4 a b5, b1 b2 b3, then XMS3, XMNP and
# the start-up kick XMS1, so the eight K-side units surround the diode. Rows
# share their gate lines, which are nm. Every unit has its drain on the
# middle strip and its sources outside.
set core_x 54.6
set core_y 17.0
set core_pitch_x 10.0
set core_pitch_y 8.55
set core_rows {{pb pb pb} {pb nm pb} {pb pb pb} {su pc {}}}
proc core_left {c} {
    global core_x core_pitch_x
    return [expr {$core_x + $c * $core_pitch_x}]
}
proc core_bottom {r} {
    global core_y core_pitch_y
    return [expr {$core_y + $r * $core_pitch_y}]
}
for {set r 0} {$r < 4} {incr r} {
    for {set c 0} {$c < 3} {incr c} {
        if {[lindex $core_rows $r $c] eq ""} {
            continue
        }
        device n${r}_$c sky130_fd_pr__nfet_01v8 [core_left $c] [core_bottom $r] w 8 l 4 nf 2 guard 0
    }
}

# Draw the gate lines and join them on the left
set nm_x 53.9
set core_right [expr {[core_left 2] + 8.56}]
for {set r 0} {$r <= 4} {incr r} {
    set right [expr {$r == 4 ? [core_left 1] + 8.56 : $core_right}]
    set y [core_bottom $r]
    rect metal1 [expr {$nm_x - 0.15}] [expr {$y + 0.05}] $right [expr {$y + 0.28}]
}
rect metal1 [expr {$nm_x - 0.15}] [expr {$core_y + 0.05}] [expr {$nm_x + 0.15}] [expr {[core_bottom 4] + 0.28}]

# Drop the diode unit's drain onto the gate line below it
set diode_x [expr {[core_left 1] + 4.32}]
rect metal1 $diode_x [expr {[core_bottom 1] + 0.05}] [expr {$diode_x + 0.23}] [expr {[core_bottom 1] + 0.5}]

# Run metal2 tracks across each row with vias on the strips that they serve
# Every K-side unit has its drain and source vias at the same heights, so
# the eight see the same wiring.
set pb_x 53.0
set rs_x [expr {[core_left 2] + 9.6}]
set hop_x [expr {[core_left 2] + 9.15}]
set track(pb) 2.0
set track(rs) 6.4
set track(vss) 5.0
proc strip {c k} {
    return [expr {[core_left $c] + 0.145 + $k * 4.29}]
}
for {set r 0} {$r < 3} {incr r} {
    set pb_y [expr {[core_bottom $r] + $track(pb)}]
    set rs_y [expr {[core_bottom $r] + $track(rs)}]
    wire metal2 0.3 $pb_x $pb_y [strip 2 2] $pb_y
    wire metal2 0.3 [strip 0 0] $rs_y $rs_x $rs_y
    for {set c 0} {$c < 3} {incr c} {
        if {[lindex $core_rows $r $c] ne "pb"} {
            continue
        }
        via1 [strip $c 1] $pb_y
        via1 [strip $c 0] $rs_y
        via1 [strip $c 2] $rs_y
    }
}
via1 $pb_x [expr {[core_bottom 0] + $track(pb)}]
set a_vss [expr {[core_bottom 1] + $track(vss)}]
via1 [strip 1 0] $a_vss
via1 [strip 1 2] $a_vss
wire metal2 0.3 [strip 1 0] $a_vss $hop_x $a_vss
via1 $hop_x $a_vss
wire metal2 0.3 $rs_x [core_bottom 0] $rs_x [expr {[core_bottom 2] + $track(rs)}]
wire metal2 0.3 $pb_x [core_bottom 0] $pb_x [expr {[core_bottom 2] + $track(pb)}]

# Tap the top row: su and pc arrive from the PMOS side on their tracks
set top_row [core_bottom 3]
set su_y [small_middle 0]
set pc_track 49.5
set top_vss [expr {$top_row + 2.0}]
via1 [strip 0 1] $su_y
via1 [strip 1 1] $pc_track
foreach c {0 1} {
    via1 [strip $c 0] $top_vss
    via1 [strip $c 2] $top_vss
}

# Place XMS1 in the free corner of the top row and bring su to it
# Its drain reaches the pb track of the row below in local interconnect,
# which passes under the gate line in the gap between two columns.
set kick_x [expr {[core_left 2] + 0.6}]
set kick_y [expr {$su_y - 1.215}]
device xms1 sky130_fd_pr__nfet_01v8 $kick_x $kick_y w 0.5 l 4 nf 1 guard 0
via1 [expr {$kick_x + 2.29}] $su_y
wire metal2 0.3 $output_x $su_y [expr {$kick_x + 2.29}] $su_y
via1 $output_x $su_y
set kick_middle [expr {$kick_y + 0.69}]
set gap_x [expr {[core_left 2] - 0.565}]
stub $gap_x [expr {$kick_x + 0.26}] $kick_middle
set kick_pb [expr {[core_bottom 2] + $track(pb)}]
foreach y [list $kick_middle $kick_pb] {
    mcon $gap_x $y
}
rect locali [expr {$gap_x - 0.085}] $kick_pb [expr {$gap_x + 0.085}] $kick_middle
via1 $gap_x $kick_pb

# Take pc from XMPC down to XMVC's top gate strip and across to XMNP
set drop_x 47.0
rect metal1 [expr {$drop_x - 0.15}] [expr {$top_y + 4.7}] [expr {$drop_x + 0.15}] [expr {$pc_middle + 0.15}]
stub 20.5 [expr {$drop_x + 0.15}] $pc_middle
via1 $drop_x $pc_track
wire metal2 0.3 $drop_x $pc_track [strip 1 1] $pc_track

# Draw the vss ring around the core and the nb and nc references
# A strip runs between them and a tap column between the first two core
# columns, because the middle of the core is 16 um from the ring (LU.2). The
# left side carries no metal1, because the lines from the PMOS cross it.
set nring_left 53.6
set nring_right $rs_x
set nring_top [expr {[core_bottom 4] + 0.9}]
set nring_middle [expr {$core_y - 0.8}]
set reference_y -5.3
set nring_bottom [expr {$reference_y - 0.8}]
tap p $nring_left $nring_top $nring_right $nring_top
tap p $nring_left $nring_middle $nring_right $nring_middle
tap p $nring_left $nring_bottom $nring_right $nring_bottom
tap p $nring_right $nring_bottom $nring_right $nring_top
foreach layer {psc locali psd} {
    rect $layer [expr {$nring_left - 0.085}] $nring_bottom [expr {$nring_left + 0.085}] $nring_top
    rect $layer [expr {[core_left 1] - 0.65}] $nring_middle [expr {[core_left 1] - 0.48}] $nring_top
}

# Connect the core and XMS1 sources to the ring
wire metal1 0.3 $hop_x $a_vss $nring_right $a_vss
wire metal2 0.3 [strip 0 0] $top_vss $nring_right $top_vss
via1 $nring_right $top_vss
stub [expr {$kick_x + 4.32}] $nring_right $kick_middle

# Place the nc and nb references turned upright, sharing their gate strips
set fold_x 54.8
set fold_pitch 1.05
set ref_x 60.5
set ref_pitch 2.15
for {set k 0} {$k < 4} {incr k} {
    turned fn$k nfet_01v8 [expr {$fold_x + $k * $fold_pitch}] $reference_y w 0.5 l 20 nf 1 guard 0
}
for {set k 0} {$k < 9} {incr k} {
    turned rn$k nfet_01v8 [expr {$ref_x + $k * $ref_pitch}] $reference_y w 1.6 l 20 nf 1 guard 0
}
set ref_top [expr {$reference_y + 20.58}]
set ref_gate_y [expr {$reference_y + 10.0}]

# Join the bottom or top ends of devices k and k + 1 of a row
# A bar stands 0.09 um beyond the device ends to clear the ends of the
# shared gate strip that it crosses.
proc end_bar {x pitch width k side} {
    global reference_y ref_top
    set left [expr {$x + $k * $pitch + 0.44}]
    set right [expr {$x + ($k + 1) * $pitch + 0.44 + $width}]
    if {$side eq "bottom"} {
        rect metal1 $left [expr {$reference_y - 0.06}] $right [expr {$reference_y + 0.17}]
    } else {
        rect metal1 $left [expr {$ref_top - 0.17}] $right [expr {$ref_top + 0.06}]
    }
}

# Tie a device's top end to the gate strip on its left
proc diode_top {x} {
    global ref_top
    rect metal1 [expr {$x + 0.05}] [expr {$ref_top - 0.35}] [expr {$x + 0.6}] [expr {$ref_top - 0.03}]
}

# Chain the four nc diodes from nc at the top of the first to vss at the top of the last
end_bar $fold_x $fold_pitch 0.5 0 bottom
end_bar $fold_x $fold_pitch 0.5 1 top
end_bar $fold_x $fold_pitch 0.5 2 bottom
diode_top $fold_x
set fold_last [expr {$fold_x + 3 * $fold_pitch}]
rect metal1 [expr {$fold_last + 0.44}] [expr {$ref_top - 0.26}] [expr {$fold_last + 0.94}] $nring_middle
rect metal1 [expr {$fold_x + 0.05}] [expr {$ref_gate_y - 0.15}] [expr {$fold_x + 4 * $fold_pitch + 0.28}] [expr {$ref_gate_y + 0.15}]

# Chain each nb diode, nb at the top of its first device and vss at the bottom of its last
for {set chain 0} {$chain < 3} {incr chain} {
    set first [expr {3 * $chain}]
    end_bar $ref_x $ref_pitch 1.6 $first bottom
    end_bar $ref_x $ref_pitch 1.6 [expr {$first + 1}] top
    diode_top [expr {$ref_x + $first * $ref_pitch}]
    set last [expr {$ref_x + ($first + 2) * $ref_pitch}]
    rect metal1 [expr {$last + 0.44}] $nring_bottom [expr {$last + 2.04}] [expr {$reference_y + 0.26}]
}
rect metal1 [expr {$ref_x + 0.05}] [expr {$ref_gate_y - 0.15}] [expr {$ref_x + 9 * $ref_pitch + 0.28}] [expr {$ref_gate_y + 0.15}]

# Set the metal2 lines down the channel between the wells and their turns to the pads
set vfr_x 50.2
set nb_x 50.9
set pcd_x 51.6
set nc_x 52.3
set pad_y -14.6
set turn(pb) -7.0
set turn(nc) -7.7
set turn(pc) -8.4
set turn(nb) -9.1
set turn(vfr) -9.8

# Take vfr from XMVC's drain down the channel
set vfr_top [expr {$top_y + 1.24}]
via1 $cascode_out $vfr_top
wire metal2 0.3 $cascode_out $vfr_top $vfr_x $vfr_top
wire metal2 0.3 $vfr_x $vfr_top $vfr_x $turn(vfr)

# Take nb from XMRC's drains down the channel and over the nc diodes to their neighbours
set nb_top [expr {$half_low_y + 3.0}]
stub $cascode_out 54.2 $nb_top
via1 $nb_x $nb_top
wire metal2 0.3 $nb_x $nb_top $nb_x $turn(nb)
via1 54.2 $nb_top
wire metal2 0.3 54.2 $nb_top [expr {$ref_x + 0.165}] $nb_top
via1 [expr {$ref_x + 0.165}] $nb_top

# Take pc from the cascode gates down the channel
set pc_branch 23.4
via1 $cascode_gate $pc_branch
stub $cascode_gate $pcd_x $pc_branch
via1 $pcd_x $pc_branch
wire metal2 0.3 $pcd_x $pc_branch $pcd_x $turn(pc)

# Take nc from XMFC's drain to the nc diodes and down the channel
set nc_branch -0.5
via1 $cascode_out 1.0
wire metal2 0.3 $cascode_out 1.0 $cascode_out $nc_branch
via1 $cascode_out $nc_branch
stub $cascode_out [expr {$fold_x + 0.28}] $nc_branch
via1 $nc_x $nc_branch
wire metal2 0.3 $nc_x $nc_branch $nc_x $turn(nc)

# Take pb and nm from the core units into the core, and pb on down the channel
stub [expr {$output_x - 0.115}] [expr {$pb_x + 0.13}] [unit_middle $core_row]
via1 $pb_x [unit_middle $core_row]
stub [expr {$output_x - 0.115}] $nm_x [unit_middle [expr {$core_row + 1}]]
wire metal2 0.3 $pb_x [core_bottom 0] $pb_x $turn(pb)

# Place the poly resistors turned, so that their segments run along the block
# The vf string is two 49 um segments for XRv1 and ten 49.5 um segments for
# XRv2 to XRv6 below them, then XRb between two dummies. Every segment is
# 0.35 um wide and 0.83 um from the next.
proc resistors {name x top count length} {
    set height [expr {($count - 1) * 0.83 + 0.35}]
    turned $name res_xhigh_po_0p35 $x [expr {$top - $height}] w 0.35 l $length nx $count guard 0 \
        viagl 100 viagr 100
}
set string_x -1.2
set string_top -2.825
proc segment_y {k} {
    global string_top
    return [expr {$string_top - 0.175 - $k * 0.83}]
}
resistors xrv1 $string_x $string_top 2 49
resistors xrv $string_x [expr {[segment_y 2] + 0.175}] 10 49.5
set rb_top [expr {[segment_y 11] - 1.095}]
set rb_x [expr {$string_x + 2.5}]
resistors xrb $rb_x $rb_top 3 60
proc rb_y {k} {
    global rb_top
    return [expr {$rb_top - 0.175 - $k * 0.83}]
}

# Join the string end to end, its nodes on the left and the midpoints on the right
proc end_link {x k} {
    rect metal1 [expr {$x + 0.03}] [expr {[segment_y [expr {$k + 1}]] - 0.125}] \
        [expr {$x + 0.33}] [expr {[segment_y $k] + 0.125}]
}
foreach k {1 3 5 7 9} {
    end_link $string_x $k
}
end_link [expr {$string_x + 53.16 - 0.36}] 0
foreach k {2 4 6 8 10} {
    end_link [expr {$string_x + 53.66 - 0.36}] $k
}

# Connect the bottom of the string and the left ends of XRb and its dummies to vss
set rail_x -1.8
foreach {x y} [list $string_x [segment_y 11] $rb_x [rb_y 1]] {
    rect metal1 [expr {$rail_x - 0.15}] [expr {$y - 0.125}] [expr {$x + 0.5}] [expr {$y + 0.125}]
    via1 $rail_x $y
}
rect metal1 [expr {$rb_x + 0.03}] [expr {[rb_y 2] - 0.125}] [expr {$rb_x + 0.33}] [expr {[rb_y 0] + 0.125}]

# Tie the right ends of the dummies to the ring and, below, to the rail
set rb_end [expr {$rb_x + 64.16}]
set dummy_x [expr {$rb_end - 1.0}]
rect metal1 [expr {$dummy_x - 0.15}] [rb_y 0] [expr {$dummy_x + 0.15}] $nring_bottom

# Take rs down the right of the core, then under the pads in metal1 to XRb
wire metal2 0.3 $rs_x [core_bottom 0] $rs_x [rb_y 1]
via1 $rs_x [rb_y 1]
stub [expr {$rb_end - 0.4}] $rs_x [rb_y 1]

# Bring vfr across to the top of the string in metal1
set vfr_y -2.3
via1 $vfr_x $vfr_y
stub [expr {$string_x + 1.35}] $vfr_x $vfr_y
rect metal1 [expr {$string_x + 1.2}] [segment_y 0] [expr {$string_x + 1.5}] $vfr_y

# Place the filter capacitors over the vdd halves of the units
# A tongue of each top plate leads to an island of metal3 at least 1.34 um
# from the capacitor (capm.11), where vias take it down to metal2. The bottom
# plates reach metal2 through a metal3 strip beside them, because a via2
# under the capacitor is refused (capm.8). The tongue is 3.2 um wide, because
# the flow's KLayout deck flags metal under 3 um that touches a plate (m4.5ab).
proc island {x y tongue} {
    rect metal4 [expr {$x - 1.6}] [expr {min($y, $tongue) - 0.5}] [expr {$x + 1.6}] [expr {max($y, $tongue) + 0.5}]
    rect metal3 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    via3 $x $y {0.25 0.25} {0.25 0.25}
    via2 $x $y {0.2 0.2} {0.2 0.2}
}
set cap_x 0.5
set vf_cap_y 1.5
set vfr_cap_y 23.9
device xcvf sky130_fd_pr__cap_mim_m3_1 $cap_x $vf_cap_y w 20 l 20
device xcvfr sky130_fd_pr__cap_mim_m3_1 $cap_x $vfr_cap_y w 20 l 20
set vf_line 5.5
set vf_island [expr {$vf_cap_y - 2.0}]
island $vf_line $vf_island [expr {$vf_cap_y + 0.8}]
set vfr_line 15.0
set vfr_island [expr {$vfr_cap_y + 22.2}]
island $vfr_line $vfr_island [expr {$vfr_cap_y + 19.6}]
foreach y [list $vf_cap_y $vfr_cap_y] {
    rect metal3 [expr {$cap_x - 0.8}] $y $cap_x [expr {$y + 20.4}]
    via2 [expr {$cap_x - 0.4}] [expr {$y + 10.2}] {0.2 0.2} {0.2 0.2}
    wire metal2 0.3 $rail_x [expr {$y + 10.2}] [expr {$cap_x - 0.4}] [expr {$y + 10.2}]
}

# Connect the top plates to the string and vf to its pad
set vf_link [expr {([segment_y 1] + [segment_y 2]) / 2.0}]
set vf_pad_x -0.55
wire metal2 0.3 $vf_line $vf_island $vf_line $vf_link
wire metal2 0.3 [expr {$string_x + 0.18}] $vf_link $vf_line $vf_link
via1 [expr {$string_x + 0.18}] $vf_link
wire metal2 0.3 $vf_pad_x $vf_link $vf_pad_x $pad_y
wire metal2 0.3 $vfr_line $vfr_island $vfr_line $vfr_y
via1 $vfr_line $vfr_y

# Turn the channel lines east below the ring to their pads right of XRb
set pad_x(vfr) 68.5
set pad_x(nb) 71.5
set pad_x(pc) 74.5
set pad_x(nc) 77.5
set pad_x(pb) 80.5
foreach {name x} [list vfr $vfr_x nb $nb_x pc $pcd_x nc $nc_x pb $pb_x] {
    wire metal2 0.3 $x $turn($name) $pad_x($name) $turn($name)
    wire metal2 0.3 $pad_x($name) $turn($name) $pad_x($name) $pad_y
}

# Draw the rails, vss along the left and bottom edges and vdd along the top
set edge_left -2.2
set edge_bottom [expr {[rb_y 2] - 1.6}]
set edge_right [expr {$nring_right + 0.4}]
set vdd_y [expr {$ring_top}]
rect metal2 $edge_left $edge_bottom [expr {$edge_left + 0.8}] [expr {$vdd_y - 0.9}]
rect metal2 $edge_left $edge_bottom $edge_right [expr {$edge_bottom + 0.8}]
rect metal2 $edge_left [expr {$vdd_y - 0.4}] $edge_right [expr {$vdd_y + 0.4}]
for {set x 2.0} {$x < $ring_right} {set x [expr {$x + 4.0}]} {
    via1 $x $vdd_y
}
set ring_drop [expr {$nring_right - 1.6}]
via1 $ring_drop $nring_bottom
wire metal2 0.3 $ring_drop $nring_bottom $ring_drop [expr {$edge_bottom + 0.4}]
rect metal1 [expr {$dummy_x - 0.15}] [expr {$edge_bottom + 0.4}] [expr {$dummy_x + 0.15}] [rb_y 2]
via1 $dummy_x [expr {$edge_bottom + 0.4}]
wire metal2 0.3 $rail_x $vss_gate_y 10.5 $vss_gate_y

# Label the ports on their own metal2 pads, and the rs and nm nets
set pads [list \
    pb $pad_x(pb) \
    pc $pad_x(pc) \
    nb $pad_x(nb) \
    nc $pad_x(nc) \
    vf $vf_pad_x \
    vfr $pad_x(vfr)]
pin vdd metal2 40.0 $vdd_y
pin vss metal2 [expr {$edge_left + 0.4}] 0.0
foreach {name x} $pads {
    rect metal2 [expr {$x - 0.4}] [expr {$pad_y - 0.4}] [expr {$x + 0.4}] [expr {$pad_y + 0.4}]
    pin $name metal2 $x $pad_y
}
box [um $rs_x] 10.0 [um $rs_x] 10.0
label rs c metal2
box [um $nm_x] 40.0 [um $nm_x] 40.0
label nm c metal1

finish bias build/layout/bias.gds
quit -noprompt
