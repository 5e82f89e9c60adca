proc place_box {x0 y0 x1 y1} {
    box [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
}

proc rect {layer x0 y0 x1 y1} {
    place_box $x0 $y0 $x1 $y1
    paint $layer
}

proc stack {layers vias x0 y0 x1 y1 inset} {
    foreach layer $layers {
        rect $layer $x0 $y0 $x1 $y1
    }

    # Stacked via areas came out of the GDS writer with misaligned via2 cuts,
    # so the via types take turns in stripes 2 um wide instead.
    set count [llength $vias]
    set stripe 0
    for {set x [expr {$x0 + $inset}]} {$x + 2.0 <= $x1 - $inset} {set x [expr {$x + 2.5}]} {
        rect [lindex $vias [expr {$stripe % $count}]] $x [expr {$y0 + $inset}] [expr {$x + 2.0}] [expr {$y1 - $inset}]
        incr stripe
    }
}

drc off
snap internal
load pass

# GEOMETRY
set fingers 75
set pitch 0.54
set columns [expr {$fingers + 1}]
set ring_x1 41.725
set ring_h 11.83
set half 5.83

# Outer buses carry 25 mA, inner buses 50 mA and spines 100 mA, at 1 mA per um
# on each of met1 to met3 (met4 of the spines is taken the same).
set bus_outer 9.0
set bus_inner 17.0
set spine 34.0
set gap 3.0

set row_y {}
set y $bus_outer
for {set row 0} {$row < 4} {incr row} {
    lappend row_y [expr {$y + 0.085}]
    set y [expr {$y + $ring_h + $bus_inner}]
}
set top [expr {[lindex $row_y 3] - 0.085 + $ring_h + $bus_outer}]

set vin_x0 [expr {-$gap - $spine}]
set vin_x1 [expr {-$gap}]
set vout_x0 [expr {$ring_x1 + $gap}]
set vout_x1 [expr {$vout_x0 + $spine}]
set gate_x0 [expr {$vin_x0 - 3.0}]
set gate_x1 [expr {$vin_x0 - 1.0}]

# DEVICES
set p [sky130::sky130_fd_pr__pfet_01v8_defaults]
dict set p w 10
dict set p l 0.25
dict set p nf $fingers
for {set row 0} {$row < 4} {incr row} {
    place_box 0 [lindex $row_y $row] 0 [lindex $row_y $row]
    magic::gencell sky130::sky130_fd_pr__pfet_01v8 row[expr {$row + 1}] {*}$p
}

rect nwell -0.265 [expr {[lindex $row_y 0] - 0.265}] 41.905 [expr {[lindex $row_y 3] + 11.925}]

# ROW STRAPS
# Rows 1 and 3 have vin below them and rows 2 and 4 above, so an inner bus serves two rows.
for {set row 0} {$row < 4} {incr row} {
    set y0 [lindex $row_y $row]
    set vin_below [expr {$row % 2 == 0}]

    # gate, top and bottom
    rect metal1 $gate_x0 [expr {$y0 + 0.25}] 40.945 [expr {$y0 + 0.665}]
    rect metal1 $gate_x0 [expr {$y0 + 10.995}] 41.005 [expr {$y0 + 11.41}]

    # source and drain plates
    rect metal2 0.2 [expr {$y0 - 0.585}] 41.44 [expr {$y0 + $half - 0.15}]
    rect metal2 0.2 [expr {$y0 + $half + 0.15}] 41.44 [expr {$y0 + 12.245}]
    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {0.44 + $pitch * $column}]

        # The generator's 0.23 um column would carry 0.35 mA past the via at full current.
        rect metal1 [expr {$x - 0.055}] [expr {$y0 + 0.83}] [expr {$x + 0.315}] [expr {$y0 + 10.83}]
        set lower [expr {($column % 2 == 0) == $vin_below}]
        if {$lower} {
            rect via1 $x [expr {$y0 + 1.0}] [expr {$x + 0.26}] [expr {$y0 + 5.5}]
        } else {
            rect via1 $x [expr {$y0 + 6.16}] [expr {$x + 0.26}] [expr {$y0 + 10.66}]
        }
    }

    # well tap to vin
    if {$vin_below} {
        rect locali 0.3 [expr {$y0 - 1.3}] 41.3 [expr {$y0 + 0.0}]
        rect mcon 0.5 [expr {$y0 - 1.2}] 41.1 [expr {$y0 - 0.4}]
    } else {
        rect locali 0.3 [expr {$y0 + 11.66}] 41.3 [expr {$y0 + 12.96}]
        rect mcon 0.5 [expr {$y0 + 12.15}] 41.1 [expr {$y0 + 12.95}]
    }
}

# BUSES
set metals {metal1 metal2 metal3}
set vias {via1 via2}
for {set bus 0} {$bus < 5} {incr bus} {
    if {$bus == 0} {
        set y0 0.0
    } else {
        set y0 [expr {[lindex $row_y [expr {$bus - 1}]] - 0.085 + $ring_h}]
    }
    if {$bus == 0 || $bus == 4} {
        set y1 [expr {$y0 + $bus_outer}]
    } else {
        set y1 [expr {$y0 + $bus_inner}]
    }
    if {$bus % 2 == 0} {
        stack $metals $vias $vin_x0 $y0 $ring_x1 $y1 1.5
    } else {
        stack $metals $vias -0.085 $y0 $vout_x1 $y1 1.5
    }
}

# SPINES
stack {metal2 metal3 metal4} {via2 via3} $vin_x0 0.0 $vin_x1 $top 0.5
stack {metal2 metal3 metal4} {via2 via3} $vout_x0 0.0 $vout_x1 $top 0.5
rect metal1 $gate_x0 0.0 $gate_x1 $top

# PORTS
set middle [expr {$top / 2}]
place_box [expr {$vin_x0 + 1}] [expr {$middle - 1}] [expr {$vin_x1 - 1}] [expr {$middle + 1}]
label vin c metal4
port make 1
place_box $gate_x0 [expr {$middle - 1}] $gate_x1 [expr {$middle + 1}]
label gate c metal1
port make 2
place_box [expr {$vout_x0 + 1}] [expr {$middle - 1}] [expr {$vout_x1 - 1}] [expr {$middle + 1}]
label vout c metal4
port make 3

select top cell
gds write build/layout/pass.gds
quit -noprompt
