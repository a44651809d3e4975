# Capacitance extraction of one drawn cell for the whole-circuit benches (make layout):
# CELL=tx_switch magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/extract.tcl
# As signoff's own extraction (every coupling capacitance, no wire resistance), except that Magic merges the
# parallel fingers of each transistor into one instance with m, so that the 2 us sequence transient evaluates
# a handful of switch devices per step instead of 234 fingers.
crashbackups stop
drc off
set cell $::env(CELL)
set root [pwd]
gds read $root/build/layout/$cell.gds
load $cell
select top cell
expand
file mkdir $root/build/layout/$cell.ext.d
cd $root/build/layout/$cell.ext.d
extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge aggressive
ext2spice -o $root/build/layout/$cell.spice
quit -noprompt
