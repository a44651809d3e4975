# lna layout in Magic with the kit's device generators (make layout)
# Coordinates are in um, with the origin at the centre of M_R, the replica in the middle of M1's row.
#
# M1's row is one line of 4 um fingers: a shorted dummy, M1's first 48 fingers, a dummy, M_R's 4 fingers,
# a dummy, M1's other 48 fingers and a dummy. M2's row above it holds M2's two halves of 96 fingers about
# M_RC in the same way, so that M_R sits under M_RC. Sources go to metal3 in the lower half of each row,
# drains in the upper half: M1's source plate runs straight down to the src pin, its drain plate up into
# M2's source plate, and M2's drain plate up into the output. C_C and R_B stand at the left of M1, C_CG and
# R_CG at the left of M2; the output's R_L, C_T and R_T, the header and C_DL stand above.

source [file join [file dirname [info script]] cell.tcl]

# via stacks centred on (x, y)
proc m1_to_m2 {x y} {
    shape m1 [expr {$x - 0.16}] [expr {$y - 0.22}] [expr {$x + 0.16}] [expr {$y + 0.22}]
    shape m2 [expr {$x - 0.16}] [expr {$y - 0.22}] [expr {$x + 0.16}] [expr {$y + 0.22}]
    shape via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc m1_to_m3 {x y} {
    m1_to_m2 $x $y
    shape m2 [expr {$x - 0.25}] [expr {$y - 0.3}] [expr {$x + 0.25}] [expr {$y + 0.3}]
    shape m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    shape via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}
proc li_to_m1 {x y} {
    shape li [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    shape mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    shape m1 [expr {$x - 0.17}] [expr {$y - 0.2}] [expr {$x + 0.17}] [expr {$y + 0.2}]
}

# metal over one area and the via between two metals, drawn 0.1 um inside it
proc via_area {via lower upper x0 y0 x1 y1} {
    shape $lower $x0 $y0 $x1 $y1
    shape $upper $x0 $y0 $x1 $y1
    shape $via [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}]
}

# a square MIM with its bottom plate 0.2 um larger on every side and its top plate over it
proc mim_square {x y side} {
    shape m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + $side + 0.2}] [expr {$y + $side + 0.2}]
    mim $x $y [expr {$x + $side}] [expr {$y + $side}]
    shape m4 $x $y [expr {$x + $side}] [expr {$y + $side}]
}

# One strip of a row: metal1 widened for the via, metal2 over the given span, and via2 to the plate above
# if asked. Strips are the source and drain lines at x + offset + k pitch.
proc strip {xs y0 y1 m1_y0 m1_y1 to_m3} {
    shape m1 [expr {$xs - 0.14}] $m1_y0 [expr {$xs + 0.14}] $m1_y1
    shape m2 [expr {$xs - 0.14}] $y0 [expr {$xs + 0.14}] $y1
    shape via1 [expr {$xs - 0.13}] [expr {$y0 + 0.16}] [expr {$xs + 0.13}] [expr {$y1 - 0.16}]
    if {$to_m3} {
        shape via2 [expr {$xs - 0.14}] [expr {$y0 + 0.19}] [expr {$xs + 0.14}] [expr {$y1 - 0.19}]
    }
}

# the strips of one transistor of a 4 um row at base y: even strips to the lower half's plate, odd ones to
# the upper half's
proc row_strips {x y fingers pitch offset} {
    for {set k 0} {$k <= $fingers} {incr k} {
        set xs [expr {$x + $offset + $k * $pitch}]
        if {$k % 2 == 0} {
            strip $xs [expr {$y + 0.6}] [expr {$y + 2.2}] [expr {$y + 0.44}] [expr {$y + 4.44}] 1
        } else {
            strip $xs [expr {$y + 2.7}] [expr {$y + 4.3}] [expr {$y + 0.44}] [expr {$y + 4.44}] 1
        }
    }
}

# a shorted dummy: its strips and gate contact joined in li and taken to the ring at ring_y
proc dummy {device name x y width pad_y ring_y args} {
    place $device $name $x $y w 4 l [lindex $args 0] nf 1 guard 0 {*}[lrange $args 1 end] full_metal 1
    shape li [expr {$x + 0.06}] [expr {min($pad_y, $ring_y)}] [expr {$x + $width - 0.06}] [expr {max($pad_y, $ring_y)}]
}

