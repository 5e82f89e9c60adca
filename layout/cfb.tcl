cellname rename (UNNAMED) cfb
units microns
source layout/draw.tcl

# FLOORPLAN
set mos_w 8.72
set mos_l 5.6
set stripe_l 100
set mid_y -1.3        ;# mid strap, under the MIM's south edge
set mos_gap 3.335     ;# MIM box to nfet box, room for the mid vias
set res_gap 0.71      ;# nfet box to resistor box
set gnd_y 2.5         ;# li bridge between the substrate rings

# MIM
# The bottom plate (metal3) runs 1.46 past the box on the east, where a
# metal4 strip of its own sits. The top plate is inset 0.395 from the box.
set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set p w 25.06
dict set p l 25.06
lassign [place sky130_fd_pr__cap_mim_m3_1 xmim 0 0 $p] mim_x1 mim_y1 mim_x2 mim_y2

# MOS CAPACITOR
# Gate contact on top only, so source and drain meet below the gate.
set p [sky130::sky130_fd_pr__nfet_01v8_defaults]
dict set p w $mos_w
dict set p l $mos_l
dict set p botc 0
lassign [place sky130_fd_pr__nfet_01v8 xmos [expr {$mim_x2 + $mos_gap}] [expr {$mid_y - 0.33}] $p] \
    mos_x1 mos_y1 mos_x2 mos_y2

# MID RESISTOR ROW
set res_pitch 0.83
set p [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
dict set p l $stripe_l
dict set p nx 20
lassign [place sky130_fd_pr__res_high_po_0p35 xrmid [expr {$mos_x2 + $res_gap}] [expr {$mid_y - 1.645}] $p] \
    res_x1 res_y1 res_x2 res_y2

# SERIES JOINS
# Stripe 0 takes mid at its bottom end and stripe 19 ends on ground at its
# bottom end, so the row is bridged in pairs at the top, offset by one below.
set pad_top [list [expr {$res_y2 - 2.7}] [expr {$res_y2 - 0.595}]]
set pad_bottom [list [expr {$res_y1 + 0.595}] [expr {$res_y1 + 2.7}]]
for {set stripe 0} {$stripe < 19} {incr stripe} {
    set x [expr {$res_x1 + 0.74 + $res_pitch * $stripe}]
    set pads [expr {$stripe % 2 == 0 ? $pad_top : $pad_bottom}]
    rect metal1 [expr {$x - 0.125}] [lindex $pads 0] [expr {$x + $res_pitch + 0.125}] [lindex $pads 1]
}

# MID
# Metal3 from the bottom plate's south edge, then via2 and via1 down to a
# metal1 strap across the foot of source and drain to stripe 0.
set mid_x [expr {$mim_x2 + 2.1}]
rect metal3 [expr {$mid_x - 4.5}] [expr {$mid_y - 0.6}] [expr {$mid_x + 0.4}] [expr {$mim_y1 + 0.3}]
via via2 $mid_x $mid_y 0.2
rect metal2 [expr {$mid_x - 0.3}] [expr {$mid_y - 0.3}] [expr {$mid_x + 1.0}] [expr {$mid_y + 0.3}]
via via1 [expr {$mid_x + 0.7}] $mid_y 0.16
rect metal1 [expr {$mid_x + 0.4}] [expr {$mid_y - 0.2}] [expr {$res_x1 + 0.865}] [expr {$mid_y + 0.25}]

# GROUND
# An li bridge joins the two substrate rings, and stripe 19 lands on the
# resistor ring's east side through a widened li pad.
rect li [expr {$mos_x2 - 0.085}] [expr {$gnd_y - 0.5}] [expr {$res_x1 + 0.085}] [expr {$gnd_y + 0.5}]
rect mcon [expr {$mos_x2 + 0.135}] [expr {$gnd_y - 0.3}] [expr {$res_x1 - 0.135}] [expr {$gnd_y + 0.3}]
rect metal1 [expr {$mos_x2 + 0.035}] [expr {$gnd_y - 0.4}] [expr {$res_x1 - 0.035}] [expr {$gnd_y + 0.4}]
set ring_east [expr {$res_x2 - 0.085}]
rect li [expr {$ring_east - 0.09}] [expr {$res_y1 + 0.745}] [expr {$ring_east + 0.41}] [expr {$res_y1 + 2.545}]
rect mcon [expr {$ring_east + 0.01}] [expr {$res_y1 + 0.945}] [expr {$ring_east + 0.31}] [expr {$res_y1 + 2.345}]
rect metal1 [expr {$res_x2 - 0.865}] [expr {$res_y1 + 0.845}] [expr {$ring_east + 0.41}] [expr {$res_y1 + 2.445}]

# PORTS
set plate_top [expr {$mim_y2 - 0.395}]
rect metal4 [expr {$mim_x1 + 4.0}] [expr {$plate_top - 0.405}] [expr {$mim_x2 - 4.4}] [expr {$plate_top + 1.595}]
port_label top 1 metal4 [expr {$mim_x1 + 4.0}] [expr {$plate_top + 0.595}] [expr {$mim_x2 - 4.4}] [expr {$plate_top + 1.595}]

set mos_xc [expr {($mos_x1 + $mos_x2) / 2}]
rect metal1 [expr {$mos_xc - 1.0}] [expr {$mos_y2 - 0.63}] [expr {$mos_xc + 1.0}] [expr {$mos_y2 + 1.07}]
port_label bot 2 metal1 [expr {$mos_xc - 1.0}] [expr {$mos_y2 + 0.37}] [expr {$mos_xc + 1.0}] [expr {$mos_y2 + 1.07}]

port_label gnd 3 metal1 [expr {$mos_x2 + 0.035}] [expr {$gnd_y - 0.4}] [expr {$res_x1 - 0.035}] [expr {$gnd_y + 0.4}]

gds write build/layout/cfb.gds
quit -noprompt
