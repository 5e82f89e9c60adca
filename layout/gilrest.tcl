# Gilrest assembled from the drawn blocks. Every inter-block wire is drawn here: metal4
# runs north-south and metal5 east-west, so that wires of different nets cross only between
# those two layers. The gate net is one metal5 bus from C_FB's plate to the pass array.

source layout/draw.tcl

# LEAVES
gds readonly true
foreach leaf {bias ota a1 fbdiv cfb an pullup a2 pass} {
    gds read build/layout/$leaf.gds
}
load gilrest -silent
snap internal
drc off

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Leaf origins in the top cell
array set origin {
    bias   {8 200}
    ota    {102 200}
    a1     {229 226.6}
    fbdiv  {271 200}
    cfb    {8 67.25}
    an     {116.415 67.25}
    pullup {164 12}
    a2     {204.41 114.2}
    pass   {291 12}
}

foreach leaf [array names origin] {
    lassign $origin($leaf) x y
    box [um $x] [um $y] [um $x] [um $y]
    getcell $leaf child 0 0
}

# Port points of the leaves, in their own coordinates. The front-end leaves bring every port
# to their edge on metal3. A_N, C_FB and A2 have theirs inside, on metal1 or metal2, and the
# point given there is a via landing clear of the leaf's other metal.
array set port {
    bias,vin {46.5 107}      bias,gnd {35 1.3}       bias,ibias {1 12}
    bias,nb {1 16}           bias,pb {79 78.2}       bias,pc {79 82.2}
    bias,settle {59 1}
    ota,vin {59.5 77.5}      ota,gnd {63.5 1}        ota,inp {2.5 1}
    ota,inn {5.5 1}          ota,out {118 32.8}      ota,nb {118 50.9}
    ota,pb {1 73.1}          ota,pc {118 73.9}
    a1,vin {16.75 21.5}      a1,gnd {16.75 1}        a1,in {1 6.2}
    a1,out {32.5 9.6}        a1,nb {32.5 5}          a1,pb {1 17}
    a1,pc {32.5 17.8}
    fbdiv,vout {104.89 30.07} fbdiv,fb {1 4.8}       fbdiv,gnd {6.5 1}
    pullup,vin {17.5 98.67}  pullup,gate {11.395 105.5}
    pullup,gnd {1 102.93}    pullup,pb {14.895 105.5}    pullup,settle {8 105.5}
    an,vin {-19.5 9.4}       an,gnd {-19.5 -3.0}     an,nb {23.6 0}
    an,pb {-14.0 18.2}       an,out {-24.0 7.5}      an,fb {22.0 3.4}
    cfb,bot {32.31 9.07}     cfb,gnd {36.18 2.5}
    a2,vin {-0.41 6.065}     a2,gnd {3.09 -0.445}    a2,in {5.335 -2.6}
    a2,nb {11.55 -2.6}       a2,pb {5.205 9.245}     a2,out {13.2 2.885}
    a2,rf {24.385 5.2}
}

# A leaf's point in top-cell coordinates
proc at {leaf x y} {
    global origin
    lassign $origin($leaf) ox oy
    return [list [expr {$ox + $x}] [expr {$oy + $y}]]
}

proc pt {leaf name} {
    global port
    return [at $leaf {*}$port($leaf,$name)]
}

# VIAS
proc v1 {x y} {
    square metal1 $x $y 0.16
    square metal2 $x $y 0.16
    square via1 $x $y 0.13
}

proc v2 {x y} {
    square metal2 $x $y 0.19
    square metal3 $x $y 0.25
    square via2 $x $y 0.14
}

proc v3 {x y} {
    square metal3 $x $y 0.25
    square metal4 $x $y 0.25
    square via3 $x $y 0.16
}

proc v4 {x y} {
    square metal4 $x $y 0.59
    square metal5 $x $y 0.8
    square via4 $x $y 0.59
}

# Stack from a metal up to another at one point
proc stack {point from to} {
    lassign $point x y
    for {set level $from} {$level < $to} {incr level} {
        v$level $x $y
    }
}

