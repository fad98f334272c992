# Folded flipped voltage follower

source [file join [file dirname [info script]] draw.tcl]
load fvf_parts -force

# Draw a horizontal metal1 stub 0.3 um wide
proc stub {x1 x2 y} {
    rect metal1 [expr {min($x1, $x2)}] [expr {$y - 0.15}] [expr {max($x1, $x2)}] [expr {$y + 0.15}]
}

# Place kit devices in series on one diffusion
# Neighbours overlap by their contact strips, so each inner node is one shared
# strip.
proc chain {prefix type count width length x y} {
    for {set k 0} {$k < $count} {incr k} {
        device $prefix$k sky130_fd_pr__$type [expr {$x + $k * 20.29}] $y \
            w $width l $length nf 1 guard 0
    }
}

# Place two 20 um long devices left and right of the n-tap column
proc pair {prefix width y} {
    global second_x
    device ${prefix}a sky130_fd_pr__pfet_01v8_lvt 0 $y w $width l 20 nf 1 guard 0
    device ${prefix}b sky130_fd_pr__pfet_01v8_lvt $second_x $y w $width l 20 nf 1 guard 0
}

# Place the PMOS current units, output on the left and vdd on the right
# Rows from the bottom: fold source into g, cancel source into cc, replica
# source into rc. A column of n-taps splits every row, because the middle
# of a 41 um row is more than 15 um from the ring (LU.3). Rows share their
# gate strips.
set second_x 21.8
set column_x 21.28
set unit_pitch 4.64
set units {g g g g cc cc cc cc cc cc cc cc cc rc rc}
set rows [llength $units]
proc unit_middle {r} {
    global unit_pitch
    return [expr {$r * $unit_pitch + 2.5}]
}
for {set r 0} {$r < $rows} {incr r} {
    pair u${r} 4 [expr {$r * $unit_pitch}]
    stub 20.5 [expr {$second_x + 0.44}] [unit_middle $r]
}
set array_top [expr {$rows * $unit_pitch + 0.36}]
set supply_x [expr {$second_x + 20.615}]

# Join the unit gates across the tap column to the pb bus
set pb_x [expr {$second_x + 21.31}]
for {set r 0} {$r <= $rows} {incr r} {
    set y [expr {$r * $unit_pitch}]
    rect metal1 0.49 [expr {$y + 0.065}] [expr {$pb_x + 0.15}] [expr {$y + 0.295}]
}
rect metal1 [expr {$pb_x - 0.15}] 0.065 [expr {$pb_x + 0.15}] [expr {$rows * $unit_pitch + 0.295}]

# Place the cascodes left of the units, sharing one gate strip
# XMcc lies beside the cancel rows and XMrc beside the replica rows.
set cascode_x -3.3
set cascode_y 17.0
device xmcc sky130_fd_pr__pfet_01v8_lvt $cascode_x $cascode_y w 44 l 2 nf 1 guard 0
device xmrc sky130_fd_pr__pfet_01v8_lvt $cascode_x [expr {$cascode_y + 44.64}] w 8 l 2 nf 1 guard 0
set cascode_in [expr {$cascode_x + 0.325}]
set cascode_out [expr {$cascode_x + 2.5}]

# Connect the unit outputs to the g bus and the cascode sources
set g_x -1.6
for {set r 0} {$r < $rows} {incr r} {
    if {[lindex $units $r] eq "g"} {
        stub [expr {$g_x - 0.15}] 0.44 [unit_middle $r]
    } else {
        stub $cascode_out 0.44 [unit_middle $r]
    }
}
rect metal1 [expr {$g_x - 0.15}] [expr {[unit_middle 0] - 0.15}] [expr {$g_x + 0.15}] [expr {[unit_middle 3] + 0.15}]

# Place the compensation gates above the units
set cap_y [expr {$array_top + 1.88}]
set cap_pitch 20.64
set gz_x -1.15
for {set j 0} {$j < 2} {incr j} {
    pair cg${j} 20 [expr {$cap_y + $j * $cap_pitch}]
}
for {set j 0} {$j <= 2} {incr j} {
    set y [expr {$cap_y + $j * $cap_pitch}]
    rect metal1 [expr {$gz_x - 0.15}] [expr {$y + 0.065}] [expr {$second_x + 20.74}] [expr {$y + 0.295}]
}
set cap_top [expr {$cap_y + 2 * $cap_pitch + 0.295}]
rect metal1 [expr {$gz_x - 0.15}] [expr {$cap_y + 0.065}] [expr {$gz_x + 0.15}] $cap_top

