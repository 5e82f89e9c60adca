cellname rename (UNNAMED) bias
source layout/draw.tcl

# DEVICE SIZES
# Widths are per finger.
set unit_w 2.9      ;# xdiode_n, xsink_p, xsink_c and the two dummies
set unit_l 2
set ncap_w 12       ;# xcap_n1 four fingers, xcap_n2 two
set pcap_w 14       ;# xcap_p1 four fingers, xcap_p2 two
set pcapc_w 12      ;# xcap_c
set cap_l 10
set pdiode_w 4      ;# xdiode_p
set pdiode_l 1
set cascode_w 4     ;# xcascode
set cascode_l 0.5
set seg_l 100       ;# every filter segment
set drop_l 62       ;# xres_drop1 and xres_drop2
set settle_w 1      ;# xsettle
set settle_l 0.5

# FLOORPLAN
# The nb chain runs up the west side on the substrate, and the pb, pc and drop chains up the
# east side in one n-well on vin. Between them the NMOS devices sit low, near the nb chain's
# free ends, and the PMOS devices high, near the other chains' free ends. Horizontal runs are
# metal3 and vertical ones metal2.
set base 1.0
set seg_y [expr {$base + $seg_l / 2.0 + 2.28}]
set seg_top [expr {$seg_y + $seg_l / 2.0 + 2.05}]
set seg_bottom [expr {$seg_y - $seg_l / 2.0 - 2.05}]
set nb_x 4.4
set pb_x 64.4
set pc_x 71.65
set drop_x 75.58
set mid_x0 14.0
set east_edge 80.0
set top_edge [expr {$seg_top + 2.67}]

# CHAINS
device sky130_fd_pr__res_high_po_0p35 xres_n $nb_x $seg_y l $seg_l nx 10 guard 0
res_chain $nb_x $seg_y 10 $seg_l 1
device sky130_fd_pr__res_high_po_0p35 xres_p $pb_x $seg_y l $seg_l nx 10 guard 0
res_chain $pb_x $seg_y 10 $seg_l
device sky130_fd_pr__res_high_po_0p35 xres_c $pc_x $seg_y l $seg_l nx 4 guard 0
res_chain $pc_x $seg_y 4 $seg_l
set drop_y [expr {$seg_top + 0.23 - $drop_l / 2.0 - 2.28}]
device sky130_fd_pr__res_high_po_0p35 xres_drop $drop_x $drop_y l $drop_l nx 2 guard 0
res_chain $drop_x $drop_y 2 $drop_l

set low_via [expr {$seg_bottom + 1.0}]
set high_via [expr {$seg_top - 1.0}]
set low_bridge [expr {$seg_bottom + 0.2}]
set high_bridge [expr {$seg_top - 0.2}]

# The drop chain ends short of the base, and the n-well's tap sits under it.
set drop_bottom [expr {$drop_y - $drop_l / 2.0 - 2.28}]
set rtap_y [expr {$drop_bottom - 3.0}]
tap nsubdiff nsubdiffcont 74.3 78.4 $rtap_y
rect nwell 59.0 [expr {$base - 0.5}] $east_edge $top_edge

# NMOS ZONE
# xcap_n1 above tap A, then tap B with xcap_n2 and the mirror row on it. Sources and
# capacitor plates drop onto the taps in metal1, gates are strapped on top.
set ntap_a [expr {$base + 1.0}]
tap psubdiff psubdiffcont [expr {$mid_x0 - 1.0}] 56.5 $ntap_a
set n1_bottom [expr {$ntap_a + 1.0}]
set n1_x [expr {$mid_x0 + [half $cap_l 4]}]
device sky130_fd_pr__nfet_01v8 xcap_n1 $n1_x [expr {$n1_bottom + $ncap_w / 2.0 + 0.155}] \
    w $ncap_w l $cap_l nf 4 guard 0 topc 1 botc 0
set n1_top [expr {$n1_bottom + $ncap_w}]
for {set k 0} {$k <= 4} {incr k} {
    set x [strip $n1_x $cap_l 4 $k]
    rect metal1 [expr {$x - 0.115}] [expr {$ntap_a + 0.075}] [expr {$x + 0.115}] $n1_bottom
}
rect metal1 [expr {[gate $n1_x $cap_l 4 0] - $cap_l / 2.0 + 0.02}] [expr {$n1_top + 0.16}] \
    [expr {[gate $n1_x $cap_l 4 3] + $cap_l / 2.0 - 0.02}] [expr {$n1_top + 0.39}]

