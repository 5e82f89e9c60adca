# DRAWING HELPERS
# Sourced by the layout scripts. Coordinates are in um.

proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc via {type x y half} {
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# The generators put a device's abutment box at the box corner, so callers give the corner, not
# the centre. The placed box comes back in um as x1 y1 x2 y2.
proc place {device name x y params} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    magic::gencell sky130::$device $name {*}$params
    return [instance list abutment]
}

proc port_label {name index layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    port make $index
}