# Draw the vdd well, its tap ring and the tap column
# The column carries no metal1, because the unit links and gate lines cross it.
set vdd_left -4.4
set vdd_right [expr {$pb_x + 1.1}]
set vdd_bottom -1.2
set vdd_top [expr {$cap_top + 1.0}]
rect nwell [expr {$vdd_left - 0.5}] [expr {$vdd_bottom - 0.5}] [expr {$vdd_right + 0.5}] [expr {$vdd_top + 0.5}]
tap_ring n $vdd_left $vdd_bottom $vdd_right $vdd_top
rect nsc [expr {$column_x - 0.085}] $vdd_bottom [expr {$column_x + 0.085}] $vdd_top
rect locali [expr {$column_x - 0.085}] $vdd_bottom [expr {$column_x + 0.085}] $vdd_top
rect nsd [expr {$column_x - 0.085}] $vdd_bottom [expr {$column_x + 0.085}] $vdd_top

# Connect the unit and capacitor sources to the top of the ring
foreach x [list 0.325 20.615 [expr {$second_x + 0.325}] $supply_x] {
    set bottom [expr {$x == $supply_x ? [unit_middle 0] : $cap_y + 10.5}]
    wire metal2 0.3 $x $bottom $x $vdd_top
    via1 $x $vdd_top
    foreach j {0 1} {
        via1 $x [expr {$cap_y + $j * $cap_pitch + 10.5}]
    }
}
for {set r 0} {$r < $rows} {incr r} {
    via1 $supply_x [unit_middle $r]
}

# Place the follower M1b in its own well
set follower_x -12.4
set follower_y 22.0
device xm1b sky130_fd_pr__pfet_01v8_lvt $follower_x $follower_y w 16 l 0.5 nf 6 \
    guard 1 viagr 100
set follower_ring [expr {$follower_x + 5.88}]
set in_y 36.0
set d_y 24.0
rect metal1 [expr {$follower_x + 0.735}] [expr {$follower_y + 17.035}] \
    [expr {$follower_x + 5.145}] [expr {$follower_y + 17.265}]

# Connect the sources to in and the cascode drain, the drains to d
for {set k 0} {$k < 4} {incr k} {
    via1 [expr {$follower_x + 0.57 + 1.58 * $k}] $in_y
}
wire metal2 0.3 [expr {$follower_x + 0.57}] $in_y $cascode_in $in_y
via1 $cascode_in $in_y
for {set k 0} {$k < 3} {incr k} {
    via1 [expr {$follower_x + 1.36 + 1.58 * $k}] $d_y
}
wire metal2 0.3 [expr {$follower_x + 1.36}] $d_y [expr {$follower_x + 4.52}] $d_y

# Tie the follower well to in
via1 $follower_ring $in_y

# Place the replica follower XMrep in its own well on vr
set replica_x -8.6
set replica_y 56.0
set vr_y 66.0
device xmrep sky130_fd_pr__pfet_01v8_lvt $replica_x $replica_y w 16 l 0.5 nf 1 \
    guard 1 viagr 100
set replica_drain [expr {$replica_x + 0.57}]
set replica_source [expr {$replica_x + 1.36}]
set replica_ring [expr {$replica_x + 1.93}]
foreach x [list $replica_source $replica_ring $cascode_in] {
    via1 $x $vr_y
}
wire metal2 0.3 $replica_source $vr_y $cascode_in $vr_y

# Place the fold device
set fold_x -10.0
set fold_y 1.5
set g_y 3.0
device xmf sky130_fd_pr__nfet_01v8 $fold_x $fold_y w 8 l 1 nf 1 guard 0
set fold_source [expr {$fold_x + 0.145}]
set fold_drain [expr {$fold_x + 1.435}]

# Place the zero resistor between the fold device and the vdd well
set zero_x -7.0
set zero_y 1.0
device xrz sky130_fd_pr__res_xhigh_po_0p35 $zero_x $zero_y w 0.35 l 10 viagl 100
set zero_end [expr {$zero_x + 0.74}]

# Route g from the unit bus to XRz and the fold drain
via1 $g_x $g_y
via1 $zero_end $g_y
via1 $fold_drain $g_y
wire metal2 0.3 $fold_drain $g_y $g_x $g_y

