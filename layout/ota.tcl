source layout/draw.tcl
cellname rename (UNNAMED) ota

# A device is placed by its diffusion's centre x and bottom edge, with its gate contacts on the
# given side joined by one metal1 strap. The strap's lower and upper edges come back.
proc mos {type name x bottom w l nf side} {
    set mid [expr {$bottom + $w / 2.0}]
    set shift [expr {$type eq "nfet" ? 0.155 : 0.18}]
    if {$side eq "top"} {
        device sky130_fd_pr__${type}_01v8 $name $x [expr {$mid + $shift}] \
            w $w l $l nf $nf guard 0 topc 1 botc 0
        set low [expr {$bottom + $w + ($type eq "nfet" ? 0.16 : 0.205)}]
    } else {
        device sky130_fd_pr__${type}_01v8 $name $x [expr {$mid - $shift}] \
            w $w l $l nf $nf guard 0 topc 0 botc 1
        set low [expr {$bottom - 0.39}]
    }
    rect metal1 [expr {[gate $x $l $nf 0] - $l / 2.0 + 0.02}] $low \
        [expr {[gate $x $l $nf [expr {$nf - 1}]] + $l / 2.0 - 0.02}] [expr {$low + 0.23}]
    return [list $low [expr {$low + 0.23}]]
}

# Metal1 from a strip's or a strap's end to a bus, with the via there
proc stub {x from bus} {
    rect metal1 [expr {$x - 0.115}] [expr {min($from, $bus - 0.16)}] \
        [expr {$x + 0.115}] [expr {max($from, $bus + 0.16)}]
    via1 $x $bus
}

proc bus {y x0 x1} {
    rect metal2 [expr {$x0 - 0.16}] [expr {$y - 0.16}] [expr {$x1 + 0.16}] [expr {$y + 0.16}]
}

# Metal3 column joining buses at the given levels. The input columns run on down to their
# ports on the bottom edge.
proc column {x levels} {
    foreach y $levels {
        via2 $x $y
    }
    rect metal3 [expr {$x - 0.2}] [expr {min(0, [tcl::mathfunc::min {*}$levels])}] \
        [expr {$x + 0.2}] [tcl::mathfunc::max {*}$levels]
}

proc hcolumn {x levels} {
    foreach y $levels {
        via2 $x $y
    }
    rect metal3 [expr {$x - 0.2}] [tcl::mathfunc::min {*}$levels] [expr {$x + 0.2}] [tcl::mathfunc::max {*}$levels]
}

# Tap strips, with li and metal1 along them
proc htap {diff contact x0 x1 y0} {
    rect $diff $x0 $y0 $x1 [expr {$y0 + 0.5}]
    rect $contact [expr {$x0 + 0.2}] [expr {$y0 + 0.165}] [expr {$x1 - 0.2}] [expr {$y0 + 0.335}]
    rect locali [expr {$x0 + 0.12}] [expr {$y0 + 0.085}] [expr {$x1 - 0.12}] [expr {$y0 + 0.415}]
    rect viali [expr {$x0 + 0.2}] [expr {$y0 + 0.165}] [expr {$x1 - 0.2}] [expr {$y0 + 0.335}]
    rect metal1 [expr {$x0 + 0.12}] [expr {$y0 + 0.075}] [expr {$x1 - 0.12}] [expr {$y0 + 0.425}]
}
# Tap strips under the bus bands carry no metal1, so stubs cross them freely. Their li joins
# the spines.
proc htap_li {diff contact x0 x1 y0} {
    rect $diff $x0 $y0 $x1 [expr {$y0 + 0.5}]
    rect $contact [expr {$x0 + 0.2}] [expr {$y0 + 0.165}] [expr {$x1 - 0.2}] [expr {$y0 + 0.335}]
    rect locali [expr {$x0 + 0.12}] [expr {$y0 + 0.085}] [expr {$x1 - 0.12}] [expr {$y0 + 0.415}]
}
proc vtap {diff contact x0 y0 y1} {
    rect $diff $x0 $y0 [expr {$x0 + 0.5}] $y1
    rect $contact [expr {$x0 + 0.165}] [expr {$y0 + 0.2}] [expr {$x0 + 0.335}] [expr {$y1 - 0.2}]
    rect locali [expr {$x0 + 0.085}] [expr {$y0 + 0.12}] [expr {$x0 + 0.415}] [expr {$y1 - 0.12}]
    rect viali [expr {$x0 + 0.165}] [expr {$y0 + 0.2}] [expr {$x0 + 0.335}] [expr {$y1 - 0.2}]
    rect metal1 [expr {$x0 + 0.075}] [expr {$y0 + 0.12}] [expr {$x0 + 0.425}] [expr {$y1 - 0.12}]
}