# A stack from a port's metal up to metal4, a metal4 riser to a metal5 track at y, and a via4
proc riser {point from y} {
    lassign $point x y0
    stack $point $from 4
    north $x $y0 $y
    v4 $x $y
}

# A metal3 jog from a port to x, then a riser from there to a metal5 track at y
proc jog {point x y} {
    lassign $point x0 y0
    wire3 $x0 $y0 $x $y0
    riser [list $x $y0] 3 $y
}

# WIRES
# Metal4 signal wires are 0.4 wide, metal5 ones 1.6.
proc north {x y0 y1 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect metal4 [expr {$x - $half}] [expr {min($y0, $y1)}] [expr {$x + $half}] [expr {max($y0, $y1)}]
}

proc east {y x0 x1 {width 1.6}} {
    set half [expr {$width / 2.0}]
    rect metal5 [expr {min($x0, $x1)}] [expr {$y - $half}] [expr {max($x0, $x1)}] [expr {$y + $half}]
}

proc wire3 {x0 y0 x1 y1 {width 0.6}} {
    set half [expr {$width / 2.0}]
    rect metal3 [expr {min($x0, $x1) - $half}] [expr {min($y0, $y1) - $half}] \
        [expr {max($x0, $x1) + $half}] [expr {max($y0, $y1) + $half}]
}

# CHANNEL TRACKS
# Metal5 tracks between the two rows. nb lies between two ground tracks, away from every line
# that follows VIN. pb and pc run above the top row instead, and the bottom row takes nb along
# the bottom edge, so that no VIN-referred wire crosses nb.
set track_gnd 198.0
set track_nb 194.4
set track_shield 190.8
set track_vin 187.2
set track_vref 172.0
set track_fb 176.0
set track_a1o 179.5
set track_pc 284.5
set track_pb 288.1
set track_pb_low 166.0
set track_nb_low 8.5

# Rails
set rail_gnd 2.0
set rail_vin 312.0
set x_gnd 3.0
set x_vin 6.0

# GROUND
east $rail_gnd 0 245 4.0
east $track_gnd $x_gnd 278
east $track_shield $x_gnd 278
north $x_gnd $rail_gnd $track_gnd 1.2
v4 $x_gnd $rail_gnd
v4 $x_gnd $track_shield
v4 $x_gnd $track_gnd

foreach leaf {bias ota fbdiv a1} {
    riser [pt $leaf gnd] 3 $track_gnd
}

# Bottom row to the ground rail
riser [pt an gnd] 2 $rail_gnd

set cfb_gnd [pt cfb gnd]
stack $cfb_gnd 1 4
north [lindex $cfb_gnd 0] $rail_gnd 82.3
v4 [lindex $cfb_gnd 0] $rail_gnd

riser [pt pullup gnd] 3 $rail_gnd

riser [pt a2 gnd] 2 $rail_gnd

# VIN
# The pass array's source spine carries the load current. The other blocks take VIN from a
# strap at the spine's top, through the channel track and the top rail.
lassign [at pass -37 0] spine_x0
lassign [at pass -3 116.32] spine_x1 spine_top
foreach layer {metal2 metal3 metal4} {
    rect $layer $spine_x0 0 $spine_x1 12.5
}
rect metal4 [expr {$spine_x1 - 4}] [expr {$spine_top - 0.5}] $spine_x1 $track_vin
east $track_vin $x_vin $spine_x1
for {set x [expr {$spine_x1 - 3.2}]} {$x < $spine_x1 - 0.5} {set x [expr {$x + 1.6}]} {
    v4 $x $track_vin
}
east $rail_vin $x_vin 262 4.0
north $x_vin $track_vin $rail_vin 1.2
v4 $x_vin $track_vin
v4 $x_vin $rail_vin

foreach leaf {bias ota a1} {
    set point [pt $leaf vin]
    if {$leaf eq "a1"} {
        set point [at a1 29.5 21.5]
    }
    stack $point 3 4
    north [lindex $point 0] [lindex $point 1] $rail_vin
    v4 [lindex $point 0] $rail_vin
}

