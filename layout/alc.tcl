# Ambient-light cancellation DAC

source [file join [file dirname [info script]] draw.tcl]
load alc_parts -force

# Horizontal metal1 stub 0.3 um wide
proc stub {x1 x2 y} {
    rect metal1 [expr {min($x1, $x2)}] [expr {$y - 0.15}] [expr {max($x1, $x2)}] [expr {$y + 0.15}]
}

# Unit groups, the units of each and the inner grid
# Bit 0's one unit takes the centre, so every other group comes in pairs of
# units mirrored through the centre. Cells that no group fills are spares.
set groups {d6 64 d5 32 pr 32 d4 16 b1 8 d3 8 d2 4 d1 2}
set rows 5
set columns 35
set cells [expr {$rows * $columns}]
set half [expr {($cells - 1) / 2}]
set pairs 0
foreach {group units} $groups {
    set share($group) [expr {$units / 2}]
    incr pairs $share($group)
}
if {$pairs > $half} {
    error "alc: [expr {2 * $pairs + 1}] units do not fit a $rows by $columns grid"
}
lappend groups spare [expr {2 * ($half - $pairs)}]
set share(spare) [expr {$half - $pairs}]

# Fill one half of the grid along a serpentine, each cell to the group that
# lags its even share the most, and mirror it into the other half
# The even shares spread every group along the rows and across them, and the
# mirror puts every group's centroid on the centre of the grid.
foreach {group units} $groups {
    set given($group) 0
}
set order {}
for {set r 0} {$r < $rows} {incr r} {
    set line {}
    for {set c 0} {$c < $columns} {incr c} {
        if {$r * $columns + $c < $half} {
            lappend line [list $r $c]
        }
    }
    if {$r % 2} {
        set line [lreverse $line]
    }
    lappend order {*}$line
}
set index 0
foreach cell $order {
    incr index
    set best ""
    foreach {group units} $groups {
        set lag [expr {double($share($group)) * $index / $half - $given($group)}]
        if {$best eq "" || $lag > $best_lag + 1e-9} {
            set best $group
            set best_lag $lag
        }
    }
    incr given($best)
    lassign $cell r c
    set kind($r,$c) $best
    set kind([expr {$rows - 1 - $r}],[expr {$columns - 1 - $c}]) $best
}
set kind([expr {$rows / 2}],[expr {$columns / 2}]) d0
for {set r $rows} {$r >= 0} {incr r -1} {
    set line ""
    for {set c 0} {$c < $columns} {incr c} {
        if {[info exists kind($r,$c)]} {
            append line [string index "0123456rbs" [lsearch {d0 d1 d2 d3 d4 d5 d6 pr b1 spare} $kind($r,$c)]]
        }
    }
    if {$line ne ""} {
        puts "alc row $r: $line"
    }
}

# Array geometry, dummy units in the outer rows and columns
# Each unit is three lvt 0.5/20 devices turned upright, 1.14 um apart, so
# the gate strips of neighbours coincide and a whole row shares one poly
# sheet on pr. The end dummies stand 0.57 um further out to part their poly
# from the sheet.
set pitch 1.14
set cell_width [expr {3 * $pitch}]
set parting 0.57
set device_height 20.94
set row_gap 1.2
set row_pitch [expr {$device_height + $row_gap}]
set grid_rows [expr {$rows + 2}]
set grid_columns [expr {$columns + 2}]
proc cell_x {c} {
    global cell_width parting grid_columns
    set x [expr {$c * $cell_width}]
    if {$c >= 1} {
        set x [expr {$x + $parting}]
    }
    if {$c >= $grid_columns - 1} {
        set x [expr {$x + $parting}]
    }
    return $x
}
proc row_y {r} {
    global row_pitch
    return [expr {$r * $row_pitch}]
}

# Kind of the unit at a grid position, dummy around the inner grid
proc unit_kind {r c} {
    global kind grid_rows grid_columns
    if {$r == 0 || $c == 0 || $r == $grid_rows - 1 || $c == $grid_columns - 1} {
        return dummy
    }
    return $kind([expr {$r - 1}],[expr {$c - 1}])
}

# Place every device
for {set r 0} {$r < $grid_rows} {incr r} {
    for {set c 0} {$c < $grid_columns} {incr c} {
        for {set k 0} {$k < 3} {incr k} {
            turned u${r}_${c}_$k pfet_01v8_lvt [expr {[cell_x $c] + $k * $pitch}] [row_y $r] \
                w 0.5 l 20 nf 1 guard 0 viagate 0
        }
    }
}
set array_right [expr {[cell_x [expr {$grid_columns - 1}]] + 2 * $pitch + 1.5}]
set array_top [expr {[row_y [expr {$grid_rows - 1}]] + $device_height}]

