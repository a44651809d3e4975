* Shivra block bench: frontend with supplies, reference, mixer and static control levels
* The deck sets the mode levels (tx_level, guard_level, bias_level, lna_level: 0 or 1) and drives board and tx.
.include ../spice/cells.sp
.include static.sp
.include levels.sp
.param vdd=1.8 vddh=3.3