set ntap_b [expr {$n1_top + 1.1}]
tap psubdiff psubdiffcont [expr {$mid_x0 - 1.0}] 56.5 $ntap_b
set row_bottom [expr {$ntap_b + 1.0}]
set n2_x [expr {$mid_x0 + [half $cap_l 2]}]
device sky130_fd_pr__nfet_01v8 xcap_n2 $n2_x [expr {$row_bottom + $ncap_w / 2.0 + 0.155}] \
    w $ncap_w l $cap_l nf 2 guard 0 topc 1 botc 0
set n2_top [expr {$row_bottom + $ncap_w}]
for {set k 0} {$k <= 2} {incr k} {
    set x [strip $n2_x $cap_l 2 $k]
    rect metal1 [expr {$x - 0.115}] [expr {$ntap_b + 0.075}] [expr {$x + 0.115}] $row_bottom
}
rect metal1 [expr {[gate $n2_x $cap_l 2 0] - $cap_l / 2.0 + 0.02}] [expr {$n2_top + 0.16}] \
    [expr {[gate $n2_x $cap_l 2 1] + $cap_l / 2.0 - 0.02}] [expr {$n2_top + 0.39}]

# MIRROR ROW
# Dummy, xsink_p, xdiode_n, xsink_c, dummy, all sources on the left, so the three share one
# orientation. The dummies are one metal1 fill down to tap B.
set unit_half [half $unit_l 1]
set unit_pitch [expr {2 * $unit_half + 0.7}]
set row_x0 [expr {56.5 - 1.05 - 4 * $unit_pitch - $unit_half}]
set names {dummy_w xsink_p xdiode_n xsink_c dummy_e}
set row_top [expr {$row_bottom + $unit_w}]
set row_centre [expr {$row_bottom + $unit_w / 2.0}]
for {set k 0} {$k < 5} {incr k} {
    set x [expr {$row_x0 + $k * $unit_pitch}]
    set unit_x([lindex $names $k]) $x
    device sky130_fd_pr__nfet_01v8 [lindex $names $k] $x [expr {$row_centre + 0.155}] \
        w $unit_w l $unit_l nf 1 guard 0 topc 1 botc 0
    if {$k == 0 || $k == 4} {
        rect metal1 [expr {$x - $unit_half + 0.03}] [expr {$ntap_b + 0.075}] \
            [expr {$x + $unit_half - 0.03}] [expr {$row_top + 0.39}]
    } else {
        set source [strip $x $unit_l 1 0]
        rect metal1 [expr {$source - 0.115}] [expr {$ntap_b + 0.075}] [expr {$source + 0.115}] $row_bottom
    }
}
rect metal1 [expr {$unit_x(xsink_p) - $unit_l / 2.0 + 0.02}] [expr {$row_top + 0.16}] \
    [expr {$unit_x(xsink_c) + $unit_l / 2.0 - 0.02}] [expr {$row_top + 0.39}]
set diode_drain [strip $unit_x(xdiode_n) $unit_l 1 1]
rect metal1 [expr {$diode_drain - 0.115}] [expr {$row_top - 0.2}] [expr {$diode_drain + 0.115}] [expr {$row_top + 0.3}]
set sink_p_drain [strip $unit_x(xsink_p) $unit_l 1 1]
set sink_c_drain [strip $unit_x(xsink_c) $unit_l 1 1]
via1 $sink_p_drain $row_centre
via1 $sink_c_drain $row_centre

# PMOS ZONE
# xcap_p1 above tap C, then tap D with xcap_p2, xcap_c, xdiode_p and xcascode. xcascode's
# source is csource, so it alone stays off tap D.
# A grounded tap runs between the NMOS zone and the well, so that the nb strap does not see the
# well's edge. Without it nb took 0.9 fF from VIN, a path round the nb filter.
set shield_y [expr {$n2_top + 1.2}]
tap psubdiff psubdiffcont [expr {$mid_x0 - 1.0}] 56.5 $shield_y
set well_bottom [expr {$n2_top + 3.0}]
set ptap_c [expr {$well_bottom + 1.0}]
tap nsubdiff nsubdiffcont [expr {$mid_x0 - 1.0}] 56.5 $ptap_c
set p1_bottom [expr {$ptap_c + 1.0}]
set p1_x $n1_x
device sky130_fd_pr__pfet_01v8 xcap_p1 $p1_x [expr {$p1_bottom + $pcap_w / 2.0 + 0.18}] \
    w $pcap_w l $cap_l nf 4 guard 0 topc 1 botc 0