# One n-well on vdd with a tap strip in every gap between rows
# The strips reach the vdd rail on the left. Every device ends 0.6 um from a
# strip, so each half of its diffusion lies within the latch-up distance.
set vdd_x -3.0
set pr_x -1.9
set b1_x -0.7
set tap_right [expr {$array_right - 0.3}]
rect nwell [expr {$vdd_x - 0.9}] [expr {-$row_gap - 0.4}] [expr {$array_right + 0.4}] \
    [expr {$array_top + $row_gap + 0.4}]
set cells_left -15.6
for {set r 0} {$r <= $grid_rows} {incr r} {
    set left [expr {$r == 2 || $r == 3 ? $cells_left : $vdd_x}]
    tap n $left [expr {[row_y $r] - $row_gap / 2.0}] $tap_right [expr {[row_y $r] - $row_gap / 2.0}]
}
tap n $vdd_x -1.9 $vdd_x [expr {$array_top + $row_gap / 2.0}]

# Diffusion middle of device k of a cell, and the gate strip k of a cell
proc column_x {c k} {
    global pitch
    return [expr {[cell_x $c] + 0.75 + $k * $pitch}]
}
proc strip_x {c k} {
    global pitch
    return [expr {[cell_x $c] + 0.18 + $k * $pitch}]
}

# Vertical metal1 stub on a device column between two heights
proc drop {x y1 y2} {
    rect metal1 [expr {$x - 0.13}] [expr {min($y1, $y2)}] [expr {$x + 0.13}] [expr {max($y1, $y2)}]
}

# Drain tracks on metal2 in the top half of every row, one height a net
set nets {d0 d1 d2 d3 d4 d5 d6 b1}
proc track_y {r net} {
    global nets device_height
    return [expr {[row_y $r] + $device_height - 1.4 - 0.6 * [lsearch $nets $net]}]
}

# Wire each unit
# A unit runs from vdd at the bottom of device 0 up, down device 1 and up
# device 2 to its drain. Spares and dummies have every end on vdd, so the
# match drops them, and the dummies' gate strips are tied to the strip
# below. The reference units drain straight into the pr gate bus.
for {set r 0} {$r < $grid_rows} {incr r} {
    set y [row_y $r]
    set top [expr {$y + $device_height}]
    set bottom_tap [expr {$y - $row_gap / 2.0}]
    set top_tap [expr {$top + $row_gap / 2.0}]
    set middle [expr {$y + $device_height / 2.0}]
    for {set c 0} {$c < $grid_columns} {incr c} {
        set what [unit_kind $r $c]
        set x [cell_x $c]
        if {$what in {dummy spare}} {
            for {set k 0} {$k < 3} {incr k} {
                drop [column_x $c $k] $bottom_tap [expr {$y + 0.44}]
                drop [column_x $c $k] [expr {$top - 0.44}] $top_tap
            }
        } else {
            drop [column_x $c 0] $bottom_tap [expr {$y + 0.44}]
            rect metal1 [expr {$x + 0.5}] [expr {$top - 0.44}] [expr {$x + $pitch + 1.0}] [expr {$top - 0.21}]
            rect metal1 [expr {$x + $pitch + 0.5}] [expr {$y + 0.21}] [expr {$x + 2 * $pitch + 1.0}] [expr {$y + 0.44}]
            set drain [column_x $c 2]
            if {$what eq "pr"} {
                drop $drain [expr {$top - 0.21}] [expr {$middle - 0.115}]
            } else {
                set ty [track_y $r $what]
                drop $drain [expr {$top - 0.21}] [expr {$ty - 0.16}]
                via1 $drain $ty
                if {![info exists reach($r,$what)]} {
                    set reach($r,$what) [list $drain $drain]
                }
                lassign $reach($r,$what) low high
                set reach($r,$what) [list [expr {min($low, $drain)}] [expr {max($high, $drain)}]]
            }
        }
        if {$what eq "dummy" && $r > 0 && $r < $grid_rows - 1} {
            set bar [expr {$y + 1.2}]
            for {set k 0} {$k < 4} {incr k} {
                mcon [strip_x $c $k] $bar
            }
            rect metal1 [expr {[strip_x $c 0] - 0.145}] [expr {$bar - 0.115}] \
                [expr {[strip_x $c 3] + 0.145}] [expr {$bar + 0.115}]
            for {set k 0} {$k < 3} {incr k} {
                drop [column_x $c $k] [expr {$y + 0.44}] [expr {$bar + 0.115}]
            }
        }
    }

    # Gate bus across the middle, vdd in the dummy rows and pr to the left
    # rail in the others
    if {$r == 0 || $r == $grid_rows - 1} {
        for {set c 0} {$c < $grid_columns} {incr c} {
            for {set k 0} {$k < 4} {incr k} {
                mcon [strip_x $c $k] $middle
            }
        }
        rect metal1 $vdd_x [expr {$middle - 0.115}] [expr {[strip_x [expr {$grid_columns - 1}] 3] + 0.145}] \
            [expr {$middle + 0.115}]
    } else {
        for {set c 1} {$c < $grid_columns - 1} {incr c} {
            for {set k 0} {$k < 4} {incr k} {
                mcon [strip_x $c $k] $middle
            }
        }
        rect metal1 [expr {$pr_x - 0.13}] [expr {$middle - 0.115}] \
            [expr {[strip_x [expr {$grid_columns - 2}] 3] + 0.145}] [expr {$middle + 0.115}]
        via1 $pr_x $middle
    }
}
set pr_high [expr {[row_y $rows] + $device_height / 2.0}]