# the generator's gate contact of a thin dummy is under metal1's least area, so its pad grows upwards
proc dummy_pad {x} {
    shape m1 [expr {$x + 0.22}] 4.6 [expr {$x + 0.51}] 4.93
}

cellname create lna_draw
load lna_draw

# M1's row, thin oxide, base y 0: fingers at a 0.48 um pitch, strips 0.145 um in from each device's edge
set thin_pitch 0.48
set thin_width [expr {48 * $thin_pitch + 0.29}]
set replica_x -1.105
set d1_x -26.935
set m1a_x -25.705
set d2_x -2.105
set d3_x 1.375
set m1b_x 2.375
set d4_x 26.205
place sky130_fd_pr__nfet_01v8 M1_A $m1a_x 0 w 4 l 0.15 nf 48 guard 0 topc 1 botc 1 full_metal 1
place sky130_fd_pr__nfet_01v8 M_R $replica_x 0 w 4 l 0.15 nf 4 guard 0 topc 1 botc 1 full_metal 1
place sky130_fd_pr__nfet_01v8 M1_B $m1b_x 0 w 4 l 0.15 nf 48 guard 0 topc 1 botc 1 full_metal 1
# dummies with their gate contact at the top only, raised 0.31 um to keep the diffusion in line
foreach {name x} [list D_M1_1 $d1_x D_M1_2 $d2_x D_M1_3 $d3_x D_M1_4 $d4_x] {
    dummy sky130_fd_pr__nfet_01v8 $name $x 0.31 0.73 4.4 5.5 0.15 topc 1 botc 0
    dummy_pad $x
}
row_strips $m1a_x 0 48 $thin_pitch 0.145
row_strips $m1b_x 0 48 $thin_pitch 0.145

# M_R: drains (strips 1, 3) up to the replica plate, sources (0, 2, 4) joined in metal2 in the lower half
for {set k 0} {$k <= 4} {incr k} {
    set xs [expr {$replica_x + 0.145 + $k * $thin_pitch}]
    if {$k % 2 == 0} {
        strip $xs 0.6 2.2 0.44 4.44 0
    } else {
        strip $xs 2.7 4.3 0.44 4.44 1
    }
}
shape m2 -1.1 0.6 1.1 0.9

# gate bars: fingers have their contact at the bottom (even) and top (odd) in turn; the halves' bars meet
# the spines between the outer dummies and M1
shape m1 -26.095 0.05 -3.095 0.28
shape m1 -26.095 4.6 -2.615 4.83
shape m1 2.615 0.05 26.095 0.28
shape m1 3.095 4.6 26.095 4.83
shape m1 -26.095 -2.0 -25.84 4.83
shape m1 25.84 -2.0 26.095 4.83
shape m1 -0.865 0.05 0.385 0.28
shape m1 -0.385 4.6 0.865 4.83

# ring of M1's row, li only, so that metal1 crosses it
tap_ring psd psc -27.935 -1.0 27.935 5.88 0.5 0

# M2's row, thick oxide, base y 8.5: fingers at a 0.79 um pitch
set m2_y 8.5
set thick_pitch 0.79
set cascode_x -3.7
set e1_x -83.09
set m2a_x -81.51
set e2_x -5.08
set e3_x 4.0
set m2b_x 5.38
set e4_x 82.01
place sky130_fd_pr__nfet_g5v0d10v5 M2_A $m2a_x $m2_y w 4 l 0.5 nf 96 guard 0 topc 1 botc 1 full_metal 1
place sky130_fd_pr__nfet_g5v0d10v5 M2_B $m2b_x $m2_y w 4 l 0.5 nf 96 guard 0 topc 1 botc 1 full_metal 1
# M_RC and the dummies with their gate contacts at the bottom only, so that M2's top bar runs over them
place sky130_fd_pr__nfet_g5v0d10v5 M_RC $cascode_x $m2_y w 4 l 0.5 nf 9 guard 0 topc 0 botc 1 full_metal 1
foreach {name x} [list D_M2_1 $e1_x D_M2_2 $e2_x D_M2_3 $e3_x D_M2_4 $e4_x] {
    dummy sky130_fd_pr__nfet_g5v0d10v5 $name $x $m2_y 1.08 8.95 7.6 0.5 topc 0 botc 1
}
row_strips $m2a_x $m2_y 96 $thick_pitch 0.145
row_strips $m2b_x $m2_y 96 $thick_pitch 0.145

