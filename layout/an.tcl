load an -force
source layout/draw.tcl

# TAP RINGS
# The contacts sit on the inner part of the side bars and the mcon strip on the
# outer part, to keep mcon off the licon. The side bars reach the tie bus by
# metal1 stubs.
proc tap_ring {diff contact x1 y1 x2 y2 bus} {
    rect $diff $x1 $y1 [expr {$x1 + 1.0}] $y2
    rect $diff [expr {$x2 - 1.0}] $y1 $x2 $y2
    rect $diff $x1 $y1 $x2 [expr {$y1 + 0.6}]
    rect $diff $x1 [expr {$y2 - 0.6}] $x2 $y2
    rect li $x1 $y1 [expr {$x1 + 0.86}] $y2
    rect li [expr {$x2 - 0.86}] $y1 $x2 $y2
    rect li $x1 $y1 $x2 [expr {$y1 + 0.6}]
    rect li $x1 [expr {$y2 - 0.6}] $x2 $y2
    rect $contact [expr {$x1 + 0.6}] [expr {$y1 + 0.17}] [expr {$x1 + 0.86}] [expr {$y2 - 0.17}]
    rect $contact [expr {$x2 - 0.86}] [expr {$y1 + 0.17}] [expr {$x2 - 0.6}] [expr {$y2 - 0.17}]
    rect $contact [expr {$x1 + 0.6}] [expr {$y1 + 0.17}] [expr {$x2 - 0.6}] [expr {$y1 + 0.43}]
    rect $contact [expr {$x1 + 0.6}] [expr {$y2 - 0.43}] [expr {$x2 - 0.6}] [expr {$y2 - 0.17}]
    foreach x [list [expr {$x1 + 0.27}] [expr {$x2 - 0.27}]] {
        rect mcon [expr {$x - 0.13}] [expr {$y1 + 0.7}] [expr {$x + 0.13}] [expr {$y2 - 0.7}]
        rect m1 [expr {$x - 0.22}] [expr {$bus - 0.16}] [expr {$x + 0.22}] [expr {$y2 - 0.61}]
        via via1 $x $bus 0.16
    }
}

# BUS LEVELS
# Every wire crossing a row is a vertical metal1 stub ending in a via on its
# metal2 bus. The buses meet on metal3 columns beside the rows. No x bus runs
# beside an out bus, to keep wiring off the common-source stage's Miller node.
# The follower gates have their own bus, fb, which the level above joins to out.
set bus_gnd  -3.0
set bus_outs -4.0
set bus_fb    3.4
set bus_xg    5.4
set bus_outd  8.4
set bus_vin   9.4
set bus_pb   18.2

set col_vin -23.0
set col_out -24.0
set col_x   -25.0
set col_r   -26.0
set col_g1  -27.0
set col_sin -28.0
set col_sr  -29.0
set col_sf  -30.0
set col_degen_gnd -31.0
set col_gnd  23.5
set col_fb   24.5
set col_pb   25.5

# COMMON-SOURCE ROW
# D dummy, C common source. These units set no ratio.
set nfet_order {D C C C C C C C C C C C C D}
set nfet_pitch 1.8
set nfet_start -11.7
set nfet_y 0.0

set p [sky130::sky130_fd_pr__nfet_01v8_defaults]
dict set p w 2
dict set p l 0.25
dict set p guard 0
dict set p botc 0 ;# gate contact on top only, source and drain leave downwards

set count [dict create]
set index 0
foreach kind $nfet_order {
    set x [expr {$nfet_start + $nfet_pitch * $index}]
    dict incr count $kind
    place sky130_fd_pr__nfet_01v8 "xn$kind[dict get $count $kind]" [expr {$x - 0.415}] [expr {$nfet_y - 1.285}] $p

    # source, gate and drain buses
    switch $kind {
        D { set nets [list $bus_gnd {} $bus_gnd] }
        C { set nets [list $bus_gnd $bus_xg $bus_outs] }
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
        default {
            rect m1 [expr {$x - 0.145}] [expr {$nfet_y + 1.005}] [expr {$x + 0.145}] [expr {$gate + 0.16}]
            via via1 $x $gate 0.16
        }
    }
    incr index
}
tap_ring psd psc -22.0 -2.2 22.0 2.6 $bus_gnd

# LOAD ROW
# D dummy, L load.
set pfet_order {D L L L L L L L L L L L L D}
set pfet_pitch 2.2
set pfet_start -14.3
set pfet_y 13.8

set p [sky130::sky130_fd_pr__pfet_01v8_defaults]
dict set p w 4
dict set p l 1
dict set p guard 0
dict set p botc 0

