# DEVICE SIZES
# Widths are per finger, as the generators take them.
set gm_w 3.3        ;# XMgm
set gm_l 1
set cas_w 3         ;# XMcas, four fingers, and XMcd
set cas_l 0.5
set x_w 4           ;# XMx, two fingers
set x_l 1
set p_w 4           ;# XMp1 to XMp4, separate devices
set p_l 1
set sink_w 2        ;# XMsink, four fingers
set sink_l 2
set rs_l 1.7        ;# XRs
set sh_segments 10  ;# XRsh, series segments summing to sh_l
set sh_l 150
set rf_segments 10  ;# XRf, series segments summing to rf_l
set rf_l 85

source layout/draw.tcl
cellname rename (UNNAMED) a2

proc mos {type name x y w l nf top} {
    if {$top} {
        device sky130_fd_pr__${type}_01v8 $name $x $y w $w l $l nf $nf guard 0 topc 1 botc 0
    } else {
        device sky130_fd_pr__${type}_01v8 $name $x $y w $w l $l nf $nf guard 0 topc 0 botc 1
    }
}

# ROW PLACEMENT
# NMOS row: XMcd, XMcas, dummy, XMgm, XMsink, dummy. PMOS row above it in one n-well: dummy,
# XMcb, XMx, XMp1 to XMp4, dummy. XMsink sits under the XMp devices so that out stays one plate.
set gap 0.7
set p_pitch [expr {2 * [half $p_l 1] + $gap}]
set dp1_x 0
set cb_x [expr {$dp1_x + $p_pitch}]
set mx_x [expr {$cb_x + [half $p_l 1] + $gap + [half $x_l 2]}]
set mp1_x [expr {$mx_x + [half $x_l 2] + $gap + [half $p_l 1]}]
set mp2_x [expr {$mp1_x + $p_pitch}]
set mp3_x [expr {$mp2_x + $p_pitch}]
set mp4_x [expr {$mp3_x + $p_pitch}]
set dp2_x [expr {$mp4_x + $p_pitch}]
set mp_list [list $mp1_x $mp2_x $mp3_x $mp4_x]

set sink_x [expr {($mp2_x + $mp3_x) / 2.0}]
set gm_x [expr {$sink_x - [half $sink_l 4] - $gap - [half $gm_l 1]}]
set dn1_x [expr {$gm_x - 2 * [half $gm_l 1] - $gap}]
set cas_x [expr {$dn1_x - [half $gm_l 1] - $gap - [half $cas_l 4]}]
set cd_x [expr {$cas_x - [half $cas_l 4] - $gap - [half $cas_l 1]}]
set dn2_x [expr {$sink_x + [half $sink_l 4] + $gap + [half $sink_l 1]}]

set n_y 0
set n_mid [expr {$n_y + 0.155}]
set n_top [expr {$n_mid + max($gm_w, $sink_w) / 2.0}]

set p_wmax [expr {max($x_w, $p_w)}]
set p_wmin [expr {min($x_w, $p_w)}]
set p_y [expr {round(($n_top + 1.05 + 0.31 + 0.18 + $p_wmax / 2.0) / 0.005) * 0.005}]
set p_mid [expr {$p_y - 0.18}]
set p_top [expr {$p_mid + $p_wmin / 2.0}]

mos nfet xmcd $cd_x $n_y $cas_w $cas_l 1 0
mos nfet xmcas $cas_x $n_y $cas_w $cas_l 4 0
mos nfet dn1 $dn1_x $n_y $gm_w $gm_l 1 0
mos nfet xmgm $gm_x $n_y $gm_w $gm_l 1 0
mos nfet xmsink $sink_x $n_y $sink_w $sink_l 4 0
mos nfet dn2 $dn2_x $n_y $sink_w $sink_l 1 0

mos pfet dp1 $dp1_x $p_y $p_w $p_l 1 1
mos pfet xmcb $cb_x $p_y $p_w $p_l 1 1
mos pfet xmx $mx_x $p_y $x_w $x_l 2 1
mos pfet xmp1 $mp1_x $p_y $p_w $p_l 1 1
mos pfet xmp2 $mp2_x $p_y $p_w $p_l 1 1
mos pfet xmp3 $mp3_x $p_y $p_w $p_l 1 1
mos pfet xmp4 $mp4_x $p_y $p_w $p_l 1 1
mos pfet dp2 $dp2_x $p_y $p_w $p_l 1 1