# M_RC: sources (even strips) down to the replica plate; drains (odd) joined in metal2 in the upper half,
# strip 5's metal2 running on down to M_R's top gate bar as vbias
for {set k 0} {$k <= 9} {incr k} {
    set xs [expr {$cascode_x + 0.145 + $k * $thick_pitch}]
    if {$k % 2 == 0} {
        strip $xs 9.1 10.7 8.94 12.94 1
    } else {
        strip $xs 11.2 12.8 8.94 12.94 0
    }
}
shape m2 -2.905 12.5 3.695 12.8
shape m2 0.255 4.8 0.535 12.8

# gate bars: M2's top bar runs the whole row, its bottom bars meet it through the spines; M_RC's bottom
# bar is vcasc
shape m1 -86.8 13.1 81.9 13.33
shape m1 -81.9 8.55 -6.15 8.78
shape m1 5.69 8.55 81.9 8.78
shape m1 -81.9 8.55 -81.645 13.33
shape m1 81.645 8.55 81.9 13.33
shape m1 -3.39 8.55 3.39 8.78

# ring of M2's row, li only
tap_ring mvpsd mvpsc -84.39 7.2 84.39 14.68 0.5 0

# metal3 plates: src under M1's lower halves and down to its pin; middle from M1's upper halves into M2's
# lower halves, in two parts about the replica's own plate and joined over it in metal4; out over M2's
# upper halves
set src_bottom -8.0
shape m3 -25.85 $src_bottom 25.85 2.25
shape m3 -25.85 2.65 -1.2 8.0
shape m3 -81.7 6.0 -4.15 10.75
shape m3 1.2 2.65 25.85 8.0
shape m3 3.35 6.0 81.7 10.75
shape m3 -0.8 2.65 0.8 10.75
shape m3 -3.75 9.0 2.95 10.75
via_area via3 m3 m4 -5.0 6.1 -1.2 7.9
via_area via3 m3 m4 1.2 6.1 5.0 7.9
shape m4 -5.0 6.1 5.0 7.9
shape m3 -81.7 11.15 81.7 21.0

# vbias: M_R's top bar up to M_RC's drain strip, and on to the left in metal2 between the rows; M_R's
# bottom bar down and to the left under the src plate; both meet at R_B's upper end
shape m1 0.235 4.6 0.555 5.4
m1_to_m2 0.395 5.1
shape m2 -34.25 6.25 0.535 6.75
shape m1 -0.865 -0.75 -0.575 0.28
m1_to_m2 -0.72 -0.45
shape m2 -0.87 -3.2 -0.57 -0.45
shape m2 -34.25 -3.2 -0.57 -2.8
shape m2 -34.25 -3.2 -33.75 6.75

# vcasc: M_RC's bottom bar down between the rows and out to the right in metal2
shape m1 2.855 6.2 3.145 8.78
m1_to_m2 3.0 6.5
shape m2 2.84 6.25 100.0 6.75

# M_R's sources: metal2 from strip 4 down and out to the right, to the ring of M1's row and to the
# substrate ring
shape m2 0.82 -4.2 1.1 0.9
shape m2 0.82 -4.2 29.5 -3.6
shape m2 29.0 -37.0 29.5 1.0
m1_to_m2 29.25 0.5
shape m1 27.5 0.3 29.4 0.7
li_to_m1 27.685 0.5

# M1's gate: the two spines joined under the row in metal1, and on to C_C's plate in metal3
shape m1 -29.6 -2.0 26.095 -1.2
via_area via1 m1 m2 -29.6 -2.0 -28.8 -1.2
via_area via2 m2 m3 -29.6 -2.0 -28.8 -1.2
shape m3 -40.3 -2.0 -28.8 0.5

# C_C, 31.5 um square: bottom plate on gate, top plate out to the in pin on the left
set cc_x -72.0
set cc_y -30.0
mim_square $cc_x $cc_y 31.5
shape m4 -76.0 -16.0 $cc_x -12.0

