# rx_switch layout, drawn with the kit's Magic device generators; writes build/layout/rx_switch.gds
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/rx_switch.tcl

set output build/layout/rx_switch.gds
file mkdir [file dirname $output]

# sizes, as in xschem/rx_switch.sch
set finger 5.0
set length 0.5
set series_fingers 40
set shunt_fingers 44
set cap_side 15.0
set pitch 0.79

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via1 {x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    sky130::via1_draw
}

proc via2 {x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    sky130::via2_draw
}

proc mcon {x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    sky130::mcon_draw
}

proc pin {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# One generator call gives the cell, and getcell puts its origin exactly where we want it.
proc device {generator parameters x y {orientation 0}} {
    box 0 0 0 0
    eval magic::gencell $generator scratch $parameters
    set definition [instance list celldef scratch]
    select cell scratch
    delete
    box 0 0 0 0
    if {$orientation == 0} {
        getcell $definition child 0 0 parent ${x}um ${y}um
    } else {
        getcell $definition $orientation child 0 0 parent ${x}um ${y}um
    }
    select clear
}

load rx_switch

# One finger array, gate contacts along its top. Source and drain strips alternate at the pitch;
# those of the given parity (0 even, with both ends, or 1 odd) take the upper strap, the rest the
# lower, and each strap goes up to its own metal3 plate through a via2 field.
proc array {fingers x0 y0 upper_parity upper_plate lower_plate} {
    global finger length pitch
    device sky130::sky130_fd_pr__nfet_g5v0d10v5 \
        [list w $finger l $length nf $fingers topc 1 botc 0 guard 1] $x0 $y0
    set half [expr {$fingers * $pitch / 2.0}]
    for {set k 0} {$k <= $fingers} {incr k} {
        set x [expr {$x0 - $half + $k * $pitch}]
        if {$k % 2 == $upper_parity} {
            via1 [expr {$x - 0.13}] [expr {$y0 + 0.15}] [expr {$x + 0.13}] [expr {$y0 + 2.2}]
        } else {
            via1 [expr {$x - 0.13}] [expr {$y0 - 2.5}] [expr {$x + 0.13}] [expr {$y0 - 0.45}]
        }
    }
    set left [expr {$x0 - $half - 0.23}]
    set right [expr {$x0 + $half + 0.23}]

    # straps
    rect metal2 $left [expr {$y0 + 0.1}] $right [expr {$y0 + 2.25}]
    rect metal2 $left [expr {$y0 - 2.55}] $right [expr {$y0 - 0.4}]
    via2 [expr {$left + 0.05}] [expr {$y0 + 0.15}] [expr {$right - 0.05}] [expr {$y0 + 2.2}]
    via2 [expr {$left + 0.05}] [expr {$y0 - 2.5}] [expr {$right - 0.05}] [expr {$y0 - 0.45}]
    rect metal3 {*}$upper_plate
    rect metal3 {*}$lower_plate

    # gate bar over the poly contacts
    rect metal1 [expr {$x0 - $half + 0.165}] [expr {$y0 + 2.505}] [expr {$x0 + $half - 0.165}] [expr {$y0 + 2.735}]

    # guard ring stitched to metal1 on its left side, and tied to the outer ring
    global ring_box
    set ring [expr {$x0 - $half - 0.67}]
    mcon [expr {$ring - 0.085}] [expr {$y0 - 3.0}] [expr {$ring + 0.085}] [expr {$y0 + 3.0}]
    rect metal1 [expr {[lindex $ring_box 0] + 0.5}] [expr {$y0 - 1.0}] [expr {$ring + 0.1}] [expr {$y0 - 0.5}]
}

# placement, in um
set shunt_y 0.0
set series_y 8.28
# C_RS's generator puts the metal3 plate 0.2 um beyond capm, and capm 0.73 um left of the origin
set cap_base 12.5
set cap_x 0.73
set cap_y [expr {$cap_base + $cap_side / 2.0 + 0.2}]
set resistor_x 17.8
set series_resistor_y 14.0
set shunt_resistor_y 17.0
set mid_resistor_x -20.9
set mid_resistor_y 14.0
set ring_box {-23.5 -5.5 28.0 29.5}

# shunt M_RP: node B on the inner strips, up; vss strips down to the plate over the outer ring
set shunt_half [expr {$shunt_fingers * $pitch / 2.0 + 0.23}]
set series_half [expr {$series_fingers * $pitch / 2.0 + 0.23}]
array $shunt_fingers 0 $shunt_y 1 \
    [list [expr {-$shunt_half}] [expr {$shunt_y + 0.1}] $shunt_half [expr {$series_y - 0.45}]] \
    [list [expr {-$shunt_half}] -5.5 $shunt_half [expr {$shunt_y - 0.45}]]

# series M_RS: mid strips up into C_RS's bottom plate, node B on the inner strips, down to the shared plate
array $series_fingers 0 $series_y 0 \
    [list [expr {-$series_half}] [expr {$series_y + 0.05}] $series_half [expr {$cap_base + 0.5}]] \
    [list [expr {-$series_half}] [expr {$series_y - 2.55}] $series_half [expr {$series_y - 0.45}]]

# C_RS, metal3 bottom plate on mid, metal4 top plate on ant
device sky130::sky130_fd_pr__cap_mim_m3_1 [list w $cap_side l $cap_side] $cap_x $cap_y

# gate resistors, turned to lie along x
set resistor [list l 10]
device sky130::sky130_fd_pr__res_high_po_0p69 $resistor $resistor_x $series_resistor_y 90
device sky130::sky130_fd_pr__res_high_po_0p69 $resistor $resistor_x $shunt_resistor_y 90

# R_M beside the switches, mid at its top end
device sky130::sky130_fd_pr__res_high_po_0p35 [list l 19] $mid_resistor_x $mid_resistor_y

# gate_series: M_RS gate bar up to R_GS's left end
set bar_y [expr {$series_y + 2.505}]
rect metal1 11.5 $bar_y 12.0 [expr {$series_resistor_y + 0.295}]

# gate_shunt: M_RP gate bar right, past the resistors, and up to R_GP's right end
set bar_y [expr {$shunt_y + 2.505}]
rect metal1 [expr {$shunt_half - 0.5}] $bar_y 26.45 [expr {$bar_y + 0.23}]
rect metal1 25.95 $bar_y 26.45 [expr {$shunt_resistor_y + 0.295}]
rect metal1 [expr {$resistor_x + 5.0}] [expr {$shunt_resistor_y - 0.295}] 26.45 [expr {$shunt_resistor_y + 0.295}]

# gate: R_GS's right end to R_GP's left end on metal2
set right_end [expr {$resistor_x + 6.0}]
set left_end [expr {$resistor_x - 6.0}]
via1 [expr {$right_end - 0.13}] [expr {$series_resistor_y - 0.13}] [expr {$right_end + 0.13}] [expr {$series_resistor_y + 0.13}]
via1 [expr {$left_end - 0.13}] [expr {$shunt_resistor_y - 0.13}] [expr {$left_end + 0.13}] [expr {$shunt_resistor_y + 0.13}]
rect metal2 [expr {$right_end - 0.18}] [expr {$series_resistor_y - 0.18}] [expr {$right_end + 0.18}] 15.68
rect metal2 [expr {$left_end - 0.18}] 15.32 [expr {$right_end + 0.18}] 15.68
rect metal2 [expr {$left_end - 0.18}] 15.32 [expr {$left_end + 0.18}] [expr {$shunt_resistor_y + 0.18}]

# mid: R_M's top end up to a metal3 tab of C_RS's bottom plate
set top_end [expr {$mid_resistor_y + 10.5}]
rect metal1 [expr {$mid_resistor_x - 0.2}] [expr {$top_end - 1.0}] [expr {$mid_resistor_x + 0.2}] [expr {$top_end + 1.0}]
via1 [expr {$mid_resistor_x - 0.13}] [expr {$top_end - 0.8}] [expr {$mid_resistor_x + 0.13}] [expr {$top_end + 0.8}]
via2 [expr {$mid_resistor_x - 0.14}] [expr {$top_end - 0.8}] [expr {$mid_resistor_x + 0.14}] [expr {$top_end + 0.8}]
rect metal3 [expr {$mid_resistor_x - 0.3}] [expr {$top_end - 1.0}] [expr {$cap_x - $cap_side / 2.0 - 0.5}] [expr {$top_end + 1.0}]

# vss: R_M's bottom end to the outer ring
set bottom_end [expr {$mid_resistor_y - 10.5}]
rect metal1 -23.5 [expr {$bottom_end - 0.3}] $mid_resistor_x [expr {$bottom_end + 0.3}]

# substrate ring around the block, on metal1, with the vss plate tied to its bottom side
lassign $ring_box left bottom right top
box ${left}um ${bottom}um ${right}um ${top}um
sky130::subconn_guard_draw
foreach {x1 y1 x2 y2} [list \
        [expr {$left - 0.085}] [expr {$bottom + 0.4}] [expr {$left + 0.085}] [expr {$top - 0.4}] \
        [expr {$right - 0.085}] [expr {$bottom + 0.4}] [expr {$right + 0.085}] [expr {$top - 0.4}] \
        [expr {$left + 0.4}] [expr {$bottom - 0.085}] [expr {$right - 0.4}] [expr {$bottom + 0.085}] \
        [expr {$left + 0.4}] [expr {$top - 0.085}] [expr {$right - 0.4}] [expr {$top + 0.085}]] {
    mcon $x1 $y1 $x2 $y2
}
rect metal1 [expr {$left - 0.5}] [expr {$bottom - 0.5}] [expr {$left + 0.5}] [expr {$top + 0.5}]
rect metal1 [expr {$right - 0.5}] [expr {$bottom - 0.5}] [expr {$right + 0.5}] [expr {$top + 0.5}]
rect metal1 [expr {$left - 0.5}] [expr {$bottom - 0.5}] [expr {$right + 0.5}] [expr {$bottom + 0.5}]
rect metal1 [expr {$left - 0.5}] [expr {$top - 0.5}] [expr {$right + 0.5}] [expr {$top + 0.5}]
via1 [expr {-$shunt_half}] [expr {$bottom - 0.13}] $shunt_half [expr {$bottom + 0.13}]
via2 [expr {-$shunt_half}] [expr {$bottom - 0.14}] $shunt_half [expr {$bottom + 0.14}]

# ports
# inner nets that the benches probe or that the netlist should name
box 11.6um 12.0um 11.9um 12.3um
label gate_series c metal1
box 26.1um 8.0um 26.3um 8.2um
label gate_shunt c metal1
box -15.0um 24.4um -14.8um 24.6um
label mid c metal3
pin ant metal4 -1.0 [expr {$cap_y - 1.0}] 1.0 [expr {$cap_y + 1.0}]
pin nodeb metal3 -2.0 [expr {$series_y - 4.0}] 2.0 [expr {$series_y - 3.0}]
pin gate metal2 [expr {$left_end}] 15.32 [expr {$left_end + 1.0}] 15.68
pin vss metal1 [expr {$left - 0.5}] 10.0 [expr {$left + 0.5}] 11.0

select top cell
gds write $output
quit -noprompt