# Collectors of the bit drains on metal1 right of the array, and b1 on
# metal2 left of it
set collector_x0 [expr {$array_right + 0.8}]
proc collector_x {net} {
    global collector_x0
    return [expr {$collector_x0 + 0.6 * [string index $net 1]}]
}
foreach key [array names reach] {
    lassign [split $key ,] r net
    lassign $reach($key) low high
    set ty [track_y $r $net]
    if {$net eq "b1"} {
        wire metal2 0.3 $b1_x $ty $high $ty
        lappend b1_rows $ty
    } else {
        set cx [collector_x $net]
        wire metal2 0.3 $low $ty $cx $ty
        via1 $cx $ty
        lappend collector_tops($net) $ty
    }
}

# Bit slices right of the collectors, bit 6 lowest
# Each slice holds the series switch and the cascode on one line, the
# switch's source on the bit's collector and the cascode's drain on the in
# bus at the right edge. The cascode gates hang from the pcd line between
# the two devices.
set bits {6 5 4 3 2 1 0}
set switch_w {0.5 0.5 0.5 0.5 1 2 4}
set cascode_w {1 1 1 2 4 4 4}
set cascode_nf {1 1 1 1 1 2 4}
set slice_y {28.6 25.6 22.6 18.6 12.6 6.6 0.6}
set channel_x 133.3
set switch_x 136.8
set pcd_x [expr {$switch_x + 1.94}]
set cascode_x [expr {$switch_x + 2.54}]
set in_x [expr {$cascode_x + 4.56}]
set in_top 80.0
set pcd_y -0.3
foreach bit $bits {
    set y [lindex $slice_y $bit]
    set ws [lindex $switch_w $bit]
    set wc [lindex $cascode_w $bit]
    set nf [lindex $cascode_nf $bit]
    device ms$bit sky130_fd_pr__pfet_01v8 $switch_x $y w $ws l 0.5 nf 1 guard 0 botc 0
    device mc$bit sky130_fd_pr__pfet_01v8_lvt $cascode_x $y w $wc l 0.5 nf $nf guard 0 botc 0

    # drain of the bit's units into the switch source
    set dy [expr {$y + 0.31 + $ws / 2.0}]
    set cx [collector_x d$bit]
    via1 $cx $dy
    wire metal2 0.3 $cx $dy [expr {$switch_x + 0.325}] $dy
    via1 [expr {$switch_x + 0.325}] $dy
    set collector_low(d$bit) $dy

    # switch drain to the cascode source, and the cascode sources joined below
    set ey [expr {$y + 0.31 + min($ws, $wc) / 2.0}]
    stub [expr {$switch_x + 1.0}] [expr {$cascode_x + 0.44}] $ey
    if {$nf > 1} {
        for {set j 0} {$j <= $nf} {incr j 2} {
            set sx [expr {$cascode_x + 0.21 + 0.79 * $j}]
            rect metal1 $sx [expr {$y - 0.2}] [expr {$sx + 0.23}] [expr {$y + 0.31}]
        }
        rect metal1 [expr {$cascode_x + 0.21}] [expr {$y - 0.2}] \
            [expr {$cascode_x + 0.44 + 0.79 * $nf}] [expr {$y + 0.03}]
    }

    # cascode drains onto the in bus
    set iy [expr {$y + 0.31 + $wc / 2.0}]
    for {set j 1} {$j <= $nf} {incr j 2} {
        via1 [expr {$cascode_x + 0.325 + 0.79 * $j}] $iy
    }
    wire metal2 0.3 [expr {$cascode_x + 0.325 + 0.79}] $iy $in_x $iy
    lappend in_rows $iy

    # cascode gates onto pcd
    set gy [expr {$y + $wc + 0.63}]
    rect metal1 [expr {$pcd_x - 0.13}] [expr {$gy - 0.115}] \
        [expr {$cascode_x + 0.95 + 0.79 * ($nf - 1)}] [expr {$gy + 0.115}]
    via1 $pcd_x $gy
    lappend pcd_rows $gy
}
wire metal2 0.4 $in_x [tcl::mathfunc::min {*}$in_rows] $in_x $in_top
wire metal2 0.3 $pcd_x $pcd_y $pcd_x [tcl::mathfunc::max {*}$pcd_rows]

