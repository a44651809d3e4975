# tx_switch layout in Magic with the kit's device generators (make layout)
# Coordinates are in um, with the origin at the lower left of M_T's first row.

source [file join [file dirname [info script]] cell.tcl]

# metal1 contact of a resistor end (the generator's, at x0) down to metal2
proc resistor_via {x0 y0 y1} {
    shape m2 [expr {$x0 - 0.05}] $y0 [expr {$x0 + 0.4}] $y1
    shape via1 [expr {$x0 + 0.045}] [expr {$y0 + 0.2}] [expr {$x0 + 0.305}] [expr {$y1 - 0.2}]
}

# metal2 up to metal3 over one area
proc via2_stack {x0 y0 x1 y1} {
    shape m2 $x0 $y0 $x1 $y1
    shape m3 $x0 $y0 $x1 $y1
    shape via2 [expr {$x0 + 0.05}] [expr {$y0 + 0.05}] [expr {$x1 - 0.05}] [expr {$y1 - 0.05}]
}

# finger strips of one row: even strips rise to metal3 in the upper half of the row, odd strips in the lower
proc strips {x y fingers} {
    set pitch 0.79
    for {set strip 0} {$strip <= $fingers} {incr strip} {
        set sx [expr {$x + 0.145 + $strip * $pitch}]
        shape m1 [expr {$sx - 0.14}] [expr {$y + 0.44}] [expr {$sx + 0.14}] [expr {$y + 10.44}]
        if {$strip % 2 == 0} {
            set y0 [expr {$y + 5.7}]
            set y1 [expr {$y + 10.44}]
        } else {
            set y0 [expr {$y + 0.44}]
            set y1 [expr {$y + 5.2}]
        }
        shape m2 [expr {$sx - 0.14}] $y0 [expr {$sx + 0.14}] $y1
        shape via1 [expr {$sx - 0.13}] [expr {$y0 + 0.16}] [expr {$sx + 0.13}] [expr {$y1 - 0.16}]
        shape via2 [expr {$sx - 0.14}] [expr {$y0 + 0.19}] [expr {$sx + 0.14}] [expr {$y1 - 0.19}]
    }
}

file mkdir build/layout
cellname create tx_switch_draw
load tx_switch_draw

# M_T: six rows of 25 fingers of 10 um
# An odd count in a row gives it 13 strips on ant and 13 on sd, with one outer strip each, so the
# switch is the same from both sides and the body sits between equal junctions.
set rows 6
set fingers 25
set row_pitch 11.2
for {set row 0} {$row < $rows} {incr row} {
    place sky130_fd_pr__nfet_g5v0d10v5 M_T_$row 0 [expr {$row * $row_pitch}] \
        w 10 l 0.5 nf $fingers guard 0 topc 1 botc 1 full_metal 1
}
set top [expr {($rows - 1) * $row_pitch + 10.88}]

# M_SH: two rows of 17 fingers above M_T in a p-well of its own, sources (bias) on the even strips
# An odd count again gives both ends the same junctions, so the shunt's body sits halfway between them.
set shunt_fingers 17
set shunt_base 72.58
for {set row 0} {$row < 2} {incr row} {
    place sky130_fd_pr__nfet_g5v0d10v5 M_SH_$row 0 [expr {$shunt_base + $row * $row_pitch}] \
        w 10 l 0.5 nf $shunt_fingers guard 0 topc 1 botc 1 full_metal 1
}
set shunt_top [expr {$shunt_base + $row_pitch + 10.88}]

# strips and plates
# Each strip rises to metal3 only in its own half of the row, so that the two nets' strips never face
# each other in metal2. That took 110 fF off the extracted ant to sd capacitance of M_T.
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {$row * $row_pitch}]
    strips 0 $y $fingers
    shape m3 -7.0 [expr {$y + 5.7}] 19.6 [expr {$y + 10.44}]
    shape m3 0.6 [expr {$y + 0.44}] 26.0 [expr {$y + 5.2}]
}
for {set row 0} {$row < 2} {incr row} {
    set y [expr {$shunt_base + $row * $row_pitch}]
    strips 0 $y $shunt_fingers
    # bias plates out to the left, drain plates out to C_SD on the right
    shape m3 -11.4 [expr {$y + 5.7}] 13.1 [expr {$y + 10.44}]
    shape m3 0.6 [expr {$y + 0.44}] 28.6 [expr {$y + 5.2}]
}

