* pd_current, bound of the logic's junctions: every drain and source of the routed sequencer's transistors
* reverse biased at vdd, from the kit's diode models at the areas of meas.logic
vvdd vdd 0 {vdd}
xn 0 n_cathode sky130_fd_pr__diode_pw2nd_05v5 area={n_area} perim={n_perim}
vn vdd n_cathode 0
xp p_anode vdd sky130_fd_pr__diode_pd2nw_05v5 area={p_area} perim={p_perim}
vp p_anode 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 20n
let in = i(vn)
let ip = i(vp)
wrdata junctions.txt in ip
.endc