# Bit collectors from their switches up to their highest track
foreach net {d0 d1 d2 d3 d4 d5 d6} {
    set cx [collector_x $net]
    rect metal1 [expr {$cx - 0.13}] [expr {$collector_low($net) - 0.16}] \
        [expr {$cx + 0.13}] [expr {[tcl::mathfunc::max {*}$collector_tops($net)] + 0.16}]
}

# One well over the slices, the collectors and the NAND row's pMOS, with
# the tap strips below the first two rows carried on in local interconnect
# under the collectors, within reach of the slices
set nand_x 110.0
set nand_pitch 3.3
set nand_y -6.5
rect nwell 127.0 [expr {$nand_y + 1.3}] [expr {$in_x + 0.6}] 32.0
rect nwell [expr {$nand_x - 1.3}] [expr {$nand_y + 1.3}] 128.0 -1.0
foreach r {0 1} {
    set ty [expr {[row_y $r] - $row_gap / 2.0}]
    tap n [expr {$tap_right + 0.17}] $ty [expr {$switch_x - 0.6}] $ty 0
}

# NAND row under the right end of the array, bit 0 on the left
# Each gate stacks its two nMOS on one diffusion with the two pMOS above,
# their poly joined, so a and en both enter at the nMOS gate pads from
# below. The output leaves on metal2 for a track of the staircase above,
# bit 0's highest, and climbs the channel to its switch on metal1.
set vdd_rail_y [expr {$nand_y + 3.0}]
set en_y [expr {$nand_y - 1.2}]
set vss_y [expr {$nand_y - 2.0}]
set bottom_y [expr {$nand_y - 3.0}]
tap n [expr {$nand_x - 0.8}] $vdd_rail_y [expr {$nand_x + 6 * $nand_pitch + 2.0}] $vdd_rail_y
drop [expr {$nand_x - 0.8}] $vdd_rail_y [expr {-$row_gap / 2.0}]
foreach bit {0 1 2 3 4 5 6} {
    set x [expr {$nand_x + $bit * $nand_pitch}]
    set y $nand_y
    device na$bit sky130_fd_pr__nfet_01v8 $x $y w 0.5 l 0.5 nf 1 guard 0 topc 0
    device nb$bit sky130_fd_pr__nfet_01v8 [expr {$x + 0.79}] $y w 0.5 l 0.5 nf 1 guard 0 topc 0
    device pa$bit sky130_fd_pr__pfet_01v8 [expr {$x - 0.18}] [expr {$y + 1.6}] w 0.5 l 0.5 nf 1 guard 0 topc 0 botc 0
    device pb$bit sky130_fd_pr__pfet_01v8 [expr {$x + 0.61}] [expr {$y + 1.6}] w 0.5 l 0.5 nf 1 guard 0 topc 0 botc 0
    foreach gx [list [expr {$x + 0.29}] [expr {$x + 1.08}]] {
        rect poly $gx [expr {$y + 1.0}] [expr {$gx + 0.5}] [expr {$y + 1.85}]
    }

    # output from the nMOS drain and the shared pMOS drain
    rect metal1 [expr {$x + 0.03}] [expr {$y + 0.94}] [expr {$x + 0.26}] [expr {$y + 1.43}]
    rect metal1 [expr {$x + 0.03}] [expr {$y + 1.155}] [expr {$x + 1.05}] [expr {$y + 1.475}]
    rect metal1 [expr {$x + 0.82}] [expr {$y + 1.155}] [expr {$x + 1.05}] [expr {$y + 1.91}]
    set sy [expr {$y + 1.315}]
    via1 [expr {$x + 0.6}] $sy
    set track [expr {-1.2 - 0.55 * $bit}]
    set lane [expr {$channel_x + 0.5 * $bit}]
    wire metal2 0.3 [expr {$x + 0.6}] $sy [expr {$x + 0.6}] $track
    wire metal2 0.3 [expr {$x + 0.6}] $track $lane $track
    via1 $lane $track

    # channel lane up to the switch gate
    set sw [lindex $switch_w $bit]
    set gy [expr {[lindex $slice_y $bit] + $sw + 0.63}]
    rect metal1 [expr {$lane - 0.13}] [expr {$track - 0.16}] [expr {$lane + 0.13}] [expr {$gy + 0.115}]
    rect metal1 $lane [expr {$gy - 0.115}] [expr {$switch_x + 0.95}] [expr {$gy + 0.115}]

    # pMOS sources up to the rail
    foreach px [list [expr {$x + 0.03}] [expr {$x + 1.61}]] {
        rect metal1 $px [expr {$y + 2.41}] [expr {$px + 0.23}] $vdd_rail_y
    }

    # nMOS source to vss, with a substrate tap
    rect metal1 [expr {$x + 1.61}] [expr {$y + 0.58}] [expr {$x + 2.43}] [expr {$y + 0.81}]
    rect metal1 [expr {$x + 2.17}] $vss_y [expr {$x + 2.43}] [expr {$y + 0.81}]
    tap p [expr {$x + 2.3}] [expr {$y - 0.1}] [expr {$x + 2.3}] [expr {$y + 0.3}]
    via1 [expr {$x + 2.3}] $vss_y

    # inputs, en to its line and a to the bottom edge
    rect metal1 [expr {$x + 1.2}] $en_y [expr {$x + 1.46}] [expr {$y + 0.28}]
    via1 [expr {$x + 1.33}] $en_y
    rect metal1 [expr {$x + 0.41}] $bottom_y [expr {$x + 0.67}] [expr {$y + 0.28}]
    set a_pin($bit) [list [expr {$x + 0.54}] [expr {$bottom_y + 0.2}]]
}
set en_pin [list [expr {$nand_x - 1.5}] [expr {$bottom_y + 0.2}]]
via1 [lindex $en_pin 0] $en_y
rect metal1 [expr {[lindex $en_pin 0] - 0.13}] $bottom_y [expr {[lindex $en_pin 0] + 0.13}] $en_y

