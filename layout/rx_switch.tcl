# rx_switch layout in Magic with the kit's device generators (make layout)
# Coordinates are in um, with the origin at the lower left of M_RS1, the first transistor of the lower row.
#
# Both stacks stand in one deep n-well, cut by n-well strips into three p-wells: the lower row holds M_RS1
# and M_RP1, whose drains are node B, in one well; the upper row holds M_RS2 and M_RP2, each in its own.
# The series stack is on the left, the shunt stack on the right, and each side's resistors stand beside it.

source [file join [file dirname [info script]] cell.tcl]

# via stacks centred on (x, y): li ring to metal2, metal1 to metal2, metal1 to metal3
proc li_to_m2 {x y} {
    shape mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    m1_to_m2 $x $y
}
proc m1_to_m2 {x y} {
    shape m1 [expr {$x - 0.225}] [expr {$y - 0.3}] [expr {$x + 0.225}] [expr {$y + 0.3}]
    shape m2 [expr {$x - 0.25}] [expr {$y - 0.3}] [expr {$x + 0.25}] [expr {$y + 0.3}]
    shape via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc m1_to_m3 {x y} {
    m1_to_m2 $x $y
    shape m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    shape via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# a high-resistance poly resistor standing upright with its lower left at (x, y), and the centres of
# its two metal1 pads, where a via lands
proc resistor {name x y length} {
    place sky130_fd_pr__res_high_po_0p35 $name $x $y w 0.35 l $length guard 0 full_metal 1
    return [list [expr {$x + 0.175}] [expr {$y + 1.08}] [expr {$x + 0.175}] [expr {$y + $length + 3.08}]]
}

cellname create rx_switch_draw
load rx_switch_draw

# sizes, as in xschem/rx_switch.sch: fingers of 10 um at L 0.5 um, one row of fingers for each transistor
set pitch 0.79
set series_fingers 40
set shunt_fingers 52
set row_height 10.88
set series_width [expr {$series_fingers * $pitch + 0.29}]
set shunt_width [expr {$shunt_fingers * $pitch + 0.29}]

# rows: 5.7 um between the rows' boxes takes each ring, 0.6 um to the n-well and a 1.5 um n-well strip
set upper_y 16.6
set shunt_x [expr {$series_width + 5.71}]
set right [expr {$shunt_x + $shunt_width}]

# One transistor of one row. Source and drain strips alternate at the pitch; the even ones (both ends)
# rise to metal3 in the row's upper half, the odd ones in its lower half, so that strips of the two nets
# never face each other in metal2. The gate contacts at both ends of the fingers are joined by metal1 bars
# and a spine at the given side.
proc transistor {name x y fingers side} {
    global pitch row_height
    place sky130_fd_pr__nfet_g5v0d10v5 $name $x $y w 10 l 0.5 nf $fingers guard 0 topc 1 botc 1 full_metal 1
    for {set strip 0} {$strip <= $fingers} {incr strip} {
        set xs [expr {$x + 0.145 + $strip * $pitch}]
        shape m1 [expr {$xs - 0.14}] [expr {$y + 0.44}] [expr {$xs + 0.14}] [expr {$y + 10.44}]
        if {$strip % 2 == 0} {
            set y0 [expr {$y + 5.7}]
            set y1 [expr {$y + 10.44}]
        } else {
            set y0 [expr {$y + 0.44}]
            set y1 [expr {$y + 5.2}]
        }
        shape m2 [expr {$xs - 0.14}] $y0 [expr {$xs + 0.14}] $y1
        shape via1 [expr {$xs - 0.13}] [expr {$y0 + 0.16}] [expr {$xs + 0.13}] [expr {$y1 - 0.16}]
        shape via2 [expr {$xs - 0.14}] [expr {$y0 + 0.19}] [expr {$xs + 0.14}] [expr {$y1 - 0.19}]
    }
    set end [expr {$x + $fingers * $pitch}]
    if {$side eq "left"} {
        set x0 [expr {$x - 1.0}]
        set x1 $end
        set spine [list [expr {$x - 1.0}] [expr {$x - 0.6}]]
    } else {
        set x0 [expr {$x + 0.3}]
        set x1 [expr {$end + 1.29}]
        set spine [list [expr {$end + 0.89}] [expr {$end + 1.29}]]
    }
    shape m1 $x0 [expr {$y + 0.05}] $x1 [expr {$y + 0.28}]
    shape m1 $x0 [expr {$y + $row_height - 0.28}] $x1 [expr {$y + $row_height - 0.05}]
    shape m1 [lindex $spine 0] [expr {$y + 0.05}] [lindex $spine 1] [expr {$y + $row_height - 0.05}]
    return [expr {([lindex $spine 0] + [lindex $spine 1]) / 2.0}]
}

set series_lower_gate [transistor M_RS1 0 0 $series_fingers left]
set shunt_lower_gate [transistor M_RP1 $shunt_x 0 $shunt_fingers right]
set series_upper_gate [transistor M_RS2 0 $upper_y $series_fingers left]
set shunt_upper_gate [transistor M_RP2 $shunt_x $upper_y $shunt_fingers right]

# metal3: node B along the lower half of the lower row; each stack's middle from the lower row's upper
# half to the upper row's lower half; mid and vss along the upper half of the upper row
set upper_top [expr {$upper_y + $row_height}]
# (0.3 um past the end strips, for the via2 enclosure)
shape m3 -0.3 0.44 [expr {$right + 0.3}] 5.2
shape m3 -0.3 5.7 [expr {$series_width + 0.3}] [expr {$upper_y + 5.2}]
shape m3 [expr {$shunt_x - 0.3}] 5.7 [expr {$right + 0.3}] [expr {$upper_y + 5.2}]
shape m3 -0.3 [expr {$upper_y + 5.7}] [expr {$series_width + 0.3}] [expr {$upper_y + 10.44}]
shape m3 [expr {$shunt_x - 0.3}] [expr {$upper_y + 5.7}] [expr {$right + 0.3}] [expr {$upper_y + 10.44}]

# wells: a p-tap ring (li only, so that metal1 can leave) around each p-well's transistors, n-well around
# and between the p-wells, one deep n-well under all, and its n-tap ring with metal1
set lower_box [list -1.0 0 [expr {$right + 1.0}] $row_height]
set series_box [list -1.0 $upper_y $series_width $upper_top]
set shunt_box [list $shunt_x $upper_y [expr {$right + 1.0}] $upper_top]
set all_box [list -1.0 0 [expr {$right + 1.0}] $upper_top]
foreach area [list $lower_box $series_box $shunt_box] {
    tap_ring mvpsd mvpsc {*}[grown $area 1.5] 0.5 0
}
shape dnwell {*}[grown $all_box 3.2]
ring nwell {*}[grown $all_box 3.6] 1.5
tap_ring mvnsd mvnsc {*}[grown $all_box 3.1] 0.5 1
lassign [grown $all_box 3.6] well_x0 well_y0 well_x1 well_y1
set strip_y0 [expr {$row_height + 2.1}]
set strip_y1 [expr {$upper_y - 2.1}]
shape nwell $well_x0 $strip_y0 $well_x1 $strip_y1
set strip_x0 [expr {$series_width + 2.1}]
set strip_x1 [expr {$shunt_x - 2.1}]
shape nwell $strip_x0 $strip_y1 $strip_x1 $well_y1

# drawn well areas for the junctions placed beside the cell
proc report {name x0 y0 x1 y1} {
    puts [format "%s: area %.2f um2, perimeter %.2f um" $name [expr {($x1 - $x0) * ($y1 - $y0)}] \
        [expr {2 * ($x1 - $x0 + $y1 - $y0)}]]
}
lassign [grown $lower_box 2.1] x0 y0 x1 y1
report "lower p-well (body_top)" $x0 $y0 $x1 $strip_y0
lassign [grown $series_box 2.1] x0 y0 x1 y1
report "series p-well (body_series)" $x0 $strip_y1 $strip_x0 $y1
lassign [grown $shunt_box 2.1] x0 y0 x1 y1
report "shunt p-well (body_shunt)" $strip_x1 $strip_y1 $x1 $y1
report "deep n-well" {*}[grown $all_box 3.2]

# substrate ring around the whole cell, on metal1, tied to vss
set outer [list -21.0 -35.0 [expr {$right + 21.0}] 59.0]
tap_ring psd psc {*}$outer 0.5 1
lassign $outer outer_x0 outer_y0 outer_x1 outer_y1

# resistors beside each stack, drawn for the series side and mirrored for the shunt side about the
# centre of the rows
proc mirror {x} {
    global right
    return [expr {$right - $x}]
}

# gate resistors: the lower row's spine through metal2 to R_GS1 and R_GP1, the upper row's to R_GS2
# and R_GP2; their far ends join the gate bus along the bottom
set bus_y -23.0
foreach {name spine y length bottom_y x} [list \
        R_GS1 $series_lower_gate 5.0 3 -1.0 -8.0 \
        R_GS2 $series_upper_gate 22.0 3 16.0 -11.0 \
        R_GP1 $shunt_lower_gate 5.0 3 -1.0 [expr {[mirror -8.0] - 0.35}] \
        R_GP2 $shunt_upper_gate 22.0 3 16.0 [expr {[mirror -11.0] - 0.35}]] {
    lassign [resistor $name $x $bottom_y $length] bx by tx ty
    m1_to_m2 $spine $y
    m1_to_m2 $tx $ty
    shape m2 [expr {min($spine, $tx) - 0.2}] [expr {$y - 0.2}] [expr {max($spine, $tx) + 0.2}] [expr {$y + 0.2}]
    shape m2 [expr {$tx - 0.2}] [expr {min($y, $ty) - 0.2}] [expr {$tx + 0.2}] [expr {max($y, $ty) + 0.2}]
    m1_to_m2 $bx $by
    shape m2 [expr {$bx - 0.2}] [expr {$bus_y - 0.2}] [expr {$bx + 0.2}] $by
}
set bus_x0 [expr {-11.0 + 0.175 - 0.2}]
set bus_x1 [expr {[mirror -11.0] - 0.175 + 0.2}]
shape m2 $bus_x0 [expr {$bus_y - 0.2}] $bus_x1 [expr {$bus_y + 0.2}]

# body resistors of the upper wells: from each ring's outer side at y 25 to R_B_SERIES (19 um, 20 kOhm) and
# R_B_SHUNT (1.9 um, 2 kOhm), whose far ends go to the substrate ring; each top pad stays at y 25.08
set ring_x [expr {-1.0 - 1.25}]
foreach {name ring x length} [list R_B_SERIES $ring_x -14.0 19 R_B_SHUNT [mirror $ring_x] [expr {[mirror -14.0] - 0.35}] 1.9] {
    lassign [resistor $name $x [expr {22.0 - $length}] $length] bx by tx ty
    li_to_m2 $ring 25.0
    m1_to_m2 $tx $ty
    shape m2 [expr {min($ring, $tx) - 0.2}] 24.8 [expr {max($ring, $tx) + 0.2}] 25.2
    shape m2 [expr {$tx - 0.2}] [expr {min(25.0, $ty) - 0.2}] [expr {$tx + 0.2}] [expr {max(25.0, $ty) + 0.2}]
    if {$x < 0} {
        shape m1 [expr {$outer_x0 + 0.25}] [expr {$by - 0.3}] [expr {$bx + 0.225}] [expr {$by + 0.3}]
    } else {
        shape m1 [expr {$bx - 0.225}] [expr {$by - 0.3}] [expr {$outer_x1 - 0.25}] [expr {$by + 0.3}]
    }
}

# DC paths of the stacks' middles: metal3 out between the rows to R_SM (19 um, 20 kOhm) and R_PM (1.9 um,
# 2 kOhm), far ends to the substrate ring; each top pad stays at y 12.08
foreach {name x length} [list R_SM -17.0 19 R_PM [expr {[mirror -17.0] - 0.35}] 1.9] {
    lassign [resistor $name $x [expr {9.0 - $length}] $length] bx by tx ty
    m1_to_m3 $tx $ty
    if {$x < 0} {
        shape m3 [expr {$tx - 0.3}] 11.5 0.5 13.5
        shape m1 [expr {$outer_x0 + 0.25}] [expr {$by - 0.3}] [expr {$bx + 0.225}] [expr {$by + 0.3}]
    } else {
        shape m3 [expr {$right - 0.5}] 11.5 [expr {$tx + 0.3}] 13.5
        shape m1 [expr {$bx - 0.225}] [expr {$by - 0.3}] [expr {$outer_x1 - 0.25}] [expr {$by + 0.3}]
    }
}

# C_B, the bootstrap of the lower well: metal3 plate on node B, brought down from its bus; top plate on
# body_top, reached through a metal3 island beside it
set bootstrap_x 66.0
set bootstrap_side 8.0
set bootstrap_y [expr {-6.6 - $bootstrap_side - 0.4}]
place sky130_fd_pr__cap_mim_m3_1 C_B $bootstrap_x $bootstrap_y w $bootstrap_side l $bootstrap_side
set plate_top [expr {$bootstrap_y + $bootstrap_side + 0.4}]
shape m3 70.0 $plate_top 74.0 0.44
set body_x 61.2
li_to_m2 $body_x -1.25
shape m2 [expr {$body_x - 0.2}] -12.0 [expr {$body_x + 0.2}] -1.25
shape m2 [expr {$body_x - 0.3}] -12.0 [expr {$body_x + 0.3}] -9.0
shape via2 [expr {$body_x - 0.14}] -11.5 [expr {$body_x + 0.14}] -9.5
shape m3 [expr {$body_x - 0.6}] -12.0 62.5 -9.0
shape via3 [expr {$body_x - 0.3}] -11.7 62.2 -9.3
shape m4 [expr {$body_x - 0.6}] -12.0 [expr {$bootstrap_x + 1.0}] -9.0

# R_B_TOP (4.75 um, 5 kOhm) from the lower well's body line to the substrate ring; its top pad stays at y -9.92
lassign [resistor R_B_TOP 57.0 [expr {-13.0 - 4.75}] 4.75] bx by tx ty
m1_to_m2 $body_x $ty
shape m1 [expr {$tx - 0.225}] [expr {$ty - 0.3}] [expr {$body_x + 0.225}] [expr {$ty + 0.3}]
shape m1 [expr {$bx - 0.3}] [expr {$outer_y0 + 0.25}] [expr {$bx + 0.3}] $by

# C_RS above the upper series row: metal3 plate on mid, merged with mid's bus, top plate on ant
set tank_x 14.0
set tank_y 34.0
set tank_side 14.5
place sky130_fd_pr__cap_mim_m3_1 C_RS $tank_x $tank_y w $tank_side l $tank_side
shape m3 $tank_x [expr {$upper_y + 10.0}] [expr {$tank_x + $tank_side + 1.86}] $tank_y
shape m4 20.0 [expr {$tank_y + 14.0}] 23.0 [expr {$outer_y1 + 1.5}]

# R_M from mid to the substrate ring's top side
lassign [resistor R_M 5.0 33.0 19] bx by tx ty
shape m3 4.5 [expr {$upper_y + 10.0}] $tank_x 35.5
m1_to_m3 $bx $by
shape m1 [expr {$tx - 0.3}] $ty [expr {$tx + 0.3}] [expr {$outer_y1 - 0.25}]

# R_W from the n-tap ring's top side to the vddh pin
lassign [resistor R_W 40.0 33.0 19] bx by tx ty
lassign [grown $all_box 3.1] x0 y0 x1 y1
shape m1 [expr {$bx - 0.3}] [expr {$y1 - 0.5}] [expr {$bx + 0.3}] $by
m1_to_m2 $tx $ty
shape m2 [expr {$tx - 0.25}] $ty [expr {$tx + 0.25}] [expr {$outer_y1 + 1.5}]

# vss: the shunt stack's upper bus up to the substrate ring's top side
set vss_x 70.0
shape m3 [expr {$vss_x - 1.5}] [expr {$upper_y + 10.0}] [expr {$vss_x + 1.5}] [expr {$outer_y1 + 0.1}]
foreach offset {-1.0 0.0 1.0} {
    m1_to_m3 [expr {$vss_x + $offset}] [expr {$outer_y1 - 0.25}]
}

# node B out through the bottom from C_B's plate; gate out from its bus
shape m3 72.0 [expr {$outer_y0 - 1.5}] 74.0 $bootstrap_y
set gate_x 44.0
shape m2 [expr {$gate_x - 0.25}] [expr {$outer_y0 - 1.5}] [expr {$gate_x + 0.25}] $bus_y

# ports in the schematic's order, and the inner nets that the benches probe
pin ant m4 20.0 [expr {$outer_y1 + 0.5}] 23.0 [expr {$outer_y1 + 1.5}]
pin nodeb m3 72.0 [expr {$outer_y0 - 1.5}] 74.0 [expr {$outer_y0 - 0.5}]
pin gate m2 [expr {$gate_x - 0.25}] [expr {$outer_y0 - 1.5}] [expr {$gate_x + 0.25}] [expr {$outer_y0 - 0.5}]
pin vddh m2 [expr {$tx - 0.25}] [expr {$outer_y1 + 0.5}] [expr {$tx + 0.25}] [expr {$outer_y1 + 1.5}]
pin vss m1 $outer_x0 20.0 [expr {$outer_x0 + 0.5}] 21.0
pin body_top m2 [expr {$body_x - 0.2}] -7.0 [expr {$body_x + 0.2}] -6.0
pin body_series m2 -13.0 24.8 -12.0 25.2
pin body_shunt m2 [mirror -12.0] 24.8 [mirror -13.0] 25.2
pin dnw m1 [expr {$x0 + 10.0}] [expr {$y1 - 0.5}] [expr {$x0 + 11.0}] $y1
foreach {net x y} [list gate_series1 $series_lower_gate 8.0 gate_series2 $series_upper_gate 25.0 \
        gate_shunt1 $shunt_lower_gate 8.0 gate_shunt2 $shunt_upper_gate 25.0] {
    box [expr {$x - 0.1}]um ${y}um [expr {$x + 0.1}]um [expr {$y + 0.2}]um
    label $net c m1
}
box 20.0um 12.0um 20.2um 12.2um
label series_middle c m3
box 70.0um 12.0um 70.2um 12.2um
label shunt_middle c m3
box 20.0um 30.0um 20.2um 30.2um
label mid c m3

# one flat cell
write_cell rx_switch
quit -noprompt