# FLOORPLAN
# Four rows, bottom to top: the input pair in two rows, the NMOS row (capacitor, cascodes,
# tail, mirror) and the PMOS row (folding sources, cascodes, cascode bias). Each row's sources
# and drains leave on metal1 stubs to metal2 buses in the band beside it, and metal3 columns
# join a net's buses across bands. Tap spines run up both ends of the NMOS rows and of the
# PMOS row.
set width 119.0
set height 78.5
set gap 0.7
set spine_left 11.0
set row_left [expr {$spine_left + 0.5 + 0.6}]

# Bus levels
set ptap_y 0.6
set ptap_mid 16.05
set inp_low 2.2
set inn_low 3.0
set pair_bottom 4.2
set drainn_one 14.7
set drainp_one 15.5
set tail_mid 16.3
set drainn_two 17.1
set drainp_two 17.9
set upper_bottom 18.6
set inp_high 29.6
set inn_high 30.4
set dio_low 31.2
set gnd_bus 32.0
set out_low 32.8
set tail_high 33.6
set drainn_high 34.4
set drainp_high 35.2
set foldn_low 36.0
set foldp_low 36.8
set shift_bus 37.6
set ncas_low 38.4
set n_bottom 39.1
set ptap_top 49.85
set nb_bus 50.9
set ncas_gate 51.7
set dio_gate 52.5
set ntap_low 53.3
set dio_high 54.1
set foldp_high 54.9
set out_high 55.7
set foldn_high 56.5
set ncas_high 57.3
set vin_bus 58.1
set p_bottom 58.8
set pb_bus 73.1
set pc_bus 73.9
set ntap_y 76.8
set vin_strap 76.5

# Columns
set inp_x 2.0
set inn_x 5.5
set tail_x 7.5
set drainn_x 8.5
set drainp_x 9.5
set foldn_x 92.5
set foldp_x 93.5
set out_x 94.5
set dio_x 95.5
set ncas_x 96.5

# INPUT PAIR
# Units of two 10 um fingers, ten a side, in two rows of ABBA order, the upper row the
# complement of the lower, so both devices share one centroid in x and in y. A is XMinp
# (drain drainn), B is XMinn (drain drainp), D a dummy on gnd. The lower row has its gates at
# the bottom and the upper row at the top, so both rows' sources and drains meet in band one.
set pair_w 10
set pair_l 2.5
set pair_half [half $pair_l 2]
set pair_pitch [expr {2 * $pair_half + $gap}]
set lower_order {D A B B A A B B A A B D}
set upper_order {D B A A B B A A B B A D}
set upper_top [expr {$upper_bottom + $pair_w}]
set lower_top [expr {$pair_bottom + $pair_w}]
set pair_right [expr {$row_left + [llength $lower_order] * $pair_pitch - $gap}]
set spine_right [expr {$pair_right + 0.6}]