# pcd from the slices along the bottom tap strip to the reference
wire metal2 0.3 -6.0 $pcd_y $pcd_x $pcd_y

# Reference sizes
# M1 and M3 stand side by side with their gates on one bar along the bottom,
# Cy above M1, and the resistor along the left edge.
set m1_w 40
set m1_nf 2
set m1_l 8
set m3_w 24
set m3_l 8
set m2_w 4
set m2_l 1
set cy_w 16
set cy_l 16
set resistor_length 48
set m1_x -32.3
set cy_x -33.0
set m2_x -10.61
set m2_y 29.0
set resistor_x -35.2
set spine_x -36.4

# M1, M3 and the x bar under them, joined to the resistor's lower head
set m1 [device xm1 sky130_fd_pr__nfet_01v8 $m1_x 0 w $m1_w l $m1_l nf $m1_nf guard 0 topc 0]
set m3_x [expr {[lindex $m1 2] + 1.0}]
set m3 [device xm3 sky130_fd_pr__nfet_01v8 $m3_x 0 w $m3_w l $m3_l nf 1 guard 0 topc 0]
set resistor [device xr sky130_fd_pr__res_xhigh_po_0p35 $resistor_x 0 w 0.35 l $resistor_length nx 1 guard 0]
set finger [expr {$m1_l + 0.29}]
set m1_drain [expr {$m1_x + 0.145 + $finger}]
set m1_right [expr {$m1_x + 0.145 + $m1_nf * $finger}]
set m3_source [expr {$m3_x + 0.145}]
set m3_drain [expr {$m3_x + 0.145 + $finger}]
set m1_top [lindex $m1 3]
set m3_top [lindex $m3 3]
rect metal1 [expr {$resistor_x + 0.05}] 0.05 [expr {$m3_x + $finger - 0.02}] 0.28
set x_bar 0.165

# Substrate taps beside M1, between M1 and M3 and between M1 and Cy
# The strip under Cy stays in local interconnect, because the y strip
# climbs across it.
set tap_left [expr {$m1_x - 1.3}]
set tap_middle [expr {[lindex $m1 2] + 0.5}]
set tap_under [expr {[lindex $m1 3] + 0.71}]
set tap_over [expr {$tap_under + 0.71 + $cy_w + 1.2}]
tap p $tap_left 0.9 $tap_left $tap_over
tap p $tap_middle 0.9 $tap_middle [expr {[lindex $m3 3] - 0.5}]
tap p $tap_left $tap_under [expr {$tap_middle - 0.5}] $tap_under 0
tap p $tap_left $tap_over [expr {$cy_x + $cy_l + 0.1}] $tap_over

# Cy over M1, its bottom gate pad on the M1 drain strip (y)
set cy_y [expr {$m1_top + 1.43}]
device xcy sky130_fd_pr__nfet_01v8 $cy_x $cy_y w $cy_w l $cy_l nf 1 guard 0
rect metal1 [expr {$m1_drain - 0.115}] [expr {$m1_top - 0.2}] [expr {$m1_drain + 0.115}] [expr {$cy_y + 0.28}]