# R_B, 20.1 um of res_high_po 0.69 um wide: upper end on vbias, lower end on C_C's plate
place sky130_fd_pr__res_high_po_0p69 R_B -34.345 -26.5 w 0.69 l 20.1 guard 0 full_metal 1
m1_to_m2 -34.0 -3.3
m1_to_m3 -34.0 -25.4
shape m3 -40.3 -26.0 -33.7 -24.8
shape m2 -37.0 -3.5 -33.75 -3.1
shape m2 -37.0 -34.0 -36.5 -3.1

# C_CG, 44.6 um square: top plate on the cascode gate, bottom plate on vss
set ccg_x -137.0
set ccg_y -10.0
mim_square $ccg_x $ccg_y 44.6
shape m4 [expr {$ccg_x + 44.6}] 12.0 -86.3 14.4
via_area via1 m1 m2 -86.8 12.9 -86.3 13.5
via_area via2 m2 m3 -86.8 12.9 -86.3 14.4
via_area via3 m3 m4 -87.6 12.0 -86.3 14.4

# R_CG, 9.5 um of res_high_po 0.69 um wide: upper end on the cascode gate, lower end out to vcascode
place sky130_fd_pr__res_high_po_0p69 R_CG -88.845 -4.0 w 0.69 l 9.5 guard 0 full_metal 1
m1_to_m2 -88.5 8.65
shape m2 -88.66 8.4 -86.3 8.9
shape m2 -86.8 8.4 -86.3 13.5
m1_to_m2 -88.5 -2.9
shape m2 -88.75 -34.0 -88.25 -2.9

# R_T, ten strips of res_high_po 5.73 um wide in parallel: lower pads on vss, upper on tune
# The generator's strip at 0.5 um long fails poly.1a, so the strips are 0.51 um long (9.69 Ohm).
set rt_x -70.0
set rt_y 23.0
place sky130_fd_pr__res_high_po_5p73 R_T $rt_x $rt_y w 5.73 l 0.51 nx 10 guard 0 full_metal 1
for {set s 0} {$s < 10} {incr s} {
    set px [expr {$rt_x + $s * 6.21}]
    via_area via1 m1 m2 [expr {$px + 0.02}] [expr {$rt_y + 0.06}] [expr {$px + 5.71}] [expr {$rt_y + 2.105}]
    via_area via2 m2 m3 [expr {$px + 0.02}] [expr {$rt_y + 0.06}] [expr {$px + 5.71}] [expr {$rt_y + 2.105}]
    via_area via1 m1 m2 [expr {$px + 0.02}] [expr {$rt_y + 2.565}] [expr {$px + 5.71}] [expr {$rt_y + 4.61}]
    via_area via2 m2 m3 [expr {$px + 0.02}] [expr {$rt_y + 2.565}] [expr {$px + 5.71}] [expr {$rt_y + 4.61}]
}
# vss bar to C_CG's bottom plate, tune bar to C_T's
shape m3 -92.6 [expr {$rt_y + 0.06}] [expr {$rt_x + 61.6}] [expr {$rt_y + 2.105}]
shape m3 [expr {$rt_x + 0.02}] [expr {$rt_y + 2.565}] -6.9 [expr {$rt_y + 4.61}]

# C_T, 13.4 um square: top plate on out, down over the output plate; bottom plate on tune
set ct_x -6.7
set ct_y 23.6
mim_square $ct_x $ct_y 13.4
shape m4 $ct_x 16.0 [expr {$ct_x + 13.4}] $ct_y
via_area via3 m3 m4 $ct_x 16.0 [expr {$ct_x + 13.4}] 20.8

# R_L, strips of res_high_po 5.73 um wide and 5.2 um long in parallel: lower pads on out, upper on vddl
set rl_x 30.0
set rl_y 22.0
set rl_strips 2
set rl_right [expr {$rl_x + ($rl_strips - 1) * 6.21 + 5.73}]
place sky130_fd_pr__res_high_po_5p73 R_L $rl_x $rl_y w 5.73 l 5.2 nx $rl_strips guard 0 full_metal 1
shape m3 [expr {$rl_x - 0.1}] 20.0 [expr {$rl_right + 0.1}] [expr {$rl_y + 2.2}]
for {set s 0} {$s < $rl_strips} {incr s} {
    set px [expr {$rl_x + $s * 6.21}]
    via_area via1 m1 m2 [expr {$px + 0.02}] [expr {$rl_y + 0.06}] [expr {$px + 5.71}] [expr {$rl_y + 2.105}]
    via_area via2 m2 m3 [expr {$px + 0.02}] [expr {$rl_y + 0.06}] [expr {$px + 5.71}] [expr {$rl_y + 2.105}]
    via_area via1 m1 m2 [expr {$px + 0.02}] [expr {$rl_y + 7.255}] [expr {$px + 5.71}] [expr {$rl_y + 9.3}]
    via_area via2 m2 m3 [expr {$px + 0.02}] [expr {$rl_y + 7.255}] [expr {$px + 5.71}] [expr {$rl_y + 9.3}]
}
via_area via3 m3 m4 [expr {$rl_x + 0.02}] [expr {$rl_y + 7.255}] [expr {$rl_right - 0.02}] [expr {$rl_y + 9.3}]
shape m4 [expr {$rl_x + 0.02}] [expr {$rl_y + 7.255}] [expr {$rl_right - 0.02}] 60.0

