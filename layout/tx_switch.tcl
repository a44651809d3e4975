# tx_switch layout in Magic with the kit's device generators (make layout)
# Coordinates are in um, with the origin at the lower left of M_T's first row.

proc shape {layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc ring {layer x0 y0 x1 y1 width} {
    shape $layer $x0 $y0 $x1 [expr {$y0 + $width}]
    shape $layer $x0 [expr {$y1 - $width}] $x1 $y1
    shape $layer $x0 $y0 [expr {$x0 + $width}] $y1
    shape $layer [expr {$x1 - $width}] $y0 $x1 $y1
}

# tap ring: diffusion, a contact line along its middle and li, with metal1 on top if asked
proc tap_ring {diffusion contact x0 y0 x1 y1 width with_metal} {
    ring $diffusion $x0 $y0 $x1 $y1 $width
    set inset [expr {($width - 0.17) / 2}]
    ring $contact [expr {$x0 + $inset}] [expr {$y0 + $inset}] [expr {$x1 - $inset}] [expr {$y1 - $inset}] 0.17
    ring li $x0 $y0 $x1 $y1 $width
    if {$with_metal} {
        ring mcon [expr {$x0 + $inset}] [expr {$y0 + $inset}] [expr {$x1 - $inset}] [expr {$y1 - $inset}] 0.17
        ring m1 $x0 $y0 $x1 $y1 $width
    }
}

proc grown {area by} {
    lassign $area x0 y0 x1 y1
    return [list [expr {$x0 - $by}] [expr {$y0 - $by}] [expr {$x1 + $by}] [expr {$y1 + $by}]]
}

proc pin {name layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    port make
}

proc place {device name x y args} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::$device $name {*}$args
    select clear
}

file mkdir build/layout
cellname create tx_switch_draw
load tx_switch_draw

# M_T: six rows of 25 fingers of 10 um
# An odd count in a row gives it 13 strips on ant and 13 on sd, with one outer strip each, so the
# switch is the same from both sides and the body sits between equal junctions.
set rows 6
set fingers 25
set pitch 0.79
set row_pitch 11.2
for {set row 0} {$row < $rows} {incr row} {
    place sky130_fd_pr__nfet_g5v0d10v5 M_T_$row 0 [expr {$row * $row_pitch}] \
        w 10 l 0.5 nf $fingers guard 0 topc 1 botc 1 full_metal 1
}
set top [expr {($rows - 1) * $row_pitch + 10.88}]

# strips and buses
# Each strip rises to metal3 only in its own half of the row (ant above, sd below), so that ant and
# sd strips never face each other in metal2. That took 110 fF off the extracted ant to sd capacitance.
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {$row * $row_pitch}]
    for {set strip 0} {$strip <= $fingers} {incr strip} {
        set x [expr {0.145 + $strip * $pitch}]
        shape m1 [expr {$x - 0.14}] [expr {$y + 0.44}] [expr {$x + 0.14}] [expr {$y + 10.44}]
        if {$strip % 2 == 0} {
            set y0 [expr {$y + 5.7}]
            set y1 [expr {$y + 10.44}]
        } else {
            set y0 [expr {$y + 0.44}]
            set y1 [expr {$y + 5.2}]
        }
        shape m2 [expr {$x - 0.14}] $y0 [expr {$x + 0.14}] $y1
        shape via1 [expr {$x - 0.13}] [expr {$y0 + 0.16}] [expr {$x + 0.13}] [expr {$y1 - 0.16}]
        shape via2 [expr {$x - 0.14}] [expr {$y0 + 0.19}] [expr {$x + 0.14}] [expr {$y1 - 0.19}]
    }
    shape m3 -7.0 [expr {$y + 5.7}] 19.6 [expr {$y + 10.44}]
    shape m3 0.6 [expr {$y + 0.44}] 26.0 [expr {$y + 5.2}]
}

# ant and sd trunks
shape m3 -7.0 -8.0 -3.0 [expr {$top - 0.44}]
shape m3 22.0 -28.9 26.0 [expr {($rows - 1) * $row_pitch + 5.2}]

# gate bars over the poly contacts, shared by neighbouring rows, and the gate spine
shape m1 -1.0 0.05 19.75 0.28
for {set row 1} {$row < $rows} {incr row} {
    set y [expr {$row * $row_pitch}]
    shape m1 -1.0 [expr {$y - 0.6}] 19.75 [expr {$y + 0.28}]
}
shape m1 -1.0 [expr {$top - 0.28}] 19.75 [expr {$top - 0.05}]
shape m1 -1.0 -0.85 -0.6 [expr {$top - 0.05}]