# ant and sd trunks
shape m3 -7.0 -8.0 -3.0 [expr {$top - 0.44}]
shape m3 22.0 -28.9 26.0 [expr {($rows - 1) * $row_pitch + 5.2}]

# gate bars over the poly contacts, shared by neighbouring rows, and the gate spines
proc gate_bars {y0 rows right} {
    set row_pitch 11.2
    set top [expr {$y0 + ($rows - 1) * $row_pitch + 10.88}]
    shape m1 -1.0 [expr {$y0 + 0.05}] $right [expr {$y0 + 0.28}]
    for {set row 1} {$row < $rows} {incr row} {
        set y [expr {$y0 + $row * $row_pitch}]
        shape m1 -1.0 [expr {$y - 0.6}] $right [expr {$y + 0.28}]
    }
    shape m1 -1.0 [expr {$top - 0.28}] $right [expr {$top - 0.05}]
}
gate_bars 0 $rows 19.75
shape m1 -1.0 -0.85 -0.6 [expr {$top - 0.05}]
gate_bars $shunt_base 2 13.4
shape m1 -1.0 [expr {$shunt_base + 0.05}] -0.6 [expr {$shunt_top + 0.8}]

# wells and rings
# One deep n-well holds both p-wells; an n-well band with its own n-tap line parts them. The body rings
# are li only, so that metal1 can leave the p-wells; the n-tap ring carries metal1, so that C_W reaches
# every side of the deep n-well through little resistance.
set array [list -1.0 0.0 20.04 $top]
set shunt_array [list -1.0 $shunt_base 20.04 $shunt_top]
set both [list -1.0 0.0 20.04 $shunt_top]
tap_ring mvpsd mvpsc {*}[grown $array 1.5] 0.5 0
tap_ring mvpsd mvpsc {*}[grown $shunt_array 1.5] 0.5 0
shape dnwell {*}[grown $both 3.2]
ring nwell {*}[grown $both 3.6] 1.5
lassign [grown $both 3.6] x0 y0 x1 y1
shape nwell $x0 [expr {$top + 2.1}] $x1 [expr {$top + 3.6}]
tap_ring mvnsd mvnsc {*}[grown $both 3.1] 0.5 1
lassign [grown $both 3.1] x0 y0 x1 y1
set band [expr {$top + 2.6}]
shape mvnsd $x0 $band $x1 [expr {$band + 0.5}]
shape mvnsc [expr {$x0 + 0.165}] [expr {$band + 0.165}] [expr {$x1 - 0.165}] [expr {$band + 0.335}]
shape li $x0 $band $x1 [expr {$band + 0.5}]
shape mcon [expr {$x0 + 0.165}] [expr {$band + 0.165}] [expr {$x1 - 0.165}] [expr {$band + 0.335}]
shape m1 $x0 $band $x1 [expr {$band + 0.5}]
lassign [grown $both 6.1] ring_x0 ring_y0 ring_x1 ring_y1
tap_ring psd psc $ring_x0 -31.0 $ring_x1 $ring_y1 0.5 1

# drawn well areas for the junctions placed beside the cell
proc area_line {what area} {
    lassign $area x0 y0 x1 y1
    puts [format "%s: area %.2f um2, perimeter %.2f um" $what \
        [expr {($x1 - $x0) * ($y1 - $y0)}] [expr {2 * ($x1 - $x0 + $y1 - $y0)}]]
}
area_line "M_T's p-well inside the n-well ring" [grown $array 2.1]
area_line "M_SH's p-well inside the n-well ring" [grown $shunt_array 2.1]
area_line "deep n-well" [grown $both 3.2]

# resistors below the wells, over the substrate
place sky130_fd_pr__res_high_po_0p35 R_DS -5.0 -28.96 w 0.35 l 19 guard 0 full_metal 1
place sky130_fd_pr__res_high_po_0p35 R_G -0.9 -13.96 w 0.35 l 4 guard 0 full_metal 1
place sky130_fd_pr__res_high_po_0p35 R_B 3.0 -18.96 w 0.35 l 9 guard 0 full_metal 1
place sky130_fd_pr__res_high_po_0p35 R_W 7.0 -28.96 w 0.35 l 19 guard 0 full_metal 1