# WELL AND TAPS
set p_left [expr {$dp1_x - [half $p_l 1]}]
set p_right [expr {$dp2_x + [half $p_l 1]}]
set ntap_y [expr {$p_mid + $p_wmax / 2.0 + 0.88}]
tap nsubdiff nsubdiffcont $p_left $p_right $ntap_y
rect nwell [expr {$p_left - 0.5}] [expr {$p_mid - $p_wmax / 2.0 - 0.31}] \
    [expr {$p_right + 0.5}] [expr {$ntap_y + 0.7}]

set n_left [expr {$cd_x - [half $cas_l 1]}]
set n_right [expr {$dn2_x + [half $sink_l 1]}]
set gm_bottom [expr {$n_mid - $gm_w / 2.0}]
set sink_bottom [expr {$n_mid - $sink_w / 2.0}]
set ptap_y [expr {min($gm_bottom, $sink_bottom) - 1.2}]
tap psubdiff psubdiffcont $n_left $n_right $ptap_y

# DUMMIES
# Every terminal of a dummy goes to its own tap strip through one metal1 fill.
foreach {x l} [list $dp1_x $p_l $dp2_x $p_l] {
    rect metal1 [expr {$x - [half $l 1] + 0.03}] [expr {$p_mid + $p_w / 2.0 - 0.2}] \
        [expr {$x + [half $l 1] - 0.03}] [expr {$ntap_y + 0.425}]
}
foreach {x l} [list $dn1_x $gm_l $dn2_x $sink_l] {
    rect metal1 [expr {$x - [half $l 1] + 0.03}] [expr {$ptap_y + 0.075}] \
        [expr {$x + [half $l 1] - 0.03}] [expr {$n_mid - $sink_w / 2.0 + 0.56}]
}

# PMOS TRACKS
set x_track [expr {$p_mid + $p_wmin / 2.0 - 0.5}]
set vin_track [expr {$x_track - 0.6}]
set out_top [expr {$vin_track - 0.45}]
set out_bottom [expr {$p_mid - $p_wmin / 2.0 + 0.1}]

# The XMp sources share the vin track's level as psrc, which runs on to XRs.
foreach k {0 1} {
    via1 [strip $dp1_x $p_l 1 $k] $vin_track
}
via1 [strip $cb_x $p_l 1 0] $vin_track
via1 [strip $mx_x $x_l 2 0] $vin_track
via1 [strip $mx_x $x_l 2 2] $vin_track
via1 [strip $mx_x $x_l 2 1] $x_track
foreach x $mp_list {
    via1 [strip $x $p_l 1 0] $vin_track
    for {set y [expr {$out_bottom + 0.2}]} {$y < $out_top - 0.15} {set y [expr {$y + 0.6}]} {
        via1 [strip $x $p_l 1 1] $y
    }
}
rect metal2 [expr {[strip $dp1_x $p_l 1 0] - 0.16}] [expr {$vin_track - 0.16}] \
    [expr {[strip $mx_x $x_l 2 2] + 0.16}] [expr {$vin_track + 0.16}]

# PMOS GATES
set pad_y [expr {$p_top + 0.32}]
rect metal1 [expr {[gate $cb_x $p_l 1 0] - $p_l / 2.0 + 0.02}] [expr {$p_top + 0.205}] \
    [expr {[gate $mx_x $x_l 2 1] + $x_l / 2.0 - 0.02}] [expr {$p_top + 0.435}]
via1 $mx_x [expr {$pad_y + 0.06}]
rect metal2 [expr {$mx_x - 0.16}] [expr {$pad_y + 0.06}] [expr {$mx_x + 0.16}] [expr {$ntap_y + 1.4}]
set pb_y [expr {$ntap_y + 1.1}]

rect metal1 [expr {$mp1_x - $p_l / 2.0 + 0.02}] [expr {$p_top + 0.205}] \
    [expr {$mp4_x + $p_l / 2.0 - 0.02}] [expr {$p_top + 0.435}]
