load an -force
source layout/draw.tcl

# BUS LEVELS
# Every wire crossing a row is a vertical metal1 stub ending in a via on its
# metal2 bus. The buses meet on metal3 columns left of the rows. No x bus runs
# beside an out bus, to keep wiring off the common-source stage's Miller node.
# The follower gates have their own bus, fb, which the level above joins to out.
set bus_gnd  -3.0
set bus_xs   -4.0
set bus_vinn -5.0
set bus_outs -6.0
set bus_rn   -7.0
set bus_fb    3.4
set bus_g1    4.4
set bus_xg    5.4
set bus_xd    6.4
set bus_rp    7.4
set bus_outd  8.4
set bus_vin   9.4
set bus_pb   18.2

set col_vin -23.0
set col_out -24.0
set col_x   -25.0
set col_r   -26.0
set col_g1  -27.0

# NFET ROW
# Units are mirrored about the replica, so every group has its centroid on it.
# D dummy, R replica, M input, C common source, F follower.
set nfet_order {D C C M C C M C F C M R M C F C M C C M C C D}
set nfet_pitch 1.8
set nfet_y 0.0

set p [sky130::sky130_fd_pr__nfet_01v8_defaults]
dict set p w 2
dict set p l 0.25
dict set p guard 0
dict set p botc 0 ;# gate contact on top only, source and drain leave downwards

set count [dict create]
set index 0
foreach kind $nfet_order {
    set x [expr {-19.8 + $nfet_pitch * $index}]
    dict incr count $kind
    place sky130_fd_pr__nfet_01v8 "xn$kind[dict get $count $kind]" [expr {$x - 0.415}] [expr {$nfet_y - 1.285}] $p

    # source, gate and drain buses
    switch $kind {
        D { set nets [list $bus_gnd {} $bus_gnd] }
        R { set nets [list $bus_gnd {} $bus_rn] }
        M { set nets [list $bus_gnd $bus_g1 $bus_xs] }
        C { set nets [list $bus_gnd $bus_xg $bus_outs] }
        F { set nets [list $bus_xs $bus_fb $bus_vinn] }
    }
    lassign $nets source gate drain

    set bottom [expr {$nfet_y - 1.155}]
    rect m1 [expr {$x - 0.385}] [expr {$source - 0.16}] [expr {$x - 0.155}] $bottom
    via via1 [expr {$x - 0.27}] $source 0.16
    rect m1 [expr {$x + 0.155}] [expr {$drain - 0.16}] [expr {$x + 0.385}] $bottom
    via via1 [expr {$x + 0.27}] $drain 0.16

    set top [expr {$nfet_y + 0.845}]
    set pad [expr {$nfet_y + 1.235}]
    switch $kind {
        D { rect m1 [expr {$x - 0.385}] $top $x $pad }
        R { rect m1 $x $top [expr {$x + 0.385}] $pad }
        default {
            rect m1 [expr {$x - 0.145}] [expr {$nfet_y + 1.005}] [expr {$x + 0.145}] [expr {$gate + 0.16}]
            via via1 $x $gate 0.16
        }
    }
    incr index
}

# SUBSTRATE RING
# The contacts sit on the inner part of the side bars and the mcon strip on the
# outer part, to keep mcon off the licon.
rect psd -22.0 -2.2 -21.0 2.6
rect psd 21.0 -2.2 22.0 2.6
rect psd -22.0 -2.2 22.0 -1.6
rect psd -22.0 2.0 22.0 2.6
rect li -22.0 -2.2 -21.14 2.6
rect li 21.14 -2.2 22.0 2.6
rect li -22.0 -2.2 22.0 -1.6
rect li -22.0 2.0 22.0 2.6
rect psc -21.4 -2.03 -21.14 2.43
rect psc 21.14 -2.03 21.4 2.43
rect psc -21.4 -2.03 21.4 -1.77
rect psc -21.4 2.17 21.4 2.43
foreach side {-1 1} {
    set x [expr {$side * 21.73}]
    rect mcon [expr {$x - 0.13}] -1.5 [expr {$x + 0.13}] 1.9
    rect m1 [expr {$x - 0.22}] [expr {$bus_gnd - 0.16}] [expr {$x + 0.22}] 1.99
    via via1 $x $bus_gnd 0.16
}

# PFET ROW
# D dummy, R replica source, S input source, L load.
set pfet_order {D L L S L L L S L R L S L L L S L L D}
set pfet_pitch 2.2
set pfet_y 13.8

