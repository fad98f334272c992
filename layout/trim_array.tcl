# Error-current trim array

source [file join [file dirname [info script]] draw.tcl]
load trim_array_parts -force

set pitch 1.06
set base 1.2
set m3_length 2.975
set m4_length 10
set m3_height [expr {$m3_length + 0.94}]
set m4_height [expr {$m4_length + 0.94}]

# Stack of lvt segments from left to right, turned so the gates share one poly sheet
# Each segment is 1.42 um wide, so at a pitch of 1.06 um the gate contact
# strips of neighbours coincide. Drain pads are joined to the next source,
# at the top after an odd segment and at the bottom after an even one.
proc stack {prefix count length x y} {
    global pitch
    set height [expr {$length + 0.94}]
    for {set i 0} {$i < $count} {incr i} {
        set left [expr {$x + $i * $pitch}]
        device $prefix$i sky130_fd_pr__pfet_01v8_lvt $left $y \
            w 0.42 l $length nf 1 guard 0 viagate 0
        select cell $prefix$i
        clockwise 90
        select clear
    }
    for {set k 1} {$k < $count} {incr k} {
        set x1 [expr {$x + ($k - 1) * $pitch + 0.5}]
        set x2 [expr {$x + $k * $pitch + 0.92}]
        if {$k % 2} {
            rect metal1 $x1 [expr {$y + $height - 0.44}] $x2 [expr {$y + $height - 0.21}]
        } else {
            rect metal1 $x1 [expr {$y + 0.21}] $x2 [expr {$y + 0.44}]
        }
    }

    # Gate bus across the middle of the row
    set middle [expr {$y + $height / 2.0}]
    for {set j 0} {$j <= $count} {incr j} {
        mcon [expr {$x + 0.18 + $j * $pitch}] $middle
    }
    wire metal1 0.23 [expr {$x + 0.18}] $middle [expr {$x + 0.18 + $count * $pitch}] $middle
    return $middle
}

# Node after segment k of a stack
proc node {x k} {
    global pitch
    return [expr {$x + $k * $pitch + 0.18}]
}

# M3, 28 segments in code order from vr, and M4, 21 segments
set m3_x 0
set m4_x 34.0
set m3_gate [stack m3_ 28 $m3_length $m3_x $base]
set m4_gate [stack m4_ 21 $m4_length $m4_x $base]
set m4_top [expr {$base + $m4_height}]
set m4_right [expr {$m4_x + 20 * $pitch + 1.42}]

# One n-well on vr around M3, the switches and M4
set switch_y [expr {$base + $m3_height + 0.7}]
set well_left -1.2
set well_low_top [expr {$switch_y + 2.71}]
set well_right [expr {$m4_right + 1.2}]
set well_top [expr {$m4_top + 0.86}]
rect nwell $well_left 0 $well_right $well_low_top
rect nwell [expr {$m4_x - 1.2}] 0 $well_right $well_top
set tap_left [expr {$well_left + 0.5}]
set tap_right [expr {$well_right - 0.5}]
set tap_top [expr {$well_top - 0.5}]
set tap_low_top [expr {$well_low_top - 0.5}]
set tap_m4 [expr {$m4_x - 0.7}]
tap n $tap_left 0.5 $tap_right 0.5
tap n $tap_left 0.5 $tap_left $tap_low_top
tap n $tap_left $tap_low_top $tap_m4 $tap_low_top
tap n $tap_m4 $tap_low_top $tap_m4 $tap_top
tap n $tap_m4 $tap_top $tap_right $tap_top
tap n $tap_right 0.5 $tap_right $tap_top

# Stack ends, vr to the taps and in between the two rows
rect metal1 [expr {$m3_x + 0.5}] 0.5 [expr {$m3_x + 0.92}] [expr {$base + 0.44}]
set m4_last [expr {$m4_x + 20 * $pitch}]
rect metal1 [expr {$m4_last + 0.5}] [expr {$m4_top - 0.44}] [expr {$m4_last + 0.92}] $tap_top
set in_x 31.0
rect metal1 [expr {$m3_x + 27 * $pitch + 0.5}] [expr {$base + 0.21}] [expr {$m4_x + 0.92}] [expr {$base + 0.44}]