# R_DS: top up to the ant trunk, bottom along metal3 to the sd trunk
foreach {y0 y1} {-7.9 -5.85 -28.9 -26.85} {
    shape m1 -5.05 $y0 -4.6 $y1
    shape m2 -5.05 $y0 -4.6 $y1
    shape via1 -4.955 [expr {$y0 + 0.2}] -4.695 [expr {$y1 - 0.2}]
    shape via2 -4.965 [expr {$y0 + 0.2}] -4.685 [expr {$y1 - 0.2}]
}
shape m3 -5.2 -28.9 26.0 -26.85

# R_G: gate spine down in metal2 across the rings, bottom to the gate pin
shape via1 -0.93 -0.78 -0.67 -0.52
shape m2 -1.0 -7.9 -0.5 -0.45
foreach {y0 y1} {-7.9 -5.85 -13.9 -11.85} {
    shape m1 -0.95 $y0 -0.5 $y1
    shape via1 -0.855 [expr {$y0 + 0.2}] -0.595 [expr {$y1 - 0.2}]
}
shape m2 -1.0 -33.0 -0.5 -11.85

# R_B: top to the body ring and the body pin, bottom to the substrate ring
shape m1 2.95 -1.55 3.45 -0.95
shape mcon 3.115 -1.335 3.285 -1.165
shape via1 3.07 -1.38 3.33 -1.12
shape m1 2.95 -7.9 3.4 -5.85
shape via1 3.045 -7.7 3.305 -6.05
shape m2 3.0 -33.0 3.4 -0.95
shape m1 3.05 -30.6 3.3 -16.9

# R_W: top to the n-tap ring, bottom to the vddh pin
shape m1 7.05 -7.9 7.3 -2.6
resistor_via 7.0 -28.9 -26.85
shape m2 6.95 -33.0 7.4 -26.85

# dnw and vss pins from their rings
shape via1 9.895 -2.98 10.155 -2.72
shape m2 9.8 -33.0 10.25 -2.6
shape via1 12.895 -30.88 13.155 -30.62
shape m2 12.8 -33.0 13.25 -30.5

# sd plate: metal4 over the sd trunk, the top plate of C_S, C_SD and C_BS
shape via3 22.2 -28.7 25.8 61.0
shape m4 22.0 -53.6 53.7 -24.6
shape m4 22.0 -24.6 114.7 61.4
shape m4 22.0 61.4 76.7 120.3

# C_S, 86 x 86 um: bottom plate out to the tx pin
shape m3 28.5 -24.8 114.9 61.6
mim 28.7 -24.6 114.7 61.4
shape m3 114.9 30.0 116.9 36.0

# C_SD, 48 x 48 um: bottom plate joins the shunt's drain plates
shape m3 28.5 72.1 76.9 120.5
mim 28.7 72.3 76.7 120.3

# C_BS, 25 x 25 um: bottom plate along metal3 below the sd trunk to the body's metal2
shape m3 28.5 -53.8 53.9 -28.4
mim 28.7 -53.6 53.7 -28.6
shape m3 2.9 -31.5 28.6 -30.5
shape via2 3.05 -31.4 3.35 -30.6

# C_W, 10 x 10 um: top plate is the ant pad side and joins the ant trunk, bottom plate to the n-tap ring
shape m3 -20.2 27.8 -9.8 38.2
mim -20.0 28.0 -10.0 38.0
shape m4 -22.0 28.0 -3.0 38.0
shape via3 -6.8 28.2 -3.2 37.8
shape m3 -9.8 30.0 -8.5 33.0
shape via2 -9.6 30.2 -8.7 32.8
shape m2 -9.8 30.0 -3.6 33.0
shape via1 -3.98 30.2 -3.72 32.8

# C_SB, 88 x 88 um: top plate on the shunt's bias plates, bottom plate to the substrate ring
shape m3 -101.2 69.8 -12.8 158.2
mim -101.0 70.0 -13.0 158.0
shape m4 -101.0 70.0 -9.5 158.0
foreach row {0 1} {
    set y [expr {$shunt_base + $row * $row_pitch}]
    shape via3 -11.2 [expr {$y + 5.9}] -10.0 [expr {$y + 10.24}]
}
shape m3 -12.8 70.0 -6.6 71.0
via2_stack -7.6 70.0 -6.6 71.0
shape via1 -6.98 70.37 -6.72 70.63

