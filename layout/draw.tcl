# Layout drawing helpers

units microns
drc off
snap internal

proc um {value} {
    return [format %.3f $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Place a kit device with the corner of its boundary at x y and return its bounding box
proc device {name type x y args} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::$type $name {*}$args
    select cell $name
    set placed [box values]
    select clear
    return $placed
}

# Contacts centred on a point, with the metal around them
proc mcon {x y} {
    rect locali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Vias from metal2 to metal3 and from metal3 to metal4 on a point, each
# metal given by its half width and half height
proc via2 {x y {metal2 {0.14 0.185}} {metal3 {0.165 0.165}}} {
    lassign $metal2 mx my
    rect metal2 [expr {$x - $mx}] [expr {$y - $my}] [expr {$x + $mx}] [expr {$y + $my}]
    lassign $metal3 mx my
    rect metal3 [expr {$x - $mx}] [expr {$y - $my}] [expr {$x + $mx}] [expr {$y + $my}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y {metal3 {0.19 0.16}} {metal4 {0.165 0.165}}} {
    lassign $metal3 mx my
    rect metal3 [expr {$x - $mx}] [expr {$y - $my}] [expr {$x + $mx}] [expr {$y + $my}]
    lassign $metal4 mx my
    rect metal4 [expr {$x - $mx}] [expr {$y - $my}] [expr {$x + $mx}] [expr {$y + $my}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Wires of a given width between two points on one axis
proc wire {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

# Label a port on the metal under a point
proc pin {name layer x y} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make
}

# Flatten into the named cell, write the GDS and report Magic's full DRC
# The GDS is written first, because the DRC run leaves the GDS output style
# without the poly resistor implants.
proc finish {cell path} {
    select top cell
    flatten $cell
    load $cell
    select top cell
    file mkdir [file dirname $path]
    gds write $path
    puts "GDS $path"
    check $cell
}

# Report Magic's full DRC of the loaded cell
proc check {cell} {
    drc style drc(full)
    drc on
    drc check
    drc catchup
    set errors [drc list count total]
    puts "DRC $cell: $errors errors"
    if {$errors > 0} {
        drc why
        puts [drc listall why]
    }
}

# Tap strips, horizontal or vertical, with contacts and metal along them
# The ends reach half a contact past the given points, so strips that meet
# at a corner overlap in one square contact. With metal 0 the strip stops at
# locali, for ring sides that metal1 wires cross.
proc tap {kind x1 y1 x2 y2 {metal 1}} {
    if {$kind eq "n"} {
        set contact nsc
        set diffusion nsd
    } else {
        set contact psc
        set diffusion psd
    }
    set x1 [expr {$x1 - 0.085}]
    set y1 [expr {$y1 - 0.085}]
    set x2 [expr {$x2 + 0.085}]
    set y2 [expr {$y2 + 0.085}]
    if {$y2 - $y1 < $x2 - $x1} {
        set along {1 0}
    } else {
        set along {0 1}
    }
    lassign $along ax ay
    rect $contact $x1 $y1 $x2 $y2
    rect locali [expr {$x1 - 0.08 * $ax}] [expr {$y1 - 0.08 * $ay}] [expr {$x2 + 0.08 * $ax}] [expr {$y2 + 0.08 * $ay}]
    rect $diffusion [expr {$x1 - 0.12 * $ax}] [expr {$y1 - 0.12 * $ay}] [expr {$x2 + 0.12 * $ax}] [expr {$y2 + 0.12 * $ay}]
    if {!$metal} {
        return
    }
    rect mcon $x1 $y1 $x2 $y2
    rect metal1 [expr {$x1 - 0.06 * $ax - 0.03 * $ay}] [expr {$y1 - 0.06 * $ay - 0.03 * $ax}] \
        [expr {$x2 + 0.06 * $ax + 0.03 * $ay}] [expr {$y2 + 0.06 * $ay + 0.03 * $ax}]
}

# Closed tap ring through the four corner points
proc tap_ring {kind x1 y1 x2 y2} {
    tap $kind $x1 $y1 $x2 $y1
    tap $kind $x1 $y2 $x2 $y2
    tap $kind $x1 $y1 $x1 $y2
    tap $kind $x2 $y1 $x2 $y2
}

# Place a kit device turned a quarter clockwise with its lower-left corner at x y
proc turned {name type x y args} {
    device $name sky130_fd_pr__$type $x $y {*}$args
    select cell $name
    clockwise 90
    select cell $name
    set placed [box values]
    move e [um [expr {$x - [lindex $placed 0]}]]um
    move n [um [expr {$y - [lindex $placed 1]}]]um
    select clear
}
