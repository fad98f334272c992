# Trim pad gate

source [file join [file dirname [info script]] draw.tcl]
load trim_pad_parts -force

# Place the four devices in a row on one baseline
# Every ring's bottom metal lies on y = 0, the drain and source strips start
# 0.475 um above it and the gate pad sits 0.635 um above the diffusion.
set devices {
    min nfet_01v8 0.42
    mtn nfet_01v8 4
    mtp pfet_01v8 8
    mip pfet_01v8 0.84
}
set x 0
foreach {name type width} $devices {
    set placed [device $name sky130_fd_pr__$type $x 0 w $width l 0.15 nf 1 \
        guard 1 botc 0 viagb 100]
    set centre($name) [expr {([lindex $placed 0] + [lindex $placed 2]) / 2.0}]
    set top($name) [expr {0.475 + $width}]
    set x [expr {[lindex $placed 2] + 1.0}]
}
set ceiling [expr {$top(mtp) + 1.2}]
set load_en_y [expr {$ceiling + 0.5}]
set test_y [expr {$ceiling + 1.3}]

# Join the two n-wells, tie sources to the guard rings and join the rings
rect nwell [expr {$centre(mtp) + 1.0}] -0.265 [expr {$centre(mip) - 1.0}] [expr {$top(mip) + 1.1}]
foreach name {min mip} {
    set left [expr {$centre($name) - 0.22}]
    wire metal1 0.23 $left 0 $left 0.6
}
wire metal1 0.23 [expr {$centre(min) - 0.765}] 0 [expr {$centre(mtn) + 0.765}] 0
wire metal1 0.23 [expr {$centre(mtp) - 0.765}] 0 [expr {$centre(mip) + 0.765}] 0

# Gate pads up to the control tracks
foreach {name track} [list min $test_y mtn $test_y mip $test_y mtp $load_en_y] {
    set pad [expr {$top($name) + 0.305}]
    wire metal1 0.29 $centre($name) $pad $centre($name) $track
    via1 $centre($name) $track
}
wire metal2 0.3 $centre(min) $test_y $centre(mip) $test_y

# Inverter output up to load_en
foreach name {min mip} {
    set drain [expr {$centre($name) + 0.22}]
    set middle [expr {0.475 + ($top($name) - 0.475) / 2.0}]
    via1 $drain $middle
    wire metal2 0.3 $drain $middle $drain $load_en_y
}
wire metal2 0.3 [expr {$centre(min) + 0.22}] $load_en_y [expr {$centre(mip) + 0.22}] $load_en_y

# Join the gate halves, pad on the left strips and out_i on the right
foreach y {2.8 3.8} {
    via1 [expr {$centre(mtn) - 0.22}] $y
    via1 [expr {$centre(mtp) - 0.22}] $y
}
foreach y {1.1 2.1} {
    via1 [expr {$centre(mtn) + 0.22}] $y
    via1 [expr {$centre(mtp) + 0.22}] $y
}
wire metal2 1.3 [expr {$centre(mtn) - 0.22}] 3.3 [expr {$centre(mtp) - 0.22}] 3.3
wire metal2 1.3 [expr {$centre(mtn) + 0.22}] 1.6 [expr {$centre(mtp) + 0.22}] 1.6

# Ports
pin vss metal1 $centre(min) 0
pin vdd metal1 $centre(mip) 0
pin test metal2 [expr {$centre(mip) - 0.6}] $test_y
pin load_en metal2 [expr {$centre(mtp) - 0.6}] $load_en_y
pin pad metal2 [expr {($centre(mtn) + $centre(mtp)) / 2.0}] 3.3
pin out_i metal2 [expr {($centre(mtn) + $centre(mtp)) / 2.0}] 1.6

finish trim_pad build/layout/trim_pad.gds
quit -noprompt
