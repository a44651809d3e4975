# bias layout in Magic with the kit's device generators (make layout)
# Coordinates are in um, with the origin at the lower left of the thin copies' first island.
#
# The thin copies of iref stand in one row of islands, A B C D D C B A (M_NR, M_NM, M_NC, M_NL), over
# their enables in the same order in one diffusion. The pfet mirror has two equal rows of 17 islands with
# M_PD in the fifth and thirteenth, its source switches above it in the same order. Each group has a
# shorted dummy at each end, and islands give every finger of a group the same surroundings.

source [file join [file dirname [info script]] cell.tcl]

# via stacks at (x, y)
proc via1_at {x y} {
    shape m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    shape m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    shape via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc via2_at {x y} {
    shape m2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    shape m3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    shape via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}
proc via3_at {x y} {
    shape m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    shape m4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    shape via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}
proc li_to_m1 {x y} {
    shape li [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    shape m1 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    shape mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# wires on a centre line
proc hwire {layer x0 x1 y width} {
    set half [expr {$width / 2.0}]
    shape $layer [expr {min($x0, $x1) - $half}] [expr {$y - $half}] [expr {max($x0, $x1) + $half}] [expr {$y + $half}]
}
proc vwire {layer x y0 y1 width} {
    set half [expr {$width / 2.0}]
    shape $layer [expr {$x - $half}] [expr {min($y0, $y1) - $half}] [expr {$x + $half}] [expr {max($y0, $y1) + $half}]
}

# a diffusion strip from y0 to y1 on metal2 to y
proc riser {x y0 y1 y} {
    shape m1 [expr {$x - 0.14}] $y0 [expr {$x + 0.14}] $y1
    shape via1 [expr {$x - 0.13}] [expr {$y0 + 0.16}] [expr {$x + 0.13}] [expr {$y1 - 0.16}]
    shape m2 [expr {$x - 0.14}] [expr {min($y0, $y - 0.19)}] [expr {$x + 0.14}] [expr {max($y1, $y + 0.19)}]
}

file mkdir build/layout
cellname create bias_draw
load bias_draw

# thin copies of iref
# nfet_01v8 islands of 2 fingers of 4 um at L 1 um: strips at 0.145, 1.435 and 2.725, gate pads from
# 0.31 to 1.27 and 1.6 to 2.56, from 0.05 to 0.28 and 4.6 to 4.83
set copy_y 10.0
set copy_pitch 3.27
set copy_order {dummy A B C D D C B A dummy}
array set copy_name {A M_NR B M_NM C M_NC D M_NL}
array set copy_drain {A iref B pgate C cascode_copy D lna_copy}
array set copy_source {A reference_source B copy_source C cascode_source D lna_source}

# Source buses lie between the copies and the enables, A lowest: then no riser of one net overlaps a
# riser of another coming the other way. Drain buses lie above the copies.
array set bus_y {reference_source 5.6 copy_source 6.5 cascode_source 7.4 lna_source 8.3 \
    iref 15.6 pgate 16.5 cascode_copy 17.4 lna_copy 18.3}

set strip_y0 [expr {$copy_y + 0.44}]
set strip_y1 [expr {$copy_y + 4.44}]
set island 0
foreach letter $copy_order {
    set x [expr {$island * $copy_pitch}]
    set name [expr {$letter eq "dummy" ? "M_NX$island" : "$copy_name($letter)_$island"}]
    place sky130_fd_pr__nfet_01v8 $name $x $copy_y w 4 l 1 nf 2 guard 0 topc 1 botc 1 full_metal 1
    set strips [list [expr {$x + 0.145}] [expr {$x + 1.435}] [expr {$x + 2.725}]]
    if {$letter eq "dummy"} {
        # gate pads and strips joined on metal1, and to the ring
        foreach sx $strips {
            shape m1 [expr {$sx - 0.14}] [expr {$copy_y + 0.05}] [expr {$sx + 0.14}] $strip_y1
        }
        shape m1 [expr {$x + 0.005}] [expr {$copy_y + 0.05}] [expr {$x + 2.865}] [expr {$copy_y + 0.28}]
        if {$island == 0} {
            shape m1 -2.8 [expr {$copy_y + 2.2}] [expr {$x + 0.2}] [expr {$copy_y + 2.7}]
        } else {
            shape m1 [expr {$x + 2.6}] [expr {$copy_y + 2.2}] [expr {$x + 5.5}] [expr {$copy_y + 2.7}]
        }
    } else {
        riser [lindex $strips 1] $strip_y0 $strip_y1 $bus_y($copy_drain($letter))
        via2_at [lindex $strips 1] $bus_y($copy_drain($letter))
        foreach sx [list [lindex $strips 0] [lindex $strips 2]] {
            riser $sx $strip_y0 $strip_y1 $bus_y($copy_source($letter))
            via2_at $sx $bus_y($copy_source($letter))
        }
    }
    incr island
}
set copy_right [expr {9 * $copy_pitch + 2.87}]

# iref gate plate, out under the dummy
set plate_x0 [expr {$copy_pitch + 0.31}]
set plate_x1 [expr {8 * $copy_pitch + 2.56}]
shape m1 $plate_x0 [expr {$copy_y + 0.05}] $plate_x1 [expr {$copy_y + 0.28}]
shape m1 $plate_x0 [expr {$copy_y - 0.45}] [expr {$plate_x0 + 0.96}] [expr {$copy_y + 0.28}]
shape m1 -1.3 [expr {$copy_y - 0.45}] $plate_x0 [expr {$copy_y - 0.2}]
via1_at -1.1 [expr {$copy_y - 0.325}]
vwire m2 -1.1 [expr {$copy_y - 0.325}] $bus_y(iref) 0.3
via2_at -1.1 $bus_y(iref)

# drain buses
hwire m3 -1.1 [expr {8 * $copy_pitch + 1.435}] $bus_y(iref) 0.5
hwire m3 -1.8 [expr {7 * $copy_pitch + 1.435}] $bus_y(pgate) 0.5
set kc_x 38.0
set kl_x 41.5
hwire m3 [expr {3 * $copy_pitch + 1.435}] [expr {$kc_x + 1.725}] $bus_y(cascode_copy) 0.5
hwire m3 [expr {4 * $copy_pitch + 1.435}] [expr {$kl_x + 1.725}] $bus_y(lna_copy) 0.5

tap_ring psd psc -3.1 [expr {$copy_y - 1.6}] [expr {$copy_right + 3.1}] [expr {$copy_y + 5.9}] 0.5 1

# enables
# one nfet_g5v0d10v5 diffusion of 18 fingers of 4 um at L 0.5 um: a dummy at each end, between them
# units of two fingers about a drain strip, in the copies' order
set enable_x 9.1
set enable_pitch 0.79
place sky130_fd_pr__nfet_g5v0d10v5 M_EN $enable_x 0 w 4 l 0.5 nf 18 guard 0 topc 1 botc 1 full_metal 1
set unit_net {reference_source copy_source cascode_source lna_source lna_source cascode_source copy_source reference_source}
set ring_bottom -1.45
for {set strip 0} {$strip <= 18} {incr strip} {
    set sx [expr {$enable_x + 0.145 + $strip * $enable_pitch}]
    if {$strip >= 2 && $strip <= 16 && $strip % 2 == 0} {
        set net [lindex $unit_net [expr {($strip - 2) / 2}]]
        riser $sx 0.44 4.44 $bus_y($net)
        via2_at $sx $bus_y($net)
    } else {
        riser $sx 0.44 4.44 $ring_bottom
        shape via1 [expr {$sx - 0.13}] [expr {$ring_bottom - 0.13}] [expr {$sx + 0.13}] [expr {$ring_bottom + 0.13}]
    }
}
proc enable_pad {finger} {
    global enable_x enable_pitch
    return [list [expr {$enable_x + 0.31 + $finger * $enable_pitch}] [expr {$enable_x + 0.77 + $finger * $enable_pitch}]]
}

# bias_en, joined under M_ENL
lassign [enable_pad 1] x0 -
lassign [enable_pad 6] - x1
shape m1 $x0 -0.45 $x1 0.28
lassign [enable_pad 11] x2 -
lassign [enable_pad 16] - x3
shape m1 $x2 -0.45 $x3 0.28
shape m1 [expr {$enable_x - 1.3}] -0.45 $x3 -0.2
via1_at [expr {$enable_x - 1.1}] -0.325

# lna_en
lassign [enable_pad 7] x0 -
lassign [enable_pad 10] - x1
shape m1 $x0 4.6 $x1 5.3
shape m1 [expr {$enable_x - 2.1}] 5.05 $x1 5.3
via1_at [expr {$enable_x - 1.9}] 5.175

# dummy gates
lassign [enable_pad 0] x0 x1
shape m1 [expr {$enable_x + 0.005}] 0.05 $x1 0.28
shape m1 [expr {$enable_x + 0.005}] 0.05 [expr {$enable_x + 0.285}] 0.44
lassign [enable_pad 17] x0 x1
set last [expr {$enable_x + 0.145 + 18 * $enable_pitch}]
shape m1 $x0 0.05 [expr {$last + 0.14}] 0.28
shape m1 [expr {$last - 0.14}] 0.05 [expr {$last + 0.14}] 0.44

set enable_right [expr {$enable_x + 18 * $enable_pitch + 0.29}]
tap_ring mvpsd mvpsc [expr {$enable_x - 3.0}] -1.7 [expr {$enable_right + 1.6}] 6.2 0.5 1

# source buses
foreach net {reference_source copy_source cascode_source lna_source} {
    hwire m3 [expr {$copy_pitch}] [expr {8 * $copy_pitch + 2.87}] $bus_y($net) 0.5
}

# enables to the vss rail
set rail_y -5.0
foreach strip {1 17} {
    set sx [expr {$enable_x + 0.145 + $strip * $enable_pitch}]
    vwire m2 $sx $ring_bottom $rail_y 0.28
    via2_at $sx $rail_y
}

# pfet mirror
# pfet_01v8_lvt islands of 2 fingers of 8 um at L 2 um: strips at 0.325, 2.615 and 4.905, gate pads
# from 0.49 to 2.45 and 2.78 to 4.74. The rows' drains face each other across a channel that holds the
# gate plate on metal1 and vbias on metal3.
set mirror_pitch 5.4
set lower_row 25.0
set upper_row 35.0
set diode_islands {5 13}
array set mirror_bus {diode_supply_lower 23.2 replica_supply_lower 24.1 \
    diode_supply_upper 44.9 replica_supply_upper 45.8 vbias 34.5}
for {set island 0} {$island <= 18} {incr island} {
    set x [expr {$island * $mirror_pitch}]
    set strips [list [expr {$x + 0.325}] [expr {$x + 2.615}] [expr {$x + 4.905}]]
    set diode [expr {[lsearch $diode_islands $island] >= 0}]
    foreach row [list $lower_row $upper_row] side {lower upper} {
        set kind [expr {$island == 0 || $island == 18 ? "X" : ($diode ? "D" : "M")}]
        place sky130_fd_pr__pfet_01v8_lvt M_P${kind}_${side}_$island $x $row w 8 l 2 nf 2 guard 0 topc 1 botc 1 full_metal 1
        set y0 [expr {$row + 0.5}]
        set y1 [expr {$row + 8.5}]
        if {$kind eq "X"} {
            # outer gate pads and strips joined on metal1, and to the n-tap ring
            set pad_y [expr {$side eq "lower" ? $row + 0.065 : $row + 8.705}]
            foreach sx $strips {
                shape m1 [expr {$sx - 0.14}] [expr {min($y0, $pad_y)}] [expr {$sx + 0.14}] [expr {max($y1, $pad_y + 0.23)}]
            }
            shape m1 [expr {$x + 0.185}] $pad_y [expr {$x + 5.045}] [expr {$pad_y + 0.23}]
            set stub_y [expr {$row + 4.5}]
            if {$island == 0} {
                shape m1 -3.2 [expr {$stub_y - 0.25}] [expr {$x + 0.4}] [expr {$stub_y + 0.25}]
            } else {
                shape m1 [expr {$x + 4.8}] [expr {$stub_y - 0.25}] 105.2 [expr {$stub_y + 0.25}]
            }
            continue
        }
        set supply [expr {$diode ? "diode_supply" : "replica_supply"}]
        foreach sx [list [lindex $strips 0] [lindex $strips 2]] {
            riser $sx $y0 $y1 $mirror_bus(${supply}_$side)
            via2_at $sx $mirror_bus(${supply}_$side)
        }
    }
    if {$island == 0 || $island == 18} {
        continue
    }
    # drains of both rows
    set dx [lindex $strips 1]
    riser $dx [expr {$lower_row + 0.5}] [expr {$lower_row + 8.5}] $mirror_bus(vbias)
    riser $dx [expr {$upper_row + 0.5}] [expr {$upper_row + 8.5}] $mirror_bus(vbias)
    if {$diode} {
        shape m1 [expr {$dx - 0.14}] [expr {$lower_row + 8.5}] [expr {$dx + 0.14}] [expr {$upper_row + 0.5}]
    } else {
        via2_at $dx $mirror_bus(vbias)
    }
}

# pgate plate, out to the left
set plate_x0 [expr {$mirror_pitch + 0.49}]
set plate_x1 [expr {17 * $mirror_pitch + 4.74}]
shape m1 $plate_x0 [expr {$lower_row + 8.705}] $plate_x1 [expr {$upper_row + 0.295}]
shape m1 -2.0 34.3 $plate_x0 34.7
via1_at -1.8 34.5
vwire m2 -1.8 $bus_y(pgate) 58.5 0.3
via2_at -1.8 $bus_y(pgate)

# supply buses of both rows
foreach side {lower upper} {
    hwire m3 [expr {5 * $mirror_pitch + 0.325}] 103.3 $mirror_bus(diode_supply_$side) 0.5
    hwire m3 [expr {$mirror_pitch + 0.325}] 104.1 $mirror_bus(replica_supply_$side) 0.5
}
foreach net {diode_supply replica_supply} x {103.3 104.1} {
    vwire m2 $x $mirror_bus(${net}_lower) $mirror_bus(${net}_upper) 0.3
    via2_at $x $mirror_bus(${net}_lower)
    via2_at $x $mirror_bus(${net}_upper)
}

# vbias
hwire m3 -8.5 106.5 $mirror_bus(vbias) 0.5

# source switches
# pfet_01v8 islands of 1 finger of 4 um at L 0.25 um in the mirror's order, sources outward: strips at
# 0.325 and 0.865, gate pad from 0.45 to 0.74
set switch_x 39.0
set switch_y 47.0
set switch_pitch 1.3
set vdd_bus 52.8
array set switch_bus {diode_supply 47.6 replica_supply 46.7}
for {set island 0} {$island <= 18} {incr island} {
    set x [expr {$switch_x + $island * $switch_pitch}]
    set kind [expr {$island == 0 || $island == 18 ? "X" : ([lsearch $diode_islands $island] >= 0 ? "D" : "M")}]
    place sky130_fd_pr__pfet_01v8 M_P${kind}S_$island $x $switch_y w 4 l 0.25 nf 1 guard 0 topc 1 botc 1 full_metal 1
    set left [expr {$x + 0.325}]
    set right [expr {$x + 0.865}]
    set y0 [expr {$switch_y + 0.5}]
    set y1 [expr {$switch_y + 4.5}]
    if {$kind eq "X"} {
        foreach sx [list $left $right] {
            riser $sx [expr {$switch_y + 0.065}] [expr {$switch_y + 4.935}] $vdd_bus
        }
        shape m1 [expr {$x + 0.185}] [expr {$switch_y + 0.065}] [expr {$x + 1.005}] [expr {$switch_y + 0.295}]
        shape m1 [expr {$x + 0.185}] [expr {$switch_y + 4.705}] [expr {$x + 1.005}] [expr {$switch_y + 4.935}]
        continue
    }
    # unused pad, metal1's least area
    shape m1 [expr {$x + 0.45}] [expr {$switch_y - 0.035}] [expr {$x + 0.74}] [expr {$switch_y + 0.295}]
    lassign [expr {$island <= 9 ? [list $left $right] : [list $right $left]}] source drain
    riser $source $y0 $y1 $vdd_bus
    set net [expr {$kind eq "D" ? "diode_supply" : "replica_supply"}]
    riser $drain $y0 $y1 $switch_bus($net)
    via2_at $drain $switch_bus($net)
}
set switch_right [expr {$switch_x + 18 * $switch_pitch + 1.19}]

# The switches' drains have buses of their own under the strips, joined to the mirror's left of the
# switches: the two sets of risers would otherwise pass within 0.14 um.
foreach net {diode_supply replica_supply} x {34.0 36.0} {
    hwire m3 $x [expr {$switch_right - 0.865}] $switch_bus($net) 0.5
    vwire m2 $x $mirror_bus(${net}_upper) $switch_bus($net) 0.3
    via2_at $x $mirror_bus(${net}_upper)
    via2_at $x $switch_bus($net)
}
hwire m2 [expr {$switch_x + 0.325}] [expr {$switch_right - 0.325}] $vdd_bus 0.4
foreach x [list [expr {$switch_x + 0.325}] [expr {$switch_right - 0.325}]] {
    vwire m2 $x $vdd_bus 53.85 0.3
    via1_at $x 53.85
}

# bias_off plate, out to the right
set plate_x0 [expr {$switch_x + $switch_pitch + 0.45}]
set plate_x1 [expr {$switch_x + 17 * $switch_pitch + 0.74}]
shape m1 $plate_x0 [expr {$switch_y + 4.705}] $plate_x1 [expr {$switch_y + 4.935}]
shape m1 [expr {$plate_x1 - 0.29}] [expr {$switch_y + 4.705}] $plate_x1 [expr {$switch_y + 5.35}]
shape m1 $plate_x1 [expr {$switch_y + 5.1}] 64.96 [expr {$switch_y + 5.35}]
via1_at 64.8 [expr {$switch_y + 5.225}]
vwire m2 64.8 [expr {$switch_y + 5.225}] 55.4 0.3
via2_at 64.8 55.4

# n-well and n-tap ring on vdd
# The strip above the upper row keeps every p-diffusion within 15 um of a tap (LU.3).
shape nwell -3.6 20.8 105.7 54.3
tap_ring nsd nsc -3.4 21.0 105.5 54.1 0.5 1
shape nsd -2.9 44.1 105.0 44.5
shape nsc -2.9 44.215 105.0 44.385
shape li -2.9 44.1 105.0 44.5
shape mcon -2.9 44.215 105.0 44.385
shape m1 -2.9 44.1 105.0 44.5

# cascodes M_KC and M_KL, gates on vdd
place sky130_fd_pr__nfet_g5v0d10v5 M_KC $kc_x 0 w 4 l 0.5 nf 2 guard 0 topc 1 botc 1 full_metal 1
place sky130_fd_pr__nfet_g5v0d10v5 M_KL $kl_x 0 w 4 l 0.5 nf 2 guard 0 topc 1 botc 1 full_metal 1
array set branch_gate_y {cascode_gate 9.0 lna_gate 9.9}
foreach x [list $kc_x $kl_x] copy {cascode_copy lna_copy} gate {cascode_gate lna_gate} {
    foreach sx [list [expr {$x + 0.145}] [expr {$x + 1.725}]] {
        riser $sx 0.44 4.44 $bus_y($copy)
        via2_at $sx $bus_y($copy)
    }
    riser [expr {$x + 0.935}] 0.44 4.44 $branch_gate_y($gate)
    via2_at [expr {$x + 0.935}] $branch_gate_y($gate)
}
shape m1 [expr {$kc_x + 0.31}] 0.05 [expr {$kl_x + 1.56}] 0.28
via1_at 40.6 0.165
vwire m2 40.6 0.165 21.25 0.3
via1_at 40.6 21.25

# thick pfet pairs
# one pfet_g5v0d10v5 diffusion each of 8 fingers of 5 um at L 1 um: dummy, copy, copy, diode, diode,
# copy, copy, dummy; strips at 0.325 + 1.29 i, gate pads from 0.49 + 1.29 j to 1.45 + 1.29 j
set pair_y 10.5
set vddh_bus 17.1
array set branch_y {vcasc 7.5 vcascode 8.4}
foreach name {M_PC M_PL} x {48.0 61.5} gate {cascode_gate lna_gate} out {vcasc vcascode} exit {47.4 60.9} {
    place sky130_fd_pr__pfet_g5v0d10v5 $name $x $pair_y w 5 l 1 nf 8 guard 0 topc 1 botc 1 full_metal 1
    set y0 [expr {$pair_y + 0.5}]
    set y1 [expr {$pair_y + 5.5}]
    for {set strip 0} {$strip <= 8} {incr strip} {
        set sx [expr {$x + 0.325 + $strip * 1.29}]
        if {$strip == 2 || $strip == 6} {
            riser $sx $y0 $y1 $branch_y($out)
            via2_at $sx $branch_y($out)
        } elseif {$strip == 4} {
            shape m1 [expr {$sx - 0.14}] [expr {$pair_y + 0.065}] [expr {$sx + 0.14}] $y1
        } else {
            riser $sx [expr {$strip == 0 || $strip == 8 ? $pair_y + 0.065 : $y0}] $y1 $vddh_bus
        }
    }
    # gate plate and diode
    set pad_y0 [expr {$pair_y + 0.065}]
    set pad_y1 [expr {$pair_y + 0.295}]
    shape m1 [expr {$x + 1.78}] $pad_y0 [expr {$x + 9.19}] $pad_y1
    # dummy gates
    shape m1 [expr {$x + 0.185}] $pad_y0 [expr {$x + 1.45}] $pad_y1
    shape m1 [expr {$x + 9.52}] $pad_y0 [expr {$x + 10.785}] $pad_y1
    # gate to the cascode's drain
    shape m1 [expr {$exit - 0.16}] [expr {$pair_y - 0.4}] [expr {$x + 2.1}] [expr {$pair_y - 0.15}]
    shape m1 [expr {$x + 1.78}] [expr {$pair_y - 0.4}] [expr {$x + 2.1}] $pad_y1
    via1_at $exit [expr {$pair_y - 0.275}]
    vwire m2 $exit [expr {$pair_y - 0.275}] $branch_gate_y($gate) 0.3
    via2_at $exit $branch_gate_y($gate)
}
hwire m3 [expr {$kc_x + 0.935}] 47.4 $branch_gate_y(cascode_gate) 0.5
hwire m3 [expr {$kl_x + 0.935}] 60.9 $branch_gate_y(lna_gate) 0.5
hwire m2 48.325 [expr {61.5 + 10.645}] $vddh_bus 0.4
shape nwell 46.1 8.6 74.9 18.7
tap_ring mvnsd mvnsc 46.5 9.0 74.5 18.3 0.5 1
foreach x {48.325 72.145} {
    vwire m2 $x $vddh_bus 18.05 0.3
    via1_at $x 18.05
}

# diodes M_CT and M_LT
# nfet_g5v0d10v5 islands of 1 finger of 4 um: dummy, CT, LT, LT, CT, dummy
set tail_x 54.7
set tail_pitch 1.6
array set tail_drain {CT vcasc LT vcascode}
array set tail_source {CT step LT lna_step}
array set tail_bus {step -0.5 lna_step -1.4}
set island 0
foreach kind {X CT LT LT CT X} {
    set x [expr {$tail_x + $island * $tail_pitch}]
    place sky130_fd_pr__nfet_g5v0d10v5 M_${kind}_$island $x 0 w 4 l 0.5 nf 1 guard 0 topc 1 botc 1 full_metal 1
    set left [expr {$x + 0.145}]
    set right [expr {$x + 0.935}]
    if {$kind eq "X"} {
        foreach sx [list $left $right] {
            riser $sx 0.05 4.44 $ring_bottom
            shape via1 [expr {$sx - 0.13}] [expr {$ring_bottom - 0.13}] [expr {$sx + 0.13}] [expr {$ring_bottom + 0.13}]
        }
        shape m1 [expr {$x + 0.005}] 0.05 [expr {$x + 1.075}] 0.28
        incr island
        continue
    }
    lassign [expr {$island <= 2 ? [list $left $right] : [list $right $left]}] source drain
    riser $drain 0.05 4.44 $branch_y($tail_drain($kind))
    via2_at $drain $branch_y($tail_drain($kind))
    shape m1 [expr {min($drain, $x + 0.31) - 0.14}] 0.05 [expr {max($drain, $x + 0.77) + 0.14}] 0.28
    riser $source 0.44 4.44 $tail_bus($tail_source($kind))
    via2_at $source $tail_bus($tail_source($kind))
    incr island
}
tap_ring mvpsd mvpsc 36.5 -1.7 66.0 6.5 0.5 1
foreach x {37.5 65.0} {
    via1_at $x $ring_bottom
    vwire m2 $x $ring_bottom $rail_y 0.3
    via2_at $x $rail_y
}

# vcasc and vcascode
hwire m3 [expr {48.0 + 2.905}] 110.75 $branch_y(vcasc) 0.5
hwire m3 [expr {$tail_x + 1.6 + 0.935 + 1.6}] 110.75 $branch_y(vcascode) 0.5

# R_CB beside R_LB
set resistor_y -1.5
foreach name {R_CB R_LB} x {76.0 77.5} net {step lna_step} {
    place sky130_fd_pr__res_high_po_0p69 $name $x $resistor_y w 0.69 l 8.5 guard 0 full_metal 1
    set rx [expr {$x + 0.345}]
    set low [expr {$net eq "step" ? -0.42 : -1.2}]
    via1_at $rx $low
    via2_at $rx $low
}
hwire m3 [expr {$tail_x + 1.6 + 0.145}] 76.345 $tail_bus(step) 0.5
hwire m3 [expr {$tail_x + 3.2 + 0.145}] 77.845 $tail_bus(lna_step) 0.5
vwire m3 77.845 $tail_bus(lna_step) -1.2 0.5
shape m1 76.05 9.7 80.3 10.4
shape m1 79.9 $rail_y 80.3 10.4
via1_at 80.1 $rail_y
via2_at 80.1 $rail_y

# vddh
via1_at 74.25 13.0
via2_at 74.25 13.0
hwire m3 74.25 110.75 13.0 0.5

# inverters, pull-up and pull-downs
# Each has its own guard ring. Gates leave on metal1 beside the strips, whose risers take the pitch.
set logic_y 57.0
array set logic_bus {bias_off 55.4 vcascode 61.1 bias_en 62.0 vbias 62.0 lna_en 62.9 vcasc 62.9 \
    lna_off 63.8 vss 64.9}

# M_PU
set x 0.5
place sky130_fd_pr__pfet_g5v0d10v5 M_PU $x $logic_y w 1 l 0.5 nf 1 guard 1 topc 1 botc 1 full_metal 1
shape m1 -1.96 [expr {$logic_y + 1.3}] [expr {$x + 0.81}] [expr {$logic_y + 1.7}]
via1_at -1.8 [expr {$logic_y + 1.5}]
set sx [expr {$x + 1.46}]
riser $sx [expr {$logic_y + 1.01}] [expr {$logic_y + 2.01}] 53.85
li_to_m1 $sx $logic_y
via1_at $sx $logic_y
via1_at $sx 53.85
shape m1 -0.5 [expr {$logic_y + 0.575}] [expr {$x + 1.295}] [expr {$logic_y + 0.805}]
via1_at -0.5 [expr {$logic_y + 0.69}]
vwire m2 -0.5 [expr {$logic_y + 0.69}] $logic_bus(bias_en) 0.3
via2_at -0.5 $logic_bus(bias_en)

# M_OP with M_IP, M_ON with M_IN
# two fingers each: bias_off, the supply and lna_off on the strips, bias_en and lna_en on the gates
foreach name {M_OP_IP M_ON_IN} device {pfet_g5v0d10v5 nfet_g5v0d10v5} x {5.6 11.5} w {2 1} {
    place sky130_fd_pr__$device $name $x $logic_y w $w l 0.5 nf 2 guard 1 topc 1 botc 1 full_metal 1
    set pfet [string match pfet* $device]
    set y0 [expr {$logic_y + ($pfet ? 1.01 : 0.965)}]
    set y1 [expr {$y0 + $w}]
    riser [expr {$x + 0.67}] $y0 $y1 $logic_bus(bias_off)
    via2_at [expr {$x + 0.67}] $logic_bus(bias_off)
    riser [expr {$x + 2.25}] $y0 $y1 $logic_bus(lna_off)
    via2_at [expr {$x + 2.25}] $logic_bus(lna_off)
    set sx [expr {$x + 1.46}]
    if {$pfet} {
        riser $sx $y0 $y1 53.85
        li_to_m1 $sx $logic_y
        via1_at $sx $logic_y
        via1_at $sx 53.85
        set top_pad [expr {$logic_y + 3.215}]
    } else {
        riser $sx $y0 $y1 $logic_bus(vss)
        li_to_m1 $sx [expr {$logic_y + 2.93}]
        via1_at $sx [expr {$logic_y + 2.93}]
        via2_at $sx $logic_bus(vss)
        set top_pad [expr {$logic_y + 2.125}]
    }
    set left [expr {$x - 0.7}]
    shape m1 [expr {$left - 0.16}] [expr {$logic_y + 0.575}] [expr {$x + 1.295}] [expr {$logic_y + 0.805}]
    via1_at $left [expr {$logic_y + 0.69}]
    vwire m2 $left [expr {$logic_y + 0.69}] $logic_bus(bias_en) 0.3
    via2_at $left $logic_bus(bias_en)
    set right [expr {$x + 3.8}]
    shape m1 [expr {$x + 1.625}] $top_pad [expr {$right + 0.16}] [expr {$top_pad + 0.23}]
    via1_at $right [expr {$top_pad + 0.115}]
    vwire m2 $right [expr {$top_pad + 0.115}] $logic_bus(lna_en) 0.3
    via2_at $right $logic_bus(lna_en)
}

# M_LD
set x 92.0
place sky130_fd_pr__nfet_g5v0d10v5 M_LD $x $logic_y w 1 l 0.5 nf 1 guard 1 topc 1 botc 1 full_metal 1
riser [expr {$x + 0.67}] [expr {$logic_y + 0.965}] [expr {$logic_y + 1.965}] $logic_bus(vcascode)
via2_at [expr {$x + 0.67}] $logic_bus(vcascode)
set sx [expr {$x + 1.46}]
riser $sx [expr {$logic_y + 0.965}] [expr {$logic_y + 1.965}] $logic_bus(vss)
li_to_m1 $sx [expr {$logic_y + 2.93}]
via1_at $sx [expr {$logic_y + 2.93}]
via2_at $sx $logic_bus(vss)
shape m1 [expr {$x - 0.86}] [expr {$logic_y + 0.575}] [expr {$x + 1.295}] [expr {$logic_y + 0.805}]
via1_at [expr {$x - 0.7}] [expr {$logic_y + 0.69}]
vwire m2 [expr {$x - 0.7}] [expr {$logic_y + 0.69}] $logic_bus(lna_off) 0.3
via2_at [expr {$x - 0.7}] $logic_bus(lna_off)

# M_VP with M_VC, vss in the middle
set x 97.0
place sky130_fd_pr__nfet_01v8 M_VP_VC $x $logic_y w 1 l 0.5 nf 2 guard 1 topc 1 botc 1 full_metal 1
set y0 [expr {$logic_y + 0.785}]
set y1 [expr {$logic_y + 1.785}]
riser [expr {$x + 0.57}] $y0 $y1 $logic_bus(vbias)
via2_at [expr {$x + 0.57}] $logic_bus(vbias)
riser [expr {$x + 2.15}] $y0 $y1 $logic_bus(vcasc)
via2_at [expr {$x + 2.15}] $logic_bus(vcasc)
set sx [expr {$x + 1.36}]
riser $sx $y0 $y1 $logic_bus(vss)
li_to_m1 $sx [expr {$logic_y + 2.72}]
via1_at $sx [expr {$logic_y + 2.72}]
via2_at $sx $logic_bus(vss)
shape m1 [expr {$x - 0.86}] [expr {$logic_y + 0.395}] [expr {$x + 1.985}] [expr {$logic_y + 0.625}]
via1_at [expr {$x - 0.7}] [expr {$logic_y + 0.51}]
vwire m2 [expr {$x - 0.7}] [expr {$logic_y + 0.51}] $logic_bus(bias_off) 0.3
via2_at [expr {$x - 0.7}] $logic_bus(bias_off)

# the row's buses
hwire m3 6.27 [expr {97.0 - 0.7}] $logic_bus(bias_off) 0.5
hwire m3 -5.0 10.8 $logic_bus(bias_en) 0.5
hwire m3 -6.0 15.3 $logic_bus(lna_en) 0.5
hwire m3 7.85 [expr {92.0 - 0.7}] $logic_bus(lna_off) 0.5
hwire m3 12.96 109.5 $logic_bus(vss) 0.8
hwire m3 92.67 108.5 $logic_bus(vcascode) 0.5
hwire m3 97.57 106.5 $logic_bus(vbias) 0.5
hwire m3 99.15 107.5 $logic_bus(vcasc) 0.5

# trunks up the right side
foreach x {106.5 107.5 108.5 109.5} y0 [list $mirror_bus(vbias) $branch_y(vcasc) $branch_y(vcascode) $rail_y] \
        y1 [list $logic_bus(vbias) $logic_bus(vcasc) $logic_bus(vcascode) $logic_bus(vss)] {
    vwire m4 $x $y0 $y1 0.5
    via3_at $x $y0
    via3_at $x $y1
}

# trunks up the left side
# iref, which floats near vdd in power-down, runs outermost, beside lna_en only: beside bias_en its
# 3 fF to bias_en raised the pin by 13 mV on bias_en's edge in switch_stress.
set top 72.0
hwire m3 -7.0 -1.1 $bus_y(iref) 0.5
shape m2 -7.15 [expr {$bus_y(iref) - 0.15}] -6.85 $top
via2_at -7.0 $bus_y(iref)
foreach net {bias_en lna_en} x {-5.0 -6.0} y {-2.4 -3.3} from [list [expr {$enable_x - 1.1}] [expr {$enable_x - 1.9}]] \
        start {-0.325 5.175} {
    vwire m2 $from $start $y 0.3
    via2_at $from $y
    hwire m3 $x $from $y 0.5
    via2_at $x $y
    shape m2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] $top
    via2_at $x $logic_bus($net)
}

# vss rail
shape m3 -60.2 [expr {$rail_y - 0.5}] 110.0 [expr {$rail_y + 0.5}]
via3_at 109.5 $rail_y
via1_at -2.85 9.0
vwire m2 -2.85 9.0 $rail_y 0.3
via2_at -2.85 $rail_y

# vdd
via1_at 30.0 53.85
shape m2 29.8 53.85 30.2 $top

# C_F beside the vbias pin, over nothing else
set cap_x0 -60.0
set cap_y0 21.0
set cap_x1 [expr {$cap_x0 + 49.85}]
set cap_y1 [expr {$cap_y0 + 49.85}]
shape m3 [expr {$cap_x0 - 0.2}] [expr {$cap_y0 - 0.2}] [expr {$cap_x1 + 0.2}] [expr {$cap_y1 + 0.2}]
mim $cap_x0 $cap_y0 $cap_x1 $cap_y1
shape m4 $cap_x0 $cap_y0 $cap_x1 $cap_y1
shape m3 [expr {$cap_x0 - 0.2}] [expr {$rail_y - 0.5}] [expr {$cap_x0 + 10.0}] $cap_y0
shape m4 $cap_x1 [expr {$mirror_bus(vbias) - 0.5}] -8.0 [expr {$mirror_bus(vbias) + 0.5}]
via3_at -8.5 $mirror_bus(vbias)
shape m4 -62.0 [expr {$mirror_bus(vbias) - 0.5}] $cap_x0 [expr {$mirror_bus(vbias) + 0.5}]

# ports, and the inner nets that later benches probe
pin iref m2 -7.15 [expr {$top - 1.0}] -6.85 $top
pin vbias m4 -62.0 [expr {$mirror_bus(vbias) - 0.5}] -61.0 [expr {$mirror_bus(vbias) + 0.5}]
pin vcascode m3 110.0 [expr {$branch_y(vcascode) - 0.25}] 111.0 [expr {$branch_y(vcascode) + 0.25}]
pin vdd m2 29.8 [expr {$top - 1.0}] 30.2 $top
pin vddh m3 110.0 12.75 111.0 13.25
pin vss m3 -20.0 [expr {$rail_y - 0.5}] -19.0 [expr {$rail_y + 0.5}]
pin bias_en m2 -5.15 [expr {$top - 1.0}] -4.85 $top
pin lna_en m2 -6.15 [expr {$top - 1.0}] -5.85 $top
pin vcasc m3 110.0 [expr {$branch_y(vcasc) - 0.25}] 111.0 [expr {$branch_y(vcasc) + 0.25}]

foreach net {reference_source copy_source cascode_source lna_source cascode_copy lna_copy} {
    probe $net m3 20.0 [expr {$bus_y($net) - 0.1}] 20.2 [expr {$bus_y($net) + 0.1}]
}
probe pgate m3 20.0 [expr {$bus_y(pgate) - 0.1}] 20.2 [expr {$bus_y(pgate) + 0.1}]
probe diode_supply m3 60.0 23.1 60.2 23.3
probe replica_supply m3 60.0 24.0 60.2 24.2
probe cascode_gate m3 44.0 8.9 44.2 9.1
probe lna_gate m3 44.0 9.8 44.2 10.0
probe step m3 70.0 -0.6 70.2 -0.4
probe lna_step m3 70.0 -1.5 70.2 -1.3
probe bias_off m3 40.0 55.3 40.2 55.5
probe lna_off m3 40.0 63.7 40.2 63.9

# one flat cell
write_cell bias
quit -noprompt
