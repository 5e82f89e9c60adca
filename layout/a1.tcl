source layout/draw.tcl
cellname rename (UNNAMED) a1

# A device is given by the centre of its diffusion, with the gate contact on top.
proc mos {type name x mid w l nf} {
    set y [expr {$type eq "nfet" ? $mid + 0.155 : $mid + 0.18}]
    device sky130_fd_pr__${type}_01v8 $name $x $y w $w l $l nf $nf guard 0 topc 1 botc 0
}

# Metal1 strap over every gate contact of a device, whose diffusion ends at top
proc gate_strap {type x top l nf} {
    set low [expr {$type eq "nfet" ? $top + 0.16 : $top + 0.205}]
    rect metal1 [expr {[gate $x $l $nf 0] - $l / 2.0 + 0.02}] $low \
        [expr {[gate $x $l $nf [expr {$nf - 1}]] + $l / 2.0 - 0.02}] [expr {$low + 0.23}]
    return [expr {$low + 0.23}]
}

# Source or drain strip carried down from the diffusion's bottom to a bus
proc drop {x bottom bus} {
    rect metal1 [expr {$x - 0.115}] [expr {$bus - 0.16}] [expr {$x + 0.115}] $bottom
    via1 $x $bus
}

# Gate strap carried up to a bus
proc rise {x pad bus} {
    rect metal1 [expr {$x - 0.115}] [expr {$pad - 0.23}] [expr {$x + 0.115}] [expr {$bus + 0.16}]
    via1 $x $bus
}

# FLOORPLAN
# NMOS row at the bottom over the substrate tap, PMOS row above it in one n-well under the
# n-tap. Ports sit on the left and right edges, gnd and vin straps along the bottom and top.
set width 33.5
set gap 0.7
set row_left 3.0

set ptap_y 0.6
set out_low 2.0
set n_bottom 2.7
set in_bus 6.2
set out_bus 9.6
set src_bus 10.4
set vin_bus 11.2
set p_bottom 11.8
set pb_bus 17.0
set pc_bus 17.8
set ntap_y 21.0
set vin_strap 20.5
set height 22.5

# NMOS ROW
# Dummies on gnd at both ends. XMin and XMdio are the replicas that the error amplifier and
# A2 see, so each keeps a dummy of its own length beside it.
set in_w 2.5
set in_l 0.5
set dio_w 6
set dio_l 1
set d1_x [expr {$row_left + [half $in_l 1]}]
set in_x [expr {$d1_x + 2 * [half $in_l 1] + $gap}]
set dio_x [expr {$in_x + [half $in_l 1] + $gap + [half $dio_l 1]}]
set d2_x [expr {$dio_x + 2 * [half $dio_l 1] + $gap}]
set n_right [expr {$d2_x + [half $dio_l 1]}]

mos nfet dn1 $d1_x [expr {$n_bottom + $in_w / 2.0}] $in_w $in_l 1
mos nfet xmin $in_x [expr {$n_bottom + $in_w / 2.0}] $in_w $in_l 1
mos nfet xmdio $dio_x [expr {$n_bottom + $dio_w / 2.0}] $dio_w $dio_l 1
mos nfet dn2 $d2_x [expr {$n_bottom + $dio_w / 2.0}] $dio_w $dio_l 1

tap psubdiff psubdiffcont [expr {$row_left - 0.5}] [expr {$n_right + 0.5}] $ptap_y
set ptap_m1 [expr {$ptap_y + 0.4}]

# Every terminal of a dummy goes to the tap through one metal1 fill.
foreach {x w l} [list $d1_x $in_w $in_l $d2_x $dio_w $dio_l] {
    rect metal1 [expr {$x - [half $l 1] + 0.03}] $ptap_m1 \
        [expr {$x + [half $l 1] - 0.03}] [expr {$n_bottom + $w + 0.39}]
}

# Sources to the tap, drains to the low out bus
foreach {x l} [list $in_x $in_l $dio_x $dio_l] {
    rect metal1 [expr {[strip $x $l 1 0] - 0.115}] $ptap_m1 [expr {[strip $x $l 1 0] + 0.115}] $n_bottom
    drop [strip $x $l 1 1] $n_bottom $out_low
}

set in_pad [gate_strap nfet $in_x [expr {$n_bottom + $in_w}] $in_l 1]
rise $in_x $in_pad $in_bus
set dio_pad [gate_strap nfet $dio_x [expr {$n_bottom + $dio_w}] $dio_l 1]
rise $dio_x $dio_pad $out_bus

# The low out bus climbs to the upper one on a metal1 column right of the row.
set link_x [expr {$n_right + 0.75}]
rect metal2 [expr {[strip $in_x $in_l 1 1] - 0.16}] [expr {$out_low - 0.16}] [expr {$link_x + 0.16}] [expr {$out_low + 0.16}]
via1 $link_x $out_low
rect metal1 [expr {$link_x - 0.115}] $out_low [expr {$link_x + 0.115}] $out_bus
via1 $link_x $out_bus