set p1_top [expr {$p1_bottom + $pcap_w}]
for {set k 0} {$k <= 4} {incr k} {
    set x [strip $p1_x $cap_l 4 $k]
    rect metal1 [expr {$x - 0.115}] [expr {$ptap_c + 0.075}] [expr {$x + 0.115}] $p1_bottom
}
rect metal1 [expr {[gate $p1_x $cap_l 4 0] - $cap_l / 2.0 + 0.02}] [expr {$p1_top + 0.205}] \
    [expr {[gate $p1_x $cap_l 4 3] + $cap_l / 2.0 - 0.02}] [expr {$p1_top + 0.435}]

set ptap_d [expr {$p1_top + 1.1}]
tap nsubdiff nsubdiffcont [expr {$mid_x0 - 1.0}] 56.5 $ptap_d
set p2_bottom [expr {$ptap_d + 1.0}]
set p2_x $n2_x
set c_x [expr {$p2_x + [half $cap_l 2] + 1.0 + [half $cap_l 1]}]
set pd_x [expr {$c_x + [half $cap_l 1] + 1.0 + [half $pdiode_l 1]}]
set cas_x [expr {$pd_x + [half $pdiode_l 1] + 1.0 + [half $cascode_l 1]}]
device sky130_fd_pr__pfet_01v8 xcap_p2 $p2_x [expr {$p2_bottom + $pcap_w / 2.0 + 0.18}] \
    w $pcap_w l $cap_l nf 2 guard 0 topc 1 botc 0
device sky130_fd_pr__pfet_01v8 xcap_c $c_x [expr {$p2_bottom + $pcapc_w / 2.0 + 0.18}] \
    w $pcapc_w l $cap_l nf 1 guard 0 topc 1 botc 0
device sky130_fd_pr__pfet_01v8 xdiode_p $pd_x [expr {$p2_bottom + $pdiode_w / 2.0 + 0.18}] \
    w $pdiode_w l $pdiode_l nf 1 guard 0 topc 1 botc 0
device sky130_fd_pr__pfet_01v8 xcascode $cas_x [expr {$p2_bottom + $cascode_w / 2.0 + 0.18}] \
    w $cascode_w l $cascode_l nf 1 guard 0 topc 1 botc 0
set p2_top [expr {$p2_bottom + $pcap_w}]
set c_top [expr {$p2_bottom + $pcapc_w}]
set small_top [expr {$p2_bottom + $pdiode_w}]
foreach x [list [strip $p2_x $cap_l 2 0] [strip $p2_x $cap_l 2 1] [strip $p2_x $cap_l 2 2] \
        [strip $c_x $cap_l 1 0] [strip $c_x $cap_l 1 1] [strip $pd_x $pdiode_l 1 0]] {
    rect metal1 [expr {$x - 0.115}] [expr {$ptap_d + 0.075}] [expr {$x + 0.115}] $p2_bottom
}
rect metal1 [expr {[gate $p2_x $cap_l 2 0] - $cap_l / 2.0 + 0.02}] [expr {$p2_top + 0.205}] \
    [expr {[gate $p2_x $cap_l 2 1] + $cap_l / 2.0 - 0.02}] [expr {$p2_top + 0.435}]

# The two PMOS diodes join drain to gate over the drain's end.
set pd_drain [strip $pd_x $pdiode_l 1 1]
set cas_drain [strip $cas_x $cascode_l 1 1]
set cas_source [strip $cas_x $cascode_l 1 0]
foreach {x l drain} [list $pd_x $pdiode_l $pd_drain $cas_x $cascode_l $cas_drain] {
    rect metal1 [expr {$x - $l / 2.0 + 0.02}] [expr {$small_top + 0.205}] [expr {$drain + 0.115}] [expr {$small_top + 0.435}]
    rect metal1 [expr {$drain - 0.115}] [expr {$small_top - 0.2}] [expr {$drain + 0.115}] [expr {$small_top + 0.435}]
}
set small_via [expr {$p2_bottom + $pdiode_w / 2.0}]
via1 $pd_drain $small_via
via1 $cas_drain $small_via
via1 $cas_source $small_via
rect nwell [expr {$mid_x0 - 1.5}] $well_bottom 57.0 [expr {$p2_top + 0.9}]

# The well runs on under the pb and pc routes to the east chains, so that those lines couple to
# VIN and not to the substrate. Over the substrate they took 5.5 fF and 3.8 fF to ground, and
# PSR at 1 MHz fell by 1.3 dB.
rect nwell 10.5 $well_bottom $east_edge $top_edge