riser [pt an vin] 2 $track_vin

riser [pt pullup vin] 3 $track_vin

riser [pt a2 vin] 2 $track_vin

# VOUT
# The divider senses VOUT at the top of the drain spine.
lassign [at pass 44.725 0] vout_x0
lassign [at pass 78.725 116.32] vout_x1 vout_top
foreach layer {metal2 metal3 metal4} {
    rect $layer $vout_x0 0 $vout_x1 12.5
}
set sense_x [expr {$vout_x1 + 10.3}]
set point [pt fbdiv vout]
wire3 [lindex $point 0] [lindex $point 1] $sense_x [lindex $point 1]
v3 $sense_x [lindex $point 1]
rect metal4 [expr {$vout_x1 - 3}] [expr {$vout_top - 1.0}] [expr {$sense_x + 0.2}] [expr {$vout_top + 0.5}]
north $sense_x $vout_top [lindex $point 1]

# BIAS LINES
# nb: the bias's west port feeds the channel track for the error amplifier and A1, and a
# track along the bottom edge for A_N and A2.
set nb_bias [pt bias nb]
stack $nb_bias 3 4
north [lindex $nb_bias 0] [lindex $nb_bias 1] $track_nb
v4 [lindex $nb_bias 0] $track_nb
east $track_nb [lindex $nb_bias 0] [lindex [at a1 36.5 0] 0]

set nb_ota [pt ota nb]
set x [expr {[lindex $nb_ota 0] + 1.5}]
jog $nb_ota $x $track_nb

set nb_a1 [pt a1 nb]
set x [expr {[lindex $nb_a1 0] + 4.0}]
jog $nb_a1 $x $track_nb

set x_nb 0.8
wire3 $x_nb [lindex $nb_bias 1] [lindex $nb_bias 0] [lindex $nb_bias 1]
v3 $x_nb [lindex $nb_bias 1]
north $x_nb $track_nb_low [lindex $nb_bias 1]
v4 $x_nb $track_nb_low
set point [pt a2 nb]
east $track_nb_low $x_nb [lindex $point 0]
foreach leaf {an a2} {
    set point [pt $leaf nb]
    stack $point 2 4
    north [lindex $point 0] $track_nb_low [lindex $point 1]
    v4 [lindex $point 0] $track_nb_low
}

# pb: the bias's east port feeds a track above the top row and, down the east edge, a track
# over the bottom row. The error amplifier, A1 and A2 take pb through local filters (below);
# A_N and the pull-up take it straight from the tracks.
set pb_bias [pt bias pb]
set x [expr {[lindex $pb_bias 0] + 3}]
jog $pb_bias $x $track_pb
set x_pb [expr {$sense_x + 12.0}]
east $track_pb $x $x_pb
set pb_x $x

north $x_pb $track_pb_low $track_pb
v4 $x_pb $track_pb
v4 $x_pb $track_pb_low

# A metal2 extension takes A_N's pb landing clear of its input capacitor.
set pb_an [pt an pb]
set x [expr {[lindex $pb_an 0] - 2.3}]
rect metal2 [expr {$x - 0.19}] [expr {[lindex $pb_an 1] - 0.2}] [lindex $pb_an 0] [expr {[lindex $pb_an 1] + 0.2}]
stack [list $x [lindex $pb_an 1]] 2 4
north $x [lindex $pb_an 1] $track_pb_low
v4 $x $track_pb_low
east $track_pb_low $x $x_pb

riser [pt pullup pb] 3 $track_pb_low