set xgate_x [expr {($mp1_x + $mp2_x) / 2.0}]
via1 $xgate_x [expr {$pad_y + 0.06}]
rect metal2 [expr {$xgate_x - 0.16}] [expr {$x_track - 0.16}] [expr {$xgate_x + 0.16}] [expr {$pad_y + 0.06}]

# NMOS TRACKS
set gnd_track [expr {$n_mid - $sink_w / 2.0 + 0.4}]
set n_out_bottom [expr {$gnd_track + 0.6}]
via1 [strip $dn1_x $gm_l 1 0] $gnd_track
via1 [strip $dn1_x $gm_l 1 1] $gnd_track
via1 [strip $gm_x $gm_l 1 0] $gnd_track
foreach k {0 2 4} {
    via1 [strip $sink_x $sink_l 4 $k] $gnd_track
}
via1 [strip $dn2_x $sink_l 1 0] $gnd_track
via1 [strip $dn2_x $sink_l 1 1] $gnd_track
rect metal2 [expr {[strip $dn1_x $gm_l 1 0] - 0.16}] [expr {$gnd_track - 0.16}] \
    [expr {[strip $dn2_x $sink_l 1 1] + 0.16}] [expr {$gnd_track + 0.16}]

foreach k {1 3} {
    for {set y [expr {$n_out_bottom + 0.2}]} {$y < $n_mid + $sink_w / 2.0 - 0.15} {set y [expr {$y + 0.5}]} {
        via1 [strip $sink_x $sink_l 4 $k] $y
    }
}

# NMOS GATES
# XMgm's drain joins the cascode's outer and middle strips over the dummy on one metal2 run.
# The cascode's two drain strips are x, on a second run lower down.
set gm_drain [strip $gm_x $gm_l 1 1]
set x_low [expr {$n_top - 0.6}]
set x_cas [expr {$n_mid + 0.15}]
via1 $gm_drain $x_low
foreach k {0 2 4} {
    via1 [strip $cas_x $cas_l 4 $k] $x_low
}
rect metal2 [expr {[strip $cas_x $cas_l 4 0] - 0.16}] [expr {$x_low - 0.16}] [expr {$gm_drain + 0.16}] [expr {$x_low + 0.16}]
set x_column [strip $cas_x $cas_l 4 3]
via1 [strip $cas_x $cas_l 4 1] $x_cas
via1 $x_column $x_cas
rect metal2 [expr {[strip $cas_x $cas_l 4 1] - 0.16}] [expr {$x_cas - 0.16}] [expr {$x_column + 0.16}] [expr {$x_cas + 0.16}]

via1 $gm_x [expr {$gm_bottom - 0.355}]
rect metal2 [expr {$gm_x - 0.16}] [expr {$ptap_y - 0.8}] [expr {$gm_x + 0.16}] [expr {$gm_bottom - 0.355}]
rect metal1 [expr {[gate $sink_x $sink_l 4 0] - $sink_l / 2.0 + 0.02}] [expr {$sink_bottom - 0.39}] \
    [expr {[gate $sink_x $sink_l 4 3] + $sink_l / 2.0 - 0.02}] [expr {$sink_bottom - 0.16}]
via1 $sink_x [expr {$sink_bottom - 0.355}]
rect metal2 [expr {$sink_x - 0.16}] [expr {$ptap_y - 0.8}] [expr {$sink_x + 0.16}] [expr {$sink_bottom - 0.355}]

# CASCODE BIAS
# One metal1 strap under XMcd and XMcas carries ncas, with XMcd's drain dropped onto it. A
# metal3 column takes ncas up to XMcb's drain, clear of the x column.
set cas_bottom [expr {$n_mid - $cas_w / 2.0}]
set cd_drain [strip $cd_x $cas_l 1 1]
set ncas_column [expr {[strip $cas_x $cas_l 4 4] + 0.48}]
rect metal1 [expr {[gate $cd_x $cas_l 1 0] - $cas_l / 2.0 + 0.02}] [expr {$cas_bottom - 0.39}] \
    [expr {$ncas_column + 0.16}] [expr {$cas_bottom - 0.16}]