set p [sky130::sky130_fd_pr__pfet_01v8_defaults]
dict set p w 4
dict set p l 1
dict set p guard 0
dict set p botc 0

set count [dict create]
set index 0
foreach kind $pfet_order {
    set x [expr {-19.8 + $pfet_pitch * $index}]
    dict incr count $kind
    place sky130_fd_pr__pfet_01v8 "xp$kind[dict get $count $kind]" [expr {$x - 0.97}] [expr {$pfet_y - 2.49}] $p

    switch $kind {
        D { set drain $bus_vin }
        R { set drain $bus_rp }
        S { set drain $bus_xd }
        L { set drain $bus_outd }
    }

    set bottom [expr {$pfet_y - 2.18}]
    rect m1 [expr {$x - 0.76}] [expr {$bus_vin - 0.16}] [expr {$x - 0.53}] $bottom
    via via1 [expr {$x - 0.645}] $bus_vin 0.16
    rect m1 [expr {$x + 0.53}] [expr {$drain - 0.16}] [expr {$x + 0.76}] $bottom
    via via1 [expr {$x + 0.645}] $drain 0.16

    if {$kind eq "D"} {
        rect m1 [expr {$x - 0.76}] [expr {$pfet_y + 1.82}] $x [expr {$pfet_y + 2.255}]
    } else {
        rect m1 [expr {$x - 0.16}] [expr {$pfet_y + 2.025}] [expr {$x + 0.16}] [expr {$bus_pb + 0.16}]
        via via1 $x $bus_pb 0.16
    }
    incr index
}

# WELL AND WELL RING
set y1 [expr {$pfet_y - 3.6}]
set y2 [expr {$pfet_y + 3.5}]
rect nwell -22.6 [expr {$y1 - 0.2}] 22.6 [expr {$y2 + 0.2}]
rect nsd -22.4 $y1 -21.4 $y2
rect nsd 21.4 $y1 22.4 $y2
rect nsd -22.4 $y1 22.4 [expr {$y1 + 0.6}]
rect nsd -22.4 [expr {$y2 - 0.6}] 22.4 $y2
rect li -22.4 $y1 -21.54 $y2
rect li 21.54 $y1 22.4 $y2
rect li -22.4 $y1 22.4 [expr {$y1 + 0.6}]
rect li -22.4 [expr {$y2 - 0.6}] 22.4 $y2
rect nsc -21.8 [expr {$y1 + 0.17}] -21.54 [expr {$y2 - 0.17}]
rect nsc 21.54 [expr {$y1 + 0.17}] 21.8 [expr {$y2 - 0.17}]
rect nsc -21.8 [expr {$y1 + 0.17}] 21.8 [expr {$y1 + 0.43}]
rect nsc -21.8 [expr {$y2 - 0.43}] 21.8 [expr {$y2 - 0.17}]
foreach side {-1 1} {
    set x [expr {$side * 22.13}]
    rect mcon [expr {$x - 0.13}] [expr {$y1 + 0.8}] [expr {$x + 0.13}] [expr {$y2 - 0.8}]
    rect m1 [expr {$x - 0.22}] [expr {$bus_vin - 0.16}] [expr {$x + 0.22}] [expr {$y2 - 0.71}]
    via via1 $x $bus_vin 0.16
}

