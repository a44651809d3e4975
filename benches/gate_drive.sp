* gate_drive: both gate drivers turning their switches on and off, from logic edges through 100 ohm
.include ../spice/cells.sp
.include gate_edges.sp
.param vdd=1.8 vddh=3.3
.end