# resistors above the wells: R_GS, R_BS and R_SD
set over [expr {$ring_y1 + 1.3}]
set length 9
place sky130_fd_pr__res_high_po_0p35 R_GS -0.9 $over w 0.35 l $length guard 0 full_metal 1
place sky130_fd_pr__res_high_po_0p35 R_BS 3.0 $over w 0.35 l $length guard 0 full_metal 1
place sky130_fd_pr__res_high_po_0p35 R_SD 18.0 $over w 0.35 l 5.5 guard 0 full_metal 1
set low0 [expr {$over + 0.06}]
set low1 [expr {$over + 2.11}]
set high0 [expr {$over + $length + 2.06}]
set high1 [expr {$over + $length + 4.11}]

# R_GS: shunt gate spine up in metal2 across the rings, top to the gate_shunt pin
shape via1 -0.93 [expr {$shunt_top + 0.45}] -0.67 [expr {$shunt_top + 0.71}]
shape m2 -1.0 [expr {$shunt_top + 0.3}] -0.5 $low1
resistor_via -0.9 $low0 $low1
resistor_via -0.9 $high0 $high1
shape m2 -1.0 $high0 -0.5 [expr {$high1 + 5.0}]

# R_BS: bottom to the substrate ring, top to the shunt's body ring and the body_shunt pin
set body_y [expr {$shunt_top + 1.0}]
shape m1 2.95 [expr {$body_y - 0.05}] 3.45 [expr {$body_y + 0.55}]
shape mcon 3.115 [expr {$body_y + 0.165}] 3.285 [expr {$body_y + 0.335}]
shape via1 3.07 [expr {$body_y + 0.12}] 3.33 [expr {$body_y + 0.38}]
shape m1 3.05 [expr {$ring_y1 - 0.25}] 3.3 $low1
resistor_via 3.0 $high0 $high1
shape m2 3.0 [expr {$body_y - 0.05}] 3.4 [expr {$high1 + 5.0}]

# R_SD: bottom to the shunt's drain plate, top to the bias plate in metal4
shape m3 17.9 [expr {$shunt_base + $row_pitch + 5.2}] 18.5 $low1
resistor_via 18.0 $low0 $low1
shape via2 18.0 [expr {$low0 + 0.25}] 18.35 [expr {$low1 - 0.25}]
set short0 [expr {$over + 7.56}]
set short1 [expr {$over + 9.61}]
resistor_via 18.0 $short0 $short1
shape m3 17.9 $short0 18.5 $short1
shape via2 18.0 [expr {$short0 + 0.25}] 18.35 [expr {$short1 - 0.25}]
shape via3 18.0 [expr {$short0 + 0.3}] 18.35 [expr {$short1 - 0.3}]
shape m4 -9.5 $short0 18.6 $short1

# ports in the schematic's order, and sd, g, g_shunt and drain_shunt for the benches' probes
pin ant m4 -22.0 30.0 -20.0 36.0
pin tx m3 115.0 30.0 116.9 36.0
pin gate m2 -1.0 -33.0 -0.5 -32.0
pin vddh m2 6.95 -33.0 7.4 -32.0
pin vss m2 12.8 -33.0 13.25 -32.0
pin body m2 3.0 -33.0 3.4 -32.0
pin dnw m2 9.8 -33.0 10.25 -32.0
pin gate_shunt m2 -1.0 [expr {$high1 + 4.0}] -0.5 [expr {$high1 + 5.0}]
pin bias m4 -9.5 $short0 -7.5 $short1
pin body_shunt m2 3.0 [expr {$high1 + 4.0}] 3.4 [expr {$high1 + 5.0}]
box 23.0um 30.0um 25.0um 32.0um
label sd c m3
box -0.95um 5.0um -0.65um 5.3um
label g c m1
box -0.95um 78.0um -0.65um 78.3um
label g_shunt c m1
box 20.0um 74.0um 22.0um 76.0um
label drain_shunt c m3

# one flat cell
write_cell tx_switch
quit -noprompt
