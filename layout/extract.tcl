# Capacitance extraction of one drawn cell for the whole-circuit benches (make layout):
# CELL=tx_switch magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/extract.tcl
# As signoff's own extraction (every coupling capacitance, no wire resistance), except that Magic merges the
# parallel fingers of each transistor into one instance with m, so that the long transients evaluate one
# instance a transistor instead of every finger (about four times faster with the bias and M1 finger by finger).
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

# Magic writes a merged transistor as one instance with M, its finger count. The kit's models scale a
# mismatch draw by their own parameter mult, which Magic leaves at 1, so mult is set to the same count:
# the merged instance then varies as the whole device does, as in the schematic, not as a single finger.
set path $root/build/layout/$cell.spice
set netlist [open $path]
set text [read $netlist]
close $netlist
regsub -all -line {^(X\S+ .* sky130_fd_pr__[np]fet_\S+ .* M=(\d+))$} $text {\1 mult=\2} text
set netlist [open $path w]
puts -nonewline $netlist $text
close $netlist
quit -noprompt