rect metal1 [expr {$cd_drain - 0.13}] [expr {$cas_bottom - 0.39}] [expr {$cd_drain + 0.13}] [expr {$cas_bottom + 0.3}]
set ncas_low [expr {$cas_bottom - 0.275}]
via1 $ncas_column $ncas_low
via2 $ncas_column $ncas_low
set cb_drain [strip $cb_x $p_l 1 1]
set ncas_high [expr {$p_mid - 1.0}]
via1 $cb_drain $ncas_high
via2 $ncas_column $ncas_high
rect metal2 [expr {$ncas_column - 0.19}] [expr {$ncas_high - 0.16}] [expr {$cb_drain + 0.16}] [expr {$ncas_high + 0.16}]
rect metal3 [expr {$ncas_column - 0.2}] $ncas_low [expr {$ncas_column + 0.2}] $ncas_high

# SHIFT RESISTOR
# XRsh sits left of the NMOS row with both free ends at the top. The end nearer XMcd takes
# shift, the far end reaches the gnd track, which is carried left under XMcd and XMcas.
set sh_seg [expr {double($sh_l) / $sh_segments}]
set sh_head [expr {$sh_seg / 2.0 + 2.05}]
set sh_x [expr {$n_left - 1.5 - 0.83 * ($sh_segments - 1) / 2.0 - 0.825}]
set sh_via [expr {$n_mid + 0.3}]
set sh_y [expr {round(($sh_via + 1.0 - $sh_head) / 0.005) * 0.005}]
device sky130_fd_pr__res_high_po_0p35 xrsh $sh_x $sh_y l $sh_seg nx $sh_segments
proc sh_head_x {k} {
    global sh_x sh_segments
    return [expr {$sh_x + ($k - ($sh_segments - 1) / 2.0) * 0.83}]
}
for {set k 0} {$k < $sh_segments - 1} {incr k} {
    if {$k % 2 == 0} {
        set y0 [expr {$sh_y - $sh_head}]
    } else {
        set y0 [expr {$sh_y + $sh_head - 0.4}]
    }
    rect metal1 [expr {[sh_head_x $k] - 0.125}] $y0 [expr {[sh_head_x [expr {$k + 1}]] + 0.125}] [expr {$y0 + 0.4}]
}
set sh_near [sh_head_x [expr {$sh_segments - 1}]]
set sh_far [sh_head_x 0]
set cd_source [strip $cd_x $cas_l 1 0]
via1 $sh_near $sh_via
via1 $cd_source $sh_via
rect metal2 [expr {$sh_near - 0.16}] [expr {$sh_via - 0.16}] [expr {$cd_source + 0.16}] [expr {$sh_via + 0.16}]
via1 $sh_far $sh_via
rect metal2 [expr {$sh_far - 0.16}] [expr {$gnd_track - 0.16}] [expr {$sh_far + 0.16}] [expr {$sh_via + 0.16}]
rect metal2 [expr {$sh_far - 0.16}] [expr {$gnd_track - 0.16}] \
    [expr {[strip $dn1_x $gm_l 1 0] + 0.16}] [expr {$gnd_track + 0.16}]

# SOURCE RESISTOR
# XRs sits in its own n-well ring on vin, right of the PMOS row. Its top head and the
# ring's left bar meet the n-tap's metal1 run, and its bottom head takes psrc.
set rs_x [expr {$p_right + 0.5 + 1.4 + 1.31}]
set rs_y [expr {$x_track - 0.015}]
device sky130_fd_pr__res_high_po_0p35 xrs $rs_x $rs_y l $rs_l n_guard 1
rect metal1 [expr {$p_right - 0.2}] [expr {$ntap_y + 0.075}] [expr {$rs_x + 0.125}] [expr {$ntap_y + 0.425}]
rect viali [expr {$rs_x - 1.13}] [expr {$ntap_y + 0.165}] [expr {$rs_x - 0.96}] [expr {$ntap_y + 0.335}]

set psrc_via [expr {$rs_y - 1.05}]
via1 $rs_x $psrc_via
rect metal2 [expr {[strip $mp1_x $p_l 1 0] - 0.16}] [expr {$vin_track - 0.16}] \
    [expr {$rs_x + 0.16}] [expr {$vin_track + 0.16}]