# BIAS RESISTOR
# Ten 100 um stripes in series, joined on alternate ends, so both ends of the
# chain come out at the bottom.
set p [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
dict set p l 100
dict set p nx 10
set res_x -33.0
set res_y 43.0
place sky130_fd_pr__res_high_po_0p35 xrb [expr {$res_x - 4.475}] [expr {$res_y - 52.645}] $p

for {set k 0} {$k < 9} {incr k} {
    set left [expr {$res_x - 3.735 + 0.83 * $k - 0.125}]
    set right [expr {$left + 0.83 + 0.25}]
    if {$k % 2 == 0} {
        rect m1 $left [expr {$res_y + 50.5}] $right [expr {$res_y + 51.5}]
    } else {
        rect m1 $left [expr {$res_y - 51.5}] $right [expr {$res_y - 50.5}]
    }
}

set head [expr {$res_y - 50.0}]
set g1_y -10.6
set r_y -11.4
set x [expr {$res_x - 3.735}]
rect m1 [expr {$x - 0.125}] [expr {$g1_y - 0.16}] [expr {$x + 0.125}] $head
via via1 $x $g1_y 0.16
rect m2 [expr {$x - 0.2}] [expr {$g1_y - 0.2}] [expr {$col_g1 + 0.2}] [expr {$g1_y + 0.2}]
set x [expr {$res_x + 3.735}]
rect m1 [expr {$x - 0.125}] [expr {$r_y - 0.16}] [expr {$x + 0.125}] $head
via via1 $x $r_y 0.16
rect m2 [expr {$x - 0.2}] [expr {$r_y - 0.2}] [expr {$col_r + 0.2}] [expr {$r_y + 0.2}]

# guard ring to gnd
rect li -28.61 [expr {$bus_gnd - 0.3}] -27.95 [expr {$bus_gnd + 0.3}]
via mcon -28.22 $bus_gnd 0.13
rect m1 -28.45 [expr {$bus_gnd - 0.2}] -27.5 [expr {$bus_gnd + 0.2}]
via via1 -27.72 $bus_gnd 0.16

# COUPLING CAPACITOR
# Top plate on in (metal4), bottom plate on g1 (metal3).
set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set p w 27
dict set p l 27
set cap_x 0.0
set cap_y 33.2
place sky130_fd_pr__cap_mim_m3_1 xcin [expr {$cap_x - 14.43}] [expr {$cap_y - 13.7}] $p
rect m3 [expr {$col_g1 - 0.25}] [expr {$cap_y - 0.25}] [expr {$cap_x - 14.3}] [expr {$cap_y + 0.25}]

# BUSES
foreach {level column right} [list \
        $bus_gnd  {}       22.0 \
        $bus_xs   $col_x   20.6 \
        $bus_vinn $col_vin 20.6 \
        $bus_outs $col_out 20.6 \
        $bus_rn   $col_r   20.6 \
        $bus_fb   {}       20.6 \
        $bus_g1   $col_g1  20.6 \
        $bus_xg   $col_x   20.6 \
        $bus_xd   $col_x   20.8 \
        $bus_rp   $col_r   20.8 \
        $bus_outd $col_out 20.8 \
        $bus_vin  $col_vin 22.4 \
        $bus_pb   {}       20.2] {
    if {$column eq ""} {
        set left -22.0
    } else {
        set left [expr {$column - 0.2}]
        via via2 $column $level 0.2
    }
    rect m2 $left [expr {$level - 0.2}] $right [expr {$level + 0.2}]
}
rect m2 -28.0 [expr {$bus_gnd - 0.2}] -22.0 [expr {$bus_gnd + 0.2}] ;# on to the resistor's guard ring
via via2 $col_g1 $g1_y 0.2
via via2 $col_r $r_y 0.2

# COLUMNS
foreach {column low high} [list \
        $col_vin $bus_vinn $bus_vin \
        $col_out $bus_outs $bus_outd \
        $col_x   $bus_xs   $bus_xd \
        $col_r   $r_y      $bus_rp \
        $col_g1  $g1_y     $cap_y] {
    rect m3 [expr {$column - 0.25}] [expr {$low - 0.25}] [expr {$column + 0.25}] [expr {$high + 0.25}]
}

# PORTS
port_label vin 1 metal2 -20.9 [expr {$bus_vin - 0.1}] -20.7 [expr {$bus_vin + 0.1}]
port_label gnd 2 metal2 -20.9 [expr {$bus_gnd - 0.1}] -20.7 [expr {$bus_gnd + 0.1}]
rect m2 23.5 -0.25 24.0 0.25 ;# nb is unused inside A_N
port_label nb 3 metal2 23.65 -0.1 23.85 0.1
port_label pb 4 metal2 -20.9 [expr {$bus_pb - 0.1}] -20.7 [expr {$bus_pb + 0.1}]
port_label in 5 metal4 [expr {$cap_x - 1.1}] [expr {$cap_y - 0.1}] [expr {$cap_x - 0.9}] [expr {$cap_y + 0.1}]
port_label out 6 metal2 -20.9 [expr {$bus_outd - 0.1}] -20.7 [expr {$bus_outd + 0.1}]
port_label fb 7 metal2 -20.9 [expr {$bus_fb - 0.1}] -20.7 [expr {$bus_fb + 0.1}]

select top cell
file mkdir build/layout
gds write build/layout/an.gds
quit -noprompt