# Shorting switches above their bit groups
# Each switch sits between the two stack nodes that it shorts.
set strip_y [expr {$switch_y + 0.81}]
set gate_y [expr {$switch_y + 1.63}]
set a3 [node $m3_x 13]
set a2 [node $m3_x 21]
set a1 [node $m3_x 25]
set a0 [node $m3_x 27]
set switches [list 3 $a3 $a2 2 $a2 $a1 1 $a1 $a0 0 $a0 $in_x]
foreach {bit from to} $switches {
    set centre($bit) [expr {($from + $to) / 2.0}]
    device s$bit sky130_fd_pr__pfet_01v8_lvt [expr {$centre($bit) - 0.645}] $switch_y \
        w 1 l 0.35 nf 1 guard 0 botc 0
    wire metal1 0.23 $from $strip_y [expr {$centre($bit) - 0.32}] $strip_y
    wire metal1 0.23 [expr {$centre($bit) + 0.32}] $strip_y $to $strip_y
}
set m3_top [expr {$base + $m3_height - 0.44}]
foreach x [list $a3 $a2 $a1 $a0] {
    wire metal1 0.23 $x $m3_top $x $strip_y
}
wire metal1 0.23 $in_x [expr {$base + 0.325}] $in_x $strip_y

# Switch drivers in their own well on vdd
# Each inverter stands above its switch: nfet, shared gate pads, pfet.
set vss_y [expr {$well_low_top + 0.8}]
set nfet_y [expr {$vss_y + 0.5}]
set pfet_y [expr {$vss_y + 1.8}]
set vdd_y [expr {$vss_y + 3.3}]
set link_y [expr {$vss_y + 1.65}]
set driver_left [expr {$centre(3) - 1.4}]
set driver_right [expr {$centre(0) + 1.4}]
rect nwell $driver_left $pfet_y $driver_right [expr {$vdd_y + 0.3}]
tap p [expr {$driver_left + 0.4}] $vss_y [expr {$driver_right - 0.4}] $vss_y
tap n [expr {$driver_left + 0.4}] $vdd_y [expr {$driver_right - 0.4}] $vdd_y
foreach bit {3 2 1 0} {
    set x $centre($bit)
    device dn$bit sky130_fd_pr__nfet_01v8 [expr {$x - 0.54}] $nfet_y w 0.42 l 0.5 nf 1 guard 0 botc 0
    device dp$bit sky130_fd_pr__pfet_01v8 [expr {$x - 0.72}] $pfet_y w 0.42 l 0.5 nf 1 guard 0 topc 0

    # sources to the rails
    rect metal1 [expr {$x - 0.51}] $vss_y [expr {$x - 0.28}] [expr {$nfet_y + 0.55}]
    rect metal1 [expr {$x - 0.51}] [expr {$pfet_y + 0.5}] [expr {$x - 0.28}] $vdd_y

    # drains joined around the gate pads
    rect metal1 [expr {$x + 0.28}] [expr {$nfet_y + 0.13}] [expr {$x + 1.0}] [expr {$nfet_y + 0.36}]
    rect metal1 [expr {$x + 0.77}] [expr {$nfet_y + 0.13}] [expr {$x + 1.0}] [expr {$pfet_y + 0.92}]
    rect metal1 [expr {$x + 0.28}] [expr {$pfet_y + 0.69}] [expr {$x + 1.0}] [expr {$pfet_y + 0.92}]

    # input from the top edge to the gate pads
    rect metal1 [expr {$x - 0.13}] [expr {$nfet_y + 0.71}] [expr {$x + 0.13}] [expr {$pfet_y + 0.295}]
    via1 $x $link_y
    wire metal2 0.3 $x $link_y $x $well_top

    # output down to the switch gate
    set drain [expr {$nfet_y + 0.34}]
    via1 [expr {$x + 0.395}] $drain
    wire metal2 0.3 [expr {$x + 0.395}] $drain [expr {$x + 0.395}] $gate_y
    wire metal2 0.3 $x $gate_y [expr {$x + 0.395}] $gate_y
    via1 $x $gate_y
}

