cellname rename (UNNAMED) pullup
source layout/draw.tcl

# DEVICE SIZES
set good_w 4        ;# XMgood, two fingers
set good_l 1
set pull_w 2        ;# XMpull
set pull_l 0.5
set weak_n 8        ;# XRweak1 to XRweak8, one strip each
set weak_l 100
set setn_w 1        ;# XMsetn
set setn_l 0.5
set setp_w 0.42     ;# XMsetp
set setp_l 4

# WEAK LOAD
# The chain runs up the west side. Strip 7 takes good and strip 0 gnd, both at the top.
set res_x 4.0
set res_y [expr {$weak_l / 2.0 + 2.28}]
device sky130_fd_pr__res_high_po_0p35 xrweak $res_x $res_y l $weak_l nx $weak_n guard 0
res_chain $res_x $res_y $weak_n $weak_l
set head_via [expr {$res_y + $weak_l / 2.0 + 1.05}]
set good_head [res_head $res_x $weak_n 7]
set gnd_head [res_head $res_x $weak_n 0]

# PMOS ROW
# XMpull sits next to the chain, XMgood east of it, gates on top, sources down to the n-tap.
set row_bottom [expr {$res_y + $weak_l / 2.0 + 2.05 - 5.01}]
set pull_x 11.0
set pull_y [expr {$row_bottom + $pull_w / 2.0 + 0.18}]
set good_x 14.0
set good_y [expr {$row_bottom + $good_w / 2.0 + 0.18}]
device sky130_fd_pr__pfet_01v8 xmpull $pull_x $pull_y w $pull_w l $pull_l nf 1 guard 0 topc 1 botc 0
device sky130_fd_pr__pfet_01v8 xmgood $good_x $good_y w $good_w l $good_l nf 2 guard 0 topc 1 botc 0
set pull_top [expr {$row_bottom + $pull_w}]
set good_top [expr {$row_bottom + $good_w}]

set ntap_y [expr {$row_bottom - 0.9}]
tap nsubdiff nsubdiffcont 10.3 15.6 $ntap_y
rect nwell 10.0 [expr {$ntap_y - 0.32}] 15.9 [expr {$good_top + 0.8}]
foreach x [list [strip $pull_x $pull_l 1 0] [strip $good_x $good_l 2 0] [strip $good_x $good_l 2 2]] {
    rect metal1 [expr {$x - 0.115}] [expr {$ntap_y + 0.075}] [expr {$x + 0.115}] $row_bottom
}

# SUBSTRATE TAP
set ptap_y [expr {$ntap_y - 2.0}]
tap psubdiff psubdiffcont 10.3 15.6 $ptap_y

# GOOD
# XMgood's drain, XMpull's gate and the chain's top meet on a metal2 column at x 9.
set good_track [expr {$row_bottom + 0.5}]
set pull_pad [expr {$pull_top + 0.38}]
set good_column 9.0
via1 $good_x $good_track
via1 $pull_x $pull_pad
via1 $good_head $head_via
rect metal2 [expr {$good_column - 0.16}] [expr {$good_track - 0.16}] [expr {$good_x + 0.16}] [expr {$good_track + 0.16}]
rect metal2 [expr {$good_column - 0.16}] [expr {$pull_pad - 0.16}] [expr {$pull_x + 0.16}] [expr {$pull_pad + 0.16}]
rect metal2 [expr {$good_column - 0.16}] [expr {$good_track - 0.16}] [expr {$good_column + 0.16}] [expr {$head_via + 0.16}]
rect metal2 [expr {$good_head - 0.16}] [expr {$head_via - 0.16}] [expr {$good_column + 0.16}] [expr {$head_via + 0.16}]

# PB
rect metal1 [expr {[gate $good_x $good_l 2 0] - $good_l / 2.0 + 0.02}] [expr {$good_top + 0.205}] \
    [expr {[gate $good_x $good_l 2 1] + $good_l / 2.0 - 0.02}] [expr {$good_top + 0.435}]
set pb_x [gate $good_x $good_l 2 1]
set pb_pad [expr {$good_top + 0.38}]
via1 $pb_x $pb_pad

# GND
# The chain's free end and the substrate tap meet on metal2 below the PMOS row.
via1 $gnd_head $head_via
via1 10.6 [expr {$ptap_y + 0.25}]
rect metal2 [expr {$gnd_head - 0.16}] [expr {$ptap_y + 0.09}] [expr {$gnd_head + 0.16}] [expr {$head_via + 0.16}]
rect metal2 [expr {$gnd_head - 0.16}] [expr {$ptap_y + 0.09}] 10.76 [expr {$ptap_y + 0.41}]

# SETTLE INVERTER
# Below the substrate tap, XMsetn next to the tap and XMsetp in a well of its own under it, with
# their gate contacts facing. good comes down a metal2 column at x 11.3, and settle leaves for
# the top edge on metal3 west of the gate port.
set inv_x 12.5
set setn_y [expr {$ptap_y - 1.92}]
set setp_y [expr {$setn_y - 2.145}]
device sky130_fd_pr__nfet_01v8 xmsetn $inv_x [expr {$setn_y - 0.155}] \
    w $setn_w l $setn_l nf 1 guard 0 topc 0 botc 1
device sky130_fd_pr__pfet_01v8 xmsetp $inv_x [expr {$setp_y + 0.18}] \
    w $setp_w l $setp_l nf 1 guard 0 topc 1 botc 0