# Sources and the resistor's upper head onto the vss spine
set source_y 20.0
foreach sx [list $tap_left [expr {$m1_x + 0.145}] $m1_right $tap_middle $m3_source] {
    via1 $sx $source_y
}
wire metal2 0.3 $spine_x $source_y $m3_source $source_y
set cy_vss_y [expr {$cy_y + $cy_w / 2.0}]
foreach sx [list $tap_left [expr {$cy_x + 0.145}] [expr {$cy_x + 0.145 + $cy_l + 0.29}]] {
    via1 $sx $cy_vss_y
}
wire metal2 0.3 $spine_x $cy_vss_y [expr {$cy_x + 0.145 + $cy_l + 0.29}] $cy_vss_y
set head_y [expr {[lindex $resistor 3] - 1.0}]
rect metal1 [expr {$spine_x - 0.13}] [expr {$head_y - 0.15}] [expr {$resistor_x + 0.3}] [expr {$head_y + 0.15}]
via1 $spine_x $head_y
wire metal2 0.3 $spine_x $vss_y $spine_x $head_y

# M2 above M3, drain pr, gate y, source x
device xm2 sky130_fd_pr__nfet_01v8 $m2_x $m2_y w $m2_w l $m2_l nf 1 guard 0
set m2_source [expr {$m2_x + 0.145}]
set m2_drain [expr {$m2_x + 0.145 + $m2_l + 0.29}]
set m2_gate_y [expr {$m2_y + $m2_w + 0.715}]
set x_up -12.5
via1 $x_up $x_bar
set x_y [expr {$m2_y + 1.5}]
wire metal2 0.3 $x_up $x_bar $x_up $x_y
wire metal2 0.3 $x_up $x_y $m2_source $x_y
via1 $m2_source $x_y
via1 $m1_drain $m2_gate_y
via1 [expr {$m2_x + 0.29 + $m2_l / 2.0}] $m2_gate_y
wire metal2 0.3 $m1_drain $m2_gate_y [expr {$m2_x + 0.29 + $m2_l / 2.0}] $m2_gate_y

# pr from the M2 drain to the array's pr line and down to its pull-up
set pr_y [expr {$m2_y + 2.4}]
via1 $m2_drain $pr_y
wire metal2 0.3 $m2_drain $pr_y $pr_x $pr_y
wire metal2 0.3 $pr_x $pr_y $pr_x $pr_high

# b1 from the array's b1 line to the start-up and down to its switch
# Each crossing of pr dips to metal1 under it.
set b1_low 28.0
set b1_high [tcl::mathfunc::max {*}$b1_rows]
wire metal2 0.3 $b1_x $b1_low $b1_x $b1_high
set b1_down -11.885
wire metal2 0.3 $b1_down $b1_low $b1_x $b1_low
proc dip {x y1 y2} {
    via1 $x $y1
    via1 $x $y2
    drop $x $y1 $y2
}

# Start-up pair and cascode diode chain upright beside the array's second
# row, on its tap strips
# The diodes run from vdd at the bottom of the first to pcd at the bottom of
# the last, and share one poly sheet on pcd. The start-up pair stands apart
# on pb, vdd at the bottom of su1 and b1 at the bottom of su0.
set cells_y [row_y 2]
set cells_top [expr {$cells_y + $device_height}]
set diode_x -16.0
set startup_x [expr {$diode_x + 8 * $pitch + $parting}]
for {set k 0} {$k < 8} {incr k} {
    turned pd$k pfet_01v8_lvt [expr {$diode_x + $k * $pitch}] $cells_y w 0.5 l 20 nf 1 guard 0 viagate 0
}
for {set k 0} {$k < 2} {incr k} {
    turned su$k pfet_01v8_lvt [expr {$startup_x + $k * $pitch}] $cells_y w 0.5 l 20 nf 1 guard 0 viagate 0
}
rect nwell [expr {$cells_left - 0.4}] [expr {$cells_y - $row_gap - 0.1}] [expr {$vdd_x - 0.5}] \
    [expr {$cells_top + $row_gap + 0.1}]
