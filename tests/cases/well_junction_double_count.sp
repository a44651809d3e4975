* test: tx_switch's p-well to deep n-well junction as the whole-circuit benches see it, at 2.97 V reverse bias
* The kit's models go in after this title line. Branch a is the kit's pw2dn instance of the front-end alone;
* branch b adds the 226 fF that Magic's extraction of tx_switch already gives between body and dnw (pwell
* over dnwell at 120 aF/um2). Both .ac currents at 2.44 GHz are printed as capacitances in fF.
vwell_a well_a 0 dc 2.97 ac 1
xd_a 0 well_a sky130_fd_pr__model__parasitic__diode_pw2dn area=1794.06 perim=192.64
vwell_b well_b 0 dc 2.97 ac 1
xd_b 0 well_b sky130_fd_pr__model__parasitic__diode_pw2dn area=1794.06 perim=192.64
cmagic well_b 0 0.22605p

.control
set num_threads=1
altermod xd_a:diodeint rs=0
altermod xd_b:diodeint rs=0
ac lin 1 2.44e9 2.44e9
print 1e15*imag(i(vwell_a))/(-2*pi*2.44e9) 1e15*imag(i(vwell_b))/(-2*pi*2.44e9)
.endc
.end