set setn_source [expr {$inv_x - 0.395}]
set setn_drain [expr {$inv_x + 0.395}]
set setp_drain [expr {$inv_x - $setp_l / 2.0 - 0.145}]
set setp_source [expr {$inv_x + $setp_l / 2.0 + 0.145}]

set inv_tap [expr {$setp_y - 2.455}]
tap nsubdiff nsubdiffcont 10.0 15.6 $inv_tap
rect nwell 9.7 [expr {$inv_tap - 0.3}] 15.9 [expr {$setn_y - 1.2}]
rect metal1 [expr {$setn_source - 0.115}] $setn_y [expr {$setn_source + 0.115}] [expr {$ptap_y + 0.18}]
rect metal1 [expr {$setp_source - 0.115}] [expr {$inv_tap + 0.1}] [expr {$setp_source + 0.115}] $setp_y

set good_pad [expr {$setp_y + 0.945}]
set good_drop 11.3
rect metal1 [expr {$good_drop - 0.16}] [expr {$setp_y + 0.415}] [expr {$inv_x + 0.23}] [expr {$good_pad + 0.16}]
rect metal1 [expr {$inv_x - 0.23}] [expr {$setp_y + 0.415}] [expr {$inv_x + 0.23}] [expr {$setn_y - 0.66}]
via1 $good_drop $good_pad
rect metal2 [expr {$good_drop - 0.16}] $good_pad [expr {$good_drop + 0.16}] [expr {$good_track + 0.16}]

set settle_x 13.5
via1 $setp_drain $setp_y
via1 $setn_drain $setn_y
rect metal2 [expr {$setp_drain - 0.16}] [expr {$setp_y - 0.16}] [expr {$settle_x + 0.16}] [expr {$setp_y + 0.16}]
rect metal2 [expr {$settle_x - 0.16}] [expr {$setp_y - 0.16}] [expr {$settle_x + 0.16}] [expr {$setn_y + 0.16}]
rect metal2 [expr {$setn_drain - 0.16}] [expr {$setn_y - 0.16}] [expr {$settle_x + 0.16}] [expr {$setn_y + 0.16}]
set settle_level [expr {$setp_y + 1.045}]
via2 $settle_x $settle_level

set vin_column 15.2
via1 $vin_column [expr {$inv_tap + 0.25}]

# GATE
set pull_drain [strip $pull_x $pull_l 1 1]
set gate_via [expr {$row_bottom + 1.3}]
via12 $pull_drain $gate_via

# VIN
set vin_via [expr {$ntap_y + 0.25}]
via12 $vin_column $vin_via
rect metal2 [expr {$vin_column - 0.16}] [expr {$inv_tap + 0.25}] [expr {$vin_column + 0.16}] $vin_via

# PORTS
# Every port is a metal3 square on the block's edge. The top edge is set by the gate and pb
# ports, the east edge by vin. settle sits on the top edge over the resistor chain.
set top_edge [expr {$res_y + $weak_l / 2.0 + 2.28 + 1.94}]
set east_edge 18.5
rect metal3 14.95 [expr {$vin_via - 0.2}] [expr {$east_edge - 1.0}] [expr {$vin_via + 0.2}]
edge_pin vin [expr {$east_edge - 2.0}] [expr {$vin_via - 1.0}] $east_edge [expr {$vin_via + 1.0}]

rect metal3 [expr {$pull_drain - 0.2}] $gate_via [expr {$pull_drain + 0.2}] [expr {$top_edge - 1.0}]
edge_pin gate [expr {$pull_drain - 1.0}] [expr {$top_edge - 2.0}] [expr {$pull_drain + 1.0}] $top_edge

via2 $gnd_head $head_via
edge_pin gnd 0 [expr {$head_via - 1.4}] 2.0 [expr {$head_via + 0.6}]

set pb_port_x [expr {max($pb_x, $pull_drain + 3.5)}]

# The well runs on under the pb and gate ports, so that pb couples to VIN and not to the
# substrate. Over the substrate it took 0.7 fF to ground, a path for VIN ripple round the
# bias's pb filter.
rect nwell 10.0 [expr {$good_top + 0.5}] [expr {$pb_port_x + 1.5}] $top_edge
rect metal2 [expr {$pb_x - 0.16}] $pb_pad [expr {$pb_x + 0.16}] [expr {$top_edge - 1.0}]
rect metal2 [expr {$pb_x - 0.16}] [expr {$top_edge - 1.16}] [expr {$pb_port_x + 0.16}] [expr {$top_edge - 0.84}]
via2 $pb_port_x [expr {$top_edge - 1.0}]
edge_pin pb [expr {$pb_port_x - 1.0}] [expr {$top_edge - 2.0}] [expr {$pb_port_x + 1.0}] $top_edge

set settle_port_x 8.0
rect metal3 [expr {$settle_port_x - 0.2}] [expr {$settle_level - 0.2}] [expr {$settle_x + 0.2}] [expr {$settle_level + 0.2}]
rect metal3 [expr {$settle_port_x - 0.2}] [expr {$settle_level - 0.2}] [expr {$settle_port_x + 0.2}] [expr {$top_edge - 1.0}]
edge_pin settle [expr {$settle_port_x - 1.0}] [expr {$top_edge - 2.0}] [expr {$settle_port_x + 1.0}] $top_edge

gds write build/layout/pullup.gds
quit -noprompt