set count [dict create A 0 B 0 D 0]
foreach row {lower upper} order [list $lower_order $upper_order] {
    set index 0
    foreach kind $order {
        set x [expr {$row_left + $pair_half + $index * $pair_pitch}]
        dict incr count $kind
        set name "x${row}[string tolower $kind][dict get $count $kind]"
        if {$row eq "lower"} {
            lassign [mos nfet $name $x $pair_bottom $pair_w $pair_l 2 bottom] pad_low pad_high
            set edge $lower_top
        } else {
            lassign [mos nfet $name $x $upper_bottom $pair_w $pair_l 2 top] pad_low pad_high
            set edge $upper_bottom
        }
        switch $kind {
            D {
                # the end units reach the tap spines through their metal1 fill
                set x0 [expr {$index == 0 ? $spine_left + 0.075 : $x - $pair_half + 0.03}]
                set x1 [expr {$index == 0 ? $x + $pair_half - 0.03 : $spine_right + 0.425}]
                if {$row eq "lower"} {
                    rect metal1 $x0 $pad_low $x1 $lower_top
                } else {
                    rect metal1 $x0 $upper_bottom $x1 $pad_high
                }
            }
            A - B {
                if {$row eq "lower"} {
                    set gate_bus [expr {$kind eq "A" ? $inp_low : $inn_low}]
                    set drain_bus [expr {$kind eq "A" ? $drainn_one : $drainp_one}]
                    stub $x $pad_low $gate_bus
                } else {
                    set gate_bus [expr {$kind eq "A" ? $inp_high : $inn_high}]
                    set drain_bus [expr {$kind eq "A" ? $drainn_two : $drainp_two}]
                    stub $x $pad_high $gate_bus
                }
                stub [strip $x $pair_l 2 0] $edge $tail_mid
                stub [strip $x $pair_l 2 1] $edge $drain_bus
                stub [strip $x $pair_l 2 2] $edge $tail_mid
            }
        }
        incr index
    }
}
set pair_last [expr {$pair_right - $pair_half}]

# NMOS ROW
# From the left: the ncas capacitor in two fingers, the input cascodes either side of the
# cascode diode, the tail, and the mirror. The mirror sits at the right end, next to the PMOS
# cascodes and XRgain, so that out and dio stay short. Its units are one 4 um finger each,
# D A B B A D, A being XMdio and B XMout.
set mirror_w 4
set mirror_l 5.6
set mirror_half [half $mirror_l 1]
set mirror_pitch [expr {2 * $mirror_half + $gap}]
set mirror_order {D A B B A D}
set mirror_left [expr {$spine_right - 0.6 - [llength $mirror_order] * $mirror_pitch + $gap}]
set index 0
set count [dict create A 0 B 0 D 0]
foreach kind $mirror_order {
    set x [expr {$mirror_left + $mirror_half + $index * $mirror_pitch}]
    dict incr count $kind
    lassign [mos nfet "xmirror[string tolower $kind][dict get $count $kind]" $x $n_bottom \
        $mirror_w $mirror_l 1 top] pad_low pad_high
    switch $kind {
        D {
            if {$index == 0} {
                rect metal1 [expr {$x - $mirror_half + 0.03}] [expr {$gnd_bus - 0.16}] \
                    [expr {$x + $mirror_half - 0.03}] $pad_high
                via1 $x $gnd_bus
            } else {
                rect metal1 [expr {$x - $mirror_half + 0.03}] $n_bottom [expr {$spine_right + 0.425}] $pad_high
            }
        }
        A - B {
            stub [strip $x $mirror_l 1 0] $n_bottom $gnd_bus
            stub [strip $x $mirror_l 1 1] $n_bottom [expr {$kind eq "A" ? $dio_low : $out_low}]
            stub $x $pad_high $dio_gate
        }
    }
    incr index
}
set mirror_first [expr {$mirror_left + $mirror_pitch}]

set tail_l 1
set tail_x_pos [expr {$mirror_left - $gap - [half $tail_l 6]}]
lassign [mos nfet xmtail $tail_x_pos $n_bottom 2 $tail_l 6 top] pad_low pad_high
for {set k 0} {$k <= 6} {incr k} {
    stub [strip $tail_x_pos $tail_l 6 $k] $n_bottom [expr {$k % 2 == 0 ? $gnd_bus : $tail_high}]
}
stub $tail_x_pos $pad_high $nb_bus