# ROUTES
# route x0 y0 level x1 y1: via1 at (x0, y0), metal2 up or down to the level, metal3 across to
# x1, metal2 to (x1, y1) and a via1 there.
proc route {x0 y0 level x1 y1} {
    via1 $x0 $y0
    via1 $x1 $y1
    via2 $x0 $level
    via2 $x1 $level
    rect metal2 [expr {$x0 - 0.16}] [expr {min($y0, $level)}] [expr {$x0 + 0.16}] [expr {max($y0, $level)}]
    rect metal2 [expr {$x1 - 0.16}] [expr {min($y1, $level)}] [expr {$x1 + 0.16}] [expr {max($y1, $level)}]
    rect metal3 [expr {min($x0, $x1) - 0.2}] [expr {$level - 0.2}] [expr {max($x0, $x1) + 0.2}] [expr {$level + 0.2}]
}

# nb chain: ibias at strip 0, nmid at the join of strips 3 and 4, nb at strip 9, all low
set ibias_level [expr {$base + 11.0}]
set nmid_level [expr {$base + 8.0}]
set nb_level [expr {$base + 15.0}]
set ibias_head [res_head $nb_x 10 0]
set nb_head [res_head $nb_x 10 9]
set nmid_join [expr {([res_head $nb_x 10 3] + [res_head $nb_x 10 4]) / 2.0}]
route $nmid_join $low_bridge $nmid_level [gate $n1_x $cap_l 4 1] [expr {$n1_top + 0.3}]
route $ibias_head $low_via $ibias_level $unit_x(xdiode_n) [expr {$row_top + 0.3}]
route $nb_head $low_via $nb_level [gate $n2_x $cap_l 2 0] [expr {$n2_top + 0.3}]

# pb, pc and drop chains, all high
set pdiode_level [expr {$p2_top + 3.0}]
set cdiode_level [expr {$p2_top + 4.0}]
set pmid_level [expr {$p2_top + 5.0}]
set csource_level [expr {$p2_top + 7.0}]
set pb_level [expr {$p2_top + 14.0}]
set pc_level [expr {$p2_top + 18.0}]
route [res_head $pb_x 10 0] $high_via $pdiode_level $pd_drain $small_via
route $sink_p_drain $row_centre $pdiode_level $pd_drain $small_via
route [res_head $pc_x 4 0] $high_via $cdiode_level $cas_drain $small_via
route $sink_c_drain $row_centre $cdiode_level $cas_drain $small_via
route [expr {([res_head $pb_x 10 3] + [res_head $pb_x 10 4]) / 2.0}] $high_bridge $pmid_level \
    [expr {[gate $p1_x $cap_l 4 3] + 4.3}] [expr {$p1_top + 0.32}]
route [res_head $drop_x 2 1] $high_via $csource_level $cas_source $small_via
set pb_head [res_head $pb_x 10 9]
set pc_head [res_head $pc_x 4 3]
route $pb_head $high_via $pb_level [expr {[gate $p2_x $cap_l 2 1] + 3.3}] [expr {$p2_top + 0.32}]
route $pc_head $high_via $pc_level [expr {$c_x - 1.2}] [expr {$c_top + 0.32}]

# SETTLE SWITCH
# xsettle sits on the substrate between xcap_n2 and the mirror row, its gate contact below. The
# east end joins the pdiode column, the west end climbs to xcap_p1's gate strap (pmid), and the
# gate leaves for the south edge on metal3.
set sw_x 38.5
set sw_y 24.0
device sky130_fd_pr__nfet_01v8 xsettle $sw_x [expr {$sw_y - 0.155}] \
    w $settle_w l $settle_l nf 1 guard 0 topc 0 botc 1
set sw_west [expr {$sw_x - 0.395}]
set sw_east [expr {$sw_x + 0.395}]
set sw_strap [expr {$sw_y + 0.2}]
via1 $sw_west $sw_strap
via1 $sw_east $sw_strap
rect metal2 [expr {$sw_east - 0.16}] [expr {$sw_strap - 0.16}] [expr {$sink_p_drain + 0.16}] [expr {$sw_strap + 0.16}]
set pmid_pad [expr {$p1_top + 0.32}]
via1 $sw_west $pmid_pad
rect metal2 [expr {$sw_west - 0.16}] $sw_strap [expr {$sw_west + 0.16}] $pmid_pad
set settle_level [expr {$sw_y - 1.14}]
rect metal1 [expr {$sw_x - 0.23}] [expr {$settle_level - 0.16}] [expr {$sw_x + 0.23}] [expr {$sw_y - 0.66}]
via12 $sw_x $settle_level
set settle_x 59.0