proc left_column {x0 k} {
    global pitch
    return [expr {$x0 + 0.75 + $k * $pitch}]
}
proc left_strip {x0 k} {
    global pitch
    return [expr {$x0 + 0.18 + $k * $pitch}]
}
set bottom_tap [expr {$cells_y - $row_gap / 2.0}]
set top_tap [expr {$cells_top + $row_gap / 2.0}]
drop [left_column $diode_x 0] $bottom_tap [expr {$cells_y + 0.44}]
for {set k 0} {$k < 7} {incr k} {
    set x [expr {$diode_x + $k * $pitch}]
    if {$k % 2 == 0} {
        rect metal1 [expr {$x + 0.5}] [expr {$cells_top - 0.44}] [expr {$x + $pitch + 1.0}] [expr {$cells_top - 0.21}]
    } else {
        rect metal1 [expr {$x + 0.5}] [expr {$cells_y + 0.21}] [expr {$x + $pitch + 1.0}] [expr {$cells_y + 0.44}]
    }
}
set gate_y [expr {$cells_y + $device_height / 2.0}]
for {set k 0} {$k <= 8} {incr k} {
    mcon [left_strip $diode_x $k] $gate_y
}
set pcd_up $m3_drain
rect metal1 [expr {[left_strip $diode_x 0] - 0.145}] [expr {$gate_y - 0.115}] [expr {$pcd_up + 0.13}] [expr {$gate_y + 0.115}]
drop [left_column $diode_x 7] [expr {$cells_y + 0.21}] [expr {$gate_y - 0.115}]

# pcd from the M3 drain: down to the line from the slices, and up to the chain
via1 $m3_drain 1.0
wire metal2 0.3 $m3_drain $pcd_y $m3_drain 1.0
set pcd_turn [expr {$m3_top + 10.0}]
rect metal1 [expr {$m3_drain - 0.115}] [expr {$m3_top - 0.2}] [expr {$m3_drain + 0.115}] $pcd_turn
via1 $m3_drain $pcd_turn
set pcd_rise [expr {$m3_drain - 0.7}]
wire metal2 0.3 $m3_drain $pcd_turn $pcd_rise $pcd_turn
wire metal2 0.3 $pcd_rise $pcd_turn $pcd_rise $gate_y
via1 $pcd_rise $gate_y

# Start-up pair: su1 from vdd, tops joined, su0 into b1
set pb_y [expr {$cells_y + 5.5}]
drop [left_column $startup_x 1] $bottom_tap [expr {$cells_y + 0.44}]
rect metal1 [expr {$startup_x + 0.5}] [expr {$cells_top - 0.44}] [expr {$startup_x + $pitch + 1.0}] [expr {$cells_top - 0.21}]
for {set k 0} {$k <= 2} {incr k} {
    mcon [left_strip $startup_x $k] $pb_y
}
rect metal1 [expr {[left_strip $startup_x 0] - 0.145}] [expr {$pb_y - 0.115}] \
    [expr {[left_strip $startup_x 2] + 0.145}] [expr {$pb_y + 0.115}]
set pb_pin [list [left_strip $startup_x 1] $pb_y]
via1 {*}$pb_pin
rect metal2 [expr {[lindex $pb_pin 0] - 0.3}] [expr {$pb_y - 0.3}] [expr {[lindex $pb_pin 0] + 0.3}] [expr {$pb_y + 0.3}]
set su_b1 [left_column $startup_x 0]
set b1_start [expr {$cells_y + 0.32}]
via1 $su_b1 $b1_start
wire metal2 0.3 $su_b1 $b1_start -2.5 $b1_start
via1 -2.5 $b1_start
via1 -1.3 $b1_start
stub -2.63 -1.17 $b1_start
wire metal2 0.3 -1.3 $b1_start $b1_x $b1_start

# Enable inverter, off switches and the start-up switch under the reference
# The switches stand where their nets come down, the pMOS in a well row
# with a tap strip above it and the nMOS below, every gate entering from
# the en and enb lines underneath.
set pmos_y -4.0
set nmos_y -6.2
set enb_y -7.1
set tap_y -1.9
rect nwell -21.5 -4.5 [expr {$vdd_x + 1.0}] -0.9
tap n -21.0 $tap_y $vdd_x $tap_y 0
foreach {name x gate drain source} {
    xmie -21.0 en enb vdd
    xmbs -13.0 enb y b1
    xmoff1 -9.5 en pr vdd
    xmoff2 -7.0 en pcd vdd
} {
    device $name sky130_fd_pr__pfet_01v8 $x $pmos_y w 0.5 l 0.5 nf 1 guard 0 topc 0
    set pin_x($name,d) [expr {$x + 0.325}]
    set pin_x($name,s) [expr {$x + 1.115}]
    set pin_x($name,g) [expr {$x + 0.72}]
    if {$name eq "xmie"} {
        set supply [expr {$x + 0.325}]
    } else {
        set supply [expr {$x + 1.115}]
    }
    if {"vdd" in [list $drain $source]} {
        drop $supply [expr {$pmos_y + 0.8}] $tap_y
        mcon $supply $tap_y
    }
    set line [expr {$gate eq "en" ? $en_y : $enb_y}]
    drop [expr {$x + 0.72}] $line [expr {$pmos_y + 0.2}]
    via1 [expr {$x + 0.72}] $line
}
foreach {name x drain} {
    xmoff3 -30.0 x
    xmoff4 -26.0 y
    xmne -18.0 enb
} {
    device $name sky130_fd_pr__nfet_01v8 $x $nmos_y w 0.5 l 0.5 nf 1 guard 0 topc 0
    set pin_x($name,d) [expr {$x + 0.145}]
    set gate [expr {$name eq "xmne" ? "en" : "enb"}]
    set line [expr {$gate eq "en" ? $en_y : $enb_y}]
    drop [expr {$x + 0.54}] $line [expr {$nmos_y + 0.2}]
    via1 [expr {$x + 0.54}] $line
    rect metal1 [expr {$x + 0.82}] [expr {$nmos_y + 0.58}] [expr {$x + 1.63}] [expr {$nmos_y + 0.81}]
    rect metal1 [expr {$x + 1.37}] $vss_y [expr {$x + 1.63}] [expr {$nmos_y + 0.81}]
    tap p [expr {$x + 1.5}] [expr {$nmos_y - 0.1}] [expr {$x + 1.5}] [expr {$nmos_y + 0.3}]
    via1 [expr {$x + 1.5}] $vss_y
}

