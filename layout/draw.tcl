# DRAWING HELPERS
# Sourced by the layout scripts. Coordinates are in um.

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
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

# A metal3 port on a block's edge, numbered in the order drawn
set ports {}
proc edge_pin {name x0 y0 x1 y1} {
    global ports
    rect metal3 $x0 $y0 $x1 $y1
    box [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c metal3
    lappend ports $name
    port make [llength $ports]
}

proc port_label {name index layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    port make $index
}

# MOS AND RESISTOR PLACEMENT
# The generated cell is put back with its own origin at (x, y): the middle of the diffusion in x
# for a MOS, and the unit's own origin for an arrayed MIM, whose abutment box covers one unit.
# Widths are per finger.
proc device {kind name x y args} {
    set p [sky130::${kind}_defaults]
    foreach {key value} $args {dict set p $key $value}
    box 0um 0um 0um 0um
    magic::gencell sky130::$kind $name {*}$p
    select cell $name
    set cell [instance list celldef $name]
    delete
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    getcell $cell child 0 0
    identify $name
    select clear
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect metal3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Diffusion half width, centre of source or drain strip k, centre of gate k
proc half {l nf} {
    return [expr {$nf * $l / 2.0 + ($nf + 1) * 0.145}]
}
proc strip {x l nf k} {
    return [expr {$x - [half $l $nf] + 0.145 + $k * ($l + 0.29)}]
}
proc gate {x l nf k} {
    return [expr {[strip $x $l $nf $k] + 0.145 + $l / 2.0}]
}

# Tap strip 0.5 um high, with li and metal1 along it
proc tap {diff contact x0 x1 y0} {
    rect $diff $x0 $y0 $x1 [expr {$y0 + 0.5}]
    rect $contact [expr {$x0 + 0.2}] [expr {$y0 + 0.165}] [expr {$x1 - 0.2}] [expr {$y0 + 0.335}]
    rect locali [expr {$x0 + 0.12}] [expr {$y0 + 0.085}] [expr {$x1 - 0.12}] [expr {$y0 + 0.415}]
    rect viali [expr {$x0 + 0.2}] [expr {$y0 + 0.165}] [expr {$x1 - 0.2}] [expr {$y0 + 0.335}]
    rect metal1 [expr {$x0 + 0.12}] [expr {$y0 + 0.075}] [expr {$x1 - 0.12}] [expr {$y0 + 0.425}]
}

# Strips of a res_high_po_0p35 array of n, centred on x, are 0.83 apart. Joins alternate
# bottom and top from the left, so an even count leaves both free ends at the top, or at the
# bottom with flip set.
proc res_head {x n k} {
    return [expr {$x + ($k - ($n - 1) / 2.0) * 0.83}]
}
proc res_chain {x y n l {flip 0}} {
    set reach [expr {$l / 2.0 + 2.05}]
    for {set k 0} {$k < $n - 1} {incr k} {
        if {($k + $flip) % 2 == 0} {
            set y0 [expr {$y - $reach}]
        } else {
            set y0 [expr {$y + $reach - 0.4}]
        }
        rect metal1 [expr {[res_head $x $n $k] - 0.125}] $y0 [expr {[res_head $x $n [expr {$k + 1}]] + 0.125}] [expr {$y0 + 0.4}]
    }
}

# A via1 and via2 on one spot
proc via12 {x y} {
    via1 $x $y
    via2 $x $y
}
