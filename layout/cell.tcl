# Drawing procedures shared by the cell scripts (each script sources this file)
# Coordinates are in um.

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

# an inner net's label, for the benches' probes
proc probe {name layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
}

proc place {device name x y args} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::$device $name {*}$args
    select clear
}

# MIM capacitor layer with its contact strips, each 1 um wide on a 4 um pitch and 0.5 um inside the plate;
# the caller draws the metal3 and metal4 plates
proc mim {x0 y0 x1 y1} {
    shape mimcap $x0 $y0 $x1 $y1
    for {set x [expr {$x0 + 0.5}]} {$x + 1.0 <= $x1 - 0.5} {set x [expr {$x + 4.0}]} {
        shape mimcc $x [expr {$y0 + 0.3}] [expr {$x + 1.0}] [expr {$y1 - 0.3}]
    }
}

# the cell drawn in NAME_draw is flattened into NAME and written as build/layout/NAME.gds
proc write_cell {name} {
    flatten $name
    load $name
    cellname delete ${name}_draw
    select top cell
    gds write build/layout/$name.gds
}