# Sense divider, nine matched segments between two dummies in one guard ring
set divider_x 23.0
set divider_y -6.5
set ring [expr {5 * 0.83 + 0.74}]
device rd sky130_fd_pr__res_xhigh_po_0p35 0 0 w 0.35 l 45 nx 11 viagl 100 viagr 100
select cell rd
clockwise 90
select cell rd
set placed [box values]
set dx [expr {$divider_x - ([lindex $placed 0] + [lindex $placed 2]) / 2.0}]
set dy [expr {$divider_y - ([lindex $placed 1] + [lindex $placed 3]) / 2.0}]
move e [um $dx]um
move n [um $dy]um
select clear
proc row {r} {
    global divider_y
    return [expr {$divider_y + ($r - 5) * 0.83}]
}

# Join the segments end to end, out on row 1 and vss on row 9
# out enters on the left, so the sense tap two segments above vss falls on
# the right, next to the gate buses.
foreach {side first} {1 1 1 3 1 5 1 7 -1 2 -1 4 -1 6 -1 8} {
    set x1 [expr {$divider_x + $side * 22.6}]
    set x2 [expr {$divider_x + $side * 24.4}]
    rect metal1 [expr {min($x1, $x2)}] [expr {[row $first] - 0.125}] \
        [expr {max($x1, $x2)}] [expr {[row [expr {$first + 1}]] + 0.125}]
}
rect metal1 [expr {$divider_x - 24.4}] [expr {[row 1] - 0.125}] [expr {$divider_x - 22.6}] [expr {[row 1] + 0.125}]
rect metal1 [expr {$divider_x + 22.6}] [expr {[row 9] - 0.125}] [expr {$divider_x + 24.4}] [expr {$divider_y + $ring}]

# Tie both ends of the dummies to the ring
foreach side {-1 1} {
    set x1 [expr {$divider_x + $side * 22.6}]
    set x2 [expr {$divider_x + $side * 24.4}]
    rect metal1 [expr {min($x1, $x2)}] [expr {$divider_y - $ring}] [expr {max($x1, $x2)}] [expr {[row 0] + 0.125}]
    rect metal1 [expr {min($x1, $x2)}] [expr {[row 10] - 0.125}] [expr {max($x1, $x2)}] [expr {$divider_y + $ring}]
}

# Sense from the divider tap to both gate buses
set sense_x 32.0
set sense_y -0.9
set tap_x [expr {$divider_x + 23.5}]
set tap_y [expr {([row 7] + [row 8]) / 2.0}]
via1 $tap_x $tap_y
wire metal2 0.3 $tap_x $tap_y $tap_x $sense_y
wire metal2 0.3 $tap_x $sense_y $sense_x $sense_y
wire metal2 0.3 $sense_x $sense_y $sense_x $m4_gate
set m3_end [expr {$m3_x + 0.18 + 28 * $pitch}]
via1 $m3_end $m3_gate
wire metal2 0.3 $m3_end $m3_gate $sense_x $m3_gate
via1 [expr {$m4_x + 0.18}] $m4_gate
wire metal2 0.3 $sense_x $m4_gate [expr {$m4_x + 0.18}] $m4_gate

# Substrate ground from the driver taps down to the divider ring
set vss_x -1.9
wire metal1 0.23 $vss_x $vss_y [expr {$driver_left + 1.0}] $vss_y
via1 $vss_x $vss_y
set ring_y [expr {$divider_y + $ring}]
via1 $vss_x $ring_y
wire metal2 0.3 $vss_x $ring_y $vss_x $vss_y

# Ports and the sense net
pin vdd metal1 [expr {$centre(3) - 0.395}] [expr {$vdd_y - 0.3}]
pin vss metal1 [expr {$vss_x + 1.0}] $vss_y
pin vr metal1 [expr {$m3_x + 0.71}] 1.0
pin in metal1 [expr {$in_x + 1.0}] [expr {$base + 0.325}]
pin out metal1 [expr {$divider_x - 23.5}] [row 1]
foreach bit {3 2 1 0} {
    pin t$bit metal2 $centre($bit) [expr {$well_top - 0.2}]
}
box [um $sense_x] 2.0 [um $sense_x] 2.0
label sense c metal2

finish trim_array build/layout/trim_array.gds
quit -noprompt
