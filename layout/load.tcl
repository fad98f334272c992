# Load resistor

source [file join [file dirname [info script]] draw.tcl]
load load_parts -force

# Draw a metal2 port pad with one via down to metal1
proc port_pad {name x y} {
    rect metal2 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
    via1 $x $y
    pin $name metal2 $x $y
}

# Place the eight segments, a dummy at each end of the row
# The generator draws each segment 2.85 um wide at a pitch of 3.33 um, with
# a metal1 pad over each contact head, 0.06 to 2.105 um in from the ends.
set length 115.27
set pitch 3.33
set width 2.85
device rl sky130_fd_pr__res_xhigh_po_2p85 0 0 w $width l $length nx 8 guard 0
set row_top [expr {$length + 4.16}]
set head_low 0.06
proc middle {k} {
    global pitch width
    return [expr {$k * $pitch + $width / 2.0}]
}
proc head_left {k} {
    global pitch
    return [expr {$k * $pitch + 0.02}]
}
proc head_right {k} {
    global pitch width
    return [expr {$k * $pitch + $width - 0.02}]
}

# Join the segments in series, top on the bottom head of segment 1
# Links alternate between the two ends, so bot lands on the bottom head of
# segment 6, next to the switch.
set bottom_link [list 0.4 1.7]
set top_link [list [expr {$row_top - 1.7}] [expr {$row_top - 0.4}]]
foreach {first end} {1 top 2 bottom 3 top 4 bottom 5 top} {
    lassign [set ${end}_link] y1 y2
    rect metal1 [middle $first] $y1 [middle [expr {$first + 1}]] $y2
}

# Short each dummy with a strap over its body
foreach k {0 7} {
    rect metal1 [expr {[middle $k] - 0.5}] $head_low [expr {[middle $k] + 0.5}] [expr {$row_top - $head_low}]
}

# Place the switch under segment 6, turned so its gate runs along the row
# After the turn the gate contact is on the left, the strip that faces the
# row is the drain and the lower strip is the source.
device msw sky130_fd_pr__nfet_01v8 0 0 w 2 l 0.5 nf 1 guard 0 topc 0 botc 1
select cell msw
clockwise 90
select cell msw
set placed [box values]
set switch_top -0.8
set dx [expr {[middle 6] - ([lindex $placed 0] + [lindex $placed 2]) / 2.0}]
set dy [expr {$switch_top - [lindex $placed 3]}]
move e [um $dx]um
move n [um $dy]um
select cell msw
set placed [box values]
select clear
lassign $placed switch_left switch_bottom switch_right switch_top

# Draw the vss rail over a tap strip along the bottom edge
set vss_y -2.6
tap p 0.3 $vss_y [expr {7 * $pitch + $width - 0.3}] $vss_y
rect metal1 0 [expr {$vss_y - 0.3}] [expr {7 * $pitch + $width}] [expr {$vss_y + 0.3}]

# Connect the switch source to the rail and its drain to segment 6
set strip_left [expr {[middle 6] - 0.5}]
set strip_right [expr {[middle 6] + 0.5}]
rect metal1 $strip_left $vss_y $strip_right [expr {$switch_bottom + 0.2}]
rect metal1 $strip_left [expr {$switch_top - 0.2}] $strip_right 0.5

# Tie the dummies to the rail
foreach k {0 7} {
    rect metal1 [head_left $k] $vss_y [head_right $k] 0.5
}

# Take the gate contact left to the en pad
set gate_y [expr {($switch_bottom + $switch_top) / 2.0}]
set en_x [expr {$switch_left - 1.1}]
rect metal1 $en_x [expr {$gate_y - 0.15}] [expr {$switch_left + 0.28}] [expr {$gate_y + 0.15}]

# Label the ports and bot
port_pad top [middle 1] 1.08
port_pad en $en_x $gate_y
port_pad vss [middle 3] $vss_y
set bot_y 1.08
rect metal1 [expr {[middle 6] - 0.1}] [expr {$bot_y - 0.1}] [expr {[middle 6] + 0.1}] [expr {$bot_y + 0.1}]
box [um [middle 6]] [um $bot_y] [um [middle 6]] [um $bot_y]
label bot c metal1

finish load build/layout/load.gds
quit -noprompt