# GND
# Tap A and tap B meet on a metal2 column west of the devices, and tap A reaches the strap
# along the south edge through via stacks between the capacitor plates.
set gnd_x [expr {$mid_x0 - 0.25}]
via1 $gnd_x [expr {$ntap_a + 0.25}]
via1 $gnd_x [expr {$ntap_b + 0.25}]
via1 $gnd_x [expr {$shield_y + 0.25}]
rect metal2 [expr {$gnd_x - 0.16}] [expr {$ntap_a + 0.25}] [expr {$gnd_x + 0.16}] [expr {$shield_y + 0.25}]
foreach k {0 1 2 3} {
    via12 [expr {[gate $n1_x $cap_l 4 $k] + 0.5}] [expr {$ntap_a + 0.25}]
}

# VIN
# Taps C and D and the drop chain's far end reach the strap along the north edge on metal2
# columns, as does the resistors' well tap.
set vin_x 56.1
via1 $vin_x [expr {$ptap_c + 0.25}]
via1 $vin_x [expr {$ptap_d + 0.25}]
set strap_y [expr {$top_edge - 1.0}]
rect metal2 [expr {$vin_x - 0.16}] [expr {$ptap_c + 0.25}] [expr {$vin_x + 0.16}] $strap_y
via2 $vin_x $strap_y
set drop_vin [res_head $drop_x 2 0]
via1 $drop_vin $high_via
rect metal2 [expr {$drop_vin - 0.16}] $high_via [expr {$drop_vin + 0.16}] $strap_y
via2 $drop_vin $strap_y
set rtap_x 78.0
via1 $rtap_x [expr {$rtap_y + 0.25}]
rect metal2 [expr {$rtap_x - 0.16}] [expr {$rtap_y + 0.25}] [expr {$rtap_x + 0.16}] $strap_y
via2 $rtap_x $strap_y

# VIN PLATE
# A metal1 plate on VIN lies under the routes above the PMOS zone and the east ports. Without
# it the fringe of the pb, pc and pmid routes went to the substrate, 1.3 to 1.5 fF each, which
# carried VIN ripple round the filters onto lines held to VIN by 1.5 to 3 pF.
set plate_bottom [expr {$p2_top + 1.2}]
rect metal1 [expr {$mid_x0 - 1.0}] $plate_bottom [expr {$east_edge - 0.3}] [expr {$seg_top - 2.8}]
via1 $vin_x [expr {$plate_bottom + 1.0}]

# PORTS
# Every port is metal3 on the block's edge: vin and gnd as straps along the north and south
# edges, ibias and nb on the west edge, pb and pc on the east edge, settle on the south edge
# east of gnd.
edge_pin vin [expr {$mid_x0 - 1.0}] [expr {$top_edge - 2.0}] $east_edge $top_edge
edge_pin gnd [expr {$mid_x0 - 1.0}] 0 57.0 [expr {$ntap_a + 0.6}]
via2 $ibias_head $ibias_level
edge_pin ibias 0 [expr {$ibias_level - 1.0}] 2.0 [expr {$ibias_level + 1.0}]
rect metal3 1.0 [expr {$nb_level - 0.2}] $nb_head [expr {$nb_level + 0.2}]
edge_pin nb 0 [expr {$nb_level - 1.0}] 2.0 [expr {$nb_level + 1.0}]
rect metal3 $pb_head [expr {$pb_level - 0.2}] [expr {$east_edge - 1.0}] [expr {$pb_level + 0.2}]
edge_pin pb [expr {$east_edge - 2.0}] [expr {$pb_level - 1.0}] $east_edge [expr {$pb_level + 1.0}]
rect metal3 $pc_head [expr {$pc_level - 0.2}] [expr {$east_edge - 1.0}] [expr {$pc_level + 0.2}]
edge_pin pc [expr {$east_edge - 2.0}] [expr {$pc_level - 1.0}] $east_edge [expr {$pc_level + 1.0}]
rect metal3 [expr {$sw_x - 0.2}] [expr {$settle_level - 0.2}] [expr {$settle_x + 0.2}] [expr {$settle_level + 0.2}]
rect metal3 [expr {$settle_x - 0.2}] 1.0 [expr {$settle_x + 0.2}] [expr {$settle_level + 0.2}]
edge_pin settle [expr {$settle_x - 1.0}] 0 [expr {$settle_x + 1.0}] 2.0

gds write build/layout/bias.gds
quit -noprompt