set cas_l 0.5
set casinp_pos [expr {$tail_x_pos - [half $tail_l 6] - $gap - [half $cas_l 1]}]
set casdio_pos [expr {$casinp_pos - 2 * [half $cas_l 1] - $gap}]
set casinn_pos [expr {$casdio_pos - 2 * [half $cas_l 1] - $gap}]
foreach {name x w source drain} [list \
        xmcasinn $casinn_pos 10 $drainn_high $foldn_low \
        xmcasdio $casdio_pos 4 $shift_bus $ncas_low \
        xmcasinp $casinp_pos 10 $drainp_high $foldp_low] {
    lassign [mos nfet $name $x $n_bottom $w $cas_l 1 top] pad_low pad_high
    stub [strip $x $cas_l 1 0] $n_bottom $source
    stub [strip $x $cas_l 1 1] $n_bottom $drain
    stub $x $pad_high $ncas_gate
}

set cap_l 10
set cncas_pos [expr {$casinn_pos - [half $cas_l 1] - $gap - [half $cap_l 2]}]
lassign [mos nfet xcncas $cncas_pos $n_bottom 6 $cap_l 2 top] pad_low pad_high
foreach k {0 1 2} {
    stub [strip $cncas_pos $cap_l 2 $k] $n_bottom $gnd_bus
}
stub $cncas_pos $pad_high $ncas_gate

# SUBSTRATE TAPS
# Strips in band one and above the NMOS row keep every diffusion within 15 um of a tap.
set n_top [expr {$ptap_top + 0.5}]
vtap psubdiff psubdiffcont $spine_left $ptap_y $n_top
vtap psubdiff psubdiffcont $spine_right $ptap_y $n_top
htap psubdiff psubdiffcont $spine_left [expr {$spine_right + 0.5}] $ptap_y
htap_li psubdiff psubdiffcont $spine_left [expr {$spine_right + 0.5}] $ptap_mid
htap_li psubdiff psubdiffcont $spine_left [expr {$spine_right + 0.5}] $ptap_top
via1 [expr {$spine_left + 0.25}] $gnd_bus
via1 [expr {$spine_right + 0.25}] $gnd_bus

# PMOS ROW
# Folding source units of two 13.25 um fingers, D A B B A A B B A D, A being XMsrcp (drain
# foldp) and B XMsrcn (drain foldn), D a dummy on vin. Then the cascodes, the cascode bias and
# the pb capacitor.
set src_w 13.25
set src_l 3
set src_half [half $src_l 2]
set src_pitch [expr {2 * $src_half + $gap}]
set src_order {D A B B A A B B A D}
set index 0
set count [dict create A 0 B 0 D 0]
set p_top [expr {$p_bottom + $src_w}]
foreach kind $src_order {
    set x [expr {$row_left + $src_half + $index * $src_pitch}]
    dict incr count $kind
    lassign [mos pfet "xsource[string tolower $kind][dict get $count $kind]" $x $p_bottom \
        $src_w $src_l 2 top] pad_low pad_high
    switch $kind {
        D {
            if {$index == 0} {
                rect metal1 [expr {$spine_left + 0.075}] $p_bottom [expr {$x + $src_half - 0.03}] $pad_high
            } else {
                rect metal1 [expr {$x - $src_half + 0.03}] [expr {$vin_bus - 0.16}] \
                    [expr {$x + $src_half - 0.03}] $pad_high
                via1 $x $vin_bus
            }
        }
        A - B {
            stub [strip $x $src_l 2 0] $p_bottom $vin_bus
            stub [strip $x $src_l 2 1] $p_bottom [expr {$kind eq "A" ? $foldp_high : $foldn_high}]
            stub [strip $x $src_l 2 2] $p_bottom $vin_bus
            stub $x $pad_high $pb_bus
        }
    }
    incr index
}
set src_end [expr {$row_left + [llength $src_order] * $src_pitch - $gap}]