# header: M_H1 and M_H2 side by side in one n-well, 100 fingers of 5 um each; sources (even strips) to the
# vdd plate in the lower half, drains (odd) to the vddl plate in the upper half and up into C_DL's plates
set header_y 47.0
set header_pitch 0.79
foreach {name x} {M_H1 -81.0 M_H2 1.0} {
    place sky130_fd_pr__pfet_g5v0d10v5 $name $x $header_y w 5 l 0.5 nf 100 guard 0 topc 1 botc 1 full_metal 1
    for {set k 0} {$k <= 100} {incr k} {
        set xs [expr {$x + 0.325 + $k * $header_pitch}]
        if {$k % 2 == 0} {
            strip $xs [expr {$header_y + 0.6}] [expr {$header_y + 2.8}] [expr {$header_y + 0.5}] [expr {$header_y + 5.5}] 1
        } else {
            strip $xs [expr {$header_y + 3.2}] [expr {$header_y + 5.4}] [expr {$header_y + 0.5}] [expr {$header_y + 5.5}] 1
        }
    }
}
shape m3 -81.0 [expr {$header_y + 0.5}] 100.0 [expr {$header_y + 2.9}]
shape m3 -81.0 [expr {$header_y + 3.2}] 80.7 [expr {$header_y + 5.5}]
via_area via3 m3 m4 -80.0 [expr {$header_y + 3.2}] 80.0 [expr {$header_y + 5.5}]
shape m4 -81.0 [expr {$header_y + 3.2}] 100.0 60.0

# header gate bars, joined at both far ends
set bar_low [list [expr {$header_y + 0.065}] [expr {$header_y + 0.295}]]
set bar_high [list [expr {$header_y + 5.705}] [expr {$header_y + 5.935}]]
shape m1 -81.35 [lindex $bar_low 0] 85.73 [lindex $bar_low 1]
shape m1 -81.35 [lindex $bar_high 0] 80.95 [lindex $bar_high 1]
shape m1 -81.35 [lindex $bar_low 0] -81.05 [lindex $bar_high 1]
shape m1 80.65 [lindex $bar_low 0] 80.95 [lindex $bar_high 1]

# M_HP in the header's n-well: source to the vdd plate, drain on the header bar; M_HN below the well with
# its own tap: drain on header, source to the tap
set hp_x 84.0
set hp_y 48.0
place sky130_fd_pr__pfet_g5v0d10v5 M_HP $hp_x $hp_y w 1 l 1 nf 1 guard 0 topc 1 botc 0 full_metal 1
shape m1 85.5 [lindex $bar_low 0] 85.73 49.31
m1_to_m3 84.325 48.81
set hn_x 88.0
set hn_y 38.0
place sky130_fd_pr__nfet_g5v0d10v5 M_HN $hn_x $hn_y w 1 l 1 nf 1 guard 0 topc 1 botc 0 full_metal 1
m1_to_m2 85.615 47.45
shape m2 85.45 38.4 85.78 47.6
shape m2 85.45 38.4 88.3 38.8
m1_to_m2 88.145 38.6
tap_ring mvpsd mvpsc 86.6 36.6 91.0 41.0 0.5 1
shape li 89.35 36.8 89.52 38.2
via_area via1 m1 m2 90.5 37.0 91.0 38.0
shape m2 90.5 37.0 156.0 37.5
via_area via1 m1 m2 155.0 37.0 156.0 38.0
# gates on bias_en
m1_to_m2 84.97 49.63
m1_to_m2 88.79 39.4
shape m2 84.81 49.4 93.0 49.86
shape m2 92.5 39.2 93.0 49.86
shape m2 88.63 39.2 93.0 39.6