# Inverter output, from both drains to the enb line
stub [expr {-21.0 + 1.0}] -19.2 [expr {$pmos_y + 0.75}]
drop -19.2 [expr {$pmos_y + 0.75}] -4.8
stub -19.2 [expr {-18.0 + 0.26}] -4.8
rect metal1 -17.97 -5.3 -17.74 -4.65
via1 -19.2 -4.8
wire metal2 0.3 -19.2 -4.8 -19.2 $enb_y
wire metal2 0.3 [expr {-30.0 + 0.54}] $enb_y [expr {-13.0 + 0.72}] $enb_y

# x, y, b1, pr and pcd down to their switches
set x_down [expr {-30.0 + 0.145}]
via1 $x_down $x_bar
wire metal2 0.3 $x_down $x_bar $x_down [expr {$nmos_y + 0.69}]
via1 $x_down [expr {$nmos_y + 0.69}]
set y_turn -1.2
via1 $m1_drain 1.0
wire metal2 0.3 $m1_drain 1.0 $m1_drain $y_turn
wire metal2 0.3 [expr {-26.0 + 0.145}] $y_turn $pin_x(xmbs,d) $y_turn
foreach {x y} [list [expr {-26.0 + 0.145}] [expr {$nmos_y + 0.69}] $pin_x(xmbs,d) [expr {$pmos_y + 0.75}]] {
    wire metal2 0.3 $x $y_turn $x $y
    via1 $x $y
}
wire metal2 0.3 $b1_down $b1_low $b1_down [expr {$pmos_y + 0.75}]
via1 $b1_down [expr {$pmos_y + 0.75}]
set pr_down $pin_x(xmoff1,d)
wire metal2 0.3 $pr_down $pr_y $pr_down [expr {$b1_low + 0.6}]
dip $pr_down [expr {$b1_low + 0.6}] [expr {$b1_low - 0.6}]
wire metal2 0.3 $pr_down [expr {$b1_low - 0.6}] $pr_down [expr {$pmos_y + 0.75}]
via1 $pr_down [expr {$pmos_y + 0.75}]
set pcd_down $pin_x(xmoff2,d)
wire metal2 0.3 $pcd_down $pcd_y $m3_drain $pcd_y
wire metal2 0.3 $pcd_down $pcd_y $pcd_down [expr {$pmos_y + 0.75}]
via1 $pcd_down [expr {$pmos_y + 0.75}]

# en and vss lines along the bottom
wire metal2 0.3 [expr {-21.0 + 0.72}] $en_y [expr {$nand_x + 6 * $nand_pitch + 1.33}] $en_y
wire metal2 0.3 $spine_x $vss_y [expr {$nand_x + 6 * $nand_pitch + 2.3}] $vss_y

# Ports and the inner nets that the benches may probe
pin vdd metal1 $vdd_x [expr {$array_top + $row_gap / 2.0}]
pin vss metal2 $spine_x [expr {$vss_y + 2.0}]
pin in metal2 $in_x [expr {$in_top - 1.0}]
pin pb metal2 {*}$pb_pin
pin en metal1 {*}$en_pin
foreach bit {0 1 2 3 4 5 6} {
    pin a$bit metal1 {*}$a_pin($bit)
}
foreach {net x y} [list pr $pr_x $pr_high pcd $pcd_x $pcd_y x $x_up 10.0 y $m1_drain -0.5 b1 $b1_x $b1_high] {
    box [um $x] [um $y] [um $x] [um $y]
    label $net c metal2
}

finish alc build/layout/alc.gds
quit -noprompt