# PMOS ROW
set src_w 4
set src_l 1
set cas_w 4
set cas_l 0.5
set fingers 13
set p_mid [expr {$p_bottom + $src_w / 2.0}]
set p_top [expr {$p_bottom + $src_w}]
set src_x [expr {$row_left + [half $src_l $fingers]}]
set cas_x [expr {$src_x + [half $src_l $fingers] + $gap + [half $cas_l $fingers]}]
set p_right [expr {$cas_x + [half $cas_l $fingers]}]

mos pfet xmsrc $src_x $p_mid $src_w $src_l $fingers
mos pfet xmcas $cas_x $p_mid $cas_w $cas_l $fingers

# XMsrc: even strips vin, odd strips src. XMcas: even strips src, odd strips out.
for {set k 0} {$k <= $fingers} {incr k} {
    if {$k % 2 == 0} {
        drop [strip $src_x $src_l $fingers $k] $p_bottom $vin_bus
        drop [strip $cas_x $cas_l $fingers $k] $p_bottom $src_bus
    } else {
        drop [strip $src_x $src_l $fingers $k] $p_bottom $src_bus
        drop [strip $cas_x $cas_l $fingers $k] $p_bottom $out_bus
    }
}

set pb_pad [gate_strap pfet $src_x $p_top $src_l $fingers]
rise $src_x $pb_pad $pb_bus
set pc_pad [gate_strap pfet $cas_x $p_top $cas_l $fingers]
rise $cas_x $pc_pad $pc_bus

# WELL AND N-TAP
# The vin bus under the row reaches the n-tap on a metal1 column left of the row.
set vin_x [expr {$row_left - 0.6}]
tap nsubdiff nsubdiffcont [expr {$vin_x - 0.4}] [expr {$p_right + 0.3}] $ntap_y
rect nwell [expr {$vin_x - 0.8}] [expr {$p_bottom - 0.8}] [expr {$p_right + 0.6}] [expr {$ntap_y + 0.8}]
via1 $vin_x $vin_bus
rect metal1 [expr {$vin_x - 0.115}] $vin_bus [expr {$vin_x + 0.115}] [expr {$ntap_y + 0.3}]

# BUSES
rect metal2 [expr {$vin_x - 0.16}] [expr {$vin_bus - 0.16}] \
    [expr {[strip $src_x $src_l $fingers [expr {$fingers - 1}]] + 0.16}] [expr {$vin_bus + 0.16}]
rect metal2 [expr {[strip $src_x $src_l $fingers 1] - 0.16}] [expr {$src_bus - 0.16}] \
    [expr {[strip $cas_x $cas_l $fingers [expr {$fingers - 1}]] + 0.16}] [expr {$src_bus + 0.16}]
rect metal2 [expr {$dio_x - 0.16}] [expr {$out_bus - 0.16}] [expr {$width - 1.0}] [expr {$out_bus + 0.16}]
rect metal2 1.0 [expr {$in_bus - 0.16}] [expr {$in_x + 0.16}] [expr {$in_bus + 0.16}]
rect metal2 1.0 [expr {$pb_bus - 0.16}] [expr {$src_x + 0.16}] [expr {$pb_bus + 0.16}]
rect metal2 [expr {$cas_x - 0.16}] [expr {$pc_bus - 0.16}] [expr {$width - 1.0}] [expr {$pc_bus + 0.16}]

# RAILS
# The gnd and vin straps on metal3 take the taps through via stacks every 4 um.
rect metal3 0 0 $width 2.0
for {set x [expr {$row_left}]} {$x < $n_right} {set x [expr {$x + 4.0}]} {
    via1 $x [expr {$ptap_y + 0.25}]
    via2 $x [expr {$ptap_y + 0.25}]
}
rect metal3 0 $vin_strap $width $height
for {set x [expr {$row_left}]} {$x < $p_right} {set x [expr {$x + 4.0}]} {
    via1 $x [expr {$ntap_y + 0.25}]
    via2 $x [expr {$ntap_y + 0.25}]
}

# PORTS
proc side_pin {name side level} {
    global width
    if {$side eq "left"} {
        via2 1.0 $level
        edge_pin $name 0 [expr {$level - 1.0}] 2.0 [expr {$level + 1.0}]
    } else {
        via2 [expr {$width - 1.0}] $level
        edge_pin $name [expr {$width - 2.0}] [expr {$level - 1.0}] $width [expr {$level + 1.0}]
    }
}
edge_pin vin 0 $vin_strap $width $height
edge_pin gnd 0 0 $width 2.0
side_pin in left $in_bus
side_pin out right $out_bus
edge_pin nb [expr {$width - 2.0}] 4.0 $width 6.0 ;# nb is not used inside A1
side_pin pb left $pb_bus
side_pin pc right $pc_bus

gds write build/layout/a1.gds
quit -noprompt
