# gate_driver layout in Magic with the kit's device generators (make layout)
# Coordinates are in um, with the origin between MNB and MNA, at their row's centre line.
#
# One row of nfets over vss and one row of pfets under vddh, with the routing channel between them. The
# level shifter's pairs stand mirrored about x = 0 (MPB and MNB left, MPA and MNA right), the input inverter
# beyond them on the left, the output inverter on the right and C_BY at the right end, under the out pin;
# C_HOLD and C_HOLD_B stand mirrored below the vss rail. Every transistor has the generator's own well and
# tap ring; each ring carries metal1 on its two sides.

source [file join [file dirname [info script]] cell.tcl]
units microns

# a generated transistor with its centre at (x, y)
proc device {type name x y args} {
    place $type $name 0 0 {*}$args
    select cell $name
    lassign [box values] x0 y0 x1 y1
    move to [expr {$x - ($x1 - $x0) / 2.0}]um [expr {$y - ($y1 - $y0) / 2.0}]um
    select clear
}

# via stacks centred on (x, y): metal1 to metal2, metal2 to metal3, metal3 to metal4
proc via1 {x y} {
    shape m1 [expr {$x - 0.16}] [expr {$y - 0.19}] [expr {$x + 0.16}] [expr {$y + 0.19}]
    shape m2 [expr {$x - 0.16}] [expr {$y - 0.19}] [expr {$x + 0.16}] [expr {$y + 0.19}]
    shape via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc via2 {x y} {
    shape m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    shape m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    shape via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}
proc via3 {x y} {
    shape m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    shape m4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    shape via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# horizontal and vertical wires of a width w along a centre line
proc wire_x {layer x0 x1 y w} {
    shape $layer [expr {min($x0, $x1)}] [expr {$y - $w / 2.0}] [expr {max($x0, $x1)}] [expr {$y + $w / 2.0}]
}
proc wire_y {layer x y0 y1 w} {
    shape $layer [expr {$x - $w / 2.0}] [expr {min($y0, $y1)}] [expr {$x + $w / 2.0}] [expr {max($y0, $y1)}]
}

# metal1 with a line of contacts over both sides of a device's li tap ring (half sizes hx, hy of its
# outer edge), carried on to the rail at y_rail
proc ring_sides {x y hx hy y_rail} {
    foreach side {-1 1} {
        set xs [expr {$x + $side * ($hx - 0.085)}]
        wire_y m1 $xs [expr {$y - $hy}] [expr {$y + $hy}] 0.29
        wire_y m1 $xs [expr {$y + ($y_rail > $y ? $hy : -$hy)}] $y_rail 0.29
        wire_y mcon $xs [expr {$y - $hy + 0.3}] [expr {$y + $hy - 0.3}] 0.17
    }
}

# li from a source strip (centre xs) to the ring side at xr, over the diffusion's height
proc source_strap {xs xr y0 y1} {
    if {$xr > $xs} {
        shape li [expr {$xs - 0.085}] $y0 [expr {$xr + 0.17}] $y1
    } else {
        shape li [expr {$xr - 0.17}] $y0 [expr {$xs + 0.085}] $y1
    }
}

cellname create gate_driver_draw
load gate_driver_draw

# rows and tracks
# The pfets' gate contacts all sit at 7.195 to 7.425 and the nfets' upper ones at 2.005 to 2.235, so that
# every gate meets the channel between y 3.14 and 6.14 at the same height.
set y_vss -5.35
set y_in_low -4.5
set y_inverted -3.7
set y_low 4.2
set y_high 5.2
set y_in 4.7
set y_vddh 15.45
set y_vdd 11.45
set pad_low 2.12
set pad_high 7.31

# level shifter: MNA and MNB, 2 fingers of 4 um; MPA and MPB, 1 um at L 1 um, mirrored about x = 0
set c 3.0
device sky130_fd_pr__nfet_g5v0d10v5 MNA $c 0 w 4 l 0.5 nf 2 guard 1 topc 0 botc 1 full_metal 1
device sky130_fd_pr__nfet_g5v0d10v5 MNB -$c 0 w 4 l 0.5 nf 2 guard 1 topc 0 botc 1 full_metal 1
set y_pull 7.95
device sky130_fd_pr__pfet_g5v0d10v5 MPA $c $y_pull w 1 l 1 nf 1 guard 1 topc 0 botc 1 full_metal 1
device sky130_fd_pr__pfet_g5v0d10v5 MPB -$c $y_pull w 1 l 1 nf 1 guard 1 topc 0 botc 1 full_metal 1

# output inverter: MPO 2 fingers of 6 um, MNO 2 fingers of 3 um
# MNO's left side stays under MPO's whatever its length, its strips stand at the finger pitch (length plus
# 0.29 um), and C_BY stands 2 um to the right of it.
set x_out 8.8
set y_out_n 0.5
set y_out_p 10.45
set pull_down_length 0.5
set pitch_n [expr {$pull_down_length + 0.29}]
set x_pull_down [expr {$x_out + $pull_down_length - 0.5}]
device sky130_fd_pr__nfet_g5v0d10v5 MNO $x_pull_down $y_out_n w 3 l $pull_down_length nf 2 guard 1 topc 1 botc 0 full_metal 1
device sky130_fd_pr__pfet_g5v0d10v5 MPO $x_out $y_out_p w 6 l 0.5 nf 2 guard 1 topc 0 botc 1 full_metal 1
set cap_x [expr {$x_pull_down + $pitch_n + 3.01}]
set cap_y -4.6

# input inverter: MPI in its own n-well on vdd
set x_in -11.0
set y_in_n 1.5
set y_in_p 8.45
device sky130_fd_pr__nfet_g5v0d10v5 MNI $x_in $y_in_n w 1 l 0.5 nf 1 guard 1 topc 1 botc 0 full_metal 1
device sky130_fd_pr__pfet_g5v0d10v5 MPI $x_in $y_in_p w 2 l 0.5 nf 1 guard 1 topc 0 botc 1 full_metal 1

# tap rings to the rails, sources to their rings
foreach side {-1 1} {
    set x [expr {$side * $c}]
    ring_sides $x 0 1.545 2.895 $y_vss
    source_strap [expr {$x - 0.79}] [expr {$x - 1.375}] -1.845 2.155
    source_strap [expr {$x + 0.79}] [expr {$x + 1.375}] -1.845 2.155
    ring_sides $x $y_pull 1.4 1.42 $y_vddh
    # the sources of MPA and MPB are their inner strips
    source_strap [expr {$x - $side * 0.645}] [expr {$x - $side * 1.23}] [expr {$y_pull - 0.32}] [expr {$y_pull + 0.68}]
}
ring_sides $x_pull_down $y_out_n [expr {$pitch_n + 0.755}] 2.395 $y_vss
ring_sides $x_out $y_out_p 1.545 3.92 $y_vddh
foreach side {-1 1} {
    source_strap [expr {$x_pull_down + $side * $pitch_n}] [expr {$x_pull_down + $side * ($pitch_n + 0.585)}] \
        [expr {$y_out_n - 1.655}] [expr {$y_out_n + 1.345}]
    source_strap [expr {$x_out + $side * 0.79}] [expr {$x_out + $side * 1.375}] [expr {$y_out_p - 2.82}] [expr {$y_out_p + 3.18}]
}
ring_sides $x_in $y_in_n 1.15 1.395 $y_vss
ring_sides $x_in $y_in_p 1.15 1.92 $y_vdd
source_strap [expr {$x_in - 0.395}] [expr {$x_in - 0.98}] [expr {$y_in_n - 0.655}] [expr {$y_in_n + 0.345}]
source_strap [expr {$x_in - 0.395}] [expr {$x_in - 0.98}] [expr {$y_in_p - 0.82}] [expr {$y_in_p + 1.18}]

# rails
set x_left -13.35
wire_x m1 $x_left [expr {$cap_x + 6.2}] $y_vss 0.5
wire_x m1 [expr {-$c - 1.8}] [expr {$x_out + 1.9}] $y_vddh 0.5
wire_x m1 [expr {$x_in - 1.3}] [expr {$x_in + 1.3}] $y_vdd 0.5

# shifted and shifted_b
# Both nets have the same shape on their own side: the pfet's drain and the nfet's drain meet the lower
# track, which crosses at x = 0 to the upper track on the other side and the other pfet's gate. At the
# crossing shifted jogs up in metal2 and shifted_b passes over it in metal3.
foreach side {-1 1} {
    set x [expr {$side * $c}]
    # nfet drain, the middle strip, up to the lower track
    wire_y m1 $x 2.0 $y_low 0.23
    via1 $x $y_low
    # pfet drain, the outer strip, down to the lower track in metal2
    set xd [expr {$x + $side * 0.695}]
    wire_x m1 [expr {$x + $side * 0.53}] [expr {$x + $side * 0.86}] [expr {$y_pull + 0.09}] 0.58
    via1 $xd [expr {$y_pull + 0.09}]
    wire_y m2 $xd [expr {$y_pull + 0.09}] $y_low 0.32
    # pfet gate down to the upper track
    wire_y m1 $x $pad_high $y_high 0.3
    via1 $x $y_high
}
# shifted: lower track left, metal2 jog at x = 0, upper track right
wire_x m2 -$c 0.15 $y_low 0.3
wire_y m2 0 $y_low $y_high 0.3
wire_x m2 -0.15 $c $y_high 0.3
# shifted_b: lower track right, over the jog in metal3, upper track left
set jog 0.6
wire_x m2 [expr {$jog - 0.2}] $c $y_low 0.3
via2 $jog $y_low
wire_x m3 [expr {-$jog - 0.2}] $jog $y_low 0.4
wire_y m3 -$jog $y_low $y_high 0.4
via2 -$jog $y_high
wire_x m2 -$c [expr {-$jog + 0.2}] $y_high 0.3

# shifted_b on to the output inverter's gates, and the same wire on shifted towards the input side
# (open at its end), so that both nets carry the same wire
set x_gate [expr {$x_out - 0.95}]
foreach side {-1 1} {
    wire_x m2 [expr {$side * $c}] [expr {$side * $x_gate}] $y_low 0.3
    via1 [expr {$side * $x_gate}] $y_low
    wire_y m1 [expr {$side * $x_gate}] $pad_low $pad_high 0.3
}
# gate bars of MNO (upper contacts) and MPO (lower contacts)
wire_x m1 [expr {$x_gate - 0.15}] [expr {$x_pull_down + $pull_down_length + 0.125}] $pad_low 0.23
wire_x m1 [expr {$x_gate - 0.15}] [expr {$x_out + 0.625}] $pad_high 0.23

# out: the middle strips of MNO and MPO in metal3, across the channel to C_BY
foreach {x y0 y1} [list $x_pull_down [expr {$y_out_n - 1.655}] [expr {$y_out_n + 1.345}] \
        $x_out [expr {$y_out_p - 2.82}] [expr {$y_out_p + 3.18}]] {
    shape m1 [expr {$x - 0.16}] $y0 [expr {$x + 0.16}] $y1
    shape m2 [expr {$x - 0.16}] $y0 [expr {$x + 0.16}] $y1
    shape via1 [expr {$x - 0.13}] [expr {$y0 + 0.1}] [expr {$x + 0.13}] [expr {$y1 - 0.1}]
    shape m3 [expr {$x - 0.2}] $y0 [expr {$x + 0.2}] $y1
    shape via2 [expr {$x - 0.14}] [expr {$y0 + 0.1}] [expr {$x + 0.14}] [expr {$y1 - 0.1}]
}
wire_y m3 $x_out [expr {$y_out_n + 0.15}] [expr {$y_out_p + 3.18}] 0.4
wire_x m3 [expr {$x_out - 0.2}] $x_pull_down [expr {$y_out_n + 0.35}] 0.4

# C_BY, 22 um square: its metal3 plate on vss, its metal4 plate on out
place sky130_fd_pr__cap_mim_m3_1 C_BY $cap_x $cap_y w 22 l 22
wire_x m3 $x_out [expr {$cap_x - 1.4}] 6.3 0.6
via3 [expr {$cap_x - 1.7}] 6.3
wire_x m4 [expr {$cap_x - 2.0}] [expr {$cap_x + 0.8}] 6.3 0.6
# bottom plate down to the vss rail beside the plate
set tab_x [expr {$cap_x + 4.0}]
shape m3 $tab_x [expr {$y_vss - 0.25}] [expr {$tab_x + 2.0}] $cap_y
foreach dx {0.4 1.0 1.6} {
    via2 [expr {$tab_x + $dx}] $y_vss
    via1 [expr {$tab_x + $dx}] $y_vss
}
set cap_top [expr {$cap_y + 22.4}]
set x_pin [expr {$cap_x + 10.0}]
shape m4 $x_pin [expr {$cap_top - 1.2}] [expr {$x_pin + 2.0}] [expr {$cap_top + 0.8}]

# C_HOLD on shifted and C_HOLD_B on shifted_b, 2 um square, mirrored below the vss rail: each node's lower
# track down to its top plate in metal4, each bottom plate up to the rail in metal3
set hold_y -8.6
foreach {name side} {C_HOLD -1 C_HOLD_B 1} {
    place sky130_fd_pr__cap_mim_m3_1 $name 0 0 w 2 l 2
    select cell $name
    if {$side < 0} {
        sideways
        move to -4.66um ${hold_y}um
    } else {
        move to 0.8um ${hold_y}um
    }
    select clear
    set x [expr {$side * 2.0}]
    via2 $x $y_low
    via3 $x $y_low
    wire_y m4 $x $y_low [expr {$hold_y + 1.2}] 0.3
    shape m3 [expr {$x - 0.5}] [expr {$hold_y + 2.3}] [expr {$x + 0.5}] [expr {$y_vss + 0.25}]
    via2 $x $y_vss
    via1 $x $y_vss
}

# level-shifter inputs: in from the left along the channel and under the nfet row to MNA's gate; inverted
# from the input inverter's drains to MNB's gate
wire_y m1 $x_in $pad_low $pad_high 0.3
wire_x m1 [expr {$x_in - 0.8}] $x_in $y_in 0.3
via1 [expr {$x_in - 0.65}] $y_in
set x_pin_in [expr {$x_left + 0.3}]
wire_x m2 $x_pin_in [expr {$x_in - 0.65}] $y_in 0.3
wire_y m2 $x_pin_in $y_in_low $y_in 0.3
wire_x m2 $x_pin_in $c $y_in_low 0.3
set x_inv [expr {$x_in + 0.395}]
foreach y [list [expr {$y_in_p + 0.18}] [expr {$y_in_n - 0.155}]] {
    shape m1 [expr {$x_inv - 0.16}] [expr {$y - 0.25}] [expr {$x_inv + 0.16}] [expr {$y + 0.25}]
    via1 $x_inv $y
}
wire_y m2 $x_inv [expr {$y_in_p + 0.18}] $y_inverted 0.3
wire_x m2 $x_inv -$c $y_inverted 0.3
foreach {x y} [list $c $y_in_low -$c $y_inverted] {
    wire_x m1 [expr {$x - 0.625}] [expr {$x + 0.625}] -2.12 0.23
    wire_y m1 $x -2.12 $y 0.3
    via1 $x $y
}

# ports in the schematic's order, and the level shifter's nets for the benches' probes
pin in m2 [expr {$x_pin_in - 0.15}] [expr {$y_in - 0.15}] [expr {$x_pin_in + 0.15}] [expr {$y_in + 0.15}]
pin out m4 $x_pin [expr {$cap_top + 0.3}] [expr {$x_pin + 2.0}] [expr {$cap_top + 0.8}]
pin vdd m1 [expr {$x_in - 1.3}] [expr {$y_vdd - 0.25}] [expr {$x_in - 0.8}] [expr {$y_vdd + 0.25}]
pin vddh m1 [expr {-$c - 1.8}] [expr {$y_vddh - 0.25}] [expr {-$c - 1.3}] [expr {$y_vddh + 0.25}]
pin vss m1 $x_left [expr {$y_vss - 0.25}] [expr {$x_left + 0.5}] [expr {$y_vss + 0.25}]
probe shifted m2 -1.5 [expr {$y_low - 0.1}] -1.3 [expr {$y_low + 0.1}]
probe shifted_b m2 1.3 [expr {$y_low - 0.1}] 1.5 [expr {$y_low + 0.1}]
probe inverted m2 [expr {$x_inv - 0.1}] -2.0 [expr {$x_inv + 0.1}] -1.8

# one flat cell
write_cell gate_driver
quit -noprompt
