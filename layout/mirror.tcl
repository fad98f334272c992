# PMOS mirror M1:M2

source [file join [file dirname [info script]] draw.tcl]
load mirror_parts -force

# Place the halves in a row as D A B B A D
# The generator draws each half 20.94 by 10.81 um, with its diffusion strips
# 0.325 um in from the sides and its gate pad along the top. The drain of
# every half faces the outer end of the row, so each drain strip has a
# source strip on vdd as its neighbour and in and out_i couple equally to vdd.
set halves {
    md1 vdd
    m1a in
    m2a out_i
    m2b out_i
    m1b in
    md2 vdd
}
set pitch 21.24
set width 20.94
set height 10.81
set count [expr {[llength $halves] / 2}]
set index 0
foreach {name drain} $halves {
    set x [expr {$index * $pitch}]
    device $name sky130_fd_pr__pfet_01v8_lvt $x 0 w 10 l 20 nf 1 guard 0 topc 1 botc 0
    set left($name) [expr {$x + 0.325}]
    set right($name) [expr {$x + $width - 0.325}]
    set gate_left($name) [expr {$x + 0.49}]
    set gate_right($name) [expr {$x + $width - 0.49}]
    if {$index < $count / 2} {
        set drain_x($name) $left($name)
        set source_x($name) $right($name)
    } else {
        set drain_x($name) $right($name)
        set source_x($name) $left($name)
    }
    incr index
}
set row_right [expr {($count - 1) * $pitch + $width}]

# Draw one n-well on vdd with its tap ring
set margin 0.8
set ring_left [expr {-$margin}]
set ring_right [expr {$row_right + $margin}]
set ring_bottom [expr {-$margin}]
set ring_top [expr {$height + $margin}]
rect nwell [expr {$ring_left - 0.4}] [expr {$ring_bottom - 0.4}] \
    [expr {$ring_right + 0.4}] [expr {$ring_top + 0.4}]
tap_ring n $ring_left $ring_bottom $ring_right $ring_top

# Take the sources down to the ring
set strip_bottom 0.31
foreach {name drain} $halves {
    wire metal1 0.23 $source_x($name) $ring_bottom $source_x($name) $strip_bottom
}

# Tie the dummies wholly to vdd
set gate_y 10.63
foreach name {md1 md2} {
    wire metal1 0.23 $drain_x($name) $ring_bottom $drain_x($name) $strip_bottom
    set middle [expr {($gate_left($name) + $gate_right($name)) / 2.0}]
    wire metal1 0.23 $middle $gate_y $middle $ring_top
}

# Join the gates of the four halves
wire metal1 0.23 $gate_left(m1a) $gate_y $gate_right(m1b) $gate_y

# Take the drains to their buses, in above the middle and out_i below
# Every drain has the same via and the same length of metal2, and both
# buses span the same outer drains, so M1 and M2 see equal wiring.
set middle_y 5.31
set reach 2.5
set bus_y(in) [expr {$middle_y + $reach}]
set bus_y(out_i) [expr {$middle_y - $reach}]
foreach {name drain} $halves {
    if {$drain eq "vdd"} {
        continue
    }
    via1 $drain_x($name) $middle_y
    wire metal2 0.3 $drain_x($name) $middle_y $drain_x($name) $bus_y($drain)
}
foreach bus {in out_i} {
    wire metal2 0.3 $drain_x(m1a) $bus_y($bus) $drain_x(m1b) $bus_y($bus)
}

# Label the ports
set centre [expr {$row_right / 2.0}]
pin vdd metal1 $centre $ring_bottom
pin g metal1 $centre $gate_y
pin in metal2 $centre $bus_y(in)
pin out_i metal2 $centre $bus_y(out_i)

finish mirror build/layout/mirror.gds
quit -noprompt