# n-well over the header and M_HP, with its n-tap ring on vdd
shape nwell -84.0 44.0 96.0 56.5
tap_ring mvnsd mvnsc -83.4 44.6 95.4 55.9 0.5 1
via_area via1 m1 m2 94.9 47.6 95.4 49.8
via_area via2 m2 m3 94.9 47.6 95.4 49.8

# C_DL, six squares of 99.85 um: one bottom plate on vss, top plates joined in metal4 and down to vddl
set side 99.85
set cdl_y 62.0
set gap 1.8
set cdl_x [expr {-1.5 * $side - $gap}]
shape m3 [expr {$cdl_x - 0.2}] [expr {$cdl_y - 0.2}] [expr {-$cdl_x + 0.2}] [expr {$cdl_y + 2 * $side + $gap + 0.2}]
for {set row 0} {$row < 2} {incr row} {
    for {set column 0} {$column < 3} {incr column} {
        set x [expr {$cdl_x + $column * ($side + $gap)}]
        set y [expr {$cdl_y + $row * ($side + $gap)}]
        mim $x $y [expr {$x + $side}] [expr {$y + $side}]
        shape m4 $x $y [expr {$x + $side}] [expr {$y + $side}]
    }
}
set cdl_top [expr {$cdl_y + 2 * $side + $gap}]
shape m4 [expr {$cdl_x}] [expr {$cdl_y + $side}] [expr {-$cdl_x}] [expr {$cdl_y + $side + $gap}]
shape m4 [expr {$cdl_x + $side}] $cdl_y [expr {$cdl_x + $side + $gap}] $cdl_top
shape m4 [expr {-$cdl_x - $side - $gap}] $cdl_y [expr {-$cdl_x - $side}] $cdl_top
shape m4 -81.0 60.0 100.0 $cdl_y

# substrate ring around the whole cell on metal1, vss; C_DL's and C_CG's bottom plates down to it
set outer [list -156.0 -38.0 156.0 [expr {$cdl_top + 4.0}]]
tap_ring psd psc {*}$outer 1.0 1
lassign $outer outer_x0 outer_y0 outer_x1 outer_y1
via_area via1 m1 m2 -60.0 [expr {$outer_y1 - 1.0}] 60.0 $outer_y1
via_area via2 m2 m3 -60.0 [expr {$outer_y1 - 1.0}] 60.0 $outer_y1
shape m3 -60.0 $cdl_top 60.0 $outer_y1
via_area via1 m1 m2 $outer_x0 0.0 [expr {$outer_x0 + 1.0}] 20.0
via_area via2 m2 m3 $outer_x0 0.0 [expr {$outer_x0 + 1.0}] 20.0
shape m3 $outer_x0 0.0 $ccg_x 20.0
via_area via1 m1 m2 29.0 $outer_y0 29.5 [expr {$outer_y0 + 1.0}]

# ports in the schematic's order, and the inner nets that the benches probe
pin in m4 -76.0 -16.0 -75.0 -12.0
pin out m3 99.0 11.15 100.0 21.0
pin src m3 -25.85 $src_bottom 25.85 [expr {$src_bottom + 1.0}]
pin vddl m4 99.0 52.0 100.0 60.0
pin vdd m3 99.0 [expr {$header_y + 0.5}] 100.0 [expr {$header_y + 2.9}]
pin vss m1 $outer_x0 100.0 [expr {$outer_x0 + 1.0}] 101.0
pin vbias m2 -37.0 -34.0 -36.5 -33.0
pin vcascode m2 -88.75 -34.0 -88.25 -33.0
pin bias_en m2 92.5 42.0 93.0 43.0
pin vcasc m2 99.0 6.25 100.0 6.75
shape m3 81.7 11.15 100.0 21.0
probe gate m3 -35.0 -1.0 -34.0 0.0
probe middle m3 -30.0 7.0 -29.0 8.0
probe cascode m1 -85.5 13.15 -85.3 13.28
probe replica_middle m3 -0.2 9.8 0.2 10.0
probe header m1 0.0 47.1 0.2 47.26
probe tune m3 -40.0 26.0 -39.8 26.2

# one flat cell
write_cell lna
quit -noprompt
