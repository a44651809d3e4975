* tx_switch_il: TX insertion loss of tx_switch alone, PA port to antenna pad between 50 ohm ports
.include fixtures.sp

.param vddh=3.3

* vddh through the package, TX gate level through 100 ohm as the gate driver gives it
vvddh vddh_source 0 {vddh}
xfeed vddh_source vddh feed
vgate gate_level 0 {vddh}
rgate gate_level gate 100

xtx ant tx gate vddh 0 body dnw tx_switch

* well junctions beside the cell, as in the front-end
xd_pw body dnw sky130_fd_pr__model__parasitic__diode_pw2dn area=1794.06 perim=192.64
xd_sub 0 dnw sky130_fd_pr__model__parasitic__diode_ps2dn area=2010.8 perim=201.44

* PA port driven, antenna pad terminated
vpa source 0 dc 0 ac 1
rpa source tx 50
rant ant 0 50

* The kit's 9e-10 ohm series resistance of these junctions drowns the floating body in round-off (see block.sp).
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
altermod xd_pw:diodeint rs=0
altermod xd_sub:sky130_fd_pr__model__parasitic__diode_ps2dn_diode rs=0
ac lin 61 2.38e9 2.5e9
let vload = v(ant)
wrdata il.txt vload
.endc
.end