# Route gz from XRz up beside the wells to the capacitor gates
set gz_left -5.45
set gz_y [expr {$cap_y + 0.9}]
stub [expr {$zero_end - 0.125}] [expr {$gz_left + 0.15}] [expr {$zero_y + 13.65}]
rect metal1 [expr {$gz_left - 0.15}] [expr {$zero_y + 13.5}] [expr {$gz_left + 0.15}] [expr {$gz_y + 0.16}]
via1 $gz_left $gz_y
via1 $gz_x $gz_y
wire metal2 0.3 $gz_left $gz_y $gz_x $gz_y

# Place the sink units, d on the left, rows sharing their gate strips
set sink_x -16.2
set sink_y -19.5
set sink_pitch 2.15
set nb_x [expr {$sink_x - 0.9}]
for {set r 0} {$r < 7} {incr r} {
    chain s${r}_ nfet_01v8 3 1.6 20 $sink_x [expr {$sink_y + $r * $sink_pitch}]
}
for {set r 0} {$r <= 7} {incr r} {
    set y [expr {$sink_y + $r * $sink_pitch}]
    rect metal1 [expr {$nb_x - 0.15}] [expr {$y + 0.05}] [expr {$sink_x + 60.85}] [expr {$y + 0.28}]
}
rect metal1 [expr {$nb_x - 0.15}] [expr {$sink_y + 0.05}] [expr {$nb_x + 0.15}] [expr {$sink_y + 7 * $sink_pitch + 0.28}]

# Draw the vss ring, with a strip between the sink and the wells
set vss_left -18.3
set vss_right [expr {$sink_x + 62.63}]
set vss_bottom [expr {$sink_y - 1.0}]
set vss_top [expr {$vdd_top + 1.4}]
set vss_middle -2.5
tap_ring p $vss_left $vss_bottom $vss_right $vss_top
tap p $vss_left $vss_middle $vss_right $vss_middle

# Connect the sink to the ring and route d up to the follower drains
set sink_d [expr {$sink_x + 0.145}]
set d_turn -3.6
for {set r 0} {$r < 7} {incr r} {
    set y [expr {$sink_y + $r * $sink_pitch + 1.24}]
    stub [expr {$sink_x + 60.9}] $vss_right $y
    via1 $sink_d $y
}
wire metal2 0.3 $sink_d [expr {$sink_y + 1.24}] $sink_d $d_turn
wire metal2 0.3 $sink_d $d_turn $fold_source $d_turn
wire metal2 0.3 $fold_source $d_turn $fold_source $d_y
via1 $fold_source [expr {$fold_y + 5.0}]

# Connect the XRz ring and the replica drain to vss
rect metal1 [expr {$zero_x - 0.115}] $vss_middle [expr {$zero_x + 0.115}] [expr {$zero_y + 0.2}]
set vss_y 60.0
via1 $replica_drain $vss_y
via1 $vss_left $vss_y
wire metal2 0.3 $vss_left $vss_y $replica_drain $vss_y

# Label the ports and d
# Each label gets its own paint, because a label on a subcell's metal is lost
# in the flattened cell.
set marks [list \
    vdd metal2 $supply_x [expr {[unit_middle 7] + 2.32}] \
    vss metal2 [expr {$vss_left + 4.0}] $vss_y \
    in metal2 [expr {$vdd_left + 0.7}] $in_y \
    g metal1 $g_x 9.0 \
    vr metal2 [expr {$vdd_left + 0.7}] $vr_y \
    pb metal1 $pb_x 35.0 \
    pc metal1 [expr {$cascode_x + 1.47}] [expr {$cascode_y + 0.18}] \
    nb metal1 $nb_x -12.0 \
    nc metal1 [expr {$fold_x + 0.79}] [expr {$fold_y + 8.715}] \
    vf metal1 [expr {$follower_x + 2.94}] [expr {$follower_y + 17.15}] \
    vfr metal1 [expr {$replica_x + 0.965}] [expr {$replica_y + 17.15}]]
foreach {name layer x y} $marks {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    pin $name $layer $x $y
}
rect metal2 [expr {$fold_source - 0.1}] 14.9 [expr {$fold_source + 0.1}] 15.1
box [um $fold_source] 15.0 [um $fold_source] 15.0
label d c metal2

finish fvf build/layout/fvf.gds
quit -noprompt