# wells and rings around the array
# The body ring is li only, so that metal1 can leave the p-well; the n-tap ring carries metal1, so
# that C_W reaches every side of the deep n-well through little resistance.
set array [list -1.0 0.0 20.04 $top]
tap_ring mvpsd mvpsc {*}[grown $array 1.5] 0.5 0
shape dnwell {*}[grown $array 3.2]
ring nwell {*}[grown $array 3.6] 1.5
tap_ring mvnsd mvnsc {*}[grown $array 3.1] 0.5 1
lassign [grown $array 6.1] ring_x0 ring_y0 ring_x1 ring_y1
tap_ring psd psc $ring_x0 -31.0 $ring_x1 $ring_y1 0.5 1

# drawn well areas for the junctions placed beside the cell
lassign [grown $array 2.1] x0 y0 x1 y1
puts [format "p-well inside the n-well ring: area %.2f um2, perimeter %.2f um" \
    [expr {($x1 - $x0) * ($y1 - $y0)}] [expr {2 * ($x1 - $x0 + $y1 - $y0)}]]
lassign [grown $array 3.2] x0 y0 x1 y1
puts [format "deep n-well: area %.2f um2, perimeter %.2f um" \
    [expr {($x1 - $x0) * ($y1 - $y0)}] [expr {2 * ($x1 - $x0 + $y1 - $y0)}]]

# resistors below the wells, over the substrate
place sky130_fd_pr__res_high_po_0p35 R_DS -5.0 -28.96 w 0.35 l 19 guard 0 full_metal 1
place sky130_fd_pr__res_high_po_0p35 R_G -0.9 -13.96 w 0.35 l 4 guard 0 full_metal 1
place sky130_fd_pr__res_high_po_0p35 R_B 3.0 -13.96 w 0.35 l 4 guard 0 full_metal 1
place sky130_fd_pr__res_high_po_0p35 R_W 7.0 -13.96 w 0.35 l 4 guard 0 full_metal 1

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
shape m1 3.05 -30.6 3.3 -11.9

# R_W: top to the n-tap ring, bottom to the vddh pin
shape m1 7.05 -7.9 7.3 -2.6
shape m1 6.95 -13.9 7.4 -11.85
shape via1 7.045 -13.7 7.305 -12.05
shape m2 6.95 -33.0 7.4 -11.85

# dnw and vss pins from their rings
shape via1 9.895 -2.98 10.155 -2.72
shape m2 9.8 -33.0 10.25 -2.6
shape via1 12.895 -30.88 13.155 -30.62
shape m2 12.8 -33.0 13.25 -30.5

# C_S, 70 x 70 um: top plate over the sd trunk, bottom plate out to the tx pin
shape m3 28.5 -1.8 98.9 68.6
shape mimcap 28.7 -1.6 98.7 68.4
for {set x 29.2} {$x < 98.0} {set x [expr {$x + 4.0}]} {
    shape mimcc $x -1.3 [expr {$x + 1.0}] 68.1
}
shape m4 22.0 -1.6 98.7 68.4
shape via3 22.2 -1.4 25.8 61.0
shape m3 98.9 30.0 100.9 36.0

# C_W, 38 x 38 um: top plate is the ant pad side and joins the ant trunk, bottom plate to the n-tap ring
shape m3 -48.2 14.2 -9.8 52.6
shape mimcap -48.0 14.4 -10.0 52.4
for {set x -47.5} {$x < -10.5} {set x [expr {$x + 4.0}]} {
    shape mimcc $x 14.7 [expr {$x + 1.0}] 52.1
}
shape m4 -50.0 14.4 -3.0 52.4
shape via3 -6.8 14.6 -3.2 52.2
shape m3 -9.8 30.0 -8.5 33.0
shape via2 -9.6 30.2 -8.7 32.8
shape m2 -9.8 30.0 -3.6 33.0
shape via1 -3.98 30.2 -3.72 32.8

# ports in the schematic's order, and sd and g for the benches' probes
pin ant m4 -50.0 30.0 -48.0 36.0
pin tx m3 99.0 30.0 100.9 36.0
pin gate m2 -1.0 -33.0 -0.5 -32.0
pin vddh m2 6.95 -33.0 7.4 -32.0
pin vss m2 12.8 -33.0 13.25 -32.0
pin body m2 3.0 -33.0 3.4 -32.0
pin dnw m2 9.8 -33.0 10.25 -32.0
box 23.0um 30.0um 25.0um 32.0um
label sd c m3
box -0.95um 5.0um -0.65um 5.3um
label g c m1

# one flat cell
flatten tx_switch
load tx_switch
cellname delete tx_switch_draw
select top cell
gds write build/layout/tx_switch.gds
quit -noprompt