set count [dict create]
set index 0
foreach kind $pfet_order {
    set x [expr {$pfet_start + $pfet_pitch * $index}]
    dict incr count $kind
    place sky130_fd_pr__pfet_01v8 "xp$kind[dict get $count $kind]" [expr {$x - 0.97}] [expr {$pfet_y - 2.49}] $p

    switch $kind {
        D { set drain $bus_vin }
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
rect nwell -22.6 [expr {$pfet_y - 3.8}] 22.6 [expr {$pfet_y + 3.7}]
tap_ring nsd nsc -22.4 [expr {$pfet_y - 3.6}] 22.4 [expr {$pfet_y + 3.5}] $bus_vin

# MATCHED NFET ROW
# The gain is set by the units of this row, of the matched pfet row and of the
# degeneration arrays. Each group is mirrored about its row's centre, so every
# group has its centroid there. D dummy, M input, R replica, F follower.
set match_order {D M R M F M R R M F M R M D}
set match_pitch 1.8
set match_start -11.7
set match_y -18.0
set match_gnd [expr {$match_y - 4.0}]
set match_sin [expr {$match_y - 5.0}]
set match_sr  [expr {$match_y - 6.0}]
set match_sf  [expr {$match_y - 7.0}]
set match_x   [expr {$match_y - 8.0}]
set match_r   [expr {$match_y - 9.0}]
set match_vin [expr {$match_y - 10.0}]
set match_g1  [expr {$match_y + 4.4}]
set match_fb  [expr {$match_y + 5.4}]

set p [sky130::sky130_fd_pr__nfet_01v8_defaults]
dict set p w 4
dict set p l 0.5
dict set p guard 0
dict set p botc 0

set count [dict create]
set index 0
foreach kind $match_order {
    set x [expr {$match_start + $match_pitch * $index}]
    dict incr count $kind
    place sky130_fd_pr__nfet_01v8 "xm$kind[dict get $count $kind]" [expr {$x - 0.54}] [expr {$match_y - 2.285}] $p

    switch $kind {
        D { set nets [list $match_gnd {} $match_gnd] }
        M { set nets [list $match_sin $match_g1 $match_x] }
        R { set nets [list $match_sr {} $match_r] }
        F { set nets [list $match_sf $match_fb $match_vin] }
    }
    lassign $nets source gate drain

    set bottom [expr {$match_y - 2.155}]
    rect m1 [expr {$x - 0.51}] [expr {$source - 0.16}] [expr {$x - 0.28}] $bottom
    via via1 [expr {$x - 0.395}] $source 0.16
    rect m1 [expr {$x + 0.28}] [expr {$drain - 0.16}] [expr {$x + 0.51}] $bottom
    via via1 [expr {$x + 0.395}] $drain 0.16

    set top [expr {$match_y + 1.845}]
    set pad [expr {$match_y + 2.235}]
    switch $kind {
        D { rect m1 [expr {$x - 0.51}] $top $x $pad }
        R { rect m1 $x $top [expr {$x + 0.51}] $pad }
        default {
            rect m1 [expr {$x - 0.145}] [expr {$match_y + 2.005}] [expr {$x + 0.145}] [expr {$gate + 0.16}]
            via via1 $x $gate 0.16
        }
    }
    incr index
}
tap_ring psd psc -22.0 [expr {$match_y - 3.2}] 22.0 [expr {$match_y + 3.6}] $match_gnd

# MATCHED PFET ROW
# D dummy, S input source, R replica source.
set source_order {D R S S R R S S R D}
set source_pitch 3.6
set source_start -16.2
set source_y -36.0
set source_pb  [expr {$source_y + 6.2}]
set source_vin [expr {$source_y - 6.4}]
set source_r   [expr {$source_y - 7.4}]
set source_x   [expr {$source_y - 8.4}]

set p [sky130::sky130_fd_pr__pfet_01v8_defaults]
dict set p w 8
dict set p l 2
dict set p guard 0
dict set p botc 0

set count [dict create]
set index 0
foreach kind $source_order {
    set x [expr {$source_start + $source_pitch * $index}]
    dict incr count $kind
    place sky130_fd_pr__pfet_01v8 "xs$kind[dict get $count $kind]" [expr {$x - 1.47}] [expr {$source_y - 4.49}] $p

    switch $kind {
        D { set drain $source_vin }
        S { set drain $source_x }
        R { set drain $source_r }
    }

    # Every other unit is turned round, so drains face drains and the x strips
    # never run beside a VIN strip.
    set left $source_vin
    set right $drain
    if {$index % 2 == 1} {
        lassign [list $left $right] right left
    }
    set bottom [expr {$source_y - 4.18}]
    rect m1 [expr {$x - 1.26}] [expr {$left - 0.16}] [expr {$x - 1.03}] $bottom
    via via1 [expr {$x - 1.145}] $left 0.16
    rect m1 [expr {$x + 1.03}] [expr {$right - 0.16}] [expr {$x + 1.26}] $bottom
    via via1 [expr {$x + 1.145}] $right 0.16

    if {$kind eq "D"} {
        rect m1 [expr {$x - 1.26}] [expr {$source_y + 3.82}] $x [expr {$source_y + 4.255}]
    } else {
        rect m1 [expr {$x - 0.16}] [expr {$source_y + 4.025}] [expr {$x + 0.16}] [expr {$source_pb + 0.16}]
        via via1 $x $source_pb 0.16
    }
    incr index
}
set source_end [expr {$source_start + $source_pitch * ([llength $source_order] - 1) + 1.5}]
rect nwell -22.6 [expr {$source_y - 5.8}] 22.6 [expr {$source_y + 5.6}]
tap_ring nsd nsc -22.4 [expr {$source_y - 5.6}] 22.4 [expr {$source_y + 5.4}] $source_vin

# DEGENERATION ARRAYS
# One 30 um stripe for each input and replica unit, in the matched row's order,
# from the unit's source net down to gnd. The follower's two 36 um stripes have
# an array of their own and run from sf down to x.
proc degen_array {name nx length x y kinds buses} {
    set p [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
    dict set p l $length
    dict set p nx $nx
    set half [expr {0.415 * ($nx - 1)}]
    place sky130_fd_pr__res_high_po_0p35 $name [expr {$x - $half - 0.74}] [expr {$y - $length / 2.0 - 2.645}] $p

    set index 0
    foreach kind $kinds {
        set stripe [expr {$x - $half + 0.83 * $index}]
        lassign [dict get $buses $kind] top bottom
        rect m1 [expr {$stripe - 0.125}] [expr {$y + $length / 2.0}] [expr {$stripe + 0.125}] [expr {$top + 0.16}]
        via via1 $stripe $top 0.16
        rect m1 [expr {$stripe - 0.125}] [expr {$bottom - 0.16}] [expr {$stripe + 0.125}] [expr {$y - $length / 2.0}]
        via via1 $stripe $bottom 0.16
        incr index
    }

    # guard ring to gnd, from its right side bar
    set ring [expr {$x + $half + 0.655}]
    set tie [expr {$y - $length / 2.0 - 2.0}]
    rect li $ring [expr {$tie - 0.3}] [expr {$ring + 0.66}] [expr {$tie + 0.3}]
    via mcon [expr {$ring + 0.39}] $tie 0.13
    set ground [dict get $buses ground]
    rect m1 [expr {$ring + 0.16}] [expr {min($ground, $tie) - 0.2}] [expr {$ring + 1.11}] [expr {max($ground, $tie) + 0.2}]
    via via1 [expr {$ring + 0.89}] $ground 0.16
}

set degen_sin   -15.6
set degen_sr    -14.6
set degen_sf    -13.2
set degen_gnd   -52.4
set degen_x_bus -55.0
degen_array xrd 10 30 -38.0 -34.0 {M R M R M M R M R M} \
    [dict create M [list $degen_sin $degen_gnd] R [list $degen_sr $degen_gnd] ground $degen_gnd]
degen_array xrf 2 36 -46.0 -34.0 {F F} \
    [dict create F [list $degen_sf $degen_x_bus] ground $degen_gnd]

# BYPASS CAPACITOR
# Bottom plate on sf (metal3), top plate on x (metal4), brought down beside the
# capacitor to the x bus.
set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set p w 10
dict set p l 10
set bypass_x 33.0
set bypass_y $match_y
place sky130_fd_pr__cap_mim_m3_1 xcb [expr {$bypass_x - 5.2}] [expr {$bypass_y - 5.2}] $p
set x [expr {$bypass_x - 3.0}]
via via2 $x $match_sf 0.2
rect m3 [expr {$x - 0.25}] [expr {$match_sf - 0.25}] [expr {$x + 0.25}] [expr {$bypass_y - 5.0}]
set x [expr {$bypass_x + 1.5}]
via via2 [expr {$x - 1.0}] $match_x 0.2
rect m3 [expr {$x - 1.25}] [expr {$match_x - 0.25}] [expr {$x + 0.3}] [expr {$match_x + 0.25}]
via via3 $x $match_x 0.2
rect m4 [expr {$x - 0.3}] [expr {$match_x - 0.3}] [expr {$x + 0.3}] [expr {$bypass_y - 4.0}]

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
# Each bus runs from its column, or from the rows' left edge, to its right end.
foreach {level column left right} [list \
        $bus_gnd    $col_gnd -28.0    [expr {$col_gnd + 0.2}] \
        $bus_outs   $col_out {}       12.4 \
        $bus_fb     $col_fb  20.8     [expr {$col_fb + 0.2}] \
        $bus_xg     $col_x   {}       10.5 \
        $bus_outd   $col_out {}       13.8 \
        $bus_vin    $col_vin {}       22.4 \
        $bus_pb     $col_pb  -15.0    [expr {$col_pb + 0.2}] \
        $match_gnd  $col_gnd [expr {$col_degen_gnd - 0.2}] [expr {$col_gnd + 0.2}] \
        $match_sin  $col_sin {}       11.6 \
        $match_sr   $col_sr  {}       11.6 \
        $match_sf   $col_sf  {}       [expr {$bypass_x - 2.8}] \
        $match_x    $col_x   {}       [expr {$bypass_x + 0.7}] \
        $match_vin  $col_vin {}       11.6 \
        $match_r    $col_r   {}       11.6 \
        $match_g1   $col_g1  {}       11.6 \
        $match_fb   $col_fb  -13.0    [expr {$col_fb + 0.2}] \
        $source_pb  $col_pb  -18.5    [expr {$col_pb + 0.2}] \
        $source_vin $col_vin {}       22.4 \
        $source_x   $col_x   {}       $source_end \
        $source_r   $col_r   {}       $source_end \
        $degen_sin  $col_sin -42.0    [expr {$col_sin + 0.2}] \
        $degen_sr   $col_sr  -42.0    [expr {$col_sr + 0.2}] \
        $degen_sf   $col_sf  -46.6    [expr {$col_sf + 0.2}] \
        $degen_gnd  $col_degen_gnd -46.0 [expr {$col_degen_gnd + 0.2}] \
        $degen_x_bus $col_x  -46.6    [expr {$col_x + 0.2}]] {
    via via2 $column $level 0.2
    if {$left eq ""} {
        set left [expr {$column - 0.2}]
    }
    rect m2 $left [expr {$level - 0.2}] $right [expr {$level + 0.2}]
}
via via2 $col_g1 $g1_y 0.2
via via2 $col_r $r_y 0.2

# COLUMNS
foreach {column low high} [list \
        $col_vin $source_vin $bus_vin \
        $col_out $bus_outs   $bus_outd \
        $col_x   $degen_x_bus $bus_xg \
        $col_r   $source_r   $r_y \
        $col_g1  $match_g1   $cap_y \
        $col_gnd $match_gnd  $bus_gnd \
        $col_fb  $match_fb   $bus_fb \
        $col_pb  $source_pb  $bus_pb \
        $col_sin $match_sin  $degen_sin \
        $col_sr  $match_sr   $degen_sr \
        $col_sf  $match_sf   $degen_sf \
        $col_degen_gnd $degen_gnd $match_gnd] {
    rect m3 [expr {$column - 0.25}] [expr {$low - 0.25}] [expr {$column + 0.25}] [expr {$high + 0.25}]
}

# PORTS
port_label vin 1 metal2 -20.9 [expr {$bus_vin - 0.1}] -20.7 [expr {$bus_vin + 0.1}]
port_label gnd 2 metal2 -20.9 [expr {$bus_gnd - 0.1}] -20.7 [expr {$bus_gnd + 0.1}]
rect m2 23.5 -0.25 24.0 0.25 ;# nb is unused inside A_N
port_label nb 3 metal2 23.65 -0.1 23.85 0.1
port_label pb 4 metal2 -14.9 [expr {$bus_pb - 0.1}] -14.7 [expr {$bus_pb + 0.1}]
port_label in 5 metal4 [expr {$cap_x - 1.1}] [expr {$cap_y - 0.1}] [expr {$cap_x - 0.9}] [expr {$cap_y + 0.1}]
port_label out 6 metal2 -20.9 [expr {$bus_outd - 0.1}] -20.7 [expr {$bus_outd + 0.1}]
port_label fb 7 metal2 21.0 [expr {$bus_fb - 0.1}] 21.2 [expr {$bus_fb + 0.1}]

select top cell
file mkdir build/layout
gds write build/layout/an.gds
quit -noprompt
