cellname rename (UNNAMED) fbdiv
units microns
source layout/draw.tcl

# FLOORPLAN
set res_x 6.5         ;# centre of the resistor row
set res_y 21.5
set pitch 0.83        ;# stripe pitch of the generator
set head 17.05        ;# far end of a head's metal1 from the row's centre
set ring 17.56        ;# inner edge of the guard ring's li, above and below
set mim_left 12.5     ;# bottom plates' left edge
set mim_x [expr {$mim_left + 46.695}]
set mim_y 30.07

# RESISTOR ROW
# Stripes from the left: dummy, XRbot2, XRbot1, XRtop, XRbot4, XRbot3, dummy. XRtop sits on
# the centre and the bottom string's centroid with it.
set p [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
dict set p l 30
dict set p nx 7
device sky130_fd_pr__res_high_po_0p35 xr $res_x $res_y {*}$p

proc stripe {k} {
    global res_x pitch
    return [expr {$res_x + ($k - 3) * $pitch}]
}

# Metal1 from stripe a to stripe b across their top or bottom heads
proc join_heads {a b end} {
    global res_y head
    if {$end eq "top"} {
        set y0 [expr {$res_y + $head - 0.4}]
    } else {
        set y0 [expr {$res_y - $head}]
    }
    rect metal1 [expr {[stripe $a] - 0.125}] $y0 [expr {[stripe $b] + 0.125}] [expr {$y0 + 0.4}]
}

# Vias with their metal pads
proc via1_at {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.2}] [expr {$x + 0.16}] [expr {$y + 0.2}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.2}] [expr {$x + 0.16}] [expr {$y + 0.2}]
    via via1 $x $y 0.13
}

proc via2_at {x y} {
    rect metal2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    via via2 $x $y 0.2
}

proc via3_at {x y} {
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect metal4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    via via3 $x $y 0.2
}

# SERIES JOINS
# fb at the bottom of XRtop and XRbot1, bot1 across the tops of XRbot1 and XRbot2, bot2 from
# XRbot2 to XRbot3 on metal2 under the heads, bot3 across the tops of XRbot3 and XRbot4.
join_heads 2 3 bottom
join_heads 1 2 top
join_heads 4 5 top

set bot2_y [expr {$res_y - 15.5}]
via1_at [stripe 1] $bot2_y
via1_at [stripe 5] $bot2_y
rect metal2 [expr {[stripe 1] - 0.16}] [expr {$bot2_y - 0.16}] [expr {[stripe 5] + 0.16}] [expr {$bot2_y + 0.16}]

# GROUND ENDS
# The dummies' heads and XRbot4's free end reach the guard ring through li alone.
foreach {k end} {0 top 0 bottom 6 top 6 bottom 4 bottom} {
    if {$end eq "top"} {
        rect li [expr {[stripe $k] - 0.175}] [expr {$res_y + 17.0}] [expr {[stripe $k] + 0.175}] [expr {$res_y + $ring + 0.05}]
    } else {
        rect li [expr {[stripe $k] - 0.175}] [expr {$res_y - $ring - 0.05}] [expr {[stripe $k] + 0.175}] [expr {$res_y - 17.0}]
    }
}

# MIM ARRAY
# Six units of 28.47 um, which together give the 9.8 pF of one 70 um plate. The bottom plates
# (metal3) become one sheet on vout. The top plates are joined down each column by the
# generator and across the columns by a metal4 bar in the row gap.
set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set p w 28.47
dict set p l 28.47
dict set p nx 3
dict set p ny 2
dict set p bconnect 0
device sky130_fd_pr__cap_mim_m3_1 xcff $mim_x $mim_y {*}$p

rect metal3 $mim_left [expr {$mim_y - 29.47}] [expr {$mim_x + 46.695}] [expr {$mim_y + 29.47}]
rect metal4 [expr {$mim_x - 32.52}] [expr {$mim_y - 0.3}] [expr {$mim_x + 31.06}] [expr {$mim_y + 0.3}]

# VOUT
set vout_y [expr {$res_y + 16.0}]
via1_at [stripe 3] $vout_y
rect metal2 [expr {[stripe 3] - 0.16}] [expr {$vout_y - 0.2}] 11.9 [expr {$vout_y + 0.2}]
rect metal3 11.1 [expr {$vout_y - 0.4}] [expr {$mim_left + 0.1}] [expr {$vout_y + 0.4}]
via2_at 11.5 $vout_y

# FB
# One metal2 run under the bottom heads, from the fb port on the left to a metal3 landing
# beside the MIM, where metal4 takes it onto the nearest top plate. The landing keeps 1.3 um
# from the bottom plates, as the MIM rules ask of unrelated metal3.
set fb_y [expr {$res_y - 16.7}]
via1_at [stripe 3] $fb_y
rect metal2 0.3 [expr {$fb_y - 0.2}] 10.3 [expr {$fb_y + 0.2}]
via2_at 1.0 $fb_y
rect metal3 9.6 [expr {$fb_y - 0.4}] 11.2 [expr {$fb_y + 0.4}]
via2_at 10.0 $fb_y
rect metal4 10.5 [expr {$fb_y - 0.4}] [expr {$mim_left + 1.0}] [expr {$fb_y + 0.4}]
via3_at 10.8 $fb_y

# GND
# An li tongue from the guard ring's bottom bar, dropped through metal1 and metal2 to the
# gnd port.
set tie_y [expr {$res_y - $ring - 0.95}]
rect li [expr {$res_x - 1.0}] [expr {$tie_y - 0.45}] [expr {$res_x + 1.0}] [expr {$res_y - $ring + 0.1}]
rect metal1 [expr {$res_x - 1.0}] [expr {$tie_y - 0.4}] [expr {$res_x + 1.0}] [expr {$tie_y + 0.4}]
foreach dx {-0.7 0.7} {
    via mcon [expr {$res_x + $dx}] $tie_y 0.085
}
rect metal2 [expr {$res_x - 1.0}] 0.3 [expr {$res_x + 1.0}] [expr {$tie_y + 0.4}]
via via1 $res_x $tie_y 0.13
foreach dx {-0.5 0.5} {
    via2_at [expr {$res_x + $dx}] 1.0
}

# PORTS
rect metal3 0 [expr {$fb_y - 1.0}] 2.0 [expr {$fb_y + 1.0}]
rect metal3 [expr {$res_x - 2.0}] 0 [expr {$res_x + 2.0}] 2.0
port_label vout 1 metal3 [expr {$mim_x + 44.695}] [expr {$mim_y - 2.0}] [expr {$mim_x + 46.695}] [expr {$mim_y + 2.0}]
port_label fb 2 metal3 0 [expr {$fb_y - 1.0}] 2.0 [expr {$fb_y + 1.0}]
port_label gnd 3 metal3 [expr {$res_x - 2.0}] 0 [expr {$res_x + 2.0}] 2.0

select top cell
file mkdir build/layout
gds write build/layout/fbdiv.gds
quit -noprompt