set casp_pos [expr {$src_end + $gap + [half $cas_l 1]}]
set casn_pos [expr {$casp_pos + 2 * [half $cas_l 1] + $gap}]
foreach {name x source drain} [list xmcasp $casp_pos $foldp_high $out_high xmcasn $casn_pos $foldn_high $dio_high] {
    lassign [mos pfet $name $x $p_bottom 10 $cas_l 1 top] pad_low pad_high
    stub [strip $x $cas_l 1 0] $p_bottom $source
    stub [strip $x $cas_l 1 1] $p_bottom $drain
    stub $x $pad_high $pc_bus
}

set bias_l 1
set casbias_pos [expr {$casn_pos + [half $cas_l 1] + $gap + [half $bias_l 1]}]
lassign [mos pfet xmcasbias $casbias_pos $p_bottom 4 $bias_l 1 top] pad_low pad_high
stub [strip $casbias_pos $bias_l 1 0] $p_bottom $vin_bus
stub [strip $casbias_pos $bias_l 1 1] $p_bottom $ncas_high
stub $casbias_pos $pad_high $pb_bus

set cpb_pos [expr {$casbias_pos + [half $bias_l 1] + $gap + [half $cap_l 1]}]
lassign [mos pfet xcpb $cpb_pos $p_bottom 10 $cap_l 1 top] pad_low pad_high
stub [strip $cpb_pos $cap_l 1 0] $p_bottom $vin_bus
stub [strip $cpb_pos $cap_l 1 1] $p_bottom $vin_bus
stub $cpb_pos $pad_high $pb_bus
set p_end [expr {$cpb_pos + [half $cap_l 1]}]

# N-WELL AND TAPS
set nspine_right [expr {$p_end + 0.6}]
vtap nsubdiff nsubdiffcont $spine_left $ntap_low [expr {$ntap_y + 0.5}]
vtap nsubdiff nsubdiffcont $nspine_right $ntap_low [expr {$ntap_y + 0.5}]
htap nsubdiff nsubdiffcont $spine_left [expr {$nspine_right + 0.5}] $ntap_y
htap_li nsubdiff nsubdiffcont $spine_left [expr {$nspine_right + 0.5}] $ntap_low
rect nwell [expr {$spine_left - 0.4}] [expr {$ntap_low - 0.3}] [expr {$nspine_right + 0.9}] [expr {$ntap_y + 0.8}]
via1 [expr {$spine_left + 0.25}] $vin_bus
via1 [expr {$nspine_right + 0.25}] $vin_bus

# RESISTORS
# Segments in series, joined at alternate ends, so that both free ends are at the top, where
# metal1 stubs climb to the band two buses.
proc resistor {name x top segments length first last} {
    set head [expr {$length / 2.0 + 2.05}]
    set y [expr {$top - $head}]
    device sky130_fd_pr__res_high_po_0p35 $name $x $y l $length nx $segments
    for {set k 0} {$k < $segments - 1} {incr k} {
        set x0 [expr {$x + ($k - ($segments - 1) / 2.0) * 0.83 - 0.125}]
        if {$k % 2 == 0} {
            set y0 [expr {$y - $head}]
        } else {
            set y0 [expr {$y + $head - 0.4}]
        }
        rect metal1 $x0 $y0 [expr {$x0 + 0.83 + 0.25}] [expr {$y0 + 0.4}]
    }
    set x0 [expr {$x - ($segments - 1) / 2.0 * 0.83}]
    set x1 [expr {$x + ($segments - 1) / 2.0 * 0.83}]
    stub $x0 [expr {$top - 0.4}] $first
    stub $x1 [expr {$top - 0.4}] $last
    return [list $x0 $x1]
}
set res_top 28.6
lassign [resistor xrshift 101.6 $res_top 10 9.13 $tail_high $shift_bus] shift_first shift_last
lassign [resistor xrgain 112.0 $res_top 10 22.13 $out_low $dio_low] gain_first gain_last