rect metal2 [expr {$rs_x - 0.16}] [expr {$psrc_via - 0.16}] [expr {$rs_x + 0.16}] [expr {$vin_track + 0.16}]

# FEEDBACK RESISTOR
# Segments in series, with both free ends at the top. The left end is the rf port, which
# the level above joins to out.
set rf_seg [expr {double($rf_l) / $rf_segments}]
set rf_x [expr {$rs_x + 1.31 + 1.0 + 0.83 * ($rf_segments - 1) / 2.0 + 0.825}]
set rf_head_top [expr {$x_track + 0.15}]
set rf_head [expr {$rf_seg / 2.0 + 2.05}]
set rf_y [expr {round(($rf_head_top - $rf_head) / 0.005) * 0.005}]
device sky130_fd_pr__res_high_po_0p35 xrf $rf_x $rf_y l $rf_seg nx $rf_segments
proc head {k} {
    global rf_x rf_segments
    return [expr {$rf_x + ($k - ($rf_segments - 1) / 2.0) * 0.83}]
}
for {set k 0} {$k < $rf_segments - 1} {incr k} {
    if {$k % 2 == 0} {
        set y0 [expr {$rf_y - $rf_head}]
    } else {
        set y0 [expr {$rf_y + $rf_head - 0.4}]
    }
    rect metal1 [expr {[head $k] - 0.125}] $y0 [expr {[head [expr {$k + 1}]] + 0.125}] [expr {$y0 + 0.4}]
}

set rf_via [expr {$rf_head_top - 1.0}]
via1 [head 0] $rf_via
rect metal2 [expr {[head 0] - 0.16}] [expr {$rf_via - 1.0}] [expr {[head 0] + 0.16}] [expr {$rf_via + 0.16}]

# OUT
set out_left [expr {min([strip $mp1_x $p_l 1 1], [strip $sink_x $sink_l 4 1]) - 0.3}]
set out_right [expr {max([strip $mp4_x $p_l 1 1], [strip $sink_x $sink_l 4 3]) + 0.3}]
rect metal2 $out_left $n_out_bottom $out_right $out_top

# X
set x_last [head [expr {$rf_segments - 1}]]
via1 $x_last $x_track
rect metal2 [expr {min($x_column, [strip $mx_x $x_l 2 1]) - 0.19}] [expr {$x_track - 0.16}] \
    [expr {$x_last + 0.16}] [expr {$x_track + 0.16}]
via2 $x_column $x_track
via2 $x_column $x_cas
rect metal3 [expr {$x_column - 0.2}] $x_cas [expr {$x_column + 0.2}] $x_track

# PORTS
set ports {}
proc pin {name layer x0 y0 x1 y1} {
    global ports
    box [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c $layer
    lappend ports $name
    port make [llength $ports]
}
pin vin metal2 [expr {[strip $dp1_x $p_l 1 0] - 0.16}] [expr {$vin_track - 0.16}] \
    [expr {[strip $dp1_x $p_l 1 0] + 0.16}] [expr {$vin_track + 0.16}]
pin gnd metal2 [expr {[strip $dn1_x $gm_l 1 0] - 0.16}] [expr {$gnd_track - 0.16}] \
    [expr {[strip $dn1_x $gm_l 1 0] + 0.16}] [expr {$gnd_track + 0.16}]
pin in metal2 [expr {$gm_x - 0.16}] [expr {$ptap_y - 0.8}] [expr {$gm_x + 0.16}] [expr {$ptap_y - 0.4}]
pin out metal2 $out_left $n_out_bottom $out_right $out_top
pin nb metal2 [expr {$sink_x - 0.16}] [expr {$ptap_y - 0.8}] [expr {$sink_x + 0.16}] [expr {$ptap_y - 0.4}]
pin pb metal2 [expr {$mx_x - 0.16}] [expr {$ntap_y + 1.0}] [expr {$mx_x + 0.16}] [expr {$ntap_y + 1.4}]
pin rf metal2 [expr {[head 0] - 0.16}] [expr {$rf_via - 1.0}] [expr {[head 0] + 0.16}] [expr {$rf_via - 0.6}]

gds write build/layout/a2.gds
quit -noprompt