# LOCAL PB FILTERS
# The error amplifier's folding sources, A1's source and A2's XMx turn any difference between
# pb and VIN at 5 MHz into gate error, and the tracks' capacitance to the substrate makes one.
# Each of the three takes pb through 100 kOhm, four res_high_po_0p35 strips of 25 um, and A1
# and A2 get a 0.6 pF MIM to VIN behind it. The folding sources' own gate capacitance to VIN
# does that for the error amplifier.
set res [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
dict set res l 25
dict set res nx 4
dict set res guard 0
set mim [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set mim w 17
dict set mim l 17

# Strip k's centre, and the met1 bars that chain the four strips with both free ends at the
# top (ends 0) or at the bottom (ends 1).
proc strip_x {x k} {
    return [expr {$x + 0.175 + 0.83 * $k}]
}
proc chain {x y ends} {
    for {set k 0} {$k < 3} {incr k} {
        set x0 [expr {[strip_x $x $k] - 0.125}]
        set x1 [expr {[strip_x $x [expr {$k + 1}]] + 0.125}]
        if {($k + $ends) % 2 == 0} {
            rect metal1 $x0 [expr {$y + 0.03}] $x1 [expr {$y + 0.43}]
        } else {
            rect metal1 $x0 [expr {$y + 28.73}] $x1 [expr {$y + 29.13}]
        }
    }
}

# Error amplifier: ends at the top, strip 0 on pb and strip 3 on pb_ota.
set rx 93.0
set ry 243.0
place sky130_fd_pr__res_high_po_0p35 xrpbo $rx $ry $res
chain $rx $ry 0
lassign [pt ota pb] px py
set x0 [strip_x $rx 0]
set x3 [strip_x $rx 3]
rect metal1 [expr {$x3 - 0.16}] [expr {$ry + 28.0}] [expr {$x3 + 0.16}] [expr {$py + 0.16}]
v1 $x3 $py
set x [expr {$px - 1.4}]
rect metal2 [expr {$x3 - 0.16}] [expr {$py - 0.16}] $x [expr {$py + 0.16}]
v2 $x $py
wire3 $x $py $px $py
set y [expr {[lindex $pb_bias 1] - 1.9}]
rect metal1 [expr {$x0 - 0.16}] [expr {$ry + 28.0}] [expr {$x0 + 0.16}] [expr {$y + 0.16}]
v1 $x0 $y
rect metal2 $pb_x [expr {$y - 0.16}] [expr {$x0 + 0.16}] [expr {$y + 0.16}]
v2 $pb_x $y
wire3 $pb_x $y $pb_x [lindex $pb_bias 1]

# A1: above A1, ends at the bottom, strip 0 on pb and strip 3 on pb_a1; the MIM east of it.
lassign [pt a1 pb] px py
set rx [expr {$px + 1.5}]
set ry 251.0
place sky130_fd_pr__res_high_po_0p35 xrpb1 $rx $ry $res
chain $rx $ry 1
set land [expr {$ry - 0.8}]
set x0 [strip_x $rx 0]
set x3 [strip_x $rx 3]
foreach x [list $x0 $x3] {
    rect metal1 [expr {$x - 0.16}] [expr {$land - 0.16}] [expr {$x + 0.16}] [expr {$ry + 1.0}]
    stack [list $x $land] 1 4
}
north $x0 $land $track_pb
v4 $x0 $track_pb
north $x3 $py $land
rect metal4 $px [expr {$py - 0.2}] [expr {$x3 + 0.2}] [expr {$py + 0.2}]
v3 $px $py
set mx [expr {$rx + 5.0}]
set my [expr {$ry + 1.0}]
place sky130_fd_pr__cap_mim_m3_1 xcpb1 $mx $my $mim
rect metal4 [expr {$x3 - 0.2}] [expr {$my + 1.0}] [expr {$mx + 1.0}] [expr {$my + 2.0}]
rect metal4 [expr {$x3 - 0.2}] [expr {$land - 0.25}] [expr {$x3 + 0.2}] [expr {$my + 2.0}]
set a1_vin_x [expr {[lindex [at a1 29.5 0] 0]}]
rect metal4 [expr {$mx + 18.36}] [expr {$my + 8.0}] [expr {$a1_vin_x + 0.2}] [expr {$my + 8.8}]

# A2: above A2, ends at the bottom, strip 0 on pb and strip 3 on pb_a2 through a metal2 jog to
# A2's pb stub; the MIM east of a1o's riser.
lassign [pt a2 pb] sx sy
set jog_y [expr {$sy + 2.6}]
rect metal2 [expr {$sx - 0.16}] $sy [expr {$sx + 0.16}] [expr {$jog_y + 0.19}]
set rx 191.0
set ry 130.0
place sky130_fd_pr__res_high_po_0p35 xrpb2 $rx $ry $res
chain $rx $ry 1
set x0 [strip_x $rx 0]
set x3 [strip_x $rx 3]
set mx 212.0
set my 128.0
rect metal1 [expr {$x3 - 0.16}] [expr {$jog_y - 0.16}] [expr {$x3 + 0.16}] [expr {$ry + 1.0}]
v1 $x3 $jog_y
rect metal2 [expr {$x3 - 0.16}] [expr {$jog_y - 0.19}] [expr {$mx + 1.0}] [expr {$jog_y + 0.19}]
stack [list [expr {$mx + 0.8}] $jog_y] 2 4
rect metal4 [expr {$mx + 0.5}] [expr {$jog_y - 0.25}] [expr {$mx + 1.1}] [expr {$my + 1.0}]
set land [expr {$ry - 1.2}]
rect metal1 [expr {$x0 - 0.16}] [expr {$land - 0.16}] [expr {$x0 + 0.16}] [expr {$ry + 1.0}]
stack [list $x0 $land] 1 4
north $x0 $land $track_pb_low
v4 $x0 $track_pb_low
place sky130_fd_pr__cap_mim_m3_1 xcpb2 $mx $my $mim
north [expr {$mx + 18.6}] [expr {$my + 1.0}] $track_pb_low
v3 [expr {$mx + 18.6}] $track_pb_low

# The pb and pc tracks run over metal3 plates on VIN, so that their capacitance goes to VIN
# and not to the substrate. VIN risers that cross a plate are tied to it.
rect metal3 94 [expr {$track_pc - 3.0}] [expr {$x_pb - 2.0}] [expr {$track_pb + 3.0}]
rect metal3 [expr {[lindex $pb_an 0] - 1.0}] [expr {$track_pb_low - 2.5}] [expr {$x_pb + 2.5}] [expr {$track_pb_low + 2.5}]
v3 [lindex [pt ota vin] 0] $track_pc
v3 [lindex [at a1 29.5 0] 0] $track_pc
foreach leaf {pullup a2} {
    v3 [lindex [pt $leaf vin] 0] $track_pb_low
}

# pc: only the error amplifier and A1 take it, from the track above the top row.
set pc_bias [pt bias pc]
set x [expr {[lindex $pc_bias 0] + 5.5}]
jog $pc_bias $x $track_pc
set pc_start $x

set pc_ota [pt ota pc]
set x [expr {[lindex $pc_ota 0] + 3.5}]
jog $pc_ota $x $track_pc

set pc_a1 [pt a1 pc]
set x [expr {[lindex $pc_a1 0] + 2.5}]
jog $pc_a1 $x $track_pc
east $track_pc $pc_start $x

# settle: from the pull-up's top edge to the bias's south edge, on a track of its own between the
# rows. The line is held at ground once the bias is good, so it may cross the channel's tracks.
set track_settle 150.0
riser [pt pullup settle] 3 $track_settle
riser [pt bias settle] 3 $track_settle
east $track_settle [lindex [pt bias settle] 0] [lindex [pt pullup settle] 0]

# SIGNAL PATH
# VREF and fb reach the error amplifier's pair from below, on tracks of their own.
set vref_ota [pt ota inp]
stack $vref_ota 3 4
north [lindex $vref_ota 0] [lindex $vref_ota 1] $track_vref
v4 [lindex $vref_ota 0] $track_vref
east $track_vref 0 [lindex $vref_ota 0]

set fb_ota [pt ota inn]
set fb_div [pt fbdiv fb]
set x [expr {[lindex [at ota 119 0] 0] + 3.5}]
stack $fb_ota 3 4
north [lindex $fb_ota 0] [lindex $fb_ota 1] $track_fb
v4 [lindex $fb_ota 0] $track_fb
jog $fb_div $x $track_fb
east $track_fb [lindex $fb_ota 0] $x

# eo: the error amplifier's output faces A1's input.
wire3 {*}[pt ota out] {*}[pt a1 in] 0.6

# a1o: A1's east side to A2's input stub.
set a1o [pt a1 out]
set x [expr {[lindex $a1o 0] + 6.5}]
jog $a1o $x $track_a1o
set a2_in [pt a2 in]
stack $a2_in 2 4
north [lindex $a2_in 0] [lindex $a2_in 1] $track_a1o
v4 [lindex $a2_in 0] $track_a1o
east $track_a1o [lindex $a2_in 0] $x

# GATE
# One metal5 bus just above A_N's input plate, to a stack beside the pass array's gate strip.
# Magic refuses via4 over the plates' own contacts, so a metal4 tongue leaves the top edge of
# A_N's plate, and a metal4 riser leaves C_FB's top tab.
set gate_y [lindex [at an 0 48.3] 1]
lassign [at pass -40 0] strip_x
set gate_x [expr {$strip_x - 4.0}]
lassign [at cfb 12 25.66] tab_x tab_y
east $gate_y [expr {$tab_x - 1}] [expr {$gate_x + 1.5}] 2.0
north $tab_x $tab_y $gate_y 1.2
v4 $tab_x $gate_y
lassign [at an -4 46.3] x0 y0
lassign [at an 4 0] x1
rect metal4 $x0 $y0 $x1 [expr {$gate_y + 0.6}]
v4 [expr {$x0 + 1.5}] $gate_y
v4 [expr {$x1 - 1.5}] $gate_y
rect metal1 [expr {$gate_x - 0.6}] [expr {$gate_y - 0.6}] [expr {$strip_x + 0.3}] [expr {$gate_y + 0.6}]
stack [list $gate_x $gate_y] 1 5

stack [pt a2 out] 2 5
riser [pt a2 rf] 2 $gate_y

riser [pt pullup gate] 3 $gate_y

# AN_OUT
# A_N's output and feedback ends join C_FB's lower end on metal5, with a grounded metal5
# shield between this line and the gate bus.
set out_y [lindex [pt an out] 1]
set an_out [pt an out]
stack $an_out 3 5
set an_fb [pt an fb]
stack $an_fb 2 4
north [lindex $an_fb 0] [lindex $an_fb 1] $out_y
v4 [lindex $an_fb 0] $out_y
set cfb_bot [pt cfb bot]
stack $cfb_bot 1 4
north [lindex $cfb_bot 0] [lindex $cfb_bot 1] $out_y 1.2
v4 [lindex $cfb_bot 0] $out_y
east $out_y [lindex $cfb_bot 0] [lindex $an_fb 0]

set shield_y [expr {$out_y + 7.5}]
east $shield_y [expr {[lindex $cfb_bot 0] - 1}] [expr {[lindex $an_fb 0] + 1}]
v4 [lindex $cfb_gnd 0] $shield_y

# PINS
proc pin {name index layer x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c $layer
    port make $index
}

lassign [pt bias ibias] x y
rect metal3 0 [expr {$y - 0.7}] $x [expr {$y + 0.7}]
pin vin 1 metal4 $spine_x0 0 $spine_x1 2
pin vout 2 metal4 $vout_x0 0 $vout_x1 2
pin vref 3 metal5 0 [expr {$track_vref - 0.8}] 2 [expr {$track_vref + 0.8}]
pin ibias 4 metal3 0 [expr {$y - 0.7}] 2 [expr {$y + 0.7}]
pin gnd 5 metal5 10 0 40 4

select top cell
gds write build/layout/gilrest.gds
lef write build/layout/gilrest.lef -hide
quit -noprompt