# BUSES
bus $inp_low $inp_x [expr {$pair_last - $pair_pitch}]
bus $inn_low $inn_x [expr {$pair_last - $pair_pitch}]
bus $inp_high $inp_x [expr {$pair_last - $pair_pitch}]
bus $inn_high $inn_x [expr {$pair_last - $pair_pitch}]
bus $drainn_one $drainn_x $pair_last
bus $drainp_one $drainp_x $pair_last
bus $tail_mid $tail_x $pair_last
bus $drainn_two $drainn_x $pair_last
bus $drainp_two $drainp_x $pair_last

# The gnd bus runs on between out and dio as far as XRgain.
bus $gnd_bus [expr {$spine_left + 0.25}] [expr {$gain_last + 0.8}]
bus $dio_low [expr {$mirror_first - $mirror_half}] $gain_last
bus $out_low [expr {$mirror_first - $mirror_half}] [expr {$width - 1.0}]
bus $tail_high $tail_x $shift_first
bus $drainn_high $drainn_x $casinn_pos
bus $drainp_high $drainp_x $casinp_pos
bus $foldn_low $casinn_pos $foldn_x
bus $foldp_low $casinp_pos $foldp_x
bus $shift_bus [strip $casdio_pos $cas_l 1 0] $shift_last
bus $ncas_low $casdio_pos $ncas_x

bus $nb_bus $tail_x_pos [expr {$width - 1.0}]
bus $ncas_gate $cncas_pos $ncas_x
bus $dio_gate $mirror_first $dio_x
bus $vin_bus [expr {$spine_left + 0.25}] [expr {$nspine_right + 0.25}]
bus $foldn_high $row_left $foldn_x
bus $foldp_high $row_left $foldp_x
bus $out_high $casp_pos $out_x
bus $dio_high $casn_pos $dio_x
bus $ncas_high $casbias_pos $ncas_x
bus $pb_bus 1.0 $cpb_pos
bus $pc_bus $casp_pos [expr {$width - 1.0}]

# COLUMNS
hcolumn $tail_x [list $tail_mid $tail_high]
hcolumn $drainn_x [list $drainn_one $drainn_two $drainn_high]
hcolumn $drainp_x [list $drainp_one $drainp_two $drainp_high]
hcolumn $foldn_x [list $foldn_low $foldn_high]
hcolumn $foldp_x [list $foldp_low $foldp_high]
hcolumn $out_x [list $out_low $out_high]
hcolumn $dio_x [list $dio_low $dio_gate $dio_high]
hcolumn $ncas_x [list $ncas_low $ncas_gate $ncas_high]
column $inp_x [list $inp_low $inp_high]
column $inn_x [list $inn_low $inn_high]

# RAILS
# The gnd and vin straps on metal3 take the taps through via stacks every 4 um.
set gnd_start 8.0
rect metal3 $gnd_start 0 $width 2.0
for {set x [expr {$spine_left + 1.0}]} {$x < $spine_right} {set x [expr {$x + 4.0}]} {
    via1 $x [expr {$ptap_y + 0.25}]
    via2 $x [expr {$ptap_y + 0.25}]
}
rect metal3 0 $vin_strap $width $height
for {set x [expr {$spine_left + 1.0}]} {$x < $nspine_right} {set x [expr {$x + 4.0}]} {
    via1 $x [expr {$ntap_y + 0.25}]
    via2 $x [expr {$ntap_y + 0.25}]
}

# PORTS
proc right_pin {name level} {
    global width
    via2 [expr {$width - 1.0}] $level
    edge_pin $name [expr {$width - 2.0}] [expr {$level - 1.0}] $width [expr {$level + 1.0}]
}
edge_pin vin 0 $vin_strap $width $height
edge_pin gnd $gnd_start 0 $width 2.0
edge_pin inp [expr {$inp_x - 1.0}] 0 [expr {$inp_x + 1.0}] 2.0
edge_pin inn [expr {$inn_x - 1.0}] 0 [expr {$inn_x + 1.0}] 2.0
right_pin out $out_low
right_pin nb $nb_bus
via2 1.0 $pb_bus
edge_pin pb 0 [expr {$pb_bus - 1.0}] 2.0 [expr {$pb_bus + 1.0}]
right_pin pc $pc_bus

gds write build/layout/ota.gds
quit -noprompt
